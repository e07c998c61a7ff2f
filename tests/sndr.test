# Tests of model/sndr.tcl, the SNDR of a record on a Hann-windowed spectrum

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model sndr.tcl]
source $script

set cases [file join $root tests cases]
set scratchBase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchBase sndr_test.[pid]]
file mkdir $scratch

set pi [expr {acos(-1)}]

# Helpers

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc db {ratio} {
    return [expr {10.0 * log10($ratio)}]
}

proc near {got want tolerance} {
    if {abs($got - $want) <= $tolerance} {
        return 1
    }
    return "got $got, want $want within $tolerance"
}

proc near_fraction {got want fraction} {
    if {abs($got - $want) <= $fraction * abs($want)} {
        return 1
    }
    return "got $got, want $want within [expr {100 * $fraction}] %"
}

proc range {first last} {
    set values {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend values $i
    }
    return $values
}

# Sum of cosines given as flat triples: bin, amplitude, phase in radians
proc tones {samples triples} {
    global pi
    set values {}
    for {set n 0} {$n < $samples} {incr n} {
        set x 0.0
        foreach {bin amplitude phase} $triples {
            set x [expr {$x + $amplitude * cos(2.0 * $pi * $bin * $n / $samples + $phase)}]
        }
        lappend values $x
    }
    return $values
}

proc gaussian {sigma} {
    global pi
    return [expr {$sigma * sqrt(-2.0 * log(rand())) * cos(2.0 * $pi * rand())}]
}

# Record file lines, the first a comment, so sample i sits on line i + 2
proc record_lines {values} {
    set lines [list "# synthetic record written by tests/sndr.test"]
    foreach value $values {
        lappend lines [format %.17g $value]
    }
    return $lines
}

proc write_lines {name lines} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    foreach line $lines {
        puts $handle $line
    }
    close $handle
    return $path
}

proc write_record {name values} {
    return [write_lines $name [record_lines $values]]
}

proc analyse_file {path bin args} {
    return [sndr::analyse [sndr::read_record $path {*}$args] $bin]
}

# Runs the script as a command and returns {exit stdout stderr}
proc run_sndr {args} {
    global script scratch
    set outputFile [file join $scratch stdout.txt]
    set errorFile [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args > $outputFile 2> $errorFile} \
            message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [read_text $outputFile] [read_text $errorFile]]
}

# Exit 1, nothing on stdout, one stderr line that starts "sndr: " and names
# the file (when there is one) and the line (when given)
proc refused {result {path ""} {line ""}} {
    lassign $result status output errors
    set errors [string trimright $errors \n]
    set findings {}
    if {$status != 1} {
        lappend findings "exit $status"
    }
    if {$output ne ""} {
        lappend findings "stdout '[string trim $output]'"
    }
    if {![string match "sndr: *" $errors] || [string first \n $errors] >= 0} {
        lappend findings "stderr '$errors'"
    }
    if {$path ne "" && [string first [file tail $path] $errors] < 0} {
        lappend findings "file not named in '$errors'"
    }
    if {$line ne "" && ![regexp "\\m$line\\M" [string map [list $path ""] $errors]]} {
        lappend findings "line $line not named in '$errors'"
    }
    if {[llength $findings] == 0} {
        return 1
    }
    return [join $findings "; "]
}

proc printed {result} {
    lassign $result status output errors
    if {$status != 0 || $errors ne ""
            || ![regexp {^sndr_db = (-?[0-9]+\.[0-9]{2})\n$} $output -> figure]} {
        return "exit $status, stdout '$output', stderr '$errors'"
    }
    return $figure
}

# Records used by several groups
set mainRecord [tones 2048 {3 1.0 0.3 10 1e-3 1.1}]
set mainFile [write_record main.txt $mainRecord]
set mainResult [sndr::analyse $mainRecord 3]

# 20 log10(1 / 1e-3) = 60 dB, less 10 log10(16/11) = 1.627 dB for the fill
set mainDb [expr {60.0 - [db [expr {16.0 / 11}]]}]

# Spectrum scaling

