# ota_sense sizes: the CMFB's averaging network, res_cmfb's two strings left of a MIM array of one 7 um unit per side
#
# The strings are drawn from res_cmfb's own sizes. LVS takes a MIM's top plate
# as its first terminal, so OUTP and OUTN get the top plates and VS both
# bottom plates, in the order of XCSP and XCSN. "gap" is the space in um
# between the parts' boxes, which holds the OUTP and OUTN risers and keeps
# the two tap rings apart.
set resistor res_cmfb
set capacitor {-unit 7 -groups {csp 1 csn 1} -rows 1 -ring 1 -shield 1
    -nets {csp.top OUTP csp.bottom VS csn.top OUTN csn.bottom VS}}
set gap 3

set ring_nets {VSS}
set shield 1
