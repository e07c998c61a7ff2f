ota_loop: differential loop gain and phase margin in unity feedback

* Unity feedback through 0.3 V level-shift sources: INN follows OUTP and INP follows OUTN,
* 0.3 V lower, so the inputs sit at VCMI and the outputs at VCM. 2 pF from each output to ground.
* Middlebrook's double injection, alike in both halves: a voltage source (Vjp, Vjn) in series
* between each OTA output (outp, outn) and its load and feedback node (lp, ln), and a current
* source into each load node (Ijp, Ijn), driven +1/2 and -1/2 for the differential loop.
* T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(outp,outn) / v(lp,ln) and
* Ti = -i(Vjp,Vjn) / (i(Vjp,Vjn) + injected current), each from its own AC run.

.param vcmi = 0.3
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vcm vcm 0 dc 0.6
Ibias vdd ibias dc 2.5u
Xdut inp inn outp outn vcm ibias vdd vss ota
Vjp outp lp dc 0 ac 0
Vjn outn ln dc 0 ac 0
Ijp 0 lp dc 0 ac 0
Ijn 0 ln dc 0 ac 0
Cloadp lp 0 2p
Cloadn ln 0 2p
Efbn fbn 0 lp 0 1
Vlsn fbn inn dc {vcmi}
Efbp fbp 0 ln 0 1
Vlsp fbp inp dc {vcmi}

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.3 v(inn)=0.3 v(xdut.vs)=0.6 v(xdut.xamp.st)=0.73
+ v(xdut.xamp.fp)=0.17 v(xdut.xamp.fn)=0.17 v(xdut.xamp.dp)=0.585 v(xdut.xamp.dn)=0.585
+ v(xdut.xamp.dpx)=0.216 v(xdut.xamp.dnx)=0.216 v(xdut.xamp.e1)=0.69 v(xdut.xamp.e2)=0.69
+ v(xdut.xamp.et)=0.12 v(xdut.xamp.tp)=0.98 v(xdut.xamp.tn)=0.98 v(xdut.xamp.vbp)=0.69
+ v(xdut.xamp.vc)=0.54 v(xdut.xamp.vcn)=0.75 v(xdut.xamp.vcp)=0.37 v(xdut.xsense.rp1)=0.6
+ v(xdut.xsense.rp2)=0.6 v(xdut.xsense.rp3)=0.6 v(xdut.xsense.rp4)=0.6 v(xdut.xsense.rp5)=0.6
+ v(xdut.xsense.rp6)=0.6 v(xdut.xsense.rp7)=0.6 v(xdut.xsense.rn1)=0.6 v(xdut.xsense.rn2)=0.6
+ v(xdut.xsense.rn3)=0.6 v(xdut.xsense.rn4)=0.6 v(xdut.xsense.rn5)=0.6 v(xdut.xsense.rn6)=0.6
+ v(xdut.xsense.rn7)=0.6

.control
set num_threads=1
op
let vocm = (v(outp) + v(outn)) / 2
echo "op_vocm_v = $&vocm"

* voltage injection
alter vjp acmag = 0.5
alter vjn acmag = 0.5
alter vjn acphase = 180
ac dec 40 1 1e9
let tv = -(v(outp) - v(outn)) / (v(lp) - v(ln))

* current injection
alter vjp acmag = 0
alter vjn acmag = 0
alter ijp acmag = 0.5
alter ijn acmag = 0.5
alter ijn acphase = 180
ac dec 40 1 1e9
let iab = i(vjp) - i(vjn)
let ti = -iab / (iab + 1)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_ph = 180 / pi * cph(t)
meas ac loop_gain_db find t_db at=10
meas ac loop_ugf_hz when t_db=0
meas ac phase_at_crossing_deg find t_ph when t_db=0
let phase_margin_deg = 180 + phase_at_crossing_deg
while phase_margin_deg > 180
  let phase_margin_deg = phase_margin_deg - 360
end
while phase_margin_deg <= -180
  let phase_margin_deg = phase_margin_deg + 360
end
let loop_ugf_mhz = loop_ugf_hz / 1e6
echo "loop_gain_db = $&loop_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"

.endc
.end
