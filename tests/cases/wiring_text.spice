* Test input for tests/wiring.test: a Cw element whose value is not a number
.subckt amp INP OUT VSS
Cw0 OUT INP 2fF
.ends amp
