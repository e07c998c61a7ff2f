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
test prims-8 {W off the 10 nm device grid is refused} -body { result pair_w_off_grid } \
    -match glob -result "error: prims::pair: w: 0.4321 um is off the 0.01 um grid"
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

test prims-87 {a gate bus gap under 0.4 um is refused} -body { result pair_gategap_short } \
    -result "error: prims::pair: gategap: 0.395 um is under the 0.4 um minimum"
test prims-88 {a cross-quad pfet pair with 1.2 um gate bus gaps is DRC clean} -body { result pair_gategap_drc } \
    -result "0 errors"
test prims-89 {-gategap 1.2 parts drain and gate buses by 1.2 um, the others stay 0.4 um apart (3.88 um is the row)} -body {
    list [result pair_gategap_buses] [result pair_gategap_default]
} -result {{0.40 1.20 3.88} {0.40 3.88}}

test prims-31 {a good mirror is drawn} -body { result mirror_good } -result ok
test prims-32 {mirror: pfet L 0.3 um is refused} -body { result mirror_pfet_l_short } \
    -match glob -result "error: prims::mirror: l: 0.3 um is under the 0.35 um minimum"
test prims-33 {mirror: pfet cascode L 0.3 um is refused} -body { result mirror_pfet_lc_short } \
    -match glob -result "error: prims::mirror: lc: 0.3 um is under the 0.35 um minimum"
test prims-34 {mirror: pfet L at 0.35 um is accepted} -body { result mirror_pfet_l_limit } -result ok
test prims-35 {mirror: a ratio with a zero is refused} -body { result mirror_units_zero } \
    -match glob -result "error: prims::mirror: units: 0 must be even and non-zero*"
test prims-36 {mirror: an odd unit count is refused} -body { result mirror_units_odd } \
    -match glob -result "error: prims::mirror: units: 3 must be even and non-zero*"
test prims-37 {mirror: one count is refused} -body { result mirror_units_one } \
    -match glob -result "error: prims::mirror: units: '2' must be two counts, input and output"
test prims-38 {mirror: counts that are not numbers are refused} -body { result mirror_units_text } \
    -match glob -result "error: prims::mirror: units: 'two' must be an integer*"
test prims-39 {mirror: unknown order is refused} -body { result mirror_order_unknown } \
    -match glob -result "error: prims::mirror: order: 'abab' must be abba or centre"
test prims-40 {mirror: a process other than sky130A is refused} -body { result mirror_kit_nokit } \
    -match glob -result "error: prims::mirror: kit: process nokit is not supported, only sky130A"
test prims-41 {mirror: unknown net key is refused} -body { result mirror_net_unknown } \
    -match glob -result "error: prims::mirror: nets: unknown net key 'drain'*"
test prims-42 {a good switch is drawn} -body { result switch_good } -result ok
test prims-43 {switch: pfet L 0.3 um is refused} -body { result switch_pfet_l_short } \
    -match glob -result "error: prims::switch: lp: 0.3 um is under the 0.35 um minimum"
test prims-44 {switch: nfet W just under 0.42 um is refused} -body { result switch_nfet_w_narrow } \
    -match glob -result "error: prims::switch: wn: 0.415 um is under the 0.42 um minimum"
test prims-45 {switch: zero pfet units are refused} -body { result switch_units_zero } \
    -match glob -result "error: prims::switch: unitsp: '0' must be an integer of at least 1"
test prims-46 {switch: a unit count that is not a number is refused} -body { result switch_units_text } \
    -match glob -result "error: prims::switch: unitsn: 'many' must be an integer of at least 1"
test prims-47 {switch: a process other than sky130A is refused} -body { result switch_kit_nokit } \
    -match glob -result "error: prims::switch: kit: process nokit is not supported, only sky130A"
test prims-48 {switch: shield flag must be 0 or 1} -body { result switch_shield_flag } \
    -match glob -result "error: prims::switch: shield: '2' must be 0 or 1"

# Patterns as "order centroid-of-A centroid-of-B"
test prims-49 {mirror 1:2 in abba shares its centroid} -body { result mirror_pattern_1_2 } -result "BABBAB 2.5 2.5"
test prims-50 {mirror 1:4 in abba shares its centroid} -body { result mirror_pattern_1_4 } -result "BBABBBBABB 4.5 4.5"
test prims-51 {mirror 2:1 in abba shares its centroid} -body { result mirror_pattern_2_1 } -result "ABAABA 2.5 2.5"
test prims-52 {mirror 1:1 in abba shares its centroid} -body { result mirror_pattern_1_1 } -result "BAAB 1.5 1.5"
test prims-53 {mirror 1:2 in centre order shares its centroid} -body { result mirror_pattern_centre } -result "BBAABB 2.5 2.5"
test prims-54 {a small 1:2 nfet mirror is DRC clean} -body { result mirror_drc } -result "0 errors"
test prims-55 {a small 1:1 pfet mirror in centre order is DRC clean} -body { result mirror_p_drc } -result "0 errors"
test prims-56 {a small switch with its shield is DRC clean} -body { result switch_drc } -result "0 errors"
test prims-57 {the same switch without a shield is DRC clean} -body { result switch_bare_drc } -result "0 errors"

