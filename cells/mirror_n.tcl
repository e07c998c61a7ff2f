# mirror_n sizes: nfet_01v8_lvt wide-swing cascode mirror, 1:2 by units of 2/2 under cascodes of 2/1
set procedure prims::mirror
set parameters {-type n -w 2 -l 2 -wc 2 -lc 1 -units {2 4} -order abba -dummies 1 -ring 1 -shield 1}
set ring_nets {VSS VDD}
set shield 1
