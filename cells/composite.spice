* composite: pair_ps, mirror_p, mirror_n and switch_midrail placed side by side from prims::info
* The mirrors' nets carry the prefixes P and N in the parent; VDD and VSS are shared
.include pair_ps.spice
.include mirror_p.spice
.include mirror_n.spice
.include switch_midrail.spice

.subckt composite DA DB GA GB S PIN POUT PVC NIN NOUT NVC A B CLK CLKB VDD VSS
Xpair DA DB GA GB S pair_ps
Xmirror_p PIN POUT PVC VDD mirror_p
Xmirror_n NIN NOUT NVC VSS VDD mirror_n
Xswitch A B CLK CLKB VDD VSS switch_midrail
.ends
