* pair_p: pfet_01v8_lvt input pair, 4 units of 4/0.5 per device in ABBA, one dummy at each end
.subckt pair_p DA DB GA GB S VDD
XA1 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XA2 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XA3 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XA4 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XB1 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XB2 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XB3 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XB4 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.ends
