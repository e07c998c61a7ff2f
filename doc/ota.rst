OTA
===

``cells/ota.spice`` holds the fully differential OTA of both integrators, the
subcircuit ``ota`` (ports INP INN OUTP OUTN VCM IBIAS VDD VSS) built of two
parts: ``ota_amp``, the amplifier with its CMFB error amplifier and its bias,
and ``ota_sense``, the averaging network of the CMFB. ``layout/ota.tcl``
draws it from the library (see Layout). Figures marked schematic are of the
schematic, with diffusion areas on every device, and figures marked extracted
are of the netlist that signoff extracts from the layout; both come from
``signoff run signoff/sdm2.toml`` (the results tables) or from ``signoff sim
signoff/sdm2.toml BENCH`` with or without ``--schematic`` (the operating
points and the cross-checks), with the kit's models at the corners of
``signoff/sdm2.limits.toml``. Sections written before the layout give
schematic figures only.

Circuit and why
---------------

**Recycling folded cascode.** Each input device is split into two halves of 16
units of pfet_01v8_lvt 4/0.5. The A half of INP feeds the far folding node FN
directly; the B half feeds a recycling diode whose gate node DP the folding
sinks XSP mirror 1:4 into the near folding node FP. A side therefore turns the
current of its B half into four times as much at the other side's output
branch, and the OTA's transconductance is gm_A + 4 gm_B, about 2.5 times that
of a plain folded cascode on the same 18 uA tail. This is the topology that
the plan's third planning run found to beat the folded cascode ("OTA"), and it
is where the margin for extraction comes from: 24.7 MHz at fast_hot on the
schematic against the 20 MHz row and the 22 MHz design margin, with about
51 uA for the whole OTA with its bias at tt against the 57 uA budget (both
from the results table below).

**Low-voltage recycling diode.** The B half does not feed the diode's gate but
its foot, DPX, about 0.22 V: XDP sinks at DPX, its cascode XKDP (gate VCN)
carries a small fixed current from XQP (a quarter unit of the VBP pfets) up to
DP, and DP drives the gates of XDP and the sinks. The loop holds DPX low and
lets DP settle at whatever gate voltage XDP needs. The B half then has 0.20 V
(fast_hot) to 0.66 V (slow_cold) across it (``ota_op``, below), instead of
the 0.05 V that a plain diode at DP left it at fast_hot with the pair's body
on its source (design runs), and
XDP works at nearly the sinks' drain voltage, so the 1:4 mirror holds its
ratio. XQP also keeps the sinks conducting when the outputs start high, so
the OTA comes up in unity feedback at every corner (in design runs, a 1 us
VDD ramp from 0 V in the loop of ``ota_loop`` settled the outputs at 0.596 V
to 0.608 V within 20 us at the three corners).

**Pair body on its source.** The pair's bodies are on ST, as the plan's OTA
table asks, in a deep n-well of their own in the layout (design review
finding 15). With the bodies at VDD, supply ripple moved ST through the body
effect and the ripple current reached the outputs through the mirrors, where
mismatch of the 1:4 ratio made it differential: PSRR over 40 samples was
52.9 dB in its worst sample with 16/1 tail units, 58.2 dB with 64/4 units,
and over 60 dB only with the body on ST (see "PSRR over mismatch").

**Pair length.** The pair's units are 0.5 um long, so that the pair's
source-gate voltage leaves the tail its headroom at slow_cold, where the
inputs sit at 0.30 V on a 1.14 V supply. ST sits at 0.851 V there and the
tail keeps 220 mV of Vds - Vdsat (``ota_op``, below). With 1 um units ST sat
at 0.935 V and the tail kept 136 mV; its output conductance then turned VDD
ripple into a common-mode current that the 1:4 mirrors carry to the outputs
and mismatch makes differential, and ``psrr`` over the 40 samples at
slow_cold was 55.4 dB in its worst sample on the schematic (56.9 dB
extracted). With 0.5 um units it was 63.8 dB (64.1 dB extracted) before the
CMFB's steal chain took its longer units (see "CMFB matching"), and it is
60.2 dB (61.1 dB extracted) now.

**Biases from VDD.** The tail (14 units), the pfet loads (6 units per side)
and the VBP diode (2 units) are units of pfet_01v8_lvt 32/4; the long units
keep the tail's output conductance, and so the supply ripple in the tail
current, low. The pfet cascodes' gate VCP comes from a pfet diode on VDD, and
the nfet cascodes' gate VCN from an nfet diode fed by a VBP unit of its own.
IBIAS (2.5 uA) enters an nfet diode of 16/4 that the VBP branch, the VCP
branch (half a unit) and the error pair's tail (2 units) mirror; its long
units keep the VBP current, and with it every VBP current, from following the
supply.

**CMFB.** ``ota_sense`` averages the outputs through two xhigh_po resistors of
eight 0.35 um by 220 um segments each (12.98 MOhm at tt in the combined
models that signoff loads, which narrow the body to 0.271 um, and 10.06 MOhm
in the kit's other ngspice library, both from the extracted ``res_cmfb`` in
``tests/resistor.test``) into VS, with a 103 fF MIM capacitor across each
resistor, so that above about 120 kHz (by hand, 1 / (2 pi x 6.5 MOhm x
206 fF)) the averaging is capacitive and the
resistors' pole is cancelled. The sensing is
linear by construction: the output common-mode shift at +-0.22 V per side is
under 0.1 mV, and the sense gain there moves by less than 0.001 dB. The error
pair (2 units of nfet 8/2 per side, about 2.4 uA per side at tt) compares VS
with VCM.
Its E2 side drives XL3, whose current XCD mirrors into the steal devices XCP
and XCN at DPX; its E1 side drives the add devices XIP and XIN at DPX. A
higher output common mode raises E1's current, lowers E2's, steals less and
adds more, and so lowers the common mode through the 1:4 mirrors. Driving from
both sides of the error pair doubles the loop gain at no extra current; the
output common mode stays within 0.5982 V to 0.6055 V over the corners.

