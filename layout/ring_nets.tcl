# Print a cell's ring nets from its sizes file, comma separated
source [file join cells [lindex $argv 0].tcl]
puts [join $ring_nets ,]
