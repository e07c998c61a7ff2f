* mim_int2: one side of integrator 2 as cap_mim_m3_1 units of 5 um x 5 um
* Cs2 8, Cdac2 2 in two halves of 1 (a rests at VREFP, b at VREFN) and Ci2 16 units; the top plate comes first
* The dummy units are shorted (both plates on one net), so the schematic leaves them out
.subckt mim_int2 CS2_T CS2_B CDAC2A_T CDAC2A_B CDAC2B_T CDAC2B_B CI2_T CI2_B VSS
XCS1 CS2_T CS2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS2 CS2_T CS2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS3 CS2_T CS2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS4 CS2_T CS2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS5 CS2_T CS2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS6 CS2_T CS2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS7 CS2_T CS2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS8 CS2_T CS2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDA1 CDAC2A_T CDAC2A_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDB1 CDAC2B_T CDAC2B_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI1 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI2 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI3 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI4 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI5 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI6 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI7 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI8 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI9 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI10 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI11 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI12 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI13 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI14 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI15 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI16 CI2_T CI2_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
