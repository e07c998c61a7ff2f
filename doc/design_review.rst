Design review
=============

Three reviewers examined the plan before any circuit existed, working from the
plan and the specification with calculation, a few operating-point decks and a
Python loop model. The table gives each of their twelve findings with what was
changed and the test or run that covers it, and where that is not built yet,
the step of the order of work and the rows of ``signoff/pending`` that stand
for it.

.. list-table::
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The v1 switch into Cs2 was classed as a rail switch, but v1 spans 0.39 V
       to 0.81 V per side. At slow_cold the base transmission gate reaches
       312 kOhm, a 62 ns time constant on 0.2 pF where 12 ns is allowed, and
       an nfet alone cuts off near 0.55 V, which drops the loop model to
       36 dB SNDR. Top-plate returns and plate shorts at 0.6 V have the same
       problem.
     - high
     - Switches are split into a rail and a mid-rail class. A mid-rail switch
       keeps Ron C under T/40 over its whole node range at slow_cold (30 kOhm
       into Cs1, 60 kOhm into Cs2), as a large transmission gate or a
       bootstrapped nfet. No capacitor may carry common-mode charge into a
       summing node.
     - ``switch_ron`` on the extracted ``switch_midrail`` and ``switch_rail``
       at every corner, in ``signoff run signoff/prims.toml``: the mid-rail
       transmission gate (10 x 8/0.15 and 12 x 8/0.35) reaches 23.3 kOhm at
       0.556 V at slow_cold, and the rail switch 8.87 kOhm. The choice over a
       bootstrapped nfet is in the prims document. Modulator SNDR at
       slow_cold in steps 8 and 9 (``sdm2:spec:sndr*``).
   * - 2
     - The folded cascode slews unevenly when the summing node steps by
       0.11 V to 0.45 V, far past the pair's 26 mV linear range. About 8.5 uA
       per side becomes common-mode current and kicks the outputs by 50 mV to
       240 mV per period at slow_cold. A CMFB built from weak-inversion pairs
       loses 22 dB to 47 dB of sense gain at those swings and cannot recover,
       and the outputs drop under the 0.3 V floor. The common-mode rows
       average end-of-phase values and do not see it.
     - high
     - The CMFB senses linearly over +-0.25 V per side and has at least
       10 uA of authority per side on the sinks. The modulator bench prints
       the worst end-of-phase common mode and the lowest output of each run.
       Larger cascode currents for even slewing were rejected because they
       cost 34 uA per OTA.
     - The OTA schematic (doc/ota.rst): ``ota_dc`` rows ``cm_shift`` and
       ``cm_sense_gain`` at every corner in ``signoff run signoff/sdm2.toml``;
       ``ota_swing`` prints the authority in the stretch row
       ``cm_authority``, which is missed (about 6 uA per side against 10 uA
       here and 17 uA in the OTA issue). Modulator at slow_cold printing the
       int1 common mode at the end of phase 2 and the lowest output, in step
       8 (``sdm2:spec:int1_cm*``, ``sdm2:spec:int2_cm*``).
   * - 3
     - With the fix for finding 2 and a 42 uA to 46 uA tail, which was needed
       because the pair's 0.16 pF gate load in the unity-feedback bench left
       only 5 % to 8 % of UGF margin at fast_hot, the supply current comes to
       149 uA to 157 uA against the 150 uA limit.
     - high
     - UGF is measured open loop in ``ota_ac``, so the load is the 2 pF and
       the OTA's own output capacitance. A wider input pair (gm/Id about 17 at
       85 C) lets the tail drop to 36 uA. The budget is 53 uA per OTA and
       129 uA in all.
     - ``ota_ac`` at fast_hot on the schematic (``ugf`` and the stretch row
       ``ugf_margin``). The recycling folded cascode has a tail of about
       18 uA, and the OTA with its bias draws 51 uA at tt (``ota_dc``,
       row ``ota_supply``); doc/ota.rst. After extraction ``ugf`` is
       23.77 MHz at fast_hot and ``ota_supply`` 50.95 uA (doc/ota.rst,
       Layout). Supply current at every corner in steps 8 and 9
       (``sdm2:spec:supply_current*``).
   * - 4
     - At fast_hot the folding node is the pair's 48 kOhm in parallel with the
       sink, about 36 kOhm. A short cascode with gm ro of 15 to 30 then gives
       45 dB to 51 dB of DC gain against the 50 dB row.
     - high
     - The nfet cascode has L of 1 um or more in weak inversion, for gm ro of
       at least 100. We target 56 dB at fast_hot with the folding-node pole
       above 80 MHz, and gain boosting is the fallback. ``ota_loop`` reports
       the pair, cascode and sink conductances and the folding-node pole.
     - ``ota_loop`` at every corner on the schematic (``loop_gain``), and
       ``ota_op`` (run by ``signoff sim``) for the pair, cascode and sink
       conductances and the folding-node pole, in doc/ota.rst, with
       ``ota_loop`` once at ff, 85 C and 1.14 V. After extraction
       ``loop_gain`` is 62.78 dB at fast_hot (doc/ota.rst, Layout); the
       other crossings in step 10 (``unbuilt:study:crossings``).
   * - 5
     - Noise uses up the loss budget. kT/C (31 uV) and the OTA's sampled
       thermal noise (25 uV to 29 uV) add to 40 uV to 46 uV, which moves the
       ideal mean from 71.5 dB to about 70 dB and the 1st percentile to about
       65.3 dB. The noiseless transient does not see it, and the
       ``input_noise`` row covers only 20 Hz to 16 kHz.
     - medium
     - The SNDR row stays on the noiseless transient because trnoise does not
       repeat and a gate must be deterministic, and the row's description
       says so. A noise study with fixed-seed trrandom sources for kT/C and
       the OTA decides whether Cs1, Cdac1 and Ci1 grow by 1.5 times. Case 2
       below moves that decision to the loop model.
     - The size decision in the loop study, step 4
       (``unbuilt:study:loop_model``, ``unbuilt:study:noise``). The
       transistor-level noise study at tt and fast_hot in step 10
       (``unbuilt:study:noise``).
   * - 6
     - The modulator transient is 2176 periods, or 1.06 ms. At the speed of a
       public SKY130 modulator (16 h for 32 ms) that is 32 minutes per corner
       and 64 minutes for three corners on two cores, before DRC, LVS and
       extraction, which is over the 60 minute CI limit.
     - medium
     - One corner on the extracted netlist may take at most 12 minutes on one
       core. The run is timed on the schematic netlist as soon as the
       modulator exists and again after extraction, and the deck's time step
       control is set from the start.
     - Timing of the modulator bench on the schematic netlist in step 8
       (``unbuilt:sdm2:integrators``, ``sdm2:spec:sndr*``) and on the
       extracted netlist in step 9 (``unbuilt:sdm2:layout``), recorded in the
       bench's document.
   * - 7
     - The ``removed_guard_ring`` fault could pass. Magic's sky130 generators
       give every device its own contacted guard ring by default (guard 1),
       so a primitive with its ring removed still has rings that meet the
       definition.
     - medium
     - Units are drawn with guard 0, and the check requires the primitive's
       own labelled ring around the whole group, dummies included.
     - Built in step 1. ``prims::pair`` draws its units with guard 0.
       ``tests/rings.test`` has a case (rings-magic-4) in which a layout with device rings
       only and no primitive ring must fail ``make check-rings``. The
       ``removed_guard_ring`` fault in ``signoff/prims.toml`` leaves the ring
       out of the layout of ``pair_n`` and is run by
       ``signoff run signoff/prims.toml``.
   * - 8
     - ``sinc_check`` decimating by 16 differs from the 2048-point SNDR by up
       to 1.9 dB on 2 % of 300 ideal records, because noise aliased from
       112 kHz to 128 kHz is suppressed by only about 51 dB. The 1.5 dB rule
       would then fail correct modulators.
     - medium
     - Decimation by 8, which put none of 300 records outside 1.5 dB (extremes
       -1.40 dB and +0.66 dB).
     - ``make study-sinc``: ``sinc_check`` by 8 against ``sndr.tcl`` on 300
       model records, 0 outside 1.5 dB (extremes -0.75 dB and +0.77 dB).
       ``tests/sinc_check.test`` on five committed model records.
   * - 9
     - ``missized_cmfb`` at a quarter width moves the output common mode by
       n UT ln 2, only 20 mV at slow_cold, which is on the edge of the
       ``output_cm`` row.
     - low
     - No design change. The patch uses a factor that moves the common mode
       by 40 mV or more at every corner, and its header states the expected
       shift.
     - The ``missized_cmfb`` fault (``XE1`` four times as wide) in
       ``signoff run signoff/sdm2.toml`` on ``output_cm``; its
       header gives shifts of -60 mV, -66 mV and -53 mV at tt, fast_hot and
       slow_cold from design runs. With the layout the fault also widens the
       error bank and fails the extracted ``output_cm`` row.
   * - 10
     - The comparator was strobed at the end of phase 1 with 50 ns to decide,
       but the DAC switches close 2 ns to 15 ns later. In the 54 % of periods
       where the bit changes, OTA1 first takes charge of the wrong sign.
     - low
     - The comparator is strobed at the start of phase 1, when v2 has settled
       and integrator 2 holds. That leaves about 230 ns, and the decision
       limit becomes 100 ns.
     - The ``decision`` row of the comparator (doc/comparator.rst). Modulator at
       fast_hot comparing the DAC control edges with the latch output in
       step 8 (``unbuilt:sdm2:integrators``).
   * - 11
     - The shared deep n-well puts the pfet bodies at VDD. At slow_cold the
       pair's Vsg rises from 0.63 V to 0.66 V, and the tail keeps 0.18 V
       instead of 0.21 V.
     - low
     - The headroom budget includes the body effect. A separate well for the
       pair, tied to the tail node, remains open to the designers.
     - The pair's body is on its common source (finding 15), which was also
       the fix for PSRR over mismatch; ``ota_op`` at slow_cold gives the
       tail's Vds - Vdsat (doc/ota.rst).
   * - 12
     - Once the SNDR row is met and leaves pending, a later extraction that
       draws a low record fails CI, because the ideal loop is under 66 dB on
       0.5 % to 1.1 % of records. The row cannot be listed again.
     - low
     - None, because the specification sets the rule. The design aims at a
       70 dB mean at every corner on the schematic, and the loop study
       records the ideal figure for the fixed stimulus.
     - ``make study-spread``: with the noise fill the ideal loop is under
       65 dB in 35 of 200 records at the exact stimulus (5th percentile
       64.06 dB, mean 67.75 dB), a larger risk than the review's figure.
       Modulator bench on the schematic at every corner in step 8
       (``sdm2:spec:sndr*``).

Second review
-------------

A second review read the plan and the specification and found two more cases.
Nothing was simulated for it. We repeated the arithmetic of both cases from the
plan's figures, and both hold on the plan.

.. list-table::
   :header-rows: 1
   :widths: 3 40 34 23

   * - No.
     - Failing case
     - Status and rule
     - Covered by
   * - 1
     - Cdac2 is one 50 fF unit per side and cannot be reset within the plan's
       DAC rules. For b2 = 0.5 it must deliver +-Vref Cdac2, so its plate has
       to rest halfway between the references in phase 1, yet no DAC node may
       be reset at mid-rail and the common mode must match in both phases.
       With the p plate resting at VREFP and the n plate at VREFN, the
       differential charge is -2 Vref Cdac2 for one bit and 0 for the other.
       That is +-Vref Cdac2 around an offset of -Vref Cdac2, or 0.5 FS
       (0.15 V per side) at integrator 1, whose 0.21 V peak grows to 0.36 V
       and puts an output at 0.24 V or 0.96 V, outside the OTA's 0.3 V to
       0.84 V. Resting at the opposite of y[n] gives b2 = 1 instead.
     - Holds on the plan. Every DAC capacitor is split into an even number of
       units, and half of them rest at VREFP and half at VREFN in phase 1.
       Integrator 2 becomes Cs2 8, Cdac2 2 and Ci2 16 units, and the v1
       switch into Cs2 is held to 30 kOhm at slow_cold.
     - ``mim_int1`` and ``mim_int2`` hold every DAC capacitor as two equal
       halves with bottom plates of their own (CDAC1A and CDAC1B of 2 units,
       CDAC2A and CDAC2B of 1), and integrator 2 as Cs2 8, Cdac2 2 and Ci2 16
       units. LVS of both in ``signoff run signoff/prims.toml``, where
       ``mim_ratio`` reads the halves within 0.004 % of each other.
       ``make study-swing`` runs the loop with the DAC charge as drawn and
       with the one-unit Cdac2: 0.5 FS into integrator 2 and integrator 1 at
       0.233 V to 0.967 V per side at -4.4 dBFS, against 0.380 V to 0.820 V
       with two units. The charge balance in the circuit comes with the
       integrators in step 8 (``unbuilt:sdm2:integrators``).
   * - 2
     - The noise study settles the capacitor sizes after layout from a
       difference smaller than its own scatter. Noise is expected to take
       1.3 dB to 1.6 dB off the 71.5 dB mean against a 1.5 dB threshold, and
       one noisy run is compared with one noiseless run while a 2048-sample
       record scatters by about +-4 dB. The SNDR code also counts bins 1 to 5
       as signal, which leaves 5 of the 16 in-band bins of white noise out and
       reads that noise 10 log10(16/11) = 1.6 dB low. The study comes in
       step 10, after sign-off.
     - Holds on the plan. The capacitor sizes are decided before the
       integrators are drawn, from the loop model's mean SNDR over at least
       200 fixed seeds with and without noise. White noise is counted over
       all 16 in-band bins, with the 5 signal bins filled in from the
       neighbouring noise density.
     - ``make study-spread``: over seeds 1 to 200 at -4.4 dBFS the mean is
       67.75 dB without and 67.64 dB with noise, and over 200 records of
       -4.5 to -4.3 dBFS 68.38 dB and 67.91 dB. The loss is under 1.5 dB, so
       the sizes stay. ``tests/sndr.test`` reads white noise of known density
       within 0.5 dB. The transistor-level noise study in step 10 confirms the
       sizes (``unbuilt:study:noise``).

Review of the changed plan
--------------------------

After the second review and two planning runs (an OTA sizing and a modulator
transient), the changed plan went to one fresh reviewer, who worked from the
plan and the kit's files by reading and calculation.

.. list-table::
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The input pair cannot have its body on its source inside the shared
       deep n-well. In sky130 an n-well inside a deep n-well is the deep
       n-well itself, so a well tied to the common source (about 0.95 V)
       would join the well ring at VDD and short the tail.
     - high
     - A pair with its body on S carries a deep n-well of its own,
       ``prims::pair -nets {ring S}``, at least 6.3 um from the shared well.
       That well and its ring are the pair's shield, and its capacitance
       loads the tail node in the extracted benches.
     - LVS of the signed-off cell ``pair_ps`` in
       ``signoff run signoff/prims.toml``. ``make check-rings`` on
       ``pair_ps`` with S as its ring net and its own deep n-well as the
       shield. The OTA has the body on ST (cells/ota.spice). After
       extraction ``psrr`` over 40 samples is at least 67.40 dB at tt,
       61.06 dB at slow_cold and 71.30 dB at fast_hot (``psrr`` and
       ``psrr_corners``), and ``output_cm`` is 0.5976 V to 0.6054 V
       (doc/ota.rst, Layout). The 4/0.5 pair units keep the tail's headroom
       at slow_cold; with 4/1 units the least was 56.9 dB there.
   * - 16
     - UGF at fast_hot had 1.5 % of margin in a schematic planning run with
       ideal CMFB and bias. About 88 fF of folding-node junction and 15 fF to
       25 fF of wiring per output would take it to about 19.8 MHz after
       extraction, and tail current to buy it back takes the total to 145 uA
       to 149 uA.
     - high
     - The OTA is sized for at least 22 MHz at fast_hot on a schematic with
       diffusion areas and the real CMFB and bias, with the margin taken from
       a recycling folded cascode rather than from tail current.
     - ``ota_ac`` on the schematic against the 22 MHz stretch row
       ``ugf_margin`` in ``signoff run signoff/sdm2.toml`` (doc/ota.rst).
       After extraction ``ugf`` is 23.77 MHz at fast_hot, and ``phase_margin``
       is missed (9.44 deg at worst, with the feedback through ideal buffers,
       which keep the input pair's capacitance off the outputs; design review
       B4 and ``sdm2:spec:phase_margin`` in ``signoff/pending``).
   * - 17
     - A native-pair CMFB is non-linear in weak inversion and short of drain
       headroom at 0.2 V of overdrive, and a 0.42/0.8 um native unit has
       about 10 mV of sigma Vth, so the greatest of 40 samples reaches about
       25 mV against the 20 mV ``mismatch_cm`` limit. With 10 uA of authority
       about 3.5 uA per side of common-mode current stays unanswered during a
       full slew.
     - medium
     - The sensing topology stays with the designers, with its known costs
       (a native pair of 4 or more units per device, or RC averaging through
       10 MOhm or more per side into one error amplifier). Authority rises to
       17 uA per side, taken from sink fingers. The sense gain must stay
       within 3 dB over +-0.22 V per side at slow_cold and fast_hot before
       layout.
     - RC averaging was chosen. ``ota_dc`` rows ``cm_shift`` and
       ``cm_sense_gain`` at every corner and ``mismatch_cm`` over 40 samples
       on the schematic, and ``ota_cmloop`` for the common-mode loop
       (doc/ota.rst). After extraction the 40 samples lie within 0.5905 V
       to 0.6129 V at tt, 0.5847 V to 0.6102 V at slow_cold, 0.5945 V to
       0.6164 V at fast_hot (``mismatch_cm``, ``mismatch_cm_corners``) and
       0.5952 V to 0.6170 V at ff, 1.14 V, 85 C. Authority: stretch row
       ``cm_authority``, missed at 2.6 uA to 6 uA per side. The
       modulator's worst end-of-phase common mode later
       (``sdm2:spec:int1_cm*``, ``sdm2:spec:int2_cm*``).

Review of the plan before the block layouts
-------------------------------------------

Once the primitive library was signed off, held-out probes tried it as a new
user would, and the plan gained a placement section, the comparator and clock
generator requirements, a MIM matching note and a new order of work. One fresh
reviewer read the requirements and the whole plan and ran a StrongARM deck with
the kit's models. Row R1 is the library repair that the probes asked for.

.. list-table::
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - The comparator was asked to decide 1 mV at input common modes from
       0.45 V to 0.75 V. At ss, -40 C and 1.14 V an nfet_01v8_lvt passes
       1.5 nA per um at 0.45 V, and a StrongARM took 110 ns to 130 ns or
       never decided. The 0.45 V to 0.75 V span was the per-side swing, not
       the common mode.
     - high
     - The comparator sees integrator 2's common mode, held at 0.58 V to
       0.62 V by the ``int2_cm`` row. It must decide 1 mV within 100 ns at
       0.55 V, 0.6 V and 0.65 V at every corner, and decide +-0.3 V correctly.
     - The ``decision`` row (``comparator_decide``) at every corner after
       extraction in ``signoff run signoff/sdm2.toml``: 63.8 ns at
       slow_cold, the slowest corner (doc/comparator.rst).
   * - 19
     - No cell made the bit-dependent DAC drives, so that logic would fall
       into the top cell, where no gap, early or current row measures it,
       and the clock generator would be drawn before its loads were known.
     - medium
     - The clock generator makes the DAC drives from the latched bit, and the
       switch list per phase is fixed (6 mid-rail, 24 rail). The clock bench
       loads every output with the signed-off switch cells of that list.
     - ``clockgen_timing`` at every corner after extraction, in the clock
       generator step (``unbuilt:sdm2:clock_generator``).
   * - 20
     - Fixed distances between bounding boxes hold only for the insets
       measured: two cells with 0.40 um insets 5.45 um apart have deep
       n-wells 6.25 um apart, and two same-net cells with 0.45 um insets
       overlapped by 0.85 um leave a 0.05 um slot. Both fail the 6.3 um
       spacing rule. A cell inside prims::enclosure cannot merge wells.
     - medium
     - Cells are placed from the deep n-well edges that ``prims::info``
       reports: 6.3 um between different nets, overlap or a painted seam
       for the same net, no enclosure around a cell meant to merge
       (the prims document, Placement).
     - The signed-off cell ``composite`` (pair_ps, mirror_n, mirror_p and
       switch_midrail placed by ``prims::info``) in ``signoff run
       signoff/prims.toml``, and ``tests/placement.test``, where the same
       placement 0.05 um inside the keep-out has Magic DRC errors.
   * - 21
     - The area stretch row cannot be met with the arrays as drawn: four
       arrays of about 6,860 um2 and two 3,111 um2 input pairs take 84 % of
       40,000 um2 before the rest of the modulator.
     - medium
     - Both sides of each integrator go in one array with one dummy ring and
       at least 40 % of its box as capacitor. Arrays and resistors may lie
       over devices routed in li1 and met1 under the met2 plate, and fill
       the keep-out bands.
     - ``sdm2.area_um2`` (stretch) after the sdm2 layout
       (``unbuilt:sdm2:layout``), and the array's capacitor fraction in the
       prims document when the integrator arrays are drawn
       (``unbuilt:sdm2:integrators``).
   * - R1
     - The library was not safe to compose with. A second call under a used
       name drew over the cell (the README pair at W 4 then W 3 gave 20
       units and 118 Magic DRC errors). A failing call left scratch and
       device cells behind, and a good one left scratch cells, an empty
       folder and about 171 box messages. W 0.425 um was drawn as 0.43 um by
       the kit's generator and failed LVS. An enclosure around a pfet pair
       at a 1.2 um margin broke nwell.2a. Several messages did not name
       their option.
     - medium
     - Every procedure refuses a cell that holds layout unless given
       ``-replace 1``, draws into a scratch cell first and leaves nothing
       behind when it fails. W and L must lie on the generator's 10 nm
       grid. ``prims::enclosure -contents`` asks for the margin that
       nwell.2a needs. Messages name the option. ``prims::info`` reports the
       wells, keep-outs, ring nets and pins for placement.
     - ``tests/compose.test`` (48 cases, 40 of which fail on the library
       before the repair) and ``tests/placement.test``. ``strmxor`` found
       every signed-off cell unchanged.

Review of the bank primitive and the OTA floorplan
--------------------------------------------------

The OTA's device groups did not fit the plan's two transistor primitives, so
the library gained ``prims::bank`` and the OTA a floorplan of its own: the
banks and the input pair in one column on the vertical axis, wired on met4
trunks. That change went to one fresh reviewer, who worked from the plan, the
specification's limits and the kit's files, by reading and calculation, and
saw neither the schematic nor the layout. The measured figures in the last
column come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - A bank is tapped only by its ring, and a pfet bank of three rows of
       16 um fingers leaves its middle row 20 um to 32 um from an n-tap
       contact, against the 15 um of LU.3.
     - high
     - ``prims::bank`` measures the farthest diffusion of every row from the
       ring's contacts and refuses a bank past 14.5 um, for nfets too (LU.2,
       and LU.2.1 over deep n-well). The OTA's pfet banks keep to two rows
       of 8 um fingers and its 8/4 nfet bank to one row.
     - ``tests/bank.test`` against Magic's full DRC at 14.48, 14.52, 15.05
       and 15.17 um; Magic DRC of ``ota`` in ``signoff run
       signoff/sdm2.toml``. The first draft's three-row 32/4 bank had 93
       LU.3 errors in a ``signoff run --only drc,lvs`` of ``ota_amp`` alone.
   * - B2
     - One column as wide as its widest cell, with channels outside it,
       makes each OTA 65,000 um2 to 71,000 um2, past the 40,000 um2 target
       for the whole modulator.
     - high
     - Not fixed in this step. The OTA is 87,028 um2 (ota, drawn). The
       larger levers are a 16/2 unit for the VBP devices, one merged VDD
       deep n-well and two columns; each changes the schematic or the
       floorplan and comes with the modulator layout.
     - ``sdm2.area_um2`` (stretch) after the sdm2 layout
       (``unbuilt:sdm2:layout``); ``ota.area_um2`` in every sign-off run.
   * - B3
     - Every cell keeps its own deep n-well 6.5 um from the next, which
       costs about six moats per OTA and does not fit the shared analog well
       of sdm2. The pair's own well puts about 0.37 pF on ST.
     - high
     - Not fixed in this step. Wells of one net 6.5 um apart are legal, and
       the shared well and the pair at one end of the column come with the
       sdm2 layout. The pair's body on ST stays (design review 15); its well
       loads ST with 757 fF of wiring in the extracted ``ota``.
     - LVS and DRC of ``ota`` in ``signoff run signoff/sdm2.toml``;
       ``unbuilt:sdm2:layout``.
   * - B4
     - Run-outs from narrow cells to outer channels put 90 fF to 150 fF of
       wiring on the outputs and folding nodes, against 15 fF to 25 fF in the
       plan, and lower the folding pole.
     - medium
     - Measured at 91 fF on OUTP and 117 fF on FP in the first draft. The
       signal path's nets now run on trunks over the column that land on
       their buses, and the banks part twins with a quiet bus, which gives
       72 fF on OUTP and 88 fF on FP. The recycling diode's foot DPX (106 fF
       then, 88 fF since the steal devices have a bank of their own) is the
       node that the phase margin of ``ota_loop``, with the feedback through
       ideal buffers, which keep the input pair's capacitance off the outputs,
       cannot bear (9.44 deg at worst; see row 16).
     - ``benches/wiring_cap.tcl`` on the extracted ``ota`` (doc/ota.rst,
       Layout); ``phase_margin`` in ``signoff/pending``.
   * - B5
     - Point symmetry gives twin nets different bus tracks and neighbours,
       and FP beside FN counts twice in differential mode. Nothing checks
       it.
     - medium
     - ``prims::bank -tracks`` orders the buses. FP to FN fell from 32.8 fF
       to 4.7 fF, DPX to DNX from 51.2 fF to 6.3 fF and OUTP to OUTN from
       39.5 fF to 17.4 fF. Since the steal devices left the sink bank,
       its gate buses are DP and DN alone, side by side, with 7.3 fF
       between them. No row checks twin capacitance.
     - ``benches/wiring_cap.tcl`` on the extracted ``ota`` (doc/ota.rst).
   * - B6
     - A one-unit recycling diode against four sink units has 5 % to 9 %
       sigma on its ratio, which eats CMFB authority.
     - medium
     - The diode keeps one unit, in the bank's central partner slots. The
       spread came mostly from the steal chain (over half of the variance
       in design runs), so XL2, XL3, XCD, XCP and XCN take 2/2 units, with
       a VS load that keeps the common-mode margin. The samples now run at
       every corner.
     - ``mismatch_cm`` and ``mismatch_cm_corners`` in ``signoff run
       signoff/sdm2.toml``; stretch row ``cm_authority``.
   * - B7
     - The proposal gave no counts for some groups, no body terminal and no
       view of the CMFB's matching.
     - medium
     - The counts are the schematic's (``cells/ota_amp.tcl``); every unit's
       body is the bank's ring net, which the schematic matches, and LVS
       checks it.
     - LVS of ``ota`` and ``ota_amp``.
   * - B8
     - Common-mode nets (VS, VC, ST) in one channel couple to one output
       more than the other.
     - low
     - VS runs between OUTN and OUTP in the right channel. VS takes 7.4 fF
       from OUTP and 7.1 fF from OUTN.
     - ``benches/wiring_cap.tcl`` on the extracted ``ota``.
   * - B9
     - Dummies and fillers depend on the rows chosen, and ring-net buses
       labelled apart from the ring make a cell's LVS depend on its parent.
     - low
     - LVS drops devices with every terminal on one net, and ring-net buses
       run out to the ring inside the bank.
     - LVS of ``bank_n`` and ``bank_p`` in ``signoff run
       signoff/prims.toml``.
   * - B10
     - The plan's tail L 1 um, sink L 2 um and the pair's body were changed
       without a record, and the recycling nets must cross the axis.
     - low
     - The sizes are the OTA schematic's, with its reasons in doc/ota.rst.
       The recycling nets cross on their trunks over the column.
     - doc/ota.rst, Circuit and why.
