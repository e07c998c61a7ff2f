* Test input for tests/wiring.test: a wiring capacitance of exactly zero, which is kept
.subckt amp INP OUT VSS
Cw0 OUT INP 0
Cw1 OUT VSS 1e-15
.ends amp
