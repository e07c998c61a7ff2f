# Tests of the sinc-cubed decimation check of the loop study

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set checkScript [file join $root model sinc_check.py]

# numpy's BLAS would otherwise start a thread a core
set env(OMP_NUM_THREADS) 1
set env(OPENBLAS_NUM_THREADS) 1

set scratchBase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchBase sinc_check_test.[pid]]
file mkdir $scratch

set pi [expr {acos(-1.0)}]
set samples 2048

# Helpers

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs the check with the arguments given and returns {exit stdout stderr}.
# A python3 that cannot be started is an error, so the test fails.
proc run_check {args} {
    global scratch checkScript
    set outputFile [file join $scratch stdout.txt]
    set errorFile [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec python3 $checkScript {*}$args > $outputFile 2> $errorFile} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trim [read_text $outputFile]] [string trim [read_text $errorFile]]]
}

# Exit status, stdout, count of stderr lines and stderr of a run that must fail
proc refusal {args} {
    lassign [run_check {*}$args] status output errors
    list $status $output [llength [split $errors \n]] $errors
}

# Value of "name = X" in the output of a single-file run
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

proc db {ratio} {
    expr {10.0 * log10($ratio)}
}

# Sinc-cubed droop |H(f)| at a bin of the 2048-sample record, 1 kHz a bin
proc droop {bin} {
    global pi samples
    set x [expr {$pi * $bin / double($samples)}]
    expr {abs(sin(8.0 * $x) / (8.0 * sin($x))) ** 3}
}

# Power of a sine of the given amplitude at a bin once decimated
proc tone_power {amplitude bin} {
    expr {($amplitude * [droop $bin]) ** 2 / 2.0}
}

