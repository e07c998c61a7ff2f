# Generates test layouts for the ring check (sourced by make_ring_layouts.tcl under Magic)

namespace eval ring_layouts {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # Device at the origin, p-tap ring, n-tap ring in the n-well ring, deep n-well (um)
    variable pRing {-1.0 -1.0 2.08 2.88}
    variable nRing {-2.3 -2.3 3.38 4.18}
    variable dnwell {-2.4 -2.4 3.48 4.28}
    variable width 0.34
}

lappend auto_path [file join $ring_layouts::root prims]
package require prims

proc ring_layouts::paint_box {layers x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layers
}

proc ring_layouts::erase_box {layers x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layers
}

proc ring_layouts::side_boxes {outer width} {
    lassign $outer x1 y1 x2 y2
    dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        top [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        right [list [expr {$x2 - $width}] $y1 $x2 $y2]
}

# Contact stripes down the middle of each side. They stop short of the
# corners because a cut in a corner has only 0.085 um of tap on every side
# (licon.7 wants 0.12 um in one direction).
proc ring_layouts::stripe_boxes {outer} {
    lassign $outer x1 y1 x2 y2
    dict create \
        bottom [list [expr {$x1 + 0.12}] [expr {$y1 + 0.085}] [expr {$x2 - 0.12}] [expr {$y1 + 0.255}]] \
        top [list [expr {$x1 + 0.12}] [expr {$y2 - 0.255}] [expr {$x2 - 0.12}] [expr {$y2 - 0.085}]] \
        left [list [expr {$x1 + 0.085}] [expr {$y1 + 0.51}] [expr {$x1 + 0.255}] [expr {$y2 - 0.51}]] \
        right [list [expr {$x2 - 0.255}] [expr {$y1 + 0.51}] [expr {$x2 - 0.085}] [expr {$y2 - 0.51}]]
}

# Tap ring with contacts, locali, mcon and metal1; skip lists the sides
# that get no tap contacts
proc ring_layouts::tap_ring {tap contact outer {skip {}}} {
    variable width
    dict for {side rect} [side_boxes $outer $width] {
        paint_box $tap {*}$rect
        paint_box locali {*}$rect
        paint_box metal1 {*}$rect
    }
    dict for {side rect} [stripe_boxes $outer] {
        if {$side ni $skip} {
            paint_box $contact {*}$rect
        }
        paint_box viali {*}$rect
    }
}

proc ring_layouts::nfet {name x y guard} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w 1 l 0.5 nf 1 m 1 guard $guard full_metal 1
}

# Wells go down before the taps: painting nwell over psubdiff turns it into nsubdiff
proc ring_layouts::wells {withDnwell} {
    variable dnwell
    lassign $dnwell x1 y1 x2 y2
    paint_box nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    erase_box nwell [expr {$x1 + 1.03}] [expr {$y1 + 1.03}] [expr {$x2 - 1.03}] [expr {$y2 - 1.03}]
    if {$withDnwell} {
        paint_box dnwell {*}$dnwell
    }
}

proc ring_layouts::label_at {text x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text c metal1
}

# The passing layout and its variants
proc ring_layouts::pair {variant} {
    variable pRing
    variable nRing

    nfet XM1 0 0 0
    set diagonal [expr {$variant in {diagonal_far diagonal_near}}]
    if {!$diagonal} {
        wells [expr {$variant ne "nodnw"}]
    }
    set skip {}
    if {$variant eq "nocont"} {
        set skip left
    }
    switch -- $variant {
        swapped {
            tap_ring nsubdiff nsc $pRing
        }
        diagonal_far - diagonal_near {
            tap_ring psubdiff psc $pRing
            corner_contact $pRing [expr {$variant eq "diagonal_far" ? 0.745 : 0.705}]
        }
        default {
            tap_ring psubdiff psc $pRing $skip
        }
    }
    if {$diagonal} {
        label_at VSS 0.5 -0.99
        return
    }
    tap_ring nsubdiff nsc $nRing

    switch -- $variant {
        ntap {
            erase_box psubdiff,psc -1.0 0.3 -0.66 1.5
            paint_box nsubdiff -1.0 0.3 -0.66 1.5
            paint_box nsc -0.915 0.4 -0.745 1.4
        }
        ptap {
            erase_box nsubdiff,nsc -2.3 0.3 -1.96 1.5
            paint_box psubdiff -2.3 0.3 -1.96 1.5
            paint_box psc -2.215 0.4 -2.045 1.4
        }
        gap {
            erase_box psubdiff,psc,locali,viali,metal1 -1.0 0.6 -0.66 1.2
        }
        m1gap {
            erase_box viali,metal1 1.74 0.6 2.08 1.2
            paint_box locali 1.74 0.6 2.08 1.2
        }
        ligap {
            erase_box psc,locali,viali 0.3 2.54 0.9 2.88
            paint_box psubdiff 0.3 2.54 0.9 2.88
            paint_box metal1 0.3 2.54 0.9 2.88
        }
    }

    switch -- $variant {
        untied {
            paint_box metal1 0.2 -0.5 0.8 -0.2
            label_at VSS 0.5 -0.35
        }
        nolabel {
        }
        default {
            label_at VSS 0.5 -0.99
        }
    }
    label_at VDD 0.5 -2.29
}

