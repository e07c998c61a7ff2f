* Test input for tests/wiring.test: Cw lines outside any subcircuit
Cw0 OUT INP 2.0e-15