test spectrum-1.1 {a unit cosine on bin 3 gives 1/12, 1/3, 1/12 in bins 2 to 4} -body {
    # centre |N/4|^2 and neighbours |N/8|^2, times 2 / (N * 3N/8)
    set spectrum [sndr::spectrum [tones 2048 {3 1.0 0.0}]]
    set others 0.0
    foreach bin [concat {0 1} [range 5 1024]] {
        set others [expr {max($others, [lindex $spectrum $bin])}]
    }
    list [llength $spectrum] [near [lindex $spectrum 2] [expr {1.0 / 12}] 1e-9] \
        [near [lindex $spectrum 3] [expr {1.0 / 3}] 1e-9] \
        [near [lindex $spectrum 4] [expr {1.0 / 12}] 1e-9] [expr {$others < 1e-12}]
} -result {1025 1 1 1 1}

# One tone in the band

test tone-1.2 {sine of 1 on bin 3 and 1e-3 on bin 10 within 0.1 dB of the hand value} -body {
    near [dict get $mainResult sndr_db] $mainDb 0.1
} -result 1

test tone-1.3 {signal A^2/2 and noise (At^2/2) 16/11 within 1 %} -body {
    list [near_fraction [dict get $mainResult signal] 0.5 0.01] \
        [near_fraction [dict get $mainResult noise] [expr {0.5e-6 * 16 / 11}] 0.01]
} -result {1 1}

test tone-1.4 {bins of k = 3 at OSR 64} -body {
    list [dict get $mainResult signal_bins] [dict get $mainResult noise_bins] \
        [dict get $mainResult band]
} -result [list {1 2 3 4 5} [range 6 16] 16]

# White noise and the fill

# Each record is 0.5 on bin 3 plus noise of sigma 0.01. One record's noise
# figure has a spread of 41 % (11 bins, of which neighbours correlate at 4/9
# in power under the Hann window), so 128 records bring it to 3.6 % and
# 0.5 dB is three sigma. The old figure is the 11 noise bins with no fill.
set noiseRecords 128
set sigma 0.01

proc noise_averages {} {
    global noiseAverages noiseRecords sigma
    if {[info exists noiseAverages]} {
        return $noiseAverages
    }
    expr {srand(20480)}
    set sine [tones 2048 {3 0.5 0.7}]
    set filled 0.0
    set unfilled 0.0
    for {set record 0} {$record < $noiseRecords} {incr record} {
        set values [lmap x $sine {expr {$x + [gaussian $sigma]}}]
        set filled [expr {$filled + [dict get [sndr::analyse $values 3] noise]}]
        set spectrum [sndr::spectrum $values]
        foreach bin [range 6 16] {
            set unfilled [expr {$unfilled + [lindex $spectrum $bin]}]
        }
    }
    set noiseAverages [list [expr {$filled / $noiseRecords}] [expr {$unfilled / $noiseRecords}]]
    return $noiseAverages
}

test noise-2.1 {noise of variance s^2 reads s^2/64 within 0.5 dB over 128 records} -body {
    # s^2 / 1024 a bin, over 16 bins
    set filled [lindex [noise_averages] 0]
    near [db [expr {$filled / ($sigma ** 2 / 64)}]] 0.0 0.5
} -result 1

test noise-2.2 {the 11 bins without the fill read 1.6 dB low, outside that window} -body {
    # 10 log10(11/16) = -1.627 dB
    set unfilled [lindex [noise_averages] 1]
    set offset [db [expr {$unfilled / ($sigma ** 2 / 64)}]]
    list [near $offset [db [expr {11.0 / 16}]] 0.5] [expr {abs($offset) > 0.5}]
} -result {1 1}

# Signal bin edges

# The tone goes in as a sine against the signal's cosine, so in bin 4, where
# both leak, their powers add with no cross term.
proc edge_result {bin} {
    global pi
    return [sndr::analyse [tones 2048 [list 3 1.0 0.0 $bin 0.1 [expr {-$pi / 2}]]] 3]
}

test edge-3.1 {tone on bin 5: 5/6 of it signal, 1/6 noise} -body {
    # signal 0.5 + (5/6)(0.005), noise (1/6)(0.005)(16/11), 26.19 dB
    set signal [expr {0.5 + 5.0 / 6 * 0.005}]
    set noise [expr {1.0 / 6 * 0.005 * 16 / 11}]
    set result [edge_result 5]
    list [near_fraction [dict get $result signal] $signal 0.01] \
        [near_fraction [dict get $result noise] $noise 0.01] \
        [near [dict get $result sndr_db] [db [expr {$signal / $noise}]] 0.1]
} -result {1 1 1}

