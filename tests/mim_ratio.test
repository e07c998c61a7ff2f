# Tests of the mim_ratio bench, its post script and library, and a cross-check of Cs1

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mim_ratio_lib.tcl]

set cases [file join $root tests cases]
set postScript [file join $root benches mim_ratio_post.tcl]
set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

set scratchBase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchBase mim_ratio_test.[pid]]
file mkdir $scratch

# Helpers

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Plate capacitances (fF) exactly at the unit counts, then the overrides
proc plate_for {overrides} {
    return [dict merge {
        cs1 400.0 cdac1a 100.0 cdac1b 100.0 ci1 1600.0
        cs2 400.0 cdac2a 50.0 cdac2b 50.0 ci2 800.0
    } $overrides]
}

proc figures_for {overrides} {
    return [mim_ratio::figures [dict create plate [plate_for $overrides]]]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

proc spec_max {figure} {
    global root
    set text [read_text [file join $root signoff prims.limits.toml]]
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
        lappend streams [string trim [read_text $path]]
    }
    return [list $status {*}$streams]
}

# Extracted netlist when there is one, else the schematic
proc cell_netlist {cell} {
    global root
    set extracted [file join $root build extracted $cell.spice]
    if {[file isfile $extracted]} {
        return $extracted
    }
    return [file join $root cells $cell.spice]
}

# The bench deck with its title first, then what signoff would supply at tt,
# then the deck's body. Returns the log path; an ngspice error fails.
proc run_bench {name includes} {
    global root scratch pdkRoot env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set lines [split [read_text [file join $root benches mim_ratio.sp]] \n]
    set deck [list [lindex $lines 0] \
        ".lib $pdkRoot/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".param vdd=1.2" ".temp 27"]
    foreach path $includes {
        lappend deck ".include $path"
    }
    set deck [concat $deck [lrange $lines 1 end]]

    set dir [file join $scratch $name]
    file mkdir $dir
    set deckPath [file join $dir deck.sp]
    set handle [open $deckPath w]
    puts $handle [join $deck \n]
    close $handle

    set env(OMP_NUM_THREADS) 1
    set logPath [file join $dir run.log]
    catch {exec nice ngspice -b $deckPath > $logPath 2>@1}
    unset env(OMP_NUM_THREADS)
    set log [read_text $logPath]
    if {[regexp -line {(?i)^.*\m(error|failed)\M.*$} $log line]} {
        error "ngspice reported '[string trim $line]' (log in $logPath)"
    }
    return $logPath
}

# Units of each group in a cell's schematic, as a dict group -> count. Every
# unit must be a 5 um x 5 um cap_mim_m3_1 with no multiplier.
proc schematic_units {cell} {
    global root
    set path [file join $root cells $cell.spice]
    set text [string map [list "\n+" " "] [read_text $path]]
    set units [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $cell}]
            }
            .ends {
                set inside 0
            }
            x* {
                if {!$inside} {
                    continue
                }
                lassign $words name top bottom model
                if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {
                    error "$name in $path is a $model"
                }
                if {[lsort [lrange $words 4 end]] ne {l=5 w=5}} {
                    error "$name in $path has '[lrange $words 4 end]'"
                }
                if {![regexp {^(\w+)_t$} $top -> group] || $bottom ne "${group}_b"} {
                    error "$name in $path joins $top to $bottom"
                }
                dict incr units $group
            }
        }
    }
    return $units
}

# Larger of the two ratio errors, in both orders

test picker-1.1 {Cs1/Ci1 the larger, high, with Cdac1/Cs1 low} -body {
    set figures [figures_for [list ci1 [expr {1600.0 / 1.008}] \
        cdac1a [expr {100.0 * 0.997}] cdac1b [expr {100.0 * 0.997}]]]
    list [figure $figures cs1_ci1_error_pct] [figure $figures cdac1_cs1_error_pct] \
        [figure $figures ratio_error_pct]
} -result {0.8000 0.3000 0.8000}

test picker-1.2 {Cdac1/Cs1 the larger, high, with Cs1/Ci1 low} -body {
    set figures [figures_for [list ci1 [expr {1600.0 / 0.998}] \
        cdac1a [expr {100.0 * 1.007}] cdac1b [expr {100.0 * 1.007}]]]
    list [figure $figures cs1_ci1_error_pct] [figure $figures cdac1_cs1_error_pct] \
        [figure $figures ratio_error_pct]
} -result {0.2000 0.7000 0.7000}

