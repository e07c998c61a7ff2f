* Test input for tests/wiring.test: an extraction without wiring capacitance
.subckt amp INP OUT VSS
X0 OUT INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends amp
