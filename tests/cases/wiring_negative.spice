* Test input for tests/wiring.test: a negative wiring capacitance, just under zero
.subckt amp INP OUT VSS
Cw0 OUT INP -1e-21
.ends amp
