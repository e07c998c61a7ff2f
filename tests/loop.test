# Tests of model/loop.tcl, the behavioural model of the sdm2 loop

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model loop.tcl]
source $script
source [file join $root model sndr.tcl]

set scratchBase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchBase loop_test.[pid]]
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

proc near_fraction {got want fraction} {
    if {abs($got - $want) <= $fraction * abs($want)} {
        return 1
    }
    return "got $got, want $want within [expr {100 * $fraction}] %"
}

proc within {got low high} {
    if {$got >= $low && $got <= $high} {
        return 1
    }
    return "got $got, want $low to $high"
}

# Every tap of a response against the wanted taps, zeros after them
proc taps_near {got want tolerance} {
    set misses {}
    set index 0
    foreach value $got {
        set wanted [expr {$index < [llength $want] ? [lindex $want $index] : 0.0}]
        if {abs($value - $wanted) > $tolerance} {
            lappend misses "tap $index $value, want $wanted"
        }
        incr index
    }
    if {[llength $misses] == 0} {
        return 1
    }
    return [join $misses "; "]
}

proc coefficient {overrides name} {
    dict get [loop::coefficients [loop::options $overrides]] $name
}

proc swing {overrides name} {
    dict get [loop::swings [loop::run $overrides]] $name
}

proc impulse {overrides} {
    dict get [loop::run [dict merge {settle 0 perturb 0 samples 64 bin 1} $overrides]] bits
}

proc sndr_db {overrides bin {osr 64}} {
    dict get [sndr::analyse [dict get [loop::run $overrides] bits] $bin $osr] sndr_db
}

proc average_sndr {overrides seeds} {
    set total 0.0
    foreach seed $seeds {
        set total [expr {$total + [sndr_db [dict merge $overrides [list seed $seed]] 3]}]
    }
    return [expr {$total / [llength $seeds]}]
}

# Runs the script as a command and returns {exit stdout stderr}
proc run_loop {args} {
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

# Exit 1, nothing on stdout, one stderr line that starts "loop: "
proc refused {result} {
    lassign $result status output errors
    set errors [string trimright $errors \n]
    set findings {}
    if {$status != 1} {
        lappend findings "exit $status"
    }
    if {$output ne ""} {
        lappend findings "stdout '[string trim $output]'"
    }
    if {![string match "loop: *" $errors] || [string first \n $errors] >= 0} {
        lappend findings "stderr '$errors'"
    }
    if {[llength $findings] == 0} {
        return 1
    }
    return [join $findings "; "]
}

set swingNames [list int1_low_v int1_high_v int1_offset_v int2_low_v int2_high_v int2_offset_v \
    int2_dac_offset_fs]

# Exit 0, nothing on stderr, and the names of the "name = value" lines
proc printed_names {result} {
    lassign $result status output errors
    if {$status != 0 || $errors ne ""} {
        return "exit $status, stderr '$errors'"
    }
    set names {}
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^(\w+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            return "line '$line'"
        }
        lappend names $name
    }
    return $names
}

# Coefficients

test coefficients-1.1 {plan units give a1 .25, a2 .5, b1 1, b2 .5, full scale 0.6 V} -body {
    # a1 = 8/32, a2 = 8/16, b2 = 2 x 1.2 / (8 x 0.6), full scale 1.2 x 4/8
    set values [loop::coefficients [loop::options {}]]
    lmap name {a1 a2 b1 b2 full_scale} {near [dict get $values $name] \
        [dict get {a1 0.25 a2 0.5 b1 1.0 b2 0.5 full_scale 0.6} $name] 1e-12}
} -result {1 1 1 1 1}

test coefficients-1.2 {gain 40 dB leaks p1 = 0.9975 and p2 = 0.995} -body {
    # p = 1 - a / 100
    list [near [coefficient {gain_db 40} p1] 0.9975 1e-12] \
        [near [coefficient {gain_db 40} p2] 0.995 1e-12]
} -result {1 1}

test coefficients-1.3 {infinite gain leaves no leak} -body {
    list [coefficient {gain_db Inf} p1] [coefficient {gain_db Inf} p2]
} -result {1.0 1.0}

