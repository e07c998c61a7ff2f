# prims::enclosure: deep n-well with its n-well ring, and a p-tap guard ring

# Deep n-well under a hole of isolated p-well (x1 y1 x2 y2), closed by an
# n-well ring with an n-tap ring in it.  The n-well hole must lie 1.03 um
# inside the deep n-well and the n-well must reach 0.4 um past its edge, so
# the ring is 1.55 um of n-well with the tap in the middle.  With deep 0
# only the n-well ring is drawn, as a guard ring.
proc prims::dnw_ring {x1 y1 x2 y2 net {deep 1}} {
    set dnw 1.1
    set outer 1.55
    if {$deep} {
        prims::paint dnwell [expr {$x1 - $dnw}] [expr {$y1 - $dnw}] [expr {$x2 + $dnw}] [expr {$y2 + $dnw}]
    }
    foreach side [prims::ring_sides [expr {$x1 - $outer}] [expr {$y1 - $outer}] \
                      [expr {$x2 + $outer}] [expr {$y2 + $outer}] $outer] {
        prims::paint nwell {*}$side
    }
    set tap [expr {($outer - 0.5) / 2.0 + 0.5}]
    prims::tapring n [expr {$x1 - $tap}] [expr {$y1 - $tap}] [expr {$x2 + $tap}] [expr {$y2 + $tap}] $net
    list [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
}

proc prims::enclosure_defaults {} {
    dict create region {} contents {} margin 0.6 guard 1 kit {} nets {}
}

# Returns the net names
proc prims::enclosure_check {p} {
    dict with p {}
    prims::check_kit prims::enclosure $kit
    prims::check_flag prims::enclosure guard $guard
    prims::check_number prims::enclosure margin $margin 0.6
    prims::check_nets prims::enclosure $nets {shield ring}
    set names [dict merge {shield VDD ring VSS} $nets]
    if {[dict get $names shield] eq [dict get $names ring]} {
        prims::fail prims::enclosure "nets: shield and ring are both [dict get $names ring]; the n-tap and p-tap rings need two nets"
    }
    if {[llength $region] == 0 && $contents eq ""} {
        prims::fail prims::enclosure "region or contents: one of them must be given"
    }
    if {[llength $region] && $contents ne ""} {
        prims::fail prims::enclosure "region or contents: give one of them, not both"
    }
    if {$contents ne ""} {
        prims::enclosure_contents $contents $margin
    } else {
        prims::enclosure_region $region
    }
    return $names
}

proc prims::enclosure_region {region} {
    if {[llength $region] != 4} {
        prims::fail prims::enclosure "region: '$region' is not x1 y1 x2 y2"
    }
    foreach value $region {
        if {![string is double -strict $value]} {
            prims::fail prims::enclosure "region: '$value' is not a number"
        }
        if {abs($value / $prims::grid - round($value / $prims::grid)) > 1e-6} {
            prims::fail prims::enclosure "region: $value um is off the $prims::grid um grid"
        }
    }
    lassign $region x1 y1 x2 y2
    if {$x2 - $x1 < 1.0 || $y2 - $y1 < 1.0} {
        prims::fail prims::enclosure "region: [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um is under 1 x 1 um"
    }
}

# The n-well ring must keep nwell.2a (1.27 um) from any n-well of the
# contents, so the margin grows by what the contents' n-well lacks of it
# inside their box.
proc prims::enclosure_contents {contents margin} {
    if {$contents ni [cellname list allcells]} {
        prims::fail prims::enclosure "contents: cell $contents does not exist"
    }
    set edit [cellname list self]
    set box [prims::cell_box $contents]
    set wells [prims::shapes $contents nwell $edit]
    load $edit -silent
    set needed 0.6
    foreach well $wells {
        foreach inset [prims::insets $well $box] {
            set needed [expr {max($needed, $prims::nwell_space - $inset)}]
        }
    }
    set needed [expr {ceil($needed / $prims::grid - 1e-6) * $prims::grid}]
    if {$margin < $needed - 1e-9} {
        prims::fail prims::enclosure "margin: $margin um puts the n-well ring under the $prims::nwell_space um of nwell.2a from the n-well of $contents, which needs a margin of [format %.3f $needed] um"
    }
}

# Distances of a box's sides inside an outer box: left, bottom, right, top
proc prims::insets {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer ox1 oy1 ox2 oy2
    list [expr {$x1 - $ox1}] [expr {$y1 - $oy1}] [expr {$ox2 - $x2}] [expr {$oy2 - $y2}]
}

proc prims::enclosure {cell args} {
    prims::generate enclosure $cell $args
}

# Contents keep their own coordinates, and the region is their box
proc prims::enclosure_draw {cell p names} {
    dict with p {}
    if {$contents ne ""} {
        lassign [prims::cell_box $contents] cx1 cy1
        load $cell -silent
        prims::area $cx1 $cy1 $cx1 $cy1
        getcell $contents
        identify contents
        set region [prims::cell_box $cell]
    }
    lassign $region x1 y1 x2 y2
    set outside [prims::dnw_ring [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                     [expr {$x2 + $margin}] [expr {$y2 + $margin}] [dict get $names shield]]
    if {$guard} {
        lassign $outside ox1 oy1 ox2 oy2
        set gap 0.6
        prims::tapring p [expr {$ox1 - $gap - 0.5}] [expr {$oy1 - $gap - 0.5}] \
            [expr {$ox2 + $gap + 0.5}] [expr {$oy2 + $gap + 0.5}] [dict get $names ring]
    }
}
