# switch_midrail sizes: mid-rail CMOS switch, 10 nfet units of 8/0.15 and 12 pfet units of 8/0.35
set procedure prims::switch
set parameters {-wn 8 -ln 0.15 -unitsn 10 -wp 8 -lp 0.35 -unitsp 12 -ring 1 -shield 1}
set ring_nets {VSS VDD}
set shield 1
