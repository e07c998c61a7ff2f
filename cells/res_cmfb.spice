* res_cmfb: the OTA's CMFB averaging strings (ota_sense), eight sky130_fd_pr__res_xhigh_po_0p35 segments
* of 0.35 by 220 um per side from OUTP and OUTN to VS, body on VSS
* The dummy segments have both ends and their body on VSS, so LVS drops them and they are left out
.subckt res_cmfb OUTP OUTN VS RP1 RP2 RP3 RP4 RP5 RP6 RP7 RN1 RN2 RN3 RN4 RN5 RN6 RN7 VSS
XRP1 OUTP RP1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRP2 RP1 RP2 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRP3 RP2 RP3 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRP4 RP3 RP4 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRP5 RP4 RP5 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRP6 RP5 RP6 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRP7 RP6 RP7 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRP8 RP7 VS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRN1 OUTN RN1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRN2 RN1 RN2 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRN3 RN2 RN3 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRN4 RN3 RN4 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRN5 RN4 RN5 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRN6 RN5 RN6 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRN7 RN6 RN7 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
XRN8 RN7 VS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=220
.ends