# One cut-sized contact in the lower left corner, the bottom and left
# stripes pulled back past it, and a tap pad whose far corner lies d um
# from the contact's corner in both x and y. The layout has no wells, so
# that the pad stays clear of the n-well ring.
proc ring_layouts::corner_contact {outer d} {
    lassign $outer x1 y1 x2 y2
    erase_box psc [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    paint_box psc [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x1 + 0.255}] [expr {$y1 + 0.255}]
    paint_box psubdiff [expr {$x1 + 0.085 - $d}] [expr {$y1 + 0.085 - $d}] [expr {$x1 + 0.34}] [expr {$y1 + 0.34}]
}

# Two devices, each in the generator's own guard ring, strapped to VSS on metal1
proc ring_layouts::device_rings {} {
    nfet XM1 0 0 1
    nfet XM2 3 0 1
    paint_box viali 0.5 -0.085 0.67 0.085
    paint_box viali 3.5 -0.085 3.67 0.085
    paint_box metal1 0.44 -0.15 3.73 0.15
    label_at VSS 2.5 0
}

# A 5 um x 5 um cap_mim_m3_1 from the kit's generator, its metal3 at 0 to
# 6.86 um x 0 to 5.4 um and its plate at 0.2 to 5.2 um, in a p-tap ring,
# over a met2 plate tied by via1 to the ring's left side unless plate is 0
proc ring_layouts::mim {plate} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w 5 l 5 nx 1 ny 1
    tap_ring psubdiff psc {-1.5 -1.5 8.4 6.9}
    if {$plate} {
        paint_box metal2 -1.5 -0.2 7.2 5.6
        paint_box via1 -1.46 2.5 -1.2 2.76
    }
    label_at VSS 3.0 -1.33
}

# The signed-off nfet pair, drawn by the primitive from its sizes file;
# later options override the file's
proc ring_layouts::pair_n {cell args} {
    source [file join $::ring_layouts::root cells pair_n.tcl]
    prims::pair $cell {*}$parameters {*}$args
}

# A signed-off cell drawn by its primitive from its sizes file; later
# options override the file's
proc ring_layouts::from_sizes {sizes cell args} {
    source [file join $::ring_layouts::root cells $sizes.tcl]
    $procedure $cell {*}$parameters {*}$args
}

# A small pfet pair with its body on S, whose own deep n-well is its shield
proc ring_layouts::pair_ps {cell args} {
    prims::pair $cell -type p -w 1 -l 0.5 -units 2 -fingers 1 -order abba -dummies 1 -nets {ring S} {*}$args
}

# pair_n with its VSS pin moved onto the VDD ring, or with no p-tap ring at
# all and the VSS pin on the VDD ring
proc ring_layouts::pair_n_vss_on_vdd {cell variant} {
    if {$variant eq "moved"} {
        pair_n $cell
        findlabel VSS
        erase labels
    } else {
        pair_n $cell -ring 0
    }
    findlabel VDD
    label VSS c metal1
}

# Three instances of one good primitive at other orientations, pins only in
# the subcell; child names the primitive's cell, drawn beforehand
proc ring_layouts::hierarchy {child {odd ""}} {
    set placements {XA 0 0 90h XB 40 0 180 XC 0 40 v}
    foreach {name x y orientation} $placements {
        set use $child
        if {$name eq "XB" && $odd ne ""} {
            set use $odd
        }
        box ${x}um ${y}um ${x}um ${y}um
        getcell $use $orientation
        identify $name
    }
}
