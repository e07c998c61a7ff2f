# pair_n_small sizes: nfet_01v8_lvt pair of narrow units, 2 per device in ABBA
set procedure prims::pair
set parameters {-type n -w 0.65 -l 0.18 -units 2 -fingers 1 -order abba -dummies 1 -ring 1 -shield 1}
set ring_nets {VSS VDD}
set shield 1
