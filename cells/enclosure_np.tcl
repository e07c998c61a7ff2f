# enclosure_np sizes: one nfet_01v8_lvt and one pfet_01v8_lvt inside prims::enclosure
set nfet {w 2 l 0.5}
set pfet {w 2 l 0.5}
set ring_nets {VSS VDD}
set shield 1