test edge-3.2 {tone on bin 6: 1/6 of it signal, 5/6 noise} -body {
    # signal 0.5 + (1/6)(0.005), noise (5/6)(0.005)(16/11), 19.17 dB
    set signal [expr {0.5 + 1.0 / 6 * 0.005}]
    set noise [expr {5.0 / 6 * 0.005 * 16 / 11}]
    set result [edge_result 6]
    list [near_fraction [dict get $result signal] $signal 0.01] \
        [near_fraction [dict get $result noise] $noise 0.01] \
        [near [dict get $result sndr_db] [db [expr {$signal / $noise}]] 0.1]
} -result {1 1 1}

test edge-3.3 {the two differ by about 7 dB} -body {
    set difference [expr {[dict get [edge_result 5] sndr_db] - [dict get [edge_result 6] sndr_db]}]
    expr {$difference > 5.0 ? 1 : "difference $difference dB"}
} -result 1

# Signal bins clipped at the band edges

test clip-4.1 {k = 2: signal bins 1 to 4, fill 16/12} -body {
    # 60 dB - 10 log10(16/12) = 58.75 dB
    set result [sndr::analyse [tones 2048 {2 1.0 0.3 10 1e-3 1.1}] 2]
    list [dict get $result signal_bins] [dict get $result noise_bins] \
        [near [dict get $result sndr_db] [expr {60.0 - [db [expr {16.0 / 12}]]}] 0.1]
} -result [list {1 2 3 4} [range 5 16] 1]

test clip-4.2 {k = 1: signal bins 1 to 3, fill 16/13, the leak into bin 0 lost} -body {
    # signal 1/3 + 1/12 = 5/12, noise 0.5e-6 (16/13)
    # 60 dB + 10 log10(5/6) - 10 log10(16/13) = 58.31 dB
    set result [sndr::analyse [tones 2048 {1 1.0 0.3 10 1e-3 1.1}] 1]
    list [dict get $result signal_bins] [dict get $result noise_bins] \
        [near_fraction [dict get $result signal] [expr {5.0 / 12}] 0.01] \
        [near [dict get $result sndr_db] \
            [expr {60.0 + [db [expr {5.0 / 6}]] - [db [expr {16.0 / 13}]]}] 0.1]
} -result [list {1 2 3} [range 4 16] 1 1]

test clip-4.3 {k = 16, the top of the band: signal bins 14 to 16, the leak into 17 lost} -body {
    # as for k = 1, with the 1e-3 tone on bin 5: 58.31 dB
    set result [sndr::analyse [tones 2048 {16 1.0 0.3 5 1e-3 1.1}] 16]
    list [dict get $result signal_bins] [dict get $result noise_bins] \
        [near [dict get $result sndr_db] \
            [expr {60.0 + [db [expr {5.0 / 6}]] - [db [expr {16.0 / 13}]]}] 0.1]
} -result [list {14 15 16} [range 1 13] 1]

# Out of band and the tone bin

test band-5.1 {a tone of 0.5 on bin 18 does not count} -body {
    set result [sndr::analyse [tones 2048 {3 1.0 0.3 10 1e-3 1.1 18 0.5 0.2}] 3]
    list [near_fraction [dict get $result noise] [expr {0.5e-6 * 16 / 11}] 0.01] \
        [near [dict get $result sndr_db] $mainDb 0.1]
} -result {1 1}

test band-5.2 {a tone on bin 17 counts only by its leak into bin 16} -body {
    # noise (1/6)(0.01^2 / 2)(16/11) = 1.212e-5, against 0.5: 46.15 dB
    set result [sndr::analyse [tones 2048 {3 1.0 0.3 17 0.01 0.2}] 3]
    set noise [expr {1.0 / 6 * 0.5e-4 * 16 / 11}]
    list [near_fraction [dict get $result noise] $noise 0.01] \
        [near [dict get $result sndr_db] [db [expr {0.5 / $noise}]] 0.1]
} -result {1 1}

foreach {number bin} {3 0 4 17 5 three 6 3.5 7 -3} {
    test band-5.$number "tone bin '$bin' is refused" -body {
        sndr::analyse $mainRecord $bin
    } -returnCodes error -match glob -result *
}

foreach {number bin} {8 0 9 17 10 three} {
    test band-5.$number "tone bin '$bin' is refused on the command line" -body {
        refused [run_sndr -bin $bin $mainFile]
    } -result 1
}

