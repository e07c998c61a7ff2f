# pair_p sizes: pfet_01v8_lvt input pair, 4 units per device in ABBA
set procedure prims::pair
set parameters {-type p -w 4 -l 0.5 -units 4 -fingers 1 -order abba -dummies 1 -ring 1 -shield 1}
set ring_nets {VDD}
set shield 1