**CMFB matching.** The output common mode over mismatch is set mostly by the
steal chain (XL2, XL3, XCD, XCP and XCN), which carries the CMFB's larger
currents in small units: in design runs that offset each device group's gates
by 1 mV, those groups gave over half of the common mode's variance at
slow_cold and fast_hot with 1/1 and 2/1 units. The chain now takes units of
2/2, four times the area, with XL2 at 7 units and XL3 at 9, a ratio of 9/7
that steals a little less than 8/6 and centres the common mode over the
corners. The add side (XL1, XIP, XIN) keeps its 1/1 units. Two nfet gates of
8/2 (XCV1, XCV2, drain and source at VSS) load VS: above the resistors' corner
the sense capacitors and this load divide the common-mode signal, which brings
the common-mode loop's crossing down (see "Common-mode loop") and keeps its
margin with the chain's larger gates on E2 and VC.

**Common-mode loop.** ``ota_cmloop`` builds the OTA from its two parts and
opens the CMFB loop where VS reaches the error pair, with Middlebrook's double
injection. In design runs, an earlier sizing with 9 fF across the resistors
and a partly cross-coupled error-pair load crossed unity near 1 MHz at
fast_hot with a negative margin, where a closed-loop estimate from VCM to VS
(tried first in ``ota_loop`` and removed) gave 72 deg to 109 deg: VCM also
reaches VS through the error pair's gate capacitance, so that estimate is not
the loop gain. With 103 fF across the resistors, diode loads and the VS load
of "CMFB matching", the loop crosses once, at 3.2 MHz to 4.1 MHz with
71.6 deg to 78.6 deg on the schematic, and at 3.1 MHz to 4.0 MHz with
60.3 deg to 69.0 deg extracted (Results; Layout, After extraction).

Devices
-------

Units are W/L in um; every multiple is repeated instances with ad = as =
0.29 W and pd = ps = 2 (W + 0.29). Per side means each of the two halves of
the differential circuit. XQ, XB0, XB1, XB3 and XET were single 16/4 or
32/4 devices (16/4 pairs for XET) before the layout; they are now the same
width in 8/4 units, so that they share a bank's unit.

.. list-table::
   :header-rows: 1
   :widths: 22 18 12 48

   * - Instances
     - Device, unit
     - Units
     - Role
   * - XPA, XPB, XNA, XNB
     - pfet_01v8_lvt 4/0.5
     - 16 each
     - input pair halves, body on ST
   * - XT
     - pfet_01v8_lvt 32/4
     - 14
     - tail, gate VBP
   * - XDP, XDN
     - nfet_01v8_lvt 2/1
     - 1 per side
     - recycling diode, drain at DPX, gate DP
   * - XKDP, XKDN
     - nfet_01v8_lvt 2/1
     - 1 per side
     - the diode's cascode, gate VCN
   * - XQP, XQN
     - pfet_01v8_lvt 8/4
     - 2 per side
     - the diode's top current, gate VBP
   * - XSP, XSN
     - nfet_01v8_lvt 2/1
     - 4 per side
     - folding sinks, the 1:4 mirror of the diode
   * - XKP, XKN
     - nfet_01v8_lvt 2/1
     - 4 per side
     - nfet cascodes, gate VCN
   * - XUP, XUN
     - pfet_01v8_lvt 4/1
     - 4 per side
     - pfet cascodes, gate VCP
   * - XLP, XLN
     - pfet_01v8_lvt 32/4
     - 6 per side
     - pfet loads, gate VBP
   * - XB0, XB1
     - nfet_01v8_lvt 8/4
     - 2 each
     - IBIAS diode and its mirror into the VBP diode
   * - XB2
     - pfet_01v8_lvt 32/4
     - 2
     - VBP diode
   * - XB3, XB4
     - pfet 8/4, nfet 0.5/4
     - 4, 1
     - VCN branch and its diode
   * - XB5, XB6
     - nfet 8/4, pfet 0.5/1.5
     - 1 each
     - VCP branch and its diode
   * - XE1, XE2
     - nfet_01v8_lvt 8/2
     - 2 each
     - CMFB error pair, gates VS and VCM
   * - XET
     - nfet_01v8_lvt 8/4
     - 4
     - error pair tail
   * - XCV
     - nfet_01v8_lvt 8/2
     - 2
     - load on VS, gate VS, drain, source and body at VSS
   * - XL1
     - pfet_01v8_lvt 1/1
     - 6
     - error pair diode load (E1)
   * - XL2
     - pfet_01v8_lvt 2/2
     - 7
     - error pair diode load (E2)
   * - XL3, XCD
     - pfet 2/2, nfet 2/2
     - 9, 2
     - E2's drive into the steal diode VC
   * - XCP, XCN
     - nfet_01v8_lvt 2/2
     - 2 per side
     - steal from DPX, gate VC
   * - XIP, XIN
     - pfet_01v8_lvt 1/1
     - 2 per side
     - add into DPX, gate E1
   * - XRP1-8, XRN1-8
     - res_xhigh_po_0p35, 0.35/220
     - 8 in series per side
     - averaging resistors, body at VSS (``ota_sense``)
   * - XCSP, XCSN
     - cap_mim_m3_1 7/7
     - 1 per side
     - 103 fF across each resistor (``ota_sense``)

