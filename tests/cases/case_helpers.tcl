# Reporting for the case scripts under Magic: "CASE name | result" lines,
# and what a call leaves behind

proc report {name result} {
    puts "CASE $name | $result"
}

# A figure, or the error that kept it from being measured
proc measure {name script} {
    if {[catch {uplevel #0 $script} result]} {
        set result "error: [lindex [split $result \n] 0]"
    }
    report $name $result
}

# What a call may change: Magic's cells, the edit cell, the working folder
proc state {} {
    list [lsort [cellname list allcells]] [cellname list self] \
        [lsort [glob -nocomplain -directory [pwd] -tails * .*]]
}

proc compare {before after} {
    lassign $before cells edit files
    lassign $after cells2 edit2 files2
    set changes {}
    set added [lmap c $cells2 {expr {$c ni $cells ? $c : [continue]}}]
    set lost [lmap c $cells {expr {$c ni $cells2 ? $c : [continue]}}]
    if {[llength $added]} { lappend changes "new cells [join $added { }]" }
    if {[llength $lost]} { lappend changes "lost cells [join $lost { }]" }
    if {$edit ne $edit2} { lappend changes "edit cell $edit2, was $edit" }
    if {$files ne $files2} { lappend changes "files [join $files2 { }]" }
    expr {[llength $changes] ? [join $changes {; }] : "unchanged"}
}

# A call that must fail: its message and what it left behind
proc refused {name call} {
    set before [state]
    if {[catch {uplevel #0 $call} message]} {
        set result "error: [lindex [split $message \n] 0]"
    } else {
        set result "ok"
    }
    report $name $result
    report $name.left [compare $before [state]]
}

# The SPICE text of a cell flattened and extracted by Magic in folder, which
# is left holding the extraction files
proc flat_spice {cell folder} {
    set here [pwd]
    set flat ${cell}_flat
    cd $folder
    try {
        load $cell -silent
        select top cell
        flatten $flat
        load $flat -silent
        extract all
        ext2spice lvs
        ext2spice
        set handle [open $flat.spice]
        set text [read $handle]
        close $handle
        load $cell -silent
        cellname delete $flat -noprompt
    } finally {
        cd $here
    }
    return $text
}
