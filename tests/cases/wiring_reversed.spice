* Test input for tests/wiring.test: the neighbours of OUT listed in the other order
.subckt amp INP OUT VSS
Cw0 OUT INP 2.0e-15
Cw1 VSS OUT 3.0e-15
.ends amp
