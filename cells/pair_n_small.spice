* pair_n_small: nfet_01v8_lvt pair of narrow units, 2 units of 0.65/0.18 per device in ABBA, one dummy at each end
* VDD is the deep n-well and its n-well ring, which carry no device
.subckt pair_n_small DA DB GA GB S VSS VDD
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.18
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.18
XB1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.18
XB2 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.18
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.18
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.18
.ends
