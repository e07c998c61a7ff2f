ota_cmloop: common-mode loop gain and phase margin, the loop opened at the CMFB's sense node

* Unity feedback through 0.3 V level-shift sources: INN follows OUTP and INP follows OUTN,
* 0.3 V lower, so the inputs sit at VCMI and the outputs at VCM. 2 pF from each output to ground.
* The OTA is built here from its two parts, ota_amp and ota_sense (cells/ota.spice), so that
* the CMFB loop can be opened where the averaged output VS reaches the error pair: Middlebrook's
* double injection with Vjs in series (from the averaging network, vs_s, to the error pair's
* gate, vs_a) and Ijs into vs_a. T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(vs_s) / v(vs_a)
* and Ti = -i(Vjs) / (i(Vjs) + 1), each from its own AC run. The differential loop stays closed.

.param vcmi = 0.3
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vcm vcm 0 dc 0.6
Ibias vdd ibias dc 2.5u
Xdut inp inn outp outn vcm vs_a ibias vdd vss ota_amp
Xsense outp outn vs_s vss ota_sense
Vjs vs_s vs_a dc 0 ac 0
Ijs 0 vs_a dc 0 ac 0
Cloadp outp 0 2p
Cloadn outn 0 2p
Efbn fbn 0 outp 0 1
Vlsn fbn inn dc {vcmi}
Efbp fbp 0 outn 0 1
Vlsp fbp inp dc {vcmi}

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.3 v(inn)=0.3 v(vs_a)=0.6 v(vs_s)=0.6 v(xdut.st)=0.73
+ v(xdut.fp)=0.17 v(xdut.fn)=0.17 v(xdut.dp)=0.585 v(xdut.dn)=0.585 v(xdut.dpx)=0.216
+ v(xdut.dnx)=0.216 v(xdut.e1)=0.69 v(xdut.e2)=0.69 v(xdut.et)=0.12 v(xdut.tp)=0.98
+ v(xdut.tn)=0.98 v(xdut.vbp)=0.69 v(xdut.vc)=0.54 v(xdut.vcn)=0.75 v(xdut.vcp)=0.37
+ v(xsense.rp1)=0.6 v(xsense.rp2)=0.6 v(xsense.rp3)=0.6 v(xsense.rp4)=0.6 v(xsense.rp5)=0.6
+ v(xsense.rp6)=0.6 v(xsense.rp7)=0.6 v(xsense.rn1)=0.6 v(xsense.rn2)=0.6 v(xsense.rn3)=0.6
+ v(xsense.rn4)=0.6 v(xsense.rn5)=0.6 v(xsense.rn6)=0.6 v(xsense.rn7)=0.6

.control
set num_threads=1
op
alter vjs acmag = 1
ac dec 40 1 1e9
let tv = -v(vs_s) / v(vs_a)
alter vjs acmag = 0
alter ijs acmag = 1
ac dec 40 1 1e9
let ti = -i(vjs) / (i(vjs) + 1)
let tcm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_loop_gain_db find tcm_db at=10
meas ac cm_ugf_hz when tcm_db=0
meas ac cm_phase_at_crossing_deg find tcm_ph when tcm_db=0
let cm_phase_margin_deg = 180 + cm_phase_at_crossing_deg
while cm_phase_margin_deg > 180
  let cm_phase_margin_deg = cm_phase_margin_deg - 360
end
while cm_phase_margin_deg <= -180
  let cm_phase_margin_deg = cm_phase_margin_deg + 360
end
let cm_ugf_mhz = cm_ugf_hz / 1e6
echo "cm_loop_gain_db = $&cm_loop_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc
.end
