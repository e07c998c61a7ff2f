ota_noise: differential input-referred noise, 20 Hz to 16 kHz, and the white density at 1 MHz

* The arrangement of ota_ac (DC feedback through 100 MH inductors, AC drive through 100 uF
* capacitors), with one differential source: Evp and Evn put +vin/2 and -vin/2 on the inputs.
* Testbench elements are noiseless except Ibias, which is an ideal source (no noise in ngspice).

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

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.3 v(inn)=0.3 v(xdut.xamp.st)=0.85 v(xdut.vs)=0.6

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
