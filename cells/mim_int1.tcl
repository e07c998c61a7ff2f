# mim_int1 sizes: one side of integrator 1, Cs1 8, Cdac1 2 + 2 and Ci1 32 units of 5 um, in columns of two
set procedure prims::mimarray
set parameters {-unit 5 -groups {cs1 8 cdac1a 2 cdac1b 2 ci1 32} -rows 2 -ring 1 -shield 1}
set ring_nets {VSS}
set shield 1
