# prims::mirror: wide-swing cascode current mirror of nfet_01v8_lvt or pfet_01v8_lvt

proc prims::mirror_defaults {} {
    dict create type n w 2 l 2 wc 2 lc 1 fingers 1 units {2 4} order abba \
        dummies 1 ring 1 shield 1 kit {} nets {}
}

# Returns the net names
proc prims::mirror_check {p} {
    dict with p {}
    prims::check_kit prims::mirror $kit
    if {$type ni {n p}} {
        prims::fail prims::mirror "type: '$type' must be n or p"
    }
    set shortest [expr {$type eq "p" ? 0.35 : 0.15}]
    foreach {name value minimum} [list w $w 0.42 l $l $shortest wc $wc 0.42 lc $lc $shortest] {
        prims::check_size prims::mirror $name $value $minimum
    }
    if {[llength $units] != 2} {
        prims::fail prims::mirror "units: '$units' must be two counts, input and output"
    }
    foreach count $units {
        prims::check_count prims::mirror units $count 0 1
    }
    prims::check_count prims::mirror fingers $fingers 1
    prims::check_count prims::mirror dummies $dummies 0
    if {$order ni {abba centre}} {
        prims::fail prims::mirror "order: '$order' must be abba or centre"
    }
    prims::check_flag prims::mirror ring $ring
    prims::check_flag prims::mirror shield $shield
    prims::check_nets prims::mirror $nets {in out vc g s ring shield}

    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    set names [dict merge [dict create in IN out OUT vc VC s $body ring $body shield VDD] $nets]
    if {![dict exists $nets g]} {
        dict set names g [dict get $names in]
    }
    if {$type eq "p"} {
        # the n-well over deep n-well is one node with the pfet body
        dict set names shield [dict get $names ring]
    }
    return $names
}

# Kinds of one row, A for input and B for output units, mirror-symmetric
# about its centre so both devices share a centroid.  abba spreads the
# fewer units evenly, centre keeps the input units together in the middle.
proc prims::mirror_pattern {order input output} {
    set a [expr {$input / 2}]
    set b [expr {$output / 2}]
    set length [expr {$a + $b}]
    if {$order eq "centre"} {
        set half [concat [lrepeat $b B] [lrepeat $a A]]
    } else {
        lassign [expr {$a <= $b ? {A B} : {B A}}] few many
        set count [expr {min($a, $b)}]
        set half [lrepeat $length $many]
        for {set i 0} {$i < $count} {incr i} {
            lset half [expr {round(($i + 0.5) * $length / double($count) - 0.5)}] $few
        }
    }
    concat $half [lreverse $half]
}

proc prims::mirror {cell args} {
    prims::generate mirror $cell $args
}