# OSR and record length

# Tones of 1e-3 on bins 10 and 24 with the sine of 1 on bin 3. Bin 24 lies
# in the band of 32 bins only: 60 dB - 10 log10(2 x 32/27) = 56.25 dB.
set wideDb [expr {60.0 - [db [expr {2.0 * 32 / 27}]]}]
set wideRecord [tones 2048 {3 1.0 0.3 10 1e-3 1.1 24 1e-3 2.0}]
set wideFile [write_record wide.txt $wideRecord]
set longRecord [tones 4096 {3 1.0 0.3 10 1e-3 1.1 24 1e-3 2.0}]
set longFile [write_record long.txt $longRecord]

test osr-6.1 {2048 samples at OSR 32 take bins 1 to 32} -body {
    set result [sndr::analyse $wideRecord 3 32]
    list [dict get $result band] [dict get $result signal_bins] \
        [dict get $result noise_bins] [near [dict get $result sndr_db] $wideDb 0.1]
} -result [list 32 {1 2 3 4 5} [range 6 32] 1]

test osr-6.2 {the same record at OSR 64 leaves bin 24 out} -body {
    near [dict get [sndr::analyse $wideRecord 3] sndr_db] $mainDb 0.1
} -result 1

test osr-6.3 {4096 samples at OSR 64 take bins 1 to 32} -body {
    set result [analyse_file $longFile 3 4096]
    list [dict get $result band] [dict get $result signal_bins] \
        [dict get $result noise_bins] [near [dict get $result sndr_db] $wideDb 0.1]
} -result [list 32 {1 2 3 4 5} [range 6 32] 1]

test osr-6.4 {the command line at -osr 32, and at -samples 4096} -body {
    list [printed [run_sndr -osr 32 $wideFile]] \
        [printed [run_sndr -samples 4096 -osr 64 $longFile]] [printed [run_sndr $wideFile]]
} -result [list [format %.2f $wideDb] [format %.2f $wideDb] [format %.2f $mainDb]]

# Refused inputs

# Bad lines sit well inside a full record, so the count alone would not catch them
proc bad_record {name line text} {
    global mainRecord
    set lines [record_lines $mainRecord]
    return [write_lines $name [lreplace $lines $line-1 $line-1 $text]]
}

set badFiles [dict create]
dict set badFiles missing [list [file join $scratch absent.txt] ""]
dict set badFiles garbled [list [bad_record garbled.txt 1234 0.5.5] 1234]
dict set badFiles two_numbers [list [bad_record two_numbers.txt 345 "0.5 0.25"] 345]
dict set badFiles nan [list [bad_record nan.txt 777 nan] 777]
dict set badFiles inf [list [bad_record inf.txt 778 -inf] 778]
dict set badFiles overflow [list [bad_record overflow.txt 779 1e400] 779]
dict set badFiles blank [list [bad_record blank.txt 500 ""] 500]
dict set badFiles short [list [write_record short.txt [lrange $mainRecord 0 end-1]] ""]
dict set badFiles long [list [write_record long_by_one.txt [concat $mainRecord 0.0]] ""]
dict set badFiles empty [list [file join $cases sndr_empty.txt] ""]
dict set badFiles comments [list [file join $cases sndr_comments.txt] ""]

set number 1
dict for {name bad} $badFiles {
    lassign $bad path line
    test refuse-7.$number "$name file: read_record fails with sndr:" -body {
        sndr::read_record $path
    } -returnCodes error -match glob -result {sndr: *}
    incr number
    test refuse-7.$number "$name file: exit 1, message naming the file, no figure" -body {
        refused [run_sndr $path] $path $line
    } -result 1
    incr number
}

# Records that read but must not give a figure
set equalFile [write_record equal.txt [lrepeat 2048 0.25]]
set pureFile [write_record pure.txt [tones 2048 {3 1.0 0.3}]]

# One sample of 1 at n = 0, where the Hann window is zero, so every bin holds
# exactly zero
set hiddenFile [write_record hidden.txt [concat 1.0 [lrepeat 2047 0.0]]]

foreach {name path pattern} [list equal $equalFile {*2048 samples are equal*} \
        pure $pureFile * hidden $hiddenFile *] {
    test refuse-7.$number "$name record gives no figure" -body {
        analyse_file $path 3
    } -returnCodes error -match glob -result $pattern
    incr number
    test refuse-7.$number "$name record: exit 1, message, no figure" -body {
        refused [run_sndr $path] $path
    } -result 1
    incr number
}

