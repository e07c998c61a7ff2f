# bank_p sizes: pfet_01v8_lvt bank of three devices on 4/1 units in three rows, one of them odd, with two fillers
set procedure prims::bank
set parameters {-type p -w 4 -l 1 -rows 3 -dummies 1 -ring 1 -shield 1 -devices {
    A {d DA g G s VDD count 6} B {d DB g G s VDD count 6} C {d DC g G s VDD count 1}}}
set ring_nets {VDD}
set shield 1
