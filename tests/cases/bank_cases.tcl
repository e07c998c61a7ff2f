# Test input for tests/bank.test: prims::bank under Magic, run from an
# empty working folder; prints "CASE name | result" lines.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root prims]
package require prims
set scratch $env(BANK_SCRATCH)

source [file join [file dirname [info script]] case_helpers.tcl]
source [file join [file dirname [info script]] magic_drc.tcl]


# Port names that prims::info finds, each once
proc pins {cell} {
    lsort -unique [lmap pin [dict get [prims::info $cell] pins] {dict get $pin net}]
}

proc instances {cell} {
    llength [cellname list childinst $cell]
}

proc drc_result {cell} {
    string trim "[drc_total $cell] [drc_rules]"
}

# Devices from name and count pairs, each on its own drain
proc units {counts {supply VSS}} {
    set devices {}
    foreach {name count} $counts {
        lappend devices $name [list d D$name g G s $supply count $count]
    }
    return $devices
}

# Layout grid

# The grid as drawn, top row first
proc picture {grid} {
    lreverse $grid
}

proc layout {counts rows} {
    picture [prims::bank_layout [units $counts] $rows]
}

# Slots that hold another device than their point partner, as the device
# and its row and column
proc unpartnered {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set found {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $grid $r $c]
            if {$name ne [lindex $grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]} {
                lappend found $name r${r}c$c
            }
        }
    }
    expr {[llength $found] ? $found : "none"}
}

proc tally {counts grid} {
    set cells [concat {*}$grid]
    set result {}
    foreach {name count} $counts {
        lappend result $name [llength [lsearch -all -exact $cells $name]]
    }
    return $result
}

# Centroid of each device from the array centre, in slots. The sums are
# kept in half slots, so that a centred device reads exactly 0.
proc centroids {counts grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set result {}
    foreach {name count} $counts {
        set sx 0
        set sy 0
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[lindex $grid $r $c] eq $name} {
                    incr sx [expr {2 * $c - ($columns - 1)}]
                    incr sy [expr {2 * $r - ($rows - 1)}]
                }
            }
        }
        lappend result $name [list [format %g [expr {$sx / (2.0 * $count)}]] \
                                   [format %g [expr {$sy / (2.0 * $count)}]]]
    }
    return $result
}

# Fillers of each row, top row first, as the runs at its left and right
# ends, or "inner" where a filler sits between devices
proc fillers {grid} {
    lmap row [picture $grid] {
        set marks [join [lmap name $row {expr {$name eq "F" ? "F" : "x"}}] ""]
        if {![regexp {^(F*)x+(F*)$} $marks -> left right]} {
            string cat inner
        } else {
            string cat [string length $left] + [string length $right]
        }
    }
}

# Distance from the array centre, in slots, of every unpartnered unit and
# of the nearest slot that holds a device
proc nearest {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set least ""
    set odd {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $grid $r $c]
            if {$name eq "F"} continue
            set distance [expr {hypot($c - ($columns - 1) / 2.0, $r - ($rows - 1) / 2.0)}]
            if {$least eq "" || $distance < $least} { set least $distance }
            if {$name ne [lindex $grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]} {
                lappend odd $name [format %.2f $distance]
            }
        }
    }
    concat $odd least [format %.2f $least]
}

# Every fault of a grid against the point symmetry, the counts, the
# centroids and the row ends
proc faults {counts grid} {
    set found {}
    set odd [lmap {name count} $counts {expr {$count % 2 ? $name : [continue]}}]
    set loose [unpartnered $grid]
    if {[llength $odd] == 2} {
        if {[lsort [lmap {name slot} $loose {set name}]] ne [lsort $odd]} {
            lappend found "partners $loose"
        } else {
            set distances [nearest $grid]
            if {[dict get $distances [lindex $odd 0]] ne [dict get $distances least]} {
                lappend found "odd units off the centre: $distances"
            }
        }
    } elseif {$loose ne "none"} {
        lappend found "partners $loose"
    }
    if {[tally $counts $grid] ne $counts} {
        lappend found "counts [tally $counts $grid]"
    }
    foreach {name offset} [centroids $counts $grid] {
        if {[dict get $counts $name] % 2 == 0 && $offset ne {0 0}} {
            lappend found "centroid $name $offset"
        }
    }
    if {"inner" in [fillers $grid]} {
        lappend found "fillers [fillers $grid]"
    }
    return $found
}

