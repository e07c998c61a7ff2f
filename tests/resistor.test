# prims::resistor under Magic, and the resistance of res_cmfb against the kit's sheet resistance
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magic [list magic -dnull -noconsole -rcfile $pdkRoot/sky130A/libs.tech/magic/sky130A.magicrc]
set scratchBase [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]

# Magic runs from an empty folder, so that a file left in it shows
set folder [file join $scratchBase resistor_[pid]]
file delete -force $folder
file mkdir [file join $folder work] [file join $folder extract] [file join $folder spice]
set env(RESISTOR_SCRATCH) [file join $folder extract]
set here [pwd]
cd [file join $folder work]
catch {exec {*}$magic [file join $root tests cases resistor_cases.tcl] < /dev/null 2>@1} output
cd $here
set results {}
foreach line [split $output \n] {
    if {[regexp {^CASE (\S+) \| (.*)$} $line -> name result]} {
        dict set results $name $result
    }
}

proc result {name} {
    if {![dict exists $::results $name]} { return "missing" }
    dict get $::results $name
}

# Good calls
test resistor-1 {a good call draws four segments and two dummies} -body {
    list [result good] [result good.instances]
} -result {ok 6}
test resistor-2 {the ring net is recorded} -body { result good.rings } -result VSS
test resistor-3 {every end and inner node is a port} -body { result good.pins } \
    -result {OUTN OUTP RN1 RP1 VS VSS}
