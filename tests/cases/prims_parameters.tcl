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
    pair_gategap_short   {prims::pair t_pair_gg -type n -units 2 -gategap 0.395}
    enclosure_kit_nokit  {prims::enclosure t_enc_kn -region {0 0 5 5} -kit nokit}
    enclosure_no_region  {prims::enclosure t_enc_nr}
    enclosure_small      {prims::enclosure t_enc_sm -region {0 0 0.5 5}}
    enclosure_garbled    {prims::enclosure t_enc_gr -region {0 0 five 5}}
    enclosure_no_cell    {prims::enclosure t_enc_nc -contents no_such_cell}
    enclosure_good       {prims::enclosure t_enc_ok -region {0 0 5 5}}
    mirror_good          {prims::mirror t_mir_ok -type n -w 1 -l 1 -wc 1 -lc 0.5 -units {2 2}}
    mirror_pfet_l_short  {prims::mirror t_mir_pl -type p -l 0.3}
    mirror_pfet_lc_short {prims::mirror t_mir_pc -type p -lc 0.3}
    mirror_pfet_l_limit  {prims::mirror t_mir_pk -type p -w 1 -l 0.35 -wc 1 -lc 0.35 -units {2 2}}
    mirror_units_zero    {prims::mirror t_mir_uz -units {2 0}}
    mirror_units_odd     {prims::mirror t_mir_uo -units {3 6}}
    mirror_units_one     {prims::mirror t_mir_u1 -units 2}
    mirror_units_text    {prims::mirror t_mir_ut -units {two four}}
    mirror_order_unknown {prims::mirror t_mir_ou -order abab}
    mirror_kit_nokit     {prims::mirror t_mir_kn -kit nokit}
    mirror_net_unknown   {prims::mirror t_mir_nu -nets {drain X}}
    switch_good          {prims::switch t_sw_ok}
    switch_pfet_l_short  {prims::switch t_sw_pl -lp 0.3}
    switch_nfet_w_narrow {prims::switch t_sw_nw -wn 0.415}
    switch_units_zero    {prims::switch t_sw_uz -unitsp 0}
    switch_units_text    {prims::switch t_sw_ut -unitsn many}
    switch_kit_nokit     {prims::switch t_sw_kn -kit nokit}
    switch_shield_flag   {prims::switch t_sw_sf -shield 2}
    mim_good             {prims::mimarray t_mim_ok -unit 2 -groups {a 2 b 2}}
    mim_unit_small       {prims::mimarray t_mim_us -unit 1.995 -groups {a 2 b 2}}
    mim_unit_large       {prims::mimarray t_mim_ul -unit 30.5 -groups {a 2 b 2}}
    mim_unit_off_grid    {prims::mimarray t_mim_ug -unit 5.002 -groups {a 2 b 2}}
    mim_group_zero       {prims::mimarray t_mim_gz -groups {a 0 b 2}}
    mim_group_text       {prims::mimarray t_mim_gt -groups {a two}}
    mim_group_alone      {prims::mimarray t_mim_ga -groups {a}}
    mim_group_twice      {prims::mimarray t_mim_g2 -groups {a 2 a 2}}
    mim_group_upper      {prims::mimarray t_mim_gu -groups {Cs 2}}
    mim_groups_none      {prims::mimarray t_mim_gn}
    mim_rows_split       {prims::mimarray t_mim_rs -groups {a 3 b 2} -rows 2}
    mim_columns_small    {prims::mimarray t_mim_cs -groups {a 4 b 4} -rows 2 -columns 3}
    mim_columns_at_need  {prims::mimarray t_mim_cn -unit 2 -groups {a 4 b 4} -rows 2 -columns 4}
    mim_columns_odd      {prims::mimarray t_mim_co -groups {a 4 b 4} -rows 2 -columns 5}
    mim_kit_nokit        {prims::mimarray t_mim_kn -groups {a 2} -kit nokit}
    mim_net_unknown      {prims::mimarray t_mim_nu -groups {a 2} -nets {b.top X}}
    mim_shield_flag      {prims::mimarray t_mim_sf -groups {a 2} -shield on}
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

# Distinct gaps between neighbouring met3 buses, in um
proc bus_gaps {cell} {
    set buses [lsort -real -index 1 [prims::shapes $cell metal3 $cell]]
    set gaps {}
    foreach below [lrange $buses 0 end-1] above [lrange $buses 1 end] {
        lappend gaps [format %.2f [expr {[lindex $above 1] - [lindex $below 3]}]]
    }
    lsort -unique $gaps
}

source [file join [file dirname [info script]] magic_drc.tcl]

proc drc_count {cell} {
    return "[drc_total $cell] errors"
}

# Centroids of the input and output units of a mirror row, in slots
proc centroids {order units} {
    set pattern [prims::mirror_pattern $order {*}$units]
    set sums {A 0 B 0}
    set counts {A 0 B 0}
    set slot 0
    foreach kind $pattern {
        dict incr sums $kind $slot
        dict incr counts $kind
        incr slot
    }
    list [join $pattern ""] [expr {double([dict get $sums A]) / [dict get $counts A]}] \
        [expr {double([dict get $sums B]) / [dict get $counts B]}]
}

