# enclosure_np: an nfet in its own p-tap ring and a pfet in its own n-well,
# drawn unlabelled in enclosure_np_core and placed inside prims::enclosure.
# The top cell labels every pin, so that the core is not judged as a
# primitive of its own by the ring check.
lappend auto_path [file join [pwd] prims]

proc device_pins {unit x0 y0 names} {
    lassign $names source gate drain
    foreach net [list $source $drain] column [list [lindex [dict get $unit columns] 0] [lindex [dict get $unit columns] end]] {
        lassign $column x1 y1 x2 y2
        prims::paint metal1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
        core_pin $net metal1 [expr {$x0 + $x1}] [expr {$y0 - 0.2}] [expr {$x0 + $x2}] [expr {$y0 + 0.2}]
    }
    lassign [lindex [dict get $unit top] 0] x1 y1 x2 y2
    prims::paint metal1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
    core_pin $gate metal1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

# Pins of the core, labelled in the top cell
set core_pins {}
proc core_pin {net layer x1 y1 x2 y2} {
    lappend ::core_pins [list $net $layer $x1 $y1 $x2 $y2]
}

# A tap ring, its pin in the middle of the lower side as prims::tapring has it
proc core_ring {kind x1 y1 x2 y2 net} {
    prims::tapring $kind $x1 $y1 $x2 $y2 $net 0.5 0
    set middle [expr {($x1 + $x2) / 2.0}]
    lappend ::core_pins [list $net metal1 [expr {$middle - 0.25}] $y1 [expr {$middle + 0.25}] [expr {$y1 + 0.5}]]
}

if {[catch {
    package require prims
    set cell enclosure_np
    source cells/$cell.tcl
    set core ${cell}_core
    load $core -silent

    # nfet in a p-tap ring of its own, which ties the isolated p-well
    set n [prims::unit $core n [dict get $nfet w] [dict get $nfet l] 1]
    prims::place $n xn 0 0
    device_pins $n 0 0 {NS NG ND}
    lassign [dict get $n box] bx1 by1 bx2 by2
    set nring [list [expr {$bx1 - 1.1}] [expr {$by1 - 1.1}] [expr {$bx2 + 1.1}] [expr {$by2 + 1.1}]]
    core_ring p {*}$nring VPW

    # pfet in an n-well with an n-tap ring, right of the nfet ring
    set p [prims::unit $core p [dict get $pfet w] [dict get $pfet l] 1]
    lassign [dict get $p box] qx1 qy1 qx2 qy2
    set xp [expr {[lindex $nring 2] + 0.6 + 0.2 + 0.5 + 0.6 - $qx1}]
    prims::place $p xp $xp 0
    device_pins $p $xp 0 {PS PG PD}
    set pring [list [expr {$xp + $qx1 - 1.1}] [expr {$qy1 - 1.1}] [expr {$xp + $qx2 + 1.1}] [expr {$qy2 + 1.1}]]
    core_ring n {*}$pring VDD
    lassign $pring px1 py1 px2 py2
    prims::paint nwell [expr {$px1 - 0.2}] [expr {$py1 - 0.2}] [expr {$px2 + 0.2}] [expr {$py2 + 0.2}]

    # the core's pins again in the top cell, as LVS of the parent needs them
    prims::enclosure $cell -contents $core -margin 1.3
    foreach pin $core_pins {
        prims::pin {*}$pin
    }

    select top cell
    expand
    file mkdir build/gds
    gds write build/gds/$cell.gds
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
