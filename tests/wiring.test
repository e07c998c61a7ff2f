# benches/wiring_cap.tcl on small netlists, each total set against the sum of its elements
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc run {args} {
    global root
    if {[catch {exec [info nameofexecutable] [file join $root benches wiring_cap.tcl] {*}$args 2>@1} output]} {
        return "error: [lindex [split $output \n] 0]"
    }
    return $output
}

proc line {output node} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $node} { return [regsub -all {\s+} [string trim $line] " "] }
    }
    return missing
}

# OUT: 2.0 + 3.0 + 1.5 + 0.5 fF; the device C0 is not wiring, and an element
# from a node to itself counts in the whole but at no node
test wiring-1 {a node's total is the sum of its Cw elements to every other node} -body {
    line [run [file join $cases wiring_good.spice] OUT] OUT
} -result {OUT 7.00 fF INP 3.00, VSS 2.50, INN 1.50}
test wiring-2 {the neighbours come largest first, from either end of an element} -body {
    line [run [file join $cases wiring_reversed.spice] OUT] OUT
} -result {OUT 5.00 fF VSS 3.00, INP 2.00}
test wiring-3 {in the other order of listing the same neighbours come the same way} -body {
    line [run [file join $cases wiring_good.spice] INP] INP
} -result {INP 7.00 fF VSS 4.00, OUT 3.00}
test wiring-4 {the whole wiring capacitance counts every element once} -body {
    line [run [file join $cases wiring_good.spice] OUT] total
} -result {total 23.00 fF}
test wiring-5 {a capacitance of exactly zero is kept} -body {
    line [run [file join $cases wiring_zero.spice] OUT] OUT
} -result {OUT 1.00 fF VSS 1.00, INP 0.00}

# Inputs that must fail
test wiring-6 {a missing netlist fails} -body {
    run [file join $cases wiring_absent.spice] OUT
} -match glob -result {error: wiring_cap: no netlist at *wiring_absent.spice}
test wiring-7 {a node that no Cw element touches fails, never reads as zero} -body {
    run [file join $cases wiring_good.spice] NOWHERE
} -result {error: wiring_cap: node NOWHERE has no wiring capacitance in the netlist}
test wiring-8 {a node whose only element is to itself fails} -body {
    run [file join $cases wiring_good.spice] OUT LOOP
} -result {error: wiring_cap: node LOOP has no wiring capacitance in the netlist}
test wiring-9 {a Cw element without its value fails} -body {
    run [file join $cases wiring_garbled.spice] OUT
} -result {error: wiring_cap: line 4 is not 'Cw NODE NODE VALUE': Cw1 OUT VSS}
test wiring-10 {a value that is not a number fails} -body {
    run [file join $cases wiring_text.spice] OUT
} -result {error: wiring_cap: line 3 is not 'Cw NODE NODE VALUE': Cw0 OUT INP 2fF}
test wiring-11 {a capacitance just under zero fails} -body {
    run [file join $cases wiring_negative.spice] OUT
} -result {error: wiring_cap: line 3 has a negative capacitance}
test wiring-12 {an extraction without wiring capacitance fails} -body {
    run [file join $cases wiring_none.spice] OUT
} -match glob -result {error: wiring_cap: * holds no wiring capacitance (Cw elements)}
test wiring-13 {a file without a subcircuit fails} -body {
    run [file join $cases wiring_nosubckt.spice] OUT
} -match glob -result {error: wiring_cap: * holds no .subckt}
test wiring-14 {no node named fails with the usage} -body {
    run [file join $cases wiring_good.spice]
} -match glob -result {error: usage: *}

cleanupTests
