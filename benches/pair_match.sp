pair_match: drain and gate capacitances of the input pairs

* supply
Vdd vdd 0 dc {vdd}

* pair_n at its input-pair bias
Vn_da n_da 0 dc 0.6 ac 0
Vn_db n_db 0 dc 0.6 ac 0
Vn_ga n_ga 0 dc 0.7 ac 0
Vn_gb n_gb 0 dc 0.7 ac 0
Vn_s n_s 0 dc 0
Vn_vss n_vss 0 dc 0
Xn n_da n_db n_ga n_gb n_s n_vss vdd pair_n

* pair_p at its input-pair bias
Vp_da p_da 0 dc {vdd - 0.6} ac 0
Vp_db p_db 0 dc {vdd - 0.6} ac 0
Vp_ga p_ga 0 dc {vdd - 0.7} ac 0
Vp_gb p_gb 0 dc {vdd - 0.7} ac 0
Vp_s p_s 0 dc {vdd}
Xp p_da p_db p_ga p_gb p_s vdd pair_p

* pair_n8
Vn8_da n8_da 0 dc 0.6 ac 0
Vn8_db n8_db 0 dc 0.6 ac 0
Vn8_ga n8_ga 0 dc 0.7 ac 0
Vn8_gb n8_gb 0 dc 0.7 ac 0
Vn8_s n8_s 0 dc 0
Vn8_vss n8_vss 0 dc 0
Xn8 n8_da n8_db n8_ga n8_gb n8_s n8_vss vdd pair_n8

* pair_p8
Vp8_da p8_da 0 dc {vdd - 0.6} ac 0
Vp8_db p8_db 0 dc {vdd - 0.6} ac 0
Vp8_ga p8_ga 0 dc {vdd - 0.7} ac 0
Vp8_gb p8_gb 0 dc {vdd - 0.7} ac 0
Vp8_s p8_s 0 dc {vdd}
Xp8 p8_da p8_db p8_ga p8_gb p8_s vdd pair_p8

.control
set num_threads=1
let freq = 1e6

* One terminal at a time carries 1 V AC. Every other node sits on its own
* DC source, so it is AC ground and C = Im(I) / (2 pi f).
foreach pair n p n8 p8
  let swing = 0
  foreach term da db ga gb
    alter v{$pair}_{$term} acmag = 1
    ac lin 1 $&freq $&freq
    let cap = -imag(i(v{$pair}_{$term})) / (2 * pi * freq)
    echo "cap pair_$pair $term $&cap"

    * The extracted untied_substrate node holds only capacitors and a tie to
    * ground. We print its largest AC swing so the post script can refuse a
    * floating substrate, which would hide part of the wiring capacitance.
    let substrate = mag(v(x{$pair}.untied_substrate))
    if substrate > swing
      let swing = substrate
    end
    alter v{$pair}_{$term} acmag = 0
  end
  echo "substrate pair_$pair $&swing"
end
.endc

.end
