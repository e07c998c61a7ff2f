ota_ac: open-loop differential gain and unity-gain frequency into 2 pF per output

* Inputs at VCMI (0.3 V) and outputs at VCM: DC feedback from each output, 0.3 V
* lower, through a 100 MH inductor (open at AC); the AC drive, 1 V differential, comes
* from ideal sources through 100 uF capacitors (shorts at AC). Testbench elements only.

.param vcmi = 0.3
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vcm vcm 0 dc 0.6
Ibias vdd ibias dc 2.5u
Xdut inp inn outp outn vcm ibias vdd vss ota
Cloadp outp 0 2p
Cloadn outn 0 2p

Efbn fbn 0 outp 0 1
Vlsn fbn fbn_s dc {vcmi}
Lfbn fbn_s inn 1e8
Efbp fbp 0 outn 0 1
Vlsp fbp fbp_s dc {vcmi}
Lfbp fbp_s inp 1e8
Vacp acp 0 dc 0 ac 0.5
Cacp acp inp 100u
Vacn acn 0 dc 0 ac -0.5
Cacn acn inn 100u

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
ac dec 40 1 1e9
let gain = v(outp) - v(outn)
let gain_db = db(gain)
let ph = 180 / pi * cph(gain)
meas ac ugf_hz when gain_db=0
meas ac dc_gain_db find gain_db at=1
meas ac gain_10hz_db find gain_db at=10
meas ac phase_at_ugf_deg find ph when gain_db=0
let ugf_mhz = ugf_hz / 1e6
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "gain_10hz_db = $&gain_10hz_db"
echo "phase_at_ugf_deg = $&phase_at_ugf_deg"
.endc
.end
