ota_noise: differential input-referred noise, 20 Hz to 16 kHz, and the white density at 1 MHz

* The arrangement of ota_ac (DC feedback through 100 MH inductors, AC drive through 100 uF
* capacitors), with one differential source: Evp and Evn put +vin/2 and -vin/2 on the inputs.
* The testbench elements (ideal sources, E sources, inductors and capacitors) add no noise.

.param vcmi = 0.3
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vcm vcm 0 dc 0.6
Ibias vdd ibias dc 2.5u
Xdut inp inn outp outn vcm ibias vdd vss ota
Cloadp outp 0 2p
Cloadn outn 0 2p

Efbn fbn 0 outp 0 1
Vlsn fbn fbn_s dc {vcmi}
Lfbn fbn_s inn 1e8
Efbp fbp 0 outn 0 1
Vlsp fbp fbp_s dc {vcmi}
Lfbp fbp_s inp 1e8
Vin vin 0 dc 0 ac 1
Evp acp 0 vin 0 0.5
Cacp acp inp 100u
Evn acn 0 vin 0 -0.5
Cacn acn inn 100u

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.3 v(inn)=0.3 v(xdut.vs)=0.6 v(xdut.xamp.st)=0.73
+ v(xdut.xamp.fp)=0.17 v(xdut.xamp.fn)=0.17 v(xdut.xamp.dp)=0.585 v(xdut.xamp.dn)=0.585
+ v(xdut.xamp.dpx)=0.216 v(xdut.xamp.dnx)=0.216 v(xdut.xamp.e1)=0.69 v(xdut.xamp.e2)=0.69
+ v(xdut.xamp.et)=0.12 v(xdut.xamp.tp)=0.98 v(xdut.xamp.tn)=0.98 v(xdut.xamp.vbp)=0.69
+ v(xdut.xamp.vc)=0.54 v(xdut.xamp.vcn)=0.75 v(xdut.xamp.vcp)=0.37 v(xdut.xsense.rp1)=0.6
+ v(xdut.xsense.rp2)=0.6 v(xdut.xsense.rp3)=0.6 v(xdut.xsense.rp4)=0.6 v(xdut.xsense.rp5)=0.6
+ v(xdut.xsense.rp6)=0.6 v(xdut.xsense.rp7)=0.6 v(xdut.xsense.rn1)=0.6 v(xdut.xsense.rn2)=0.6
+ v(xdut.xsense.rn3)=0.6 v(xdut.xsense.rn4)=0.6 v(xdut.xsense.rn5)=0.6 v(xdut.xsense.rn6)=0.6
+ v(xdut.xsense.rn7)=0.6

.control
set num_threads=1
noise v(outp, outn) vin dec 40 20 16k 0
setplot noise2
let input_noise_uvrms = inoise_total * 1e6
echo "input_noise_uvrms = $&input_noise_uvrms"
noise v(outp, outn) vin lin 1 1meg 1meg 0
setplot noise3
let white_nv_rthz = inoise_spectrum * 1e9
echo "white_nv_rthz = $&white_nv_rthz"
.endc
.end
