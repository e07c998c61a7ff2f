comparator_regen: the latch's regeneration time constant at the start of regeneration and the estimate of the decision

* One decision of +1 mV at 0.6 V (ideal sources), STROBE rising at 10 ns. Regeneration is taken
* to start when the common mode of OP and ON has fallen by the latch pfets' threshold, so that
* all four cross-coupled devices conduct. At that instant the bench reads gm of the latch
* nfets and pfets (one side, from one unit of each side) and the capacitance on OP and on X
* (every drain, source and gate on them, from the model's capacitances). The gain A0 of the
* input phase is the StrongARM expression gm1 Vthn / Id1 (the input pair's gm over its current,
* times the latch nfets' threshold) at the middle of the phase, and also the split of OP and ON
* at the start over 1 mV. The estimate regen_formula_ns is tau ln((VDD/2) / (A0 x 1 mV)) with
* tau = C / gm (tau_plain), against the measured regeneration (start to a split of VDD/2) and
* the measured decision (STROBE to DOUT at VDD/2). regen_degenerated_ns takes the nfets'
* sources at X, which at the growth rate 1/tau is the impedance tau / C_X, so gm_n becomes
* gm_n / (1 + gm_n tau / C_X), solved by fixed-point steps (tau), with the measured split.
* Reads devices by their schematic names, so it runs on the schematic.
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vstb strobe 0 pulse(0 {vdd} 10n 0.2n 0.2n 200n 400n)
Vinp inp 0 dc 0.6005
Vinn inn 0 dc 0.5995
Xdut inp inn strobe dout doutb vdd vss comparator
Cdo dout 0 20f
Cdb doutb 0 20f
.ic v(dout)=0 v(doutb)={vdd}
.save v(xdut.op) v(xdut.on) v(xdut.x) v(dout) v(vdd) v(strobe)
.save @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm41.msky130_fd_pr__nfet_01v8_lvt[gm]
.save @m.xdut.xm51.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm61.msky130_fd_pr__pfet_01v8_lvt[gm]
.save @m.xdut.xm51.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[cdd] @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[capbd]
.save @m.xdut.xm51.msky130_fd_pr__pfet_01v8_lvt[cdd] @m.xdut.xm51.msky130_fd_pr__pfet_01v8_lvt[capbd]
.save @m.xdut.xs11.msky130_fd_pr__pfet_01v8_lvt[cdd] @m.xdut.xs11.msky130_fd_pr__pfet_01v8_lvt[capbd]
.save @m.xdut.xm41.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xm61.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xdut.xip1n1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xip1p1.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[cdd] @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[capbd]
.save @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[css] @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[capbs]
.save @m.xdut.xs31.msky130_fd_pr__pfet_01v8_lvt[cdd] @m.xdut.xs31.msky130_fd_pr__pfet_01v8_lvt[capbd]

.control
set num_threads=1
tran 0.01n 150n uic
let vdd0 = v(vdd)[0]
let half = vdd0 / 2
let cm = (v(xdut.op) + v(xdut.on)) / 2
let split = v(xdut.on) - v(xdut.op)
meas tran vtp find @m.xdut.xm51.msky130_fd_pr__pfet_01v8_lvt[vth] at=10n
let level = vdd0 - abs(vtp)
meas tran t_start when cm=$&level fall=1 from=10.1n
meas tran t_end when split=$&half rise=1 from=10.1n
meas tran t_dout when v(dout)=$&half rise=1 from=10.1n
meas tran dv0 find split at=$&t_start
meas tran gmn1 find @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[gm] at=$&t_start
meas tran gmn2 find @m.xdut.xm41.msky130_fd_pr__nfet_01v8_lvt[gm] at=$&t_start
meas tran gmp1 find @m.xdut.xm51.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&t_start
meas tran gmp2 find @m.xdut.xm61.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&t_start
meas tran cdn find @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[cdd] at=$&t_start
meas tran cbn find @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[capbd] at=$&t_start
meas tran cdp find @m.xdut.xm51.msky130_fd_pr__pfet_01v8_lvt[cdd] at=$&t_start
meas tran cbp find @m.xdut.xm51.msky130_fd_pr__pfet_01v8_lvt[capbd] at=$&t_start
meas tran cds find @m.xdut.xs11.msky130_fd_pr__pfet_01v8_lvt[cdd] at=$&t_start
meas tran cbs find @m.xdut.xs11.msky130_fd_pr__pfet_01v8_lvt[capbd] at=$&t_start
meas tran cgn find @m.xdut.xm41.msky130_fd_pr__nfet_01v8_lvt[cgg] at=$&t_start
meas tran cgp find @m.xdut.xm61.msky130_fd_pr__pfet_01v8_lvt[cgg] at=$&t_start
meas tran cgin find @m.xdut.xip1n1.msky130_fd_pr__nfet_01v8_lvt[cgg] at=$&t_start
meas tran cgip find @m.xdut.xip1p1.msky130_fd_pr__pfet_01v8_lvt[cgg] at=$&t_start
meas tran cdx find @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[cdd] at=$&t_start
meas tran cbx find @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[capbd] at=$&t_start
meas tran csl find @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[css] at=$&t_start
meas tran cbl find @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[capbs] at=$&t_start
meas tran cdr find @m.xdut.xs31.msky130_fd_pr__pfet_01v8_lvt[cdd] at=$&t_start
meas tran cbr find @m.xdut.xs31.msky130_fd_pr__pfet_01v8_lvt[capbd] at=$&t_start
let t_mid = (10.1e-9 + t_start) / 2
meas tran gm1 find @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] at=$&t_mid
meas tran id1 find @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] at=$&t_mid
meas tran vthn find @m.xdut.xm31.msky130_fd_pr__nfet_01v8_lvt[vth] at=$&t_mid
let gm_n = gmn1 + gmn2
let gm_p = gmp1 + gmp2
let c_op = 2 * (cdn + cbn + cdp + cbp + cds + cbs) + 2 * (cgn + cgp + cgin + cgip)
let c_x = 4 * (cdx + cbx) + 2 * (csl + cbl) + 2 * (cdr + cbr)
let tau_plain = c_op / (gm_n + gm_p)
let tau = tau_plain
let k = 0
while k lt 30
  let tau = c_op / (gm_n / (1 + gm_n * tau / c_x) + gm_p)
  let k = k + 1
