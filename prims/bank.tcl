# prims::bank: several devices of one unit size in a common-centroid array

proc prims::bank_defaults {} {
    dict create type n w 2 l 1 fingers 1 rows 1 devices {} tracks {} dummies 1 \
        ring 1 shield 1 kit {} nets {}
}

# Returns the net names
proc prims::bank_check {p} {
    dict with p {}
    prims::check_unit prims::bank $kit $type $w $l
    prims::check_count prims::bank fingers $fingers 1
    prims::check_count prims::bank rows $rows 1
    prims::check_count prims::bank dummies $dummies 1
    prims::check_flag prims::bank ring $ring
    prims::check_flag prims::bank shield $shield
    prims::check_nets prims::bank $nets {ring shield}
    prims::bank_check_devices $devices
    prims::bank_check_tracks $devices $tracks
    prims::bank_layout $devices $rows

    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    set names [dict merge [dict create ring $body shield VDD] $nets]
    if {$type eq "p"} {
        # the n-well over deep n-well is one node with the pfet body
        dict set names shield [dict get $names ring]
    }
    return $names
}

proc prims::bank_check_devices {devices} {
    if {[catch {dict size $devices}] || [llength $devices] % 2 || [llength $devices] == 0} {
        prims::fail prims::bank "devices: '$devices' must be name and terminal pairs, at least one device"
    }
    set seen {}
    foreach {name terminals} $devices {
        if {$name in $seen} {
            prims::fail prims::bank "devices: name '$name' is given twice"
        }
        lappend seen $name
    }
    dict for {name terminals} $devices {
        if {![regexp {^[A-Za-z]+$} $name] || $name eq "D"} {
            prims::fail prims::bank "devices: name '$name' must be letters only and not D, which marks a dummy"
        }
        if {[catch {dict size $terminals}] || [llength $terminals] % 2
            || [lsort [dict keys $terminals]] ne {count d g s}} {
            prims::fail prims::bank "devices: $name needs exactly d, g, s and count (got '$terminals')"
        }
        foreach key {d g s} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $terminals $key]]} {
                prims::fail prims::bank "devices: $name $key net '[dict get $terminals $key]' must be letters, digits and underscores"
            }
        }
        prims::check_count prims::bank "devices: $name count" [dict get $terminals count] 1
    }
}

# Track order: nets named in -tracks come first, outward from the row, in
# that order, so that twins can be parted by a quiet net
proc prims::bank_check_tracks {devices tracks} {
    if {![string is list $tracks]} {
        prims::fail prims::bank "tracks: '$tracks' must be a list of net names"
    }
    set nets {}
    dict for {name terminals} $devices {
        lappend nets {*}[lmap key {d g s} {dict get $terminals $key}]
    }
    set seen {}
    foreach net $tracks {
        if {$net ni $nets} {
            prims::fail prims::bank "tracks: '$net' is no net of the devices"
        }
        if {$net in $seen} {
            prims::fail prims::bank "tracks: '$net' is given twice"
        }
        lappend seen $net
    }
}

proc prims::bank_tracks {nets tracks} {
    set first [lmap net $tracks {expr {$net in $nets ? $net : [continue]}}]
    concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]
}

proc prims::bank {cell args} {
    prims::generate bank $cell $args
}

