comparator_offset: input offset by successive approximation over single decisions

* Eight single decisions at VCM 0.6 V, each from a fresh operating point, halve a window of
* +-32 mV around the offset: DOUT 1 means INP won, so the offset lies below the input tried.
* offset_mv is the middle of the last window (0.25 mV wide), the differential input at which
* the comparator is balanced.
.param vcm = 0.6
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vstb strobe 0 pulse(0 {vdd} 10n 1n 1n 200n 400n)
Vinp inp 0 dc 0.6
Vinn inn 0 dc 0.6
Xdut inp inn strobe dout doutb vdd vss comparator
Cdo dout 0 20f
Cdb doutb 0 20f

.control
set num_threads=1
let lo = -0.032
let hi = 0.032
let step = 0
while step < 8
  let mid = (lo + hi) / 2
  let vp = 0.6 + mid / 2
  let vn = 0.6 - mid / 2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 0.1n 160n
  let half = v(vdd)[0] / 2
  meas tran level find v(dout) at=158n
  if level gt half
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = (lo + hi) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
