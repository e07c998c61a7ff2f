# prims: shared drawing and parameter helpers

namespace eval prims {
    variable kit sky130A
    variable grid 0.005
    variable probes 0
}

proc prims::fail {procname message} {
    error "$procname: $message" {} [list PRIMS PARAMETER]
}

# Options come as -name value pairs over a dict of defaults.
proc prims::options {procname defaults arguments} {
    if {[llength $arguments] % 2} {
        prims::fail $procname "options must come in -name value pairs"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            prims::fail $procname "unknown option $key (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set result $name $value
    }
    return $result
}

# Draws cell with the primitive name from its _defaults, _check and _draw
# procedures, as the kit's device generators are split
proc prims::generate {name cell arguments} {
    set p [prims::options prims::$name [prims::${name}_defaults] $arguments]
    set names [prims::${name}_check $p]
    load $cell -silent
    prims::${name}_draw $cell $p $names
    return $cell
}

proc prims::check_kit {procname kit} {
    set loaded [expr {[info commands tech] ne "" ? [tech name] : ""}]
    if {$kit eq ""} { set kit $loaded }
    if {$kit ne $prims::kit} {
        prims::fail $procname "kit: process $kit is not supported, only $prims::kit"
    }
    if {$loaded ne $prims::kit} {
        prims::fail $procname "kit: Magic has technology '$loaded' loaded, not $prims::kit"
    }
}

proc prims::check_number {procname name value minimum} {
    if {![string is double -strict $value]} {
        prims::fail $procname "$name: '$value' is not a number"
    }
    if {$value < $minimum} {
        prims::fail $procname "$name: $value um is under the $minimum um minimum"
    }
    if {abs($value / $prims::grid - round($value / $prims::grid)) > 1e-6} {
        prims::fail $procname "$name: $value um is off the $prims::grid um grid"
    }
}

proc prims::check_count {procname name value minimum {even 0}} {
    if {![string is integer -strict $value] || $value < $minimum} {
        prims::fail $procname "$name: '$value' must be an integer of at least $minimum"
    }
    if {$even && ($value % 2 || $value == 0)} {
        prims::fail $procname "$name: $value must be even and non-zero for a common centroid"
    }
}

proc prims::check_flag {procname name value} {
    if {$value ni {0 1}} {
        prims::fail $procname "$name: '$value' must be 0 or 1"
    }
}

proc prims::snap {value} {
    format %.3f [expr {round($value / $prims::grid) * $prims::grid}]
}

proc prims::area {x1 y1 x2 y2} {
    magic::box [prims::snap $x1]um [prims::snap $y1]um [prims::snap $x2]um [prims::snap $y2]um
}

proc prims::paint {layer x1 y1 x2 y2} {
    prims::area $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Pin label on metal, made a port so that extraction keeps the name.
proc prims::pin {net layer x1 y1 x2 y2} {
    prims::area $x1 $y1 $x2 $y2
    magic::label $net c $layer
    port make
}

# Inner net name, a label that is not a port
proc prims::name {net layer x1 y1 x2 y2} {
    prims::area $x1 $y1 $x2 $y2
    magic::label $net c $layer
}

# Rectangles of one layer in a cell, merged into touching groups and
# returned as bounding boxes in um.  Magic is asked by flattening a copy
# and reading the saved text, because it has no command that lists paint.
proc prims::shapes {cell layer parent} {
    set folder [file join [pwd] build tmp prims_[pid]]
    file mkdir $folder
    variable probes
    set flat prims_flat_[incr probes]
    load $cell -silent
    flatten $flat
    load $flat -silent
    save [file join $folder $flat]
    load $parent -silent
    cellname delete $flat
    set handle [open [file join $folder $flat.mag]]
    set text [read $handle]
    close $handle
    file delete -force $folder

    # one lambda is 0.01 um, and magscale divides it further
    set scale 0.01
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
            set inside [expr {$section eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lappend rects [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    return [prims::merge_touching $rects]
}

proc prims::merge_touching {rects} {
    set groups {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set keep {}
        foreach group $groups {
            lassign $group gx1 gy1 gx2 gy2
            if {$gx1 <= $x2 + 1e-9 && $x1 <= $gx2 + 1e-9 && $gy1 <= $y2 + 1e-9 && $y1 <= $gy2 + 1e-9} {
                set x1 [expr {min($x1, $gx1)}]
                set y1 [expr {min($y1, $gy1)}]
                set x2 [expr {max($x2, $gx2)}]
                set y2 [expr {max($y2, $gy2)}]
            } else {
                lappend keep $group
            }
        }
        set groups [linsert $keep end [list $x1 $y1 $x2 $y2]]
    }
    # one more pass, since a merged box can now touch an earlier group
    if {[llength $groups] < [llength $rects]} {
        return [prims::merge_touching $groups]
    }
    return $groups
}
