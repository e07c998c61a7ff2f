# Test input for tests/prims.test: calls the primitives with good and bad
# parameters under Magic and prints one line per case, "CASE name | result".
lappend auto_path [file join [pwd] prims]
package require prims

set cases {
    pair_good            {prims::pair t_pair_good -type n -units 2 -dummies 0}
    pair_pfet_l_at_limit {prims::pair t_pair_pl -type p -l 0.35 -units 2 -dummies 0}
    pair_pfet_l_short    {prims::pair t_pair_ps -type p -l 0.3}
    pair_pfet_l_just     {prims::pair t_pair_pj -type p -l 0.345}
    pair_nfet_l_short    {prims::pair t_pair_ns -type n -l 0.145}
    pair_w_at_limit      {prims::pair t_pair_wl -type n -w 0.42 -units 2 -dummies 0}
    pair_w_narrow        {prims::pair t_pair_wn -type n -w 0.415}
    pair_w_off_grid      {prims::pair t_pair_wg -type n -w 0.4321}
    pair_units_odd       {prims::pair t_pair_uo -units 3}
    pair_units_zero      {prims::pair t_pair_uz -units 0}
    pair_units_text      {prims::pair t_pair_ut -units four}
    pair_order_unknown   {prims::pair t_pair_ou -order abab}
    pair_type_unknown    {prims::pair t_pair_tu -type q}
    pair_kit_nokit       {prims::pair t_pair_kn -kit nokit}
    pair_option_unknown  {prims::pair t_pair_on -width 2}
    pair_ring_flag       {prims::pair t_pair_rf -ring yes}
    pair_fingers_stagger {prims::pair t_pair_fs -type n -l 0.15 -fingers 2 -units 2}
    enclosure_kit_nokit  {prims::enclosure t_enc_kn -region {0 0 5 5} -kit nokit}
    enclosure_no_region  {prims::enclosure t_enc_nr}
    enclosure_small      {prims::enclosure t_enc_sm -region {0 0 0.5 5}}
    enclosure_garbled    {prims::enclosure t_enc_gr -region {0 0 five 5}}
    enclosure_no_cell    {prims::enclosure t_enc_nc -contents no_such_cell}
    enclosure_good       {prims::enclosure t_enc_ok -region {0 0 5 5}}
}

foreach {name call} $cases {
    if {[catch $call message]} {
        puts "CASE $name | error: [lindex [split $message \n] 0]"
    } else {
        puts "CASE $name | ok"
    }
}

# S buses that span the ring from side to side, and via stacks on its sides
proc ring_join {cell} {
    set metal [prims::shapes $cell metal1 $cell]
    set rx1 [tcl::mathfunc::min {*}[lmap r $metal {lindex $r 0}]]
    set rx2 [tcl::mathfunc::max {*}[lmap r $metal {lindex $r 2}]]
    set buses 0
    foreach rect [prims::shapes $cell metal3 $cell] {
        lassign $rect x1 -> x2
        if {abs($x1 - $rx1) < 1e-6 && abs($x2 - $rx2) < 1e-6} { incr buses }
    }
    set stacks 0
    foreach rect [prims::shapes $cell via1 $cell] {
        lassign $rect x1 -> x2
        if {($x1 >= $rx1 && $x2 <= $rx1 + 0.5) || ($x1 >= $rx2 - 0.5 && $x2 <= $rx2)} { incr stacks }
    }
    return "$buses buses, $stacks stacks"
}

# Magic's full DRC count on a drawn cell
proc drc_count {cell} {
    load $cell
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    return "[drc list count total] errors"
}

set measures {
    pair_ring_source     {prims::pair t_pair_rs -type p -w 2 -l 1 -units 2 -fingers 2 -nets {ring S}; ring_join t_pair_rs}
    pair_ring_source_cq  {prims::pair t_pair_rq -type p -w 2 -l 1 -units 4 -order crossquad -nets {ring S}; ring_join t_pair_rq}
    pair_ring_source_well {llength [prims::shapes t_pair_rs dnwell t_pair_rs]}
    pair_ring_default    {prims::pair t_pair_rd -type p -w 2 -l 1 -units 2; ring_join t_pair_rd}
    pair_narrow_abba     {prims::pair t_pair_na -type n -w 0.65 -l 0.18 -units 2 -order abba -dummies 1; drc_count t_pair_na}
    pair_narrow_cq       {prims::pair t_pair_nq -type n -w 0.65 -l 0.18 -units 6 -order crossquad -dummies 1; drc_count t_pair_nq}
    pair_narrow_bare     {prims::pair t_pair_nb -type n -w 0.65 -l 0.18 -units 6 -order crossquad -dummies 1 -shield 0; drc_count t_pair_nb}
}

foreach {name call} $measures {
    if {[catch $call message]} {
        puts "CASE $name | error: [lindex [split $message \n] 0]"
    } else {
        puts "CASE $name | $message"
    }
}
quit -noprompt
