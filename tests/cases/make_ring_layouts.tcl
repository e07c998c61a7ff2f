# Generates the test layouts for the ring check as GDS files in $RINGS_CASE_DIR.
# The GDS files are made here at test time and never committed.
# Usage: RINGS_CASE_DIR=build/tests/rings magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_ring_layouts.tcl

source [file join [file dirname [file normalize [info script]]] ring_layouts.tcl]

proc make_ring_layouts {directory} {
    file mkdir $directory
    set directory [file normalize $directory]

    # Magic would load a stale NAME.mag from the current folder instead of
    # starting an empty cell, so we work from the output folder, which holds GDS only
    cd $directory

    set cases {
        ring_good {ring_layouts::pair good}
        ring_gap {ring_layouts::pair gap}
        ring_nocont {ring_layouts::pair nocont}
        ring_m1gap {ring_layouts::pair m1gap}
        ring_ligap {ring_layouts::pair ligap}
        ring_untied {ring_layouts::pair untied}
        ring_nolabel {ring_layouts::pair nolabel}
        ring_nodnw {ring_layouts::pair nodnw}
        ring_devguard {ring_layouts::device_rings}
        ring_ntap {ring_layouts::pair ntap}
        ring_ptap {ring_layouts::pair ptap}
        ring_swapped {ring_layouts::pair swapped}
        ring_diagonal_far {ring_layouts::pair diagonal_far}
        ring_diagonal_near {ring_layouts::pair diagonal_near}
        ring_vss_moved {ring_layouts::pair_n_vss_on_vdd ring_vss_moved moved}
        ring_vss_noptap {ring_layouts::pair_n_vss_on_vdd ring_vss_noptap erased}
        ring_hier {ring_layouts::pair_n hier_pair_n; load ring_hier; ring_layouts::hierarchy hier_pair_n}
        ring_hier_noring {ring_layouts::pair_n hier_pair_n_noring -ring 0; load ring_hier_noring; ring_layouts::hierarchy hier_pair_n hier_pair_n_noring}
        ring_hier_noshield {ring_layouts::pair_n hier_pair_n_noshield -shield 0; load ring_hier_noshield; ring_layouts::hierarchy hier_pair_n_noshield}
        ring_ps {ring_layouts::pair_ps ring_ps}
        ring_ps_noshield {ring_layouts::pair_ps ring_ps_noshield -shield 0}
        ring_mirror {ring_layouts::from_sizes mirror_n ring_mirror}
        ring_mirror_noring {ring_layouts::from_sizes mirror_n ring_mirror_noring -ring 0}
        ring_mirror_p_noring {ring_layouts::from_sizes mirror_p ring_mirror_p_noring -ring 0}
        ring_switch {ring_layouts::from_sizes switch_rail ring_switch}
        ring_switch_noring {ring_layouts::from_sizes switch_rail ring_switch_noring -ring 0}
        ring_switch_noshield {ring_layouts::from_sizes switch_rail ring_switch_noshield -shield 0}
        ring_mim {ring_layouts::mim 1}
        ring_mim_noplate {ring_layouts::mim 0}
        ring_mim_int1 {ring_layouts::from_sizes mim_int1 ring_mim_int1}
        ring_mim_int1_noshield {ring_layouts::from_sizes mim_int1 ring_mim_int1_noshield -shield 0}
        ring_mim_int1_noring {ring_layouts::from_sizes mim_int1 ring_mim_int1_noring -ring 0}
        ring_wrap {ring_layouts::wrapper ring_wrap good}
        ring_wrap_noring {ring_layouts::wrapper ring_wrap_noring noring}
        ring_enclosed {ring_layouts::enclosed_mirror ring_enclosed good}
        ring_enclosed_noring {ring_layouts::enclosed_mirror ring_enclosed_noring noring}
        ring_island_gap {ring_layouts::island ring_island_gap gap}
        ring_island_bare {ring_layouts::island ring_island_bare bare}
        ring_turned {ring_layouts::turned ring_turned}
        ring_res {ring_layouts::from_sizes res_small ring_res}
        ring_res_noring {ring_layouts::from_sizes res_small ring_res_noring -ring 0}
    }
    foreach {name body} $cases {
        file delete [file join $directory $name.gds]
        load $name
        eval $body
        gds write [file join $directory $name.gds]
    }

    # Damaged and mismatched files
    set handle [open [file join $directory ring_good.gds] rb]
    set good [read $handle]
    close $handle

    set handle [open [file join $directory ring_truncated.gds] wb]
    puts -nonewline $handle [string range $good 0 [expr {[string length $good] * 3 / 5}]]
    close $handle

    expr {srand(20261)}
    set noise ""
    for {set i 0} {$i < 4096} {incr i} {
        append noise [binary format c [expr {int(rand() * 256)}]]
    }
    set handle [open [file join $directory ring_garbled.gds] wb]
    puts -nonewline $handle $noise
    close $handle

    file copy -force [file join $directory ring_good.gds] [file join $directory ring_renamed.gds]
    file delete [file join $directory ring_absent.gds]
}

if {![info exists env(RINGS_CASE_DIR)]} {
    puts "make_ring_layouts: RINGS_CASE_DIR is not set"
    exit 2
}
if {[catch {make_ring_layouts $env(RINGS_CASE_DIR)} message]} {
    puts "make_ring_layouts: $message"
    exit 1
}
puts "make_ring_layouts: done"
quit -noprompt
