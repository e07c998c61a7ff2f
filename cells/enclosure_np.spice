* enclosure_np: nfet_01v8_lvt in an isolated p-well and pfet_01v8_lvt, inside deep n-well and a p-tap guard ring
* VSS is the outer p-tap guard ring on the substrate, which carries no device
.subckt enclosure_np ND NG NS VPW PD PG PS VDD VSS
XN ND NG NS VPW sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XP PD PG PS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
.ends
