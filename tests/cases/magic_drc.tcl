# Magic's full DRC on a drawn cell, for the case scripts. Run after
# "select top cell" and "expand", since otherwise checks across the
# hierarchy are skipped.

# Background DRC is kept off for every case script that sources this file.
# With it on, Magic 8.3.629 now and then died of a segmentation fault in a
# full check (a bank drawn after a refused call, and an enclosure in
# compose_cases.tcl), and drc_total runs its own check in any case.
drc off

proc drc_total {cell} {
    load $cell -silent
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    drc list count total
}

# Rule names of the errors that the last check found
proc drc_rules {} {
    lsort -unique [lmap {why boxes} [drc listall why] {
        expr {[regexp {\(([^()]+)\)$} $why -> rule] ? $rule : $why}
    }]
}
