# composite: four signed-off cells in one parent, placed from prims::info
lappend auto_path [file join [pwd] prims]

# One part drawn from its cell's sizes file with the parent's net names
proc composite_part {cell sizes nets} {
    source [file join cells $sizes.tcl]
    set options $parameters
    set renamed [expr {[dict exists $options -nets] ? [dict get $options -nets] : {}}]
    dict set options -nets [dict merge $renamed $nets]
    $procedure $cell {*}$options
    return $cell
}

proc composite_shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Least x of part b, right of part a at ax ay, at which neither part's
# wells enter the other's keep-out of the same kind
proc composite_clear_x {a ax ay b by} {
    set least {}
    foreach kind {dnwell nwell} {
        lappend least {*}[composite_ends [dict get $a keepout $kind] $ax $ay [dict get $b $kind] $by]
        lappend least {*}[composite_ends [dict get $a $kind] $ax $ay [dict get $b keepout $kind] $by]
    }
    if {![llength $least]} {
        error "composite: no keep-out of [dict get $a cell] faces [dict get $b cell]"
    }
    tcl::mathfunc::max {*}$least
}

# For every left box that shares some height with a right box, the x that
# puts the right box's left edge on the left box's right edge
proc composite_ends {left lx ly right ry} {
    set ends {}
    foreach box $left {
        lassign [composite_shift $box $lx $ly] -> y1 x2 y2
        foreach other $right {
            lassign [composite_shift $other 0 $ry] ox1 oy1 -> oy2
            if {$y1 < $oy2 && $oy1 < $y2} {
                lappend ends [expr {$x2 - $ox1}]
            }
        }
    }
    return $ends
}

# Origins of the parts, in the order given, with every deep n-well's
# lower edge on y 0
proc composite_place {facts parts clearance} {
    set placed {}
    set previous ""
    foreach {name part} $parts {
        set info [dict get $facts $name]
        set deep [lindex [dict get $info dnwell] 0]
        if {[llength $deep] != 4} {
            error "composite: $name has no deep n-well to place it by"
        }
        set y [expr {-[lindex $deep 1]}]
        if {$previous eq ""} {
            set x 0
        } else {
            lassign [dict get $placed $previous] px py
            set before [dict get $facts $previous]
            if {[dict get $parts $previous well] eq [dict get $part well]} {
                set edge [lindex [lindex [dict get $before dnwell] 0] 2]
                set x [expr {$px + $edge + [dict get $part seam] - [lindex $deep 0]}]
            } else {
                set x [expr {[composite_clear_x $before $px $py $info $y] + $clearance}]
            }
        }
        dict set placed $name [list [prims::snap $x] [prims::snap $y]]
        set previous $name
    }
    return $placed
}

proc composite_instance {parent part name x y} {
    load $parent -silent
    box values 0 0 0 0
    getcell $part child 0 0 parent ${x}um ${y}um
    identify x$name
}

# Every pin of a part labelled again in the parent, over the part's own
proc composite_pins {info x y} {
    foreach pin [dict get $info pins] {
        prims::pin [dict get $pin net] [dict get $pin layer] {*}[composite_shift [dict get $pin rect] $x $y]
    }
}

# Deep n-well over the seam between two parts on one well, and a met1
# bridge between their n-tap rings. Every shielded cell keeps its n-tap
# ring in the outer 1.1 um of its deep n-well, so the bridge reaches 0.3 um
# past each deep n-well edge and stops 1.1 um short of the corners.
proc composite_seam {left lx ly right rx ry} {
    lassign [composite_shift [lindex [dict get $left dnwell] 0] $lx $ly] -> ly1 x1 ly2
    lassign [composite_shift [lindex [dict get $right dnwell] 0] $rx $ry] x2 ry1 -> ry2
    set y1 [expr {max($ly1, $ry1)}]
    set y2 [expr {min($ly2, $ry2)}]
    if {$x2 > $x1} {
        prims::paint dnwell $x1 $y1 $x2 $y2
    }
    prims::paint metal1 [expr {$x1 - 0.3}] [expr {$y1 + 1.1}] [expr {$x2 + 0.3}] [expr {$y2 - 1.1}]
}

# A met3 strap from the from part's met3 pin of the net to a via stack on
# the left side of the to part's p-tap ring, at the pin's height
proc composite_strap {parent strap facts placed} {
    dict with strap {}
    set pins [lmap pin [dict get $facts $from pins] {
        expr {[dict get $pin net] eq $net && [dict get $pin layer] eq "metal3" ? $pin : [continue]}
    }]
    if {![llength $pins]} {
        error "composite: $from has no met3 pin $net"
    }
    lassign [dict get $placed $from] fx fy
    lassign [composite_shift [dict get [lindex $pins 0] rect] $fx $fy] px1 py1 px2 py2
    lassign [dict get $placed $to] tx ty
    set cell [dict get $facts $to cell]
    set ring [composite_shift [lindex [prims::shapes $cell psubdiff $cell] 0] $tx $ty]
    load $parent -silent
    set xc [expr {[lindex $ring 0] + 0.25}]
    set yc [expr {($py1 + $py2) / 2.0}]
    prims::paint metal3 $px1 $py1 [expr {$xc + 0.25}] $py2
    prims::bus_stack $xc $yc
}

proc composite_draw {parent parts clearance strap} {
    set facts {}
    foreach {name part} $parts {
        set cell [composite_part ${parent}_$name [dict get $part sizes] [dict get $part nets]]
        set info [prims::info $cell]
        dict set info cell $cell
        dict set facts $name $info
    }
    set placed [composite_place $facts $parts $clearance]
    composite_row $parent $facts $placed $parts
    composite_strap $parent $strap $facts $placed
    return $placed
}

# Places the parts with their pins, fills the seams between neighbours on
# one well, and calls join with each such pair's facts and origins
proc composite_row {parent facts placed parts {join {}}} {
    load $parent -silent
    set previous ""
    set rings {}
    foreach {name part} $parts {
        lassign [dict get $placed $name] x y
        set info [dict get $facts $name]
        composite_instance $parent [dict get $info cell] $name $x $y
        composite_pins $info $x $y
        if {$previous ne "" && [dict get $parts $previous well] eq [dict get $part well]} {
            set left [dict get $facts $previous]
            lassign [dict get $placed $previous] lx ly
            composite_seam $left $lx $ly $info $x $y
            if {[llength $join]} {
                {*}$join $left $lx $ly $info $x $y
            }
        }
        lappend rings {*}[dict get $info rings]
        set previous $name
    }
    property prims_rings [lsort -unique $rings]
}

# tests/cases/placement.tcl sources this file for its procedures alone
if {[info exists composite_procedures_only]} {
    return
}

if {[catch {
    package require prims
    source cells/composite.tcl
    set placed [composite_draw composite $parts $clearance $vss_strap]
    puts "composite placed: $placed"
    load composite -silent
    select top cell
    expand
    file mkdir build/gds
    gds write build/gds/composite.gds
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