# Record of cosines given as {bin amplitude phase} triples. Each is advanced
# by the filter's delay of 10.5 samples, so the decimated tones keep the
# phases given.
proc tones {args} {
    global pi samples
    set values {}
    for {set index 0} {$index < $samples} {incr index} {
        set value 0.0
        foreach {bin amplitude phase} $args {
            set value [expr {$value + $amplitude
                * cos(2.0 * $pi * $bin * ($index + 10.5) / $samples + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# Writes lines to a scratch file below a comment line and returns its path
proc write_record {name lines} {
    global scratch
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    puts $handle "# written by sinc_check.test"
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Gaussian samples of the given variance, by Box-Muller on Tcl's seeded rand()
proc gaussian {count variance} {
    global pi
    set sigma [expr {sqrt($variance)}]
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {$sigma * sqrt(-2.0 * log(rand()))}]
        set angle [expr {2.0 * $pi * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    lrange $values 0 [expr {$count - 1}]
}

# Records shared by several tests
set goodRecord [write_record good [tones 3 0.5 0.0 10 0.005 0.0]]
set insideRecord [write_record inside [tones 3 0.5 0.0 5 0.05 [expr {$pi / 2}]]]
set outsideRecord [write_record outside [tones 3 0.5 0.0 6 0.05 0.0]]

# Hand values
#
# The 2048 samples are taken as periodic, so a tone on bin k comes out of
# the decimation on bin k of the 256 samples, scaled by the droop H at k kHz
# and with no leakage of its own. The Hann window then spreads its power
# A^2 H^2 / 2 over bins k-1, k and k+1 as 1/6, 2/3 and 1/6. With the tone
# on bin 3 the signal bins are 1 to 5 and the noise bins 6 to 16, whose sum
# is scaled by 16/11.

test setup-1.1 {python3 runs and imports numpy} -body {
    exec python3 -c "import numpy; print('numpy', numpy.__version__)"
} -match glob -result {numpy *}

test hand-2.1 {sine at bin 3 with a tone 40 dB down at bin 10} -body {
    # signal = (0.5 H(3))^2 / 2 and noise = (0.005 H(10))^2 / 2 x 16/11, so
    # sndr = 40 + 20 log10(H(3) / H(10)) - 10 log10(16/11)
    #      = 40 + 0.0586 - 1.6273 = 38.43 dB
    set hand [expr {40.0 + 20.0 * log10([droop 3] / [droop 10]) - [db [expr {16.0 / 11.0}]]}]
    lassign [run_check $goodRecord] status output errors
    set sndr [figure $output sndr_db]
    puts [format "hand-2.1: sndr_db %s, hand value %.3f dB" $sndr $hand]
    list $status $errors [expr {abs($sndr - $hand) <= 0.1}]
} -result {0 {} 1}

test hand-2.2 {same record, signal and noise powers within 0.01 dB} -body {
    # 0.01 dB is well under the droop at 10 kHz (0.064 dB), so a missing
    # droop shows here
    set signalHand [tone_power 0.5 3]
    set noiseHand [expr {[tone_power 0.005 10] * 16.0 / 11.0}]
    lassign [run_check --powers $goodRecord] status output errors
    list $status $errors \
        [expr {abs([db [expr {[figure $output signal] / $signalHand}]]) <= 0.01}] \
        [expr {abs([db [expr {[figure $output noise] / $noiseHand}]]) <= 0.01}]
} -result {0 {} 1 1}

test hand-2.3 {tone 20 dB down at bin 5, the last signal bin} -body {
    # 5/6 of the bin 5 tone falls in bins 4 and 5, and 1/6 in bin 6. The two
    # tones are in quadrature, so in the shared bin 4 their powers add.
    set main [tone_power 0.5 3]
    set tone [tone_power 0.05 5]
    set hand [db [expr {($main + $tone * 5.0 / 6.0) / ($tone / 6.0 * 16.0 / 11.0)}]]
    lassign [run_check $insideRecord] status output errors
    set sndr [figure $output sndr_db]
    puts [format "hand-2.3: sndr_db %s, hand value %.3f dB" $sndr $hand]
    list $status $errors [expr {abs($sndr - $hand) <= 0.1}]
} -result {0 {} 1}

test hand-2.4 {tone 20 dB down at bin 6, the first noise bin} -body {
    # 1/6 of the bin 6 tone falls in bin 5 and 5/6 in bins 6 and 7
    set main [tone_power 0.5 3]
    set tone [tone_power 0.05 6]
    set hand [db [expr {($main + $tone / 6.0) / ($tone * 5.0 / 6.0 * 16.0 / 11.0)}]]
    lassign [run_check $outsideRecord] status output errors
    set sndr [figure $output sndr_db]
    puts [format "hand-2.4: sndr_db %s, hand value %.3f dB" $sndr $hand]
    list $status $errors [expr {abs($sndr - $hand) <= 0.1}]
} -result {0 {} 1}

test hand-2.5 {with --bin 8, a tone at bin 6 is signal and one at bin 5 is noise} -body {
    # Signal bins 6 to 10, noise bins 1 to 5 and 11 to 16
    set main [tone_power 0.5 8]
    set found {}
    foreach {bin phase signalShare} [list 6 [expr {$pi / 2}] [expr {5.0 / 6.0}] 5 0.0 [expr {1.0 / 6.0}]] {
        set tone [tone_power 0.05 $bin]
        set hand [db [expr {($main + $tone * $signalShare)
            / ($tone * (1.0 - $signalShare) * 16.0 / 11.0)}]]
        set path [write_record below_$bin [tones 8 0.5 0.0 $bin 0.05 $phase]]
        lassign [run_check --bin 8 $path] status output errors
        set sndr [figure $output sndr_db]
        puts [format "hand-2.5: tone at bin %d, sndr_db %s, hand value %.3f dB" $bin $sndr $hand]
        lappend found $status $errors [expr {abs($sndr - $hand) <= 0.1}]
    }
    set found
} -result {0 {} 1 0 {} 1}

test hand-2.6 {signal bins clipped at the band edges, DC and bin 17 left out} -body {
    # Bins 1 to 3 for the tone at bin 1 and 14 to 16 for bin 16, so 13 noise
    # bins and a fill of 16/13. The tone keeps 5/6 of its power in band.
    set found {}
    foreach bin {1 16} {
        set hand [db [expr {[tone_power 0.5 $bin] * 5.0 / 6.0
            / ([tone_power 0.005 10] * 16.0 / 13.0)}]]
        set path [write_record edge_$bin [tones $bin 0.5 0.0 10 0.005 0.0]]
        lassign [run_check --bin $bin $path] status output errors
        set sndr [figure $output sndr_db]
        puts [format "hand-2.6: tone at bin %d, sndr_db %s, hand value %.3f dB" $bin $sndr $hand]
        lappend found $status $errors [expr {abs($sndr - $hand) <= 0.1}]
    }
    set found
} -result {0 {} 1 0 {} 1}

# White noise
#
# Noise of variance s^2 puts s^2/1024 in each bin of the 2048 samples. The
# filter passes H^2 of it, and what folds in from around 256, 512 and
# 768 kHz is below 1e-6 of that, so the reported noise should be
# 16/11 x s^2/1024 x (sum of H^2 over bins 6 to 16). One record scatters by
# about 40 %, so we average 256 records, which leaves about 0.1 dB.

test noise-3.1 {in-band noise of white noise plus a sine, 256 records} -body {
    set variance 0.01
    set count 256
    set sum 0.0
    for {set bin 6} {$bin <= 16} {incr bin} {
        set sum [expr {$sum + [droop $bin] ** 2}]
    }
    set expected [expr {16.0 / 11.0 * $variance / 1024.0 * $sum}]

    expr {srand(9)}
    set sine [tones 3 0.5 0.0]
    set paths {}
    for {set record 0} {$record < $count} {incr record} {
        set values {}
        foreach value $sine noise [gaussian $samples $variance] {
            lappend values [expr {$value + $noise}]
        }
        lappend paths [write_record noise_$record $values]
    }

    lassign [run_check --powers {*}$paths] status output errors
    set total 0.0
    set found 0
    foreach {line path noise} [regexp -all -line -inline {^(.+): noise = (\S+)$} $output] {
        if {$path ne [lindex $paths $found]} {
            error "noise of $path where [lindex $paths $found] was due"
        }
        set total [expr {$total + $noise}]
        incr found
    }
    set distance [db [expr {$total / $found / $expected}]]
    puts [format "noise-3.1: mean noise %.4e, expected %.4e, %.3f dB apart" \
        [expr {$total / $found}] $expected $distance]
    list $status $errors $found [expr {abs($distance) <= 0.5}]
} -result {0 {} 256 1}

# Records that must be refused

set sineValues [tones 3 0.5 0.0]

test record-4.1 {garbled line} -body {
    refusal [file join $cases sinc_garbled.txt]
} -match glob -result {1 {} 1 {sinc_check: */sinc_garbled.txt: line 4: '1 -1' is not a number}}

test record-4.2 {empty file} -body {
    refusal [file join $cases sinc_empty.txt]
} -match glob -result {1 {} 1 {sinc_check: */sinc_empty.txt: 0 samples, expected 2048}}

test record-4.3 {a comment and no samples} -body {
    refusal [file join $cases sinc_comment.txt]
} -match glob -result {1 {} 1 {sinc_check: */sinc_comment.txt: 0 samples, expected 2048}}

test record-4.4 {missing file} -body {
    refusal [file join $scratch absent.txt]
} -match glob -result {1 {} 1 {sinc_check: no record file */absent.txt}}

test record-4.5 {2047 samples} -body {
    refusal [write_record short [lrange $sineValues 0 end-1]]
} -match glob -result {1 {} 1 {sinc_check: */short.txt: 2047 samples, expected 2048}}

test record-4.6 {2049 samples} -body {
    refusal [write_record long [concat $sineValues 0.0]]
} -match glob -result {1 {} 1 {sinc_check: */long.txt: 2049 samples, expected 2048}}

test record-4.7 {a nan line} -body {
    # Line 101 holds the 100th sample, below the comment line
    refusal [write_record nan [lreplace $sineValues 99 99 nan]]
} -match glob -result {1 {} 1 {sinc_check: */nan.txt: line 101: 'nan' is not a number}}

test record-4.8 {an inf line} -body {
    refusal [write_record inf [lreplace $sineValues 99 99 -inf]]
} -match glob -result {1 {} 1 {sinc_check: */inf.txt: line 101: '-inf' is not a number}}

test record-4.9 {a blank line in the middle} -body {
    refusal [write_record blank [linsert $sineValues 1023 ""]]
} -match glob -result {1 {} 1 {sinc_check: */blank.txt: line 1025: '' is not a number}}

test record-4.10 {all samples equal} -body {
    refusal [write_record equal [lrepeat $samples 1]]
} -match glob -result {1 {} 1 {sinc_check: */equal.txt: all 2048 samples are equal}}

test record-4.11 {1 and -1 in turn, which the filter cancels exactly} -body {
    refusal [write_record alternate [lrepeat [expr {$samples / 2}] 1 -1]]
} -match glob -result {1 {} 1 {sinc_check: */alternate.txt: all 256 decimated samples are equal}}

test record-4.12 {bytes that are not text} -body {
    set path [file join $scratch binary.txt]
    set handle [open $path wb]
    puts -nonewline $handle [binary format c* {-1 -2 0 1 -128 10}]
    close $handle
    refusal $path
} -match glob -result {1 {} 1 {sinc_check: */binary.txt: not a text file}}

# Several files

test files-5.1 {one line per file, in the order given} -body {
    lassign [run_check $outsideRecord $goodRecord $insideRecord] status output errors
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^(.+): sndr_db = (-?[0-9]+\.[0-9]{2})$} $line -> path sndr]} {
            error "unexpected line '$line'"
        }
        lappend found [file rootname [file tail $path]] [expr {round($sndr)}]
    }
    list $status $errors $found
} -result {0 {} {outside 19 good 38 inside 26}}

test files-5.2 {a garbled file among good ones fails the whole call} -body {
    refusal $goodRecord [file join $cases sinc_garbled.txt] $insideRecord
} -match glob -result {1 {} 1 {sinc_check: */sinc_garbled.txt: line 4: '1 -1' is not a number}}

test files-5.3 {a failing last file still leaves stdout empty} -body {
    refusal $goodRecord $insideRecord [write_record equal_last [lrepeat $samples -1]]
} -match glob -result {1 {} 1 {sinc_check: */equal_last.txt: all 2048 samples are equal}}

# Options

test options-6.1 {tone bin 17, past the band} -body {
    refusal --bin 17 $goodRecord
} -result {1 {} 1 {sinc_check: tone bin 17 is not within the band, bins 1 to 16}}

test options-6.2 {tone bin 0} -body {
    refusal --bin 0 $goodRecord
} -result {1 {} 1 {sinc_check: tone bin 0 is not within the band, bins 1 to 16}}

test options-6.3 {OSR 128 moves the band edge to bin 8} -body {
    refusal --osr 128 --bin 9 $goodRecord
} -result {1 {} 1 {sinc_check: tone bin 9 is not within the band, bins 1 to 8}}

test options-6.4 {OSR 256 leaves a band of 4 bins, all of them signal} -body {
    refusal --osr 256 $goodRecord
} -match glob -result {1 {} 1 {sinc_check: */good.txt: no in-band bin is left for noise}}

test options-6.5 {a tone bin that is not an integer} -body {
    refusal --bin 3.5 $goodRecord
} -match glob -result {1 {} 1 {sinc_check: *--bin*'3.5'*}}

test options-6.6 {an unknown option} -body {
    refusal --window flat $goodRecord
} -match glob -result {1 {} 1 {sinc_check: *--window*}}

test options-6.7 {no file} -body {
    refusal --bin 3
} -match glob -result {1 {} 1 {sinc_check: *FILE*}}

# Model bitstreams from tests/cases/make_bitstreams.tcl. The decimated and
# the direct SNDR of one record need not match, but a factor of 2 in either
# power (3 dB) or a lost noise fill (1.6 dB) would show.

source [file join $root model sndr.tcl]

foreach name {plan plan_noise onecdac2 single full_scale} {
    test model-7.$name "sinc_check within 1.5 dB of sndr.tcl on loop_bits_$name" -body {
        set path [file join $cases loop_bits_$name.txt]
        lassign [run_check $path] status output errors
        set decimated [figure $output sndr_db]
        set direct [dict get [sndr::analyse [sndr::read_record $path] 3] sndr_db]
        puts "model-7.$name: sinc_check $decimated dB, sndr.tcl [format %.2f $direct] dB"
        list $status $errors [expr {abs($decimated - $direct) <= 1.5}]
    } -result {0 {} 1}
}

file delete -force $scratch
cleanupTests