# How the grid of the counts in the other order, names exchanged back,
# compares with the grid of the counts as given
proc alike {counts rows} {
    lassign $counts first a second b
    set given [prims::bank_layout [units $counts] $rows]
    set other [prims::bank_layout [units [list $first $b $second $a]] $rows]
    set other [lmap row $other {lmap name $row {string map [list $first $second $second $first] $name}}]
    set turned [lreverse [lmap row $given {lreverse $row}]]
    if {$other eq $given} { return same }
    if {$other eq [lmap row $given {lreverse $row}]} { return mirrored }
    if {$other eq [lreverse $given]} { return flipped }
    if {$other eq $turned} { return turned }
    return different
}

# Every set of two devices up to 9 units each, and three up to 5, in one
# to four rows; the sets that the layout refuses are left out
proc sweep {script} {
    set found {}
    for {set rows 1} {$rows <= 4} {incr rows} {
        for {set a 1} {$a <= 9} {incr a} {
            for {set b 1} {$b <= 9} {incr b} {
                lappend found {*}[apply [list {counts rows} $script] [list A $a B $b] $rows]
                for {set c 1} {$c <= 5 && $a <= 5 && $b <= 5} {incr c} {
                    lappend found {*}[apply [list {counts rows} $script] [list A $a B $b C $c] $rows]
                }
            }
        }
    }
    expr {[llength $found] ? "[llength $found]: [lrange $found 0 2]" : "none"}
}

set sets {
    sink   {{SP 4 SN 4 DP 1 DN 1 CP 2 CN 2 CD 2} 2}
    odd    {{A 6 B 6 C 1} 3}
    nbias  {{BI 2 BV 2 ET 4 BC 1} 3}
    cmload {{LA 6 LB 6 LC 8 IP 2 IN 2} 2}
    ends   {{A 4 B 4} 3}
    a6b2   {{A 6 B 2} 2}
    a2b6   {{A 2 B 6} 2}
    a6b2_1 {{A 6 B 2} 1}
    a2b6_1 {{A 2 B 6} 1}
    a3b5   {{A 3 B 5} 2}
    a5b3   {{A 5 B 3} 2}
    a1b3c4 {{A 1 B 3 C 4} 1}
    a3b1c4 {{A 3 B 1 C 4} 1}
}
foreach {name set} $sets {
    lassign $set counts rows
    measure layout.$name [list layout $counts $rows]
    set grid "\[prims::bank_layout \[units [list $counts]\] $rows\]"
    measure partners.$name "unpartnered $grid"
    measure counts.$name "tally [list $counts] $grid"
    measure centroids.$name "centroids [list $counts] $grid"
    measure fillers.$name "fillers $grid"
    measure nearest.$name "nearest $grid"
}
foreach {name counts rows} {
    a6b2 {A 6 B 2} 2
    a6b2_1 {A 6 B 2} 1
    a3b5 {A 3 B 5} 2
    a3b1 {A 3 B 1} 1
} {
    measure orders.$name [list alike $counts $rows]
}
measure sweep.faults {
    sweep {
        if {[catch {prims::bank_layout [units $counts] $rows} grid]} { return {} }
        set found [faults $counts $grid]
        expr {[llength $found] ? [list "$counts rows $rows: $found"] : {}}
    }
}
measure sweep.orders {
    sweep {
        if {[llength $counts] != 4 || [lindex $counts 1] == [lindex $counts 3]
            || [catch {alike $counts $rows} how]} { return {} }
        expr {$how eq "different" ? [list "$counts rows $rows"] : {}}
    }
}

# A cell with paint, for the reuse cases
load held -silent
box values 0um 0um 1um 1um
paint metal1
load (UNNAMED) -silent

# Good calls
set sink {
    SP {d FP g DP s VSS count 4} SN {d FN g DN s VSS count 4}
    DP {d DPX g DP s VSS count 1} DN {d DNX g DN s VSS count 1}
    CP {d DPX g VC s VSS count 2} CN {d DNX g VC s VSS count 2} CD {d VC g VC s VSS count 2}
}
set odd {A {d DA g G s VDD count 6} B {d DB g G s VDD count 6} C {d DC g G s VDD count 1}}
refused sink {prims::bank t_sink -type n -w 2 -l 1 -rows 2 -devices $sink}
measure sink.instances {instances t_sink}
measure sink.pins {pins t_sink}
measure sink.rings {cellname property t_sink prims_rings}
refused odd {prims::bank t_odd -type p -w 4 -l 1 -rows 3 -devices $odd}
measure odd.instances {instances t_odd}
measure odd.pins {pins t_odd}
measure odd.rings {cellname property t_odd prims_rings}

