ota_psrr: VDD ripple to differential output at 10 kHz in unity feedback

* The loop of ota_loop: unity feedback through 0.3 V level-shift sources, 2 pF per output,
* and 1 V AC on VDD (VCM, IBIAS and the level shifts carry none). With a symmetric circuit
* only mismatch turns supply ripple into a differential output, so the row runs over samples.

.param vcmi = 0.3
Vdd vdd 0 dc {vdd} ac 1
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

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.3 v(inn)=0.3 v(xdut.xamp.st)=0.85 v(xdut.vs)=0.6

.control
set num_threads=1
op
ac lin 1 10k 10k
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let psrr_db = -db(vod)
let psrr_cm_db = -db(vocm)
echo "psrr_db = $&psrr_db"
echo "psrr_cm_db = $&psrr_cm_db"
.endc
.end
