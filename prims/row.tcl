# prims: a row of transistor units wired to met3 buses, and its ring ties

# Met1 to met3 at a bus: met2 pad, via1 and via2
proc prims::bus_stack {xc yc} {
    prims::paint metal2 [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
    prims::paint via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    prims::paint via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
}

proc prims::via2 {xc yc} {
    prims::paint via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
}

# The dummy ties cover 0.3 um of each column end. From W 0.6 um to
# 0.74 um they leave a met1 slot under the 0.14 um spacing, and up to
# W 1.3 um at short L the slot between two columns is a hole under the
# 0.14 um2 of met1.7 (which neither deck flags), so such dummies get one
# solid tie.
proc prims::solid_tie {unit} {
    lassign [dict get $unit diffusion] -> dy1 -> dy2
    set separation [expr {($dy2 - 0.3) - ($dy1 + 0.3)}]
    set columns [dict get $unit columns]
    set opening [tcl::mathfunc::min {*}[lmap a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        expr {[lindex $b 0] - [lindex $a 2]}
    }]]
    expr {$separation < 0.145 || $separation * $opening < 0.145}
}

# Dummy: drain, gate and source shorted on met1
proc prims::dummy_short {unit x0 y0} {
    lassign [dict get $unit diffusion] -> dy1 -> dy2
    lassign [lindex [dict get $unit columns] 0] cx1
    lassign [lindex [dict get $unit columns] end] -> -> cx2
    set padtop [lindex [lindex [dict get $unit top] 0] 3]
    set padbottom [lindex [lindex [dict get $unit bottom] 0] 1]
    if {[prims::solid_tie $unit]} {
        prims::paint metal1 [expr {$x0 + $cx1}] [expr {$y0 + $padbottom}] [expr {$x0 + $cx2}] [expr {$y0 + $padtop}]
    } else {
        prims::paint metal1 [expr {$x0 + $cx1}] [expr {$y0 + $dy2 - 0.3}] [expr {$x0 + $cx2}] [expr {$y0 + $padtop}]
        prims::paint metal1 [expr {$x0 + $cx1}] [expr {$y0 + $padbottom}] [expr {$x0 + $cx2}] [expr {$y0 + $dy1 + 0.3}]
    }
}

# Places one row of units from x0, with their origins at y0.  slots holds
# a kind and a terminal dict (s, d, g) per slot, D with no terminals for a
# dummy.  buses maps each net to the y centres of its buses beside this
# row.  Every source or drain column gets one met2 strap through all the
# buses of its net, and every gate pad reaches the buses of its net on its
# own side.  A net in local ends on met2, with no via2.  sdbuses, when
# given, maps the source and drain nets to the buses their straps go to,
# and buses then holds the gate buses only (a bank, whose drain straps and
# gate pads would otherwise pass each other to the far bus of a net that
# is both).  Returns the x centres of the straps of each slot.
proc prims::row {unit row slots x0 y0 pitch buses {local {}} {sdbuses {}}} {
    lassign [dict get $unit box] bx1
    set straps {}
    set slot 0
    foreach {kind terminals} [concat {*}$slots] {
        set ux [expr {$x0 + $slot * $pitch - $bx1}]
        prims::place $unit [format "%s%d_%d" $kind $row $slot] $ux $y0
        incr slot
        if {$kind eq "D"} {
            prims::dummy_short $unit $ux $y0
            lappend straps {}
            continue
        }
        set columnbuses [expr {[dict size $sdbuses] ? $sdbuses : $buses}]
        lappend straps [prims::row_columns $unit $ux $y0 $terminals $columnbuses $local]
        prims::row_gates $unit $ux $y0 [dict get $terminals g] $buses
    }
    return $straps
}

proc prims::row_columns {unit ux y0 terminals buses local} {
    set xs {}
    set index 0
    foreach column [dict get $unit columns] {
        lassign $column cx1 -> cx2
        set xc [expr {$ux + ($cx1 + $cx2) / 2.0}]
        set net [dict get $terminals [expr {$index % 2 == 0 ? "s" : "d"}]]
        incr index
        lappend xs $xc
        prims::paint metal1 [expr {$xc - 0.14}] [expr {$y0 - 0.16}] [expr {$xc + 0.14}] [expr {$y0 + 0.16}]
        prims::paint via1 [expr {$xc - 0.13}] [expr {$y0 - 0.13}] [expr {$xc + 0.13}] [expr {$y0 + 0.13}]
        set ys [dict get $buses $net]
        if {$net ni $local} {
            foreach yc $ys { prims::via2 $xc $yc }
        }
        set from [expr {min($y0 - 0.16, [tcl::mathfunc::min {*}$ys] - 0.185)}]
        set to [expr {max($y0 + 0.16, [tcl::mathfunc::max {*}$ys] + 0.185)}]
        prims::paint metal2 [expr {$xc - 0.14}] $from [expr {$xc + 0.14}] $to
    }
    return $xs
}

