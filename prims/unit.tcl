# prims: one transistor unit from the kit's generator, with its metal found

# The unit is drawn with guard 0, so that no device carries a ring of its
# own and the primitive's ring is the only one around the group.
proc prims::unit {parent type w l fingers} {
    set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8_lvt"}]
    load $parent -silent
    set before [cellname list children $parent]
    box values 0um 0um 0um 0um
    magic::gencell sky130::$device prims_unit_probe w $w l $l nf $fingers m 1 \
        guard 0 full_metal 1 topc 1 botc 1
    load $parent -silent
    set def ""
    foreach child [cellname list children $parent] {
        if {$child ni $before} { set def $child }
    }
    if {$def eq ""} {
        set def [lindex [cellname list children $parent] 0]
    }
    select cell prims_unit_probe
    delete
    select clear

    set metal [prims::shapes $def metal1 $parent]
    set diffusion [prims::shapes $def [expr {$type eq "n" ? "ndiff" : "pdiff"}] $parent]
    set gates [prims::shapes $def [expr {$type eq "n" ? "nmoslvt" : "pmoslvt"}] $parent]
    if {[llength $diffusion] == 0 || [llength $gates] != $fingers} {
        prims::fail prims::unit "generator output not understood: [llength $diffusion] diffusions, [llength $gates] gates"
    }
    # every finger needs a poly contact at both ends: at short L with
    # several fingers the generator staggers them, which we do not route
    set contacts [prims::shapes $def polycont $parent]
    foreach gate $gates {
        lassign $gate gx1 gy1 gx2 gy2
        set ends 0
        foreach contact $contacts {
            lassign $contact cx1 cy1 cx2 cy2
            if {$cx2 > $gx1 && $cx1 < $gx2 && ($cy1 >= $gy2 || $cy2 <= $gy1)} { incr ends }
        }
        if {$ends < 2} {
            prims::fail prims::unit "fingers: $fingers fingers at L $l um get staggered gate contacts; use one finger per unit or a longer L"
        }
    }
    set all [concat $diffusion $gates]
    set dx1 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]
    set dy1 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]
    set dx2 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]]
    set dy2 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]
    set columns {}
    set top {}
    set bottom {}
    foreach shape $metal {
        lassign $shape x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {
            lappend columns $shape
        } elseif {$y1 >= $dy2} {
            lappend top $shape
        } elseif {$y2 <= $dy1} {
            lappend bottom $shape
        }
    }
    set columns [lsort -real -index 0 $columns]
    set top [lsort -real -index 0 $top]
    set bottom [lsort -real -index 0 $bottom]
    # at short L the generator joins neighbouring gate pads into one
    if {[llength $columns] != $fingers + 1 || [llength $top] < 1 || [llength $top] > $fingers
        || [llength $bottom] != [llength $top]} {
        prims::fail prims::unit "generator metal not understood: [llength $columns] columns, [llength $top] top and [llength $bottom] bottom gate pads"
    }

    # cell box of the generated device
    load $def -silent
    set bbox [prims::cell_box $def]
    load $parent -silent
    return [dict create def $def box $bbox columns $columns top $top bottom $bottom \
        gates [lsort -real -index 0 $gates] diffusion [list $dx1 $dy1 $dx2 $dy2]]
}

# Place a copy of a unit with its cell origin at x y (um).
proc prims::place {unit name x y} {
    lassign [dict get $unit box] bx1 by1
    prims::area [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx1}] [expr {$y + $by1}]
    getcell [dict get $unit def]
    identify $name
}
