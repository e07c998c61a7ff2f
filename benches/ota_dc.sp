ota_dc: output common mode, supply current and the CMFB's linearity and sense gain

* Unity feedback through 0.3 V level shifts and 100 MH inductors (shorts at DC, open at AC),
* as in ota_swing, which shares this arrangement. Vxn and
* Vxp add +vx to INN and -vx to INP: at DC the loop then holds OUTP - OUTN = -2 vx.
* The OTA's bias current (2.5 uA into IBIAS) is drawn from VDD, so supply_ua includes it.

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
Vxn inn_x fbn_s dc 0
Lfbn inn_x inn 1e8
Efbp fbp 0 outn 0 1
Vlsp fbp fbp_s dc {vcmi}
Vxp fbp_s inp_x dc 0
Lfbp inp_x inp 1e8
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

* output common mode and supply current at rest
setplot const
let vocm0 = 0
op
let vocm_v = (v(outp) + v(outn)) / 2
let const.vocm0 = vocm_v
let supply_ua = -i(vdd) * 1e6
echo "vocm_v = $&vocm_v"
echo "supply_ua = $&supply_ua"

* CMFB linearity: +-0.22 V per side is OUTP - OUTN = -+0.44 V, vx = +-0.22 V
alter vxn dc = 0.22
alter vxp dc = 0.22
op
let cm_low = (v(outp) + v(outn)) / 2 - const.vocm0
let outp_at_vx = v(outp)
let outn_at_vx = v(outn)
alter vxn dc = -0.22
alter vxp dc = -0.22
op
let cm_high = (v(outp) + v(outn)) / 2 - const.vocm0
let cm_shift_mv = 1000 * max(abs(op2.cm_low), abs(cm_high))
echo "cm_shift_plus_mv = $&op2.cm_low"
echo "cm_shift_mv = $&cm_shift_mv"
echo "outp_at_0p22_v = $&op2.outp_at_vx"
echo "outn_at_0p22_v = $&op2.outn_at_vx"


* sense gain of the CMFB, d(vs)/d(vocm) for a 10 mV step of VCM, at rest and at +-0.22 V per
* side; sense_gain_drop_db is the larger fall from its value at rest
setplot const
let sg = vector(3)
let vs0 = 0
let cm0 = 0
let k = 0
while k < 3
  let vxk = 0.22 * (k - 1)
  alter vxn dc = $&vxk
  alter vxp dc = $&vxk
  alter vcm dc = 0.6
  op
  let const.vs0 = v(xdut.vs)
  let const.cm0 = (v(outp) + v(outn)) / 2
  alter vcm dc = 0.61
  op
  let const.sg[k] = (v(xdut.vs) - const.vs0) / ((v(outp) + v(outn)) / 2 - const.cm0)
  let k = k + 1
end
setplot const
let drop_minus = db(sg[1] / sg[0])
let drop_plus = db(sg[1] / sg[2])
let sense_gain_drop_db = max(drop_minus, drop_plus)
let sense_gain_at_rest = sg[1]
echo "sense_gain_at_rest = $&sense_gain_at_rest"
echo "sense_gain_drop_db = $&sense_gain_drop_db"
.endc
.end
