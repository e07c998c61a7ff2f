* mim_int1: one side of integrator 1 as cap_mim_m3_1 units of 5 um x 5 um
* Cs1 8, Cdac1 4 in two halves of 2 (a rests at VREFP, b at VREFN) and Ci1 32 units; the top plate comes first
* The dummy units are shorted (both plates on one net), so the schematic leaves them out
.subckt mim_int1 CS1_T CS1_B CDAC1A_T CDAC1A_B CDAC1B_T CDAC1B_B CI1_T CI1_B VSS
XCS1 CS1_T CS1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS2 CS1_T CS1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS3 CS1_T CS1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS4 CS1_T CS1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS5 CS1_T CS1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS6 CS1_T CS1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS7 CS1_T CS1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS8 CS1_T CS1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDA1 CDAC1A_T CDAC1A_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDA2 CDAC1A_T CDAC1A_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDB1 CDAC1B_T CDAC1B_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDB2 CDAC1B_T CDAC1B_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI1 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI2 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI3 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI4 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI5 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI6 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI7 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI8 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI9 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI10 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI11 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI12 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI13 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI14 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI15 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI16 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI17 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI18 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI19 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI20 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI21 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI22 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI23 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI24 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI25 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI26 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI27 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI28 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI29 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI30 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI31 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI32 CI1_T CI1_B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
