# Usage: RINGS_GDS_DIR=DIR RINGS_CELLS="CELL:NET1,NET2:SHIELD ..." magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/run_rings.tcl
# SHIELD is 1 for a cell that carries its own deep n-well and 0 for one whose
# shield the cell above it provides.

source [file join [file dirname [file normalize [info script]]] rings.tcl]

namespace eval run_rings {
    variable script [file normalize [info script]]
}

proc run_rings::parse_entry {entry} {
    if {![regexp {^([^\s:/]+):([^\s:]+):([01])$} $entry -> cell netText shield]} {
        return {}
    }
    set nets [split $netText ,]
    if {"" in $nets} {
        return {}
    }
    list $cell $nets $shield
}

# Runs one entry in a Magic process of its own, so that cells read from
# different GDS files never share a name space
proc run_rings::check_in_child {entry cell} {
    variable script

    set magic [auto_execok magic]
    if {$magic eq ""} {
        return "$cell: fail: magic not found"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set command [list {*}$magic -dnull -noconsole -rcfile $rcfile $script]
    set limit 600
    if {[info exists ::env(RINGS_TIMEOUT)]} {
        set limit $::env(RINGS_TIMEOUT)
    }
    set timeout [auto_execok timeout]
    if {$timeout ne ""} {
        set command [list {*}$timeout $limit {*}$command]
    }

    set saved $::env(RINGS_CELLS)
    set ::env(RINGS_CELLS) $entry
    set code [catch {exec {*}$command < /dev/null 2>@1} output options]
    set ::env(RINGS_CELLS) $saved

    set status 0
    if {$code} {
        set status unknown
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            set status [lindex $errorCode 2]
        }
    }
    if {$status == 124 && $timeout ne ""} {
        return "$cell: fail: check timed out after $limit s"
    }
    set results {}
    foreach line [split $output \n] {
        if {[string first "$cell: pass" $line] == 0 || [string first "$cell: fail" $line] == 0} {
            lappend results $line
        }
    }
    if {[llength $results] != 1} {
        return "$cell: fail: check did not report one result (magic exit status $status)"
    }
    set result [lindex $results 0]
    if {$result eq "$cell: pass" && $status != 0} {
        return "$cell: fail: magic exit status $status after a pass"
    }
    return $result
}

proc run_rings::main {} {
    foreach name {RINGS_GDS_DIR RINGS_CELLS PDK_ROOT} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            puts "rings: $name is not set"
            return 2
        }
    }
    set entries [regexp -all -inline {\S+} $::env(RINGS_CELLS)]

    set failed 0
    foreach entry $entries {
        set parsed [parse_entry $entry]
        if {![llength $parsed]} {
            puts "$entry: fail: malformed entry, expected CELL:NET1,NET2:SHIELD with SHIELD 0 or 1"
            set failed 1
            continue
        }
        lassign $parsed cell nets shield
        if {[llength $entries] == 1} {
            set line "$cell: [rings::check_cell $::env(RINGS_GDS_DIR) $cell $nets $shield]"
        } else {
            set line [check_in_child $entry $cell]
        }
        puts $line
        if {$line ne "$cell: pass"} {
            set failed 1
        }
    }
    return $failed
}

if {[catch {run_rings::main} status]} {
    puts "rings: fail: $status"
    set status 2
}
flush stdout
exit $status
