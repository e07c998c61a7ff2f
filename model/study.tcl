# Loop study: each subcommand prints the figures of one part of doc/loop_study.rst

set modelDir [file dirname [file normalize [info script]]]
source [file join $modelDir loop.tcl]
source [file join $modelDir sndr.tcl]

namespace eval study {
    variable stimulus -4.4
    variable seeds 200
    variable otaLow 0.38
    variable otaHigh 0.82
    variable limitDb 65.0
}

# Statistics

proc study::mean {values} {
    if {[llength $values] == 0} {
        error "study: mean of no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Linear interpolation between order statistics, as numpy's default
proc study::percentile {values percent} {
    if {[llength $values] == 0} {
        error "study: percentile of no values"
    }
    if {![string is double -strict $percent] || !($percent >= 0 && $percent <= 100)} {
        error "study: percentile $percent is not within 0 to 100"
    }
    set sorted [lsort -real $values]
    set position [expr {$percent / 100.0 * ([llength $sorted] - 1)}]
    set below [expr {int(floor($position))}]
    set above [expr {min($below + 1, [llength $sorted] - 1)}]
    set fraction [expr {$position - $below}]
    expr {[lindex $sorted $below] * (1.0 - $fraction) + [lindex $sorted $above] * $fraction}
}

proc study::summary {values {limit {}}} {
    set sorted [lsort -real $values]
    set text [format "mean %.2f  p5 %.2f  p1 %.2f  min %.2f  max %.2f" [mean $values] \
        [percentile $values 5] [percentile $values 1] [lindex $sorted 0] [lindex $sorted end]]
    if {$limit ne ""} {
        set under 0
        foreach value $values {
            if {$value < $limit} {
                incr under
            }
        }
        append text [format "  under %g dB %d of %d" $limit $under [llength $values]]
    }
    return $text
}

# Records

proc study::sndr_of {overrides {osr 64}} {
    set result [loop::run $overrides]
    set bin [dict get [loop::options $overrides] bin]
    dict get [sndr::analyse [dict get $result bits] $bin $osr] sndr_db
}

# Seeds 1..count at one amplitude
proc study::over_seeds {overrides {count 200}} {
    set values {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend values [sndr_of [dict merge $overrides [list seed $seed]]]
    }
    return $values
}

# One record per seed with the amplitude stepped evenly over +-0.1 dB of
# the stimulus. The noiseless loop's mean moves by up to 2 dB between
# amplitudes 0.01 dB apart, so this mean stands beside the one at the
# stimulus alone.
proc study::over_amplitudes {overrides {count 200}} {
    variable stimulus
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set amplitude [expr {$stimulus - 0.1 + 0.2 * $index / ($count - 1)}]
        lappend values [sndr_of [dict merge $overrides [list seed [expr {$index + 1}] amplitude_dbfs $amplitude]]]
    }
    return $values
}

proc study::say {name value {format %.2f}} {
    puts [format "%-34s %s" $name [format $format $value]]
}

# Transfer functions of the linearised loops from their impulse responses

proc study::impulse {overrides gain which {length 8}} {
    set base [dict merge {settle 0 perturb 0 samples 64 bin 1} $overrides]
    if {$which eq "noise"} {
        dict set base linear [list $gain {1.0}]
        dict set base input [lrepeat 64 0.0]
    } else {
        dict set base linear [list $gain {}]
        dict set base input {1.0}
    }
    set response {}
    foreach value [lrange [dict get [loop::run $base] bits] 0 [expr {$length - 1}]] {
        lappend response [format %.6g [expr {abs($value) < 1e-12 ? 0.0 : $value}]]
    }
    return $response
}

# Largest difference in dB between |H| of a response and of a reference
# over the band, at 64 frequencies
proc study::response_error_db {response reference {osr 64}} {
    set pi [expr {acos(-1.0)}]
    set worst 0.0
    for {set index 1} {$index <= 64} {incr index} {
        set omega [expr {$pi / $osr * $index / 64.0}]
        set magnitudes {}
        foreach taps [list $response $reference] {
            set real 0.0
            set imaginary 0.0
            set delay 0
            foreach tap $taps {
                set real [expr {$real + $tap * cos($omega * $delay)}]
                set imaginary [expr {$imaginary - $tap * sin($omega * $delay)}]
                incr delay
            }
            lappend magnitudes [expr {hypot($real, $imaginary)}]
        }
        lassign $magnitudes measured wanted
        set worst [expr {max($worst, abs(20.0 * log10($measured / $wanted)))}]
    }
    return $worst
}

proc study::transfer {} {
    set gain [expr {1.0 / (0.25 * 0.5)}]
    foreach {name overrides quantizerGain stfReference} [list \
            plan {loop plan} $gain {0 0 1} \
            single {loop single} 1.0 {0 2 -1}] {
        set ntf [impulse $overrides $quantizerGain noise]
        set stf [impulse $overrides $quantizerGain signal]
        puts "$name loop, quantizer gain [format %g $quantizerGain]"
        puts "  NTF taps $ntf"
        puts "  STF taps $stf"
        say "  NTF against (1 - z^-1)^2, dB" [response_error_db $ntf {1 -2 1}] %.2e
        say "  STF against reference, dB" [response_error_db $stf $stfReference] %.2e
    }

    # The thesis's STF is not a pure delay; its in-band gain against z^-2
    say "  single STF against z^-2, dB" [response_error_db {0 2 -1} {0 0 1}] %.4f
}

# Effective quantizer gain and error power of a run kept with its states:
# y = k s + e with k the least-squares gain, so e is uncorrelated with s
proc study::linearise {result loop} {
    set states [dict get $result [expr {$loop eq "single" ? "first_states" : "second_states"}]]
    set bits [dict get $result bits]
    set cross 0.0
    set square 0.0
    foreach bit $bits state $states {
        set cross [expr {$cross + $bit * $state}]
        set square [expr {$square + $state * $state}]
    }
    set gain [expr {$cross / $square}]
    set error 0.0
    foreach bit $bits state $states {
        set error [expr {$error + ($bit - $gain * $state) ** 2}]
    }
    list $gain [expr {$error / [llength $bits]}]
}

proc study::osr {} {
    set amplitude_dbfs -6.0
    set signal [expr {pow(10.0, $amplitude_dbfs / 10.0) / 2.0}]
    set pi [expr {acos(-1.0)}]
    set octaves {16 32 64 128 256}
    puts "65536 samples after 128 settling, $amplitude_dbfs dBFS at bin 41, seed 1, no noise"
    foreach loop {plan single} {
        set result [loop::run [list loop $loop amplitude_dbfs $amplitude_dbfs samples 65536 bin 41 keep_states 1]]
        lassign [linearise $result $loop] gain errorPower
        set loopGain [expr {$loop eq "single" ? $gain : $gain * 0.25 * 0.5}]
        puts "$loop loop: effective quantizer gain [format %.3f $gain], loop gain g = [format %.3f $loopGain],\
            error power [format %.3f $errorPower] (1/3 for a uniform error)"
        puts [format "  %5s %9s %9s %11s %12s %12s" OSR "SNDR dB" "slope dB" "textbook dB" "linear 1/3" "linear fit"]
        set previous {}
        foreach osr $octaves {
            set measured [dict get [sndr::analyse [dict get $result bits] 41 $osr] sndr_db]
            # 6.02 N + 1.76 - 12.9 + 50 log10(OSR) for a sine of peak 2, moved to our amplitude
            set textbook [expr {6.02 + 1.76 - 12.9 + 50.0 * log10($osr) + $amplitude_dbfs - 20.0 * log10(2.0)}]
            # Linear model, second reference document section 3.1.1: e^2 pi^4 / (5 OSR^5)
            set shaping [expr {$pi ** 4 / (5.0 * $osr ** 5)}]
            set linear [expr {10.0 * log10($signal / ($shaping / 3.0))}]
            set fitted [expr {10.0 * log10($signal / ($errorPower * $shaping / ($loopGain * $loopGain)))}]
            set slope [expr {$previous eq "" ? "" : [format %.1f [expr {$measured - $previous}]]}]
            puts [format "  %5d %9.2f %9s %11.2f %12.2f %12.2f" $osr $measured $slope $textbook $linear $fitted]
            set previous $measured
        }
        largest_error [dict get $result bits] 41 256
    }
}

# Largest error bin in the band and its share of the in-band error
proc study::largest_error {bits bin osr} {
    set powers [sndr::spectrum $bits]
    set band [expr {[llength $bits] / (2 * $osr)}]
    set total 0.0
    set worst 0
    for {set index 1} {$index <= $band} {incr index} {
        if {abs($index - $bin) <= 2} {
            continue
        }
        set total [expr {$total + [lindex $powers $index]}]
        if {$worst == 0 || [lindex $powers $index] > [lindex $powers $worst]} {
            set worst $index
        }
    }
    puts [format "  at OSR %d the largest error bin is %d, %.1f dB under the signal, %.1f %% of the in-band error" \
        $osr $worst [expr {10.0 * log10([lindex $powers $bin] / [lindex $powers $worst])}] \
        [expr {100.0 * [lindex $powers $worst] / $total}]]
}

# In-band input-referred noise of the present sizes, in uV
proc study::noise_table {overrides} {
    set options [loop::options $overrides]
    set sizes [loop::noise_sizes $options]
    set inBand [expr {1e6 / sqrt(64.0)}]
    foreach {name key} {"kT/C of Cs1 and Cdac1" ktc1 "OTA 1, sampled" ota1 "integrator 1 in all" total1
            "kT/C of Cs2 and Cdac2, at v1" ktc2 "OTA 2, sampled, at v1" ota2} {
        say "  $name, uVrms in band" [expr {sqrt([dict get $sizes $key]) * $inBand}] %.1f
    }
}

proc study::sizes {label overrides} {
    variable stimulus
    variable limitDb
    puts "$label: [dict get [loop::options $overrides] units]"
    noise_table $overrides
    set base [dict merge $overrides [list amplitude_dbfs $stimulus]]
    set quiet [over_seeds $base]
    set noisy [over_seeds [dict merge $base {noise 1}]]
    puts "  at $stimulus dBFS, seeds 1 to 200"
    puts "    no noise:   [summary $quiet $limitDb]"
    puts "    with noise: [summary $noisy $limitDb]"
    set loss [expr {[mean $quiet] - [mean $noisy]}]
    say "    mean loss, dB" $loss
    set quietSpread [over_amplitudes $overrides]
    set noisySpread [over_amplitudes [dict merge $overrides {noise 1}]]
    puts [format "  200 records over %.1f to %.1f dBFS" [expr {$stimulus - 0.1}] [expr {$stimulus + 0.1}]]
    puts "    no noise:   [summary $quietSpread $limitDb]"
    puts "    with noise: [summary $noisySpread $limitDb]"
    set spreadLoss [expr {[mean $quietSpread] - [mean $noisySpread]}]
    say "    mean loss, dB" $spreadLoss
    expr {max($loss, $spreadLoss)}
}

# The linearised loop passes the input noise through its STF and shapes
# the rest away, so its in-band SNR must match the one expected from the noise sizes
proc study::noise_check {} {
    variable stimulus
    set overrides [list amplitude_dbfs $stimulus noise 1 perturb 0 linear {8.0 {}}]
    set options [loop::options $overrides]
    set sigma [expr {sqrt([dict get [loop::noise_sizes $options] total1]) / 0.6}]
    set hand [expr {10.0 * log10(pow(10.0, $stimulus / 10.0) / 2.0 / ($sigma * $sigma / 64.0))}]
    set values {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        lappend values [sndr_of [dict merge $overrides [list seed $seed]]]
    }
    puts [format "linear loop with noise, seeds 1 to 20: SNR %.2f dB, expected from the sizes %.2f dB" \
        [mean $values] $hand]
}

proc study::spread {} {
    puts "Noise: OTA [dict get $loop::defaults ota_density_nv] nV/rtHz differential at the input,\
        [dict get $loop::defaults ota_ugf_mhz] MHz, [dict get $loop::defaults temperature] K,\
        Cu [dict get $loop::defaults unit_ff] fF"
    set loss [sizes "present sizes" {}]
    if {$loss > 1.5} {
        puts "decision: the loss of [format %.2f $loss] dB is over 1.5 dB, so Cs1, Cdac1 and Ci1 grow by 1.5 times"
        sizes "grown sizes" {units {cs1 12 cdac1 6 ci1 48}}
    } else {
        puts "decision: the loss of [format %.2f $loss] dB is not over 1.5 dB, so the sizes stay"
    }

    noise_check

    # The plan's planning run used 0.6 FS (-4.437 dBFS)
    set planned [over_seeds [list amplitude_dbfs [expr {20.0 * log10(0.6)}]]]
    puts "at 0.6 FS, seeds 1 to 200, no noise: [summary $planned]"
}

# Integrator swings

# Worst side voltages over seeds 1..count, with the mean SNDR
proc study::worst_swings {overrides {count 20}} {
    set worst [dict create]
    set values {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set options [dict merge $overrides [list seed $seed]]
        set result [loop::run $options]
        lappend values [dict get [sndr::analyse [dict get $result bits] [dict get [loop::options $options] bin]] sndr_db]
        foreach {name value} [loop::swings $result] {
            if {![dict exists $worst $name]} {
                dict set worst $name $value
            } elseif {[string match *_low_v $name]} {
                dict set worst $name [expr {min([dict get $worst $name], $value)}]
            } elseif {[string match *_high_v $name]} {
                dict set worst $name [expr {max([dict get $worst $name], $value)}]
            } elseif {abs($value) > abs([dict get $worst $name])} {
                dict set worst $name $value
            }
        }
    }
    list $worst [mean $values]
}

proc study::swing {} {
    variable otaLow
    variable otaHigh
    puts "Worst per side over seeds 1 to 20, VCM 0.6 V, OTA range $otaLow V to $otaHigh V;\
        margin is the nearer distance to that range, negative outside it"
    puts [format "%-30s %6s %7s %7s %7s %8s %7s %7s %7s %8s %9s %7s" case dBFS \
        "int1 lo" "int1 hi" margin "offset" "int2 lo" "int2 hi" margin "offset" "DAC2 FS" "SNDR"]
    foreach {name overrides} {
        "plan, Cdac2 2 units" {}
        "one-unit Cdac2" {loop onecdac2}
        "a1 0.2, b2 0.4" {units {ci1 40 cs2 10 cdac2 2 ci2 20}}
        "a1 1/6, b2 1/3" {units {ci1 48 cs2 12 cdac2 2 ci2 24}}
        "a1 0.2, b2 0.4, a2 0.25" {units {ci1 40 cs2 10 cdac2 2 ci2 40}}
        "single-loop filter" {loop single}
    } {
        foreach amplitude {-4.4 -1.0} {
            lassign [worst_swings [dict merge $overrides [list amplitude_dbfs $amplitude]]] worst sndrMean
            set fields {}
            foreach stage {int1 int2} {
                if {![dict exists $worst ${stage}_low_v]} {
                    set stage filter
                }
                set low [dict get $worst ${stage}_low_v]
                set high [dict get $worst ${stage}_high_v]
                set margin [expr {min($low - $otaLow, $otaHigh - $high)}]
                lappend fields [format "%7.3f %7.3f %7.3f %8.4f" $low $high $margin [dict get $worst ${stage}_offset_v]]
            }
            if {[dict exists $worst int2_dac_offset_fs]} {
                set dac [format %9.3f [dict get $worst int2_dac_offset_fs]]
            } else {
                set fields [lrange $fields 0 0]
                lappend fields [format "%7s %7s %7s %8s" - - - -]
                set dac [format %9s -]
            }
            puts [format "%-30s %6.1f %s %s %s %7.2f" $name $amplitude {*}$fields $dac $sndrMean]
        }
    }

    # Scaling moves the noise of integrator 2 and its DAC up against the input
    variable stimulus
    variable limitDb
    puts "With noise at $stimulus dBFS, seeds 1 to 200"
    foreach {name overrides} {
        "plan" {}
        "a1 0.2, b2 0.4" {units {ci1 40 cs2 10 cdac2 2 ci2 20}}
        "a1 1/6, b2 1/3" {units {ci1 48 cs2 12 cdac2 2 ci2 24}}
        "a1 0.2, b2 0.4, a2 0.25" {units {ci1 40 cs2 10 cdac2 2 ci2 40}}
    } {
        set values [over_seeds [dict merge $overrides [list amplitude_dbfs $stimulus noise 1]]]
        puts [format "  %-26s %s" $name [summary $values $limitDb]]
    }
}

# Our loop against the single-loop filter

# Mean SNDR over the amplitude set, with and without a change
proc study::sensitivity {loop names} {
    set base [list loop $loop]
    set reference [mean [over_amplitudes $base]]
    puts [format "%s loop: mean SNDR %.2f dB over the amplitude set, no noise" $loop $reference]
    foreach name $names {
        foreach relative {-0.01 0.01} {
            set value [mean [over_amplitudes [dict merge $base [list error [list $name $relative]]]]]
            puts [format "  %-4s %+3.0f %%   %6.2f dB  change %+6.2f dB" $name [expr {100 * $relative}] \
                $value [expr {$value - $reference}]]
        }
    }
    foreach gain {40 50 60} {
        set value [mean [over_amplitudes [dict merge $base [list gain_db $gain]]]]
        puts [format "  OTA gain %d dB   %6.2f dB  change %+6.2f dB" $gain $value [expr {$value - $reference}]]
    }
}

proc study::compare {} {
    sensitivity plan {a1 a2 b1 b2}
    sensitivity single {h1 h2 d1 d2}
}

# sinc_check against sndr.tcl

proc study::sinc {} {
    variable stimulus
    set folder [file join build study sinc]
    file delete -force $folder
    file mkdir $folder

    # 300 records of four kinds, each with seeds of its own
    set files {}
    set index 0
    foreach {kind count overrides} [list \
            plan 100 [list amplitude_dbfs $stimulus] \
            plan_noise 100 [list amplitude_dbfs $stimulus noise 1] \
            full_noise 50 {amplitude_dbfs -1.0 noise 1} \
            single 50 [list loop single amplitude_dbfs $stimulus]] {
        for {set count_index 0} {$count_index < $count} {incr count_index} {
            incr index
            set options [loop::options [dict merge $overrides [list seed $index]]]
            set path [file join $folder [format %s_%03d.txt $kind $index]]
            loop::write_bits $path [dict get [loop::run $options] bits] $options
            lappend files $path
        }
    }

    set output [exec python3 model/sinc_check.py {*}$files]
    set differences {}
    set outside 0
    foreach line [split $output \n] {
        if {![regexp {^(\S+): sndr_db = (\S+)$} $line -> path sincDb]} {
            error "study: unparsed sinc_check line '$line'"
        }
        set direct [sndr::analyse [sndr::read_record $path] 3]
        set difference [expr {$sincDb - [dict get $direct sndr_db]}]
        lappend differences $difference
        if {abs($difference) > 1.5} {
            incr outside
        }
    }
    if {[llength $differences] != [llength $files]} {
        error "study: [llength $differences] sinc_check figures for [llength $files] records"
    }
    set magnitudes [lmap value $differences {expr {abs($value)}}]
    puts "sinc_check minus sndr.tcl over [llength $files] model records, dB"
    puts "  [summary $differences]"
    puts [format "  rms %.3f  largest magnitude %.3f  outside 1.5 dB %d of %d" \
        [expr {sqrt([mean [lmap value $differences {expr {$value * $value}}]])}] \
        [lindex [lsort -real $magnitudes] end] $outside [llength $files]]
}

# Benchmark

proc study::bench {} {
    set start [clock microseconds]
    set runs {}
    for {set seed 1} {$seed <= 200} {incr seed} {
        lappend runs [loop::run [list seed $seed noise 1]]
    }
    set loopSeconds [expr {([clock microseconds] - $start) * 1e-6}]
    set start [clock microseconds]
    foreach result $runs {
        sndr::analyse [dict get $result bits] 3
    }
    set sndrSeconds [expr {([clock microseconds] - $start) * 1e-6}]
    puts "200 records of 2176 periods with noise, one core"
    say "  loop model, s" $loopSeconds
    say "  SNDR of the 200 records, s" $sndrSeconds
}

proc study::main {arguments} {
    set names {transfer osr spread swing compare sinc bench}
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni $names} {
        error "usage: tclsh model/study.tcl NAME, NAME one of $names"
    }
    [lindex $arguments 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
