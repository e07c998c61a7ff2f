# Test input for tests/compose.test: cell reuse, clean failure, quiet
# drawing, the device grid, enclosure margins and messages. Run under Magic
# from an empty working folder; prints "CASE name | result" lines.
# PRIMS_DIR picks the library, so that the cases can be run on an older one.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set prims [expr {[info exists env(PRIMS_DIR)] ? $env(PRIMS_DIR) : [file join $root prims]}]
lappend auto_path $prims
package require prims
set scratch $env(COMPOSE_SCRATCH)

source [file join [file dirname [info script]] case_helpers.tcl]

proc units {cell} {
    llength [cellname list childinst $cell]
}

source [file join [file dirname [info script]] magic_drc.tcl]

proc write_gds {cell} {
    load $cell -silent
    set path [file join $::scratch $cell.gds]
    gds write $path
    return $path
}

proc same_layout {a b} {
    catch {exec strmxor -ta=$a -tb=$b [write_gds $a] [write_gds $b] 2>@1} result
    expr {[string match "*No differences found*" $result] ? "same" : "different"}
}

# Cells with paint and without
load held -silent
box values 0um 0um 1um 1um
paint metal1
load blank -silent
load (UNNAMED) -silent

# Cell reuse: the README pair, then the same name at another W
set readme {-type p -w 4 -l 0.5 -units 4 -order abba -dummies 1}
prims::pair my_pair {*}$readme
measure pair_first {units my_pair}
refused pair_again {prims::pair my_pair -type p -w 3 -l 0.5 -units 4 -order abba -dummies 1}
measure pair_again.units {units my_pair}
measure pair_again.drc {drc_total my_pair}
measure pair_replace {
    prims::pair my_pair -replace 1 -type p -w 3 -l 0.5 -units 4 -order abba -dummies 1
    prims::pair fresh_pair -type p -w 3 -l 0.5 -units 4 -order abba -dummies 1
    list [units my_pair] [same_layout my_pair fresh_pair]
}
refused pair_replace_flag {prims::pair my_pair -replace yes}

# Every procedure refuses a cell that holds paint, and draws into an empty one
refused mirror_held {prims::mirror held -w 1 -l 1 -wc 1 -lc 0.5 -units {2 2}}
refused switch_held {prims::switch held -wn 1 -wp 2}
refused mim_held {prims::mimarray held -unit 2 -groups {a 2 b 2}}
refused enclosure_held {prims::enclosure held -region {0 0 5 5}}
refused pair_held {prims::pair held -units 2}
refused pair_blank {prims::pair blank -units 2 -dummies 0}

# A failing draw leaves nothing behind, and -replace keeps the old cell
refused pair_stagger {prims::pair t_stagger -type n -l 0.15 -fingers 4 -units 2}
refused mirror_stagger {prims::mirror t_mstagger -type n -w 1 -l 0.15 -wc 1 -lc 0.15 -fingers 2 -units {2 2}}
refused switch_stagger {prims::switch t_sstagger -fingers 2}
refused enclosure_small {prims::enclosure t_esmall -region {0 0 0.5 5}}
refused pair_replace_stagger {prims::pair my_pair -replace 1 -type n -l 0.15 -fingers 4 -units 2}
measure pair_replace_stagger.units {units my_pair}

# A good call leaves the cell and its devices, and writes no file
set before [state]
catch {prims::switch t_quiet -wn 1 -wp 2}
lassign $before cells
measure switch_quiet {lsort [lmap c [cellname list allcells] {expr {$c ni $cells ? $c : [continue]}}]}
measure switch_quiet.children {lsort [cellname list children t_quiet]}
measure switch_quiet.files {lsort [glob -nocomplain -directory [pwd] -tails * .*]}
measure switch_quiet.rings {cellname property t_quiet prims_rings}

# The kit's generator draws W and L on a 10 nm grid
refused pair_w_5nm {prims::pair t_w5 -type n -w 0.425 -units 2}
refused pair_l_5nm {prims::pair t_l5 -type n -l 0.155 -units 2}
refused mirror_wc_5nm {prims::mirror t_wc5 -w 1 -l 1 -wc 0.425 -lc 1.19 -units {2 2}}
refused mirror_lc_5nm {prims::mirror t_lc5 -w 1 -l 1 -wc 1 -lc 1.195 -units {2 2}}
refused switch_wp_5nm {prims::switch t_wp5 -wp 0.425}
refused switch_ln_5nm {prims::switch t_ln5 -ln 0.155}
refused pair_w_10nm {prims::pair t_w10 -type n -w 0.43 -units 2 -dummies 0}
refused mim_unit_5nm {prims::mimarray t_mim5 -unit 2.005 -groups {a 2 b 2}}

# Enclosure margins: n-well contents need nwell.2a from the ring's n-well
catch {prims::pair t_pfet -type p -w 2.28 -l 0.65 -units 4 -fingers 3 -order abba}
refused enclosure_margin_12 {prims::enclosure t_e12 -contents t_pfet -margin 1.2}
refused enclosure_margin_1265 {prims::enclosure t_e1265 -contents t_pfet -margin 1.265}
refused enclosure_margin_127 {prims::enclosure t_e127 -contents t_pfet -margin 1.27}
measure enclosure_margin_127.drc {drc_total t_e127}

# The same wells drawn with -region beside the pair: 5 nm closer is not clean
proc beside {name margin} {
    set box [prims::cell_box t_pfet]
    prims::enclosure ${name}_ring -region $box -margin $margin
    load $name -silent
    lassign $box x1 y1
    prims::area $x1 $y1 $x1 $y1
    getcell t_pfet
    lassign [prims::cell_box ${name}_ring] x1 y1
    load $name -silent
    prims::area $x1 $y1 $x1 $y1
    getcell ${name}_ring
    drc_total $name
}
measure enclosure_beside_127 {beside t_b127 1.27}
measure enclosure_beside_1265 {expr {[beside t_b1265 1.265] > 0 ? "errors" : "clean"}}
catch {prims::pair t_nbare -type n -w 1 -l 0.5 -units 2 -shield 0}
refused enclosure_no_nwell {prims::enclosure t_enw -contents t_nbare -margin 0.6}
measure enclosure_no_nwell.drc {drc_total t_enw}
refused enclosure_region_06 {prims::enclosure t_er06 -region {0 0 5 5} -margin 0.6}
refused enclosure_region_0595 {prims::enclosure t_er0595 -region {0 0 5 5} -margin 0.595}

# Messages name the option
refused option_no_value {prims::pair t_nv -type n -w}
refused cell_missing {prims::pair -type p}
refused cell_missing_mirror {prims::mirror -units {2 2}}
refused nets_odd {prims::pair t_no -nets {ring}}
refused nets_odd_switch {prims::switch t_sno -nets {a A b}}
refused enclosure_net_unknown {prims::enclosure t_enu -region {0 0 5 5} -nets {guard X}}
refused enclosure_region_grid {prims::enclosure t_erg -region {0 0 20.0037 5}}
refused enclosure_nets_one {prims::enclosure t_eno -region {0 0 5 5} -nets {shield X ring X}}
refused enclosure_both {prims::enclosure t_ebo -region {0 0 5 5} -contents t_pfet}
refused switch_rails_one {prims::switch t_sr1 -nets {vdd X vss X}}
refused mim_bare {prims::mimarray t_mbare -unit 2 -groups {a 2 b 2} -ring 0 -shield 0}
refused mim_ring_only {prims::mimarray t_mring -unit 2 -groups {a 2 b 2} -ring 0 -shield 1}

quit -noprompt
