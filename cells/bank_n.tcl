# bank_n sizes: nfet_01v8_lvt bank of seven devices on 2/1 units in two rows, the OTA's sinks and recycling diodes
set procedure prims::bank
set parameters {-type n -w 2 -l 1 -rows 2 -dummies 1 -ring 1 -shield 1 -devices {
    SP {d FP g DP s VSS count 4} SN {d FN g DN s VSS count 4}
    DP {d DPX g DP s VSS count 1} DN {d DNX g DN s VSS count 1}
    CP {d DPX g VC s VSS count 2} CN {d DNX g VC s VSS count 2} CD {d VC g VC s VSS count 2}}}
set ring_nets {VSS VDD}
set shield 1
