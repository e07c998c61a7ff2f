* pair_p8: pfet_01v8_lvt pair, 8 units of two 2/0.35 fingers per device in cross-quad, two dummies at each end of each row
.subckt pair_p8 DA DB GA GB S VDD
XA1 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA2 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA3 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA4 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA5 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA6 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA7 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA8 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA9 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA10 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA11 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA12 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA13 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA14 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA15 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA16 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB1 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB2 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB3 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB4 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB5 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB6 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB7 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB8 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB9 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB10 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB11 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB12 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB13 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB14 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB15 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB16 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XD16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends
