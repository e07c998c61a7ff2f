Loop study
==========

sdm2 is a second-order loop of two delaying switched-capacitor integrators and
a 1-bit quantizer::

    v1[n+1] = v1[n] + a1 (u[n]  - b1 y[n])
    v2[n+1] = v2[n] + a2 (v1[n] - b2 y[n])
    y[n]    = sign(v2[n])

``model/loop.tcl`` runs this loop with its coefficients taken from the
capacitors as they are drawn in ``mim_int1`` and ``mim_int2``. Full scale (FS)
is Vref Cdac1/Cs1 = 0.6 V differential, and every DAC capacitor is an even
number of units with half of them resting at VREFP and half at VREFN in phase
1, so it delivers +-Vref Cdac/2 per side whatever the bit.

=========  ===============  =========================  ===============
Capacitor  Units per side   Coefficient                Value
=========  ===============  =========================  ===============
Cs1        8                a1 = Cs1/Ci1               0.25
Cdac1      4                b1 (defines FS)            1
Ci1        32
Cs2        8                a2 = Cs2/Ci2               0.5
Cdac2      2                b2 = Vref Cdac2/(Cs2 FS)   0.5
Ci2        16
=========  ===============  =========================  ===============

The unit is about 50 fF. Two comparison loops run in the same model:

* ``onecdac2``, integrator 2 as first planned, with Cs2 4, Cdac2 1 and Ci2 8
  units and the single Cdac2 unit resting at one reference (second review,
  case 1). Its charge is 0 or 2 b2 instead of +-b2.
* ``single``, the single-loop filter of the second reference document
  (section 4.1), H(z) = (2 z^-1 - z^-2)/(1 - z^-1)^2, in the direct form of
  that section's difference equation, q[n] = d1 q[n-1] + d2 q[n-2] +
  h1 e[n-1] + h2 e[n-2] with e = u - y, d1 = 2, d2 = -1, h1 = 2 and h2 = -1.

Finite OTA gain A is modelled as a leak, each integrator keeping
p = 1 - a/A of its state a period (the single loop's double pole moves to
p = 1 - 1/A). A coefficient error scales one coefficient by 1 + error. Every
record adds a Gaussian perturbation of 1e-5 FS to the input, so that seeds
give different records of the same stimulus.

Noise
-----

With ``-noise 1`` the model adds white Gaussian sources from a fixed seed,
input-referred, with these sizes per sample:

* kT/C of the sampling and DAC capacitors, 4 kT (Cs + Cdac)/Cs^2 differential,
  counting both sides and both phases;
* the OTA's thermal noise sampled at the end of phase 2,
  ((Cs + Cdac)/Cs)^2 vn^2 (pi/2) beta fu, with beta = Ci/(Ci + Cs + Cdac).

We take vn = 30 nV/rtHz differential at the OTA input, fu = 24 MHz and
300.15 K. The integrator 2 sources are added at v1, where the first
integrator's gain shapes them away. In band (OSR 64) that gives
(``make study-spread``):

==============================================  ===========
Source                                          uVrms
==============================================  ===========
kT/C of Cs1 and Cdac1                           31.2
OTA 1                                           29.5
Integrator 1 in all                             42.9
kT/C of Cs2 and Cdac2, at v1                    28.4
OTA 2, at v1                                    22.6
==============================================  ===========

As a check of the injection, the linearised loop (quantizer gain 8) with noise
gives 75.66 dB SNR at -4.4 dBFS over seeds 1 to 20, against 75.51 dB expected
from the integrator 1 total (``make study-spread``).

SNDR measurement
----------------

``model/sndr.tcl`` is the SNDR code of the modulator bench. It takes 2048
samples, a periodic Hann window and bins 1 to 16 (OSR 64). The signal is bins
k-2 to k+2 clipped at bin 1, and DC is left out. The noise under the signal
bins is filled in from the mean density of the other in-band bins, because
leaving those bins out reads white noise 10 log10(16/11) = 1.6 dB low (second
review, case 2)::

    tclsh model/sndr.tcl bits.txt          # sndr_db = 67.95

``tests/sndr.test`` holds it to hand-calculated tones within 0.1 dB and to
white noise of known density within 0.5 dB.

Transfer functions
------------------

The impulse responses of the linearised loops (``make study-transfer``) are:

==========================  ===================  =======================
Loop                        NTF taps             STF taps
==========================  ===================  =======================
sdm2, quantizer gain 8      1, -2, 1, 0, ...     0, 0, 1, 0, ...
single, quantizer gain 1    1, -2, 1, 0, ...     0, 2, -1, 0, ...
==========================  ===================  =======================

Both NTFs are (1 - z^-1)^2 exactly, and the sdm2 STF is z^-2. The single loop's
STF 2 z^-1 - z^-2 has a zero at z = 0.5, which the reference document calls a
tiny distortion. It differs from z^-2 by at most 0.021 dB in band.

SNDR against OSR
----------------

One noiseless record of 65536 samples at -6 dBFS (bin 41, seed 1) was read
over bands of OSR 16 to 256 (``make study-osr``):

=====  ===========  ==============  ========  =============  ==============
OSR    sdm2 (dB)    single (dB)     Textbook  Linear, e^2    Linear, fitted
                                              = 1/3          to sdm2
=====  ===========  ==============  ========  =============  ==============
16     40.22        39.58           43.07     43.07          39.36
32     55.02        54.93           58.12     58.12          54.42
64     69.82        70.82           73.17     73.17          69.47
128    84.81        84.77           88.22     88.23          84.52
256    98.91        96.98           103.27    103.28         99.57
=====  ===========  ==============  ========  =============  ==============

sdm2 gains 14.8 dB, 14.8 dB, 15.0 dB and 14.1 dB an octave, close to the
15 dB of a second-order loop. The last octave falls short because the third
harmonic of the tone (bin 123) begins to count. At OSR 256 it is the largest
error bin, 104.1 dB under the signal bin, and holds 20.8 % of the in-band error
(29.8 % in the single loop, which gains only 12.2 dB there).

The textbook formula 6.02 N + 1.76 - 12.9 + 50 log10(OSR) assumes a sine of
twice the 1-bit output level, so we moved it to -6 dBFS by taking off 6.02 dB.
The linear model of the second reference document (section 3.1.1) gives the
in-band error power e^2 pi^4/(5 OSR^5) and, with a uniform error of
e^2 = 1/3, the same figures. sdm2 sits 3.35 dB under both at OSR 64. The
linear model treats the quantizer as a gain of 1 after the loop filter, but a
1-bit quantizer has no gain of its own. Fitting y = k v2 + e to the record by
least squares gives k = 5.00, so the loop gain is g = k a1 a2 = 0.625 against
the 1 that the NTF (1 - z^-1)^2 needs, and an error power of 0.306. The
shaped error then reads e^2/g^2, 4.1 dB more, and e^2 is 0.37 dB less than
1/3. With those two figures the linear model ("fitted") comes within 0.4 dB
of the record at every OSR. The single loop has g = 0.630 and an error power
of 0.305, nearly the same.

The plan's planning run gave 39.9, 54.8, 69.5, 84.5 and 98.4 dB for the same
case, within 0.5 dB of ours.

Spread at the stimulus and the capacitor sizes
----------------------------------------------

The specification's SNDR row reads one 2048-sample record of a 3 kHz sine
(bin 3) at -4.4 dBFS, and such a record scatters by several dB from seed to
seed. ``make study-spread`` runs 200 seeds (1 to 200) with and without noise,
and 200 more records with the amplitude stepped evenly over -4.5 to -4.3 dBFS:

=================================  ======  ======  ======  =====  ============
Case                               Mean    5th %   1st %   Least  Under 65 dB
=================================  ======  ======  ======  =====  ============
-4.4 dBFS, no noise                67.75   64.06   62.70   61.67  35 of 200
-4.4 dBFS, noise                   67.64   64.10   63.16   62.17  28 of 200
-4.5 to -4.3 dBFS, no noise        68.38   64.32   63.14   62.74  17 of 200
-4.5 to -4.3 dBFS, noise           67.91   64.41   62.50   60.74  21 of 200
0.6 FS (-4.437 dBFS), no noise     69.76   65.67   64.96   64.26
Plan, ideal loop, no fill          71.5    67.7    66.4
=================================  ======  ======  ======  =====  ============

Noise takes 0.11 dB off the mean at the stimulus and 0.46 dB over the
amplitude set. Both are under 1.5 dB, so **the sizes stay** (Cs1 8, Cdac1 4,
Ci1 32, Cs2 8, Cdac2 2, Ci2 16 units). The loss is smaller than the 0.65 dB
that adding a 75.7 dB noise floor to a 67.8 dB record would give by power,
because the noise also breaks up the idle tones of the noiseless loop.

Two things move the noiseless mean more than the noise does. First, the
loop's tonal behaviour makes the mean jump by up to 2 dB between amplitudes
0.01 dB apart (0.6 FS is -4.437 dBFS and reads 2 dB above -4.4 dBFS), so the
mean over the amplitude set stands beside the one at the stimulus alone.
Second, the plan's figures were taken at 0.6 FS without the noise fill, which
reads white noise 1.6 dB low.

At the stimulus the ideal loop is under the 65 dB row in 35 of 200 records,
and its 5th percentile is 64.06 dB. The transient of the SNDR row is one such
record, deterministic but with no more margin than this, so the row can fail
on a sound circuit (design review, finding 12). Every circuit loss counts
against a mean that is 2.75 dB above the row.

Integrator swings
-----------------

Each integrator's lowest and highest side voltage, VCM 0.6 V, over seeds 1 to
20 without noise (``make study-swing``), against the OTA's output range of
about 0.38 V to 0.82 V per side at slow_cold from the plan's planning run.
The margin is the nearer distance to that range, negative outside it.

=========================  =====  ==============  =======  ==============  =======  ==========  =====
Case                       dBFS   int1 (V)        Margin   int2 (V)        Margin   DAC2 mean   SNDR
=========================  =====  ==============  =======  ==============  =======  ==========  =====
sdm2                       -4.4   0.380 - 0.820   0.000    0.416 - 0.784   0.036    0.001 FS    67.95
sdm2                       -1.0   0.360 - 0.840   -0.020   0.218 - 0.982   -0.162   0.000 FS    58.97
One-unit Cdac2             -4.4   0.233 - 0.967   -0.147   0.416 - 0.784   0.036    0.500 FS    67.95
One-unit Cdac2             -1.0   0.220 - 0.980   -0.160   0.218 - 0.982   -0.162   0.500 FS    58.97
a1 0.2, b2 0.4             -4.4   0.424 - 0.776   0.044    0.453 - 0.747   0.073    0.000 FS    67.95
a1 0.2, b2 0.4             -1.0   0.408 - 0.792   0.028    0.294 - 0.906   -0.086   0.000 FS    58.97
a1 1/6, b2 1/3             -4.4   0.453 - 0.747   0.073    0.477 - 0.723   0.097   0.000 FS    67.95
a1 1/6, b2 1/3             -1.0   0.440 - 0.760   0.060    0.345 - 0.855   -0.035   0.000 FS    58.97
a1 0.2, b2 0.4, a2 0.25    -4.4   0.424 - 0.776   0.044    0.526 - 0.673   0.146    0.000 FS    67.95
a1 0.2, b2 0.4, a2 0.25    -1.0   0.408 - 0.792   0.028    0.447 - 0.753   0.067    0.000 FS    58.97
=========================  =====  ==============  =======  ==============  =======  ==========  =====

The one-unit Cdac2 puts 0.5 FS of charge into integrator 2 every period. The
loop answers with a 0.15 V offset on each side of integrator 1 (0.5 FS of
0.6 V over two sides), which takes it to 0.233 V and 0.967 V, well outside the
OTA's range. With Cdac2 as two units resting at opposite references the
offset is gone.

The even-unit loop reaches the edge of the range in integrator 1 at the
stimulus and leaves it by 20 mV at -1 dBFS, and integrator 2 leaves it by
162 mV at -1 dBFS. The margin is short, so we give the loop with a1 and
b2 = 2 a1 scaled down together. It makes exactly the same bits without noise,
because both states shrink by the same factor and the quantizer keeps only
the sign. a1 = 0.2 (Ci1 40, Cs2 10, Cdac2 2, Ci2 20 units) leaves 44 mV at the
stimulus and 28 mV at -1 dBFS in integrator 1. a2 can be lowered on its own
for the same reason, and a2 = 0.25 (Ci2 40) brings integrator 2 inside the
range at -1 dBFS too. With noise, over seeds 1 to 200 at -4.4 dBFS, the means
are 67.64 dB (present), 67.67 dB (a1 0.2), 67.47 dB (a1 1/6) and 67.70 dB
(a1 0.2, a2 0.25), so scaling costs nothing measurable. We have not changed
the plan's coefficients here. That choice belongs with the integrators, once
the OTA's own output range at slow_cold is known, and it would change
``mim_int1`` and ``mim_int2``.

The SNDR at -1 dBFS is 9 dB lower because the loop starts to overload there.

Our loop against the single-loop filter
---------------------------------------

The two loops have the same NTF and nearly the same ideal SNDR against OSR
(table above). ``make study-compare`` takes the mean SNDR over the 200 records
of the amplitude set without noise, with each coefficient 1 % low and high and
with 40, 50 and 60 dB of OTA gain:

===============  ==============  ================  ==============
Change           sdm2 (dB)       Change            single (dB)
===============  ==============  ================  ==============
none             68.38           none              68.61
a1 -1 %, +1 %    +0.44, +0.04    h1 -1 %, +1 %     +0.17, -0.18
a2 -1 %, +1 %    0.00, 0.00      h2 -1 %, +1 %     -0.18, +0.17
b1 -1 %, +1 %    +0.19, -0.01    d1 -1 %, +1 %     -22.44, -24.99
b2 -1 %, +1 %    -0.08, +0.34    d2 -1 %, +1 %     -18.63, -16.65
40 dB            +0.63           40 dB             +0.26
50 dB            +0.15           50 dB             +0.44
60 dB            -0.14           60 dB             +0.06
===============  ==============  ================  ==============

In sdm2 every change stays within 0.63 dB, which is about what a 0.01 dB step
of amplitude does to the mean, and a2 changes nothing at all because it only
scales v2. The single loop is as robust in h1, h2 and OTA gain, but its
recursion coefficients d1 and d2 set the double pole at z = 1, and 1 % off
either splits it (d1 = 2.02 puts the poles at 1.15 and 0.87), so the NTF
loses its zeros at DC and the SNDR drops by 17 dB to 25 dB. In a
switched-capacitor circuit those are capacitor ratios, and 1 % is within MIM
matching of small units. The single loop's one state also swings far past any
OTA's range, -0.88 V to 2.08 V per side at -4.4 dBFS (``make study-swing``),
so it would have to be scaled down by about 7, with the noise of its
capacitors growing to match. We keep the two-integrator loop.

sinc check
----------

``model/sinc_check.py`` filters a record with sinc-cubed by 8 (circular, so
that the record stays periodic), keeps every 8th output and reads the same
SNDR from the 256 decimated samples. ``make study-sinc`` writes 300 model
records into ``build/study/sinc/`` (100 of sdm2 at -4.4 dBFS without noise,
100 with noise, 50 with noise at -1 dBFS and 50 of the single loop, each on a
seed of its own) and compares both readings:

============================================  ============
sinc_check minus sndr.tcl                     dB
============================================  ============
Mean                                          0.00
5th and 1st percentile                        -0.52, -0.67
Least and greatest                            -0.75, +0.77
RMS                                           0.29
Outside 1.5 dB                                0 of 300
============================================  ============

This is a score and not a gate. ``tests/sinc_check.test`` holds the decimated
reading to hand-calculated tones and, on the five committed model records
``tests/cases/loop_bits_*.txt`` (from ``tests/cases/make_bitstreams.tcl``), to
sndr.tcl within 1.5 dB.

Running time
------------

``make study-bench`` runs 200 records of 2176 periods with noise in 1.87 s on
one core, and reads their SNDR in 1.91 s more. The whole ``make study`` took
2 min 14 s, most of it in ``study-compare``.

What the model leaves out
-------------------------

The model has no settling error, slewing, switch resistance, charge injection,
comparator offset or hysteresis, and no clipping at the OTA's output range, so
a swing past the range shows only in the swing table and not in the SNDR.
Its noise sources are white and stand for the transistor-level noise study
(``unbuilt:study:noise``), which has not been run.
