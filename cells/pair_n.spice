* pair_n: nfet_01v8_lvt input pair, 4 units of 2/0.5 per device in ABBA, one dummy at each end
* VDD is the deep n-well and its n-well ring, which carry no device
.subckt pair_n DA DB GA GB S VSS VDD
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XA3 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XA4 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XB1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XB2 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XB3 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XB4 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