# Pads on a side with no bus of the gate net are grown past the met1
# minimum area.
proc prims::row_gates {unit ux y0 net buses} {
    if {![dict exists $buses $net]} {
        error "prims::row: gate net $net has no bus beside row at y $y0"
    }
    set ys [dict get $buses $net]
    foreach side {top bottom} {
        if {$side eq "top"} {
            set reach [lmap yc $ys {expr {$yc > $y0 ? $yc : [continue]}}]
        } else {
            set reach [lmap yc $ys {expr {$yc < $y0 ? $yc : [continue]}}]
        }
        foreach pad [dict get $unit $side] {
            lassign $pad px1 py1 px2 py2
            if {[llength $reach] == 0} {
                if {$side eq "top"} {
                    prims::paint metal1 [expr {$ux + $px1}] [expr {$y0 + $py1}] [expr {$ux + $px2}] [expr {$y0 + $py2 + 0.15}]
                } else {
                    prims::paint metal1 [expr {$ux + $px1}] [expr {$y0 + $py1 - 0.15}] [expr {$ux + $px2}] [expr {$y0 + $py2}]
                }
                continue
            }
            set xc [expr {$ux + ($px1 + $px2) / 2.0}]
            set ypad [expr {$y0 + ($py1 + $py2) / 2.0}]
            if {$side eq "top"} {
                set far [tcl::mathfunc::max {*}$reach]
                prims::paint metal1 [expr {$xc - 0.14}] $ypad [expr {$xc + 0.14}] [expr {$far + 0.16}]
            } else {
                set far [tcl::mathfunc::min {*}$reach]
                prims::paint metal1 [expr {$xc - 0.14}] [expr {$far - 0.16}] [expr {$xc + 0.14}] $ypad
            }
            foreach yc $reach { prims::bus_stack $xc $yc }
        }
    }
}

# How far the buses reach past the rows to carry count spines
proc prims::spine_margin {count} {
    expr {0.98 + ($count - 1) * 0.7}
}

# Met2 spines join the buses of each listed net at both ends of the rows.
# buses is a flat list of net and rectangle.
proc prims::spines {buses nets xleft xright} {
    set k 0
    foreach net $nets {
        set ys {}
        foreach {name rect} $buses {
            if {$name eq $net} { lappend ys [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}] }
        }
        set ys [lsort -real $ys]
        foreach xc [list [expr {$xleft - 0.74 - $k * 0.7}] [expr {$xright + 0.74 + $k * 0.7}]] {
            prims::paint metal2 [expr {$xc - 0.14}] [expr {[lindex $ys 0] - 0.185}] \
                [expr {$xc + 0.14}] [expr {[lindex $ys end] + 0.185}]
            foreach yc $ys { prims::via2 $xc $yc }
        }
        incr k
    }
}

# A ring on a bus net only shares a name with the buses, so each such bus
# runs on over the ring's left and right sides and drops to its met1 there,
# outside every spine.
proc prims::ring_join {buses net rx1 rx2} {
    foreach {name rect} $buses {
        if {$name ne $net} continue
        lassign $rect x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        prims::paint metal3 $rx1 $y1 $x1 $y2
        prims::paint metal3 $x2 $y1 $rx2 $y2
        foreach xc [list [expr {$rx1 + 0.25}] [expr {$rx2 - 0.25}]] {
            prims::bus_stack $xc $yc
        }
    }
}

# Dummies at both ends of a row tied to the ring on met1 at pad level.
# x0 and x1 are the row's first and last slot edges; right counts the
# dummies at the right end where it differs.
proc prims::dummy_ties {unit y0 x0 x1 pitch dummies rx1 rx2 {right ""}} {
    if {$dummies == 0} return
    if {$right eq ""} { set right $dummies }
    lassign [dict get $unit box] bx1 -> bx2
    set padtop [expr {$y0 + [lindex [lindex [dict get $unit top] 0] 3]}]
    set padbottom [expr {$y0 + [lindex [lindex [dict get $unit bottom] 0] 1]}]
    set inner [expr {$x0 + ($dummies - 1) * $pitch + $bx2 - $bx1}]
    set outer [expr {$x1 - ($right - 1) * $pitch - ($bx2 - $bx1)}]
    foreach {xa xb} [list [expr {$rx1 + 0.25}] $inner $outer [expr {$rx2 - 0.25}]] {
        prims::paint metal1 $xa [expr {$padtop - 0.28}] $xb $padtop
        prims::paint metal1 $xa $padbottom $xb [expr {$padbottom + 0.28}]
    }
}

# Outer edge of a 0.5 um ring clear of every bus and of the spines' reach
proc prims::ring_outer {buses left right clear} {
    set ylow [tcl::mathfunc::min {*}[lmap {n r} $buses {lindex $r 1}]]
    set yhigh [tcl::mathfunc::max {*}[lmap {n r} $buses {lindex $r 3}]]
    list [expr {$left - $clear - 0.5}] [expr {$ylow - $clear - 0.5}] \
         [expr {$right + $clear + 0.5}] [expr {$yhigh + $clear + 0.5}]
}

# Tap ring of the body's kind at outer, and the shield: a deep n-well in
# its n-well ring for nfets, a deep n-well under the n-well for pfets
proc prims::ring_and_well {type outer ring shield ringnet shieldnet} {
    lassign $outer rx1 ry1 rx2 ry2
    if {$ring} {
        prims::tapring [expr {$type eq "n" ? "p" : "n"}] {*}$outer $ringnet
    }
    set well [list [expr {$rx1 - 0.6}] [expr {$ry1 - 0.6}] [expr {$rx2 + 0.6}] [expr {$ry2 + 0.6}]]
    if {$type eq "p"} {
        prims::paint nwell {*}$well
        if {$shield} {
            lassign $well wx1 wy1 wx2 wy2
            prims::paint dnwell [expr {$wx1 + 0.4}] [expr {$wy1 + 0.4}] [expr {$wx2 - 0.4}] [expr {$wy2 - 0.4}]
        }
    } elseif {$shield} {
        prims::dnw_ring {*}$well $shieldnet
    }
}

# One pin per net, in the middle of its first bus; names maps bus keys to
# net names where they differ
proc prims::bus_pins {buses {names {}}} {
    set done {}
    foreach {net rect} $buses {
        if {$net in $done} continue
        lappend done $net
        lassign $rect x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        set name [expr {[dict exists $names $net] ? [dict get $names $net] : $net}]
        prims::pin $name metal3 [expr {$xm - 0.5}] $y1 [expr {$xm + 0.5}] $y2
    }
}
