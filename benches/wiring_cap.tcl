# Wiring capacitance of chosen nodes in a netlist that signoff extracted
#
#   tclsh benches/wiring_cap.tcl NETLIST NODE [NODE ...]
#
# Sums every Cw element (Magic's wiring capacitance, to any other node) at
# each node, and prints the node's total and its three largest neighbours
# in fF, then the netlist's whole wiring capacitance, which equals the
# CELL.wiring_fF figure of signoff's pex check.

namespace eval wiring {
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Each Cw element as a list of its two nodes and its value in fF
proc wiring::elements {path} {
    variable numberPattern
    if {![file isfile $path]} {
        error "wiring_cap: no netlist at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt\s} $text]} {
        error "wiring_cap: $path holds no .subckt"
    }
    set elements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^Cw} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![regexp $numberPattern [lindex $words 3]]} {
            error "wiring_cap: line $number is not 'Cw NODE NODE VALUE': $line"
        }
        set value [expr {[lindex $words 3] * 1e15}]
        if {$value < 0} {
            error "wiring_cap: line $number has a negative capacitance"
        }
        lappend elements [list [lindex $words 1] [lindex $words 2] $value]
    }
    if {![llength $elements]} {
        error "wiring_cap: $path holds no wiring capacitance (Cw elements)"
    }
    return $elements
}

# Total at a node and its neighbours, largest first
proc wiring::node {elements node} {
    set total 0.0
    set neighbours [dict create]
    foreach element $elements {
        lassign $element a b value
        if {$a eq $node && $b eq $node} continue
        if {$a eq $node} {
            set other $b
        } elseif {$b eq $node} {
            set other $a
        } else {
            continue
        }
        set sum [expr {[dict exists $neighbours $other] ? [dict get $neighbours $other] : 0.0}]
        dict set neighbours $other [expr {$sum + $value}]
        set total [expr {$total + $value}]
    }
    if {![dict size $neighbours]} {
        error "wiring_cap: node $node has no wiring capacitance in the netlist"
    }
    set sorted [lsort -stride 2 -index 1 -real -decreasing [lsort -stride 2 -index 0 $neighbours]]
    list $total $sorted
}

proc wiring::total {elements} {
    set sum 0.0
    foreach element $elements {
        set sum [expr {$sum + [lindex $element 2]}]
    }
    return $sum
}

proc wiring::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh benches/wiring_cap.tcl NETLIST NODE \[NODE ...\]"
    }
    set elements [wiring::elements [lindex $arguments 0]]
    set lines {}
    foreach node [lrange $arguments 1 end] {
        lassign [wiring::node $elements $node] total neighbours
        set largest [lmap {name value} [lrange $neighbours 0 5] {format "%s %.2f" $name $value}]
        lappend lines [format "%-12s %8.2f fF  %s" $node $total [join $largest {, }]]
    }
    lappend lines [format "%-12s %8.2f fF" total [wiring::total $elements]]
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