# Slot grid of the array, row 0 at the bottom. The slot at row r, column c
# and the one at row R-1-r, column C-1-c hold the same device, so each
# device's centroid is the array's centre. F marks a filler, drawn as a
# dummy at a row end.
proc prims::bank_layout {devices rows} {
    set total 0
    set odd {}
    dict for {name terminals} $devices {
        set count [dict get $terminals count]
        incr total $count
        if {$count % 2} { lappend odd $name }
    }
    if {[llength $odd] > 2} {
        prims::fail prims::bank "devices: [join $odd {, }] have odd counts; a common centroid takes at most two, in the centre slot or the two slots beside it"
    }
    set columns [expr {($total + $rows - 1) / $rows}]
    if {[llength $odd] == 1} {
        if {$rows % 2 == 0} {
            prims::fail prims::bank "rows: $rows rows have no centre slot for the odd count of [lindex $odd 0]; give an odd number of rows"
        }
        if {$columns % 2 == 0} { incr columns }
    } elseif {$rows * $columns % 2} {
        incr columns
    }
    set slots [expr {$rows * $columns}]
    set fillers [expr {($slots - $total) / 2}]

    set grid [lrepeat $rows [lrepeat $columns ""]]
    for {set k 0} {$k < $fillers} {incr k} {
        set r [expr {$k % $rows}]
        set c [expr {$k / $rows}]
        lset grid $r $c F
        lset grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}] F
    }

    # independent slots: each with its partner later in raster order
    set free {}
    for {set s 0} {$s < $slots} {incr s} {
        set r [expr {$s / $columns}]
        set c [expr {$s % $columns}]
        if {[lindex $grid $r $c] eq "" && $s < $slots - 1 - $s} {
            lappend free $s
        }
    }
    set half [dict create]
    dict for {name terminals} $devices {
        dict set half $name [expr {[dict get $terminals count] / 2}]
    }

    # odd counts: the centre, or the pair of slots nearest it
    if {[llength $odd] == 1} {
        set centre [expr {($slots - 1) / 2}]
        lset grid [expr {$centre / $columns}] [expr {$centre % $columns}] [lindex $odd 0]
    } elseif {[llength $odd] == 2} {
        set best {}
        foreach s $free {
            set dx [expr {$s % $columns - ($columns - 1) / 2.0}]
            set dy [expr {$s / $columns - ($rows - 1) / 2.0}]
            set distance [expr {$dx * $dx + $dy * $dy}]
            if {$best eq "" || $distance < [lindex $best 1] - 1e-9} {
                set best [list $s $distance]
            }
        }
        set s [lindex $best 0]
        set free [lsearch -all -inline -not -exact $free $s]
        set partner [expr {$slots - 1 - $s}]
        lset grid [expr {$s / $columns}] [expr {$s % $columns}] [lindex $odd 0]
        lset grid [expr {$partner / $columns}] [expr {$partner % $columns}] [lindex $odd 1]
    }

    # the rest by largest deficit, so each device is spread evenly; a tie
    # goes to the larger device, then by name, so that the order of the
    # list does not matter
    set pairs [llength $free]
    set placed [dict map {name count} $half {expr 0}]
    set ranked {}
    dict for {name terminals} $devices {
        lappend ranked [list $name [dict get $terminals count] [dict get $half $name]]
    }
    set ranked [lsort -index 0 $ranked]
    set ranked [lsort -index 1 -integer -decreasing $ranked]
    set ranked [concat {*}[lmap entry [lsort -index 2 -integer -decreasing $ranked] {
        list [lindex $entry 0] [lindex $entry 2]
    }]]
    set j 0
    foreach s $free {
        set choice ""
        set most -1e9
        foreach {name count} $ranked {
            if {[dict get $placed $name] >= $count} continue
            set deficit [expr {($j + 1) * double($count) / $pairs - [dict get $placed $name]}]
            if {$deficit > $most + 1e-9} {
                set most $deficit
                set choice $name
            }
        }
        dict incr placed $choice
        set partner [expr {$slots - 1 - $s}]
        lset grid [expr {$s / $columns}] [expr {$s % $columns}] $choice
        lset grid [expr {$partner / $columns}] [expr {$partner % $columns}] $choice
        incr j
    }
    for {set r 0} {$r < $rows} {incr r} {
        if {[llength [lsearch -all -inline -not -exact [lindex $grid $r] F]] == 0} {
            prims::fail prims::bank "rows: $total units leave row $r without a device; give fewer rows"
        }
    }
    return $grid
}

