# prims::resistor: interleaved strings of xhigh_po segments in one p-tap ring

namespace eval prims {
    # Widths of the kit's xhigh_po devices, each a device of its own
    variable xhigh_widths {0.35 0.69 1.41 2.85 5.73}
}

proc prims::resistor_defaults {} {
    dict create w 0.35 l 10 segments 8 strings {p n} order abba dummies 1 \
        ring 1 kit {} nets {}
}

# Returns the net names: ring, and NAME.start, NAME.end and NAME.node (the
# prefix of the inner nodes) for every string
proc prims::resistor_check {p} {
    dict with p {}
    prims::check_kit prims::resistor $kit
    if {![string is double -strict $w] || [lsearch -real $prims::xhigh_widths $w] < 0} {
        prims::fail prims::resistor "w: '$w' must be one of the xhigh_po widths [join $prims::xhigh_widths {, }] um"
    }
    # The generator takes L from 0.5 um, but it draws the body 0.16 um
    # shorter than L, and Magic's P+ poly.1a wants it 0.35 um long
    prims::check_size prims::resistor l $l 0.51
    prims::check_count prims::resistor segments $segments 1
    prims::check_count prims::resistor dummies $dummies 0
    prims::check_flag prims::resistor ring $ring
    if {[catch {llength $strings}] || [llength $strings] == 0} {
        prims::fail prims::resistor "strings: give at least one string name, such as {p n}"
    }
    foreach name $strings {
        if {![regexp {^[a-z][a-z0-9]*$} $name] || [llength [lsearch -all -exact $strings $name]] > 1} {
            prims::fail prims::resistor "strings: '$name' must be a new lower-case name"
        }
    }
    if {$order ni {abab abba}} {
        prims::fail prims::resistor "order: '$order' must be abab or abba"
    }
    if {$order eq "abba" && [llength $strings] > 1 && $segments % 2} {
        prims::fail prims::resistor "segments: $segments must be even for a common centroid (order abba)"
    }

    set names [dict create ring VSS]
    foreach name $strings {
        set upper [string toupper $name]
        dict set names $name.start OUT$upper
        dict set names $name.end VS
        dict set names $name.node R$upper
    }
    prims::check_nets prims::resistor $nets [dict keys $names]
    set names [dict merge $names $nets]
    dict for {key net} $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            prims::fail prims::resistor "nets: $key '$net' must be letters, digits and underscores"
        }
    }

    # ends may be shared between strings, inner nodes never
    set ends [list [dict get $names ring]]
    foreach name $strings {
        if {[dict get $names $name.start] eq [dict get $names $name.end]} {
            prims::fail prims::resistor "nets: $name.start and $name.end are both [dict get $names $name.end]; the string would be shorted"
        }
        lappend ends [dict get $names $name.start] [dict get $names $name.end]
    }
    set inner {}
    foreach name $strings {
        for {set k 1} {$k < $segments} {incr k} {
            set node [dict get $names $name.node]$k
            if {$node in $ends || $node in $inner} {
                prims::fail prims::resistor "nets: inner node $node of string $name is already another net"
            }
            lappend inner $node
        }
    }
    return $names
}

# String of each segment position, left to right. abab deals the segments
# round, abba deals half of them and mirrors that half, so that every
# string has its centroid in the middle.
proc prims::resistor_pattern {order strings segments} {
    if {$order eq "abba" && [llength $strings] > 1} {
        set half {}
        for {set k 0} {$k < $segments / 2} {incr k} {
            lappend half {*}$strings
        }
        return [concat $half [lreverse $half]]
    }
    set pattern {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend pattern {*}$strings
    }
    return $pattern
}

proc prims::resistor {cell args} {
    prims::generate resistor $cell $args
}

# One segment from the kit's generator without its guard ring, and its two
# end pads on met1
proc prims::resistor_segment {parent w l} {
    set device sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]
    load $parent -silent
    set before [cellname list children $parent]
    box values 0um 0um 0um 0um
    magic::gencell sky130::$device prims_segment_probe w $w l $l m 1 nx 1 \
        guard 0 full_metal 1
    load $parent -silent
    set def ""
    foreach child [cellname list children $parent] {
        if {$child ni $before} { set def $child }
    }
    if {$def eq ""} {
        prims::fail prims::resistor "generator gave no cell for $device"
    }
    select cell prims_segment_probe
    delete
    select clear

    set top {}
    set bottom {}
    foreach shape [prims::shapes $def metal1 $parent] {
        lassign $shape x1 y1 x2 y2
        if {$y1 > 0} {
            lappend top $shape
        } elseif {$y2 < 0} {
            lappend bottom $shape
        }
    }
    set bodies [prims::shapes $def xpolyres $parent]
    if {[llength $top] != 1 || [llength $bottom] != 1 || [llength $bodies] != 1} {
        prims::fail prims::resistor "generator output not understood: [llength $bodies] bodies, [llength $top] top and [llength $bottom] bottom pads"
    }
    load $def -silent
    set bbox [prims::cell_box $def]
    load $parent -silent
    dict create def $def box $bbox top [lindex $top 0] bottom [lindex $bottom 0] body [lindex $bodies 0]
}

