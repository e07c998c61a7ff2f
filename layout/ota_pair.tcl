# ota_pair: the OTA's input pair, two pfet pairs side by side on one deep n-well at ST
lappend auto_path [file join [pwd] prims]
set composite_procedures_only 1
source [file join layout composite.tcl]

# The two outer via2 on a part's bus of a gate net are its spines'. Returns
# the x of each spine, left then right, with the y of every via2 on it, in
# the part's own um.
proc ota_pair_spines {cell info net} {
    set rect {}
    foreach pin [dict get $info pins] {
        if {[dict get $pin net] eq $net && [dict get $pin layer] eq "metal3"} {
            set rect [dict get $pin rect]
            break
        }
    }
    if {$rect eq ""} {
        error "ota_pair: $cell has no met3 pin $net"
    }
    lassign $rect -> py1 -> py2
    set vias [lmap box [prims::shapes $cell via2 $cell] {
        lassign $box x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }]
    set onbus [lsort -real -index 0 [lmap via $vias {
        expr {[lindex $via 1] > $py1 && [lindex $via 1] < $py2 ? $via : [continue]}
    }]]
    set spines {}
    foreach end {0 end} {
        set x [lindex $onbus $end 0]
        set ys [lmap via $vias {expr {abs([lindex $via 0] - $x) < 0.001 ? [lindex $via 1] : [continue]}}]
        lappend spines [list $x [lsort -real $ys]]
    }
    return $spines
}

# Every bus of a gate net carried on met3 across the seam, from the right
# spine of the left part to the left spine of the right part. The two parts
# are one cell drawn twice, so their buses are level.
proc ota_pair_gate {net left lx ly right rx ry} {
    lassign [lindex [dict get $left spines $net] end] xl ysl
    lassign [lindex [dict get $right spines $net] 0] xr ysr
    if {[llength $ysl] != [llength $ysr]} {
        error "ota_pair: the parts have different numbers of $net buses"
    }
    foreach yl $ysl yr $ysr {
        set y [expr {$yl + $ly}]
        if {abs($y - ($yr + $ry)) > 0.001} {
            error "ota_pair: $net buses of the parts are not level ($y and [expr {$yr + $ry}])"
        }
        prims::paint metal3 [expr {$xl + $lx + 0.14}] [expr {$y - 0.25}] [expr {$xr + $rx - 0.14}] [expr {$y + 0.25}]
    }
}

proc ota_pair_draw {parent sizes parts gates} {
    set facts {}
    foreach {name part} $parts {
        set cell [composite_part ${parent}_$name $sizes [dict get $part nets]]
        set info [prims::info $cell]
        dict set info cell $cell
        foreach net $gates {
            dict set info spines $net [ota_pair_spines $cell $info $net]
        }
        dict set facts $name $info
    }
    set placed [composite_place $facts $parts 0]
    composite_row $parent $facts $placed $parts [list ota_pair_gates $gates]
    return $placed
}

proc ota_pair_gates {gates left lx ly right rx ry} {
    foreach net $gates {
        ota_pair_gate $net $left $lx $ly $right $rx $ry
    }
}

# layout/ota_amp.tcl sources this file for its procedures alone
if {[info exists ota_pair_procedures_only]} {
    return
}

if {[catch {
    package require prims
    source cells/ota_pair.tcl
    set placed [ota_pair_draw ota_pair ota_pair $parts {INP INN}]
    puts "ota_pair placed: $placed"
    set info [prims::info ota_pair]
    foreach key {bbox dnwell keepout} {
        puts "ota_pair $key: [dict get $info $key]"
    }
    load ota_pair -silent
    select top cell
    expand
    file mkdir build/gds
    gds write build/gds/ota_pair.gds
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
