# ota sizes: ota_amp with ota_sense to its right, the ends of the strings facing the amp's right channel
#
# "gap" is the space between the two cells' boxes and "guard" the space
# from their boxes out to the p-tap ring that closes round the OTA.
set gap 3
set guard 1.5
set sense_nets {OUTP OUTN VS}
set ports {INP INN OUTP OUTN VCM IBIAS VDD VSS}

set ring_nets {VDD VSS}
set shield 1
