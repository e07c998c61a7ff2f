# pair_p8 sizes: pfet_01v8_lvt pair at minimum length, 8 units per device in cross-quad
set procedure prims::pair
set parameters {-type p -w 2 -l 0.35 -units 8 -fingers 2 -order crossquad -dummies 2 -ring 1 -shield 1}
set ring_nets {VDD}
set shield 1
