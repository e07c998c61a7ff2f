# Composing with the prims library: cell reuse, clean failure, quiet
# drawing, the device grid, enclosure margins and messages, under Magic
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

# Magic runs from an empty folder, so that a file left in it shows
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] compose_[pid]]
file delete -force $folder
file mkdir [file join $folder work] [file join $folder gds]
set env(COMPOSE_SCRATCH) [file join $folder gds]
set here [pwd]
cd [file join $folder work]
catch {exec {*}$magic [file join $root tests cases compose_cases.tcl] 2>@1} output
cd $here
set results {}
foreach line [split $output \n] {
    if {[regexp {^CASE (\S+) \| (.*)$} $line -> name result]} {
        dict set results $name $result
    }
}
set boxes [regexp -all -line {^Root cell box} $output]
file delete -force $folder

proc result {name} {
    if {![dict exists $::results $name]} { return "missing" }
    dict get $::results $name
}

set held "cell: held already holds layout; give another name or -replace 1"

# Cell reuse
test compose-1 {the README pair draws ten units} -body { result pair_first } -result 10
test compose-2 {the pair again under its name is refused} -body { result pair_again } \
    -result "error: prims::pair: cell: my_pair already holds layout; give another name or -replace 1"
test compose-3 {the refused call leaves the first pair alone} -body {
    list [result pair_again.left] [result pair_again.units] [result pair_again.drc]
} -result {unchanged 10 0}
test compose-4 {-replace 1 draws the same cell as a fresh call} -body { result pair_replace } -result "10 same"
test compose-5 {-replace must be 0 or 1} -body { result pair_replace_flag } \
    -result "error: prims::pair: replace: 'yes' must be 0 or 1"
test compose-6 {the mirror refuses a cell with paint} -body { result mirror_held } -result "error: prims::mirror: $held"
test compose-7 {the switch refuses a cell with paint} -body { result switch_held } -result "error: prims::switch: $held"
test compose-8 {the MIM array refuses a cell with paint} -body { result mim_held } -result "error: prims::mimarray: $held"
test compose-9 {the enclosure refuses a cell with paint} -body { result enclosure_held } -result "error: prims::enclosure: $held"
test compose-10 {the pair refuses a cell with paint} -body { result pair_held } -result "error: prims::pair: $held"
test compose-11 {an empty cell that exists is drawn into} -body { result pair_blank } -result ok

# A failing call leaves no debris
foreach {number name message} {
    12 pair_stagger "prims::unit: fingers: 4 fingers at L 0.15 um get staggered*"
    13 mirror_stagger "prims::unit: fingers: 2 fingers at L 0.15 um get staggered*"
    14 switch_stagger "prims::unit: fingers: 2 fingers at L 0.15 um get staggered*"
    15 enclosure_small "prims::enclosure: region: 0.5 x 5 um is under 1 x 1 um"
    16 pair_replace_stagger "prims::unit: fingers: 4 fingers at L 0.15 um get staggered*"
} {
    test compose-$number "$name fails and leaves cells, edit cell and folder as they were" -body {
        list [result $name] [result $name.left]
    } -match glob -result [list "error: $message" unchanged]
}
test compose-17 {a failed -replace keeps the old cell} -body { result pair_replace_stagger.units } -result 10

# A good call is quiet
test compose-18 {a switch leaves only itself and its two devices} -body {
    list [llength [result switch_quiet]] [string match "*t_quiet*" [result switch_quiet]] \
        [llength [result switch_quiet.children]]
} -result {3 1 2}
test compose-19 {no file is written in the working folder} -body { result switch_quiet.files } -result ". .."
test compose-20 {the ring nets are recorded on the cell} -body { result switch_quiet.rings } -result "VDD VSS"
test compose-21 {no Root cell box block is printed} -body { set boxes } -result 0

# The device grid
foreach {number name message} {
    22 pair_w_5nm "prims::pair: w: 0.425 um is off the 0.01 um grid"
    23 pair_l_5nm "prims::pair: l: 0.155 um is off the 0.01 um grid"
    24 mirror_wc_5nm "prims::mirror: wc: 0.425 um is off the 0.01 um grid"
    25 mirror_lc_5nm "prims::mirror: lc: 1.195 um is off the 0.01 um grid"
    26 switch_wp_5nm "prims::switch: wp: 0.425 um is off the 0.01 um grid"
    27 switch_ln_5nm "prims::switch: ln: 0.155 um is off the 0.01 um grid"
} {
    test compose-$number "$name is refused, naming the option and the grid" -body {
        list [result $name] [result $name.left]
    } -result [list "error: $message" unchanged]
}
test compose-28 {W 0.43 um is on the device grid} -body { result pair_w_10nm } -result ok
test compose-29 {a MIM unit keeps the 5 nm grid} -body { result mim_unit_5nm } -result ok

# Enclosure margins
set short "margin: %s um puts the n-well ring under the 1.27 um of nwell.2a from the n-well of t_pfet, which needs a margin of 1.270 um"
test compose-30 {n-well contents at margin 1.2 are refused} -body { result enclosure_margin_12 } \
    -result "error: prims::enclosure: [format $short 1.2]"
test compose-31 {n-well contents 5 nm short of the margin are refused} -body { result enclosure_margin_1265 } \
    -result "error: prims::enclosure: [format $short 1.265]"
test compose-32 {n-well contents at the margin are drawn clean} -body {
    list [result enclosure_margin_127] [result enclosure_margin_127.drc]
} -result {ok 0}
test compose-33 {the same ring drawn by -region beside the pair is clean at 1.27 um} -body {
    result enclosure_beside_127
} -result 0
test compose-34 {and has errors 5 nm closer, so the margin is tight} -body { result enclosure_beside_1265 } -result errors
test compose-35 {contents without n-well keep the 0.6 um minimum} -body {
    list [result enclosure_no_nwell] [result enclosure_no_nwell.drc]
} -result {ok 0}
test compose-36 {a region keeps the 0.6 um minimum} -body {
    list [result enclosure_region_06] [result enclosure_region_0595]
} -result {ok {error: prims::enclosure: margin: 0.595 um is under the 0.6 um minimum}}

# Messages
foreach {number name message} {
    37 option_no_value "prims::pair: option -w has no value"
    38 cell_missing "prims::pair: cell: give the new cell's name first, before the options (got '-type')"
    39 cell_missing_mirror "prims::mirror: cell: give the new cell's name first, before the options (got '-units')"
    40 nets_odd "prims::pair: nets: 'ring' must be key and net name pairs"
    41 nets_odd_switch "prims::switch: nets: 'a A b' must be key and net name pairs"
    42 enclosure_net_unknown "prims::enclosure: nets: unknown net key 'guard' (known: shield, ring)"
    43 enclosure_region_grid "prims::enclosure: region: 20.0037 um is off the 0.005 um grid"
    44 enclosure_nets_one "prims::enclosure: nets: shield and ring are both X; the n-tap and p-tap rings need two nets"
    45 enclosure_both "prims::enclosure: region or contents: give one of them, not both"
    46 switch_rails_one "prims::switch: nets: vss and vdd are both X; the p-tap and n-tap rings need two rails"
    47 mim_bare "prims::mimarray: ring and shield: with both 0 the right dummy column has no tie; keep the ring or the shield"
} {
    test compose-$number "$name is refused with a message naming the option" -body {
        list [result $name] [result $name.left]
    } -result [list "error: $message" unchanged]
}
test compose-48 {a MIM array with its shield and no ring is drawn} -body { result mim_ring_only } -result ok

cleanupTests
