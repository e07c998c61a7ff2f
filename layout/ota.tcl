# ota: ota_amp and ota_sense side by side in one p-tap ring
lappend auto_path [file join [pwd] prims]
set ota_amp_procedures_only 1
source [file join layout ota_amp.tcl]
set ota_sense_procedures_only 1
source [file join layout ota_sense.tcl]

proc ota_amp_build {} {
    source cells/ota_amp.tcl
    ota_amp_draw ota_amp $stack $channels $centre $ports $gap
}

proc ota_sense_build {} {
    source cells/ota_sense.tcl
    ota_sense_draw ota_sense $resistor $capacitor $gap
}

# The sense pin of a net nearest the amp, in parent um
proc ota_sense_end {info x y net} {
    set best {}
    foreach pin [dict get $info pins] {
        if {[dict get $pin net] ne $net || [dict get $pin layer] ne "metal3"} continue
        set rect [composite_shift [dict get $pin rect] $x $y]
        if {$best eq "" || [lindex $rect 0] < [lindex $best 0]} {
            set best $rect
        }
    }
    if {$best eq ""} {
        error "ota: ota_sense has no met3 pin $net"
    }
    return $best
}

proc ota_draw {parent gap guard sense_nets ports} {
    set drawn [ota_amp_build]
    ota_sense_build
    set amp [prims::info ota_amp]
    set sense [prims::info ota_sense]
    lassign [dict get $amp bbox] ax1 ay1 ax2 ay2
    lassign [dict get $sense bbox] sx1 sy1 sx2 sy2
    set x [prims::snap [expr {$ax2 + $gap - $sx1}]]
    set y [prims::snap [expr {$ay2 - $sy2}]]

    load $parent -silent
    composite_instance $parent ota_amp amp 0 0
    composite_instance $parent ota_sense sense $x $y
    foreach info [list $amp $sense] dx [list 0 $x] dy [list 0 $y] {
        foreach pin [dict get $info pins] {
            if {[dict get $pin net] in $ports} {
                prims::pin [dict get $pin net] [dict get $pin layer] {*}[composite_shift [dict get $pin rect] $dx $dy]
            }
        }
    }

    # the outputs and VS from their trunks to the ends of the strings
    set trunks [dict get $drawn trunks]
    set reach [dict get $drawn reach]
    foreach net $sense_nets {
        lassign [ota_sense_end $sense $x $y $net] px1 py1 px2 py2
        set xt [dict get $trunks $net]
        set yc [expr {($py1 + $py2) / 2.0}]
        prims::paint metal3 [expr {$xt - 0.3}] $py1 [expr {($px1 + $px2) / 2.0}] $py2
        column_via3 $xt $yc
        set ys [dict get $reach $net]
        prims::paint metal4 [expr {$xt - 0.3}] [expr {min($yc, [tcl::mathfunc::min {*}$ys])}] \
            [expr {$xt + 0.3}] [expr {max($yc, [tcl::mathfunc::max {*}$ys])}]
    }

    # p-tap ring round both, tied to the VSS trunk and to the sense's ring
    set rx1 [expr {$ax1 - $guard - 0.5}]
    set ry1 [expr {min($ay1, $sy1 + $y) - $guard - 0.5}]
    set rx2 [expr {$sx2 + $x + $guard + 0.5}]
    set ry2 [expr {max($ay2, $sy2 + $y) + $guard + 0.5}]
    prims::tapring p $rx1 $ry1 $rx2 $ry2 VSS
    set ytie [tcl::mathfunc::max {*}[dict get $reach VSS]]
    set xt [dict get $trunks VSS]
    prims::paint metal3 $rx1 [expr {$ytie - 0.25}] [expr {$xt + 0.3}] [expr {$ytie + 0.25}]
    prims::bus_stack [expr {$rx1 + 0.25}] $ytie
    set rings [prims::shapes ota_sense psubdiff $parent]
    lassign [composite_shift [lindex [lsort -real -index 2 $rings] end] $x $y] -> cy1 cx2 cy2
    set ym [expr {($cy1 + $cy2) / 2.0}]
    load $parent -silent
    prims::paint metal1 [expr {$cx2 - 0.5}] [expr {$ym - 0.5}] $rx2 [expr {$ym + 0.5}]

    property prims_rings [lsort -unique [concat [dict get $amp rings] [dict get $sense rings] VSS]]
    return [list amp {0 0} sense [list $x $y]]
}

if {[catch {
    package require prims
    source cells/ota.tcl
    set placed [ota_draw ota $gap $guard $sense_nets $ports]
    puts "ota placed: $placed"
    puts "ota bbox: [dict get [prims::info ota] bbox]"
    load ota -silent
    select top cell
    expand
    file mkdir build/gds
    gds write build/gds/ota.gds
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
