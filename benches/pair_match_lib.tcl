# Capacitance log reader and mismatch figures of the pair_match bench

source [file join [file dirname [info script]] post_lib.tcl]

namespace eval pair_match {
    # Cell, then the prefix of its figures
    variable cells {pair_n n pair_p p pair_n8 n8 pair_p8 p8}
    variable terminals {da db ga gb}

    # Largest AC swing on untied_substrate for 1 V of drive (V). A tied
    # substrate shows about 1e-11 V, a floating one 1e-4 V or more.
    variable substrateLimit 1e-6
}

proc pair_match::read_log {path} {
    return [parse_log [post::read_log pair_match $path] $path]
}

# Returns a dict cell -> terminal -> capacitance (F)
proc pair_match::parse_log {text source} {
    variable cells
    variable terminals
    variable substrateLimit

    set caps [dict create]
    set swings [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {cap substrate}} {
            continue
        }
        set where "$source:$lineNumber"

        if {$kind eq "cap"} {
            if {[llength $words] != 4} {
                error "pair_match: $where: unreadable line '$line'"
            }
            lassign $words -> cell terminal value
            if {![dict exists $cells $cell] || $terminal ni $terminals} {
                error "pair_match: $where: unknown cell or terminal in '$line'"
            }
            set value [number $value $where]
            if {$value <= 0} {
                error "pair_match: $where: capacitance of $cell $terminal is not positive ($value)"
            }
            if {[dict exists $caps $cell $terminal]} {
                error "pair_match: $where: second capacitance for $cell $terminal"
            }
            dict set caps $cell $terminal $value
        } else {
            if {[llength $words] != 3} {
                error "pair_match: $where: unreadable line '$line'"
            }
            lassign $words -> cell value
            if {![dict exists $cells $cell]} {
                error "pair_match: $where: unknown cell in '$line'"
            }
            set value [number $value $where]
            if {[dict exists $swings $cell]} {
                error "pair_match: $where: second substrate swing for $cell"
            }
            dict set swings $cell $value
        }
    }

    dict for {cell prefix} $cells {
        foreach terminal $terminals {
            if {![dict exists $caps $cell $terminal]} {
                error "pair_match: $source: no capacitance for $cell $terminal"
            }
        }
        if {![dict exists $swings $cell]} {
            error "pair_match: $source: no substrate swing for $cell"
        }
        # A floating substrate would leave its share of the wiring in series
        # with other capacitors, so we refuse the run rather than report low.
        set swing [dict get $swings $cell]
        if {$swing < 0 || $swing > $substrateLimit} {
            error "pair_match: $source: untied_substrate of $cell swings $swing V, so it is not AC-grounded"
        }
    }
    return $caps
}

proc pair_match::number {word where} {
    post::number pair_match $word $where
}

proc pair_match::mismatch_pct {a b} {
    if {$a <= 0 || $b <= 0} {
        error "pair_match: capacitances must be positive ($a, $b)"
    }
    return [expr {100.0 * abs($a - $b) / (($a + $b) / 2.0)}]
}

# Larger of the drain and the gate mismatch of one pair (%)
proc pair_match::pair_mismatch_pct {caps cell} {
    set halves [dict get $caps $cell]
    set drain [mismatch_pct [dict get $halves da] [dict get $halves db]]
    set gate [mismatch_pct [dict get $halves ga] [dict get $halves gb]]
    return [expr {max($drain, $gate)}]
}

# Figure names and values, in the order they are printed
proc pair_match::figures {caps} {
    variable cells
    variable terminals
    set result {}
    dict for {cell prefix} $cells {
        foreach terminal $terminals {
            set femto [expr {[dict get $caps $cell $terminal] * 1e15}]
            lappend result ${prefix}_${terminal}_ff [format %.4f $femto]
        }
        lappend result ${prefix}_cap_mismatch_pct \
            [format %.4f [pair_mismatch_pct $caps $cell]]
    }
    return $result
}
