# Cross-checks and stand-in tests of the switch_ron and mirror_match benches

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

set scratchBase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchBase switch_mirror_test.[pid]]
file mkdir $scratch

# Helpers

# Extracted netlist when there is one, else the schematic
proc cell_netlist {cell} {
    global root
    set extracted [file join $root build extracted $cell.spice]
    if {[file isfile $extracted]} {
        return $extracted
    }
    return [file join $root cells $cell.spice]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Lines of a bench: the title, the circuit, and the control block with .end
proc bench_parts {bench} {
    global root
    set lines [split [read_text [file join $root benches $bench.sp]] \n]
    set start [lsearch -exact $lines .control]
    if {$start < 0} {
        error "benches/$bench.sp has no .control block"
    }
    return [list [lindex $lines 0] [lrange $lines 1 $start-1] [lrange $lines $start end]]
}

# Writes a deck (title, what signoff would supply, then the body) and runs it
# with ngspice at tt. Returns the log; an ngspice error fails.
proc run_deck {name title includes body} {
    global scratch pdkRoot env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set deck [list $title \
        ".lib $pdkRoot/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".param vdd=1.2" ".temp 27"]
    foreach path $includes {
        lappend deck ".include $path"
    }
    set deck [concat $deck $body]

    set dir [file join $scratch $name]
    file mkdir $dir
    set deckPath [file join $dir deck.sp]
    set handle [open $deckPath w]
    puts $handle [join $deck \n]
    close $handle

    set env(OMP_NUM_THREADS) 1
    set logPath [file join $dir run.log]
    catch {exec ngspice -b $deckPath > $logPath 2>@1}
    unset env(OMP_NUM_THREADS)
    set log [read_text $logPath]
    if {[regexp -line {(?i)^.*\m(error|failed)\M.*$} $log line]} {
        error "ngspice reported '[string trim $line]' (log in $logPath)"
    }
    return $log
}

# Every "name = number" line of a log. A name printed with no number, or a
# number ngspice could not form, fails.
proc log_figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "figure $name reads '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name in the log"
    }
    return [dict get $figures $name]
}

proc distance {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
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

# Devices of a cell's subcircuit as lists {name drain gate source body model params}
proc cell_devices {path cell} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set text [string map [list "\n+" " "] [read_text $path]]
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            }
            .ends {
                set inside 0
            }
            x* - m* {
                if {$inside} {
                    lappend devices $words
                }
            }
        }
    }
    if {[llength $devices] == 0} {
        error "no devices of $cell in $path"
    }
    return $devices
}

proc device_param {device name} {
    foreach word [lrange $device 6 end] {
        if {[regexp "^$name=(\\S+)$" $word -> value]} {
            return $value
        }
    }
    return ""
}

# Total width of the devices with a drain or source on the net. Drain and
# source are both looked at, because extraction may exchange them.
proc width_on {devices net} {
    set net [string tolower $net]
    set total 0.0
    foreach device $devices {
        lassign $device name drain gate source
        if {$drain ne $net && $source ne $net} {
            continue
        }
        set width [device_param $device w]
        if {$width eq ""} {
            error "device $name has no w"
        }
        set count 1
        foreach key {m mult} {
            if {[device_param $device $key] ne ""} {
                set count [expr {$count * [device_param $device $key]}]
            }
        }
        set total [expr {$total + $width * $count}]
    }
    return $total
}

# Ron of switch_rail against its nfet
#
# The bench's method is kept exactly (its own circuit lines, node on Vr_node
# at 0.3 V, 1 mV across the switch), with its .control block replaced by an
# operating point. Two lone nfet_01v8_lvt of the cell's size sit beside it at
# the same gate, source and body voltages. At 0.3 V the pfet's Vsg of 0.3 V
# is under its threshold, so the nfet carries the switch.
#
# Near Vds = 0 the square law gives Id = beta ((Vgs - Vth) Vds - Vds^2 / 2),
# so gm = beta Vds and the channel conductance is beta (Vgs - Vth). The first
# estimate takes beta from gm / Vds of the nfet at 1 mV and Vth from the same
# point: Ron = 1 / (beta (Vgs - Vth)). In saturation the same law gives
# gm = beta (Vgs - Vth), which is the triode conductance again, so the second
# estimate is 1 / gm of the nfet with its drain at VDD. At L = 0.15 um
# velocity saturation lowers that gm and drain-induced barrier lowering raises
# it, which is why the bound is 25 %.