test resistor-4 {res_cmfb has the OTA's node names as ports} -body { result res_cmfb.pins } \
    -result {OUTN OUTP RN1 RN2 RN3 RN4 RN5 RN6 RN7 RP1 RP2 RP3 RP4 RP5 RP6 RP7 VS VSS}
test resistor-5 {-replace 1 draws the cell again} -body { result replace } -result 10

# Limits, and just past them
foreach {number name} {6 w_largest 7 l_at_limit 8 segments_one 9 segments_odd_abab 10 strings_one 11 dummies_none} {
    test resistor-$number "$name is drawn" -body { result $name } -result ok
}
set widths "must be one of the xhigh_po widths 0.35, 0.69, 1.41, 2.85, 5.73 um"
foreach {number name message} [list \
    12 w_under "w: '0.34' $widths" \
    13 w_over "w: '0.36' $widths" \
    14 w_past_largest "w: '5.74' $widths" \
    15 w_text "w: 'wide' $widths" \
    16 l_short "l: 0.5 um is under the 0.51 um minimum" \
    17 l_off_grid "l: 10.005 um is off the 0.01 um grid" \
    18 l_text "l: 'long' is not a number" \
    19 segments_zero "segments: '0' must be an integer of at least 1" \
    20 segments_odd_abba "segments: 3 must be even for a common centroid (order abba)" \
    21 strings_none "strings: give at least one string name, such as {p n}" \
    22 strings_twice "strings: 'p' must be a new lower-case name" \
    23 strings_upper "strings: 'P' must be a new lower-case name" \
    24 dummies_negative "dummies: '-1' must be an integer of at least 0" \
    25 order_unknown "order: 'abcd' must be abab or abba" \
    26 ring_flag "ring: 'yes' must be 0 or 1" \
    27 kit_nokit "kit: process nokit is not supported, only sky130A" \
    28 option_unknown "unknown option -length (known: -w, -l, -segments, -strings, -order, -dummies, -ring, -kit, -nets, -replace)" \
    29 option_no_value "option -l has no value" \
    30 nets_odd "nets: 'p.start OUTP p.end' must be key and net name pairs" \
    31 net_unknown "nets: unknown net key 'q.start' (known: ring, p.start, p.end, p.node, n.start, n.end, n.node)" \
    32 nets_shorted "nets: p.start and p.end are both VS; the string would be shorted" \
    33 nets_inner "nets: inner node RP1 of string n is already another net" \
    34 net_garbled "nets: p.start 'OUT P' must be letters, digits and underscores" \
    35 cell_held "cell: held already holds layout; give another name or -replace 1" \
] {
    test resistor-$number "$name is refused, naming the option, and leaves nothing" -body {
        list [result $name] [result $name.left]
    } -result [list "error: prims::resistor: $message" unchanged]
}

# Interleaving, as the order of segments and each string's centroid offset in pitches
test resistor-36 {abba puts both strings' centroids in the middle} -body { result pattern_abba } \
    -result {pnpnpnpnnpnpnpnp p 0.00 n 0.00}
test resistor-37 {abab leaves them half a pitch apart} -body { result pattern_abab } \
    -result {pnpnpnpnpnpnpnpn p -0.50 n 0.50}
test resistor-38 {three strings in abba share the middle} -body { result pattern_three } \
    -result {abcabccbacba a 0.00 b 0.00 c 0.00}

# Magic's full DRC
foreach {number name} {39 res_small 40 res_cmfb 41 spine 42 ringend 43 bare 44 wide 45 three} {
    test resistor-$number "$name is clean in Magic's full DRC" -body { result $name.drc } -result 0
}

# Magic's flat extraction, as ports and the node pairs of every resistor that is not shorted
test resistor-46 {an end net on both sides is joined by the spines} -body { result spine.extracted } \
    -result {{OUTP RN1 RN2 RP1 RP2 VS VSS X} {OUTP-RP1 RN1-RN2 RN1-X RN2-VS RP1-RP2 RP2-X}}
test resistor-47 {an end on the ring net is joined to the ring} -body { result ringend.extracted } \
    -result {{OUTN OUTP RN1 RP1 VSS} {OUTN-RN1 OUTP-RP1 RN1-VSS RP1-VSS}}
test resistor-48 {without a ring the dummies keep their own VSS pins} -body { result bare.extracted } \
    -result {{OUTN OUTP RN1 RP1 VS VSS} {OUTN-RN1 OUTP-RP1 RN1-VS RP1-VS}}

# Resistance of res_cmfb
#
# Both strings are driven from 0.1 V at OUTP and OUTN to VS at 0 V, VSS at
# 0 V, so the voltage terms of the models stay small, and R = 0.1 V / I.
# The netlist is the extracted one when "signoff extract" has written it,
# else the schematic. Each string is held to a hand calculation from the
# model text, per segment R = rsheet l / w + rcon(w), summed over the
# segments that the schematic gives the string. Magic extracts no wire
# resistance here, so both libraries should agree with their own
# calculation to a fraction of a percent, and 5 % is far inside a missing
# segment (12.5 %) or a factor of 2.

set tolerance 0.05

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc cell_netlist {cell} {
    global root
    set extracted [file join $root build extracted $cell.spice]
    if {[file isfile $extracted]} {
        return $extracted
    }
    return [file join $root cells $cell.spice]
}

proc number {text pattern what} {
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "no $what in the model text"
    }
    return $value
}

# The xhigh_po body and contact of the kit's ngspice library, whose linear
# model file includes the base model from libs.ref
proc ngspice_model {linear} {
    set included ""
    foreach line [split [read_text $linear] \n] {
        if {[regexp {^\.include\s+"?([^"]*xhigh_po__base[^"]*)"?} $line -> path]} {
            set included [file normalize [file join [file dirname $linear] $path]]
        }
    }
    if {$included eq ""} {
        error "$linear includes no xhigh_po base model"
    }
    set text [read_text $included]
    set rsheet [number $text {rsheet\s*=\s*([0-9.eE+-]+)} rsheet]
    set pattern {rcon\s*=\s*\{\s*([0-9.eE+-]+)\s*/\s*\(w\*w\)\s*\+\s*([0-9.eE+-]+)\s*/\s*w\s*\+\s*([0-9.eE+-]+)\s*\}}
    if {![regexp $pattern $text -> a b c]} {
        error "no rcon in $included"
    }
    dict create rsheet $rsheet rcon [list $a $b $c]
}

proc ngspice_segment {model w l} {
    lassign [dict get $model rcon] a b c
    expr {[dict get $model rsheet] * $l / $w + $a / ($w * $w) + $b / $w + $c}
}

# The same for the combined library that signoff simulates with, which
# shortens the body, narrows it (more below 0.69 um) and puts a head on
# each end
proc combined_model {resistors parameters} {
    set text [read_text $resistors]
    set first -1
    set last -1
    if {[regexp -indices {\.subckt\s+sky130_fd_pr__res_xhigh_po\s} $text at]} {
        set first [lindex $at 0]
        set last [string first ".ends" $text $first]
    }
    if {$first < 0 || $last < 0} {
        error "no sky130_fd_pr__res_xhigh_po in $resistors"
    }
    set block [string range $text $first $last]
    set model [dict create]
    dict set model dl [number $block {leff\s*=\s*\{l-([0-9.]+)\}} leff]
    dict set model dw [number $block {weff\s*=\s*\{w-([0-9.]+)\+2\*sw_polycd\}} weff]
    dict set model crowding [number $block {rbody0\s*=\s*\{[^\}]*weff-([0-9.]+)\*max\(} crowding]
    dict set model corner [number $block {max\(([0-9.]+)-w,0\)\)\}\s*;} "crowding width"]
    dict set model head [number $block {rhead0\s*=\s*\{([0-9.]+)/} rhead]
    dict set model headwidth [number $block {rhead0\s*=\s*\{[^\}]*\+([0-9.]+)\)\}} "head width"]
    dict set model rsheet [number [read_text $parameters] \
        {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([0-9.]+)} "sheet resistance"]
    return $model
}

