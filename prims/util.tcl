# prims: shared drawing and parameter helpers

namespace eval prims {
    variable kit sky130A
    variable grid 0.005
    variable device_grid 0.01
    variable rings {}
    variable probes 0

    # Well spacings of the kit, in um, as its Magic tech file names them:
    # dnwell.3, nwell.2a and nwell.7
    variable dnwell_space 6.3
    variable nwell_space 1.27
    variable dnwell_nwell_space 4.5
}

proc prims::fail {procname message} {
    error "$procname: $message" {} [list PRIMS PARAMETER]
}

# Options come as -name value pairs over a dict of defaults.
proc prims::options {procname defaults arguments} {
    set result $defaults
    set known [join [lmap k [dict keys $defaults] {string cat - $k}] {, }]
    for {set i 0} {$i < [llength $arguments]} {incr i 2} {
        set key [lindex $arguments $i]
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            prims::fail $procname "unknown option $key (known: $known)"
        }
        if {$i + 1 >= [llength $arguments]} {
            prims::fail $procname "option $key has no value"
        }
        dict set result $name [lindex $arguments [expr {$i + 1}]]
    }
    return $result
}

proc prims::check_cell {procname cell} {
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        prims::fail $procname "cell: give the new cell's name first, before the options (got '$cell')"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        prims::fail $procname "cell: '$cell' must be letters, digits and underscores"
    }
}

# Net renames come as key and name pairs over the procedure's own keys.
proc prims::check_nets {procname nets keys} {
    if {[catch {dict size $nets}] || [llength $nets] % 2} {
        prims::fail $procname "nets: '$nets' must be key and net name pairs"
    }
    foreach key [dict keys $nets] {
        if {$key ni $keys} {
            prims::fail $procname "nets: unknown net key '$key' (known: [join $keys {, }])"
        }
    }
}

# Draws the cell from the procedure's _defaults, _check and _draw parts, as
# the kit's device generators are split. The drawing goes into a scratch
# cell first, so that a failure leaves Magic's cell list and the edit cell
# as they were. A cell that already exists is emptied and drawn again only
# once the scratch drawing has succeeded.
proc prims::generate {name cell arguments} {
    set procname prims::$name
    prims::check_cell $procname $cell
    set defaults [dict merge [prims::${name}_defaults] {replace 0}]
    set p [prims::options $procname $defaults $arguments]
    prims::check_flag $procname replace [dict get $p replace]
    set before [cellname list allcells]
    set edit [cellname list self]
    if {[catch {prims::${name}_check $p} names options]} {
        prims::restore $before $edit
        return -options $options $names
    }
    if {$cell in $before && ![dict get $p replace] && ![prims::cell_empty $cell]} {
        load $edit -silent
        prims::fail $procname "cell: $cell already holds layout; give another name or -replace 1"
    }

    set draft [prims::scratch_name prims_draft $before]
    if {[catch {prims::draw $name $draft $p $names} message options]} {
        prims::restore $before $edit
        return -options $options $message
    }
    if {$cell ni $before} {
        cellname rename $draft $cell
    } elseif {[catch {
        prims::empty $cell
        prims::draw $name $cell $p $names
    } message options]} {
        prims::restore $before $edit
        return -options $options $message
    }
    prims::tidy $before $cell
    load $cell -silent
    return $cell
}

proc prims::draw {name cell p names} {
    variable rings {}
    load $cell -silent
    prims::${name}_draw $cell $p $names
    load $cell -silent
    property prims_rings [lsort -unique $prims::rings]
}

proc prims::scratch_name {prefix cells} {
    variable probes
    while {[set name ${prefix}_[incr probes]] in $cells} {}
    return $name
}

proc prims::cell_empty {cell} {
    load $cell -silent
    box values -100000um -100000um 100000um 100000um
    select area
    set found [what -list]
    select clear
    expr {[join $found ""] eq ""}
}

# An area selection misses instances that are expanded, so they are
# deleted one by one.
proc prims::empty {cell} {
    load $cell -silent
    box values -100000um -100000um 100000um 100000um
    select area
    delete
    foreach instance [cellname list childinst $cell] {
        select cell $instance
        delete
    }
    select clear
    if {![prims::cell_empty $cell]} {
        error "prims: cell $cell could not be emptied"
    }
}

# Cells made by a call and not used by the cell it drew are deleted,
# parents before their children, since Magic keeps a cell that is in use.
proc prims::tidy {before cell} {
    set keep [concat [list $cell] [cellname list children $cell]]
    prims::drop [lmap extra [cellname list allcells] {
        expr {$extra ni $before && $extra ni $keep ? $extra : [continue]}
    }]
}

