# composite sizes: pair_ps, mirror_p, mirror_n and switch_midrail in one row, placed from prims::info
#
# Each part is drawn from its own cell's sizes with the nets renamed, and
# "well" is the net of its deep n-well. A part whose well differs from the
# part to its left sits at the keep-out between them plus clearance. A part
# on the same well sits "seam" um from its neighbour's deep n-well, and the
# parent fills the seam with deep n-well. mirror_n and the switch keep their
# n-tap rings 0.075 um inside their deep n-wells, so touching deep n-wells
# would put the rings 0.15 um apart, under diff/tap.3, and the switch's
# 0.2 um seam keeps them 0.35 um apart.
set parts {
    pair     {sizes pair_ps        nets {}                       well S}
    mirror_p {sizes mirror_p       nets {in PIN out POUT vc PVC} well VDD}
    mirror_n {sizes mirror_n       nets {in NIN out NOUT vc NVC} well VDD seam 0}
    switch   {sizes switch_midrail nets {}                       well VDD seam 0.2}
}
set clearance 0

# mirror_n's VSS bus strapped on met3 to the switch's p-tap ring
set vss_strap {from mirror_n to switch net VSS}

set ring_nets {S VSS VDD}
set shield 1
