# Test input for tests/placement.test: prims::info and the composite
# placement under Magic, one line per case, "CASE name | result".
lappend auto_path [file join [pwd] prims]
package require prims
set composite_procedures_only 1
source [file join layout composite.tcl]
set root [pwd]

proc report {name call} {
    if {[catch {uplevel #0 $call} message]} {
        puts "CASE $name | error: [lindex [split $message \n] 0]"
    } else {
        puts "CASE $name | $message"
    }
}

# A signed-off cell drawn from its sizes file under another name
proc draw_sized {cell sizes} {
    source [file join cells $sizes.tcl]
    $procedure $cell {*}$parameters
}

proc inset {info} {
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    lassign [lindex [dict get $info dnwell] 0] dx1 dy1 dx2 dy2
    lmap value [list [expr {$dx1 - $bx1}] [expr {$dy1 - $by1}] [expr {$bx2 - $dx2}] [expr {$by2 - $dy2}]] {
        format %.2f $value
    }
}

# Keep-out of another cell's deep n-well against the deep n-well grown by 6.3 um
proc keepout_grown {info} {
    set grown [lmap box [dict get $info dnwell] {
        lassign $box x1 y1 x2 y2
        lmap value [list [expr {$x1 - 6.3}] [expr {$y1 - 6.3}] [expr {$x2 + 6.3}] [expr {$y2 + 6.3}]] {
            format %.3f $value
        }
    }]
    set keep [lmap box [dict get $info keepout dnwell] { lmap value $box { format %.3f $value } }]
    expr {$keep eq $grown ? "equal" : "keep-out $keep, grown $grown"}
}

proc pin_nets {info} {
    lsort -unique [lmap pin [dict get $info pins] { dict get $pin net }]
}

proc pin_of {info net layer} {
    foreach pin [dict get $info pins] {
        if {[dict get $pin net] eq $net && [dict get $pin layer] eq $layer} {
            return [dict get $pin rect]
        }
    }
    return none
}

foreach {cell sizes} {t_info_mirror_n mirror_n t_info_mirror_p mirror_p t_info_switch switch_midrail t_info_pair pair_ps} {
    if {[catch {draw_sized $cell $sizes} message]} {
        puts "CASE draw_$sizes | error: $message"
    }
}

set facts {}
foreach cell {t_info_mirror_n t_info_mirror_p t_info_switch t_info_pair} {
    if {[catch {prims::info $cell} info]} {
        set info {}
        puts "CASE info_$cell | error: [lindex [split $info \n] 0]"
    }
    dict set facts $cell $info
}

proc fact {cell} { dict get $::facts $cell }

set cases {
    mirror_n_bbox     {dict get [fact t_info_mirror_n] bbox}
    mirror_n_inset    {inset [fact t_info_mirror_n]}
    mirror_n_keepout  {keepout_grown [fact t_info_mirror_n]}
    mirror_n_rings    {lsort [dict get [fact t_info_mirror_n] rings]}
    mirror_n_pins     {pin_nets [fact t_info_mirror_n]}
    mirror_n_vss_pin  {pin_of [fact t_info_mirror_n] VSS metal1}
    mirror_p_inset    {inset [fact t_info_mirror_p]}
    mirror_p_keepout  {keepout_grown [fact t_info_mirror_p]}
    mirror_p_rings    {lsort [dict get [fact t_info_mirror_p] rings]}
    mirror_p_pins     {pin_nets [fact t_info_mirror_p]}
    switch_inset      {inset [fact t_info_switch]}
    switch_keepout    {keepout_grown [fact t_info_switch]}
    switch_rings      {lsort [dict get [fact t_info_switch] rings]}
    switch_pins       {pin_nets [fact t_info_switch]}
    pair_bbox         {dict get [fact t_info_pair] bbox}
    pair_inset        {inset [fact t_info_pair]}
    pair_keepout      {keepout_grown [fact t_info_pair]}
    pair_nwell_keepout {dict get [fact t_info_pair] keepout nwell}
    pair_rings        {dict get [fact t_info_pair] rings}
    pair_pins         {pin_nets [fact t_info_pair]}
    missing_cell      {prims::info no_such_cell}
    no_cell_name      {prims::info -rings VSS}
    unknown_option    {prims::info t_info_mirror_n -ring VSS}
    option_no_value   {prims::info t_info_mirror_n -rings}
    garbled_rings     {prims::info t_info_mirror_n -rings "\{VSS"}
}
foreach {name call} $cases {
    report $name $call
}

# A cell with paint but no ring record, and one with nothing in it
load t_bare -silent
prims::paint dnwell 0 0 5 5
load t_empty -silent
load t_info_mirror_n -silent
report no_rings_record {prims::info t_bare}
report rings_given     {dict get [prims::info t_bare -rings {VSS VDD}] rings}
report empty_cell      {prims::info t_empty -rings VSS}

# Magic's cell list, the loaded cell and the working folder before and
# after, with a selection made and after a call that fails
proc state {} {
    list [cellname list allcells] [cellname list self] [pwd] \
        [glob -nocomplain -directory [pwd] *] [glob -nocomplain -directory $::env(TMPDIR) *]
}
proc unchanged {call} {
    set folder [file join $::root build tests placement_cwd]
    file delete -force $folder
    file mkdir [file join $folder tmp]
    set ::env(TMPDIR) [file join $folder tmp]
    cd $folder
    load t_info_switch -silent
    set before [state]
    catch $call
    set after [state]
    cd $::root
    expr {$before eq $after ? "same" : "before $before, after $after"}
}
report state_after_info    {unchanged {prims::info t_info_switch}}
report state_after_failure {unchanged {prims::info t_bare}}
report state_with_selection {unchanged {select top cell; prims::info t_info_mirror_p}}

# The composite, at the keep-out, 0.05 um inside it, and with the seam of
# the switch closed up or left open
source [file join [file dirname [info script]] magic_drc.tcl]

proc drc_result {cell} {
    string trim "[drc_total $cell] [drc_rules]"
}

proc composite_case {parent closer {seam 0.2}} {
    source [file join cells composite.tcl]
    dict set parts switch seam $seam
    composite_draw $parent $parts [expr {$clearance - $closer}] $vss_strap
}

proc dnwell_gap {parent} {
    set boxes [lsort -real -index 0 [dict get [prims::info $parent] dnwell]]
    format %.3f [expr {[lindex $boxes 1 0] - [lindex $boxes 0 2]}]
}

# The parent's deep n-well between mirror_n and the switch erased again
proc seam_open {parent} {
    set placed [composite_case $parent 0]
    lassign [dict get $placed mirror_n] mx
    lassign [dict get $placed switch] sx
    set left [expr {$mx + [lindex [dict get [prims::info ${parent}_mirror_n] dnwell] 0 2]}]
    set right [expr {$sx + [lindex [dict get [prims::info ${parent}_switch] dnwell] 0 0]}]
    load $parent -silent
    prims::area $left -100 $right 100
    erase dnwell
    drc_result $parent
}

report composite_at_keepout {composite_case t_comp_at 0; drc_result t_comp_at}
report composite_gap        {dnwell_gap t_comp_at}
report composite_inside     {composite_case t_comp_in 0.05; drc_result t_comp_in}
report composite_inside_gap {dnwell_gap t_comp_in}
report composite_seam_shut  {composite_case t_comp_shut 0 0; drc_result t_comp_shut}
report composite_seam_limit {composite_case t_comp_limit 0 0.12; drc_result t_comp_limit}
report composite_seam_past  {composite_case t_comp_past 0 0.115; drc_result t_comp_past}
report composite_seam_open  {seam_open t_comp_open}
report composite_no_well    {composite_place {a {dnwell {} bbox {0 0 1 1}}} {a {well VDD}} 0}

# Two signed-off cells side by side by their boxes, b's left edge gap um
# right of a's right edge (a negative gap overlaps them), bottoms level
proc side_by_side {parent a b gap} {
    set boxa [dict get [fact $a] bbox]
    set boxb [dict get [fact $b] bbox]
    set x [expr {[lindex $boxa 2] + $gap - [lindex $boxb 0]}]
    set y [expr {[lindex $boxa 1] - [lindex $boxb 1]}]
    composite_instance $parent $a a 0 0
    composite_instance $parent $b b [prims::snap $x] [prims::snap $y]
    drc_result $parent
}

set boxes {
    box_pair_mirror_n_5.45   {t_info_pair t_info_mirror_n 5.45}
    box_pair_mirror_n_5.40   {t_info_pair t_info_mirror_n 5.40}
    box_pair_mirror_p_5.45   {t_info_pair t_info_mirror_p 5.45}
    box_pair_mirror_p_5.50   {t_info_pair t_info_mirror_p 5.50}
    box_mirror_p_mirror_n_-0.85 {t_info_mirror_p t_info_mirror_n -0.85}
    box_mirror_p_mirror_n_-0.80 {t_info_mirror_p t_info_mirror_n -0.80}
    box_mirror_p_switch_-0.85   {t_info_mirror_p t_info_switch -0.85}
    box_mirror_n_switch_-0.85   {t_info_mirror_n t_info_switch -0.85}
    box_mirror_n_switch_-0.90   {t_info_mirror_n t_info_switch -0.90}
    box_mirror_p_mirror_n_-1.625 {t_info_mirror_p t_info_mirror_n -1.625}
}
set number 0
foreach {name arguments} $boxes {
    report $name [list side_by_side t_boxes_[incr number] {*}$arguments]
}

quit -noprompt