proc rail_handcalc {} {
    global root railFigures
    if {[info exists railFigures]} {
        return $railFigures
    }
    lassign [bench_parts switch_ron] title circuit
    set schematic [file join $root cells switch_rail.spice]
    set nfet {}
    foreach device [cell_devices $schematic switch_rail] {
        if {[string match *nfet* [lindex $device 5]]} {
            set nfet $device
        }
    }
    if {$nfet eq ""} {
        error "no nfet in $schematic"
    }
    set size "w=[device_param $nfet w] l=[device_param $nfet l]"
    set probe {@m.%s.msky130_fd_pr__nfet_01v8_lvt[%s]}
    set body [concat $circuit [list \
        "Vtriode_d triode_d r_node dc 1m" \
        "Xtriode triode_d on_clk r_node vss sky130_fd_pr__nfet_01v8_lvt $size" \
        "Xsaturated vdd on_clk r_node vss sky130_fd_pr__nfet_01v8_lvt $size" \
        ".control" "set num_threads=1" "op" \
        "let ron = 1e-3 / abs(i(vr_b))" "echo \"bench_ron = \$&ron\""]]
    foreach {device quantity} {xtriode gm xtriode vds xtriode vgs xtriode vth xsaturated gm} {
        lappend body "let value = [format $probe $device $quantity]" \
            "echo \"${device}_$quantity = \$&value\""
    }
    lappend body ".endc" ".end"
    set log [run_deck rail_handcalc $title [list [cell_netlist switch_rail] \
        [cell_netlist switch_midrail]] $body]
    set railFigures [log_figures $log]
    return $railFigures
}

test handcalc-1.1 {switch_rail Ron at 0.3 V, tt, within 25 % of 1 / (beta (Vgs - Vth))} -body {
    set figures [rail_handcalc]
    set beta [expr {[figure $figures xtriode_gm] / [figure $figures xtriode_vds]}]
    set overdrive [expr {[figure $figures xtriode_vgs] - [figure $figures xtriode_vth]}]
    set estimate [expr {1.0 / ($beta * $overdrive)}]
    set bench [figure $figures bench_ron]
    if {[distance $estimate $bench] > 0.25} {
        error [format "bench %.1f Ohm, estimate %.1f Ohm" $bench $estimate]
    }
    expr {[distance $estimate $bench] <= 0.25}
} -result 1

test handcalc-1.2 {switch_rail Ron at 0.3 V, tt, within 25 % of 1 / gm in saturation} -body {
    set figures [rail_handcalc]
    set estimate [expr {1.0 / [figure $figures xsaturated_gm]}]
    set bench [figure $figures bench_ron]
    if {[distance $estimate $bench] > 0.25} {
        error [format "bench %.1f Ohm, estimate %.1f Ohm" $bench $estimate]
    }
    expr {[distance $estimate $bench] <= 0.25}
} -result 1

# Mirror ratio against unit counts
#
# The bench's circuit at tt with an operating point in place of its control
# block, so no inner net is probed and the extracted netlist serves as well.

proc mirror_ratios {} {
    global mirrorFigures
    if {[info exists mirrorFigures]} {
        return $mirrorFigures
    }
    lassign [bench_parts mirror_match] title circuit
    set body [concat $circuit [list ".control" "set num_threads=1" "op" \
        "let ratio = -i(vn_out) / 5e-6" "echo \"n_ratio = \$&ratio\"" \
        "let ratio = i(vp_out) / 5e-6" "echo \"p_ratio = \$&ratio\"" \
        ".endc" ".end"]]
    set log [run_deck mirror_ratio $title [list [cell_netlist mirror_n] \
        [cell_netlist mirror_p]] $body]
    set mirrorFigures [log_figures $log]
    return $mirrorFigures
}

test units-2.1 {the mirror schematics have twice the width on OUT as on IN} -body {
    set widths {}
    foreach cell {mirror_n mirror_p} {
        set devices [cell_devices [file join $root cells $cell.spice] $cell]
        lappend widths [width_on $devices IN] [width_on $devices OUT]
    }
    set widths
} -result {4.0 8.0 8.0 16.0}

foreach {number cell prefix} {2 mirror_n n 3 mirror_p p} {
    test ratio-2.$number "$cell Iout/Iin at tt within 2 % of its unit counts" -body {
        set devices [cell_devices [cell_netlist $cell] $cell]
        set expected [expr {[width_on $devices OUT] / [width_on $devices IN]}]
        set ratio [figure [mirror_ratios] ${prefix}_ratio]
        if {[distance $ratio $expected] > 0.02} {
            error [format "Iout/Iin %.4f against %.4f from the units" $ratio $expected]
        }
        expr {[distance $ratio $expected] <= 0.02}
    } -result 1
}

