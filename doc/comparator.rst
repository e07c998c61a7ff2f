Comparator
==========

``cells/comparator.spice`` holds the modulator's quantizer, the subcircuit
``comparator``, and ``layout/comparator.tcl`` draws it. Its own rows
(``decision``, ``comparator_current`` and the stretch row ``offset``) are in
``signoff/sdm2.toml`` and run on the extracted cell at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Use
   * - INP, INN
     - integrator 2's outputs, common mode 0.58 V to 0.62 V
   * - STROBE
     - precharges while low, decides on its rising edge
   * - DOUT, DOUTB
     - the bit (DOUT is 1 when INP was above INN), held for the whole
       period, 20 fF each
   * - VDD, VSS
     - supply

Circuit
-------

A StrongARM latch with an nfet_01v8_lvt input pair samples integrator 2's
outputs on the rising edge of STROBE. While STROBE is low, four pfets
precharge the latch outputs OP and ON and the pair's drains X and Y to VDD,
and the tail is off. When STROBE rises, the tail discharges X and Y at rates
set by INP and INN, the cross-coupled nfets and pfets take over, and the
output on the side of the higher input falls (OP when INP is higher). OP and
ON reach an SR latch of two NAND gates through two inverters each, and the SR
latch holds DOUT and DOUTB for the rest of the period while the latch
precharges.

The inverters are there because of memory. Fed straight from OP and ON, the
NAND gates loaded the two latch outputs differently depending on the bit they
held (the gate of the NAND's lower nfet forms a channel only when the stack
below it conducts), and in the first design runs every 1 mV decision
followed the previous 0.3 V one. With the inverters both latch outputs see
the same load in every state.

The decision time at slow_cold is set by the input phase. At 0.55 V of common
mode an nfet_01v8_lvt at ss and -40 C sits near threshold, and the pair's
current must pull X by the latch nfets' threshold and OP by the pfets' before
the latch regenerates. That is why the pair is wide (16/0.5 per side) and the
latch core short (L 0.5 um): with the first sizing (4/0.5 per side and every
other device at L 1 um) the extracted cell did not decide within the 200 ns
strobe at slow_cold. The logic after the latch keeps L 1 um, because the
first design with L 0.15 um and 0.35 um there drew 1.77 uA at fast_hot,
almost all of it leakage.

.. list-table:: Devices (W and L in um; every device is repeated units)
   :header-rows: 1
   :widths: 34 22 14 30

   * - Group
     - Unit
     - Units
     - Per device
   * - input pair XM1, XM2 (nfet)
     - 4/0.5
     - 4 each
     - 16/0.5
   * - tail XM0 (nfet)
     - 0.5/1
     - 4
     - 2/1
   * - latch nfets XM3, XM4
     - 1/0.5
     - 2 each
     - 2/0.5
   * - latch pfets XM5, XM6
     - 1/0.5
     - 2 each
     - 2/0.5
   * - precharge pfets XS1 to XS4
     - 1/0.5
     - 2 each
     - 2/0.5
   * - first inverters (OP to OPI, ON to ONI)
     - 1/0.5
     - 2 per device
     - 2/0.5
   * - second inverters (OPI to OPS, ONI to ONS)
     - 0.5/1
     - 2 per device
     - 1/1
   * - SR latch, two NAND gates
     - 0.5/1
     - 2 per device
     - 1/1

Layout
------