end
let a0_measured = dv0 / 1e-3
let a0_formula = gm1 * vthn / id1
let regen_formula_ns = tau_plain * ln(half / (a0_formula * 1e-3)) * 1e9
let regen_split_ns = tau_plain * ln(half / (a0_measured * 1e-3)) * 1e9
let regen_degenerated_ns = tau * ln(half / (a0_measured * 1e-3)) * 1e9
let regen_ns = (t_end - t_start) * 1e9
let start_ns = (t_start - 10.1e-9) * 1e9
let decision_ns = (t_dout - 10.1e-9) * 1e9
let decision_ratio = regen_formula_ns / decision_ns
let regen_ratio = regen_formula_ns / regen_ns
let gm_n_us = gm_n * 1e6
let gm_p_us = gm_p * 1e6
let c_op_ff = c_op * 1e15
let c_x_ff = c_x * 1e15
let tau_plain_ns = tau_plain * 1e9
let tau_ns = tau * 1e9
echo "gm_n_us = $&gm_n_us"
echo "gm_p_us = $&gm_p_us"
echo "c_op_ff = $&c_op_ff"
echo "c_x_ff = $&c_x_ff"
echo "tau_plain_ns = $&tau_plain_ns"
echo "tau_ns = $&tau_ns"
echo "a0_measured = $&a0_measured"
echo "a0_formula = $&a0_formula"
echo "start_ns = $&start_ns"
echo "regen_ns = $&regen_ns"
echo "regen_formula_ns = $&regen_formula_ns"
echo "regen_split_ns = $&regen_split_ns"
echo "regen_degenerated_ns = $&regen_degenerated_ns"
echo "regen_ratio = $&regen_ratio"
echo "decision_ratio = $&decision_ratio"
echo "decision_ns = $&decision_ns"
.endc
.end
