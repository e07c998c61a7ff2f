# ota_sense: the CMFB's averaging network, the strings and the MIM array side by side, placed from prims::info
lappend auto_path [file join [pwd] prims]
set composite_procedures_only 1
source [file join layout composite.tcl]

# Pins of a net on one layer, in parent um, highest first
proc ota_sense_pins {info x y net layer} {
    set rects {}
    foreach pin [dict get $info pins] {
        if {[dict get $pin net] eq $net && [dict get $pin layer] eq $layer} {
            lappend rects [composite_shift [dict get $pin rect] $x $y]
        }
    }
    if {![llength $rects]} {
        error "ota_sense: [dict get $info cell] has no $layer pin $net"
    }
    lsort -real -decreasing -index 1 $rects
}

proc ota_sense_centre {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc ota_sense_via3 {xc yc} {
    prims::paint metal3 [expr {$xc - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.3}] [expr {$yc + 0.3}]
    prims::paint metal4 [expr {$xc - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.3}] [expr {$yc + 0.3}]
    prims::paint via3 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
}

# An output from the strings' end bus on met3 to a riser at x in the gap,
# up on met4 and across to the top plate bus of the array
proc ota_sense_output {net res rx ry cap cx cy x} {
    set end [lindex [ota_sense_pins $res $rx $ry $net metal3] 0]
    lassign [ota_sense_centre $end] -> ylow
    set top [lindex [ota_sense_pins $cap $cx $cy $net metal4] 0]
    lassign [ota_sense_centre $top] -> yhigh
    prims::paint metal3 [lindex $end 0] [expr {$ylow - 0.25}] $x [expr {$ylow + 0.25}]
    ota_sense_via3 $x $ylow
    prims::paint metal4 [expr {$x - 0.3}] $ylow [expr {$x + 0.3}] $yhigh
    prims::paint metal4 [expr {$x - 0.3}] [lindex $top 1] [lindex $top 2] [lindex $top 3]
}

proc ota_sense_draw {parent resistor capacitor gap} {
    set res [composite_part ${parent}_res $resistor {}]
    prims::mimarray ${parent}_cap {*}$capacitor
    set facts {}
    foreach {name cell} [list res $res cap ${parent}_cap] {
        set info [prims::info $cell]
        dict set info cell $cell
        dict set facts $name $info
    }
    set res [dict get $facts res]
    set cap [dict get $facts cap]

    # The array's upper VS bus level with the strings' VS bus
    set rx 0
    set ry 0
    set resbox [dict get $res bbox]
    set capbox [dict get $cap bbox]
    lassign [ota_sense_centre [lindex [ota_sense_pins $res 0 0 VS metal3] 0]] -> rvs
    lassign [ota_sense_centre [lindex [ota_sense_pins $cap 0 0 VS metal3] 0]] -> cvs
    set cx [prims::snap [expr {[lindex $resbox 2] + $gap - [lindex $capbox 0]}]]
    set cy [prims::snap [expr {$rvs - $cvs}]]

    load $parent -silent
    foreach name {res cap} x [list $rx $cx] y [list $ry $cy] {
        set info [dict get $facts $name]
        composite_instance $parent [dict get $info cell] $name $x $y
        composite_pins $info $x $y
    }

    # VS straight across, and the array's two bottom buses joined at their pins
    set edge [expr {[lindex $resbox 2] + $rx}]
    set vs [ota_sense_pins $res $rx $ry VS metal3]
    lassign [lindex $vs 0] x1 y1
    lassign [ota_sense_centre [lindex $vs 0]] -> yvs
    set bottoms [ota_sense_pins $cap $cx $cy VS metal3]
    lassign [lindex $bottoms 0] -> -> x2
    prims::paint metal3 $x1 [expr {$yvs - 0.25}] $x2 [expr {$yvs + 0.25}]
    lassign [lindex $bottoms end] bx1 by1 bx2
    prims::paint metal3 $bx1 $by1 $bx2 [lindex $bottoms 0 3]

    # OUTN rises nearer the strings, because its top plate bus lies above OUTP's
    ota_sense_output OUTN $res $rx $ry $cap $cx $cy [expr {$edge + $gap / 4.0}]
    ota_sense_output OUTP $res $rx $ry $cap $cx $cy [expr {$edge + 3.0 * $gap / 4.0}]

    # VSS bridge on met1 between the two rings, halfway up the array
    set ym [expr {([lindex $capbox 1] + [lindex $capbox 3]) / 2.0 + $cy}]
    prims::paint metal1 [expr {$edge - 0.5}] [expr {$ym - 0.5}] [expr {[lindex $capbox 0] + $cx + 0.5}] [expr {$ym + 0.5}]

    property prims_rings [lsort -unique [concat [dict get $res rings] [dict get $cap rings]]]
    return [list res [list $rx $ry] cap [list $cx $cy]]
}

# layout/ota.tcl sources this file for its procedures alone
if {[info exists ota_sense_procedures_only]} {
    return
}

if {[catch {
    package require prims
    source cells/ota_sense.tcl
    set placed [ota_sense_draw ota_sense $resistor $capacitor $gap]
    puts "ota_sense placed: $placed"
    puts "ota_sense bbox: [dict get [prims::info ota_sense] bbox]"
    load ota_sense -silent
    select top cell
    expand
    file mkdir build/gds
    gds write build/gds/ota_sense.gds
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