test prims-58 {a small 1:4 nfet mirror is DRC clean} -body { result mirror_quad_drc } -result "0 errors"
test prims-59 {a pfet mirror of two-finger units with two dummies is DRC clean} -body { result mirror_fingers_drc } -result "0 errors"
test prims-60 {mirror gates on a pin of their own: DRC clean, no spine} -body { result mirror_gate_apart } -result "{0 errors} 18"
test prims-61 {mirror gates on IN: two spines add four via2} -body { result mirror_gate_joined } -result 22

test prims-62 {a row whose gate net has no bus is refused} -body { result row_gate_missing } \
    -result "error: prims::row: gate net G has no bus beside row at y 0"

test prims-63 {a small MIM array is drawn} -body { result mim_good } -result ok
test prims-64 {mim: a unit under 2 um is refused} -body { result mim_unit_small } \
    -result "error: prims::mimarray: unit: 1.995 um is under the 2 um minimum"
test prims-65 {mim: a unit over 30 um is refused} -body { result mim_unit_large } \
    -result "error: prims::mimarray: unit: 30.5 um is over the 30 um that the MIM model is given for"
test prims-66 {mim: a unit off the grid is refused} -body { result mim_unit_off_grid } \
    -result "error: prims::mimarray: unit: 5.002 um is off the 0.005 um grid"
test prims-67 {mim: a group with zero units is refused} -body { result mim_group_zero } \
    -result "error: prims::mimarray: groups: a: '0' must be an integer of at least 1"
test prims-68 {mim: a unit count that is not a number is refused} -body { result mim_group_text } \
    -result "error: prims::mimarray: groups: a: 'two' must be an integer of at least 1"
test prims-69 {mim: a group name with no count is refused} -body { result mim_group_alone } \
    -result "error: prims::mimarray: groups: give name and unit count pairs"
test prims-70 {mim: no groups are refused} -body { result mim_groups_none } \
    -result "error: prims::mimarray: groups: give name and unit count pairs"
test prims-71 {mim: a group named twice is refused} -body { result mim_group_twice } \
    -result "error: prims::mimarray: groups: 'a' must be a new lower-case name"
test prims-72 {mim: an upper-case group name is refused} -body { result mim_group_upper } \
    -result "error: prims::mimarray: groups: 'Cs' must be a new lower-case name"
test prims-73 {mim: a group that is not whole columns is refused} -body { result mim_rows_split } \
    -result "error: prims::mimarray: groups: a has 3 units, not whole columns of 2"
test prims-74 {mim: an array too small for the groups is refused} -body { result mim_columns_small } \
    -result "error: prims::mimarray: columns: 3 columns of 2 are too small for the groups, which take 4"
test prims-75 {mim: an array just large enough is drawn} -body { result mim_columns_at_need } -result ok
test prims-76 {mim: an odd number of spare columns is refused} -body { result mim_columns_odd } \
    -result "error: prims::mimarray: columns: 5 leaves an odd number of spare columns, which cannot sit symmetrically"
test prims-77 {mim: a process other than sky130A is refused} -body { result mim_kit_nokit } \
    -result "error: prims::mimarray: kit: process nokit is not supported, only sky130A"
test prims-78 {mim: unknown net key is refused} -body { result mim_net_unknown } \
    -result "error: prims::mimarray: nets: unknown net key 'b.top' (known: ring, a.top, a.bottom)"
test prims-79 {mim: shield flag must be 0 or 1} -body { result mim_shield_flag } \
    -result "error: prims::mimarray: shield: 'on' must be 0 or 1"

# MIM patterns as letters (A is the first group) and centroid offsets in columns
test prims-80 {mim_int1 groups share the middle, the DAC halves about it} -body { result mim_pattern_int1 } \
    -result "DDADDDDADDBCDDADDDDADD cs1 0.00 cdac1a -0.50 cdac1b 0.50 ci1 0.00"
test prims-81 {mim_int2 groups share the middle, the DAC halves about it} -body { result mim_pattern_int2 } \
    -result "DADDADDADDADBCDADDADDADDAD cs2 0.00 cdac2a -0.50 cdac2b 0.50 ci2 0.00"
test prims-82 {spare columns go to both ends} -body { result mim_pattern_spare } -result "-BABBAB- x 0.00 y 0.00"
test prims-83 {a two-row MIM array of 2 um units is DRC clean} -body { result mim_drc } -result "0 errors"
test prims-84 {a MIM array with spare columns is DRC clean} -body { result mim_spare_drc } -result "0 errors"
test prims-85 {a MIM array without its shield is DRC clean} -body { result mim_bare_drc } -result "0 errors"
test prims-86 {a two-row MIM array of 12 um units is DRC clean} -body { result mim_large_drc } -result "0 errors"

cleanupTests
