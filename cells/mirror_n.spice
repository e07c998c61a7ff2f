* mirror_n: wide-swing cascode mirror of nfet_01v8_lvt, 1:2, in one symmetric row per level
* Mirror units 2/2 and cascode units 2/1, each cascode stacked on its own mirror unit
* (xa1, xb1 and so on), one dummy of each size at each end. VDD is the deep n-well and its ring
.subckt mirror_n IN OUT VC VSS VDD
XMA1 xa1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMA2 xa2 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMB1 xb1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMB2 xb2 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMB3 xb3 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMB4 xb4 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XCA1 IN VC xa1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCA2 IN VC xa2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCB1 OUT VC xb1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCB2 OUT VC xb2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCB3 OUT VC xb3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCB4 OUT VC xb4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XDM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XDM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XDC1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XDC2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