``layout/comparator.tcl`` stacks five parts on the vertical axis with
``layout/column.tcl``, the OTA's column: the logic's pfet and nfet banks
(SR latch, second inverters and the tail device), the latch core's pfet and
nfet banks (latch devices, precharge devices and the first inverters, so
that OP and ON reach no other cell) and the input pair by ``prims::pair``
(abba, one dummy each end, its own p-tap ring and deep n-well). OP, ON, X,
Y, OPI and ONI run on mirrored met4 trunks over the column and the rest in
a channel each side. A p-tap ring on VSS and an n-tap ring on VDD in its own
n-well, 4.5 um out from every deep n-well, enclose the whole. The box is
75.8 by 118.3 um (8967 um2 by signoff's area figure), and ``make
check-rings`` passes it.

A bank stacks its drain buses on one side of the row, so the twin whose bus
lies farther out gets the longer straps. The core's nfet bank takes the
pfet bank's bus order reversed, so that the two differences cancel. That
took the systematic offset (``trip_mv`` of ``comparator_decide``, extracted
at tt) from -3.97 mV to -0.53 mV and left 41.8 fF on OP against 42.0 fF on
ON and 31.0 fF on X against 31.7 fF on Y (``benches/wiring_cap.tcl`` on the
extracted netlist). The wiring on each latch node is still about twice its
device capacitance (19.4 fF on OP from ``comparator_regen``), and it makes
the extracted decision three times the schematic's.

Testbenches
-----------

``benches/comparator_decide.sp`` strobes at 2.048 MHz (high for 200 ns) with
the inputs driven through 5 kOhm and 2 pF, and steps the differential input
by period: +1 mV, -1 mV, +0.3 V, +1 mV, -1 mV, +1 mV, -0.3 V, -1 mV, at input
common modes of 0.55 V, 0.6 V and 0.65 V. The steps are taken about the
comparator's own trip point, which ten single decisions find first, so that
1 mV is 1 mV of overdrive. ``decision_ns`` is the slowest STROBE-to-DOUT
crossing of the four timed 1 mV flips, and a wrong bit anywhere (the 0.3 V
steps and the +1, -1, +1 mV sequence after +0.3 V included) sets it to
1000 ns. It also prints ``kickback_mv`` (the largest difference between an
input pin and its source), ``comparator_ua`` (VDD current over seven
periods, the largest of the three common modes) and ``trip_mv``.
``benches/comparator_offset.sp`` finds the offset at 0.6 V by eight single
decisions that halve a +-32 mV window, each read 148 ns after STROBE rises.
``benches/comparator_regen.sp`` is the cross-check below (no row).

Results
-------

Schematic figures are from ``signoff sim signoff/sdm2.toml comparator_decide
--schematic`` and ``comparator_offset --schematic --samples 40``; extracted
figures are from ``signoff run signoff/sdm2.toml`` on the drawn layout of
commit 8fac720 (8 cores, 10 min), whose schematic the ``signoff sim`` runs
also used. Each cell gives schematic /
extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 14 20 19 19

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - decision, ns
     - at most 100
     - 9.5 / 28.3
     - 20.3 / 63.8
     - 7.1 / 20.1
   * - comparator_current, uA
     - at most 2
     - 0.39 / 1.12
     - 0.33 / 1.01
     - 0.79 / 1.62
   * - wrong decisions
     - none
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - kickback_mv
     - printed
     - 9.7 / 11.4
     - 8.1 / 9.7
     - 11.1 / 12.9
   * - trip_mv
     - printed
     - -0.03 / -0.53
     - -0.03 / -0.47
     - -0.03 / -0.66
   * - offset, mV, 40 samples at tt (stretch)
     - within +-10
     - -6.13 to 7.88, sigma 2.77 / -7.13 to 7.13, sigma 3.02
     -
     -

The worst corner is slow_cold for the decision (63.8 ns extracted) and
fast_hot for the current (1.62 uA extracted). The extracted current is about
twice the schematic's because about 1.1 pF of wiring in the cell
(``pex``'s ``comparator.wiring_fF`` figure is the sum of the netlist's
wiring capacitors) is charged every period.

Cross-checks at tt
~~~~~~~~~~~~~~~~~~

**Offset against Pelgrom.** The kit's mismatch for nfet_01v8_lvt is a
threshold sigma of 5.456 mV um over the square root of W L
(``sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt`` in the combined models). A side
of the pair is 16/0.5, so each side has 5.456 / sqrt(8) = 1.93 mV and the
differential pair sqrt(2) x 1.93 = 2.73 mV. The 40 schematic samples give
2.77 mV (1.5 % above) and the 40 extracted samples 3.02 mV (11 % above),
both within the 30 % asked for. The latch devices' own mismatch, divided by
the input phase's gain, makes up the rest.

**Decision time against regeneration.** ``signoff sim signoff/sdm2.toml
comparator_regen --schematic --corner tt`` takes one +1 mV decision from
ideal sources and reads the latch when the common mode of OP and ON has
fallen by the pfets' threshold, so that all four cross-coupled devices
conduct:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - tt, schematic
   * - gm of the latch nfets and pfets, one side
     - 83.3 uS and 4.9 uS
   * - capacitance on OP, devices only
     - 19.4 fF
   * - tau = C / gm
     - 0.219 ns
   * - A0 by gm1 Vthn / Id1 (54.6 uS, 0.642 V, 2.60 uA)
     - 13.5
   * - estimate tau ln((VDD/2) / (A0 x 1 mV))
     - 0.83 ns
   * - measured: STROBE to the start of regeneration
     - 2.73 ns
   * - measured: start to a split of VDD/2 on OP and ON
     - 1.26 ns
   * - measured: STROBE to DOUT (ideal sources)
     - 6.02 ns

The cross-check is missed. The estimate (``regen_formula_ns``) is 0.14 of
the decision time (``decision_ratio``), far outside the factor of 1.5,
because the decision is mostly the input phase (2.7 ns) and the two
inverters and the NAND gate after the latch (2.0 ns), which the formula does
not hold. Against the regeneration interval alone it is 0.66
(``regen_ratio``), and 0.42 with the split measured at the start (53.7 mV,
an A0 of 53.7) in place of the formula's A0 (``regen_split_ns``, 0.53 ns).
The formula also takes the latch nfets' sources as grounded, but X and Y
carry only 14.7 fF, so the nfets are degenerated at the growth rate. Taking
X as the impedance tau / C_X (``tau_ns`` of the bench, fixed-point steps)
overshoots to 1.30 ns and an estimate of 3.1 ns (``regen_degenerated_ns``),
2.5 times the measured regeneration. The two bound the measured 1.26 ns.

Kickback
~~~~~~~~

The 16/0.5 pair puts about 10 mV to 13 mV of kickback on the 5 kOhm and 2 pF
source when STROBE switches. It lands on integrator 2's outputs in phase 1,
when the OTA holds them, and is printed rather than limited.

History
-------

The first drawn design (pair 4/0.5 per side, every other device of 0.5/1
units) decided in 14.3 / 41.4 / 9.6 ns on the schematic but not within the
200 ns strobe at slow_cold after extraction, with about 50 fF of wiring on OP
and ON. Three attempts on that layout moved the wiring and the offset but
not the decision (latch and logic in one bank, OP and ON 118 fF and 145 fF;
latch core in banks of its own, 54 fF and 62 fF; tail with the logic, 50 fF
and 56 fF). The present sizing came from design runs with the latch nodes
loaded by 50 fF and 25 fF of fixed wiring, where the wide pair took the
slow_cold decision from 124 ns to 44 ns.

The latch core's 1/0.5 units needed a change in ``prims::bank``. With a net
that is both a drain and a gate in one row (the latch's OP and ON), a
drain's strap ran down past the gate pads to that net's gate bus, and a gate
pad ran up past the drain straps to its drain bus, closer than met2.2 allows
at that pitch (208 Magic errors in the core's pfet bank). The bank now runs
straps only to the buses above the row and gate pads only to those below,
and its spines join a net's buses at the row ends. ``tests/bank.test`` case
``bank-short-diodes`` passes with it.
