# comparator sizes: the SR latch and output inverters over the latch core over the input pair, in one column
#
# The logic banks are 0.5/1 units, two to a device of the schematic's W 1
# and four to the tail's W 2. The latch core (its pfets, nfets, precharge
# devices and first inverters) sits in two banks of 1/0.5 units, two to a
# device, so that OP and ON reach no other cell. The pair is prims::pair,
# four 4/0.5 units a side, with its ring on VSS. Every bank orders its
# buses so that each twin has the same neighbours mirrored, and the core's
# nfet bank takes the pfet bank's order reversed, because a bank stacks its
# drain buses on one side of the row and the twin whose bus lies farther
# out has the longer straps; reversed, the two banks' differences cancel
# (the systematic offset fell from -4 mV to -0.5 mV). The tail device sits
# with the logic, so that TAIL's bus lies beside neither X nor Y. The twin
# nodes (OP and ON, X and Y, OPI and ONI) run on trunks over the column at
# mirrored x, the rest in a channel on each side. "guard" is the space from
# the column's box out to the p-tap ring; the n-well ring lies outside it,
# 4.5 um from every deep n-well.
set stack {
    logicp {-type p -w 0.5 -l 1 -rows 1 -tracks {OPI OPS DOUT VDD DOUTB ONS ONI} -devices {
        IPD {d OPS g OPI s VDD count 2} IND {d ONS g ONI s VDD count 2}
        SPA {d DOUT g OPS s VDD count 2} SPB {d DOUT g DOUTB s VDD count 2}
        SNA {d DOUTB g ONS s VDD count 2} SNB {d DOUTB g DOUT s VDD count 2}}}
    logicn {-type n -w 0.5 -l 1 -rows 1 -tracks {OPI OPS DOUT NA STROBE VSS NB DOUTB ONS ONI TAIL} -devices {
        T {d TAIL g STROBE s VSS count 4}
        IPB {d OPS g OPI s VSS count 2} INB {d ONS g ONI s VSS count 2}
        SPC {d DOUT g OPS s NA count 2} SPD {d NA g DOUTB s VSS count 2}
        SNC {d DOUTB g ONS s NB count 2} SND {d NB g DOUT s VSS count 2}}}
    corep {-type p -w 1 -l 0.5 -rows 1 -tracks {X OPI OP STROBE VDD ON ONI Y} -devices {
        LC {d OP g ON s VDD count 2} LD {d ON g OP s VDD count 2}
        PA {d OP g STROBE s VDD count 2} PB {d ON g STROBE s VDD count 2}
        PX {d X g STROBE s VDD count 2} PY {d Y g STROBE s VDD count 2}
        IPC {d OPI g OP s VDD count 2} INC {d ONI g ON s VDD count 2}}}
    coren {-type n -w 1 -l 0.5 -rows 1 -tracks {Y ONI ON VSS OP OPI X} -devices {
        LA {d OP g ON s X count 2} LB {d ON g OP s Y count 2}
        IPA {d OPI g OP s VSS count 2} INA {d ONI g ON s VSS count 2}}}
    pair {-type n -w 4 -l 0.5 -units 4 -order abba -dummies 1 -ring 1 -shield 1
        -nets {da X db Y ga INP gb INN s TAIL}}
}
set centre {OP -1.6 ON 1.6 X -4.4 Y 4.4 OPI -7.2 ONI 7.2}
set channels {
    left {INP TAIL OPS DOUT NA STROBE VSS}
    right {INN ONS DOUTB NB VDD}
}
set ports {INP INN STROBE DOUT DOUTB VDD VSS}
set gap 6.5
set guard 1.5

set ring_nets {VDD VSS}
set shield 1
