mim_ratio: plate-to-plate and bottom-plate-to-shield capacitances of the MIM integrator arrays

* mim_int1, top plates at 0.3 V and bottom plates at mid-rail
Vcs1_t cs1_t 0 dc 0.3 ac 0
Vcs1_b cs1_b 0 dc {vdd / 2} ac 0
Vcdac1a_t cdac1a_t 0 dc 0.3 ac 0
Vcdac1a_b cdac1a_b 0 dc {vdd / 2} ac 0
Vcdac1b_t cdac1b_t 0 dc 0.3 ac 0
Vcdac1b_b cdac1b_b 0 dc {vdd / 2} ac 0
Vci1_t ci1_t 0 dc 0.3 ac 0
Vci1_b ci1_b 0 dc {vdd / 2} ac 0
Vvss1 vss1 0 dc 0 ac 0
X1 cs1_t cs1_b cdac1a_t cdac1a_b cdac1b_t cdac1b_b ci1_t ci1_b vss1 mim_int1

* mim_int2 at the same levels, with a shield source of its own
Vcs2_t cs2_t 0 dc 0.3 ac 0
Vcs2_b cs2_b 0 dc {vdd / 2} ac 0
Vcdac2a_t cdac2a_t 0 dc 0.3 ac 0
Vcdac2a_b cdac2a_b 0 dc {vdd / 2} ac 0
Vcdac2b_t cdac2b_t 0 dc 0.3 ac 0
Vcdac2b_b cdac2b_b 0 dc {vdd / 2} ac 0
Vci2_t ci2_t 0 dc 0.3 ac 0
Vci2_b ci2_b 0 dc {vdd / 2} ac 0
Vvss2 vss2 0 dc 0 ac 0
X2 cs2_t cs2_b cdac2a_t cdac2a_b cdac2b_t cdac2b_b ci2_t ci2_b vss2 mim_int2

.control
set num_threads=1
let freq = 1e6

* echo rounds to six digits, which shows as a few ppm of ratio error, so the
* figures go out through print at nine
set numdgt=9

* Plate to plate
* One group at a time gets 1 V AC on its top plate. Its current is read in
* its own bottom plate's source, so capacitance from the top plate to the
* shield or to other groups does not enter.
foreach group cs1 cdac1a cdac1b ci1 cs2 cdac2a cdac2b ci2
  alter v{$group}_t acmag = 1
  ac lin 1 $&freq $&freq
  let {$group}_ff = mag(i(v{$group}_b)) / (2 * pi * freq) * 1e15
  print {$group}_ff
  alter v{$group}_t acmag = 0
end

* Bottom plate to shield, each cell's shield current read in its own source
foreach group cs1 cdac1a cdac1b ci1
  alter v{$group}_b acmag = 1
  ac lin 1 $&freq $&freq
  let {$group}_bottom_shield_ff = mag(i(vvss1)) / (2 * pi * freq) * 1e15
  print {$group}_bottom_shield_ff
  alter v{$group}_b acmag = 0
end
foreach group cs2 cdac2a cdac2b ci2
  alter v{$group}_b acmag = 1
  ac lin 1 $&freq $&freq
  let {$group}_bottom_shield_ff = mag(i(vvss2)) / (2 * pi * freq) * 1e15
  print {$group}_bottom_shield_ff
  alter v{$group}_b acmag = 0
end
.endc

.end
