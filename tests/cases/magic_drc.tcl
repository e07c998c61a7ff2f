# Magic's full DRC on a drawn cell, for the case scripts. Run after
# "select top cell" and "expand", since otherwise checks across the
# hierarchy are skipped.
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
