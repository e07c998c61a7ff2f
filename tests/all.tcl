# Runs every tests/*.test file in a tclsh of its own and totals the results
#
# A failing test named in tests/known_misses.txt (one "NAME reason" a line)
# is listed as a known miss and not counted as failed. Skipped tests and
# files that stop before the tcltest summary count as failed.

set here [file dirname [file normalize [info script]]]

set knownMisses [dict create]
set missFile [file join $here known_misses.txt]
if {[file exists $missFile]} {
    set handle [open $missFile r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set knownMisses $name $reason
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file < /dev/null 2>@1} output
    puts $output

    if {![regexp -line {:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $output -> total filePassed fileSkipped fileFailed]} {
        puts "all.tcl: $name stopped before its summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $filePassed
    if {$fileSkipped > 0} {
        puts "all.tcl: $name skipped $fileSkipped test(s), counted as failed"
        incr failed $fileSkipped
    }

    set failedNames {}
    foreach {line testName} [regexp -all -line -inline {^==== (\S+) FAILED$} $output] {
        lappend failedNames $testName
    }
    set failedNames [lsort -unique $failedNames]
    set counted [expr {max($fileFailed, [llength $failedNames])}]
    foreach testName $failedNames {
        if {[dict exists $knownMisses $testName]} {
            lappend missed $testName
            incr counted -1
        }
    }
    incr failed $counted
}

foreach testName [dict keys $knownMisses] {
    if {$testName in $missed} {
        puts "known miss: $testName ([dict get $knownMisses $testName])"
    } else {
        puts "known miss $testName did not fail in this run"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
