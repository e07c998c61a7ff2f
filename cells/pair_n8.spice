* pair_n8: nfet_01v8_lvt pair at minimum length, 8 units of 3/0.15 per device in cross-quad, two dummies at each end of each row
* VDD is the deep n-well and its n-well ring, which carry no device
.subckt pair_n8 DA DB GA GB S VSS VDD
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XA3 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XA4 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XA5 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XA6 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XA7 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XA8 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XB1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XB2 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XB3 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XB4 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XB5 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XB6 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XB7 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XB8 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XD7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XD8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
.ends
