* Test input for tests/wiring.test: a Cw element without its value
.subckt amp INP OUT VSS
Cw0 OUT INP 2.0e-15
Cw1 OUT VSS
.ends amp