test coefficients-1.4 {error of +1 % on a1 gives 0.2525} -body {
    # 0.25 x 1.01
    near [coefficient {error {a1 0.01}} a1] 0.2525 1e-12
} -result 1

test coefficients-1.5 {single loop at 40 dB: d1 = 1.98, d2 = -0.9801} -body {
    # pole 1 - 1/100 = 0.99, d1 = 2 x 0.99, d2 = -0.99^2
    list [near [coefficient {loop single gain_db 40} d1] 1.98 1e-12] \
        [near [coefficient {loop single gain_db 40} d2] -0.9801 1e-12]
} -result {1 1}

# Noise sizes

set sizes [loop::noise_sizes [loop::options {}]]
set kT [expr {1.380649e-23 * 300.15}]

test noise-2.1 {kT/C of integrator 1 is 4kT (400 + 200 fF) / (400 fF)^2} -body {
    # 4 x 4.144e-21 x 600e-15 / 1.6e-25 = 6.216e-8 V^2
    near_fraction [dict get $sizes ktc1] [expr {4.0 * $kT * 600e-15 / (400e-15) ** 2}] 1e-6
} -result 1

test noise-2.2 {OTA 1 term is 1.5^2 (30 nV)^2 pi/2 (1600/2200) 24 MHz} -body {
    # 2.25 x 9e-16 x 1.5708 x 0.7273 x 24e6 = 5.552e-8 V^2
    set ota [expr {1.5 ** 2 * (30e-9) ** 2 * acos(-1.0) / 2.0 * 1600.0 / 2200.0 * 24e6}]
    list [near_fraction [dict get $sizes ota1] $ota 1e-6] \
        [near_fraction [dict get $sizes total1] [expr {$ota + 4.0 * $kT * 600e-15 / (400e-15) ** 2}] 1e-6]
} -result {1 1}

test noise-2.3 {doubling the unit capacitor halves kT/C and leaves the OTA term} -body {
    # 4kT 2C / (2Cs)^2; beta and (Cs + Cdac)/Cs do not change
    set doubled [loop::noise_sizes [loop::options {unit_ff 100.0}]]
    list [near_fraction [dict get $doubled ktc1] [expr {[dict get $sizes ktc1] / 2.0}] 1e-9] \
        [near_fraction [dict get $doubled ktc2] [expr {[dict get $sizes ktc2] / 2.0}] 1e-9] \
        [near_fraction [dict get $doubled ota1] [dict get $sizes ota1] 1e-9]
} -result {1 1 1}

# Linearised loops

# With the quantizer replaced by a gain of 8, a2 x 8 = 4, so the filter
# reduces to Y = z^-2 U + (1 - z^-1)^2 E.
test linear-3.1 {plan loop at gain 8: NTF 1 -2 1} -body {
    taps_near [impulse [list linear {8.0 {1.0}} input [lrepeat 64 0.0]]] {1 -2 1} 1e-9
} -result 1

test linear-3.2 {plan loop at gain 8: STF z^-2} -body {
    taps_near [impulse {linear {8.0 {}} input {1.0}}] {0 0 1} 1e-9
} -result 1

# H = 2 z^-1 - z^-2 with unity gain gives Y = H U + (1 - H) E
test linear-3.3 {single loop at gain 1: NTF 1 -2 1} -body {
    taps_near [impulse [list loop single linear {1.0 {1.0}} input [lrepeat 64 0.0]]] {1 -2 1} 1e-9
} -result 1

test linear-3.4 {single loop at gain 1: STF 0 2 -1} -body {
    taps_near [impulse {loop single linear {1.0 {}} input {1.0}}] {0 2 -1} 1e-9
} -result 1

# Bits

set planRun [loop::run {}]
set planBits [dict get $planRun bits]

test bits-4.1 {the default record is 2048 values of exactly 1.0 or -1.0} -body {
    set others [lmap bit $planBits {expr {$bit == 1.0 || $bit == -1.0 ? [continue] : $bit}}]
    list [llength $planBits] [lrange $others 0 4]
} -result {2048 {}}

