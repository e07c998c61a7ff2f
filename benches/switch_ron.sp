switch_ron: on-resistance, settling, charge injection and clock charge of the CMOS switches

* supply
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0

* Clocks that hold the resistance and settling switches on
Von_clk on_clk 0 dc {vdd}
Von_clkb on_clkb 0 dc 0

* Resistance. Both terminals follow the swept node, A sits 1 mV above it and
* the zero source on B reads the current.
Vm_node m_node 0 dc 0.6
Vm_diff m_a m_node dc 1m
Vm_b m_b m_node dc 0
Xmid m_a m_b on_clk on_clkb vdd vss switch_midrail

Vr_node r_node 0 dc 0.3
Vr_diff r_a r_node dc 1m
Vr_b r_b r_node dc 0
Xrail r_a r_b on_clk on_clkb vdd vss switch_rail

* The high side is swept as its distance below VDD
Vh_drop vdd h_node dc 0.3
Vh_diff h_a h_node dc 1m
Vh_b h_b h_node dc 0
Xrail_high h_a h_b on_clk on_clkb vdd vss switch_rail

* Settling into 0.4 pF. The base sources are moved to each worst node
* voltage before the transient, and a 10 mV step follows at 1 ns.
Vsm_base sm_base 0 dc 0.6
Vsm_step sm_a sm_base dc 0 pulse(0 10m 1n 10p 10p 1 2)
Csm sm_b 0 0.4p
Xmid_settle sm_a sm_b on_clk on_clkb vdd vss switch_midrail

Vsr_base sr_base 0 dc 0.3
Vsr_step sr_a sr_base dc 0 pulse(0 10m 1n 10p 10p 1 2)
Csr sr_b 0 0.4p
Xrail_settle sr_a sr_b on_clk on_clkb vdd vss switch_rail

Vsh_base sh_base 0 dc 0.9
Vsh_step sh_a sh_base dc 0 pulse(0 10m 1n 10p 10p 1 2)
Csh sh_b 0 0.4p
Xrail_high_settle sh_a sh_b on_clk on_clkb vdd vss switch_rail

* Switching. Each switch opens at 10 ns and closes again at 60 ns, with
* 0.5 ns edges on both clocks at once. The mid-rail switch holds 0.6 V and
* the rail switch VCMI (0.3 V), each into 0.4 pF.
Vim_clk im_clk 0 dc {vdd} pulse({vdd} 0 10n 0.5n 0.5n 49.5n 1 1)
Vim_clkb im_clkb 0 dc 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 1 1)
Vim_a im_a 0 dc 0.6
Cim im_b 0 0.4p
Xmid_switch im_a im_b im_clk im_clkb vdd vss switch_midrail

Vir_clk ir_clk 0 dc {vdd} pulse({vdd} 0 10n 0.5n 0.5n 49.5n 1 1)
Vir_clkb ir_clkb 0 dc 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 1 1)
Vir_a ir_a 0 dc 0.3
Cir ir_b 0 0.4p
Xrail_switch ir_a ir_b ir_clk ir_clkb vdd vss switch_rail

.control
set num_threads=1

* Largest resistance over each range and where it sits. Each sweep makes a
* new plot, so the node voltage is carried on in a shell variable.
dc vm_node 0.38 0.82 1m
let ron = 1e-3 / abs(i(vm_b))
let node = v(m_node)
let peak = vecmax(ron)
let midrail_ron_kohm = peak / 1000
let where = node[0]
let k = 0
while k < length(ron)
  if ron[k] >= peak
    let where = node[k]
  end
  let k = k + 1
end
let midrail_ron_at_v = where
echo "midrail_ron_kohm = $&midrail_ron_kohm"
echo "midrail_ron_at_v = $&midrail_ron_at_v"
set midrail_at = $&midrail_ron_at_v

dc vr_node 0.2 0.4 1m
let ron = 1e-3 / abs(i(vr_b))
let node = v(r_node)
let peak = vecmax(ron)
let rail_ron_kohm = peak / 1000
let where = node[0]
let k = 0
while k < length(ron)
  if ron[k] >= peak
    let where = node[k]
  end
  let k = k + 1
end
let rail_ron_at_v = where
echo "rail_ron_kohm = $&rail_ron_kohm"
echo "rail_ron_at_v = $&rail_ron_at_v"
set rail_at = $&rail_ron_at_v

dc vh_drop 0.2 0.4 1m
let ron = 1e-3 / abs(i(vh_b))
let node = v(h_node)
let peak = vecmax(ron)
let rail_high_ron_kohm = peak / 1000
let where = node[0]
let k = 0
while k < length(ron)
  if ron[k] >= peak
    let where = node[k]
  end
  let k = k + 1
end
let rail_high_ron_at_v = where
echo "rail_high_ron_kohm = $&rail_high_ron_kohm"
echo "rail_high_ron_at_v = $&rail_high_ron_at_v"
set rail_high_at = $&rail_high_ron_at_v

* Transient at the worst node voltages
alter vsm_base dc = $midrail_at
alter vsr_base dc = $rail_at
alter vsh_base dc = $rail_high_at
tran 10p 100n 0 10p

* Time to 63 % of the step, from the middle of its edge
let target = $midrail_at + 10m * (1 - exp(-1))
meas tran midrail_cross when v(sm_b) = $&target cross=1
let target = $rail_at + 10m * (1 - exp(-1))
meas tran rail_cross when v(sr_b) = $&target cross=1
let target = $rail_high_at + 10m * (1 - exp(-1))
meas tran rail_high_cross when v(sh_b) = $&target cross=1
let midrail_tau_ns = (midrail_cross - 1.005e-9) * 1e9
let rail_tau_ns = (rail_cross - 1.005e-9) * 1e9
let rail_high_tau_ns = (rail_high_cross - 1.005e-9) * 1e9

let cload = 0.4e-12
let fs = 2.048e6

* Charge left on 0.4 pF 45 ns after the switch opens
meas tran midrail_held find v(im_b) at=55n
meas tran midrail_before find v(im_b) at=9n
meas tran rail_held find v(ir_b) at=55n
meas tran rail_before find v(ir_b) at=9n
let midrail_injection_fc = (midrail_held - midrail_before) * cload * 1e15
let rail_injection_fc = (rail_held - rail_before) * cload * 1e15

* Charge a driver takes from VDD in one period: CLKB's rising edge at 10 ns
* and CLK's at 60 ns, each integrated for 30 ns
meas tran midrail_qclkb integ i(vim_clkb) from=9.5n to=40n
meas tran midrail_qclk integ i(vim_clk) from=59.5n to=90n
meas tran rail_qclkb integ i(vir_clkb) from=9.5n to=40n
meas tran rail_qclk integ i(vir_clk) from=59.5n to=90n
let midrail_clock_ua = -(midrail_qclk + midrail_qclkb) * fs * 1e6
let rail_clock_ua = -(rail_qclk + rail_qclkb) * fs * 1e6

echo "midrail_tau_ns = $&midrail_tau_ns"
echo "rail_tau_ns = $&rail_tau_ns"
echo "rail_high_tau_ns = $&rail_high_tau_ns"
echo "midrail_injection_fc = $&midrail_injection_fc"
echo "rail_injection_fc = $&rail_injection_fc"
echo "midrail_clock_ua = $&midrail_clock_ua"
echo "rail_clock_ua = $&rail_clock_ua"
.endc

.end
