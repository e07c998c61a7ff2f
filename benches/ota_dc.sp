ota_dc: output common mode, supply current and the CMFB's linearity and sense gain

* Unity feedback through 0.3 V level shifts: INN follows OUTP and INP follows OUTN, 0.3 V
* lower. Exn and Exp add +vx (the source Vx) to INN and -vx to INP, so the loop holds
* OUTP - OUTN = -2 vx. The drive is swept, so each point starts from the one before.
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
Exn inn fbn_s vxc 0 1
Efbp fbp 0 outn 0 1
Vlsp fbp fbp_s dc {vcmi}
Exp fbp_s inp vxc 0 1
Vx vxc 0 dc 0

* signoff sets MC_MM_SWITCH to 1 in the mismatch samples, whose only row (mismatch_cm) is
* the operating point, so those runs skip the sweeps
Vmc mcflag 0 dc {MC_MM_SWITCH}
Rmc mcflag 0 1meg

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
setplot const
let vocm0 = 0
op
let vocm_v = (v(outp) + v(outn)) / 2
let const.vocm0 = vocm_v
let supply_ua = -i(vdd) * 1e6
echo "vocm_v = $&vocm_v"
echo "supply_ua = $&supply_ua"
let sample = v(mcflag)
if sample lt 0.5

* CMFB linearity: vx = +0.22 V is OUTP - OUTN = -0.44 V, +-0.22 V per side, and the other way.
* One sweep out from rest, one back across to -0.22 V, and one back again with VCM 10 mV up,
* each starting where the one before ended. Points 0, 22 and 44 of the last two are vx at
* +-0.22 V and 0.
dc vx 0 0.22 0.01
dc vx 0.22 -0.22 -0.01
let cm_a = (v(outp) + v(outn)) / 2
let vs_a = v(xdut.vs)
let outp_at_0p22_v = v(outp)[0]
let outn_at_0p22_v = v(outn)[0]
let cm_shift_plus_mv = 1000 * (cm_a[0] - const.vocm0)
let cm_shift_minus_mv = 1000 * (cm_a[44] - const.vocm0)
let cm_shift_mv = max(abs(cm_shift_plus_mv), abs(cm_shift_minus_mv))
echo "outp_at_0p22_v = $&outp_at_0p22_v"
echo "outn_at_0p22_v = $&outn_at_0p22_v"
echo "cm_shift_plus_mv = $&cm_shift_plus_mv"
echo "cm_shift_minus_mv = $&cm_shift_minus_mv"
echo "cm_shift_mv = $&cm_shift_mv"

* sense gain of the CMFB, d(vs)/d(vocm) for the 10 mV step of VCM, at rest and at +-0.22 V
* per side; sense_gain_drop_db is the larger fall from its value at rest
alter vcm dc = 0.61
dc vx -0.22 0.22 0.01
let cm_b = (v(outp) + v(outn)) / 2
let vs_b = v(xdut.vs)
let sg_rest = (vs_b[22] - dc2.vs_a[22]) / (cm_b[22] - dc2.cm_a[22])
let sg_plus = (vs_b[44] - dc2.vs_a[0]) / (cm_b[44] - dc2.cm_a[0])
let sg_minus = (vs_b[0] - dc2.vs_a[44]) / (cm_b[0] - dc2.cm_a[44])
let sense_gain_drop_db = max(db(sg_rest / sg_plus), db(sg_rest / sg_minus))
echo "sense_gain_at_rest = $&sg_rest"
echo "sense_gain_drop_db = $&sense_gain_drop_db"
end
.endc
.end
