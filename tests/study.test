# Tests of the statistics of model/study.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model study.tcl]
source $script

set scratchBase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchBase study_test.[pid]]
file mkdir $scratch

# Helpers

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc near {got want tolerance} {
    if {abs($got - $want) <= $tolerance} {
        return 1
    }
    return "got $got, want $want within $tolerance"
}

# Sourcing

test source-1.1 {sourcing the script prints nothing and returns within 10 s} -body {
    set wrapper [file join $scratch source_only.tcl]
    set handle [open $wrapper w]
    puts $handle [list source $script]
    puts $handle {puts sourced}
    close $handle
    set outputFile [file join $scratch stdout.txt]
    set start [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $wrapper > $outputFile 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    list $status [read_text $outputFile] [expr {$seconds < 10.0 ? 1 : "$seconds s"}]
} -result [list 0 "sourced\n" 1]

# Mean

test mean-2.1 {mean of 1 and 3 in both orders is 2} -body {
    list [study::mean {1 3}] [study::mean {3 1}]
} -result {2.0 2.0}

test mean-2.2 {mean of integers is not truncated} -body {
    study::mean {1 2}
} -result 1.5

test mean-2.3 {mean of no values fails} -body {
    study::mean {}
} -returnCodes error -match glob -result *

test mean-2.4 {mean with a word in the list fails} -body {
    study::mean {1 abc 3}
} -returnCodes error -match glob -result *

# Percentile

test percentile-3.1 {50th of 1 2 3 4 is 2.5, in both orders} -body {
    list [near [study::percentile {1 2 3 4} 50] 2.5 1e-12] \
        [near [study::percentile {4 3 2 1} 50] 2.5 1e-12]
} -result {1 1}

test percentile-3.2 {5th of 1 2 3 4 is 1.15, in both orders} -body {
    # position 0.05 x 3 = 0.15 between 1 and 2
    list [near [study::percentile {1 2 3 4} 5] 1.15 1e-12] \
        [near [study::percentile {4 3 2 1} 5] 1.15 1e-12]
} -result {1 1}

test percentile-3.3 {25th of 10 and 0 is 2.5, in both orders} -body {
    list [near [study::percentile {10 0} 25] 2.5 1e-12] \
        [near [study::percentile {0 10} 25] 2.5 1e-12]
} -result {1 1}

test percentile-3.4 {0th and 100th are the least and greatest, in both orders} -body {
    list [study::percentile {3 1 2} 0] [study::percentile {1 3 2} 0] \
        [study::percentile {3 1 2} 100] [study::percentile {1 3 2} 100]
} -result {1.0 1.0 3.0 3.0}

foreach {number name values percent} {
    5 "no values" {} 50
    6 "percent -0.1" {1 2 3 4} -0.1
    7 "percent 100.1" {1 2 3 4} 100.1
    8 "a word in the list" {1 abc 3} 50
    9 "percent not a number" {1 2 3 4} abc
} {
    test percentile-3.$number "$name fails" -body {
        study::percentile $values $percent
    } -returnCodes error -match glob -result *
}

# Summary

test summary-4.1 {mean, percentiles, least, greatest and the count under 65 dB} -body {
    # sorted 60 64.99 65 70 80: mean 339.99/5, p5 60 + 0.2 x 4.99, p1 60 + 0.04 x 4.99
    study::summary {70 60 65 64.99 80} 65
} -result "mean 68.00  p5 61.00  p1 60.20  min 60.00  max 80.00  under 65 dB 2 of 5"

test summary-4.2 {least and greatest in both orders} -body {
    list [study::summary {2 1}] [study::summary {1 2}]
} -result [lrepeat 2 "mean 1.50  p5 1.05  p1 1.01  min 1.00  max 2.00"]

test summary-4.3 {a value exactly at the limit is not under it} -body {
    study::summary {65.0} 65
} -result "mean 65.00  p5 65.00  p1 65.00  min 65.00  max 65.00  under 65 dB 0 of 1"

test summary-4.4 {a value 0.01 below the limit is under it} -body {
    study::summary {64.99} 65
} -result "mean 64.99  p5 64.99  p1 64.99  min 64.99  max 64.99  under 65 dB 1 of 1"

test summary-4.5 {summary of no values fails} -body {
    study::summary {} 65
} -returnCodes error -match glob -result *

test summary-4.6 {summary with a word in the list fails} -body {
    study::summary {70 abc 60} 65
} -returnCodes error -match glob -result *

# Response error

test response-5.1 {a response equal to its reference is 0 dB off} -body {
    near [study::response_error_db {1 -2 1} {1 -2 1}] 0.0 1e-12
} -result 1

test response-5.2 {twice the reference is 6.02 dB off} -body {
    # 20 log10(2)
    near [study::response_error_db {2 -4 2} {1 -2 1}] 6.02 0.01
} -result 1

file delete -force $scratch
cleanupTests