foreach {name arguments} [list \
        "unknown option" [list -window hann $mainFile] \
        "option value missing at the end" [list $mainFile -osr] \
        "option value missing before the file" [list -bin $mainFile] \
        "OSR not a number" [list -osr sixty $mainFile] \
        "no file" {}] {
    test refuse-7.$number "$name: exit 1, message, no figure" -body {
        refused [run_sndr {*}$arguments]
    } -result 1
    incr number
}

# Accepted inputs

test read-8.1 {comment lines are skipped, also one that starts with blanks} -body {
    set lines [record_lines $mainRecord]
    set lines [linsert $lines 1000 "# a comment in the middle"]
    set lines [linsert $lines 2000 "   # one indented"]
    set path [write_lines comments.txt $lines]
    list [llength [sndr::read_record $path]] \
        [near [dict get [analyse_file $path 3] sndr_db] $mainDb 0.1] [printed [run_sndr $path]]
} -result [list 2048 1 [format %.2f $mainDb]]

# A bitstream of 256 ones and 256 minus ones, four periods on bin 4. Its odd
# harmonics m have amplitude 4 / (512 sin(pi m / 512)); m = 1 (bin 4) is
# signal, m = 3 (bin 12) noise in bins 1 and 7 to 16, m = 5 (bin 20) out of band.
# 20 log10(sin(3 pi / 512) / sin(pi / 512)) - 10 log10(16/11) = 7.91 dB
set squareLines [list "# square wave written by tests/sndr.test"]
for {set n 0} {$n < 2048} {incr n} {
    lappend squareLines [expr {$n % 512 < 256 ? 1 : -1}]
}
set squareFile [write_lines square.txt $squareLines]
set squareDb [expr {20.0 * log10(sin(3 * $pi / 512) / sin($pi / 512)) - [db [expr {16.0 / 11}]]}]

test read-8.2 {a bitstream of 1 and -1 reads as 1024 of each} -body {
    set values [sndr::read_record $squareFile]
    list [llength $values] [llength [lsearch -all -exact -real $values 1.0]] \
        [llength [lsearch -all -exact -real $values -1.0]]
} -result {2048 1024 1024}

test read-8.3 {the bitstream's SNDR at k = 4, by procedure and command} -body {
    list [near [dict get [analyse_file $squareFile 4] sndr_db] $squareDb 0.1] \
        [printed [run_sndr -bin 4 $squareFile]]
} -result [list 1 [format %.2f $squareDb]]

# One sample of 1 at n = 1024 among zeros, written in every number form the
# record allows. The spectrum is flat, so 5 signal bins go against 11 noise
# bins filled to 16: 10 log10(5/16) = -5.05 dB.
set impulseLines [list "# impulse written by tests/sndr.test"]
set forms [list 0 +0 -0 0. .0 0.0e0 0E+5 " 0 " "\t0"]
for {set n 0} {$n < 2048} {incr n} {
    lappend impulseLines [expr {$n == 1024 ? "+1.0e0" : [lindex $forms [expr {$n % [llength $forms]}]]}]
}
set impulseFile [write_lines impulse.txt $impulseLines]

test read-8.4 {one sample off a constant record is accepted, in every number form} -body {
    set values [sndr::read_record $impulseFile]
    list [llength $values] [expr {[lindex $values 1024] == 1.0}] \
        [near [dict get [sndr::analyse $values 3] sndr_db] [db [expr {5.0 / 16}]] 0.1] \
        [printed [run_sndr $impulseFile]]
} -result {2048 1 1 -5.05}

# Printed figure

test print-9.1 {one line, two decimals, the figure of analyse} -body {
    lassign [run_sndr $mainFile] status output errors
    list $status $output $errors
} -result [list 0 "sndr_db = [format %.2f [dict get $mainResult sndr_db]]\n" ""]

test print-9.2 {the printed figure is the hand value} -body {
    printed [run_sndr $mainFile]
} -result [format %.2f $mainDb]

test print-9.3 {the defaults are -bin 3 -osr 64 -samples 2048} -body {
    printed [run_sndr -bin 3 -osr 64 -samples 2048 $mainFile]
} -result [format %.2f $mainDb]

file delete -force $scratch
cleanupTests