# Columns of a MIM pattern as letters, A for the first group and - for a
# spare dummy, and each
# group's centroid offset from the middle, in columns
proc mim_centroids {groups rows {columns 0}} {
    set pattern [prims::mimarray_pattern $groups $rows $columns]
    set middle [expr {([llength $pattern] - 1) / 2.0}]
    set letters ""
    set offsets {}
    foreach {name count} $groups {
        set sum 0.0
        set number 0
        set column 0
        foreach group $pattern {
            if {$group eq $name} {
                set sum [expr {$sum + $column}]
                incr number
            }
            incr column
        }
        lappend offsets $name [format %.2f [expr {$sum / $number - $middle}]]
    }
    set names [dict keys $groups]
    foreach group $pattern {
        append letters [expr {$group eq "" ? "-" : [string index ABCDEFGH [lsearch -exact $names $group]]}]
    }
    list $letters {*}$offsets
}

set measures {
    mim_pattern_int1     {mim_centroids {cs1 8 cdac1a 2 cdac1b 2 ci1 32} 2}
    mim_pattern_int2     {mim_centroids {cs2 8 cdac2a 1 cdac2b 1 ci2 16} 1}
    mim_pattern_spare    {mim_centroids {x 2 y 4} 1 8}
    mim_drc              {prims::mimarray t_mim_drc -unit 2 -groups {a 4 b 2 c 2} -rows 2; drc_count t_mim_drc}
    mim_spare_drc        {prims::mimarray t_mim_sdrc -unit 3 -groups {a 1 b 2} -columns 5; drc_count t_mim_sdrc}
    mim_bare_drc         {prims::mimarray t_mim_bdrc -unit 2 -groups {a 2 b 2} -shield 0; drc_count t_mim_bdrc}
    mim_large_drc        {prims::mimarray t_mim_ldrc -unit 12 -groups {a 2 b 2} -rows 2; drc_count t_mim_ldrc}
    mirror_pattern_1_2   {centroids abba {2 4}}
    mirror_pattern_1_4   {centroids abba {2 8}}
    mirror_pattern_2_1   {centroids abba {4 2}}
    mirror_pattern_1_1   {centroids abba {2 2}}
    mirror_pattern_centre {centroids centre {2 4}}
    mirror_drc           {prims::mirror t_mir_drc -type n -w 1 -l 1 -wc 1 -lc 0.5 -units {2 4}; drc_count t_mir_drc}
    mirror_p_drc         {prims::mirror t_mir_pdrc -type p -w 1 -l 1 -wc 1 -lc 0.5 -units {2 2} -order centre; drc_count t_mir_pdrc}
    mirror_quad_drc      {prims::mirror t_mir_quad -type n -w 1 -l 1 -wc 1 -lc 0.5 -units {2 8}; drc_count t_mir_quad}
    mirror_fingers_drc   {prims::mirror t_mir_fing -type p -w 1 -l 1 -wc 1 -lc 1 -fingers 2 -units {2 4} -dummies 2; drc_count t_mir_fing}
    mirror_gate_apart    {prims::mirror t_mir_gate -type n -w 1 -l 1 -wc 1 -lc 0.5 -units {2 2} -nets {g G}; list [drc_count t_mir_gate] [llength [prims::shapes t_mir_gate via2 t_mir_gate]]}
    mirror_gate_joined   {prims::mirror t_mir_join -type n -w 1 -l 1 -wc 1 -lc 0.5 -units {2 2}; llength [prims::shapes t_mir_join via2 t_mir_join]}
    row_gate_missing     {load t_row; set unit [prims::unit t_row n 1 0.5 1]; prims::row $unit 0 {{A {s S d D g G}}} 0 0 2 {S 3 D 3}}
    switch_drc           {prims::switch t_sw_drc -wn 1 -unitsn 2 -wp 2 -unitsp 3; drc_count t_sw_drc}
    switch_bare_drc      {prims::switch t_sw_bare -wn 1 -unitsn 2 -wp 2 -unitsp 3 -shield 0; drc_count t_sw_bare}
    pair_ring_source     {prims::pair t_pair_rs -type p -w 2 -l 1 -units 2 -fingers 2 -nets {ring S}; ring_join t_pair_rs}
    pair_ring_source_cq  {prims::pair t_pair_rq -type p -w 2 -l 1 -units 4 -order crossquad -nets {ring S}; ring_join t_pair_rq}
    pair_ring_source_well {llength [prims::shapes t_pair_rs dnwell t_pair_rs]}
    pair_ring_default    {prims::pair t_pair_rd -type p -w 2 -l 1 -units 2; ring_join t_pair_rd}
    pair_narrow_abba     {prims::pair t_pair_na -type n -w 0.65 -l 0.18 -units 2 -order abba -dummies 1; drc_count t_pair_na}
    pair_narrow_cq       {prims::pair t_pair_nq -type n -w 0.65 -l 0.18 -units 6 -order crossquad -dummies 1; drc_count t_pair_nq}
    pair_gategap_drc     {prims::pair t_pair_gd -type p -w 4 -l 1 -units 4 -order crossquad -gategap 1.2 -nets {ring S}; drc_count t_pair_gd}
    pair_gategap_buses   {prims::pair t_pair_gb -type n -units 2 -gategap 1.2; bus_gaps t_pair_gb}
    pair_gategap_default {bus_gaps t_pair_good}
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
