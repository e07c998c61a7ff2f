# prims::pair: common-centroid input pair of nfet_01v8_lvt or pfet_01v8_lvt

proc prims::pair_pattern {order units} {
    set rows [expr {$order eq "abba" ? 1 : 2}]
    set length [expr {2 * $units / $rows}]
    set first {}
    for {set i 0} {$i < $length} {incr i} {
        lappend first [lindex {A B B A} [expr {$i % 4}]]
    }
    if {$rows == 1} {
        return [list $first]
    }
    list $first [lmap kind $first {expr {$kind eq "A" ? "B" : "A"}}]
}

proc prims::pair {cell args} {
    set p [prims::options prims::pair {
        type n w 2 l 0.5 units 4 fingers 1 order abba dummies 1
        ring 1 shield 1 kit {} nets {}
    } $args]
    dict with p {}

    prims::check_kit prims::pair $kit
    if {$type ni {n p}} {
        prims::fail prims::pair "type: '$type' must be n or p"
    }
    prims::check_number prims::pair w $w 0.42
    if {$type eq "p"} {
        prims::check_number prims::pair l $l 0.35
    } else {
        prims::check_number prims::pair l $l 0.15
    }
    prims::check_count prims::pair units $units 0 1
    prims::check_count prims::pair fingers $fingers 1
    prims::check_count prims::pair dummies $dummies 0
    if {$order ni {abba crossquad}} {
        prims::fail prims::pair "order: '$order' must be abba or crossquad"
    }
    if {$order eq "crossquad" && $units % 2} {
        prims::fail prims::pair "units: $units cannot be split over two rows"
    }
    prims::check_flag prims::pair ring $ring
    prims::check_flag prims::pair shield $shield
    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    set names [dict merge [dict create da DA db DB ga GA gb GB s S ring $body shield VDD] $nets]
    if {$type eq "p" && [dict get $names shield] ne [dict get $names ring]} {
        # the n-well over deep n-well is one node with the pfet body
        dict set names shield [dict get $names ring]
    }
    foreach key [dict keys $names] {
        if {$key ni {da db ga gb s ring shield}} {
            prims::fail prims::pair "nets: unknown net key '$key'"
        }
    }

    load $cell -silent
    set unit [prims::unit $cell $type $w $l $fingers]
    lassign [dict get $unit box] bx1 by1 bx2 by2
    lassign [dict get $unit diffusion] dx1 dy1 dx2 dy2

    # layout rules of thumb (um)
    set gap 0.42
    set strap 0.28
    set bus 0.5
    set space 0.4
    set pitch [expr {$bx2 - $bx1 + $gap}]
    set stack [expr {3 * $bus + 2 * $space}]
    set block [expr {($by2 - $by1) + 2 * (0.5 + $stack) + $space}]
    set patterns [prims::pair_pattern $order $units]
    set slots [expr {[llength [lindex $patterns 0]] + 2 * $dummies}]
    set rowwidth [expr {$slots * $pitch - $gap}]
    set spinenets [expr {[llength $patterns] > 1 ? {s da db ga gb} : {s}}]
    set spinepitch 0.7
    set left [expr {-0.7 - $strap - ([llength $spinenets] - 1) * $spinepitch}]
    set right [expr {$rowwidth + 0.7 + $strap + ([llength $spinenets] - 1) * $spinepitch}]
    set buses {}

    # The dummy ties cover 0.3 um of each column end. From W 0.6 um to
    # 0.74 um they leave a met1 slot under the 0.14 um spacing, and up to
    # W 1.3 um at short L the slot between two columns is a hole under the
    # 0.14 um2 of met1.7 (which neither deck flags), so such dummies get one
    # solid tie.
    set separation [expr {($dy2 - 0.3) - ($dy1 + 0.3)}]
    set columns [dict get $unit columns]
    set opening [tcl::mathfunc::min {*}[lmap a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        expr {[lindex $b 0] - [lindex $a 2]}
    }]]
    set solid [expr {$separation < 0.145 || $separation * $opening < 0.145}]

    set row 0
    foreach pattern $patterns {
        set y0 [expr {$row * $block - $by1 + 0.5 + $stack}]
        set top [expr {$y0 + $by2 + 0.5}]
        set bottom [expr {$y0 + $by1 - 0.5}]
        set kinds [concat [lrepeat $dummies D] $pattern [lrepeat $dummies D]]

        # buses, S D G outward from the row
        foreach net {s da ga} i {0 1 2} {
            set ya [expr {$top + $i * ($bus + $space)}]
            lappend buses $net [list $left $ya $right [expr {$ya + $bus}]]
        }
        foreach net {s db gb} i {0 1 2} {
            set yb [expr {$bottom - $i * ($bus + $space)}]
            lappend buses $net [list $left [expr {$yb - $bus}] $right $yb]
        }
        set centre [dict create]
        foreach {net rect} [lrange $buses end-11 end] {
            lassign $rect -> ya -> yb
            dict set centre $net [expr {($ya + $yb) / 2.0}]
        }
        dict set centre sb [expr {$bottom - $bus / 2.0}]
        dict set centre st [expr {$top + $bus / 2.0}]

        set slot 0
        foreach kind $kinds {
            set x0 [expr {$slot * $pitch - $bx1}]
            prims::place $unit [format "%s%d_%d" $kind $row $slot] $x0 $y0
            incr slot
            set index 0
            foreach column [dict get $unit columns] {
                lassign $column cx1 -> cx2
                set xc [expr {$x0 + ($cx1 + $cx2) / 2.0}]
                set source [expr {$index % 2 == 0}]
                incr index
                if {$kind eq "D"} continue
                prims::paint metal1 [expr {$xc - 0.14}] [expr {$y0 - 0.16}] [expr {$xc + 0.14}] [expr {$y0 + 0.16}]
                prims::paint via1 [expr {$xc - 0.13}] [expr {$y0 - 0.13}] [expr {$xc + 0.13}] [expr {$y0 + 0.13}]
                if {$source} {
                    set from [expr {[dict get $centre sb] - 0.185}]
                    set to [expr {[dict get $centre st] + 0.185}]
                    foreach yc [list [dict get $centre sb] [dict get $centre st]] {
                        prims::paint via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
                    }
                } elseif {$kind eq "A"} {
                    set from [expr {$y0 - 0.16}]
                    set yc [dict get $centre da]
                    set to [expr {$yc + 0.185}]
                    prims::paint via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
                } else {
                    set to [expr {$y0 + 0.16}]
                    set yc [dict get $centre db]
                    set from [expr {$yc - 0.185}]
                    prims::paint via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
                }
                prims::paint metal2 [expr {$xc - $strap / 2.0}] $from [expr {$xc + $strap / 2.0}] $to
            }

            if {$kind eq "D"} {
                # dummy: drain, gate and source shorted on met1 to the ring
                lassign [lindex [dict get $unit columns] 0] cx1
                lassign [lindex [dict get $unit columns] end] -> -> cx2
                set padtop [lindex [lindex [dict get $unit top] 0] 3]
                set padbottom [lindex [lindex [dict get $unit bottom] 0] 1]
                if {$solid} {
                    prims::paint metal1 [expr {$x0 + $cx1}] [expr {$y0 + $padbottom}] [expr {$x0 + $cx2}] [expr {$y0 + $padtop}]
                } else {
                    prims::paint metal1 [expr {$x0 + $cx1}] [expr {$y0 + $dy2 - 0.3}] [expr {$x0 + $cx2}] [expr {$y0 + $padtop}]
                    prims::paint metal1 [expr {$x0 + $cx1}] [expr {$y0 + $padbottom}] [expr {$x0 + $cx2}] [expr {$y0 + $dy1 + 0.3}]
                }
                continue
            }

            # unused gate pads grown past the met1 minimum area
            set unused [expr {$kind eq "A" ? "bottom" : "top"}]
            foreach pad [dict get $unit $unused] {
                lassign $pad px1 py1 px2 py2
                if {$kind eq "A"} {
                    prims::paint metal1 [expr {$x0 + $px1}] [expr {$y0 + $py1 - 0.15}] [expr {$x0 + $px2}] [expr {$y0 + $py2}]
                } else {
                    prims::paint metal1 [expr {$x0 + $px1}] [expr {$y0 + $py1}] [expr {$x0 + $px2}] [expr {$y0 + $py2 + 0.15}]
                }
            }

            # gates: a met1 line from each pad to the gate bus
            set side [expr {$kind eq "A" ? "top" : "bottom"}]
            set yc [dict get $centre [expr {$kind eq "A" ? "ga" : "gb"}]]
            foreach pad [dict get $unit $side] {
                lassign $pad px1 py1 px2 py2
                set xc [expr {$x0 + ($px1 + $px2) / 2.0}]
                set ypad [expr {$y0 + ($py1 + $py2) / 2.0}]
                if {$kind eq "A"} {
                    prims::paint metal1 [expr {$xc - 0.14}] $ypad [expr {$xc + 0.14}] [expr {$yc + 0.16}]
                } else {
                    prims::paint metal1 [expr {$xc - 0.14}] [expr {$yc - 0.16}] [expr {$xc + 0.14}] $ypad
                }
                prims::paint metal2 [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
                prims::paint via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
                prims::paint via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
            }
        }
        dict set rowinfo $row [list $y0 $dy1 $dy2 [dict get $unit top] [dict get $unit bottom]]
        incr row
    }

    foreach {net rect} $buses {
        prims::paint metal3 {*}$rect
    }

    # spines join the bus segments of each net at both ends
    set k 0
    foreach net $spinenets {
        set ys {}
        foreach {name rect} $buses {
            if {$name eq $net} { lappend ys [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}] }
        }
        set ys [lsort -real $ys]
        foreach xc [list [expr {-0.6 - $strap / 2.0 - $k * $spinepitch}] \
                         [expr {$rowwidth + 0.6 + $strap / 2.0 + $k * $spinepitch}]] {
            prims::paint metal2 [expr {$xc - $strap / 2.0}] [expr {[lindex $ys 0] - 0.185}] \
                [expr {$xc + $strap / 2.0}] [expr {[lindex $ys end] + 0.185}]
            foreach yc $ys {
                prims::paint via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
            }
        }
        incr k
    }

    # ring around everything drawn so far
    set ylow [tcl::mathfunc::min {*}[lmap {n r} $buses {lindex $r 1}]]
    set yhigh [tcl::mathfunc::max {*}[lmap {n r} $buses {lindex $r 3}]]
    set clear 0.6
    set outer [list [expr {$left - $clear - 0.5}] [expr {$ylow - $clear - 0.5}] \
                    [expr {$right + $clear + 0.5}] [expr {$yhigh + $clear + 0.5}]]
    lassign $outer rx1 ry1 rx2 ry2

    # A ring on the source net (a body on S) only shares a name with the
    # source buses, so every S bus runs on over the ring's left and right
    # sides and drops to its met1 there, outside every spine.
    if {$ring && [dict get $names ring] eq [dict get $names s]} {
        foreach {net rect} $buses {
            if {$net ne "s"} continue
            lassign $rect x1 y1 x2 y2
            set yc [expr {($y1 + $y2) / 2.0}]
            prims::paint metal3 $rx1 $y1 $x1 $y2
            prims::paint metal3 $x2 $y1 $rx2 $y2
            foreach xc [list [expr {$rx1 + 0.25}] [expr {$rx2 - 0.25}]] {
                prims::paint metal2 [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
                prims::paint via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
                prims::paint via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
            }
        }
    }

    # dummies tied to the ring on met1, at each end of each row
    dict for {row info} $rowinfo {
        lassign $info y0 dy1 dy2 padtops padbottoms
        set padtop [lindex [lindex $padtops 0] 3]
        set padbottom [lindex [lindex $padbottoms 0] 1]
        if {$dummies == 0} continue
        set inner [expr {$dummies * $pitch - $gap}]
        foreach {xa xb} [list [expr {$rx1 + 0.25}] $inner [expr {$rowwidth - $inner}] [expr {$rx2 - 0.25}]] {
            prims::paint metal1 $xa [expr {$y0 + $padtop - 0.28}] $xb [expr {$y0 + $padtop}]
            prims::paint metal1 $xa [expr {$y0 + $padbottom}] $xb [expr {$y0 + $padbottom + 0.28}]
        }
    }

    if {$ring} {
        prims::tapring [expr {$type eq "n" ? "p" : "n"}] {*}$outer [dict get $names ring]
    }
    set well [list [expr {$rx1 - 0.6}] [expr {$ry1 - 0.6}] [expr {$rx2 + 0.6}] [expr {$ry2 + 0.6}]]
    if {$type eq "p"} {
        prims::paint nwell {*}$well
        if {$shield} {
            lassign $well wx1 wy1 wx2 wy2
            prims::paint dnwell [expr {$wx1 + 0.4}] [expr {$wy1 + 0.4}] [expr {$wx2 - 0.4}] [expr {$wy2 - 0.4}]
        }
    } elseif {$shield} {
        prims::dnw_ring {*}$well [dict get $names shield]
    }

    # pins on the buses
    set done {}
    foreach {net rect} $buses {
        if {$net in $done} continue
        lappend done $net
        lassign $rect x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        prims::pin [dict get $names $net] metal3 [expr {$xm - 0.5}] $y1 [expr {$xm + 0.5}] $y2
    }
    return $cell
}
