* bank_n: nfet_01v8_lvt bank of 2/1 units in two point-symmetric rows, one dummy at each row end
* The recycling diodes DP and DN are the two odd devices, in the centre-most pair of slots. VDD is the deep n-well and its ring
.subckt bank_n FP FN DPX DNX DP DN VC VSS VDD
XSP1 FP DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XSP2 FP DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XSP3 FP DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XSP4 FP DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XSN1 FN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XSN2 FN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XSN3 FN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XSN4 FN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XDP1 DPX DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XDN1 DNX DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCP1 DPX VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCP2 DPX VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCN1 DNX VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCN2 DNX VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCD1 VC VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XCD2 VC VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
