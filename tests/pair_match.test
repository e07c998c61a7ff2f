# Tests of the pair_match bench's post script, its library and the DA estimate

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pair_match_lib.tcl]
source [file join $root benches pair_match_handcalc.tcl]

set cases [file join $root tests cases]
set postScript [file join $root benches pair_match_post.tcl]
set netlists [file join $root build extracted]

set scratchBase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchBase pair_match_test.[pid]]
file mkdir $scratch

# Helpers

# Every capacitance 10 fF on the drains and 30 fF on the gates, then the overrides
proc caps_for {cell overrides} {
    set halves [dict merge {da 10e-15 db 10e-15 ga 30e-15 gb 30e-15} $overrides]
    return [dict create $cell $halves]
}

# Capacitance that is off from base by exactly pct of the pair's mean
proc apart {base pct} {
    return [expr {$base * (200.0 + $pct) / (200.0 - $pct)}]
}

proc spec_max {figure} {
    global root
    set handle [open [file join $root signoff prims.limits.toml] r]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {[regexp "figure\\s*=\\s*\"$figure\"" $block]
            && [regexp -line {^max\s*=\s*(\S+)} $block -> max]} {
            return $max
        }
    }
    error "no max for $figure in signoff/prims.limits.toml"
}

# Runs the post script on a case file (or on no file) and returns
# {exit stdout stderr}
proc run_post {case} {
    global scratch postScript cases env
    set dir [file join $scratch post_[file rootname [file tail $case]]]
    file delete -force $dir
    file mkdir $dir
    if {$case ne ""} {
        file copy [file join $cases $case] [file join $dir run.log]
    }
    set outputFile [file join $dir stdout.txt]
    set errorFile [file join $dir stderr.txt]
    set env(SIGNOFF_DIR) $dir
    set status 0
    if {[catch {exec [info nameofexecutable] $postScript > $outputFile 2> $errorFile} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            unset env(SIGNOFF_DIR)
            return -options $options $message
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    unset env(SIGNOFF_DIR)
    set streams {}
    foreach path [list $outputFile $errorFile] {
        set handle [open $path r]
        lappend streams [string trim [read $handle]]
        close $handle
    }
    return [list $status {*}$streams]
}

# Worst of drain and gate, in both orders

test mismatch-1.1 {drain worse than gate, A larger} -body {
    set caps [caps_for pair_n [list da [apart 10e-15 3.0] ga [apart 30e-15 1.0]]]
    format %.6f [pair_match::pair_mismatch_pct $caps pair_n]
} -result 3.000000

test mismatch-1.2 {drain worse than gate, B larger} -body {
    set caps [caps_for pair_n [list db [apart 10e-15 3.0] gb [apart 30e-15 1.0]]]
    format %.6f [pair_match::pair_mismatch_pct $caps pair_n]
} -result 3.000000

test mismatch-1.3 {gate worse than drain, A larger} -body {
    set caps [caps_for pair_p [list ga [apart 30e-15 2.5] da [apart 10e-15 0.5]]]
    format %.6f [pair_match::pair_mismatch_pct $caps pair_p]
} -result 2.500000

test mismatch-1.4 {gate worse than drain, B larger} -body {
    set caps [caps_for pair_p [list gb [apart 30e-15 2.5] db [apart 10e-15 0.5]]]
    format %.6f [pair_match::pair_mismatch_pct $caps pair_p]
} -result 2.500000

test mismatch-1.5 {equal halves give zero} -body {
    pair_match::pair_mismatch_pct [caps_for pair_n {}] pair_n
} -result 0.0

test mismatch-1.6 {a zero capacitance is refused} -body {
    pair_match::mismatch_pct 0.0 1e-14
} -returnCodes error -match glob -result {*must be positive*}

# Against the locked limits

test limit-2.1 {pair_n just past its limit} -body {
    set max [spec_max pair_match.n_cap_mismatch_pct]
    set caps [dict merge [caps_for pair_n [list db [apart 10e-15 [expr {$max + 0.01}]]]] \
        [caps_for pair_p {}] [caps_for pair_n8 {}] [caps_for pair_p8 {}]]
    expr {[dict get [pair_match::figures $caps] n_cap_mismatch_pct] > $max}
} -result 1

test limit-2.2 {pair_n just under its limit} -body {
    set max [spec_max pair_match.n_cap_mismatch_pct]
    set caps [dict merge [caps_for pair_n [list ga [apart 30e-15 [expr {$max - 0.01}]]]] \
        [caps_for pair_p {}] [caps_for pair_n8 {}] [caps_for pair_p8 {}]]
    expr {[dict get [pair_match::figures $caps] n_cap_mismatch_pct] <= $max}
} -result 1

test limit-2.3 {pair_p just past its limit} -body {
    set max [spec_max pair_match.p_cap_mismatch_pct]
    set caps [dict merge [caps_for pair_n {}] \
        [caps_for pair_p [list gb [apart 30e-15 [expr {$max + 0.01}]]]] \
        [caps_for pair_n8 {}] [caps_for pair_p8 {}]]
    expr {[dict get [pair_match::figures $caps] p_cap_mismatch_pct] > $max}
} -result 1

test limit-2.4 {pair_p just under its limit} -body {
    set max [spec_max pair_match.p_cap_mismatch_pct]
    set caps [dict merge [caps_for pair_n {}] \
        [caps_for pair_p [list da [apart 10e-15 [expr {$max - 0.01}]]]] \
        [caps_for pair_n8 {}] [caps_for pair_p8 {}]]
    expr {[dict get [pair_match::figures $caps] p_cap_mismatch_pct] <= $max}
} -result 1

# Log reader

test log-3.1 {a complete log gives every figure} -body {
    set figures [pair_match::figures [pair_match::read_log [file join $cases pair_match_good.txt]]]
    list [expr {[llength $figures] / 2}] [dict get $figures n_da_ff] \
        [dict get $figures n_cap_mismatch_pct] [dict get $figures p_cap_mismatch_pct]
} -result {20 13.5244 0.6068 0.3252}

test log-3.2 {a missing log fails} -body {
    pair_match::read_log [file join $cases pair_match_absent.txt]
} -returnCodes error -match glob -result {*no simulation log*}

foreach {number case pattern} {
    3 missing_cap {*no capacitance for pair_p gb*}
    4 garbled {*'3.09438E-14fF' is not a number*}
    5 truncated {*unreadable line 'cap pair_n8 gb'*}
    6 nan {*'nan' is not a number*}
    7 zero {*pair_n8 db is not positive*}
    8 negative {*pair_p da is not positive*}
    9 duplicate {*second capacitance for pair_n da*}
    10 floating {*pair_p swings 0.00032 V*}
    11 no_substrate {*no substrate swing for pair_p8*}
} {
    test log-3.$number "$case log fails" -body {
        pair_match::read_log [file join $cases pair_match_$case.txt]
    } -returnCodes error -match glob -result $pattern
}

# Post script as signoff runs it

test post-4.1 {good log: exit 0, twenty figures, nothing on stderr} -body {
    lassign [run_post pair_match_good.txt] status output errors
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = [0-9.]+$} $line -> name]} {
            error "unexpected line '$line'"
        }
        lappend names $name
    }
    list $status [llength $names] [lsearch -inline $names n_cap_mismatch_pct] $errors
} -result {0 20 n_cap_mismatch_pct {}}