Results
-------

``signoff sim signoff/sdm2.toml BENCH --schematic --corner C`` on this commit
(kit models, 2 pF per output, IBIAS 2.5 uA), with ``--samples 40`` for the
sampled rows. Every figure is at 2 pF per output. With 1 pF per output the OTA
oscillates in unity feedback, so it must not be used with less than 2 pF on
each output. (A differential kick of 2 uA for 20 ns into the extracted OTA in
unity feedback through the level shifts alone, in a scratch deck run by
ngspice: at 2 pF per output it dies away at every corner; at 1 pF it grows to
a steady oscillation of 0.06 V to 0.25 V peak to peak.) Signoff judges the
extracted OTA only; its figures are under Layout, After extraction, beside
these.

.. list-table::
   :header-rows: 1
   :widths: 26 16 14 14 14 16

   * - Row (bench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Worst
   * - loop_gain (ota_loop), dB
     - at least 50
     - 63.02
     - 63.60
     - 61.23
     - 61.23, fast_hot
   * - ugf (ota_ac), MHz
     - at least 20
     - 27.31
     - 28.71
     - 24.73
     - 24.73, fast_hot
   * - phase_margin (ota_loop), deg, with the feedback through ideal buffers,
       which keep the input pair's capacitance off the outputs
     - at least 60
     - 63.84
     - 65.20
     - 62.07
     - 62.07, fast_hot
   * - output_cm (ota_dc), V
     - 0.58 to 0.62
     - 0.6020
     - 0.5982
     - 0.6055
     - 0.6055, fast_hot
   * - psrr (ota_psrr), dB, 40 samples; psrr_corners at slow_cold and
       fast_hot
     - at least 60
     - least 66.10, mean 81.63
     - least 60.23, mean 75.50
     - least 68.52, mean 83.57
     - 60.23, slow_cold sample 2
   * - mismatch_cm (ota_dc), V, 40 samples; mismatch_cm_corners at
       slow_cold and fast_hot
     - 0.58 to 0.62
     - 0.5883 to 0.6132, sigma 5.8 mV
     - 0.5820 to 0.6107, sigma 6.6 mV
     - 0.5921 to 0.6163, sigma 5.6 mV
     - 0.5820, slow_cold sample 19
   * - input_noise (ota_noise), uVrms, stretch
     - at most 30
     - 17.14
     - 15.84
     - 18.34
     - 18.34, fast_hot
   * - ota_supply (ota_dc), uA
     - at most 57 at tt
     - 50.92
     - 47.67 (printed)
     - 52.91 (printed)
     - 50.92, tt
   * - cm_shift (ota_dc), mV
     - at most 10
     - 0.039
     - 0.095
     - 0.013
     - 0.095, slow_cold
   * - cm_sense_gain (ota_dc), dB of fall
     - at most 3
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - cm_phase_margin (ota_cmloop), deg
     - at least 45
     - 72.03
     - 71.57
     - 78.61
     - 71.57, slow_cold
   * - ugf_margin (ota_ac), MHz, stretch
     - at least 22
     - 27.31
     - 28.71
     - 24.73
     - 24.73, fast_hot
   * - output_swing (ota_swing), V per side, stretch
     - at least 0.22
     - 0.2514
     - 0.2506
     - 0.2478
     - 0.2478, fast_hot
   * - cm_authority (ota_swing), uA per side, stretch
     - at least 17
     - 6.04
     - 2.60
     - 5.52
     - 2.60, slow_cold: missed

The sample numbers are those of the fixed seeds, the same in every bench. The
output swing at slow_cold runs from 0.347 V to 0.849 V per side where the gain
has fallen 6 dB; at fast_hot 0.358 V to 0.853 V. The common-mode loop crosses
at 3.88 MHz, 4.14 MHz and 3.16 MHz (tt, slow_cold, fast_hot) with 63.4 dB,
44.3 dB and 31.5 dB of gain at 10 Hz. The white input noise density at
1 MHz, the figure for the loop model's OTA noise, is 29.8 nV/rtHz at tt, 25.0
at slow_cold and 35.0 at fast_hot (differential, ``ota_noise``). With both
faults planted, the ``faults`` check of ``signoff run`` passes both entries on
the extracted OTA: ``halved_tail`` (7 of 14 tail units) fails ``ugf`` (about
14 MHz in design runs) and ``missized_cmfb`` fails ``output_cm``; both patches
change the layout's banks as well as the schematic.

**ff, 85 C, 1.14 V** (design review finding 4's crossing, ``signoff sim
signoff/sdm2.toml ota_loop --schematic --corner fast_hot --at vdd=1.14``, and
the same for ``ota_dc`` with ``--samples 40``, outside CI): loop gain 59.93
dB, phase margin 62.19 deg (with the feedback through ideal buffers, which
keep the input pair's capacitance off the outputs), crossing at 24.38 MHz,
output common mode 0.6061 V, and 0.5928 V to 0.6169 V over the 40 samples;
extracted (the same commands without ``--schematic``), 0.5952 V to 0.6170 V.

**Misses.** The CMFB's authority, the DC current per side that moves the
output common mode by 50 mV, is 2.6 uA to 6.0 uA against the 17 uA that the
OTA issue asks (stretch row ``cm_authority``; the plan's planning runs had
9 uA to 12 uA). The steal and add devices act on the 2.5 uA to 3 uA recycling
diode, so the sinks can move by about four times the error pair's steered
current, and within 50 mV of input the error pair steers only part of its
4.7 uA tail. More authority needs more error-pair current into the diodes or
sink fingers driven by the CMFB directly; either costs current or
common-mode loop margin. The modulator bench
will show whether the slewing kick of "Slewing" is recovered. The error
pair's tail XET has only 6 mV of Vds - Vdsat at slow_cold (below). In the
sign-off run, ngspice reached some operating points of ota_swing only by its
transient fallback (signoff's note); its figures agree with the schematic
runs, but the nodesets do not yet give a direct Newton start at every corner.

Operating point
---------------

``signoff sim signoff/sdm2.toml ota_op --schematic`` (the loop of
``ota_loop``). For the first unit of each group: drain current (uA), gm/Id
(1/V) and Vds - Vdsat (mV, magnitudes), at each corner on this commit.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Device
     - tt: Id, gm/Id, margin
     - slow_cold
     - fast_hot
   * - XPA1 (pair A half)
     - 0.286, 17.3, 398
     - 0.265, 19.4, 659
     - 0.305, 15.7, 175
   * - XPB1 (pair B half)
     - 0.274, 17.4, 352
     - 0.256, 19.5, 618
     - 0.283, 15.8, 124
   * - XT1 (tail unit)
     - 1.28, 14.6, 478
     - 1.19, 18.1, 220
     - 1.34, 12.8, 711
   * - XDP (recycling diode)
     - 3.04, 14.9, 113
     - 2.86, 17.4, 106
     - 3.19, 13.3, 112
   * - XKDP (diode cascode)
     - 0.632, 21.3, 290
     - 0.589, 24.4, 393
     - 0.665, 19.0, 209
   * - XQP1 (diode top current, one of two 8/4 units)
     - 0.316, 14.7, 529
     - 0.294, 18.2, 434
     - 0.332, 12.9, 618
   * - XSP1 (folding sink)
     - 2.98, 14.8, 67
     - 2.8, 17.4, 65
     - 3.12, 13.2, 61
   * - XCP1 (steal)
     - 1.43, 15.0, 121
     - 1.29, 18.0, 113
     - 1.48, 13.5, 124
   * - XIP1 (add)
     - 0.441, 11.0, 836
     - 0.373, 13.9, 842
     - 0.488, 9.5, 846
   * - XKP1 (nfet cascode)
     - 1.84, 17.4, 330
     - 1.74, 20.2, 373
     - 1.91, 15.7, 301
   * - XUP1 (pfet cascode)
     - 1.84, 11.9, 277
     - 1.74, 14.7, 276
     - 1.91, 10.4, 288
   * - XLP1 (pfet load)
     - 1.22, 14.6, 99
     - 1.16, 18.1, 96
     - 1.27, 12.8, 97
   * - XB01 (IBIAS diode, one of two)
     - 1.25, 19.0, 398
     - 1.25, 22.0, 476
     - 1.25, 17.1, 331
   * - XB11 (VBP feed, one of two)
     - 1.28, 18.9, 617
     - 1.24, 22.1, 371
     - 1.3, 16.9, 845
   * - XB21 (VBP diode)
     - 1.28, 14.6, 418
     - 1.24, 18.0, 641
     - 1.3, 12.9, 218
   * - XB31 (VCN feed, one of four)
     - 0.313, 14.7, 353
     - 0.291, 18.2, 284
     - 0.329, 12.9, 430
   * - XB4 (VCN diode)
     - 1.25, 6.2, 496
     - 1.16, 7.3, 573
     - 1.32, 5.6, 424
   * - XB5 (VCP feed)
     - 1.24, 19.0, 329
     - 1.19, 22.3, 116
     - 1.27, 17.1, 534
   * - XB6 (VCP diode)
     - 1.24, 5.3, 455
     - 1.19, 6.3, 686
     - 1.27, 4.7, 242
   * - XE11 (error pair, VS)
     - 1.21, 21.7, 508
     - 1.06, 25.3, 323
     - 1.28, 19.3, 688
   * - XE21 (error pair, VCM)
     - 1.15, 21.9, 486
     - 1.1, 25.2, 300
     - 1.15, 19.6, 667
   * - XET1 (error tail, one of four)
     - 1.18, 18.9, 47
     - 1.08, 21.2, 6
     - 1.21, 17.2, 84
   * - XL11 (load E1)
     - 0.404, 11.3, 370
     - 0.354, 14.1, 602
     - 0.427, 9.7, 158
   * - XL21 (load E2)
     - 0.33, 12.1, 407
     - 0.315, 15.0, 631
     - 0.327, 10.6, 202
   * - XL31 (steal drive)
     - 0.333, 12.1, 523
     - 0.308, 15.1, 437
     - 0.342, 10.6, 609
   * - XCD1 (steal diode)
     - 1.5, 14.9, 449
     - 1.39, 17.7, 526
     - 1.54, 13.5, 383

Node voltages (V), tt / slow_cold / fast_hot: ST 0.632 / 0.851 / 0.440; FP 0.179 / 0.153 / 0.193; DP 0.582 / 0.639 / 0.534; DPX 0.225 / 0.194 / 0.244; VC 0.553 / 0.607 / 0.503; TP 1.011 / 0.976 / 1.054; E1 0.691 / 0.435 / 0.932; E2 0.669 / 0.413 / 0.910; ET 0.123 / 0.067 / 0.173; VBP 0.693 / 0.431 / 0.934; VCN 0.757 / 0.788 / 0.722; VCP 0.404 / 0.177 / 0.622; VS 0.602 / 0.598 / 0.605.

Current per branch at tt (uA, from the same run): tail 17.92 (14 units of
1.280); pfet loads 2 x 7.35; recycling diodes 2 x 3.04, of which the top
current XQ 2 x 0.632; sinks 2 x 11.93; IBIAS 2.50; VBP feed 2.55; VCN branch
1.25; VCP branch 1.24; error pair tail 4.73; steal drive XL3 3.00; add XIP
2 x 0.88. VDD carries 50.92 uA at tt, 47.67 at slow_cold and 52.91 at
fast_hot, IBIAS included. The sum of the branches drawn from VDD (tail, loads,
XQ, IBIAS, VBP feed, VCN and VCP branches, E1 and E2 loads, XL3 and XIP) is
50.92 uA, equal to the measured 50.92 uA to the printed digits (the plan's
cross-check asks 10 %).

The margins show where the headroom is thin: the error pair's tail XET keeps
6 mV at slow_cold, the folding sinks 61 mV to 67 mV and the pfet loads
96 mV to 99 mV; the pair halves keep 124 mV or more and the tail 220 mV or
more.

Cross-checks
------------

At tt, from the runs above (``ota_op`` for the hand figures):

.. list-table::
   :header-rows: 1
   :widths: 30 30 25 15

   * - Figure
     - Second source
     - Values
     - Agreement
   * - ugf_mhz (ota_ac)
     - gm_A + 4 gm_B = 383.5 uS over 2 pi (2 pF + 113.7 fF of own output
       capacitance, the MIM across the resistor included); with the B path
       rolled off by the 128 MHz mirror pole
     - 27.31 against 28.88; 28.26
     - 5.7 %; 3.5 %
   * - dc_gain_db (ota_ac)
     - gm times the output resistance from the printed conductances:
       Rout = 3.57 MOhm (cascode 1.73 uS, gm 149.2 uS, folding node 4.34 uS
       of pair and 6.54 uS of sinks, the pfet side and 12.98 MOhm of
       averaging)
     - 63.06 against 62.74
     - 0.3 dB
   * - loop_gain_db (ota_loop probe)
     - ota_ac's open-loop gain at 10 Hz
     - 63.024 against 63.025
     - under 0.01 dB
   * - phase_margin_deg (ota_loop), with the feedback through ideal buffers,
       which keep the input pair's capacitance off the outputs
     - 90 deg less the folding pole (366 MHz: 149.2 uS on 64.8 fF), the pfet
       cascodes' source pole (120 MHz) and the mirror's pole and zero
       (128 MHz, zero at 5 times) at the estimated crossing
     - 63.84 against 62.48
     - 1.4 deg
   * - psrr_db (ota_psrr)
     - ``ota_psrr_tran``: a 10 mV, 10 kHz VDD ripple in a transient, correlated
       over two periods, at samples 1 to 3
     - 67.73, 66.10, 78.65 against 67.70, 66.07, 78.61
     - 0.04 dB
   * - supply_ua (ota_dc)
     - sum of the branch currents drawn from VDD
     - 50.92 against 50.92
     - under 0.01 %

The PSRR pair is from ``signoff sim signoff/sdm2.toml ota_psrr --schematic
--corner tt --samples 3`` and the same for ``ota_psrr_tran``; the two benches
agree sample by sample, so a sample's seed is the same in both.

PSRR over mismatch
------------------

Recorded attempts on the PSRR row, each over the same 40 fixed-seed samples at
tt (``signoff sim signoff/sdm2.toml ota_psrr --schematic --corner tt
--samples 40`` or the sign-off run):

1. Pair body at VDD, tail and loads of 16/1 units: least 52.9 dB, 4 of 40
   under 60 dB.
2. Tail and VBP devices of 64/4 units, error pair with diode loads: least
   58.2 dB, 4 under 60 dB. Design runs that mistuned one device by 10 % found
   the 1:4 mirror the converter; cascoding the CMFB's pfets or lengthening
   them did not help, and long bias nfets (16/4) helped the common-mode
   rejection but not the differential one.
3. Low-voltage recycling diode (B half into DPX): least 61.9 dB.
4. With the pair's body on ST: least 65.3 dB, mean 79.0 dB at tt, but least
   55.4 dB at slow_cold (56.9 dB extracted), where the tail had lost its
   headroom (see "Pair length").
5. Pair units of 4/0.5: least 69.1 dB at tt, 63.8 dB at slow_cold and
   71.4 dB at fast_hot on the schematic; 70.2 dB, 64.1 dB and 72.6 dB
   extracted.
6. With the CMFB's steal chain in 2/2 units and the VS load (this design,
   see "CMFB matching"): least 66.1 dB at tt, 60.2 dB at slow_cold and
   68.5 dB at fast_hot on the schematic; 67.4 dB, 61.1 dB and 71.3 dB
   extracted. The longer steal units lowered the common-mode rejection of
   the supply at slow_cold (48.6 dB to 37.9 dB on the schematic), and the
   differential least with it.

Layout
------

``layout/ota.tcl`` draws ``ota`` from ``ota_amp`` (``layout/ota_amp.tcl``)
and ``ota_sense``, each a subcircuit of ``cells/ota.spice`` with a cell of its
own, so that ``ota_cmloop`` can still load the two apart. The sections below
go from the input pair up to the whole OTA.

.. image:: images/ota.png

The input pair, ``ota_pair``, is drawn by ``layout/ota_pair.tcl`` from two
``prims::pair`` cells with their ring and body on ST, each 16 units of one
4/0.5 finger per half in cross-quad with one dummy at each end of each row. The
A halves (FN from INP, FP from INN) sit left of the B halves (DPX from INP,
DNX from INN). Their deep n-wells are both ST and touch, so they merge, and
the parent joins INP, INN (met3 across the seam) and ST (a met1 bridge between
the rings) on the vertical axis and labels every port again in its top cell.
``signoff run signoff/sdm2.toml --only drc,lvs,pex`` passed DRC in both decks,
LVS (64 devices, 7 ports) and extraction on it. The extracted devices carry
the schematic's diffusion areas (ad and as 1.16, pd and ps 8.58).

The pair's drain and gate buses first ran side by side on met3 0.4 um apart
(the pair's default), and most of the gate-to-drain wiring was there. The
OTA's pair now takes ``-gategap 1.2``, which parts each drain bus from the
gate bus beyond it by 1.2 um. Both columns below are from ``signoff run
signoff/sdm2.toml --only drc,lvs,pex`` with the pair's earlier 4/1 units
(wiring capacitance of the extracted netlist, summed per net pair with a
scratch script). With the 4/0.5 units the drawn pair is 2460.2 um2 with
554.2 fF of wiring in all (``ota_pair.area_um2`` and ``ota_pair.wiring_fF``
of the sign-off run under After extraction).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - ``ota_pair``, extracted
     - gap 0.4 um
     - gap 1.2 um (drawn)
   * - area (um2)
     - 2631.0
     - 2967.8
   * - gate to own drain, per unit (INP to FN)
     - 0.966 fF
     - 0.681 fF
   * - gate to own drain, all 16 units (INP to FN, INN to FP)
     - 15.46, 15.50 fF
     - 10.89, 10.98 fF
   * - gate to the other input's drain (INP to FP, INN to FN)
     - 0.60, 0.29 fF
     - 0.73, 0.31 fF
   * - wiring on FN, FP (DPX, DNX the same)
     - 48.22, 47.77 fF
     - 44.54, 44.05 fF
   * - wiring on ST
     - 522.3 fF
     - 571.3 fF
   * - wiring on INP, INN
     - 94.02, 93.93 fF
     - 87.98, 87.84 fF

Scratch variants of one A-half pair (extracted the same way, not committed)
gave 0.775 fF per unit at a 0.8 um gap and 0.384 fF with the S bus between
the drain and gate buses, but the S bus adds 12.3 fF from FN to ST, so the
folding node gains 3.2 fF overall, and the wider gap was taken instead. It
costs 13 % of the pair's area and adds 49 fF on ST, the tail node, which the
extracted PSRR and common-mode rows will see. A first placement with B
stacked over A and the gates joined on met2 at both ends put INP beside FP's
strap (1.98 fF against 0.28 fF for INN to FN), so the two parts sit side by
side.

The CMFB's averaging network, ``ota_sense``, is drawn by
``layout/ota_sense.tcl`` from the signed-off resistor strings (the sizes of
``res_cmfb``) and a ``prims::mimarray`` of two 7 um units (Csp and Csn, top
plates on OUTP and OUTN, bottom plates on VS) with its dummy ring and met2
shield, placed 3 um to the right of the strings. The parent joins VS on met3,
OUTP and OUTN through met4 up to their top-plate buses, and VSS with a met1
bridge between the two p-tap rings, and labels OUTP, OUTN, VS, VSS and the
inner nodes RP1 to RP7 and RN1 to RN7 again in its top cell, so the benches'
node sets still reach them. ``signoff run signoff/sdm2.toml --only
drc,lvs,pex`` passed DRC in both decks, LVS and extraction on it. Its box is
58.26 by 234.11 um (13712 um2), set by the 233 um column of resistor
segments; the array itself is 37.6 by 36.7 um.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - ``ota_sense``, extracted
     - Wiring (fF)
     - Largest parts (fF)
   * - OUTP
     - 18.77
     - to VS 6.95, to OUTN 5.86, to VSS 5.30
   * - OUTN
     - 19.27
     - to VSS 6.60, to VS 6.33, to OUTP 5.86
   * - VS
     - 60.49
     - to VSS 46.73 (the bottom plates over the shield)

When ``ota_sense`` alone had a layout (with the earlier 4/1 pair and CMFB,
before ``ota_amp`` was drawn), ``ota_cmloop`` (which builds the OTA from
``ota_amp`` and ``ota_sense``) loaded the extracted network with the
schematic of ``ota_amp``. ``signoff sim signoff/sdm2.toml ota_cmloop --corner
C`` at that step, with and without ``--schematic``:

.. list-table::
   :header-rows: 1
   :widths: 20 35 35

   * - Corner
     - Schematic: CM UGF (MHz), margin (deg)
     - Extracted ``ota_sense``: CM UGF (MHz), margin (deg)
   * - tt
     - 7.191, 70.32
     - 6.416, 72.34
   * - slow_cold
     - 6.727, 70.39
     - 6.070, 71.87
   * - fast_hot
     - 6.656, 72.52
     - 5.874, 74.68

The extra load on VS lowers the common-mode unity-gain frequency by about
11 % and adds about 2 deg of margin.

The amplifier, ``ota_amp``, is the input pair and thirteen ``prims::bank`` cells
(``cells/ota_amp.tcl``), one unit size each, stacked on the vertical axis from
the top down: the VCP diode, the tail with the VBP diode, the top current
sources, XQ with the VCN branch, the pfet cascodes, the nfet cascodes, the
input pair, the sinks with the recycling diodes, the steal devices (2/2), the
CMFB's add side (1/1) and steal side (2/2), the error pair with the VS load
gates, the IBIAS mirror and the VCN diode. Every cell
keeps its own ring and deep n-well, and the deep n-wells are 6.5 um apart.
The pfet banks keep to two rows of 8 um fingers, because a three-row bank of
32/4 units left 93 diffusion points past the 15 um of LU.3 in Magic's full
rules. The nets of the signal path (FP, FN, DPX, DNX, DP, DN, TP, TN) run on
met4 trunks over the column at fixed x, twins mirrored about the axis where
the pair allows, and land on their buses with a via3, so they have no
run-outs. The rest run on met4 trunks in a channel on each side of the column,
reached along their own buses on met3, and VDD and VSS reach every ring at a
corner. ``ota`` places ``ota_sense`` 3 um to the right of ``ota_amp``, its
string ends facing the right channel, whose outermost trunks are OUTN, VS and
OUTP, and closes one p-tap ring round both. Every port is labelled on metal
in both top cells. ``signoff run signoff/sdm2.toml`` passes DRC in both decks,
LVS and extraction on ``ota_amp`` (72,619 um2) and ``ota`` (96,173 um2,
278.2 by 345.8 um), and ``make check-rings`` passes both.

Wiring capacitance at the nodes that matter, summed over every Cw element of
the extracted ``ota`` by ``tclsh benches/wiring_cap.tcl
build/signoff/sdm2/netlists/ota.spice NODE ...``. Its total, 4803.42 fF for
the drawn layout, equals the ``ota.wiring_fF`` figure of the same sign-off
run. The three columns are the three layouts that the phase margin attempts
below went through; twin is the coupling between the two nets of the row. Since the bank's
straps stopped at their own side's buses (comparator step), with the pair's
4/0.5 units and with the steal devices in a bank of their own, the total is
4735.11 fF: ST fell to 681.8 fF, FP and FN to 78.4 and 82.4 fF, DPX and DNX
to 88.3 and 91.7 fF, DP and DN to 52.2 and 56.0 fF, and OUTP, OUTN, TP and
TN are as drawn in attempt 2. The sink bank's gate buses are now DP and DN
alone, side by side, with 7.3 fF between them.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Node (fF)
     - first draft, channels only
     - attempt 1, trunks over the column
     - attempt 2, tracks (drawn)
   * - OUTP, OUTN
     - 91.2, 92.8
     - 80.8, 87.2
     - 71.6, 78.1
   * - twin OUTP to OUTN
     - 39.5
     - 33.4
     - 17.4
   * - FP, FN (folding nodes)
     - 116.6, 114.1
     - 87.1, 86.4
     - 88.0, 90.8
   * - twin FP to FN
     - 32.8
     - 14.7
     - 4.7
   * - DPX, DNX (recycling diode feet)
     - 148.4, 155.9
     - 111.0, 108.9
     - 105.6, 113.1
   * - twin DPX to DNX
     - 51.2
     - 25.0
     - 6.3
   * - DP, DN (recycling diode gates)
     - 104.6, 102.9
     - 60.4, 60.3
     - 58.3, 62.9
   * - TP, TN (pfet cascode sources)
     - 124.1, 132.2
     - 115.6, 107.8
     - 105.7, 109.1
   * - ST (tail)
     - 757.1
     - 756.7
     - 756.8
   * - VS (CMFB sense node)
     - not read
     - 81.6
     - 81.6

About 33 fF of each drain net's wiring is to ST inside ``ota_pair``, between
the units' drain and source columns and buses, and 11 fF is to its own gate.

After extraction
~~~~~~~~~~~~~~~~

``signoff run signoff/sdm2.toml`` on the drawn layout of this commit
(8 cores, 11 min). With a layout, signoff runs every row on the extracted
netlist only, so each schematic figure is from the Results table above. Each
cell gives schematic / extracted.

.. list-table::
   :header-rows: 1
   :widths: 26 14 20 20 20

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - loop_gain, dB
     - at least 50
     - 63.02 / 63.11
     - 63.60 / 63.78
     - 61.23 / 61.25
   * - ugf, MHz
     - at least 20
     - 27.31 / 27.72
     - 28.71 / 30.18
     - 24.73 / 23.77
   * - phase_margin, deg, with the feedback through ideal buffers, which keep
       the input pair's capacitance off the outputs
     - at least 60
     - 63.84 / 9.74
     - 65.20 / 9.44
     - 62.07 / 19.10
   * - output_cm, V
     - 0.58 to 0.62
     - 0.6020 / 0.6017
     - 0.5982 / 0.5976
     - 0.6055 / 0.6054
   * - psrr, dB, 40 samples; psrr_corners at slow_cold and fast_hot
     - at least 60
     - least 66.10 / 67.40, mean 81.63 / 77.62
     - least 60.23 / 61.06, mean 75.50 / 71.52
     - least 68.52 / 71.30, mean 83.57 / 81.55
   * - mismatch_cm, V, 40 samples; mismatch_cm_corners at slow_cold and
       fast_hot
     - 0.58 to 0.62
     - 0.5883 to 0.6132 / 0.5905 to 0.6129, sigma 5.8 / 4.5 mV
     - 0.5820 to 0.6107 / 0.5847 to 0.6102, sigma 6.6 / 5.1 mV
     - 0.5921 to 0.6163 / 0.5945 to 0.6164, sigma 5.6 / 4.4 mV
   * - ota_supply, uA
     - at most 57 at tt
     - 50.92 / 50.95
     -
     -
   * - cm_shift, mV
     - at most 10
     - 0.039 / 0.040
     - 0.095 / 0.014
     - 0.013 / 0.014
   * - cm_sense_gain, dB of fall
     - at most 3
     - under 0.001 / under 0.001
     - under 0.001 / under 0.001
     - under 0.001 / under 0.001
   * - cm_phase_margin, deg
     - at least 45
     - 72.03 / 60.67
     - 71.57 / 60.32
     - 78.61 / 68.95
   * - input_noise, uVrms (stretch)
     - at most 30
     - 17.14 / 17.14
     - 15.84 / 15.85
     - 18.34 / 18.34
   * - output_swing, V per side (stretch)
     - at least 0.22
     - 0.2514 / 0.2508
     - 0.2506 / 0.2501
     - 0.2478 / 0.2476
   * - cm_authority, uA (stretch)
     - at least 17
     - 6.04 / 6.04
     - 2.60 / 3.53
     - 5.52 / 5.52

The psrr and mismatch_cm samples at tt are the specification's rows; those at
slow_cold and fast_hot are the rows ``psrr_corners`` and
``mismatch_cm_corners``. In the extracted runs the least psrr is sample 10 at
tt and slow_cold and sample 36 at fast_hot; the output common mode's least is
sample 19 and its greatest sample 12 at every corner. The extracted netlist
lists its devices in another order than the schematic, so a seed draws other
values for each device, and the two columns differ sample by sample.

The common-mode phase margin is 71.57 deg at worst on the schematic and
60.32 deg extracted. With the earlier 4/1 pair and CMFB, the extracted
``ota_sense`` alone on the schematic of ``ota_amp`` gave 72.34, 71.87 and
74.68 deg (see above), so most of the fall then came from the extracted
``ota_amp``; that split was not measured again for this design.

The UGF row is met, but the phase margin is not: the extracted loop, with the
feedback through ideal buffers, which keep the input pair's capacitance off
the outputs, crosses at 27.73 MHz at tt, where the phase has fallen to -170.3
deg (with the earlier 4/1 pair, a gain peak of about 4 dB near 20 MHz carried
the crossing out to 28.6 MHz, at -186 deg). The cause is the low-voltage
diode of the recycling path. XDx and its cascode
XKDx form a loop whose second-order response has a damping of about
0.5 sqrt(gm_KD C_DP / (gm_D C_DPX)), about 0.27 on the schematic (gm_KD
13.5 uS at 0.63 uA, gm_D 45 uS at 3.0 uA, from ``ota_op`` at tt). The layout
adds 106 fF of wiring at DPX, and the loop's peak moves down to the UGF. In
design runs on the extracted netlists (``signoff sim`` decks of ``ota_ac`` at
tt run again by ngspice with some elements taken out), taking DPX's wiring
out of attempt 1's netlist gave -132 deg at the crossing (48 deg of margin)
and taking DP's wiring out made it worse, as the formula says, and in the
drawn layout's netlist the 33.6 fF from DPX to ST alone was worth 16 deg.

Attempts on the phase margin, with ``signoff sim signoff/sdm2.toml ota_loop``
on the extracted netlist (worst of tt and fast_hot) unless named otherwise;
every margin below is with the feedback through ideal buffers, which keep the
input pair's capacitance off the outputs. With the inputs tied to the outputs
through the level shifts alone, a kick into the extracted OTA at 2 pF per
output dies away at every corner (the scratch deck under Results); no margin
was measured in that loop:

1. Layout: the signal path's nets moved from the side channels to trunks over
   the column, with no run-outs. Phase margin -28.73 deg to -16.66 deg,
   UGF 27.53 MHz at tt and 25.54 MHz at fast_hot (from 20.80 and 19.33 MHz).
2. Layout: ``-tracks`` orders every bank's buses so that no twins lie side by
   side. -6.25 deg at tt in ``signoff run`` (-5.94 deg once the bank's
   straps stopped at their own side's buses, in the comparator step).
3. Sizing, in design runs on the extracted netlist of attempt 2: a series RC
   of 100 kOhm and 100 fF from DP and DN to VSS, 157 deg at the crossing
   (23 deg of margin, 22.4 MHz); four times the XQ current with the same
   current stolen from DPX by an IBIAS-mirror unit, 145 deg (35 deg); both
   together, 41.8 deg at 21.19 MHz at tt and 40.0 deg at 19.98 MHz at
   fast_hot, which also fails the UGF row. A plain diode in place of the
   low-voltage one gave 56 deg at 17.7 MHz at tt and 68 deg at 13.3 MHz at
   fast_hot. None reached
   60 deg with the UGF held, so no sizing went into the schematic and the
   layout, and the row stays in ``signoff/pending`` with its best figure.

The pair's 4/0.5 units, taken for the psrr rows (see "Pair length"), raised
the extracted margin (with the feedback through ideal buffers, which keep the
input pair's capacitance off the outputs) to 4.97 deg at tt, 4.66 deg at
slow_cold and 13.81 deg at fast_hot; the steal devices' own bank (see "CMFB
matching") took 16 fF of wiring off DPX and raised it to 9.74 deg, 9.44 deg
and 19.10 deg, the figures listed now.

A fix needs the recycling path redesigned against the extracted DPX
capacitance: more current in XKDx with the folding currents rebalanced, a
recycling mirror without the local loop and the pair's headroom kept, or a
pair laid out with less drain-to-source wiring.

Runs
----

Every table above is of ``signoff run signoff/sdm2.toml`` on this commit, or
of the ``signoff sim`` commands named with it; ``signoff`` writes each run's
deck and log under ``build/signoff/``. The design runs named "design runs"
were ngspice decks with the kit's model files for the devices used, outside
``signoff``, in a scratch folder that is not committed.
