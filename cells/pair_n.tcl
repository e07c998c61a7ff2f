# pair_n sizes: nfet_01v8_lvt input pair, 4 units per device in ABBA
set procedure prims::pair
set parameters {-type n -w 2 -l 0.5 -units 4 -fingers 1 -order abba -dummies 1 -ring 1 -shield 1}
set ring_nets {VSS VDD}
set shield 1