test post-4.2 {no run.log: non-zero exit, message, no figure} -body {
    lassign [run_post ""] status output errors
    list [expr {$status != 0}] $output [string match {*no simulation log*} $errors]
} -result {1 {} 1}

foreach {number case} {
    3 missing_cap 4 garbled 5 truncated 6 nan 7 zero 8 negative
    9 duplicate 10 floating 11 no_substrate
} {
    test post-4.$number "$case log: non-zero exit, message, no figure" -body {
        lassign [run_post pair_match_$case.txt] status output errors
        list [expr {$status != 0}] $output [string match pair_match:* $errors]
    } -result {1 {} 1}
}

# Estimate of DA against the tt deck

test handcalc-5.1 {pair_n DA at tt within 20 % of the estimate} -body {
    foreach cell {pair_n pair_p pair_n8 pair_p8} {
        if {![file isfile [file join $netlists $cell.spice]]} {
            error "extracted netlist $netlists/$cell.spice is missing; run\
                'make extract' first"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    # Title line first, then what signoff would supply, then the bench body
    set handle [open [file join $root benches pair_match.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set deck [list [lindex $lines 0] \
        ".lib $pdkRoot/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    foreach cell {pair_n pair_p pair_n8 pair_p8} {
        lappend deck ".include [file join $netlists $cell.spice]"
    }
    lappend deck ".param vdd=1.2" ".temp 27"
    set deck [concat $deck [lrange $lines 1 end]]

    set dir [file join $scratch handcalc]
    file mkdir $dir
    set deckPath [file join $dir pair_match_tt.sp]
    set handle [open $deckPath w]
    puts $handle [join $deck \n]
    close $handle

    set env(OMP_NUM_THREADS) 1
    set logPath [file join $dir run.log]
    catch {exec ngspice -b $deckPath > $logPath 2>@1}
    unset env(OMP_NUM_THREADS)
    set handle [open $logPath r]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
        error "ngspice reported '$line' (log in $logPath)"
    }

    set simulated [dict get [pair_match::read_log $logPath] pair_n da]
    set estimated [dict get [pair_match_handcalc::estimate \
        [file join $netlists pair_n.spice]] total]
    set distance [expr {abs($simulated - $estimated) / $simulated}]
    if {$distance > 0.2} {
        error [format "DA simulated %.3f fF, estimated %.3f fF, %.1f %% apart" \
            [expr {$simulated * 1e15}] [expr {$estimated * 1e15}] [expr {$distance * 100}]]
    }
    expr {$distance <= 0.2}
} -result 1

test handcalc-5.2 {a missing netlist fails with a clear message} -body {
    pair_match_handcalc::estimate [file join $scratch absent pair_n.spice]
} -returnCodes error -match glob -result {*no extracted netlist*run signoff's pex first*}

test handcalc-5.3 {the estimate sees four devices and DA's wiring} -body {
    set path [file join $netlists pair_n.spice]
    if {![file isfile $path]} {
        error "extracted netlist $path is missing; run\
            'make extract' first"
    }
    set netlist [pair_match_handcalc::read_netlist $path pair_n DA]
    list [llength [dict get $netlist devices]] [expr {[dict get $netlist wiring] > 0}]
} -result {4 1}

file delete -force $scratch
cleanupTests
