ota_psrr_tran: PSRR at 10 kHz from a transient with a 10 mV VDD ripple, the second source for ota_psrr

* The loop of ota_psrr with VDD = vdd + 10 mV sin(2 pi 10 kHz t). After 100 us of settling the
* differential output is correlated with the sine and the cosine over two periods (100 us to
* 300 us); psrr_tran_db = 20 log10(10 mV / amplitude). Tight tolerances, because at 60 dB to
* 90 dB the differential ripple is 0.3 uV to 10 uV on 0.6 V outputs.

.param vcmi = 0.3
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
Vdd vdd 0 dc {vdd} sin({vdd} 0.01 10k)
Vss vss 0 dc 0
Vcm vcm 0 dc 0.6
Ibias vdd ibias dc 2.5u
Xdut inp inn outp outn vcm ibias vdd vss ota
Cloadp outp 0 2p
Cloadn outn 0 2p
Efbn fbn 0 outp 0 1
Vlsn fbn inn dc {vcmi}
Efbp fbp 0 outn 0 1
Vlsp fbp inp dc {vcmi}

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
tran 0.1u 300u 0 0.1u
let vod = v(outp) - v(outn)
let vs = vod * sin(2 * pi * 1e4 * time)
let vc = vod * cos(2 * pi * 1e4 * time)
meas tran is integ vs from=100u to=300u
meas tran ic integ vc from=100u to=300u
let amp = sqrt(is^2 + ic^2) * 2 / 200e-6
let psrr_tran_db = 20 * log10(0.01 / amp)
echo "psrr_tran_db = $&psrr_tran_db"
.endc
.end