# The segments stand in one row, every one the same way up. Each string
# runs left to right through its own segments, joined top and bottom in
# turn on met3, with a track of its own on each side so that interleaved
# links never meet. The string ends go to end buses outside the link
# tracks, one bus per net, so ends on one net are joined there.
proc prims::resistor_draw {cell p names} {
    dict with p {}
    set segment [prims::resistor_segment $cell $w $l]
    lassign [dict get $segment box] bx1 by1 bx2 by2
    set pattern [prims::resistor_pattern $order $strings $segments]
    set kinds [concat [lrepeat $dummies D] $pattern [lrepeat $dummies D]]

    # layout rules of thumb in um, with the generator's own resistor spacing as gap
    set gap 0.48
    set track 0.5
    set trackpitch 0.9
    set clear 0.5
    set pitch [expr {$bx2 - $bx1 + $gap}]
    set rowwidth [expr {[llength $kinds] * $pitch - $gap}]

    # where each string's segments sit, and which end of each is free
    set positions [dict create]
    set slot 0
    foreach kind $kinds {
        if {$kind ne "D"} { dict lappend positions $kind $slot }
        incr slot
    }
    set ends {}
    foreach name $strings {
        dict set ends $name.start bottom
        dict set ends $name.end [expr {$segments % 2 ? "top" : "bottom"}]
    }

    # tracks outward from the row: links of each string, then end buses
    set tracks [dict create top {} bottom {}]
    foreach side {top bottom} {
        if {$segments > 1 && ($side eq "top" || $segments > 2)} {
            foreach name $strings { dict lappend tracks $side link.$name }
        }
        foreach name $strings {
            foreach end {start end} {
                set net [dict get $names $name.$end]
                if {[dict get $ends $name.$end] eq $side && "bus.$net" ni [dict get $tracks $side]} {
                    dict lappend tracks $side bus.$net
                }
            }
        }
    }
    set ycentre [dict create]
    foreach side {top bottom} {
        set i 0
        foreach key [dict get $tracks $side] {
            if {$side eq "top"} {
                set y [expr {$by2 + $clear + $i * $trackpitch + $track / 2.0}]
            } else {
                set y [expr {$by1 - $clear - $i * $trackpitch - $track / 2.0}]
            }
            dict set ycentre $side $key $y
            incr i
        }
    }

    # a net with buses on both sides gets met2 spines at both ends
    set spinenets {}
    foreach {key y} [dict get $ycentre top] {
        if {[string match bus.* $key] && [dict exists $ycentre bottom $key]
                && !($ring && [string range $key 4 end] eq [dict get $names ring])} {
            lappend spinenets [string range $key 4 end]
        }
    }
    set margin [expr {[llength $spinenets] ? [prims::spine_margin [llength $spinenets]] : $clear}]
    set left [expr {-$margin}]
    set right [expr {$rowwidth + $margin}]

    # segments, with their pads widened to carry via1
    set slot 0
    set pads {}
    foreach kind $kinds {
        set x [expr {$slot * $pitch - $bx1}]
        prims::area [expr {$x + $bx1}] $by1 [expr {$x + $bx1}] $by1
        getcell [dict get $segment def]
        identify [format "%s%d" $kind $slot]
        set pad {}
        foreach side {top bottom} {
            lassign [dict get $segment $side] px1 py1 px2 py2
            set xc [expr {$x + ($px1 + $px2) / 2.0}]
            prims::paint metal1 [expr {$xc - 0.14}] $py1 [expr {$xc + 0.14}] $py2
            dict set pad $side [list $xc [prims::snap [expr {($py1 + $py2) / 2.0}]]]
        }
        lappend pads $pad
        incr slot
    }

    # risers from the pads to their tracks
    set pieces {}
    foreach name $strings {
        set slots [dict get $positions $name]
        for {set k 0} {$k < $segments} {incr k} {
            set pad [lindex $pads [lindex $slots $k]]
            set link [expr {$k % 2 ? "bottom" : "top"}]
            set other [expr {$k % 2 ? "top" : "bottom"}]
            if {$k < $segments - 1} {
                prims::resistor_riser {*}[dict get $pad $link] [dict get $ycentre $link link.$name]
            }
            if {$k > 0} {
                prims::resistor_riser {*}[dict get $pad $other] [dict get $ycentre $other link.$name]
                set from [lindex [dict get [lindex $pads [lindex $slots $k-1]] $other] 0]
                set to [lindex [dict get $pad $other] 0]
                lappend pieces [dict get $names $name.node]$k \
                    [list $from [dict get $ycentre $other link.$name] $to]
            }
            foreach end {start end} at [list 0 [expr {$segments - 1}]] {
                if {$k != $at} continue
                set side [dict get $ends $name.$end]
                set net [dict get $names $name.$end]
                prims::resistor_riser {*}[dict get $pad $side] [dict get $ycentre $side bus.$net]
            }
        }
    }

    # link pieces, each labelled with its inner node
    set links {}
    foreach {node piece} $pieces {
        lassign $piece x1 y x2
        set rect [list [expr {$x1 - 0.2}] [expr {$y - $track / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $track / 2.0}]]
        lappend links $node $rect
        prims::paint metal3 {*}$rect
        prims::pin $node metal3 {*}$rect
    }
    set buses {}
    foreach side {top bottom} {
        dict for {key y} [dict get $ycentre $side] {
            if {![string match bus.* $key]} continue
            set rect [list $left [expr {$y - $track / 2.0}] $right [expr {$y + $track / 2.0}]]
            prims::paint metal3 {*}$rect
            lappend buses [string range $key 4 end] $rect
        }
    }
    if {[llength $spinenets]} {
        prims::spines $buses $spinenets 0 $rowwidth
    }
    prims::resistor_enclose $p $names $segment $pads $buses $links $left $right
}

