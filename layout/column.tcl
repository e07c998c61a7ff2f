# column: parts stacked on the vertical axis, wired on met4 trunks over the column and in a
# channel on each side
lappend auto_path [file join [pwd] prims]
set composite_procedures_only 1
source [file join layout composite.tcl]

proc column_via3 {xc yc} {
    prims::paint metal3 [expr {$xc - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.3}] [expr {$yc + 0.3}]
    prims::paint metal4 [expr {$xc - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.3}] [expr {$yc + 0.3}]
    prims::paint via3 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
}

# Every part drawn in its own cell by build, which is called with the
# parent's name, the part's name and its sizes and returns the cell, and
# the part's facts from prims::info
proc column_parts {parent stack build} {
    set facts {}
    foreach {name sizes} $stack {
        set cell [{*}$build $parent $name $sizes]
        set info [prims::info $cell]
        dict set info cell $cell
        dict set facts $name $info
    }
    return $facts
}

# A bank from its sizes, named after the parent
proc column_bank {parent name sizes} {
    prims::bank ${parent}_$name {*}$sizes
}

# Parts centred on x 0, from the top down, deep n-wells gap apart
proc column_place {facts gap} {
    set placed {}
    set floor ""
    dict for {name info} $facts {
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        lassign [lindex [dict get $info dnwell] 0] -> dy1 -> dy2
        set x [prims::snap [expr {-($bx1 + $bx2) / 2.0}]]
        set y [expr {$floor eq "" ? -$dy2 : $floor - $gap - $dy2}]
        set y [prims::snap $y]
        dict set placed $name [list $x $y]
        set floor [expr {$y + $dy1}]
    }
    return $placed
}

# Trunk x of every net: the listed x over the column for the nets of the
# signal path, and from the column outward on each side for the rest
proc column_trunks {facts placed channels centre} {
    set half 0
    dict for {name info} $facts {
        lassign [dict get $placed $name] x
        lassign [dict get $info bbox] bx1 -> bx2
        set half [expr {max($half, abs($bx1 + $x), abs($bx2 + $x))}]
    }
    set trunks {}
    foreach side {left right} sign {-1 1} {
        set k 0
        foreach net [dict get $channels $side] {
            dict set trunks $net [prims::snap [expr {$sign * ($half + 2.0 + $k * 1.2)}]]
            incr k
        }
    }
    dict for {net x} $centre {
        dict set trunks $net [prims::snap $x]
    }
    return $trunks
}

# A met3 stub from a point to the net's trunk, with its via3 there
proc column_stub {net xc y1 y2 trunks} {
    upvar 1 reach reach
    set xt [dict get $trunks $net]
    set yc [expr {($y1 + $y2) / 2.0}]
    prims::paint metal3 [expr {min($xc - 0.25, $xt - 0.3)}] $y1 [expr {max($xc + 0.25, $xt + 0.3)}] $y2
    column_via3 $xt $yc
    dict lappend reach $net $yc
}

# Bus stubs from each part's met3 pins, taking the pin nearest the net's
# trunk, and the taps of the rings a part records on VSS or VDD: VSS on the
# p-tap ring's upper left corner, VDD on the n-tap ring's lower right
# corner. A trunk over the column lands on the bus with its via3, where the
# bus reaches it.
proc column_wire {parent facts placed trunks} {
    load $parent -silent
    set reach {}
    dict for {name info} $facts {
        lassign [dict get $placed $name] x y
        set cell [dict get $info cell]
        set chosen {}
        foreach pin [dict get $info pins] {
            if {[dict get $pin layer] ne "metal3"} continue
            set net [dict get $pin net]
            lassign [composite_shift [dict get $pin rect] $x $y] px1 py1 px2 py2
            set xc [expr {($px1 + $px2) / 2.0}]
            if {![dict exists $trunks $net]} {
                error "column: net $net has no trunk"
            }
            set xt [dict get $trunks $net]
            if {![dict exists $chosen $net]
                || abs($xc - $xt) < abs([lindex [dict get $chosen $net] 0] - $xt)} {
                dict set chosen $net [list $xc $py1 $py2]
            }
        }
        dict for {net spot} $chosen {
            column_stub $net {*}$spot $trunks
        }
        foreach {net layer} {VSS psubdiff VDD nsubdiff} {
            if {$net ni [dict get $info rings]} continue
            set rings [prims::shapes $cell $layer $parent]
            if {![llength $rings]} continue
            lassign [composite_shift [lindex $rings 0] $x $y] rx1 ry1 rx2 ry2
            if {$net eq "VSS"} {
                set xc [expr {$rx1 + 0.25}]
                set yc [expr {$ry2 - 0.25}]
            } else {
                set xc [expr {$rx2 - 0.25}]
                set yc [expr {$ry1 + 0.25}]
            }
            load $parent -silent
            prims::bus_stack $xc $yc
            column_stub $net $xc [expr {$yc - 0.25}] [expr {$yc + 0.25}] $trunks
        }
    }
    return $reach
}

# Trunks on met4, each labelled at its middle
proc column_trunk_paint {reach trunks ports} {
    dict for {net ys} $reach {
        set xt [dict get $trunks $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        prims::paint metal4 [expr {$xt - 0.3}] $y1 [expr {$xt + 0.3}] $y2
        set ym [expr {($y1 + $y2) / 2.0}]
        set rect [list [expr {$xt - 0.3}] [expr {$ym - 0.3}] [expr {$xt + 0.3}] [expr {$ym + 0.3}]]
        if {$net in $ports} {
            prims::pin $net metal4 {*}$rect
        } else {
            prims::name $net metal4 {*}$rect
        }
    }
}

proc column_draw {parent stack build channels centre ports gap} {
    set facts [column_parts $parent $stack $build]
    set placed [column_place $facts $gap]
    load $parent -silent
    set rings {}
    dict for {name info} $facts {
        lassign [dict get $placed $name] x y
        composite_instance $parent [dict get $info cell] $name $x $y
        foreach pin [dict get $info pins] {
            set rect [composite_shift [dict get $pin rect] $x $y]
            if {[dict get $pin net] in $ports} {
                prims::pin [dict get $pin net] [dict get $pin layer] {*}$rect
            } else {
                prims::name [dict get $pin net] [dict get $pin layer] {*}$rect
            }
        }
        lappend rings {*}[dict get $info rings]
    }
    set trunks [column_trunks $facts $placed $channels $centre]
    set reach [column_wire $parent $facts $placed $trunks]
    load $parent -silent
    column_trunk_paint $reach $trunks $ports
    property prims_rings [lsort -unique $rings]
    return [dict create placed $placed trunks $trunks reach $reach]
}