# Limits, and just past them
set two {A {d X g G s VSS count 2}}
set ptwo {A {d X g G s VDD count 2}}
refused w_at_limit {prims::bank t_w042 -w 0.42 -devices $two}
refused w_under {prims::bank t_w041 -w 0.41 -devices $two}
refused pfet_l_at_limit {prims::bank t_pl035 -type p -w 1 -l 0.35 -devices $ptwo}
refused pfet_l_under {prims::bank t_pl034 -type p -w 1 -l 0.34 -devices $ptwo}
refused nfet_l_at_limit {prims::bank t_nl015 -type n -w 1 -l 0.15 -devices $two}
refused nfet_l_under {prims::bank t_nl014 -type n -w 1 -l 0.14 -devices $two}
refused type_unknown {prims::bank t_tq -type q -devices $two}
refused fingers_zero {prims::bank t_f0 -fingers 0 -devices $two}
refused rows_zero {prims::bank t_r0 -rows 0 -devices $two}
refused dummies_zero {prims::bank t_d0 -dummies 0 -devices $two}
refused ring_flag {prims::bank t_rf -ring yes -devices $two}
refused shield_flag {prims::bank t_sf -shield 2 -devices $two}
refused kit_nokit {prims::bank t_kn -kit nokit -devices $two}

# Options and nets
refused option_unknown {prims::bank t_on -width 2 -devices $two}
refused option_no_value {prims::bank t_nv -devices $two -rows}
refused nets_unknown {prims::bank t_nu -nets {well X} -devices $two}
refused nets_odd {prims::bank t_no -nets {ring VSS shield} -devices $two}

# Devices
refused devices_empty {prims::bank t_de -devices {}}
refused devices_odd {prims::bank t_dl -devices [list {*}$two B]}
refused device_digits {prims::bank t_dd -devices {A1 {d X g G s VSS count 2}}}
refused device_dummy {prims::bank t_dm -devices {D {d X g G s VSS count 2}}}
refused device_no_count {prims::bank t_dc -devices {A {d X g G s VSS}}}
refused device_extra {prims::bank t_dx -devices {A {d X g G s VSS b VSS count 2}}}
refused device_twice {prims::bank t_dt -devices {A {d X g G s VSS count 2} A {d Y g G s VSS count 4}}}
refused net_space {prims::bank t_ns -devices {A {d {O P} g G s VSS count 2}}}
refused count_zero {prims::bank t_c0 -devices {A {d X g G s VSS count 0}}}

# Track order
refused tracks_unknown {prims::bank t_tu -devices {A {d X g G s VSS count 2}} -tracks {Q}}
refused tracks_twice {prims::bank t_tt -devices {A {d X g G s VSS count 2}} -tracks {X X}}
refused tracks_garbled {prims::bank t_tg -devices {A {d X g G s VSS count 2}} -tracks "\{X"}
proc bus_order {cell} {
    set pins [lmap pin [dict get [prims::info $cell] pins] {
        expr {[dict get $pin layer] eq "metal3" ? [list [dict get $pin net] [lindex [dict get $pin rect] 1]] : [continue]}
    }]
    lmap pin [lsort -real -index 1 $pins] {lindex $pin 0}
}
set twins {A {d DA g G s VSS count 2} B {d DB g G s VSS count 2}}
measure tracks_default {prims::bank t_tdef -devices $twins; bus_order t_tdef}
measure tracks_parted {prims::bank t_tpar -devices $twins -tracks {DA VSS DB}; bus_order t_tpar}
refused odd_three {prims::bank t_o3 -rows 1 -devices [units {A 1 B 1 C 3}]}
refused odd_even_rows {prims::bank t_oe -rows 2 -devices [units {A 1 B 2}]}
refused row_empty {prims::bank t_re -rows 3 -devices [units {A 2}]}

# Cell reuse
refused cell_held {prims::bank held -devices $two}
measure replace {
    prims::bank held -replace 1 -devices [units {A 2 B 2}]
    list [instances held] [cellname property held prims_rings]
}

# Latch-up reach

