mirror_match: current ratio, output resistance and drain voltages of the cascode mirrors

* supply
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0

* mirror_n with 5 uA into IN, its cascode gate 0.3 V above IN and OUT held at mid-rail
Iin_n vdd n_in dc 5u
Vn_shift n_shift 0 dc 0.3
En_vc n_vc n_shift n_in 0 1
Vn_out n_out 0 dc {vdd / 2} ac 1
Xn n_in n_out n_vc vss vdd mirror_n

* mirror_p with 5 uA out of IN and its cascode gate 0.3 V below IN
Iin_p p_in 0 dc 5u
Vp_shift 0 p_shift dc 0.3
Ep_vc p_vc p_shift p_in 0 1
Vp_out p_out 0 dc {vdd / 2} ac 1
Xp p_in p_out p_vc vdd mirror_p

.control
set num_threads=1
let iin = 5e-6

op
let n_ratio = -i(vn_out) / iin
let p_ratio = i(vp_out) / iin
let n_ratio_error_pct = abs(n_ratio / 2 - 1) * 100
let p_ratio_error_pct = abs(p_ratio / 2 - 1) * 100
echo "n_ratio = $&n_ratio"
echo "n_ratio_error_pct = $&n_ratio_error_pct"
echo "p_ratio = $&p_ratio"
echo "p_ratio_error_pct = $&p_ratio_error_pct"

* Drain-source voltages of the mirror units (xa on the IN side, xb on OUT)
* and of one cascode on each side, pfet ones as source-drain
let n_vin = v(n_in)
let n_vc = v(n_vc)
echo "n_vin = $&n_vin"
echo "n_vc = $&n_vc"
foreach unit xa1 xa2 xb1 xb2 xb3 xb4
  let vds = v(xn.$unit)
  echo "n_vds_$unit = $&vds"
end
let vds = v(n_in) - v(xn.xa1)
echo "n_vds_cascode_in = $&vds"
let vds = v(n_out) - v(xn.xb1)
echo "n_vds_cascode_out = $&vds"

let p_vin = v(vdd) - v(p_in)
let p_vc = v(vdd) - v(p_vc)
echo "p_vsg_in = $&p_vin"
echo "p_vsg_cascode = $&p_vc"
foreach unit xa1 xa2 xb1 xb2 xb3 xb4
  let vsd = v(vdd) - v(xp.$unit)
  echo "p_vsd_$unit = $&vsd"
end
let vsd = v(xp.xa1) - v(p_in)
echo "p_vsd_cascode_in = $&vsd"
let vsd = v(xp.xb1) - v(p_out)
echo "p_vsd_cascode_out = $&vsd"

* Output resistance from 1 V AC on each output source at 10 Hz
ac lin 1 10 10
let n_rout_mohm = 1 / mag(i(vn_out)) / 1e6
let p_rout_mohm = 1 / mag(i(vp_out)) / 1e6
echo "n_rout_mohm = $&n_rout_mohm"
echo "p_rout_mohm = $&p_rout_mohm"
.endc

.end