# Each row has its source and drain buses above it, sources nearest unless
# -tracks orders them, and its gate buses below. Spines join the buses of
# a net that has more than one, and a diode's drain strap reaches its gate
# bus directly.
proc prims::bank_draw {cell p names} {
    dict with p {}
    set unit [prims::unit $cell $type $w $l $fingers]
    lassign [dict get $unit box] bx1 by1 bx2 by2
    set grid [prims::bank_layout $devices $rows]

    # layout rules of thumb (um), as in the pair
    set gap 0.42
    set bus 0.5
    set space 0.4
    set pitch [expr {$bx2 - $bx1 + $gap}]
    set slots [expr {[llength [lindex $grid 0]] + 2 * $dummies}]
    set rowwidth [expr {$slots * $pitch - $gap}]

    set rowbuses {}
    set ycur 0.0
    set origins {}
    foreach entries $grid {
        set sd {}
        set gates {}
        foreach key {s d} {
            foreach name $entries {
                if {$name eq "F"} continue
                set net [dict get $devices $name $key]
                if {$net ni $sd} { lappend sd $net }
            }
        }
        foreach name $entries {
            if {$name eq "F"} continue
            set net [dict get $devices $name g]
            if {$net ni $gates} { lappend gates $net }
        }
        set sd [prims::bank_tracks $sd $tracks]
        set gates [prims::bank_tracks $gates $tracks]
        set found {}
        set count [llength $gates]
        set i 0
        foreach net $gates {
            set y [expr {$ycur + ($count - 1 - $i) * ($bus + $space)}]
            lappend found $net [list $y [expr {$y + $bus}]]
            incr i
        }
        set y0 [expr {$ycur + $count * ($bus + $space) - $space + 0.5 - $by1}]
        set top [expr {$y0 + $by2 + 0.5}]
        set i 0
        foreach net $sd {
            set y [expr {$top + $i * ($bus + $space)}]
            lappend found $net [list $y [expr {$y + $bus}]]
            incr i
        }
        lappend rowbuses $found
        lappend origins $y0
        set ycur [expr {$top + [llength $sd] * ($bus + $space)}]
    }

    # nets with more than one bus get spines
    set tally [dict create]
    foreach found $rowbuses {
        foreach {net span} $found { dict incr tally $net }
    }
    set spinenets [lmap net [dict keys $tally] {expr {[dict get $tally $net] > 1 ? $net : [continue]}}]
    set margin [prims::spine_margin [expr {max(1, [llength $spinenets])}]]
    set left [expr {-$margin}]
    set right [expr {$rowwidth + $margin}]

    set buses {}
    set ties {}
    set row 0
    foreach entries $grid found $rowbuses y0 $origins {
        # gate pads go to the gate buses below the row and straps to the
        # source and drain buses above it, never past each other to a net's
        # bus on the far side (the spines join a net's buses)
        set gatecentres [dict create]
        set sdcentres [dict create]
        foreach {net span} $found {
            lassign $span ya yb
            lappend buses $net [list $left $ya $right $yb]
            if {$ya > $y0} {
                dict lappend sdcentres $net [expr {($ya + $yb) / 2.0}]
            } else {
                dict lappend gatecentres $net [expr {($ya + $yb) / 2.0}]
            }
        }
        set placed [lrepeat $dummies {D {}}]
        foreach name $entries {
            if {$name eq "F"} {
                lappend placed {D {}}
            } else {
                set terminals [dict get $devices $name]
                lappend placed [list $name [list s [dict get $terminals s] d [dict get $terminals d] g [dict get $terminals g]]]
            }
        }
        lappend placed {*}[lrepeat $dummies {D {}}]
        prims::row $unit $row $placed 0 $y0 $pitch $gatecentres {} $sdcentres
        set leftend [expr {$dummies + [prims::bank_run $entries]}]
        set rightend [expr {$dummies + [prims::bank_run [lreverse $entries]]}]
        lappend ties [list $y0 $leftend $rightend]
        incr row
    }

    foreach {net rect} $buses {
        prims::paint metal3 {*}$rect
    }
    if {[llength $spinenets]} {
        prims::spines $buses $spinenets 0 $rowwidth
    }
    prims::bank_enclose $p $names $unit $buses $ties $left $right $rowwidth $pitch
}

# Fillers at the start of a row's entries
proc prims::bank_run {entries} {
    set run 0
    foreach name $entries {
        if {$name ne "F"} break
        incr run
    }
    return $run
}

proc prims::bank_enclose {p names unit buses ties left right rowwidth pitch} {
    dict with p {}
    set outer [prims::ring_outer $buses $left $right 0.6]
    lassign $outer rx1 -> rx2

    if {$ring} {
        prims::bank_reach $unit $ties $outer
    }
    set ringnet [dict get $names ring]
    if {$ring && $ringnet in [dict keys [dict create {*}$buses]]} {
        prims::ring_join $buses $ringnet $rx1 $rx2
    }
    foreach tie $ties {
        lassign $tie y0 leftend rightend
        prims::dummy_ties $unit $y0 0 $rowwidth $pitch $leftend $rx1 $rx2 $rightend
    }
    prims::ring_and_well $type $outer $ring $shield $ringnet [dict get $names shield]
    prims::bus_pins $buses
}

# The ring's contacts are a bank's only taps, and the latch-up rules want
# every p-diffusion within 15 um of an n-tap contact (LU.3) and every
# n-diffusion within 15 um of a p-tap contact (LU.2, and LU.2.1 over deep
# n-well). The farthest point of a row lies nearest the middle of the
# ring, and 0.5 um is kept in hand for Magic's stepwise grow.
proc prims::bank_reach {unit ties outer} {
    lassign $outer rx1 ry1 rx2 ry2
    set cx1 [expr {$rx1 + 0.25}]
    set cy1 [expr {$ry1 + 0.25}]
    set cx2 [expr {$rx2 - 0.25}]
    set cy2 [expr {$ry2 - 0.25}]
    set xm [expr {($cx1 + $cx2) / 2.0}]
    set ym [expr {($cy1 + $cy2) / 2.0}]
    lassign [dict get $unit diffusion] dx1 dy1 dx2 dy2
    set row 0
    foreach tie $ties {
        set y0 [lindex $tie 0]
        set y [expr {min(max($ym, $y0 + $dy1), $y0 + $dy2)}]
        set x $xm
        set reach [expr {min($x - $cx1, $cx2 - $x, $y - $cy1, $cy2 - $y)}]
        if {$reach > 14.5} {
            prims::fail prims::bank [format "rows: row %d lies %.2f um from the ring's tap contacts, over the 14.5 um kept for the latch-up rules (15 um); give fewer rows or shorter fingers" $row $reach]
        }
        incr row
    }
}