# The switch_ron deck on stand-in switches
#
# Each stand-in is a behavioural conductance from A to B, scaled by CLK so it
# opens when CLK falls, with a resistance that has Gaussian bumps on a floor.
# Gate charge is modelled by capacitors on CLK and CLKB, injection by a
# capacitor from CLK to B.

proc switch_subckt {cell bumps {gate {}} {coupling 0} {floor 1k}} {
    set resistance $floor
    foreach {height center} $bumps {
        append resistance " + $height * exp(-((V(B) - $center) / 0.02) * ((V(B) - $center) / 0.02))"
    }
    set lines [list ".subckt $cell A B CLK CLKB VDD VSS" \
        "Bsw A B I = (V(A) - V(B)) * (1 + tanh((V(CLK) - 1.15) / 0.005)) / 2 / ($resistance)"]
    if {$gate ne ""} {
        lassign $gate clockCap inverseCap
        lappend lines "Cclk CLK VSS $clockCap" "Cclkb CLKB VSS $inverseCap"
    }
    if {$coupling != 0} {
        lappend lines "Ccouple CLK B $coupling"
    }
    lappend lines ".ends"
    return $lines
}

proc run_switch_ron {name midrail rail} {
    global scratch
    lassign [bench_parts switch_ron] title circuit control
    set path [file join $scratch $name.cells.spice]
    set handle [open $path w]
    puts $handle [join [concat $midrail $rail] \n]
    close $handle
    return [log_figures [run_deck $name $title [list $path] [concat $circuit $control]]]
}

test standin-3.1 {one bump just past the limit is read above it, where it sits} -body {
    set max [spec_max switch_ron.midrail_ron_kohm]
    set height [expr {($max + 0.1) * 1000 - 1000}]
    set figures [run_switch_ron bump_past [switch_subckt switch_midrail [list $height 0.55]] \
        [switch_subckt switch_rail {}]]
    list [expr {[figure $figures midrail_ron_kohm] > $max}] \
        [format %.3f [figure $figures midrail_ron_kohm]] [figure $figures midrail_ron_at_v]
} -result {1 30.100 0.55}

test standin-3.2 {the rail figure just past its limit, at the top of its range} -body {
    set max [spec_max switch_ron.rail_ron_kohm]
    set height [expr {($max + 0.1) * 1000 - 1000}]
    set figures [run_switch_ron rail_past [switch_subckt switch_midrail {}] \
        [switch_subckt switch_rail [list $height 0.4]]]
    list [expr {[figure $figures rail_ron_kohm] > $max}] [figure $figures rail_ron_at_v]
} -result {1 0.4}

test standin-3.3 {two bumps, the higher first} -body {
    set figures [run_switch_ron higher_first \
        [switch_subckt switch_midrail {20000 0.45 10000 0.7}] [switch_subckt switch_rail {}]]
    list [format %.3f [figure $figures midrail_ron_kohm]] [figure $figures midrail_ron_at_v]
} -result {21.000 0.45}

test standin-3.4 {two bumps, the higher second} -body {
    set figures [run_switch_ron higher_second \
        [switch_subckt switch_midrail {10000 0.45 20000 0.7}] [switch_subckt switch_rail {}]]
    list [format %.3f [figure $figures midrail_ron_kohm]] [figure $figures midrail_ron_at_v]
} -result {21.000 0.7}

test standin-3.5 {the high side of switch_rail is located below VDD} -body {
    set figures [run_switch_ron rail_high [switch_subckt switch_midrail {}] \
        [switch_subckt switch_rail {4000 0.2 3000 0.95}]]
    list [format %.3f [figure $figures rail_ron_kohm]] [figure $figures rail_ron_at_v] \
        [format %.3f [figure $figures rail_high_ron_kohm]] [figure $figures rail_high_ron_at_v]
} -result {5.000 0.2 4.000 0.95}

test standin-3.6 {settling time constant is R C into 0.4 pF} -body {
    set figures [run_switch_ron settle [switch_subckt switch_midrail {} {} 0 10k] \
        [switch_subckt switch_rail {}]]
    set tau [figure $figures midrail_tau_ns]
    if {[distance $tau 4.0] > 0.02} {
        error "midrail_tau_ns $tau against 4.0"
    }
    expr {[distance [figure $figures rail_tau_ns] 0.4] <= 0.02}
} -result 1

test standin-3.7 {clock current from known gate capacitances} -body {
    set figures [run_switch_ron clock \
        [switch_subckt switch_midrail {} {100f 200f}] [switch_subckt switch_rail {} {10f 20f}]]
    list [format %.4f [figure $figures midrail_clock_ua]] \
        [format %.5f [figure $figures rail_clock_ua]]
} -result {0.7373 0.07373}

