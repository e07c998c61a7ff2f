# res_cmfb sizes: the OTA's CMFB strings, two of eight xhigh_po segments of 0.35/220 in common centroid
set procedure prims::resistor
set parameters {-w 0.35 -l 220 -segments 8 -strings {p n} -order abba -dummies 1 -ring 1 -nets {p.start OUTP p.end VS p.node RP n.start OUTN n.end VS n.node RN}}
set ring_nets {VSS}
set shield 0