test bits-4.2 {the same seed gives the same bits} -body {
    expr {[dict get [loop::run {seed 1}] bits] eq $planBits}
} -result 1

test bits-4.3 {seeds 1 and 2 give different bits} -body {
    expr {[dict get [loop::run {seed 2}] bits] ne $planBits}
} -result 1

# Swings

set planSwings [loop::swings $planRun]
set oneUnitSwings [loop::swings [loop::run {loop onecdac2}]]

test swing-5.1 {plan loop at -4.4 dBFS: integrator 1 within 0.38 to 0.82 V a side} -body {
    list [within [dict get $planSwings int1_low_v] 0.38 0.82] \
        [within [dict get $planSwings int1_high_v] 0.38 0.82]
} -result {1 1}

test swing-5.2 {plan loop: integrator 1 offset within 2 mV, DAC2 offset within 0.02 FS} -body {
    list [near [dict get $planSwings int1_offset_v] 0.0 0.002] \
        [near [dict get $planSwings int2_dac_offset_fs] 0.0 0.02]
} -result {1 1}

# One unit resting at one reference delivers 0 or 2 b2 = 1 FS, 0.5 FS on
# average, which integrator 1 must hold: 0.5 x 0.6 V / 2 = 0.15 V a side.
test swing-5.3 {onecdac2: 0.5 FS into integrator 2} -body {
    near [dict get $oneUnitSwings int2_dac_offset_fs] 0.5 0.02
} -result 1

test swing-5.4 {onecdac2: integrator 1 offset near 0.15 V} -body {
    near [dict get $oneUnitSwings int1_offset_v] 0.15 0.005
} -result 1

test swing-5.5 {onecdac2: integrator 1 leaves 0.38 to 0.82 V} -body {
    expr {[dict get $oneUnitSwings int1_low_v] < 0.38 || [dict get $oneUnitSwings int1_high_v] > 0.82}
} -result 1

# SNDR

# The record of study::osr: -6 dBFS on bin 41 of 65536 samples, seed 1, no
# noise. The study reads 69.8 dB from it at OSR 64, and an octave of OSR is
# worth 15 dB to a second-order loop.
set longBits [dict get [loop::run {amplitude_dbfs -6.0 bin 41 samples 65536}] bits]
set longDb [dict get [sndr::analyse $longBits 41 64] sndr_db]

test sndr-6.1 {-6 dBFS on bin 41 of 65536 samples reads 69.8 dB at OSR 64} -body {
    near $longDb 69.8 1.0
} -result 1

test sndr-6.2 {OSR 128 gains 15 dB} -body {
    near [expr {[dict get [sndr::analyse $longBits 41 128] sndr_db] - $longDb}] 15.0 2.0
} -result 1

# Noise option

set seeds {}
for {set seed 1} {$seed <= 20} {incr seed} {
    lappend seeds $seed
}

test noiseoption-7.1 {noise 1 changes the bits of one seed} -body {
    expr {[dict get [loop::run {noise 1}] bits] ne $planBits}
} -result 1

test noiseoption-7.2 {noise costs under 3 dB at -4.4 dBFS, seeds 1 to 20} -body {
    set quiet [average_sndr {noise 0} $seeds]
    set noisy [average_sndr {noise 1} $seeds]
    near $noisy $quiet 3.0
} -result 1

# The linearised loop (quantizer gain 8) passes the input noise through
# z^-2 and shapes the rest far down, so the in-band SNR is the signal power
# (10^(-4.4/10))/2 over sigma^2/64, sigma the integrator 1 noise in full
# scale: 75.51 dB. The study's noise_check gave 75.66 dB on these seeds.
test noiseoption-7.3 {in-band noise of the linearised loop matches the sizes} -body {
    set options [loop::options {noise 1}]
    set sigma [expr {sqrt([dict get [loop::noise_sizes $options] total1]) / 0.6}]
    set hand [expr {10.0 * log10(pow(10.0, -4.4 / 10.0) / 2.0 / ($sigma * $sigma / 64.0))}]
    near [average_sndr {noise 1 perturb 0 linear {8.0 {}}} $seeds] $hand 0.5
} -result 1

# Scaling

