# res_small sizes: two xhigh_po strings of two 0.35/10 segments in common centroid
set procedure prims::resistor
set parameters {-w 0.35 -l 10 -segments 2 -strings {p n} -order abba -dummies 1 -ring 1 -nets {p.start OUTP p.end VS p.node RP n.start OUTN n.end VS n.node RN}}
set ring_nets {VSS}
set shield 0
