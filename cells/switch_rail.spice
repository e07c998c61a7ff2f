* switch_rail: CMOS switch of the rail class, nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 8/0.35
* CLK drives the nfet and CLKB the pfet; VDD is also the deep n-well under both
.subckt switch_rail A B CLK CLKB VDD VSS
XN1 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XP1 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
.ends