# The mirror units sit in the lower row and the cascodes in the upper row,
# each cascode above its own mirror unit and joined to it by a met2 bar
# between the rows.  S and G buses run below, IN, OUT and VC above.
proc prims::mirror_draw {cell p names} {
    dict with p {}
    set lower [prims::unit $cell $type $w $l $fingers]
    set upper [prims::unit $cell $type $wc $lc $fingers]
    set kinds [concat [lrepeat $dummies D] [prims::mirror_pattern $order {*}$units] [lrepeat $dummies D]]
    dict for {key name} $names { set net($key) $name }

    # slots of the wider unit, bus stack as in the pair (um)
    set gap 0.42
    set widths {}
    foreach unit [list $lower $upper] {
        lassign [dict get $unit box] x1 -> x2
        lappend widths [expr {$x2 - $x1}]
    }
    set pitch [expr {[tcl::mathfunc::max {*}$widths] + $gap}]
    set last [expr {([llength $kinds] - 1) * $pitch}]
    set rowwidth [expr {$last + [tcl::mathfunc::max {*}$widths]}]
    set left [expr {-[prims::spine_margin 1]}]
    set right [expr {$rowwidth + [prims::spine_margin 1]}]

    # heights from the G bus up
    lassign [dict get $lower box] -> ly1 -> ly2
    lassign [dict get $upper box] -> uy1 -> uy2
    set lowery [expr {1.9 - $ly1}]
    set bar [expr {$lowery + $ly2 + 0.75}]
    set uppery [expr {$bar + 0.75 - $uy1}]
    set top [expr {$uppery + $uy2 + 0.5}]
    set buses {}
    foreach name [list $net(g) $net(s)] y {0 0.9} {
        lappend buses $name [list $left $y $right [expr {$y + 0.5}]]
    }
    foreach name [list $net(in) $net(out) $net(vc)] i {0 1 2} {
        set y [expr {$top + $i * 0.9}]
        lappend buses $name [list $left $y $right [expr {$y + 0.5}]]
    }

    # both rows, with a local net per slot between them
    set lowerbuses [dict create $net(g) 0.25 $net(s) 1.15]
    set upperbuses [dict create]
    foreach {name rect} [lrange $buses 4 end] {
        dict lappend upperbuses $name [expr {[lindex $rect 1] + 0.25}]
    }
    set lowerslots {}
    set upperslots {}
    set locals {}
    set slot 0
    foreach kind $kinds {
        if {$kind eq "D"} {
            lappend lowerslots {D {}}
            lappend upperslots {D {}}
        } else {
            set local "@x$slot"
            lappend locals $local
            dict set lowerbuses $local $bar
            dict set upperbuses $local $bar
            set drain [expr {$kind eq "A" ? $net(in) : $net(out)}]
            lappend lowerslots [list $kind [list s $net(s) d $local g $net(g)]]
            lappend upperslots [list $kind [list s $local d $drain g $net(vc)]]
        }
        incr slot
    }
    set lowerstraps [prims::row $lower 0 $lowerslots 0 $lowery $pitch $lowerbuses $locals]
    set upperstraps [prims::row $upper 1 $upperslots 0 $uppery $pitch $upperbuses $locals]

    # bars named xa1, xb1 and so on from the left, as in the schematics
    set count {A 0 B 0}
    foreach kind $kinds below $lowerstraps above $upperstraps {
        set xs [concat $below $above]
        if {[llength $xs] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.14}]
        prims::paint metal2 $x1 [expr {$bar - 0.2}] $x2 [expr {$bar + 0.2}]
        dict incr count $kind
        prims::name x[string tolower $kind][dict get $count $kind] metal2 $x1 [expr {$bar - 0.2}] $x2 [expr {$bar + 0.2}]
    }

    foreach {name rect} $buses {
        prims::paint metal3 {*}$rect
    }
    if {$net(g) eq $net(in)} {
        prims::spines $buses [list $net(in)] 0 $rowwidth
    }
    prims::mirror_enclose $p $names $buses $left $right [list $lower $lowery $upper $uppery] $pitch $last
}

# Ring, dummy ties, wells and pins around the drawn rows
proc prims::mirror_enclose {p names buses left right rows pitch last} {
    dict with p {}
    set ylow [tcl::mathfunc::min {*}[lmap {n r} $buses {lindex $r 1}]]
    set yhigh [tcl::mathfunc::max {*}[lmap {n r} $buses {lindex $r 3}]]
    set outer [list [expr {$left - 1.1}] [expr {$ylow - 1.1}] [expr {$right + 1.1}] [expr {$yhigh + 1.1}]]
    lassign $outer rx1 -> rx2

    if {$ring && [dict get $names ring] eq [dict get $names s]} {
        prims::ring_join $buses [dict get $names s] $rx1 $rx2
    }
    foreach {unit y0} $rows {
        lassign [dict get $unit box] bx1 -> bx2
        prims::dummy_ties $unit $y0 0 [expr {$last + $bx2 - $bx1}] $pitch $dummies $rx1 $rx2
    }
    prims::ring_and_well $type $outer $ring $shield [dict get $names ring] [dict get $names shield]
    prims::bus_pins $buses
}