test picker-1.3 {Cs1/Ci1 low by 0.5 % reads as 0.5 %} -body {
    figure [figures_for [list ci1 [expr {1600.0 / 0.995}]]] ratio_error_pct
} -result 0.5000

test picker-1.4 {Cdac1/Cs1 low by 0.5 % reads as 0.5 %} -body {
    figure [figures_for [list cdac1a 99.5 cdac1b 99.5]] ratio_error_pct
} -result 0.5000

test picker-1.5 {Cs1 high moves both ratios, the larger error is picked} -body {
    # Cs1/Ci1 rises 2 %, Cdac1/Cs1 falls to 1 / 1.02
    set figures [figures_for {cs1 408.0}]
    list [figure $figures cs1_ci1_error_pct] [figure $figures cdac1_cs1_error_pct] \
        [figure $figures ratio_error_pct]
} -result {2.0000 1.9608 2.0000}

test picker-1.6 {exact unit counts give zero} -body {
    figure [figures_for {}] ratio_error_pct
} -result 0.0000

test picker-1.7 {mim_int2 under its own names, and apart from mim_int1} -body {
    set figures [figures_for [list ci2 [expr {800.0 / 1.004}] cdac2a 50.6 cdac2b 50.6]]
    list [figure $figures int2_ratio_error_pct] [figure $figures cs2_ci2_error_pct] \
        [figure $figures cdac2_cs2_error_pct] [figure $figures ratio_error_pct]
} -result {1.2000 0.4000 1.2000 0.0000}

# Against the locked limit

test limit-2.1 {Cdac1/Cs1 just past the limit} -body {
    set max [spec_max mim_ratio.ratio_error_pct]
    set half [expr {100.0 * (1 + ($max + 0.01) / 100.0)}]
    set error [figure [figures_for [list cdac1a $half cdac1b $half]] ratio_error_pct]
    list $error [expr {$error > $max}]
} -result {1.0100 1}

test limit-2.2 {Cdac1/Cs1 just under the limit} -body {
    set max [spec_max mim_ratio.ratio_error_pct]
    set half [expr {100.0 * (1 - ($max - 0.01) / 100.0)}]
    set error [figure [figures_for [list cdac1a $half cdac1b $half]] ratio_error_pct]
    list $error [expr {$error <= $max}]
} -result {0.9900 1}

test limit-2.3 {Cs1/Ci1 just past the limit} -body {
    set max [spec_max mim_ratio.ratio_error_pct]
    set ci1 [expr {1600.0 / (1 - ($max + 0.01) / 100.0)}]
    set error [figure [figures_for [list ci1 $ci1]] ratio_error_pct]
    list $error [expr {$error > $max}]
} -result {1.0100 1}

test limit-2.4 {Cs1/Ci1 just under the limit} -body {
    set max [spec_max mim_ratio.ratio_error_pct]
    set ci1 [expr {1600.0 / (1 + ($max - 0.01) / 100.0)}]
    set error [figure [figures_for [list ci1 $ci1]] ratio_error_pct]
    list $error [expr {$error <= $max}]
} -result {0.9900 1}

# DAC halves

test half-3.1 {halves 101 and 99 fF: half error 2.02 %, DAC ratio untouched} -body {
    set figures [figures_for {cdac1a 101.0 cdac1b 99.0}]
    list [figure $figures dac_half_error_pct] [figure $figures ratio_error_pct]
} -result {2.0202 0.0000}

test half-3.2 {the smaller half first} -body {
    figure [figures_for {cdac1a 99.0 cdac1b 101.0}] dac_half_error_pct
} -result 1.9802

test half-3.3 {mim_int2's halves} -body {
    set figures [figures_for {cdac2a 50.5 cdac2b 50.0}]
    list [figure $figures int2_dac_half_error_pct] [figure $figures dac_half_error_pct]
} -result {1.0000 0.0000}

test half-3.4 {a zero capacitance is refused by the figures too} -body {
    figures_for {cdac1b 0.0}
} -returnCodes error -match glob -result {*cdac1b must be positive*}

# Log reader

test log-4.1 {the schematic's tt log gives every figure at zero} -body {
    set figures [mim_ratio::figures [mim_ratio::read_log [file join $cases mim_ratio_good.txt]]]
    list [expr {[llength $figures] / 2}] [figure $figures ratio_error_pct] \
        [figure $figures int2_ratio_error_pct] [figure $figures dac_half_error_pct]
} -result {12 0.0000 0.0000 0.0000}

