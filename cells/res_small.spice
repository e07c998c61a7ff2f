* res_small: two strings of two sky130_fd_pr__res_xhigh_po_0p35 segments of 0.35 by 10 um, body on VSS
* The dummy segments have both ends and their body on VSS, so LVS drops them and they are left out
.subckt res_small OUTP OUTN VS RP1 RN1 VSS
XRP1 OUTP RP1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XRP2 RP1 VS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XRN1 OUTN RN1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
XRN2 RN1 VS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
.ends
