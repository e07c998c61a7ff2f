# In-band SNDR of a modulator record, as the modulator bench computes it

source [file join [file dirname [file dirname [file normalize [info script]]]] benches post_lib.tcl]

namespace eval sndr {}

proc sndr::fail {message} {
    return -code error -errorcode {SNDR} "sndr: $message"
}

# One finite number per line; lines starting with '#' are comments
proc sndr::read_record {path {samples 2048}} {
    if {![file isfile $path]} {
        fail "no record file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }

    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[catch {post::number sndr $line "line $number"} value]
                || ![string is double -strict $value] || abs($value) > 1e300} {
            fail "$path: line $number: '$line' is not a finite number"
        }
        lappend values $value
    }

    set count [llength $values]
    if {$count != $samples} {
        fail "$path: $count samples, expected $samples"
    }
    if {[lsort -unique -real $values] eq [lrange $values 0 0]} {
        fail "$path: all $count samples are equal"
    }
    return $values
}

# Radix-2 FFT of a real record; returns interleaved {re im} of every bin
proc sndr::fft {values} {
    set count [llength $values]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 2 || (1 << $bits) != $count} {
        fail "record of $count samples is not a power of two"
    }

    # bit-reversed order
    set re [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [lindex $values $index]
    }
    set im [lrepeat $count 0.0]

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set span 1} {$span < $count} {set span [expr {$span * 2}]} {
        set step [expr {-$pi / $span}]
        for {set offset 0} {$offset < $span} {incr offset} {
            set wr [expr {cos($step * $offset)}]
            set wi [expr {sin($step * $offset)}]
            for {set top $offset} {$top < $count} {incr top [expr {2 * $span}]} {
                set bottom [expr {$top + $span}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Periodic Hann window, bins 0 to N/2 scaled so that a sine of amplitude A
# sums to A^2/2 and white noise of variance s^2 gives s^2/(N/2) per bin
proc sndr::spectrum {values} {
    set count [llength $values]
    set pi [expr {acos(-1.0)}]
    set windowed {}
    set energy 0.0
    set index 0
    foreach value $values {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $count)}]
        lappend windowed [expr {$value * $weight}]
        set energy [expr {$energy + $weight * $weight}]
        incr index
    }

    lassign [fft $windowed] re im
    set scale [expr {2.0 / ($count * $energy)}]
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real [lindex $re $bin]
        set imaginary [lindex $im $bin]
        lappend powers [expr {$scale * ($real * $real + $imaginary * $imaginary)}]
    }
    return $powers
}

# Signal in bins k-2..k+2, noise in the rest of bins 1..N/(2 osr) with the
# bins under the signal filled in at the noise's mean density
proc sndr::analyse {values bin {osr 64}} {
    set count [llength $values]
    if {![string is integer -strict $osr] || $osr < 1} {
        fail "OSR '$osr' is not a positive integer"
    }
    set band [expr {$count / (2 * $osr)}]
    if {![string is integer -strict $bin] || $bin < 1 || $bin > $band} {
        fail "tone bin '$bin' is not within the band, bins 1 to $band"
    }

    set powers [spectrum $values]
    set signalBins {}
    set noiseBins {}
    set signal 0.0
    set noise 0.0
    for {set index 1} {$index <= $band} {incr index} {
        if {abs($index - $bin) <= 2} {
            lappend signalBins $index
            set signal [expr {$signal + [lindex $powers $index]}]
        } else {
            lappend noiseBins $index
            set noise [expr {$noise + [lindex $powers $index]}]
        }
    }
    if {[llength $noiseBins] == 0} {
        fail "no in-band bin is left for noise"
    }
    set noise [expr {$noise * $band / double([llength $noiseBins])}]
    if {$signal <= 0.0} {
        fail "no signal power in bins [lindex $signalBins 0] to [lindex $signalBins end]"
    }

    # Rounding leaves about 1e-32 of a pure sine in the noise bins, so a
    # ratio over 150 dB is no measurement
    if {$noise <= $signal * 1e-15} {
        fail "noise power $noise is too small to measure against signal $signal"
    }

    dict create signal $signal noise $noise \
        sndr_db [expr {10.0 * log10($signal / $noise)}] band $band \
        signal_bins $signalBins noise_bins $noiseBins
}

proc sndr::main {arguments} {
    set options [dict create -bin 3 -osr 64 -samples 2048]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option]} {
            fail "unknown option $option"
        }
        if {[llength $arguments] == 0} {
            fail "$option needs a value"
        }
        set arguments [lassign $arguments value]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$option '$value' is not a positive integer"
        }
        dict set options $option $value
    }
    if {[llength $arguments] != 1} {
        fail "usage: tclsh sndr.tcl ?-bin 3? ?-osr 64? ?-samples 2048? FILE"
    }

    set path [lindex $arguments 0]
    set values [read_record $path [dict get $options -samples]]
    if {[catch {analyse $values [dict get $options -bin] [dict get $options -osr]} result]} {
        regsub {^sndr: } $result "" message
        fail "$path: $message"
    }
    return [format "sndr_db = %.2f" [dict get $result sndr_db]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sndr::main $argv} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