test log-4.2 {a skewed log gives the errors of the ratios below} -body {
    # 430 / 1700 against 1/4, 215 / 430 against 1/2, 108 / 107; then
    # 429 / 850 against 1/2, 107.5 / 429 against 1/4, 54 / 53.5
    set caps [mim_ratio::read_log [file join $cases mim_ratio_skewed.txt]]
    set figures [mim_ratio::figures $caps]
    list [figure $figures cs1_ci1_error_pct] [figure $figures cdac1_cs1_error_pct] \
        [figure $figures ratio_error_pct] [figure $figures dac_half_error_pct] \
        [figure $figures cs2_ci2_error_pct] [figure $figures cdac2_cs2_error_pct] \
        [figure $figures int2_ratio_error_pct] [figure $figures int2_dac_half_error_pct] \
        [dict get $caps shield ci1]
} -result {1.1765 0.0000 1.1765 0.9346 0.9412 0.2331 0.9412 0.9346 360.4}

test log-4.3 {a missing log fails} -body {
    mim_ratio::read_log [file join $cases mim_ratio_absent.txt]
} -returnCodes error -match glob -result {*no simulation log*}

foreach {number case pattern} {
    4 missing_group {*no cdac1b_ff*}
    5 garbled {*'1.700000000e+03fF' is not a number*}
    6 nan {*'nan' is not a number*}
    7 zero {*cs1_ff is zero*}
    8 negative {*cs2_ff is negative*}
    9 duplicate {*second value for cs1_ff*}
    10 missing_shield {*no ci2_bottom_shield_ff*}
    11 lost_shield {*cdac1b have no capacitance to the shield of mim_int1*}
    12 empty_value {*'' is not a number*}
    13 empty {*no cs1_ff*}
} {
    test log-4.$number "$case log fails" -body {
        mim_ratio::read_log [file join $cases mim_ratio_$case.txt]
    } -returnCodes error -match glob -result $pattern
}

# Post script as signoff runs it

test post-5.1 {skewed log: exit 0, twelve figures, nothing on stderr} -body {
    lassign [run_post mim_ratio_skewed.txt] status output errors
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = [0-9.]+$} $line -> name]} {
            error "unexpected line '$line'"
        }
        lappend names $name
    }
    list $status [llength $names] [lsearch -inline $names ratio_error_pct] $errors
} -result {0 12 ratio_error_pct {}}

test post-5.2 {no run.log: non-zero exit, message, no figure} -body {
    lassign [run_post ""] status output errors
    list [expr {$status != 0}] $output [string match {*no simulation log*} $errors]
} -result {1 {} 1}

foreach {number case} {
    3 missing_group 4 garbled 5 nan 6 zero 7 negative 8 duplicate
    9 missing_shield 10 lost_shield 11 empty_value 12 empty
} {
    test post-5.$number "$case log: non-zero exit, message, no figure" -body {
        lassign [run_post mim_ratio_$case.txt] status output errors
        list [expr {$status != 0}] $output [string match mim_ratio:* $errors]
    } -result {1 {} 1}
}

# Unit counts of the schematics against the library's

test units-6.1 {mim_int1 and mim_int2 hold the counts the figures assume} -body {
    set found {}
    foreach {index cell} {1 mim_int1 2 mim_int2} {
        set units [schematic_units $cell]
        set expected [dict get $mim_ratio::integrators $index]
        lappend found [dict get $units cs$index] \
            [expr {[dict get $units cdac${index}a] + [dict get $units cdac${index}b]}] \
            [dict get $units ci$index] \
            [expr {[dict get $units cdac${index}a] == [dict get $units cdac${index}b]}]
        lappend found {*}[dict values $expected]
    }
    set found
} -result {8 4 32 1 8 4 32 8 2 16 1 8 2 16}

# The bench deck on stand-in cells
#
# Ideal capacitors of known value, with the couplings the bench must keep
# out: top plates to the shield, and plates of one group to another group's.
# Each group's plate capacitance and its bottom plate's capacitance to the
# shield must come back exactly.

proc standin_cells {plate shield} {
    set lines {}
    foreach index {1 2} {
        set groups [mim_ratio::cell_groups $index]
        set ports {}
        foreach group $groups {
            lappend ports [string toupper ${group}_t] [string toupper ${group}_b]
        }
        lappend lines ".subckt mim_int$index [join $ports] VSS"
        foreach group $groups {
            set top [string toupper ${group}_t]
            set bottom [string toupper ${group}_b]
            lappend lines "C${group} $top $bottom [dict get $plate $group]f" \
                "C${group}_top $top VSS 40f"
            if {[dict get $shield $group] > 0} {
                lappend lines "C${group}_bottom $bottom VSS [dict get $shield $group]f"
            }
        }
        lassign $groups cs cdacA cdacB ci
        lappend lines \
            "Ccross1 [string toupper ${cs}_t] [string toupper ${ci}_b] 5f" \
            "Ccross2 [string toupper ${cs}_b] [string toupper ${cdacA}_b] 3f" \
            "Ccross3 [string toupper ${ci}_t] [string toupper ${cdacB}_t] 4f" \
            "Ccross4 [string toupper ${cdacA}_t] [string toupper ${cdacB}_b] 2f" \
            ".ends"
    }
    return $lines
}

