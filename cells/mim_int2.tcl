# mim_int2 sizes: one side of integrator 2, Cs2 8, Cdac2 1 + 1 and Ci2 16 units of 5 um, in one row
set procedure prims::mimarray
set parameters {-unit 5 -groups {cs2 8 cdac2a 1 cdac2b 1 ci2 16} -rows 1 -ring 1 -shield 1}
set ring_nets {VSS}
set shield 1
