# Behavioural model of the sdm2 loop and the single-loop comparison filter

namespace eval loop {
    # Capacitors in units per side, the first loop as drawn
    variable defaults [dict create \
        loop plan amplitude_dbfs -4.4 bin 3 samples 2048 settle 128 seed 1 \
        perturb 1e-5 noise 0 gain_db Inf error {} \
        units {cs1 8 cdac1 4 ci1 32 cs2 8 cdac2 2 ci2 16} unit_ff 50.0 \
        vref 1.2 vcm 0.6 temperature 300.15 ota_density_nv 30.0 ota_ugf_mhz 24.0 \
        keep_states 0 linear {} input {} out {}]

    variable loops {plan single onecdac2}
    variable coefficients {plan {a1 a2 b1 b2} onecdac2 {a1 a2 b1 b2} single {h1 h2 d1 d2}}

    # Integrator 2 as first planned: one Cdac2 unit per side, resting at one reference
    variable oneUnitUnits {cs1 8 cdac1 4 ci1 32 cs2 4 cdac2 1 ci2 8}
}

proc loop::fail {message} {
    return -code error -errorcode {LOOP} "loop: $message"
}

proc loop::check_number {name value {low -inf} {high inf}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || $value < $low || $value > $high} {
        fail "$name '$value' must be a number from $low to $high"
    }
}

proc loop::check_integer {name value low} {
    if {![string is integer -strict $value] || $value < $low} {
        fail "$name '$value' must be an integer of at least $low"
    }
}

# Options over the defaults, each checked
proc loop::options {overrides} {
    variable defaults
    variable loops
    variable coefficients
    variable oneUnitUnits
    if {[llength $overrides] % 2} {
        fail "options must come in name and value pairs"
    }
    set options $defaults
    if {[dict exists $overrides loop] && [dict get $overrides loop] eq "onecdac2"} {
        dict set options units $oneUnitUnits
    }
    dict for {name value} $overrides {
        if {![dict exists $defaults $name]} {
            fail "unknown option $name"
        }
        if {$name in {units error} && [llength $value] % 2} {
            fail "$name '$value' must come in name and value pairs"
        }
        if {$name eq "units"} {
            set value [dict merge [dict get $options units] $value]
        }
        dict set options $name $value
    }

    if {[dict get $options loop] ni $loops} {
        fail "loop '[dict get $options loop]' is not one of $loops"
    }
    check_number amplitude_dbfs [dict get $options amplitude_dbfs] -inf 0
    check_integer samples [dict get $options samples] 2
    check_integer settle [dict get $options settle] 0
    check_integer bin [dict get $options bin] 1
    if {[dict get $options bin] >= [dict get $options samples] / 2} {
        fail "bin [dict get $options bin] is not below half of [dict get $options samples] samples"
    }
    check_integer seed [dict get $options seed] 0
    foreach name {perturb gain_db temperature ota_density_nv ota_ugf_mhz} {
        check_number $name [dict get $options $name] 0
    }
    foreach name {unit_ff vref} {
        check_number $name [dict get $options $name] 1e-6
    }
    check_number vcm [dict get $options vcm]
    foreach name {noise keep_states} {
        if {[dict get $options $name] ni {0 1}} {
            fail "$name '[dict get $options $name]' must be 0 or 1"
        }
    }
    dict for {name count} [dict get $options units] {
        if {$name ni {cs1 cdac1 ci1 cs2 cdac2 ci2}} {
            fail "unknown capacitor $name"
        }
        check_number "units of $name" $count 1e-3
    }
    set names [dict get $coefficients [dict get $options loop]]
    dict for {name value} [dict get $options error] {
        if {$name ni $names} {
            fail "coefficient '$name' is not one of $names"
        }
        check_number "error of $name" $value -0.5 0.5
    }
    if {[llength [dict get $options linear]] ni {0 2}} {
        fail "linear must be empty or {gain injected}"
    }
    return $options
}