# Integrator 1 at 0.8 of its size, and the DAC2 weight with it, scales both
# states by 0.8 and leaves every sign, so the bits stay.
set scaledOverrides {units {ci1 40 cs2 10 cdac2 2 ci2 20}}

test scaling-8.1 {the scaled units give a1 0.2, a2 0.5, b2 0.4} -body {
    # 8/40, 10/20, 2 x 1.2 / (10 x 0.6)
    lmap name {a1 a2 b2} {near [coefficient $scaledOverrides $name] \
        [dict get {a1 0.2 a2 0.5 b2 0.4} $name] 1e-12}
} -result {1 1 1}

test scaling-8.2 {a1 and b2 scaled together give the plan's bits} -body {
    expr {[dict get [loop::run [concat $scaledOverrides noise 0]] bits] eq $planBits}
} -result 1

test scaling-8.3 {integrator 1 swings 0.8 times the plan's around 0.6 V} -body {
    # printed to 0.1 mV on a swing of about 0.2 V
    set scaled [loop::swings [loop::run $scaledOverrides]]
    set ratio [expr {(0.6 - [dict get $scaled int1_low_v]) / (0.6 - [dict get $planSwings int1_low_v])}]
    near $ratio 0.8 0.002
} -result 1

# Bit file

set bitFile [file join $scratch bits.txt]
loop::write_bits $bitFile $planBits [loop::options {}]
set bitLines [split [string trimright [read_text $bitFile] \n] \n]

test write-9.1 {a comment line, then 2048 lines of 1 or -1} -body {
    set body [lrange $bitLines 1 end]
    list [string match "# Generated by model/loop.tcl*" [lindex $bitLines 0]] [llength $body] \
        [lrange [lsearch -all -inline -not -regexp $body {^-?1$}] 0 4]
} -result {1 2048 {}}

test write-9.2 {sndr::read_record reads the bits back} -body {
    expr {[lmap value [sndr::read_record $bitFile] {expr {double($value)}}] eq $planBits}
} -result 1

# Command line

test cli-10.1 {the default run prints the swing lines} -body {
    printed_names [run_loop]
} -result $swingNames

test cli-10.2 {-out writes the bit file and still prints the swings} -body {
    set path [file join $scratch cli_bits.txt]
    set names [printed_names [run_loop -out $path]]
    list $names [llength [sndr::read_record $path]]
} -result [list $swingNames 2048]

test cli-10.3 {the written file holds the plan's bits} -body {
    set lines [split [string trimright [read_text [file join $scratch cli_bits.txt]] \n] \n]
    expr {[lrange $lines 1 end] eq [lrange $bitLines 1 end]}
} -result 1

set number 4
foreach {name arguments} {
    "unknown option" {-colour red}
    "odd argument count" {-samples}
    "amplitude above 0 dBFS" {-amplitude_dbfs 1}
    "amplitude not a number" {-amplitude_dbfs abc}
    "amplitude nan" {-amplitude_dbfs nan}
    "no samples" {-samples 0}
    "bin at half the samples" {-bin 1024 -samples 2048}
    "unknown loop" {-loop nokit}
    "coefficient error past 0.5" {-error {a1 0.6}}
    "error of a coefficient the loop lacks" {-error {h1 0.01}}
    "noise not 0 or 1" {-noise 2}
    "linear on the command line" {-linear {8.0 {}}}
    "error not in name and value pairs" {-error a1}
    "units not in name and value pairs" {-units ci1}
    "reference of 0 V" {-vref 0}
    "unit capacitor of 0 fF with noise" {-unit_ff 0 -noise 1}
} {
    test cli-10.$number "$name: exit 1, loop: message, nothing printed" -body {
        refused [run_loop {*}$arguments]
    } -result 1
    incr number
}

foreach {name arguments} {
    "bin just below half the samples" {-bin 1023 -samples 2048}
    "coefficient error of 0.5" {-error {a1 0.5}}
} {
    test cli-10.$number "$name is accepted" -body {
        printed_names [run_loop {*}$arguments]
    } -result $swingNames
    incr number
}

file delete -force $scratch
cleanupTests
