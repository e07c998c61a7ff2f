# Build one primitive cell from its sizes file: CELL names cells/CELL.tcl
lappend auto_path [file join [pwd] prims]

if {[catch {
    package require prims
    set cell $env(CELL)
    source [file join cells $cell.tcl]
    $procedure $cell {*}$parameters
    select top cell
    expand
    file mkdir build/gds
    gds write build/gds/$cell.gds
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