# Loop coefficients from the capacitors; full scale is Vref Cdac1/Cs1
proc loop::coefficients {options} {
    dict with options {}
    dict with units {}
    set fullScale [expr {$vref * $cdac1 / $cs1}]
    set gain [expr {pow(10.0, $gain_db / 20.0)}]
    if {$loop eq "single"} {
        set pole [expr {1.0 - 1.0 / $gain}]
        set values [dict create h1 2.0 h2 -1.0 d1 [expr {2.0 * $pole}] d2 [expr {-$pole * $pole}]]
    } else {
        set a1 [expr {double($cs1) / $ci1}]
        set a2 [expr {double($cs2) / $ci2}]
        set values [dict create a1 $a1 a2 $a2 b1 1.0 \
            b2 [expr {$cdac2 * $vref / ($cs2 * $fullScale)}] \
            p1 [expr {1.0 - $a1 / $gain}] p2 [expr {1.0 - $a2 / $gain}]]
    }
    dict for {name relative} $error {
        dict set values $name [expr {[dict get $values $name] * (1.0 + $relative)}]
    }
    dict set values full_scale $fullScale
    return $values
}

# Input-referred noise per sample, in V^2 differential. kT/C counts both
# sides and both phases of the sampling and DAC capacitors. The OTA's
# density is sampled over the closed-loop noise bandwidth (pi/2) beta fu,
# and the charge it leaves on Cs and Cdac at the end of phase 2 refers to
# the integrator's input by (Cs + Cdac)/Cs.
proc loop::noise_sizes {options} {
    dict with options {}
    set kT [expr {1.380649e-23 * $temperature}]
    set density [expr {($ota_density_nv * 1e-9) ** 2}]
    set result [dict create]
    foreach stage {1 2} {
        set cs [expr {[dict get $units cs$stage] * $unit_ff * 1e-15}]
        set cdac [expr {[dict get $units cdac$stage] * $unit_ff * 1e-15}]
        set ci [expr {[dict get $units ci$stage] * $unit_ff * 1e-15}]
        set beta [expr {$ci / ($ci + $cs + $cdac)}]
        set ktc [expr {4.0 * $kT * ($cs + $cdac) / ($cs * $cs)}]
        set ota [expr {(($cs + $cdac) / $cs) ** 2 * $density * acos(-1.0) / 2.0 * $beta * $ota_ugf_mhz * 1e6}]
        dict set result ktc$stage $ktc
        dict set result ota$stage $ota
        dict set result total$stage [expr {$ktc + $ota}]
    }
    return $result
}

proc loop::gauss {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}
}