test standin-3.8 {injection from CLK into B is negative} -body {
    set figures [run_switch_ron injection \
        [switch_subckt switch_midrail {} {} 4f] [switch_subckt switch_rail {}]]
    set charge [figure $figures midrail_injection_fc]
    expr {$charge < -4.3 && $charge > -4.8}
} -result 1

test standin-3.9 {a switch that never conducts voids the run at its settling measure} -body {
    set open [list ".subckt switch_midrail A B CLK CLKB VDD VSS" "Rleak B VSS 1e15" ".ends"]
    run_switch_ron open $open [switch_subckt switch_rail {}]
} -returnCodes error -match glob -result {*midrail_cross*out of interval*}

test standin-3.10 {a deck without the mid-rail cell fails} -body {
    run_switch_ron missing {} [switch_subckt switch_rail {}]
} -returnCodes error -match glob -result {*ngspice reported*}

# The mirror_match deck on stand-in mirrors
#
# An ideal mirror: IN sinks its current through a 100 kOhm resistor and a
# sensing source, OUT takes gain times that current, with a resistor for the
# output resistance. The inner nets the bench probes are held by resistors.

proc mirror_subckt {cell gain rout} {
    set ports [expr {$cell eq "mirror_n" ? "IN OUT VC VSS VDD" : "IN OUT VC VDD"}]
    set rail [expr {$cell eq "mirror_n" ? "VSS" : "VDD"}]
    set lines [list ".subckt $cell $ports" "Rin IN sense 100k" "Vsense sense $rail dc 0" \
        "Fout OUT $rail Vsense $gain" "Rout OUT $rail $rout"]
    foreach unit {xa1 xa2 xb1 xb2 xb3 xb4} {
        lappend lines "R$unit $unit $rail 1k"
    }
    lappend lines ".ends"
    return $lines
}

proc run_mirror_match {name gainN gainP {routP 1e15}} {
    global scratch
    lassign [bench_parts mirror_match] title circuit control
    set path [file join $scratch $name.cells.spice]
    set handle [open $path w]
    puts $handle [join [concat [mirror_subckt mirror_n $gainN 1e15] \
        [mirror_subckt mirror_p $gainP $routP]] \n]
    close $handle
    return [log_figures [run_deck $name $title [list $path] [concat $circuit $control]]]
}

test standin-4.1 {ratio errors just past the limit, high on n and low on p} -body {
    set max [spec_max mirror_match.n_ratio_error_pct]
    set past [expr {$max + 0.01}]
    set figures [run_mirror_match past [expr {2 * (1 + $past / 100)}] \
        [expr {2 * (1 - $past / 100)}]]
    list [format %.4f [figure $figures n_ratio_error_pct]] \
        [format %.4f [figure $figures p_ratio_error_pct]] \
        [format %.4f [figure $figures n_ratio]] [format %.4f [figure $figures p_ratio]]
} -result {1.0100 1.0100 2.0202 1.9798}

test standin-4.2 {ratio errors just past the limit, low on n and high on p} -body {
    set figures [run_mirror_match past_reversed 1.9798 2.0202]
    list [format %.4f [figure $figures n_ratio_error_pct]] \
        [format %.4f [figure $figures p_ratio_error_pct]]
} -result {1.0100 1.0100}

test standin-4.3 {output resistance, with the mirror's own current source at the output} -body {
    set figures [run_mirror_match rout 2 2 20meg]
    format %.3f [figure $figures p_rout_mohm]
} -result 20.000

test standin-4.4 {an output that takes no current is 100 % off} -body {
    set figures [run_mirror_match dead 0 2]
    format %.3f [figure $figures n_ratio_error_pct]
} -result 100.000

test standin-4.5 {a mirror without its inner nets fails} -body {
    global scratch
    lassign [bench_parts mirror_match] title circuit control
    set path [file join $scratch bare.cells.spice]
    set handle [open $path w]
    puts $handle [join [list ".subckt mirror_n IN OUT VC VSS VDD" "Rin IN VSS 100k" \
        "Rout OUT VSS 1meg" ".ends" ".subckt mirror_p IN OUT VC VDD" "Rin IN VDD 100k" \
        "Rout OUT VDD 1meg" ".ends"] \n]
    close $handle
    log_figures [run_deck bare $title [list $path] [concat $circuit $control]]
} -returnCodes error -match glob -result {*v(xn.xa1)*invalid*}

file delete -force $scratch
cleanupTests
