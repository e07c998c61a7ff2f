# Estimate of pair_n's DA capacitance at tt from the model's junction and overlap terms

namespace eval pair_match_handcalc {
    # sky130_fd_pr__nfet_01v8_lvt resolves to nlowvt_model.29 (0.5 um <= l < 1 um,
    # 1 um <= w < 3 um) in libs.tech/combined/continuous/models_fet.spice. The
    # factors sw_func_nsd_pw_cj and sw_func_tox_lv_ratio from models_global.spice
    # are 1 at tt. The model gives no drain-side values, so BSIM4 takes the
    # source-side ones (cjd = cjs, ckappad = ckappas and so on).

    # Area junction: cjs (F/m2), mjs, pbs (V)
    variable cjs 1.210e-3
    variable mjs 0.42197
    variable pbs 0.7477

    # Sidewall away from the gate: cjsws (F/m), mjsws, pbsws (V)
    variable cjsws 3.230311424e-11
    variable mjsws 1e-3
    variable pbsws 0.1

    # Sidewall along the gate: cjswgs (F/m), mjswgs, pbswgs (V)
    variable cjswgs 1.795291232e-10
    variable mjswgs 0.8
    variable pbswgs 0.79644

    # Gate-drain overlap: cgdo and cgdl (F/m), ckappas (V), dwc (m). The
    # fringe term cf is 1e-14 F/m, which is below 0.01 % here and is left out.
    variable cgdo 2.392894381e-10
    variable cgdl 2.310725e-11
    variable ckappa 0.6
    variable dwc 2.6e-8

    # Bias of the bench: DA at 0.6 V, GA at 0.7 V, VSS (body) at 0 V. The model's
    # tnom is 30 C, and its tcj and tpb move the junction terms by under 0.3 %
    # at 27 C, so they are left out.
    variable drainVolts 0.6
    variable gateVolts 0.7

    # The model's scale option puts the netlist's w, ad and pd in um
    variable scale 1e-6
}

# Devices with a diffusion on the port, and the port's wiring capacitance
proc pair_match_handcalc::read_netlist {path cell port} {
    if {![file isfile $path]} {
        error "pair_match_handcalc: no extracted netlist at $path; run signoff's pex first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines
    regsub -all {\n\+} $text " " text

    set inside 0
    set devices {}
    set wiring 0.0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            break
        }

        switch -- [string toupper [string index [lindex $words 0] 0]] {
            X {
                lassign $words -> drain gate source body model
                set values [dict create]
                foreach word [lrange $words 6 end] {
                    if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        dict set values [string tolower $key] $value
                    }
                }
                foreach {node area perimeter} [list $drain ad pd $source as ps] {
                    if {$node ne $port} {
                        continue
                    }
                    foreach key [list w $area $perimeter] {
                        if {![dict exists $values $key]} {
                            error "pair_match_handcalc: $path: [lindex $words 0] has no $key"
                        }
                    }
                    lappend devices [dict create model $model \
                        w [dict get $values w] \
                        area [dict get $values $area] \
                        perimeter [dict get $values $perimeter]]
                }
            }
            C {
                lassign $words -> first second value
                if {$first eq $port || $second eq $port} {
                    set wiring [expr {$wiring + $value}]
                }
            }
        }
    }
    if {[llength $devices] == 0} {
        error "pair_match_handcalc: $path: no device of $cell has a diffusion on $port"
    }
    return [dict create devices $devices wiring $wiring]
}

# Reverse-biased junction: C0 (1 + V/pb)^-m
proc pair_match_handcalc::junction {zeroBias volts builtIn grading} {
    return [expr {$zeroBias * pow(1.0 + $volts / $builtIn, -$grading)}]
}

# d/dVgd of BSIM4's bias-dependent overlap charge (capMod 2) per unit width
proc pair_match_handcalc::overlap_per_width {vgd} {
    variable cgdo
    variable cgdl
    variable ckappa
    set delta 0.02
    set root [expr {sqrt(($vgd + $delta) ** 2 + 4.0 * $delta)}]
    set vov [expr {0.5 * ($vgd + $delta - $root)}]
    set dvov [expr {0.5 * (1.0 - ($vgd + $delta) / $root)}]
    set slope [expr {1.0 - $dvov + $dvov / sqrt(1.0 - 4.0 * $vov / $ckappa)}]
    return [expr {$cgdo + $cgdl * $slope}]
}

# Terms of the drain capacitance (F), in a dict with their sum under total
proc pair_match_handcalc::estimate {path {cell pair_n} {port DA}} {
    variable cjs
    variable mjs
    variable pbs
    variable cjsws
    variable mjsws
    variable pbsws
    variable cjswgs
    variable mjswgs
    variable pbswgs
    variable dwc
    variable drainVolts
    variable gateVolts
    variable scale

    set netlist [read_netlist $path $cell $port]
    set terms [dict create area 0.0 sidewall 0.0 gate_edge 0.0 overlap 0.0 \
        wiring [dict get $netlist wiring]]
    set vgd [expr {$gateVolts - $drainVolts}]

    foreach device [dict get $netlist devices] {
        if {[dict get $device model] ne "sky130_fd_pr__nfet_01v8_lvt"} {
            error "pair_match_handcalc: $path: the parameters here are for nfet_01v8_lvt only, not [dict get $device model]"
        }
        # With permod = 1 the drawn pd includes the gate edge, which has its
        # own sidewall parameters, so it is taken out of pd.
        set width [expr {[dict get $device w] * $scale - 2.0 * $dwc}]
        set area [expr {[dict get $device area] * $scale ** 2}]
        set outer [expr {[dict get $device perimeter] * $scale - $width}]

        dict set terms area [expr {[dict get $terms area] + \
            [junction [expr {$cjs * $area}] $drainVolts $pbs $mjs]}]
        dict set terms sidewall [expr {[dict get $terms sidewall] + \
            [junction [expr {$cjsws * $outer}] $drainVolts $pbsws $mjsws]}]
        dict set terms gate_edge [expr {[dict get $terms gate_edge] + \
            [junction [expr {$cjswgs * $width}] $drainVolts $pbswgs $mjswgs]}]
        dict set terms overlap [expr {[dict get $terms overlap] + \
            $width * [overlap_per_width $vgd]}]
    }

    # In saturation the channel charge hardly moves with the drain, so the
    # intrinsic part is left out (a few tenths of a fF on this pair).
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value}]
    }
    dict set terms total $total
    return $terms
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [lindex [concat $argv build/extracted/pair_n.spice] 0]
    if {[catch {pair_match_handcalc::estimate $path} terms]} {
        puts stderr $terms
        exit 1
    }
    dict for {name value} $terms {
        puts [format "%-10s %8.4f fF" $name [expr {$value * 1e15}]]
    }
}