proc run_standin {name plate shield} {
    global scratch
    set path [file join $scratch $name.cells.spice]
    set handle [open $path w]
    puts $handle [join [standin_cells $plate $shield] \n]
    close $handle
    return [run_bench $name [list $path]]
}

set standinPlate {cs1 430 cdac1a 108 cdac1b 107 ci1 1700 cs2 429 cdac2a 54 cdac2b 53.5 ci2 850}
set standinShield {cs1 91.2 cdac1a 23.1 cdac1b 22.9 ci1 360.4 cs2 90.8 cdac2a 11.6 cdac2b 11.5 ci2 180.1}

proc standin_caps {} {
    global standinCaps standinPlate standinShield
    if {![info exists standinCaps]} {
        set standinCaps [mim_ratio::read_log [run_standin standin $standinPlate $standinShield]]
    }
    return $standinCaps
}

test standin-7.1 {every plate capacitance comes back within 1 ppm} -body {
    set caps [standin_caps]
    set worst 0.0
    dict for {group value} $standinPlate {
        set read [dict get $caps plate $group]
        set worst [expr {max($worst, abs($read / $value - 1.0))}]
    }
    expr {$worst < 1e-6 ? 1 : "worst $worst"}
} -result 1

test standin-7.2 {every bottom-plate capacitance to the shield comes back within 1 ppm} -body {
    set caps [standin_caps]
    set worst 0.0
    dict for {group value} $standinShield {
        set read [dict get $caps shield $group]
        set worst [expr {max($worst, abs($read / $value - 1.0))}]
    }
    expr {$worst < 1e-6 ? 1 : "worst $worst"}
} -result 1

test standin-7.3 {the stand-ins' figures match the hand-written skewed log} -body {
    set figures [mim_ratio::figures [standin_caps]]
    list [figure $figures ratio_error_pct] [figure $figures dac_half_error_pct] \
        [figure $figures int2_ratio_error_pct] [figure $figures int2_dac_half_error_pct]
} -result {1.1765 0.9346 0.9412 0.9346}

test standin-7.4 {a bottom plate with no shield beside coupled ones is refused} -body {
    set shield [dict replace $standinShield cdac2b 0]
    mim_ratio::read_log [run_standin standin_lost $standinPlate $shield]
} -returnCodes error -match glob -result {*cdac2b have no capacitance to the shield of mim_int2*}

# Cs1 against the hand value
#
# The hand value takes the model in libs.ref (2 fF/um2 of area and 0.19 fF/um
# of perimeter at tt) over the drawn 5 um x 5 um, for 8 units 430.4 fF. Note
# that the combined library that signoff and this test load has an area term
# only, over w and l each grown by 0.15 um, which gives 424.36 fF on the
# schematic. That is 1.4 % under the hand value, well inside the 5 %.

test handcalc-8.1 {Cs1 at tt within 5 % of 8 x (25 x 2 + 20 x 0.19) fF} -body {
    set netlists [list [cell_netlist mim_int1] [cell_netlist mim_int2]]
    set which [expr {[string match */build/extracted/* [lindex $netlists 0]]
        ? "extracted" : "schematic"}]
    puts "handcalc-8.1: mim_int1 from the $which, [lindex $netlists 0]"

    set caps [mim_ratio::read_log [run_bench handcalc $netlists]]
    set cs1 [dict get $caps plate cs1]
    set hand [expr {8 * (5.0 * 5.0 * 2.0 + 4 * 5.0 * 0.19)}]
    set distance [expr {abs($cs1 - $hand) / $hand}]
    puts [format "handcalc-8.1: Cs1 %.2f fF, hand value %.1f fF, %.2f %% apart" \
        $cs1 $hand [expr {100 * $distance}]]
    if {$distance > 0.05} {
        error [format "Cs1 %.2f fF against %.1f fF from unit area and perimeter" $cs1 $hand]
    }
    expr {$distance <= 0.05}
} -result 1

file delete -force $scratch
cleanupTests