proc prims::restore {before edit} {
    load $edit -silent
    prims::drop [lmap extra [cellname list allcells] {
        expr {$extra ni $before ? $extra : [continue]}
    }]
}

proc prims::drop {cells} {
    while {[llength $cells]} {
        set left {}
        foreach extra $cells {
            if {[llength [cellname list parents $extra]]} {
                lappend left $extra
            } else {
                cellname delete $extra -noprompt
            }
        }
        if {[llength $left] == [llength $cells]} {
            error "prims: cells [join $left {, }] are still in use and were not deleted"
        }
        set cells $left
    }
}

proc prims::check_kit {procname kit} {
    set loaded [expr {[::info commands tech] ne "" ? [tech name] : ""}]
    if {$kit eq ""} { set kit $loaded }
    if {$kit ne $prims::kit} {
        prims::fail $procname "kit: process $kit is not supported, only $prims::kit"
    }
    if {$loaded ne $prims::kit} {
        prims::fail $procname "kit: Magic has technology '$loaded' loaded, not $prims::kit"
    }
}

proc prims::check_number {procname name value minimum {grid ""}} {
    if {$grid eq ""} { set grid $prims::grid }
    if {![string is double -strict $value]} {
        prims::fail $procname "$name: '$value' is not a number"
    }
    if {$value < $minimum} {
        prims::fail $procname "$name: $value um is under the $minimum um minimum"
    }
    if {abs($value / $grid - round($value / $grid)) > 1e-6} {
        prims::fail $procname "$name: $value um is off the $grid um grid"
    }
}

# A W or L that the kit's device generator draws. It rounds both up to
# 10 nm, so a size on the 5 nm grid alone would be drawn larger than asked
# and fail LVS.
proc prims::check_size {procname name value minimum} {
    prims::check_number $procname $name $value $minimum $prims::device_grid
}

proc prims::check_count {procname name value minimum {even 0}} {
    if {![string is integer -strict $value] || $value < $minimum} {
        prims::fail $procname "$name: '$value' must be an integer of at least $minimum"
    }
    if {$even && ($value % 2 || $value == 0)} {
        prims::fail $procname "$name: $value must be even and non-zero for a common centroid"
    }
}

# Kit, type and size of one transistor unit
proc prims::check_unit {procname kit type w l} {
    prims::check_kit $procname $kit
    if {$type ni {n p}} {
        prims::fail $procname "type: '$type' must be n or p"
    }
    prims::check_size $procname w $w 0.42
    prims::check_size $procname l $l [expr {$type eq "p" ? 0.35 : 0.15}]
}

proc prims::check_flag {procname name value} {
    if {$value ni {0 1}} {
        prims::fail $procname "$name: '$value' must be 0 or 1"
    }
}

# Bounding box of a cell in um; Magic's internal unit is 5 nm here
proc prims::cell_box {cell} {
    load $cell -silent
    select top cell
    set box [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    return $box
}

proc prims::snap {value} {
    format %.3f [expr {round($value / $prims::grid) * $prims::grid}]
}

proc prims::area {x1 y1 x2 y2} {
    box values [prims::snap $x1]um [prims::snap $y1]um [prims::snap $x2]um [prims::snap $y2]um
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
# The copy is saved outside the caller's folder, and saving renames the
# cell to its path, which is the name it is deleted under.
proc prims::shapes {cell layer parent} {
    prims::layer_boxes [prims::flat_text $cell $parent] $layer
}

# One lambda is 0.01 um, and magscale divides it further
proc prims::mag_scale {text} {
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        return [expr {0.01 * $numerator / double($denominator)}]
    }
    return 0.01
}

proc prims::layer_boxes {text layer} {
    set scale [prims::mag_scale $text]
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            set inside [expr {$section eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            lappend rects [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    prims::merge_touching $rects
}

# The cell flattened with its own labels, as saved text. The selection is
# cleared first, because with a selection Magic's edit cell name is the
# selected cell's.
proc prims::flat_text {cell parent} {
    variable probes
    set base [expr {[::info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base prims_[pid]_[incr probes]]
    file mkdir $folder
    set flat [prims::scratch_name prims_flat [cellname list allcells]]
    select clear
    try {
        load $cell -silent
        flatten -dotoplabels $flat
        load $flat -silent
        save [file join $folder $flat]
        load $parent -silent
        cellname delete [file join $folder $flat] -noprompt
        set handle [open [file join $folder $flat.mag]]
        set text [read $handle]
        close $handle
    } finally {
        file delete -force $folder
    }
    return $text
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