# Met1 pad to a met3 track at y: via1 on the pad, a met2 riser, via2
proc prims::resistor_riser {xc yc y} {
    prims::paint via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    prims::paint metal2 [expr {$xc - 0.14}] [expr {min($yc, $y) - 0.185}] [expr {$xc + 0.14}] [expr {max($yc, $y) + 0.185}]
    prims::via2 $xc $y
}

# Ring, dummy ties and pins around the drawn row
proc prims::resistor_enclose {p names segment pads buses links left right} {
    dict with p {}
    lassign [dict get $segment box] -> by1 -> by2
    set ys [list $by1 $by2]
    foreach {net rect} [concat $buses $links] { lappend ys [lindex $rect 1] [lindex $rect 3] }
    set ylow [expr {min([tcl::mathfunc::min {*}$ys], $by1 - 0.5)}]
    set yhigh [expr {max([tcl::mathfunc::max {*}$ys], $by2 + 0.5)}]
    set outer [list [expr {$left - 1.1}] [expr {$ylow - 1.1}] [expr {$right + 1.1}] [expr {$yhigh + 1.1}]]
    lassign $outer rx1 -> rx2
    set ringnet [dict get $names ring]

    if {$ring} {
        prims::ring_join $buses $ringnet $rx1 $rx2
    }

    # dummy pads on met1 to the ring's sides, or to a strap of their own
    # at each end when there is no ring
    if {$dummies} {
        set halfpad 0.16
        set reach [expr {$ring ? 0.25 : 0.1}]
        set firstpad [lindex $pads 0]
        set inner [lindex [dict get [lindex $pads $dummies-1] top] 0]
        set outerpad [lindex [dict get [lindex $pads end-[expr {$dummies - 1}]] top] 0]
        foreach {xa xb} [list [expr {$rx1 + $reach}] [expr {$inner + 0.14}] \
                             [expr {$outerpad - 0.14}] [expr {$rx2 - $reach}]] {
            foreach side {top bottom} {
                set yc [lindex [dict get $firstpad $side] 1]
                prims::paint metal1 $xa [expr {$yc - $halfpad}] $xb [expr {$yc + $halfpad}]
            }
        }
        if {!$ring} {
            set ytop [lindex [dict get $firstpad top] 1]
            set ybottom [lindex [dict get $firstpad bottom] 1]
            foreach xa [list [expr {$rx1 + $reach}] [expr {$rx2 - $reach - 0.5}]] {
                prims::paint metal1 $xa [expr {$ybottom - $halfpad}] [expr {$xa + 0.5}] [expr {$ytop + $halfpad}]
                prims::pin $ringnet metal1 $xa [expr {$ybottom - $halfpad}] [expr {$xa + 0.5}] [expr {$ybottom + $halfpad}]
            }
        }
    }

    if {$ring} {
        prims::tapring p {*}$outer $ringnet
    }
    set pinbuses [lmap {net rect} $buses {expr {$ring && $net eq $ringnet ? [continue] : [list $net $rect]}}]
    prims::bus_pins [concat {*}$pinbuses]
}
