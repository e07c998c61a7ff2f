Comparator
==========

``cells/comparator.spice`` holds the modulator's quantizer, the subcircuit
``comparator`` (ports INP INN STROBE DOUT DOUTB VDD VSS). It is drawn and
clean in DRC, LVS and extraction, but its rows are not in the sign-off yet,
because the extracted latch misses the decision time at slow_cold (see After
extraction). ``signoff/pending`` keeps ``unbuilt:sdm2:comparator`` open.

Circuit
-------

A StrongARM latch with an nfet_01v8_lvt input pair (two units of 2/0.5 per
side) samples integrator 2's outputs on the rising edge of STROBE. While
STROBE is low, four pfets precharge the latch outputs OP and ON and the pair's
drains X and Y to VDD, and the tail is off. When STROBE rises, the tail
discharges X and Y at rates set by INP and INN, the cross-coupled nfets and
pfets take over, and the output on the side of the higher input falls (OP
when INP is higher). OP and ON reach an SR latch of two NAND gates through
two inverters each, and the SR latch holds DOUT (1 when INP was higher) and
DOUTB for the rest of the period while the latch precharges.

The inverters are there because of memory. Fed straight from OP and ON, the
NAND gates loaded the two latch outputs differently depending on the bit they
held (the gate of the NAND's lower nfet forms a channel only when the stack
below it conducts), and in the first design runs every 1 mV decision
followed the previous 0.3 V one. With the inverters both latch outputs see
the same load in every state.

Every device but the input pair is built of 0.5/1 units, two to a device
(four for the tail), so that each group can share a bank's unit in the
layout. The first design had L 0.15 um and 0.35 um there and drew 1.77 uA at
fast_hot, almost all of it leakage through the off devices of the logic; at
L 0.5 um that fell to 0.44 uA, and L 1 um came with the layout, because
``prims::bank`` breaks met2.2 with 0.5/0.5 units whose drains are also
gates (``tests/bank.test``, known miss ``bank-short-diodes``).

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
decisions that halve a +-32 mV window.

Results
-------

Schematic, by ngspice on the decks with the corner headers that signoff
writes (design runs before the benches were listed in
``signoff/sdm2.toml``):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - decision_ns (limit 100)
     - 14.3
     - 41.4
     - 9.6
   * - comparator_ua (limit 2)
     - 0.27
     - 0.22
     - 0.36
   * - kickback_mv
     - 2.46
     - 2.04
     - 2.82
   * - wrong decisions
     - 0
     - 0
     - 0

After extraction
~~~~~~~~~~~~~~~~

``layout/comparator.tcl`` draws the cell with ``layout/column.tcl``, the
OTA's column: the SR latch's pfet and nfet banks, the latch core's pfet and
nfet banks (latch devices, precharge devices and the first inverters, so
that OP and ON reach no other cell), and the input pair by ``prims::pair``,
with OP, ON, X, Y, OPI and ONI on mirrored trunks over the column and a
p-tap ring and an n-well ring round the whole. The box is 76.4 by 115.3 um
(8807 um2 by signoff's area figure).

``signoff sim signoff/sdm2.toml comparator_decide comparator_offset`` on the
extracted cell gave 57.0 ns at tt and 35.0 ns at fast_hot, and no DOUT
crossing within the 200 ns strobe at slow_cold, so the decision row is
missed; 1.08 uA and 1.28 uA of current at tt and fast_hot; a trip point of
-8.5 mV to -10.3 mV; and an offset over 40 samples of -19.6 mV to +1.4 mV
(sigma 5.2 mV). ``benches/wiring_cap.tcl`` on that netlist gives 50.1 fF of
wiring on OP and 56.3 fF on ON, against about 10 fF of device capacitance
on each, and 25.5 fF and 28.0 fF on X and Y.

Attempts, each with ``signoff sim`` on the extracted cell:

1. Latch and logic devices in one pfet and one nfet bank: OP 118 fF and ON
   145 fF of wiring, and the offset search ended at an edge of its +-32 mV
   window in every sample.
2. The latch core in banks of its own, with bus orders mirrored about a
   supply bus: OP and ON 54 fF and 62 fF, offset -20.4 mV to +5.9 mV.
3. The tail moved to the logic bank and the logic's gate buses ordered in
   mirror (the drawn cell): the figures above. Twice the latch devices and
   tail on top of it (a design run, not kept) left the decision at 60.5 ns
   at tt.

A bank stacks every drain bus on one side of its row, so a twin whose bus
lies farther out has the longer straps: in the core pfet bank alone OP has
28.2 fF and ON 31.9 fF. The next step is a latch core drawn with the twins'
buses on opposite sides of the row, as the pair draws its drains, and a
shorter column.
