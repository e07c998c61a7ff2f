# Parameter checks of the prims package, run under Magic
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set results {}
if {![catch {exec {*}$magic [file join $root tests cases prims_parameters.tcl] 2>@1} output]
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

test prims-1 {a good pair is drawn} -body { result pair_good } -result ok
test prims-2 {pfet L at 0.35 um is accepted} -body { result pair_pfet_l_at_limit } -result ok
test prims-3 {pfet L 0.3 um is refused} -body { result pair_pfet_l_short } \
    -match glob -result "error: prims::pair: l: 0.3 um is under the 0.35 um minimum"
test prims-4 {pfet L just under 0.35 um is refused} -body { result pair_pfet_l_just } \
    -match glob -result "error: prims::pair: l: 0.345 um is under the 0.35 um minimum"
test prims-5 {nfet L just under 0.15 um is refused} -body { result pair_nfet_l_short } \
    -match glob -result "error: prims::pair: l: 0.145 um is under the 0.15 um minimum"
test prims-6 {W at 0.42 um is accepted} -body { result pair_w_at_limit } -result ok
test prims-7 {W just under 0.42 um is refused} -body { result pair_w_narrow } \
    -match glob -result "error: prims::pair: w: 0.415 um is under the 0.42 um minimum"
test prims-8 {W off the grid is refused} -body { result pair_w_off_grid } \
    -match glob -result "error: prims::pair: w: 0.4321 um is off the 0.005 um grid"
test prims-9 {odd unit count is refused} -body { result pair_units_odd } \
    -match glob -result "error: prims::pair: units: 3 must be even and non-zero*"
test prims-10 {zero unit count is refused} -body { result pair_units_zero } \
    -match glob -result "error: prims::pair: units: 0 must be even and non-zero*"
test prims-11 {a unit count that is not a number is refused} -body { result pair_units_text } \
    -match glob -result "error: prims::pair: units: 'four' must be an integer*"
test prims-12 {unknown order is refused} -body { result pair_order_unknown } \
    -match glob -result "error: prims::pair: order: 'abab' must be abba or crossquad"
test prims-13 {unknown type is refused} -body { result pair_type_unknown } \
    -match glob -result "error: prims::pair: type: 'q' must be n or p"
test prims-14 {a process other than sky130A is refused} -body { result pair_kit_nokit } \
    -match glob -result "error: prims::pair: kit: process nokit is not supported, only sky130A"
test prims-15 {unknown option is refused} -body { result pair_option_unknown } \
    -match glob -result "error: prims::pair: unknown option -width*"
test prims-16 {ring flag must be 0 or 1} -body { result pair_ring_flag } \
    -match glob -result "error: prims::pair: ring: 'yes' must be 0 or 1"
test prims-17 {staggered gate contacts are refused} -body { result pair_fingers_stagger } \
    -match glob -result "error: prims::unit: fingers: 2 fingers at L 0.15 um get staggered*"
test prims-18 {enclosure refuses another process} -body { result enclosure_kit_nokit } \
    -match glob -result "error: prims::enclosure: kit: process nokit is not supported, only sky130A"
test prims-19 {enclosure needs a region or contents} -body { result enclosure_no_region } \
    -match glob -result "error: prims::enclosure: region or contents*"
test prims-20 {enclosure refuses a region under 1 um} -body { result enclosure_small } \
    -match glob -result "error: prims::enclosure: region: 0.5 x 5 um is under 1 x 1 um"
test prims-21 {enclosure refuses a garbled region} -body { result enclosure_garbled } \
    -match glob -result "error: prims::enclosure: region: 'five' is not a number"
test prims-22 {enclosure refuses a missing cell} -body { result enclosure_no_cell } \
    -match glob -result "error: prims::enclosure: contents: cell no_such_cell does not exist"
test prims-23 {a good enclosure is drawn} -body { result enclosure_good } -result ok
test prims-24 {a ring on S is joined to both S buses on both sides} -body { result pair_ring_source } \
    -result "2 buses, 4 stacks"
test prims-25 {a cross-quad ring on S is joined to all four S buses} -body { result pair_ring_source_cq } \
    -result "4 buses, 8 stacks"
test prims-26 {a pfet pair with its ring on S keeps one deep n-well} -body { result pair_ring_source_well } \
    -result 1
test prims-27 {the default ring is not joined to S} -body { result pair_ring_default } \
    -result "0 buses, 0 stacks"
test prims-28 {a W 0.65/0.18 ABBA pair with dummies is DRC clean} -body { result pair_narrow_abba } \
    -result "0 errors"
test prims-29 {a W 0.65/0.18 cross-quad pair with dummies is DRC clean} -body { result pair_narrow_cq } \
    -result "0 errors"
test prims-30 {the same cross-quad pair without a shield is DRC clean} -body { result pair_narrow_bare } \
    -result "0 errors"

cleanupTests