proc combined_segment {model w l} {
    dict with model {}
    set width [expr {$w - $dw - $crowding * max($corner - $w, 0)}]
    expr {$rsheet * ($l - $dl) / $width + 2 * $head / ($width + $headwidth)}
}

# Schematic segments of the string from start to end, as {w l} pairs
proc string_segments {cell start end} {
    global root
    set text [string map [list "\n+" " "] [read_text [file join $root cells $cell.spice]]]
    set nodes [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lindex $words 1] eq [lindex $words 2]} continue
        if {![regexp {xhigh_po_(\d)p(\d\d)} [lindex $words 4] -> units hundredths]} continue
        if {![regexp {\ml=([0-9.]+)} $line -> l]} continue
        dict lappend nodes [lindex $words 1] [list [lindex $words 2] "$units.$hundredths" $l]
        dict lappend nodes [lindex $words 2] [list [lindex $words 1] "$units.$hundredths" $l]
    }
    set segments {}
    set previous ""
    set node $start
    while {$node ne $end} {
        set next ""
        foreach link [expr {[dict exists $nodes $node] ? [dict get $nodes $node] : {}}] {
            if {[lindex $link 0] ne $previous} {
                set next $link
            }
        }
        if {$next eq "" || [llength $segments] > 1000} {
            error "no string from $start to $end in cells/$cell.spice"
        }
        lappend segments [lrange $next 1 2]
        set previous $node
        set node [lindex $next 0]
    }
    return $segments
}

proc hand_calc {kind model segments} {
    set total 0.0
    foreach segment $segments {
        set total [expr {$total + [${kind}_segment $model {*}$segment]}]
    }
    return $total
}

