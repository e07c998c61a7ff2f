# ota_pair sizes: the OTA's input pair, the A halves left of the B halves, each a pfet pair with its body on ST
#
# Both parts take the procedure and parameters below with their drain nets
# renamed. A unit is one finger of 4/0.5, as in the schematic. The parts share
# the deep n-well at ST, and "seam" is the gap between their deep n-wells
# that the parent fills (0 makes them touch, which keeps the two n-tap rings
# 0.4 um apart).
set procedure prims::pair
set parameters {-type p -w 4 -l 0.5 -units 16 -fingers 1 -order crossquad -dummies 1 -gategap 1.2 -ring 1 -shield 1
    -nets {ring ST s ST ga INP gb INN}}
set parts {
    a {nets {da FN db FP}   well ST}
    b {nets {da DPX db DNX} well ST seam 0}
}

set ring_nets {ST}
set shield 1
