# ota_amp sizes: the OTA's device banks from the top of the column down, the input pair among them
#
# Each bank is one unit size, its devices are the schematic's instances by
# count, and a W is per finger. Pfet banks keep to two rows of units under
# 10 um, because every p-diffusion must lie within 15 um of an n-tap (LU.3).
# "pair" is the input pair drawn from its own sizes file.
#
# The nets of the signal path run on met4 trunks over the column at the x
# given in "centre", twins mirrored where the pair allows (FN and FP are
# buses of the pair's left part only, DPX and DNX of its right part). Each
# trunk lands on its buses with a via3, so these nets have no run-outs.
# The rest run in a channel on each side, listed from the column outward,
# with no twins side by side. The outputs and VS run outermost in the
# right channel, which faces the ends of ota_sense's strings in ota, so
# that their stubs there cross no other net's via. "gap" is the space
# between deep n-wells.
set stack {
    vcp {-type p -w 0.5 -l 1.5 -rows 1 -devices {B {d VCP g VCP s VDD count 1}}}
    vtail {-type p -w 8 -l 4 -fingers 4 -rows 2 -devices {
        T {d ST g VBP s VDD count 14} BD {d VBP g VBP s VDD count 2}}}
    vload {-type p -w 8 -l 4 -fingers 4 -rows 2 -tracks {TP VDD TN} -devices {
        LP {d TP g VBP s VDD count 6} LN {d TN g VBP s VDD count 6}}}
    vq {-type p -w 8 -l 4 -rows 1 -tracks {DP VDD DN} -devices {
        QP {d DP g VBP s VDD count 2} QN {d DN g VBP s VDD count 2} BC {d VCN g VBP s VDD count 4}}}
    pcas {-type p -w 4 -l 1 -rows 1 -tracks {TP OUTP TN OUTN} -devices {UP {d OUTP g VCP s TP count 4} UN {d OUTN g VCP s TN count 4}}}
    ncas {-type n -w 2 -l 1 -rows 1 -tracks {DPX FP DP OUTP DNX FN DN OUTN} -devices {
        KP {d OUTP g VCN s FP count 4} KN {d OUTN g VCN s FN count 4}
        KDP {d DP g VCN s DPX count 1} KDN {d DN g VCN s DNX count 1}}}
    pair pair
    sink {-type n -w 2 -l 1 -rows 2 -tracks {DPX FP VSS FN DNX DP DN} -devices {
        SP {d FP g DP s VSS count 4} SN {d FN g DN s VSS count 4}
        DP {d DPX g DP s VSS count 1} DN {d DNX g DN s VSS count 1}}}
    steal {-type n -w 2 -l 2 -rows 1 -tracks {DPX VSS DNX VC} -devices {
        CP {d DPX g VC s VSS count 2} CN {d DNX g VC s VSS count 2} CD {d VC g VC s VSS count 2}}}
    cmadd {-type p -w 1 -l 1 -rows 2 -tracks {DPX VDD DNX E1} -devices {
        LA {d E1 g E1 s VDD count 6} IP {d DPX g E1 s VDD count 2} IN {d DNX g E1 s VDD count 2}}}
    cmsteal {-type p -w 2 -l 2 -rows 2 -tracks {VC VDD E2} -devices {
        LB {d E2 g E2 s VDD count 7} LC {d VC g E2 s VDD count 9}}}
    err {-type n -w 8 -l 2 -rows 1 -tracks {E1 ET E2} -devices {EA {d E1 g VS s ET count 2} EB {d E2 g VCM s ET count 2}
        CV {d VSS g VS s VSS count 2}}}
    nbias {-type n -w 8 -l 4 -rows 1 -devices {
        BI {d IBIAS g IBIAS s VSS count 2} BV {d VBP g IBIAS s VSS count 2}
        ET {d ET g IBIAS s VSS count 4} BC {d VCP g IBIAS s VSS count 1}}}
    vcn {-type n -w 0.5 -l 4 -rows 1 -devices {B {d VCN g VCN s VSS count 1}}}
}
set centre {
    FP -11 FN -8 DPX 8 DNX 11 DP -4.4 DN 4.4 TP -1.6 TN 1.6
}
set channels {
    left {INP VBP INN VCN E1 ET IBIAS VCM VSS}
    right {ST VCP VC E2 VDD OUTN VS OUTP}
}
set ports {INP INN OUTP OUTN VCM VS IBIAS VDD VSS}
set gap 6.5

# ST is a ring net of the pair alone: the tail bank carries it on a bus, so
# here the pair's ring is judged by the rule of a ring in each transistor's
# own well, and as a ring net in ota_pair's own entry
set ring_nets {VDD VSS}
set shield 1
