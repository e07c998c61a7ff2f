# Test input for tests/resistor.test: prims::resistor under Magic, run from
# an empty working folder; prints "CASE name | result" lines.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root prims]
package require prims
set scratch $env(RESISTOR_SCRATCH)

source [file join [file dirname [info script]] case_helpers.tcl]
source [file join [file dirname [info script]] magic_drc.tcl]

proc sizes {cell} {
    source [file join $::root cells $cell.tcl]
    return $parameters
}

# Port names that prims::info finds, each once
proc pins {cell} {
    lsort -unique [lmap pin [dict get [prims::info $cell] pins] {dict get $pin net}]
}

# Segments of each string by position, and the offset of each string's
# centroid from the middle, in pitches
proc centroids {order strings segments} {
    set pattern [prims::resistor_pattern $order $strings $segments]
    set middle [expr {([llength $pattern] - 1) / 2.0}]
    set offsets {}
    foreach name $strings {
        set slots [lsearch -all -exact $pattern $name]
        set sum [tcl::mathop::+ {*}$slots]
        lappend offsets $name [format %.2f [expr {double($sum) / [llength $slots] - $middle}]]
    }
    list [join $pattern ""] {*}$offsets
}

# The flat cell extracted by Magic in the scratch folder: its ports, and
# one "A-B" pair for every resistor that is not shorted, sorted
proc extracted {cell} {
    set text [flat_spice $cell $::scratch]
    set ports {}
    set pairs {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lsort [lrange $words 2 end]]
        } elseif {[string match X* [lindex $words 0]] && [lindex $words 1] ne [lindex $words 2]} {
            lappend pairs [join [lsort [lrange $words 1 2]] -]
        }
    }
    list $ports [lsort $pairs]
}

# A cell with paint, for the reuse cases
load held -silent
box values 0um 0um 1um 1um
paint metal1
load (UNNAMED) -silent

# Good calls and the limits of each option
refused good {prims::resistor t_good -l 2 -segments 2}
measure good.instances {llength [cellname list childinst t_good]}
measure good.rings {cellname property t_good prims_rings}
measure good.pins {pins t_good}
refused w_largest {prims::resistor t_w573 -w 5.73 -l 2 -segments 2}
refused w_under {prims::resistor t_w034 -w 0.34 -l 2}
refused w_over {prims::resistor t_w036 -w 0.36 -l 2}
refused w_past_largest {prims::resistor t_w574 -w 5.74 -l 2}
refused w_text {prims::resistor t_wtx -w wide}
refused l_at_limit {prims::resistor t_l051 -l 0.51 -segments 2}
refused l_short {prims::resistor t_l050 -l 0.5 -segments 2}
refused l_off_grid {prims::resistor t_lgrid -l 10.005}
refused l_text {prims::resistor t_ltx -l long}
refused segments_one {prims::resistor t_s1 -l 2 -segments 1 -strings p}
refused segments_zero {prims::resistor t_s0 -segments 0}
refused segments_odd_abba {prims::resistor t_s3 -segments 3}
refused segments_odd_abab {prims::resistor t_s3ab -l 2 -segments 3 -order abab}
refused strings_one {prims::resistor t_st1 -l 2 -segments 2 -strings a}
refused strings_none {prims::resistor t_st0 -strings {}}
refused strings_twice {prims::resistor t_st2 -strings {p p}}
refused strings_upper {prims::resistor t_stu -strings {P N}}
refused dummies_none {prims::resistor t_d0 -l 2 -segments 2 -dummies 0}
refused dummies_negative {prims::resistor t_dn -dummies -1}
refused order_unknown {prims::resistor t_ou -order abcd}
refused ring_flag {prims::resistor t_rf -ring yes}
refused kit_nokit {prims::resistor t_kn -kit nokit}

# Options and nets
refused option_unknown {prims::resistor t_on -length 2}
refused option_no_value {prims::resistor t_nv -segments 2 -l}
refused nets_odd {prims::resistor t_no -nets {p.start OUTP p.end}}
refused net_unknown {prims::resistor t_nu -nets {q.start X}}
refused nets_shorted {prims::resistor t_ns -nets {p.start VS}}
refused nets_inner {prims::resistor t_ni -nets {n.node RP}}
refused net_garbled {prims::resistor t_ng -nets {p.start {OUT P}}}
refused cell_held {prims::resistor held -l 2 -segments 2}
measure replace {
    prims::resistor t_good -replace 1 -l 3 -segments 4
    llength [cellname list childinst t_good]
}

# Interleaving
measure pattern_abba {centroids abba {p n} 8}
measure pattern_abab {centroids abab {p n} 8}
measure pattern_three {centroids abba {a b c} 4}

# Magic's full DRC: the signed-off sizes, then the other ways of drawing
foreach cell {res_small res_cmfb} {
    measure $cell.drc {
        prims::resistor $cell {*}[sizes $cell]
        drc_total $cell
    }
}
measure res_cmfb.pins {pins res_cmfb}
foreach {name call} {
    spine   {-l 2 -segments 3 -order abab -nets {p.end X n.start X}}
    ringend {-l 2 -segments 2 -nets {p.end VSS n.end VSS}}
    bare    {-l 2 -segments 2 -ring 0 -dummies 2}
    wide    {-w 5.73 -l 0.51 -segments 2}
    three   {-l 1 -segments 4 -strings {a b c} -dummies 2}
} {
    measure $name.drc "prims::resistor t_$name $call; drc_total t_$name"
}

# What Magic extracts where strings share a net apart from the end bus
measure spine.extracted {extracted t_spine}
measure ringend.extracted {extracted t_ringend}
measure bare.extracted {extracted t_bare}