# Runs both strings of a res_cmfb netlist at tt, on the library when one is
# given, and returns the log's figures. A run of the kit's library is kept
# for the next test, because loading the ngspice library takes about 20 s.
proc run_strings {name library netlist} {
    global folder runs
    if {[info exists runs($library,$netlist)]} {
        return $runs($library,$netlist)
    }
    set nodes [join [concat OUTP OUTN VS [lmap k {1 2 3 4 5 6 7} {string cat RP $k}] \
        [lmap k {1 2 3 4 5 6 7} {string cat RN $k}] VSS]]
    set deck [list "* res_cmfb string resistance" ".temp 27"]
    if {$library ne ""} {
        lappend deck ".lib $library tt"
    }
    lappend deck ".include $netlist" "Xs $nodes res_cmfb" \
        "Vp OUTP 0 0.1" "Vn OUTN 0 0.1" "Vvs VS 0 0" "Vvss VSS 0 0" \
        ".control" "set num_threads=1" "op" \
        "let r = 0.1 / abs(i(vp))" {echo "rp = $&r"} \
        "let r = 0.1 / abs(i(vn))" {echo "rn = $&r"}
    foreach k {1 2 3 4 5 6 7} {
        lappend deck "let f = v(rp$k) / 0.1" "echo \"fp$k = \$&f\""
    }
    lappend deck ".endc" ".end"
    set path [file join $folder spice $name.sp]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $path 2>@1} log
    unset ::env(OMP_NUM_THREADS)
    if {[regexp -line {(?i)^.*\m(error|failed)\M.*$} $log line]} {
        error "ngspice reported '[string trim $line]'"
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "figure $key reads '$value'"
            }
            dict set figures $key $value
        }
    }
    foreach key {rp rn} {
        if {![dict exists $figures $key]} {
            error "no figure $key in the log"
        }
    }
    if {$library ne ""} {
        set runs($library,$netlist) $figures
    }
    return $figures
}

proc within {value reference} {
    set distance [expr {abs($value - $reference) / $reference}]
    if {$distance > $::tolerance} {
        error [format "%.4g Ohm against %.4g Ohm by hand, %.1f %% apart" $value $reference [expr {100 * $distance}]]
    }
    format %.4f [expr {$value / $reference}]
}

array set runs {}
set ngspiceLibrary $pdkRoot/sky130A/libs.tech/ngspice/sky130.lib.spice
set combinedLibrary $pdkRoot/sky130A/libs.tech/combined/sky130.lib.spice
set linearModel $pdkRoot/sky130A/libs.tech/ngspice/sky130_fd_pr__model__linear.model.spice
set combinedResistors $pdkRoot/sky130A/libs.tech/combined/continuous/models_resistors.spice
set combinedParameters $pdkRoot/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice

test resistance-1 {the schematic gives each string eight segments of 0.35 by 220 um} -body {
    list [string_segments res_cmfb OUTP VS] [string_segments res_cmfb OUTN VS]
} -result [list [lrepeat 8 {0.35 220}] [lrepeat 8 {0.35 220}]]

test resistance-2 {the kit's ngspice model: 2000 Ohm per square, and rcon} -body {
    ngspice_model $linearModel
} -result {rsheet 2000.0 rcon {-46.62 331.73 20.576}}

test resistance-3 {the ngspice hand calculation of one string is 10.06 MOhm} -body {
    format %.4g [hand_calc ngspice [ngspice_model $linearModel] [string_segments res_cmfb OUTP VS]]
} -result 1.006e+07

foreach {number key start} {4 rp OUTP 5 rn OUTN} {
    test resistance-$number "string from $start at tt on the kit's ngspice library, within 5 % of the hand calculation" -body {
        set figures [run_strings ngspice_$key $ngspiceLibrary [cell_netlist res_cmfb]]
        within [dict get $figures $key] \
            [hand_calc ngspice [ngspice_model $linearModel] [string_segments res_cmfb $start VS]]
    } -match regexp -result {^(0\.9[5-9]|1\.0[0-4])\d*$}
}

foreach {number key start} {6 rp OUTP 7 rn OUTN} {
    test resistance-$number "string from $start at tt on signoff's combined library, within 5 % of its own hand calculation" -body {
        set figures [run_strings combined_$key $combinedLibrary [cell_netlist res_cmfb]]
        within [dict get $figures $key] [hand_calc combined \
            [combined_model $combinedResistors $combinedParameters] [string_segments res_cmfb $start VS]]
    } -match regexp -result {^(0\.9[5-9]|1\.0[0-4])\d*$}
}

