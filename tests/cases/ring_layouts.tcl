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

# Parents that label their instances' pins again, as a block layout must

# Magic's orientations as x' = a x + b y, y' = d x + e y
namespace eval ring_layouts {
    variable orientations {
        0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
        h {-1 0 0 1} v {1 0 0 -1} 90h {0 -1 -1 0} 90v {0 1 1 0}
    }
}

proc ring_layouts::turn {matrix offset rect} {
    lassign $matrix a b d e
    lassign $offset ox oy
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $ox}]
        lappend ys [expr {$d * $x + $e * $y + $oy}]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# Places child in the edit cell with its box's lower left at x y, and labels
# the pins of pinsFrom (the child itself, or a good cell of the same
# drawing) again over it
proc ring_layouts::place_with_pins {parent child name x y orientation {pinsFrom ""}} {
    if {$pinsFrom eq ""} {
        set pinsFrom $child
    }
    set matrix [dict get $::ring_layouts::orientations $orientation]
    set info [prims::info $pinsFrom -rings {}]
    set turned [turn $matrix {0 0} [dict get $info bbox]]
    set offset [list [expr {$x - [lindex $turned 0]}] [expr {$y - [lindex $turned 1]}]]
    load $parent -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child $orientation
    identify $name
    foreach pin [dict get $info pins] {
        prims::area {*}[turn $matrix $offset [dict get $pin rect]]
        label [dict get $pin net] c [dict get $pin layer]
        port make
    }
}

# pair_n in a wrapper; noring draws the pair without its ring but labels the
# good pair's pins
proc ring_layouts::wrapper {cell variant} {
    pair_n ${cell}_good
    set child ${cell}_good
    if {$variant eq "noring"} {
        pair_n ${cell}_noring -ring 0
        set child ${cell}_noring
    }
    place_with_pins $cell $child XP 0 0 0 ${cell}_good
}

# mirror_n on VPW, its ring also its source, inside an enclosure that has
# no guard ring; the top cell labels the mirror's pins
proc ring_layouts::enclosed_mirror {cell variant} {
    set options {-shield 0 -nets {s VPW ring VPW}}
    from_sizes mirror_n ${cell}_good {*}$options
    set child ${cell}_good
    if {$variant eq "noring"} {
        from_sizes mirror_n ${cell}_noring {*}$options -ring 0
        set child ${cell}_noring
    }
    prims::enclosure $cell -contents $child -guard 0
    set info [prims::info ${cell}_good -rings {}]
    load $cell -silent
    foreach pin [dict get $info pins] {
        prims::pin [dict get $pin net] [dict get $pin layer] {*}[dict get $pin rect]
    }
}

# The n-tap ring of switch_midrail's pfet island: of the touching groups of
# n-tap, the one with the smallest box. prims::shapes merges by boxes, which
# would take the island into the outer ring.
proc ring_layouts::island_ring {cell} {
    set text [prims::flat_text $cell $cell]
    set scale [prims::mag_scale $text]
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            set inside [expr {$section in {nsubdiff nsubdiffcont}}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lappend rects [lmap v [list $a $b $c $d] {expr {$v * $scale}}]
        }
    }
    set groups [lmap rect $rects {list $rect}]
    set joined 1
    while {$joined} {
        set joined 0
        for {set i 0} {$i < [llength $groups] && !$joined} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $groups] && !$joined} {incr j} {
                if {[groups_touch [lindex $groups $i] [lindex $groups $j]]} {
                    lset groups $i [concat [lindex $groups $i] [lindex $groups $j]]
                    set groups [lreplace $groups $j $j]
                    set joined 1
                }
            }
        }
    }
    set boxes [lmap group $groups {prims::merge_touching $group}]
    set areas [lmap box $boxes {lassign [lindex $box 0] x1 y1 x2 y2; expr {($x2 - $x1) * ($y2 - $y1)}}]
    lindex $boxes [lsearch -exact $areas [tcl::mathfunc::min {*}$areas]] 0
}

proc ring_layouts::groups_touch {first second} {
    foreach a $first {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $second {
            lassign $b bx1 by1 bx2 by2
            if {$ax1 <= $bx2 + 1e-9 && $bx1 <= $ax2 + 1e-9 && $ay1 <= $by2 + 1e-9 && $by1 <= $ay2 + 1e-9} {
                return 1
            }
        }
    }
    return 0
}

# switch_midrail with a gap in its island ring's left side, or with the
# island ring's met1 and pin taken off
proc ring_layouts::island {cell variant} {
    from_sizes switch_midrail $cell
    lassign [island_ring $cell] x1 y1 x2 y2
    load $cell -silent
    if {$variant eq "gap"} {
        set middle [expr {($y1 + $y2) / 2.0}]
        erase_box nsubdiff,nsc,locali,viali,metal1 [expr {$x1 - 0.05}] [expr {$middle - 0.4}] \
            [expr {$x1 + 0.55}] [expr {$middle + 0.4}]
        return
    }
    foreach side [prims::ring_sides $x1 $y1 $x2 $y2 0.5] {
        erase_box metal1,labels {*}$side
    }
}

# switch_midrail, mirror_n and pair_ps turned and mirrored in one parent,
# far apart, each with its pins labelled again
proc ring_layouts::turned {cell} {
    from_sizes switch_midrail turned_switch
    from_sizes mirror_n turned_mirror
    from_sizes pair_ps turned_pair
    place_with_pins $cell turned_switch XS 0 0 90h
    place_with_pins $cell turned_mirror XM 60 0 180
    place_with_pins $cell turned_pair XP 0 120 v
}
