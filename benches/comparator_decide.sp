comparator_decide: decision time, correctness, memory, kickback and supply current

* STROBE at 2.048 MHz, high for 200 ns from 250 ns into each period. The inputs come from
* ideal sources through 5 kOhm with 2 pF to ground, the OTA's closed-loop output at
* integrator 2 as a plain RC. The differential input changes at the start of each period:
* +1 mV, -1 mV, +0.3 V, +1 mV, -1 mV, +1 mV, -0.3 V, -1 mV, so DOUT flips in periods 0, 1,
* 4 and 5 on 1 mV inputs (timed), and periods 3 to 5 give +1, -1 and +1 mV right after a
* +0.3 V decision (memory).
* The steps are taken about the comparator's own trip point, which ten single decisions from
* a fresh operating point find first at each common mode (to 0.06 mV), so that 1 mV is 1 mV of
* overdrive in the extracted layout too; trip_mv prints the largest of the three.
* Each entry of the spec list below is period, expected bit and whether it is timed.
* A wrong bit or a timed period without a DOUT crossing sets decision_ns to 1000.
* kickback_mv is the largest difference between an input pin and its source while STROBE
* switches; comparator_ua is the VDD current averaged over the last seven periods, the
* largest of the three common modes. The decision time is the largest over them.
.param vcm = 0.6
.param tper = 488.28125n
.param tstb = 250n
.param search = 0
.param xin = 0
.param trip = 0
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vstb strobe 0 pulse(0 {vdd} {tstb} 1n 1n 200n {tper})
Vd vd 0 pwl(0 1m 488n 1m 489n -1m 976n -1m 977n 0.3 1464n 0.3 1465n 1m 1953n 1m 1954n -1m 2441n -1m 2442n 1m 2929n 1m 2930n -0.3 3417n -0.3 3418n -1m)
Ep inp_s 0 vol='vcm + (search * xin + (1 - search) * (v(vd) + trip)) / 2'
En inn_s 0 vol='vcm - (search * xin + (1 - search) * (v(vd) + trip)) / 2'
Rp inp_s inp 5k
Rn inn_s inn 5k
Cp inp 0 2p
Cn inn 0 2p
Xdut inp inn strobe dout doutb vdd vss comparator
Cdo dout 0 20f
Cdb doutb 0 20f
.ic v(dout)=0 v(doutb)={vdd}
.control
set num_threads=1
let worst = 0
let wrong = 0
let kick = 0
let current = 0
let trips = 0
foreach vc 0.55 0.6 0.65
  alterparam vcm = $vc
  alterparam search = 1
  alterparam tstb = 10n
  let lo = -0.032
  let hi = 0.032
  let step = 0
  while step < 10
    let mid = (lo + hi) / 2
    alterparam xin = $&mid
    reset
    tran 0.1n 120n
    meas tran level find v(dout) at=118n
    if level gt v(vdd)[0] / 2
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let tp0 = (lo + hi) / 2
  if abs(tp0) gt abs(trips)
    let trips = tp0
  end
  alterparam trip = $&tp0
  alterparam search = 0
  alterparam tstb = 250n
  reset
  tran 0.1n 3906n uic
  let half = v(vdd)[0] / 2
  let tp = 488.28125e-9
  let kp = abs(v(inp) - v(inp_s))
  let kn = abs(v(inn) - v(inn_s))
  foreach spec 11 101 210 310 401 511 600 700
    let code = $spec
    let k = floor(code / 100)
    let bit = floor((code - 100 * k) / 10)
    let flip = code - 100 * k - 10 * bit
    let ts = k * tp + 250.5e-9
    let te = ts + 200e-9
    let tw = k * tp + 240e-9
    let tx = k * tp + 480e-9
    meas tran level find v(dout) at=$&te
    let got = level gt half
    if got ne bit
      let wrong = wrong + 1
      echo "wrong at vcm $vc period $&k"
    end
    if flip gt 0.5
      let tc = 1
      meas tran tc when v(dout)=$&half cross=1 from=$&ts to=$&te
      let td = tc - ts
      if td gt worst
        let worst = td
      end
    end
    meas tran kbp max kp from=$&tw to=$&tx
    meas tran kbn max kn from=$&tw to=$&tx
    if kbp gt kick
      let kick = kbp
    end
    if kbn gt kick
      let kick = kbn
    end
  end
  meas tran iavg avg i(vdd) from=488.28125n to=3906.25n
  let ua = -iavg * 1e6
  if ua gt current
    let current = ua
  end
end
let decision_ns = worst * 1e9
if wrong gt 0
  let decision_ns = 1000
end
let kickback_mv = kick * 1000
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong"
echo "kickback_mv = $&kickback_mv"
echo "comparator_ua = $&current"
let trip_mv = trips * 1000
echo "trip_mv = $&trip_mv"
.endc
.end
