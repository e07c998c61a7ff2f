# prims::info: what a parent needs to know to place a drawn cell

# Inside namespace prims this command hides Tcl's own info, so code in the
# namespace writes ::info.
proc prims::info {cell args} {
    set procname prims::info
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        prims::fail $procname "cell: give the cell's name first, before the options (got '$cell')"
    }
    set p [prims::options $procname {rings {}} $args]
    if {$cell ni [cellname list allcells]} {
        prims::fail $procname "cell: $cell does not exist in Magic (draw or load it first)"
    }
    set rings [prims::info_rings $cell $p [dict exists $args -rings]]

    select clear
    set before [cellname list allcells]
    set edit [cellname list self]
    if {[catch {prims::info_read $cell $edit} facts options]} {
        prims::restore $before $edit
        return -options $options $facts
    }
    prims::restore $before $edit
    dict set facts rings $rings
    return $facts
}

# The ring nets recorded on the cell by the procedure that drew it
proc prims::info_rings {cell p given} {
    if {$given} {
        set rings [dict get $p rings]
        if {![string is list $rings]} {
            prims::fail prims::info "rings: '$rings' must be a list of net names"
        }
        return $rings
    }
    # Magic lists a cell's properties as name and value pairs
    set record [lsearch -inline -index 0 -exact [cellname property $cell] prims_rings]
    if {[llength $record] < 2 || [lindex $record 1] eq ""} {
        prims::fail prims::info "rings: $cell has no prims_rings record (not drawn by a prims procedure?); give -rings {NETS}"
    }
    lindex $record 1
}

proc prims::info_read {cell edit} {
    set text [prims::flat_text $cell $edit]
    set dnwell [lmap box [prims::layer_boxes $text dnwell] { prims::info_um $box 1 }]
    set nwell [lmap box [prims::layer_boxes $text nwell] { prims::info_um $box 1 }]
    dict create \
        bbox [prims::info_bbox $cell $text] \
        dnwell $dnwell \
        nwell $nwell \
        keepout [prims::info_keepout $dnwell $nwell] \
        pins [prims::info_pins $text]
}

# Where a neighbour's wells must stay out unless they merge with ours.
# A neighbour's deep n-well keeps dnwell.3 (6.3 um) from our deep n-well
# and nwell.7 (4.5 um) from our n-well. A neighbour's n-well keeps
# nwell.2a (1.27 um) from our n-well and nwell.7 from our deep n-well.
# KLayout's deck calls the first dnwell.2 and has no nwell.7, so Magic's
# rules are the tighter set.
proc prims::info_keepout {dnwell nwell} {
    variable dnwell_space
    variable nwell_space
    variable dnwell_nwell_space
    set deep [concat [prims::info_grow $dnwell $dnwell_space] [prims::info_grow $nwell $dnwell_nwell_space]]
    set shallow [concat [prims::info_grow $nwell $nwell_space] [prims::info_grow $dnwell $dnwell_nwell_space]]
    dict create dnwell [prims::info_outermost $deep] nwell [prims::info_outermost $shallow]
}

proc prims::info_grow {boxes distance} {
    lmap box $boxes {
        lassign $box x1 y1 x2 y2
        lmap value [list [expr {$x1 - $distance}] [expr {$y1 - $distance}] \
                        [expr {$x2 + $distance}] [expr {$y2 + $distance}]] {
            expr {round($value * 1000) / 1000.0}
        }
    }
}

# Boxes that no other box of the list contains
proc prims::info_outermost {boxes} {
    set kept {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set inside 0
        foreach other [concat $kept $boxes] {
            lassign $other ox1 oy1 ox2 oy2
            if {$other ne $box && $ox1 <= $x1 && $oy1 <= $y1 && $ox2 >= $x2 && $oy2 >= $y2} {
                set inside 1
                break
            }
        }
        if {!$inside && $box ni $kept} {
            lappend kept $box
        }
    }
    return $kept
}

proc prims::info_um {values scale} {
    lmap value $values { expr {round($value * $scale * 1000) / 1000.0} }
}

# Bounding box of every painted rectangle
proc prims::info_bbox {cell text} {
    set scale [prims::mag_scale $text]
    set section ""
    set bbox {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section in {checkpaint labels properties end}} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$bbox eq ""} {
                set bbox [list $x1 $y1 $x2 $y2]
            } else {
                lassign $bbox bx1 by1 bx2 by2
                set bbox [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                              [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
            }
        }
    }
    if {$bbox eq ""} {
        prims::fail prims::info "cell: $cell holds no paint"
    }
    prims::info_um $bbox $scale
}

# Port labels, each a dict of net, layer and rect. A label is a port when a
# port line follows it.
proc prims::info_pins {text} {
    set scale [prims::mag_scale $text]
    set pins {}
    set label {}
    foreach line [split $text \n] {
        if {[regexp {^port \d+} $line] && $label ne ""} {
            lappend pins $label
            set label {}
            continue
        }
        set label {}
        set words [regexp -inline -all {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {rlabel flabel}} {
            continue
        }
        set words [lrange $words 1 end]
        set layer [lindex $words 0]
        set words [lrange $words [expr {[lindex $words 1] eq "s" ? 2 : 1}] end]
        set rect [prims::info_um [lrange $words 0 3] $scale]
        set net [join [lrange $words [expr {$kind eq "rlabel" ? 5 : 10}] end]]
        set label [dict create net $net layer $layer rect $rect]
    }
    return $pins
}
