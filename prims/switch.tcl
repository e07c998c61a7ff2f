# prims::switch: CMOS switch, an nfet_01v8_lvt and a pfet_01v8_lvt sized apart

proc prims::switch_defaults {} {
    dict create wn 4 ln 0.15 unitsn 1 wp 8 lp 0.35 unitsp 1 fingers 1 \
        ring 1 shield 1 kit {} nets {}
}

# Returns the net names
proc prims::switch_check {p} {
    dict with p {}
    prims::check_kit prims::switch $kit
    foreach {name value minimum} [list wn $wn 0.42 ln $ln 0.15 wp $wp 0.42 lp $lp 0.35] {
        prims::check_size prims::switch $name $value $minimum
    }
    prims::check_count prims::switch unitsn $unitsn 1
    prims::check_count prims::switch unitsp $unitsp 1
    prims::check_count prims::switch fingers $fingers 1
    prims::check_flag prims::switch ring $ring
    prims::check_flag prims::switch shield $shield
    prims::check_nets prims::switch $nets {a b clk clkb vss vdd}
    set names [dict merge [dict create a A b B clk CLK clkb CLKB vss VSS vdd VDD] $nets]
    if {[dict get $names vss] eq [dict get $names vdd]} {
        prims::fail prims::switch "nets: vss and vdd are both [dict get $names vdd]; the p-tap and n-tap rings need two rails"
    }
    return $names
}

proc prims::switch {cell args} {
    prims::generate switch $cell $args
}

# The nfets and the pfets sit side by side in one row, the pfets in an
# n-well island with its own n-tap ring. B runs below the row, A and the
# two gate buses above it. A p-tap ring closes around both, and an n-well
# ring with its n-tap around that, over the deep n-well of the shield, so
# each ring net has one ring around every transistor.
proc prims::switch_draw {cell p names} {
    dict with p {}
    dict for {key name} $names { set net($key) $name }
    set nunit [prims::unit $cell n $wn $ln $fingers]
    set punit [prims::unit $cell p $wp $lp $fingers]

    # row and bus heights (um)
    set gap 0.42
    lassign [dict get $nunit box] nx1 ny1 nx2 ny2
    lassign [dict get $punit box] px1 py1 px2 py2
    set y0 [expr {1.0 - min($ny1, $py1)}]
    set top [expr {$y0 + max($ny2, $py2) + 0.5}]
    set ya [expr {$top + 0.25}]
    set yg [expr {$top + 1.15}]

    # x: nfets from 0, then the pfet island
    set npitch [expr {$nx2 - $nx1 + $gap}]
    set ppitch [expr {$px2 - $px1 + $gap}]
    set nwidth [expr {$unitsn * $npitch - $gap}]
    set pwidth [expr {$unitsp * $ppitch - $gap}]
    set pstart [expr {$nwidth + 3.7}]
    set pend [expr {$pstart + $pwidth}]
    set island [list [expr {$nwidth + 1.5}] -1.7 [expr {$pend + 2.2}] [expr {$top + 3.1}]]

    set nslots [lrepeat $unitsn [list N [list s $net(a) d $net(b) g $net(clk)]]]
    set pslots [lrepeat $unitsp [list P [list s $net(a) d $net(b) g $net(clkb)]]]
    prims::row $nunit 0 $nslots 0 $y0 $npitch [dict create $net(a) $ya $net(b) 0.25 $net(clk) $yg]
    prims::row $punit 1 $pslots $pstart $y0 $ppitch [dict create $net(a) $ya $net(b) 0.25 $net(clkb) $yg]

    set buses [list \
        $net(b) [list -0.5 0 [expr {$pend + 0.5}] 0.5] \
        $net(a) [list -0.5 $top [expr {$pend + 0.5}] [expr {$top + 0.5}]] \
        $net(clk) [list -0.5 [expr {$top + 0.9}] [expr {$nwidth + 0.5}] [expr {$top + 1.4}]] \
        $net(clkb) [list [expr {$pstart - 0.5}] [expr {$top + 0.9}] [expr {$pend + 0.5}] [expr {$top + 1.4}]]]
    foreach {name rect} $buses {
        prims::paint metal3 {*}$rect
    }
    prims::bus_pins $buses
    prims::switch_enclose $p $names $island
}

# Island well and ring, p-tap ring and shield
proc prims::switch_enclose {p names island} {
    dict with p {}
    lassign $island wx1 wy1 wx2 wy2
    prims::paint nwell {*}$island
    if {$ring} {
        prims::tapring n [expr {$wx1 + 0.6}] [expr {$wy1 + 0.6}] [expr {$wx2 - 0.6}] [expr {$wy2 - 0.6}] [dict get $names vdd]
    }
    set outer [list -1.6 [expr {$wy1 - 1.1}] [expr {$wx2 + 1.1}] [expr {$wy2 + 1.1}]]
    if {$ring} {
        prims::tapring p {*}$outer [dict get $names vss]
    }
    # Without the shield the n-well ring stays as a guard ring, so that VDD
    # still has a ring around every transistor when the cell above brings
    # the deep n-well.
    if {$ring || $shield} {
        lassign $outer ox1 oy1 ox2 oy2
        prims::dnw_ring [expr {$ox1 - 0.6}] [expr {$oy1 - 0.6}] [expr {$ox2 + 0.6}] [expr {$oy2 + 0.6}] \
            [dict get $names vdd] $shield
    }
}
