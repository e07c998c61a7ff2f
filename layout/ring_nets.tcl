# Print a cell's ring and shield entry for the ring check from its sizes file, CELL:NET1,NET2:SHIELD
source [file join cells [lindex $argv 0].tcl]
if {![info exists ring_nets] || ![info exists shield] || $shield ni {0 1}} {
    puts stderr "cells/[lindex $argv 0].tcl must set ring_nets and shield (0 or 1)"
    exit 1
}
puts [lindex $argv 0]:[join $ring_nets ,]:$shield
