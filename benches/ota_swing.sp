ota_swing: output swing per side at 6 dB of gain lost, and the CMFB's authority

* Unity feedback through 0.3 V level shifts and 100 MH inductors (shorts at DC, open at AC),
* so that one deck gives operating points and the open-loop gain at each of them. Vxn and
* Vxp add +vx to INN and -vx to INP: at DC the loop then holds OUTP - OUTN = -2 vx.
* Bxp and Bxn push equal DC currents into both outputs for the CMFB's authority: the current
* per side that moves the output common mode by 50 mV, up and down.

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

Vinj inj 0 dc 0
Bxp 0 outp i = v(inj) * 1e-6
Bxn 0 outn i = v(inj) * 1e-6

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
let nvx = 35
let gains = vector(nvx)
let lows = vector(nvx)
let highs = vector(nvx)
op
let const.vocm0 = (v(outp) + v(outn)) / 2

* the open-loop gain at 10 Hz at vx = 0 to 0.34 V in 10 mV steps; the swing is where it has
* fallen 6 dB below its value at rest, OUTP then on the low and OUTN on the high side
setplot const
let k = 0
while k < nvx
  let vxk = 0.01 * k
  alter vxn dc = $&vxk
  alter vxp dc = $&vxk
  op
  let const.lows[k] = v(outp)
  let const.highs[k] = v(outn)
  ac lin 1 10 10
  let const.gains[k] = db(v(outp) - v(outn))
  destroy
  let k = k + 1
end
setplot const
let g0 = gains[0]
echo "swing_gain_at_rest_db = $&g0"
let found = 0
let k = 1
while k < nvx
  if found = 0
    if gains[k] < g0 - 6
      let f = (g0 - 6 - gains[k - 1]) / (gains[k] - gains[k - 1])
      let swing_low_v = lows[k - 1] + f * (lows[k] - lows[k - 1])
      let swing_high_v = highs[k - 1] + f * (highs[k] - highs[k - 1])
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  let swing_per_side_v = (swing_high_v - swing_low_v) / 2
  echo "swing_low_v = $&swing_low_v"
  echo "swing_high_v = $&swing_high_v"
  echo "swing_per_side_v = $&swing_per_side_v"
else
  echo "ota_swing: the gain did not fall 6 dB within vx = 0.34 V"
end
alter vxn dc = 0
alter vxp dc = 0

* authority: DC current pushed into each output (uA, by v(inj)) against the CM shift
dc vinj -100 100 0.5
let cm = (v(outp) + v(outn)) / 2 - const.vocm0
meas dc push_ua find v(inj) when cm=0.05
meas dc pull_ua find v(inj) when cm=-0.05
let authority_ua = min(abs(push_ua), abs(pull_ua))
echo "authority_push_ua = $&push_ua"
echo "authority_pull_ua = $&pull_ua"
echo "authority_ua = $&authority_ua"
.endc
.end
