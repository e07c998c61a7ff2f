* mirror_p: wide-swing cascode mirror of pfet_01v8_lvt, 1:2, in one symmetric row per level
* Mirror units 4/2 and cascode units 4/1, each cascode stacked on its own mirror unit
* (xa1, xb1 and so on), one dummy of each size at each end. VDD is the source, the n-well and the deep n-well
.subckt mirror_p IN OUT VC VDD
XMA1 xa1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMA2 xa2 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMB1 xb1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMB2 xb2 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMB3 xb3 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMB4 xb4 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XCA1 IN VC xa1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XCA2 IN VC xa2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XCB1 OUT VC xb1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XCB2 OUT VC xb2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XCB3 OUT VC xb3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XCB4 OUT VC xb4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XDM1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XDM2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XDC1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XDC2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends
