# switch_rail sizes: rail-class CMOS switch, one nfet unit of 4/0.15 and one pfet unit of 8/0.35
set procedure prims::switch
set parameters {-wn 4 -ln 0.15 -unitsn 1 -wp 8 -lp 0.35 -unitsp 1 -ring 1 -shield 1}
set ring_nets {VSS VDD}
set shield 1
