# prims::info, the composite placed from it, and its ring check
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set magic [list magic -dnull -noconsole -rcfile $rcfile]
set results {}
if {![catch {exec {*}$magic [file join $root tests cases placement.tcl] < /dev/null 2>@1} output]
        || [string match "*CASE*" $output]} {
    foreach line [split $output \n] {
        if {[regexp {^CASE (\S+) \| (.*)$} $line -> name result]} {
            dict set results $name $result
        }
    }
}

proc result {name} {
    if {![dict exists $::results $name]} { return "missing" }
    dict get $::results $name
}

# Signed-off sizes
test placement-1 {mirror_n: bounding box} -body { result mirror_n_bbox } -result {-4.23 -3.25 27.81 15.21}
test placement-2 {mirror_n: deep n-well 0.45 um inside the box} -body { result mirror_n_inset } -result {0.45 0.45 0.45 0.45}
test placement-3 {mirror_n: keep-out is the deep n-well grown by 6.3 um} -body { result mirror_n_keepout } -result equal
test placement-4 {mirror_n: rings VSS and VDD} -body { result mirror_n_rings } -result {VDD VSS}
test placement-5 {mirror_n: every pin} -body { result mirror_n_pins } -result {IN OUT VC VDD VSS}
test placement-6 {mirror_n: VSS pin on the p-tap ring's met1} -body { result mirror_n_vss_pin } -result {11.54 -1.1 12.04 -0.6}
test placement-7 {mirror_p: deep n-well 0.4 um inside the box} -body { result mirror_p_inset } -result {0.40 0.40 0.40 0.40}
test placement-8 {mirror_p: keep-out is the deep n-well grown by 6.3 um} -body { result mirror_p_keepout } -result equal
test placement-9 {mirror_p: ring VDD} -body { result mirror_p_rings } -result VDD
test placement-10 {mirror_p: every pin} -body { result mirror_p_pins } -result {IN OUT VC VDD}
test placement-11 {switch_midrail: deep n-well 0.45 um inside the box} -body { result switch_inset } -result {0.45 0.45 0.45 0.45}
test placement-12 {switch_midrail: keep-out is the deep n-well grown by 6.3 um} -body { result switch_keepout } -result equal
test placement-13 {switch_midrail: rings VSS and VDD} -body { result switch_rings } -result {VDD VSS}
test placement-14 {switch_midrail: every pin} -body { result switch_pins } -result {A B CLK CLKB VDD VSS}
test placement-15 {pair_ps: bounding box} -body { result pair_bbox } -result {-5.48 -1.7 118.96 23.3}
test placement-16 {pair_ps: deep n-well 0.4 um inside the box} -body { result pair_inset } -result {0.40 0.40 0.40 0.40}
test placement-17 {pair_ps: keep-out is the deep n-well grown by 6.3 um} -body { result pair_keepout } -result equal
test placement-18 {pair_ps: n-well keep-out is the deep n-well grown by 4.5 um (nwell.7)} -body { result pair_nwell_keepout } \
    -result {{-9.58 -5.8 123.06 27.4}}
test placement-19 {pair_ps: ring S} -body { result pair_rings } -result S
test placement-20 {pair_ps: every pin} -body { result pair_pins } -result {DA DB GA GB S}

# Refused calls
test placement-21 {a missing cell is refused by name} -body { result missing_cell } \
    -result "error: prims::info: cell: no_such_cell does not exist in Magic (draw or load it first)"
test placement-22 {a call without a cell name is refused} -body { result no_cell_name } \
    -match glob -result "error: prims::info: cell: give the cell's name first*"
test placement-23 {an unknown option is refused by name} -body { result unknown_option } \
    -match glob -result "error: prims::info: unknown option -ring *"
test placement-24 {an option without a value is refused by name} -body { result option_no_value } \
    -match glob -result "error: prims::info: *-rings*"
test placement-25 {a garbled ring list is refused} -body { result garbled_rings } \
    -result "error: prims::info: rings: '\{VSS' must be a list of net names"
test placement-26 {a cell without a ring record is refused by name} -body { result no_rings_record } \
    -match glob -result "error: prims::info: rings: t_bare has no prims_rings record*"
test placement-27 {the same cell is read with -rings} -body { result rings_given } -result {VSS VDD}
test placement-28 {a cell with no paint is refused by name} -body { result empty_cell } \
    -result "error: prims::info: cell: t_empty holds no paint"

# Magic and the file system as they were
test placement-29 {cell list, loaded cell and folders unchanged after a call} -body { result state_after_info } -result same
test placement-30 {unchanged after a refused call} -body { result state_after_failure } -result same
test placement-31 {unchanged when the caller had a selection} -body { result state_with_selection } -result same

# The composite
test placement-32 {composite at the pair_ps keep-out is Magic DRC clean} -body { result composite_at_keepout } -result 0
test placement-33 {pair_ps sits 6.3 um from its neighbour's deep n-well} -body { result composite_gap } -result 6.300
test placement-34 {0.05 um inside the keep-out fails dnwell.3} -body {
    lassign [result composite_inside] count rule
    list [expr {[string is integer -strict $count] && $count > 0}] $rule [result composite_inside_gap]
} -result {1 dnwell.3 6.250}
test placement-35 {mirror_n and the switch with touching deep n-wells fail on their n-tap rings} -body {
    result composite_seam_shut
} -result {2 diff/tap.3 li.3}
test placement-36 {a 0.12 um seam filled by the parent is clean} -body { result composite_seam_limit } -result 0
test placement-37 {a 0.115 um seam fails diff/tap.3} -body { result composite_seam_past } -match glob -result {* diff/tap.3*}
test placement-38 {the seam left open fails dnwell.3} -body { result composite_seam_open } -result {1 dnwell.3}
test placement-39 {a part without deep n-well is refused} -body { result composite_no_well } \
    -result "error: composite: a has no deep n-well to place it by"

# Distances between boxes, which hold only for these cells' insets
test placement-40 {pair_ps 5.45 um from mirror_n (insets 0.40 and 0.45) is clean} -body {
    result box_pair_mirror_n_5.45
} -result 0
test placement-41 {pair_ps 5.40 um from mirror_n fails dnwell.3} -body { result box_pair_mirror_n_5.40 } -result {2 dnwell.3}
test placement-42 {pair_ps 5.45 um from mirror_p (insets 0.40 and 0.40) fails dnwell.3} -body {
    result box_pair_mirror_p_5.45
} -result {2 dnwell.3}
test placement-43 {pair_ps 5.50 um from mirror_p is clean} -body { result box_pair_mirror_p_5.50 } -result 0
test placement-44 {mirror_p over mirror_n by 0.85 um is clean} -body { result box_mirror_p_mirror_n_-0.85 } -result 0
test placement-45 {mirror_p over mirror_n by 0.80 um leaves a slot} -body { result box_mirror_p_mirror_n_-0.80 } -result {2 dnwell.3}
test placement-46 {mirror_p over switch_midrail by 0.85 um is clean} -body { result box_mirror_p_switch_-0.85 } -result 0
test placement-47 {mirror_n over switch_midrail by 0.85 um fails} -body { result box_mirror_n_switch_-0.85 } \
    -result {1 diff/tap.3 dnwell.3}
test placement-48 {mirror_n over switch_midrail by 0.90 um fails on the n-tap rings} -body {
    result box_mirror_n_switch_-0.90
} -result {2 diff/tap.3 li.3}
test placement-49 {mirror_p over mirror_n by 1.625 um, one n-tap ring side on the other, fails} -body {
    result box_mirror_p_mirror_n_-1.625
} -match glob -result {* {This layer can't abut or partially overlap between subcells}}

test placement-rings-1 {the ring check passes the composite} -body {
    set entry [exec tclsh [file join $root layout ring_nets.tcl] composite]
    set env(RINGS_GDS_DIR) [file join $root build gds]
    set env(RINGS_CELLS) $entry
    catch {exec {*}$magic [file join $root checks run_rings.tcl] < /dev/null 2>@1} output
    unset env(RINGS_CELLS) env(RINGS_GDS_DIR)
    regexp -inline -line {^composite: .*$} $output
} -result {{composite: pass}}

cleanupTests