test resistance-8 {the inner nodes divide the string in eighths, in order} -body {
    set figures [run_strings divider $ngspiceLibrary [cell_netlist res_cmfb]]
    lmap k {1 2 3 4 5 6 7} {format %.3f [dict get $figures fp$k]}
} -result {0.875 0.750 0.625 0.500 0.375 0.250 0.125}

# The same measurement on stand-ins of ideal resistors, each segment the
# ngspice hand calculation times a factor
proc standin {name factor {count 8}} {
    global folder linearModel
    set segment [ngspice_segment [ngspice_model $linearModel] 0.35 220]
    set lines [list ".subckt res_cmfb OUTP OUTN VS RP1 RP2 RP3 RP4 RP5 RP6 RP7 RN1 RN2 RN3 RN4 RN5 RN6 RN7 VSS"]
    foreach side {P N} {
        set nodes [concat OUT$side [lmap k {1 2 3 4 5 6 7} {string cat R$side $k}] VS]
        for {set k 0} {$k < 8} {incr k} {
            set value [expr {$k < $count ? $segment * $factor : 1e-3}]
            lappend lines "R$side$k [lindex $nodes $k] [lindex $nodes $k+1] $value"
        }
    }
    lappend lines ".ends"
    set path [file join $folder spice $name.cells.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set figures [run_strings $name "" $path]
    within [dict get $figures rp] [hand_calc ngspice [ngspice_model $linearModel] [string_segments res_cmfb OUTP VS]]
}

test standin-1 {ideal segments of the hand value read back exactly} -body {
    standin exact 1.0
} -result 1.0000
test standin-2 {4.9 % high passes} -body { standin high_inside 1.049 } -result 1.0490
test standin-3 {5.1 % high fails} -body { standin high_past 1.051 } \
    -returnCodes error -match glob -result {*5.1 % apart}
test standin-4 {5.1 % low fails} -body { standin low_past 0.949 } \
    -returnCodes error -match glob -result {*5.1 % apart}
test standin-5 {twice the resistance fails} -body { standin double 2.0 } \
    -returnCodes error -match glob -result {*100.0 % apart}
test standin-6 {a string with a segment shorted fails} -body { standin seven 1.0 7 } \
    -returnCodes error -match glob -result {*12.5 % apart}
test standin-7 {a netlist without res_cmfb fails} -body {
    set path [file join $folder spice empty.cells.spice]
    set handle [open $path w]
    puts $handle "* nothing"
    close $handle
    run_strings empty "" $path
} -returnCodes error -match glob -result {ngspice reported*}
test standin-8 {a model file without rsheet fails} -body {
    set path [file join $folder spice garbled_xhigh_po__base.model.spice]
    set handle [open $path w]
    puts $handle ".subckt sky130_fd_pr__res_xhigh_po__base r1 r2 b\n.param rcon = {1/(w*w)+2/w+3}\n.ends"
    close $handle
    set linear [file join $folder spice linear.model.spice]
    set handle [open $linear w]
    puts $handle ".include \"garbled_xhigh_po__base.model.spice\""
    close $handle
    ngspice_model $linear
} -returnCodes error -result {no rsheet in the model text}
test standin-9 {a schematic string that does not reach its end fails} -body {
    string_segments res_cmfb OUTP VSS
} -returnCodes error -result {no string from OUTP to VSS in cells/res_cmfb.spice}

test resistor-rings-1 {the ring check passes res_small with its p-tap ring} -body {
    set entry [exec tclsh [file join $root layout ring_nets.tcl] res_small]
    set env(RINGS_GDS_DIR) [file join $root build gds]
    set env(RINGS_CELLS) $entry
    catch {exec {*}$magic [file join $root checks run_rings.tcl] < /dev/null 2>@1} result
    unset env(RINGS_CELLS) env(RINGS_GDS_DIR)
    regexp -inline -line {^res_small: .*$} $result
} -result {{res_small: pass}}

file delete -force $folder
cleanupTests
