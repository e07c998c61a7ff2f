* switch_midrail: CMOS switch of the mid-rail class, 10 units of nfet_01v8_lvt 8/0.15 and 12 of pfet_01v8_lvt 8/0.35
* CLK drives the nfets and CLKB the pfets; VDD is also the deep n-well under both
.subckt switch_midrail A B CLK CLKB VDD VSS
XN1 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN2 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN3 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN4 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN5 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN6 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN7 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN8 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN9 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XN10 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XP1 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP2 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP3 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP4 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP5 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP6 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP7 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP8 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP9 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP10 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP11 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP12 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
.ends
