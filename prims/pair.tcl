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

proc prims::pair_defaults {} {
    dict create type n w 2 l 0.5 units 4 fingers 1 order abba dummies 1 \
        gategap 0.4 ring 1 shield 1 kit {} nets {}
}

# Returns the net names
proc prims::pair_check {p} {
    dict with p {}
    prims::check_unit prims::pair $kit $type $w $l
    prims::check_count prims::pair units $units 0 1
    prims::check_count prims::pair fingers $fingers 1
    prims::check_count prims::pair dummies $dummies 0
    prims::check_number prims::pair gategap $gategap 0.4
    if {$order ni {abba crossquad}} {
        prims::fail prims::pair "order: '$order' must be abba or crossquad"
    }
    if {$order eq "crossquad" && $units % 2} {
        prims::fail prims::pair "units: $units cannot be split over two rows"
    }
    prims::check_flag prims::pair ring $ring
    prims::check_flag prims::pair shield $shield
    prims::check_nets prims::pair $nets {da db ga gb s ring shield}

    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    set names [dict merge [dict create da DA db DB ga GA gb GB s S ring $body shield VDD] $nets]
    if {$type eq "p" && [dict get $names shield] ne [dict get $names ring]} {
        # the n-well over deep n-well is one node with the pfet body
        dict set names shield [dict get $names ring]
    }
    return $names
}

proc prims::pair {cell args} {
    prims::generate pair $cell $args
}

proc prims::pair_draw {cell p names} {
    dict with p {}
    set unit [prims::unit $cell $type $w $l $fingers]
    lassign [dict get $unit box] bx1 by1 bx2 by2
    lassign [dict get $unit diffusion] dx1 dy1 dx2 dy2

    # layout rules of thumb (um); gategap parts each drain bus from its gate
    # bus, where most of the gate-to-drain wiring capacitance lies
    set gap 0.42
    set bus 0.5
    set space 0.4
    set pitch [expr {$bx2 - $bx1 + $gap}]
    set stack [expr {3 * $bus + $space + $gategap}]
    set block [expr {($by2 - $by1) + 2 * (0.5 + $stack) + $space}]
    set patterns [prims::pair_pattern $order $units]
    set slots [expr {[llength [lindex $patterns 0]] + 2 * $dummies}]
    set rowwidth [expr {$slots * $pitch - $gap}]
    set spinenets [expr {[llength $patterns] > 1 ? {s da db ga gb} : {s}}]
    set left [expr {-[prims::spine_margin [llength $spinenets]]}]
    set right [expr {$rowwidth + [prims::spine_margin [llength $spinenets]]}]
    set buses {}
    set rows {}

    set row 0
    foreach pattern $patterns {
        set y0 [expr {$row * $block - $by1 + 0.5 + $stack}]
        set top [expr {$y0 + $by2 + 0.5}]
        set bottom [expr {$y0 + $by1 - 0.5}]
        set kinds [concat [lrepeat $dummies D] $pattern [lrepeat $dummies D]]

        # buses, S D G outward from the row
        set rowbuses {}
        foreach net {s da ga} i {0 1 2} {
            set ya [expr {$top + $i * ($bus + $space) + ($i == 2 ? $gategap - $space : 0)}]
            lappend rowbuses $net [list $left $ya $right [expr {$ya + $bus}]]
        }
        foreach net {s db gb} i {0 1 2} {
            set yb [expr {$bottom - $i * ($bus + $space) - ($i == 2 ? $gategap - $space : 0)}]
            lappend rowbuses $net [list $left [expr {$yb - $bus}] $right $yb]
        }
        set centres [dict create]
        foreach {net rect} $rowbuses {
            dict lappend centres $net [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
        }
        lappend buses {*}$rowbuses

        set terminals {A {s s d da g ga} B {s s d db g gb} D {}}
        set placed [lmap kind $kinds {list $kind [dict get $terminals $kind]}]
        prims::row $unit $row $placed 0 $y0 $pitch $centres
        lappend rows $y0
        incr row
    }

    foreach {net rect} $buses {
        prims::paint metal3 {*}$rect
    }

    # spines join the bus segments of each net at both ends
    prims::spines $buses $spinenets 0 $rowwidth
    prims::pair_enclose $p $names $unit $buses $rows $left $right $rowwidth $pitch
}

# Ring around everything drawn so far, dummy ties, wells and pins
proc prims::pair_enclose {p names unit buses rows left right rowwidth pitch} {
    dict with p {}
    set outer [prims::ring_outer $buses $left $right 0.6]
    lassign $outer rx1 -> rx2

    # a ring on the source net (a body on S) is joined to every S bus
    if {$ring && [dict get $names ring] eq [dict get $names s]} {
        prims::ring_join $buses s $rx1 $rx2
    }

    # dummies tied to the ring on met1, at each end of each row
    foreach y0 $rows {
        prims::dummy_ties $unit $y0 0 $rowwidth $pitch $dummies $rx1 $rx2
    }

    prims::ring_and_well $type $outer $ring $shield [dict get $names ring] [dict get $names shield]
    prims::bus_pins $buses $names
}
