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

proc prims::enclosure {cell args} {
    set p [prims::options prims::enclosure {
        region {} contents {} margin 0.6 guard 1 kit {} nets {}
    } $args]
    dict with p {}
    prims::check_kit prims::enclosure $kit
    prims::check_flag prims::enclosure guard $guard
    prims::check_number prims::enclosure margin $margin 0.6
    set names [dict merge {shield VDD ring VSS} $nets]
    if {[llength $region] == 0 && $contents eq ""} {
        prims::fail prims::enclosure "region or contents: one of them must be given"
    }

    load $cell -silent
    if {$contents ne ""} {
        if {$contents ni [cellname list allcells]} {
            prims::fail prims::enclosure "contents: cell $contents does not exist"
        }
        magic::box 0 0 0 0
        getcell $contents
        identify contents
        select top cell
        set region [lmap v [magic::box values] {expr {$v * 0.005}}]
    }
    if {[llength $region] != 4} {
        prims::fail prims::enclosure "region: '$region' is not x1 y1 x2 y2"
    }
    foreach value $region {
        if {![string is double -strict $value]} {
            prims::fail prims::enclosure "region: '$value' is not a number"
        }
    }
    lassign $region x1 y1 x2 y2
    if {$x2 - $x1 < 1.0 || $y2 - $y1 < 1.0} {
        prims::fail prims::enclosure "region: [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um is under 1 x 1 um"
    }

    set outside [prims::dnw_ring [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                     [expr {$x2 + $margin}] [expr {$y2 + $margin}] [dict get $names shield]]
    if {$guard} {
        lassign $outside ox1 oy1 ox2 oy2
        set gap 0.6
        set outside [list [expr {$ox1 - $gap - 0.5}] [expr {$oy1 - $gap - 0.5}] \
                         [expr {$ox2 + $gap + 0.5}] [expr {$oy2 + $gap + 0.5}]]
        prims::tapring p {*}$outside [dict get $names ring]
    }
    return $outside
}