# Runs one record. Returns the bits after the settling periods and each
# state's least, greatest and mean value over them, in full-scale units.
proc loop::run {overrides} {
    set options [options $overrides]
    set coefficients [coefficients $options]
    dict with options {}
    dict with coefficients {}

    set sigma1 0.0
    set sigma2 0.0
    if {$noise} {
        set sizes [noise_sizes $options]
        set sigma1 [expr {sqrt([dict get $sizes total1]) / $full_scale}]
        set sigma2 [expr {sqrt([dict get $sizes total2]) / $full_scale}]
    }
    set quantizerGain 0.0
    set injected {}
    if {[llength $linear] == 2} {
        lassign $linear quantizerGain injected
    }
    expr {srand($seed)}

    set amplitude [expr {pow(10.0, $amplitude_dbfs / 20.0)}]
    set step [expr {2.0 * acos(-1.0) * $bin / $samples}]
    set total [expr {$settle + $samples}]
    set bits {}
    set states {}
    set first {}
    set second {}
    set v1 0.0
    set v2 0.0
    set q1 0.0
    set q2 0.0
    set e1 0.0
    set e2 0.0
    set charge2 0.0

    for {set n 0} {$n < $total} {incr n} {
        if {[llength $input]} {
            set u [expr {$n < [llength $input] ? [lindex $input $n] : 0.0}]
        } else {
            set u [expr {$amplitude * sin($step * ($n - $settle))}]
        }
        if {$perturb > 0.0} {
            set u [expr {$u + $perturb * [gauss]}]
        }
        if {$noise} {
            set u [expr {$u + $sigma1 * [gauss]}]
        }

        if {$loop eq "single"} {
            set state [expr {$d1 * $q1 + $d2 * $q2 + $h1 * $e1 + $h2 * $e2}]
        } else {
            set state $v2
        }
        if {[llength $linear]} {
            set y [expr {$quantizerGain * $state + ($n < [llength $injected] ? [lindex $injected $n] : 0.0)}]
        } else {
            set y [expr {$state >= 0.0 ? 1.0 : -1.0}]
        }

        if {$n >= $settle} {
            lappend bits $y
            if {$loop eq "single"} {
                lappend first $state
            } else {
                lappend first $v1
                lappend second $v2
            }
        }

        if {$loop eq "single"} {
            set q2 $q1
            set q1 $state
            set e2 $e1
            set e1 [expr {$u - $y}]
        } else {
            set x2 $v1
            if {$noise} {
                set x2 [expr {$x2 + $sigma2 * [gauss]}]
            }
            # A one-unit Cdac2 resting at one reference delivers 0 or 2 b2
            set feedback [expr {$loop eq "onecdac2" ? $b2 * (1.0 + $y) : $b2 * $y}]
            if {$n >= $settle} {
                set charge2 [expr {$charge2 + $feedback}]
            }
            set v2 [expr {$p2 * $v2 + $a2 * ($x2 - $feedback)}]
            set v1 [expr {$p1 * $v1 + $a1 * ($u - $b1 * $y)}]
        }
    }

    set result [dict create bits $bits full_scale $full_scale]
    if {$loop ne "single"} {
        dict set result dac2_mean [expr {$charge2 / $samples}]
    }
    foreach name {first second} {
        set values [set $name]
        if {[llength $values] == 0} {
            continue
        }
        set sorted [lsort -real $values]
        dict set result $name [dict create low [lindex $sorted 0] high [lindex $sorted end] \
            mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]]
        if {$keep_states} {
            dict set result ${name}_states $values
        }
    }
    return $result
}

# Swing of each integrator per side, in volts around VCM. A differential
# state v puts the sides at vcm +- v FS/2, so the lowest and highest side
# voltage come from the larger of the state's two excursions.
proc loop::swings {result {vcm 0.6}} {
    set half [expr {[dict get $result full_scale] / 2.0}]
    set names {first int1 second int2}
    if {![dict exists $result second]} {
        set names {first filter}
    }
    set lines {}
    foreach {key name} $names {
        set state [dict get $result $key]
        set peak [expr {max([dict get $state high], -[dict get $state low]) * $half}]
        lappend lines ${name}_low_v [format %.4f [expr {$vcm - $peak}]] \
            ${name}_high_v [format %.4f [expr {$vcm + $peak}]] \
            ${name}_offset_v [format %.4f [expr {[dict get $state mean] * $half}]]
    }
    # Mean DAC2 charge into integrator 2, in full-scale units at its input
    if {[dict exists $result dac2_mean]} {
        lappend lines int2_dac_offset_fs [format %.4f [dict get $result dac2_mean]]
    }
    return $lines
}

proc loop::write_bits {path bits options} {
    set handle [open $path w]
    set shown [dict remove $options out linear input keep_states]
    puts $handle "# Generated by model/loop.tcl with $shown"
    foreach bit $bits {
        puts $handle [expr {$bit > 0 ? 1 : -1}]
    }
    close $handle
}

proc loop::main {arguments} {
    if {[llength $arguments] % 2} {
        fail "options must come in pairs: -name value"
    }
    set overrides {}
    foreach {option value} $arguments {
        if {![string match -* $option]} {
            fail "'$option' is not an option"
        }
        dict set overrides [string range $option 1 end] $value
    }
    foreach name {linear input keep_states} {
        if {[dict exists $overrides $name]} {
            fail "-$name is for the study procedures, not the command line"
        }
    }
    set options [options $overrides]
    set result [run $options]
    if {[dict get $options out] ne ""} {
        write_bits [dict get $options out] [dict get $result bits] [options $overrides]
    }
    set lines {}
    foreach {name value} [swings $result [dict get $options vcm]] {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $argv} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
