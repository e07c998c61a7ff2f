* Test input for tests/wiring.test: a flat netlist in the form signoff extracts
.subckt amp INP INN OUT VDD VSS
X0 OUT INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
Cw0 OUT VSS 2.0e-15
Cw1 OUT INP 3.0e-15
Cw2 INN OUT 1.5e-15
Cw3 INP VSS 4.0e-15
Cw4 OUT VSS 0.5e-15
Cw5 VDD VSS 10e-15
Cw6 INN INN 1e-15
Cw7 LOOP LOOP 1e-15
C0 OUT VSS 1e-12
.ends amp
