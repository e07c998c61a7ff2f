# Brovek analog

A Magic Tcl primitive library for SKY130 (sky130A) and, built from it, sdm2: a fully
differential switched-capacitor second-order 1-bit sigma-delta modulator at 1.2 V,
fs 2.048 MHz and OSR 64, laid out whole and signed off after extraction.

The library, `prims`, draws common-centroid pairs and wide-swing cascode mirrors
of nfet_01v8_lvt and pfet_01v8_lvt, CMOS switches, deep n-well enclosures
with their guard rings, cap_mim_m3_1 unit arrays with dummies and a met2
shield, interleaved strings of xhigh_po resistors, and banks of several devices of one unit
size in one common-centroid array. Start Magic with the kit's startup file:

```sh
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

and give the package folder by its full name, so that it is found from any folder:

```tcl
lappend auto_path /path/to/brovek/prims
package require prims
prims::pair my_pair -type p -w 4 -l 0.5 -units 4 -order abba -dummies 1
```

Each procedure returns the cell's name, refuses a name that already holds layout
unless given `-replace 1`, and leaves nothing behind when it fails.
`doc/prims.rst` explains the procedures, their parameters and how to place the
cells side by side.

## Building and testing

```sh
make        # builds every layout under build/ from source and runs the sign-off
make test   # runs the project's tests; the last line is "N passed, N failed"
```

`make check-rings` runs our ring and shield check on every signed-off cell
(`doc/ring_check.rst`), `make check-rings-library` on the cells of `signoff/prims.toml`
only, and `make signoff` runs the sign-off alone.

## Loop study

`model/` holds the behavioural model of the sdm2 loop (`loop.tcl`), the SNDR
code that the modulator bench uses (`sndr.tcl`) and the sinc-cubed decimation
check (`sinc_check.py`). `make study` runs every part of the study into
`build/study/`, and `make study-osr` (or `-transfer`, `-spread`, `-swing`,
`-compare`, `-sinc`, `-bench`) runs one. `doc/loop_study.rst` gives the results.

```sh
tclsh model/loop.tcl -amplitude_dbfs -4.4 -noise 1 -out bits.txt   # prints the swings
tclsh model/sndr.tcl bits.txt                                      # sndr_db = ...
```

## OTA

`cells/ota.spice` is the fully differential OTA of both integrators: a recycling
folded cascode with an RC-averaging CMFB and its own bias, at about 51 uA with
its bias at tt. `layout/ota.tcl` draws it from the library (`make build/gds/ota.gds`).
Its benches are `benches/ota_*.sp`, and `signoff run signoff/sdm2.toml` holds the
extracted OTA and its schematic to every OTA row. `doc/ota.rst` is its datasheet.
`tclsh benches/wiring_cap.tcl NETLIST NODE ...` sums the wiring capacitance at nodes of
a netlist that signoff extracted.

## Comparator

`cells/comparator.spice` is the modulator's quantizer, a StrongARM latch with an SR latch,
and `layout/comparator.tcl` draws it (`make build/gds/comparator.gds`). Its benches are
`benches/comparator_*.sp`; its rows are not in the sign-off yet. `doc/comparator.rst` gives
its figures and what is left.

## Sign-off

The sign-off is `signoff`, a command installed on the machine and needed by the
project. `signoff run signoff/prims.toml` checks DRC (the kit's KLayout deck and Magic's
full rules), LVS with Magic and Netgen, extraction, and the benches on the extracted
netlists at every corner. Only a run whose last line is SIGNOFF PASS is signed off.
What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Tools

These versions were found on the development machine.

| Tool | Version |
|---|---|
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| ngspice | 45 |
| KLayout | 0.30.8 |
| tclsh, with tcllib and tcltest | 8.6.16, tcllib 2.0, tcltest 2.5.9 |
| python3 with numpy | 3.11, numpy 2.4.6 |
| signoff | 1.6c |

The process kit is sky130A under `$PDK_ROOT` (`/opt/pdk` by default). numpy is used
only by the decimation check of the loop study.
