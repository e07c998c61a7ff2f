* bank_p: pfet_01v8_lvt bank of 4/1 units in three point-symmetric rows, C in the centre slot
* One dummy at each row end and two fillers at row ends, all on VDD, which is also the n-well and the deep n-well
.subckt bank_p DA DB DC G VDD
XA1 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA2 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA3 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA4 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA5 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA6 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB1 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB2 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB3 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB4 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB5 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB6 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XC1 DC G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends
