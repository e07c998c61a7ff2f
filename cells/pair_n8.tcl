# pair_n8 sizes: nfet_01v8_lvt pair at minimum length, 8 units per device in cross-quad
set procedure prims::pair
set parameters {-type n -w 3 -l 0.15 -units 8 -fingers 1 -order crossquad -dummies 2 -ring 1 -shield 1}
set ring_nets {VSS VDD}
set shield 1