# Farthest diffusion of a drawn bank from the ring's tap contacts, in um,
# read from its own flat layout. It is measured from the middle of the
# 0.17 um contact ring, as prims::bank_reach does.
proc reach {cell type} {
    set contact [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    set rings [prims::shapes $cell $contact $cell]
    if {[llength $rings] != 1} {
        error "[llength $rings] contact rings"
    }
    lassign [lindex $rings 0] cx1 cy1 cx2 cy2
    set cx1 [expr {$cx1 + 0.085}]
    set cy1 [expr {$cy1 + 0.085}]
    set cx2 [expr {$cx2 - 0.085}]
    set cy2 [expr {$cy2 - 0.085}]
    set xm [expr {($cx1 + $cx2) / 2.0}]
    set ym [expr {($cy1 + $cy2) / 2.0}]
    set far 0.0
    foreach layer [list ${type}diff ${type}diffc ${type}moslvt] {
        foreach box [prims::shapes $cell $layer $cell] {
            lassign $box x1 y1 x2 y2
            set x [expr {min(max($xm, $x1), $x2)}]
            set y [expr {min(max($ym, $y1), $y2)}]
            set far [expr {max($far, min($x - $cx1, $cx2 - $x, $y - $cy1, $cy2 - $y))}]
        }
    }
    format %.3f $far
}

# Draws with the reach check taken out, then puts it back
proc unchecked {call} {
    rename prims::bank_reach prims::bank_reach_kept
    proc prims::bank_reach {args} {}
    try {
        uplevel #0 $call
    } finally {
        rename prims::bank_reach {}
        rename prims::bank_reach_kept prims::bank_reach
    }
}

# Banks of three rows, whose middle row sets the reach through W
proc reach_bank {w type} {
    set supply [expr {$type eq "p" ? "VDD" : "VSS"}]
    set count [expr {$type eq "p" ? 12 : 16}]
    list -type $type -w $w -l 1 -rows 3 -devices [units [list A $count B $count] $supply]
}

refused reach_under "prims::bank t_reach_under [reach_bank 4.02 p]"
measure reach_under.reach {reach t_reach_under p}
measure reach_under.drc {drc_result t_reach_under}
foreach {name w} {reach_over 4.05 reach_far 4.4} {
    refused $name "prims::bank t_$name [reach_bank $w p]"
    measure $name.unchecked "unchecked {prims::bank t_${name}_unchecked [reach_bank $w p]}"
    measure $name.reach "reach t_${name}_unchecked p"
    measure $name.drc "drc_result t_${name}_unchecked"
}
refused bare_far "prims::bank t_bare_far [reach_bank 4.6 n] -shield 0"
measure bare_far.unchecked "unchecked {prims::bank t_bare_far_unchecked [reach_bank 4.6 n] -shield 0}"
measure bare_far.reach {reach t_bare_far_unchecked n}
measure bare_far.drc {drc_result t_bare_far_unchecked}
refused shielded_far "prims::bank t_shielded_far [reach_bank 4.6 n]"
measure shielded_far.unchecked "unchecked {prims::bank t_shielded_far_unchecked [reach_bank 4.6 n]}"
measure shielded_far.reach {reach t_shielded_far_unchecked n}
measure shielded_far.drc {drc_result t_shielded_far_unchecked}

# Magic's full DRC
foreach cell {t_sink t_odd t_w042 t_pl035 t_nl015} {
    measure $cell.drc [list drc_result $cell]
}

# Short units whose nets are both drains and gates, as in an inverter chain
refused short_diodes {prims::bank t_short_diodes -type p -w 0.5 -l 0.5 -devices {
    A {d P g IN s VDD count 2} B {d Q g P s VDD count 2} C {d IN g Q s VDD count 2}}}
measure t_short_diodes.drc {drc_result t_short_diodes}

# The flat cell extracted by Magic in the scratch folder: its ports, and
# each transistor's drain, gate, source and body with how many share them
proc extracted {cell} {
    set text [flat_spice $cell $::scratch]
    set ports {}
    set devices [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lsort [lrange $words 2 end]]
        } elseif {[string match X* [lindex $words 0]]} {
            dict incr devices [lrange $words 1 4]
        }
    }
    set counted [lmap {terminals count} $devices {list {*}$terminals $count}]
    list $ports [lsort $counted]
}

measure sink.extracted {extracted t_sink}
measure odd.extracted {extracted t_odd}
