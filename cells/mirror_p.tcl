# mirror_p sizes: pfet_01v8_lvt wide-swing cascode mirror, 1:2 by units of 4/2 under cascodes of 4/1
set procedure prims::mirror
set parameters {-type p -w 4 -l 2 -wc 4 -lc 1 -units {2 4} -order abba -dummies 1 -ring 1 -shield 1}
set ring_nets {VDD}
set shield 1
