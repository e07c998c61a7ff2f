# pair_ps sizes: pfet_01v8_lvt OTA input pair with its body on S, 8 units of 8 fingers per device in cross-quad
set procedure prims::pair
set parameters {-type p -w 4 -l 1 -units 8 -fingers 8 -order crossquad -dummies 1 -ring 1 -shield 1 -nets {ring S}}
set ring_nets {S}
set shield 1
