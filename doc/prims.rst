The prims library
=================

``prims`` is a Tcl package that draws layout primitives into Magic with the
sky130A technology. Each procedure draws one cell from named parameters, labels
its pins on metal and refuses a bad parameter with a message that names the
parameter and the rule. Transistors come from the kit's own generators and stay
unflattened subcells. They are always drawn with ``guard 0``, so the only tap
ring around a group of devices is the one the primitive draws itself, and the
ring and shield check (``make check-rings``) can tell when it is missing.

Using it
--------

Start Magic with the kit's startup file, put the package folder on Tcl's path
by its full name (a relative ``prims`` works only from the project's root) and
call a procedure with the new cell's name first::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

    lappend auto_path /path/to/brovek/prims
    package require prims
    prims::pair pair_in -type p -w 4 -l 0.5 -units 4 -order abba -dummies 1
    prims::enclosure island -region {0 0 20 12} -nets {shield VDD ring VSS}
    gds write pair_in.gds

Every procedure returns the cell's name and leaves that cell as Magic's edit
cell. The cell holds the drawing and, as subcells, the devices from the kit's
generator, and it records its ring nets as the cell property ``prims_rings``
(``cellname property pair_in prims_rings`` gives ``VDD``). Nothing else is left
in Magic's cell list, nothing is written in the working folder, and no box
messages are printed.

A name that is already in Magic's cell list with paint, labels or instances in
it is refused (``cell: pair_in already holds layout``). ``-replace 1`` empties
the cell first and draws it as a fresh call would, in place, so instances of it
in other cells stay. An existing empty cell is drawn into. A call that fails,
for a bad parameter or because the generator's output cannot be used, leaves
Magic's cell list, the edit cell and the working folder as they were before it,
and with ``-replace 1`` the old cell is kept. The drawing goes into a scratch
cell first, which is renamed, or, for a cell that exists, drawn again into it
once the scratch drawing has succeeded. Cells saved on disk but not loaded are
not looked at.

Sizes are in um. W and L, and every size that the kit's device generator draws,
must lie on its 10 nm grid, because the generator rounds a size up to it
(W 0.425 would be drawn as 0.43 and fail LVS). Every other size (a MIM unit, an
enclosure region or margin) keeps the 5 nm manufacturing grid. The lower limits
are the kit's (W 0.42 um, L 0.15 um for nfet_01v8_lvt and 0.35 um for
pfet_01v8_lvt). The only upper limit is the MIM unit's 30 um, the largest that
the MIM model is given for. Sizes far above the signed-off cells' are drawn
but have not been through DRC or LVS here.

The signed-off cells are built the same way. Each has its sizes in
``cells/CELL.tcl``, which ``layout/prim_cell.tcl`` reads, and a schematic in
``cells/CELL.spice`` written for LVS. ``make layouts`` writes the GDS files to
``build/gds``.

prims::pair
-----------

A common-centroid pair of nfet_01v8_lvt or pfet_01v8_lvt. The units of the two
devices (A and B) are placed in one row in ABBA order, or in two rows in
cross-quad order, where the second row is the complement of the first. Dummies
at both ends of every row have drain, gate and source shorted to the ring on
met1.

The routing is the same for every unit, so the two halves see the same wiring.
Each source and drain column gets a met2 strap. A drains go up to a met3 bus
above the row and B drains down to one below it. The gates leave on met1 from
the top pad (A) or the bottom pad (B) and reach their met3 buses through a
stacked via. Both rows of source buses are joined by met2 spines at both ends
of the pair, and so are all the buses in cross-quad.
The mirror and the switch place and wire their rows with the same code
(``prims::row``), and ``strmxor`` found the pair cells unchanged when the
pair moved onto it.

The tap ring encloses every unit, dummies included, together with the buses.
For an nfet pair it is a p-tap ring in p-well, and the shield is a deep n-well
closed by its n-well ring. For a pfet pair the ring is an n-tap ring, and the
deep n-well sits under the n-well, so the ring and the shield are one net.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Option
     - Default
     - Meaning
   * - ``-type``
     - ``n``
     - ``n`` for nfet_01v8_lvt, ``p`` for pfet_01v8_lvt
   * - ``-w``
     - 2
     - finger width in um, at least 0.42, on the 10 nm grid
   * - ``-l``
     - 0.5
     - length in um, at least 0.15 for the nfet and 0.35 for the pfet, on the
       10 nm grid
   * - ``-units``
     - 4
     - units per device, even and non-zero
   * - ``-fingers``
     - 1
     - fingers per unit. The kit's generator staggers the gate contacts of
       several fingers at short L, which is refused
   * - ``-order``
     - ``abba``
     - ``abba`` (one row) or ``crossquad`` (two rows)
   * - ``-dummies``
     - 1
     - dummy units at each end of each row
   * - ``-gategap``
     - 0.4
     - space in um between each drain bus and the gate bus beyond it, at least
       0.4. Most of the gate-to-drain wiring capacitance lies across it
   * - ``-ring``
     - 1
     - draw the tap ring
   * - ``-shield``
     - 1
     - draw the deep n-well
   * - ``-nets``
     - see below
     - dict of net names for the keys ``da db ga gb s ring shield``
   * - ``-kit``
     - the loaded one
     - must be sky130A
   * - ``-replace``
     - 0
     - 1 empties a cell of that name that already holds layout and draws it
       again

The default nets are DA, DB, GA and GB, S for the common source, VSS (nfet) or
VDD (pfet) for the ring, and VDD for the shield. Each is labelled once as a
port: the drains, gates and source on their met3 buses, the ring and the
n-well ring of the shield on their met1.

Body on the source
~~~~~~~~~~~~~~~~~~

The OTA's input pair has its body on its own common source. It is drawn with
``-nets {ring S}``, for example::

    prims::pair pair_in -type p -w 4 -l 1 -units 8 -fingers 8 -order crossquad \
        -dummies 1 -nets {ring S}

When the ring net is the source net, every S bus runs on past the spines over
the left and right sides of the ring, and a via stack (via2, met2, via1) drops
it to the ring's met1 there. The extension lies between the ends of the buses
and the ring, where no spine runs. The ring and the S buses are then one net
inside the cell, and S is labelled on both, which extraction merges into one
port. With any other ring net nothing is joined.

In sky130 an n-well inside a deep n-well is the deep n-well itself, so a pfet
pair with its body on S cannot sit in a deep n-well shared at VDD. The pfet
pair carries a deep n-well of its own under its n-well, and the shield of a
pfet pair always takes the ring's net, so with ``-nets {ring S}`` the n-tap
ring, the n-well and the deep n-well are all S. That deep n-well is the pair's
shield. When the pair is placed, its deep n-well must be at least 6.3 um from
every other deep n-well (dnwell.3 in Magic, dnwell.2 in the KLayout deck). Its
junction to the substrate loads S, which is the tail node of the OTA.

Narrow units
~~~~~~~~~~~~

A dummy is normally tied by two pieces of met1, each covering 0.3 um of the
ends of its source and drain columns and reaching out over its gate pads. The
slot left between the two pieces is W - 0.6 um tall, which for W between
0.6 um and 0.74 um is under the 0.14 um met1 spacing (met1.2). The columns also
close the slot into a hole, and at L 0.15 um (0.21 um between the columns) that
hole is under the 0.14 um2 of met1.7 up to about W 1.3 um. Neither deck
reports such a hole (a W 1/0.18 pair drawn before the mend, with a 0.096 um2
hole at each end, passed both). For all these sizes the dummy is now tied with
one solid piece of met1 from its bottom gate pad to its top one. Wider units
keep the two pieces, and ``strmxor`` finds no difference between the older
signed-off cells drawn before and after the mend. ``pair_n_small`` holds the
narrow case in the sign-off.

prims::mirror
-------------

A wide-swing cascode current mirror of nfet_01v8_lvt or pfet_01v8_lvt. The
mirror units (input A, output B) sit in a lower row and the cascode units in a
row above, each cascode over its own mirror unit. The two are joined by a short
met2 bar between the rows, so every unit is a small cascoded branch of its own
and the schematic has an inner node per unit (xa1, xb1 and so on). Each bar
carries that name as a label that is not a port, so the extracted netlist
keeps it and a testbench can probe it. The mirror
gates go to IN and the cascode gates to VC, which the bias block provides at
about one overdrive above a cascode's gate-source voltage. The output then
stays in saturation down to about two overdrives, which the plain cascode
(both gates from stacked diodes) cannot reach at 0.6 V and slow_cold.

The ratio is set by unit counts, ``-units {2 4}`` for 1:2. Both counts must be
even, because the row is the mirror image of its left half about the centre,
and then both devices share a centroid. With ``-order abba`` the fewer units are
spread evenly over the half row (1:2 gives BABBAB, 1:4 gives BBABBBBABB), with
``-order centre`` the input units stay together in the middle (BBAABB). Dummies
close both rows at each end and are tied to the ring like the pair's.

The S and IN (gate) buses run below the mirror row, and IN, OUT and VC above
the cascode row. Met2 spines at both ends join the two IN buses. The source
buses are joined to the ring, since S is the ring net (VSS for the nfet, VDD
for the pfet) unless ``-nets`` names them apart. The ring and the shield are
those of the pair, a p-tap ring in a deep n-well for the nfet and an n-tap
ring over a deep n-well for the pfet.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Option
     - Default
     - Meaning
   * - ``-type``
     - ``n``
     - ``n`` or ``p``
   * - ``-w``, ``-l``
     - 2, 2
     - mirror unit in um. L at least 0.15 (nfet) or 0.35 (pfet), W and L on
       the 10 nm grid
   * - ``-wc``, ``-lc``
     - 2, 1
     - cascode unit in um, same limits
   * - ``-units``
     - ``{2 4}``
     - input and output unit counts, each even and non-zero
   * - ``-fingers``
     - 1
     - fingers per unit, for both rows
   * - ``-order``
     - ``abba``
     - ``abba`` or ``centre``
   * - ``-dummies``, ``-ring``, ``-shield``, ``-kit``, ``-replace``
     - 1, 1, 1, loaded, 0
     - as for the pair
   * - ``-nets``
     - see below
     - dict of net names for the keys ``in out vc g s ring shield``

The default nets are IN, OUT and VC, the mirror gates on IN (key ``g``), and
S, the ring and the shield as for the pair. Naming ``g`` apart leaves the
mirror gates on a pin of their own, for a mirror whose input diode is
elsewhere.

prims::switch
-------------

A CMOS switch, an nfet_01v8_lvt on CLK and a pfet_01v8_lvt on CLKB between A
and B. The two devices are sized apart (``-wn``, ``-ln`` and ``-unitsn`` for the
nfet, ``-wp``, ``-lp`` and ``-unitsp`` for the pfet), and each is a number of
equal units in one row, the nfets first and the pfets beside them. B runs below
the row, A above it, and above A the CLK bus over the nfets and the CLKB bus
over the pfets. The pfets sit in an n-well island with its own n-tap ring
(VDD). A p-tap ring (VSS) closes around both, and an n-well ring with its
n-tap (VDD) around that, over the deep n-well when ``-shield 1``. Without the
shield the n-well ring stays as a guard ring, so that VSS and VDD each keep a
ring around every transistor when the cell above brings the deep n-well.

The units are drawn with one finger, because at L 0.15 um the kit's generator
staggers the gate contacts of several fingers. The defaults are the rail
switch, 4/0.15 and 8/0.35. ``-ring 0`` leaves out the p-tap ring and the
island's ring, and the n-well ring too when there is no shield.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Option
     - Default
     - Meaning
   * - ``-wn``, ``-ln``
     - 4, 0.15
     - nfet unit in um, W at least 0.42 and L at least 0.15, on the 10 nm grid
   * - ``-wp``, ``-lp``
     - 8, 0.35
     - pfet unit in um, W at least 0.42 and L at least 0.35, on the 10 nm grid
   * - ``-unitsn``, ``-unitsp``
     - 1, 1
     - number of nfet and pfet units, at least one each
   * - ``-fingers``
     - 1
     - fingers per unit. More than one at L 0.15 um is refused, because the
       generator staggers their gate contacts
   * - ``-ring``
     - 1
     - draw the p-tap ring and the island's n-tap ring
   * - ``-shield``
     - 1
     - draw the deep n-well under the n-well ring
   * - ``-nets``
     - ``a A b B clk CLK clkb CLKB vss VSS vdd VDD``
     - dict of net names for the keys ``a b clk clkb vss vdd``. vss and vdd
       must differ
   * - ``-kit``, ``-replace``
     - loaded, 0
     - as for the pair

With ``-shield 0`` VDD is in two pieces inside the cell, the island's n-tap
ring and the outer n-well ring, each with its own VDD pin. The deep n-well
joins them, so the cell that places the switch must bring a deep n-well under
both, or join the two pins in metal.

prims::enclosure
----------------

A deep n-well under a region, closed by an n-well ring with an n-tap ring in
it, and a p-tap guard ring on the substrate outside. The region is isolated
p-well, so an nfet inside needs its own p-tap (in ``enclosure_np`` it has a
ring of its own, VPW). A pfet inside sits in an n-well island, which joins the
deep n-well. The deep n-well reaches 1.1 um past the inner edge of the n-well
ring, and the n-well ring 0.45 um past the deep n-well, against the kit's
minimums of 1.03 um and 0.4 um.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Option
     - Default
     - Meaning
   * - ``-region``
     -
     - ``x1 y1 x2 y2`` in um on the 5 nm grid, at least 1 um by 1 um, the
       area to enclose
   * - ``-contents``
     -
     - a cell in Magic's cell list, placed as an instance in its own
       coordinates; its bounding box is the region. Give a region or
       contents, not both
   * - ``-margin``
     - 0.6
     - space from the region to the n-well ring's inner edge, on the 5 nm grid
       and at least 0.6. With contents that hold n-well, at least what
       nwell.2a asks (see below)
   * - ``-guard``
     - 1
     - draw the outer p-tap guard ring
   * - ``-nets``
     - ``shield VDD ring VSS``
     - names of the n-well ring and the p-tap guard ring, which must differ
   * - ``-kit``, ``-replace``
     - the loaded one, 0
     - as for the pair

A region is only a rectangle, so the procedure cannot see what will lie in it,
and the cell is placed beside the devices by the cell above. With
``-contents`` the procedure sees the n-well of the contents and refuses a
margin that would put the n-well ring closer to it than the 1.27 um of
nwell.2a, naming the margin needed. A cell whose n-well reaches its bounding
box, such as a pfet pair, needs 1.27 um. In ``tests/compose.test`` a pfet pair
of 2.28/0.65 (4 units of 3 fingers, ABBA) is refused at 1.2 um and 1.265 um,
drawn clean by Magic's DRC at 1.27 um, and the same ring drawn with
``-region`` 5 nm closer than that beside the pair has DRC errors. With
``-region`` the 0.6 um minimum stays, and a region that will hold n-well needs
the same 1.27 um from it (``enclosure_np`` uses 1.3 um).

A deep n-well in the contents merges with the enclosure's. A cell drawn inside
``prims::enclosure`` has the p-tap guard ring outside its deep n-well, so it
can never merge its well with a neighbour's.

prims::mimarray
---------------

An array of cap_mim_m3_1 units for the integrators' capacitors. Every unit is
the same square of capm (5 um by default) on met3, and a capacitor is a named
group of units. A group fills whole columns of ``-rows`` units, so each column
belongs to one group and its units share one met3 bottom plate. The columns are
placed mirror-symmetrically about the middle, so every group with an even
number of columns has its centroid exactly in the middle, in both directions.
A group with an odd number of columns puts its last column in the middle. In
``mim_int1`` that is the two DAC halves, one each side of the middle, so the
halves sit half a column from it and the whole DAC is centred. The pairs of
columns are spread over the half row by largest deficit, so the larger group
runs through the smaller ones (``mim_int1`` reads DDADDDDADDBCDDADDDDADD with A
for Cs1, B and C for the DAC halves and D for Ci1).

A ring of dummy units closes the array. The left and right columns are dummy
columns on VSS, and every active column carries one more unit at each end on
its own plate, whose top plate is shorted to that plate through a via3 in the
plate's end. Shorted units extract as capacitors with both terminals on one
net, which LVS drops, so the schematic lists only the active units.

The top plates of a column are joined on met4 and leave from its highest unit
on a met4 route over the right side of the column, past the top dummy (whose
contact keeps to the left), to their bus above the array. The route stays over
its own column: in a first version it ran in the channel beside the column and
coupled to the next column's bottom plate, so Ci1, whose neighbour is mostly
Ci1, gained 0.17 fF more per unit than Cs1 and ``mim_ratio`` read 0.358 % at
fast_hot (``signoff run signoff/prims.toml`` on that layout) against 0.083 %
now. The bottom plate runs on down as a met3 riser to its
bus below. Every group has one met4 bus for its top plates and one met3 bus for
its bottom plates, in the order the groups are given, and its pins are at the
left end of each bus (``CS1_T`` and ``CS1_B`` for group ``cs1``). A riser to a
farther bus crosses the nearer ones on the layer below (met3 under the top
buses, met2 under the bottom ones). Top plates go to the summing node in the
integrators, because they carry less capacitance to the substrate.

Two rules set the spacing. Any met3 that is not a unit's own plate must stay
1.34 um from its capm (capm.11 in Magic, 1.2 um between bottom plates in the
KLayout deck), so the columns are 1.6 um apart and no met3 runs between them.
Units of one column share their plate and sit 0.84 um apart (capm.2a). The top
plate contact keeps 1.5 um inside the unit's edge, because Magic extracts
fringe from every met4 edge onto the bottom plate's rim. A scratch Magic
extraction (ext2spice, not committed) of a two-column test array of 5 um
units found that fringe at 2.6 fF per unit (5 % of the unit) with the kit
generator's 0.2 um inset and 1.5 fF with ours.

A grounded met2 plate lies under every unit, dummies included, and reaches out
to the left and right sides of the p-tap ring, where via1 ties it to VSS. The
dummy columns reach it through via2 at their ends. With ``-shield 0`` only the
two side strips under the dummy columns are kept, so the dummies still reach
VSS. The units are painted directly, not taken from the kit's MIM generator.
Magic's background DRC is held off while the array is painted and put back
as the caller had it.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Option
     - Default
     - Meaning
   * - ``-unit``
     - 5
     - side of the square unit in um, 2 to 30
   * - ``-groups``
     -
     - name and unit count pairs, ``{cs1 8 cdac1a 2 cdac1b 2 ci1 32}``; names
       are lower case
   * - ``-rows``
     - 1
     - units per column; every count must be a multiple of it
   * - ``-columns``
     - 0
     - active columns; 0 takes as many as the groups need, a larger number
       adds dummy columns at both ends (an even number of them)
   * - ``-ring``
     - 1
     - draw the p-tap ring; without it VSS is labelled on the met2 strip
   * - ``-shield``
     - 1
     - draw the met2 plate under the array. ``-ring 0`` with ``-shield 0`` is
       refused, because nothing would tie the right dummy column
   * - ``-nets``
     - ``ring VSS``
     - net names by key: ``ring``, and ``GROUP.top`` and ``GROUP.bottom``,
       whose defaults are the upper-case group name with ``_T`` and ``_B``
   * - ``-kit``, ``-replace``
     - the loaded one, 0
     - as for the pair

prims::resistor
---------------

Strings of sky130_fd_pr__res_xhigh_po segments in series, drawn for the
averaging network of the OTA's CMFB (``ota_sense`` in ``cells/ota.spice``).
Every segment is the same straight resistor from the kit's generator, drawn
with ``guard 0`` and kept as a subcell, and the segments of all strings stand
side by side in one row, the same way up, with dummy segments at both ends.
Each string runs left to right through its own segments and is joined head to
tail on met3, at the top and the bottom in turn, so it is a serpentine. Every
pad carries a via1 and a met2 riser to a met3 track, and every string has a
track of its own above and below the row, so the links of interleaved strings
never meet. The link between segments k and k + 1 is inner node k of the
string (RP1 to RP7 in ``res_cmfb``). It is labelled as a port on its track, so
that the extracted netlist keeps the name and a testbench can set a nodeset
on it.

A string starts at the bottom of its first segment and, with an even number
of segments, ends at the bottom of its last one (at the top with an odd
number). The ends go to end buses outside the link tracks, one bus per net,
so ends on one net (VS in ``res_cmfb``) are joined on their bus, and the pin
sits in the middle of the bus. A net that ends on both sides gets met2 spines
at both ends of the row as in the pair, and an end on the ring net is joined
to the ring like the pair's S buses.

With ``-order abba`` the strings are dealt round for half the segments and
that half is mirrored, so every string has its centroid in the middle
(``res_cmfb`` reads pnpnpnpnnpnpnpnp). With ``abab`` they are dealt round
throughout, which leaves two strings' centroids one pitch apart. ``abba``
needs an even number of segments when there is more than one string.

The body of every segment is the substrate inside the p-tap ring, VSS. There
is no deep n-well, because the OTA's schematic has the bodies on VSS. The
dummies have both ends tied on met1 to the sides of the ring, so all their
terminals are on VSS and LVS drops them. The schematics leave them out, as the
MIM arrays do. In a scratch run of ``signoff run --only lvs`` on ``res_small``
against a schematic that lists them, they were dropped on that side as well
and LVS passed. With ``-ring 0`` the dummies at each end are tied to a met1
strap of their own, each with a pin of the ring net, and the segments' body
is whatever substrate the cell above provides. The cell above must join the
two pins. ``res_small`` drawn that way failed LVS in a scratch run with ``the
port VSS is open``.

The segment pitch is the width plus the generator's 0.48 um between
resistors. The kit has five xhigh_po devices, each of one width, and ``-w``
picks one. L is the length that the generator is given and that Magic
extracts. The generator accepts 0.5 um, but it draws the body 0.16 um shorter
than L, and the 0.34 um body that L = 0.5 um gives fails P+ poly.1a in Magic's
DRC, so L starts at 0.51 um. There is no upper limit. Only the 0.35 um device
has been through the sign-off. ``tests/resistor.test`` draws the 5.73 um one
clean in Magic's DRC at L = 0.51 um.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Option
     - Default
     - Meaning
   * - ``-w``
     - 0.35
     - segment width in um, one of 0.35, 0.69, 1.41, 2.85 and 5.73
   * - ``-l``
     - 10
     - segment length in um, at least 0.51, on the 10 nm grid
   * - ``-segments``
     - 8
     - segments per string, at least one
   * - ``-strings``
     - ``{p n}``
     - string names, lower case
   * - ``-order``
     - ``abba``
     - ``abba`` (common centroid) or ``abab``
   * - ``-dummies``
     - 1
     - dummy segments at each end of the row
   * - ``-ring``
     - 1
     - draw the p-tap ring
   * - ``-nets``
     - see below
     - net names by key: ``ring``, and ``NAME.start``, ``NAME.end`` and
       ``NAME.node`` for every string
   * - ``-kit``, ``-replace``
     - the loaded one, 0
     - as for the pair

The defaults follow the OTA. String ``p`` runs from OUTP (``p.start``) to VS
(``p.end``), and ``p.node`` is the prefix of its inner nodes, RP, so they are
RP1, RP2 and so on from the start. The ring is VSS. Ends may be shared between
strings, but a string's start and end must differ, and an inner node may not
take the name of any other net. The signed-off cells give every name in their
sizes files::

    prims::resistor res_cmfb -w 0.35 -l 220 -segments 8 -strings {p n} \
        -order abba -dummies 1 -nets {p.start OUTP p.end VS p.node RP \
        n.start OUTN n.end VS n.node RN}

Resistance
~~~~~~~~~~

The kit's ngspice library (``libs.tech/ngspice``, which includes the base
model from ``libs.ref``) gives a segment 2000 Ohm per square and one contact
term, rcon = -46.62 / W^2 + 331.73 / W + 20.576 Ohm, 587.8 Ohm at W 0.35 um.
A segment of 0.35 by 220 um is then 1.2577 MOhm and a string of eight
10.062 MOhm. The combined library, which ``signoff`` loads for every bench,
takes 0.0592 um off L and 0.056 um off W, below W 0.69 um another
0.0672 (0.69 - W) for current crowding, and puts a head of
188.2 / (Weff + 1.41) Ohm on each end. At W 0.35 um the effective width is
0.2712 um, so a segment is 1.6225 MOhm and a string 12.980 MOhm, 29 % more
than the ngspice library gives. The "about 10 MOhm" of the comment in
``ota_sense`` holds for the ngspice library only.

``tests/resistor.test`` drives both strings of ``res_cmfb`` with 0.1 V at tt
and holds each to its library's hand calculation within 5 %, which a missing
segment (12.5 %) would break. Magic extracts no wire resistance for these
cells (``signoff`` keeps parasitics at c), so the strings read their models
exactly. On the netlist that ``signoff extract signoff/prims.toml`` wrote
from the signed-off layout, both strings read 10.0617 MOhm on the ngspice
library and 12.9796 MOhm on the combined one, and the inner nodes divide the
string in eighths. The same file runs the measurement on ideal strings. One
4.9 % above the hand value must pass, and ones 5.1 % above and below it, at
twice it and with one segment shorted must fail, as must a netlist without
the cell and a model file without its sheet resistance.

The sign-off
~~~~~~~~~~~~

``signoff run signoff/prims.toml`` ended SIGNOFF PASS with both cells in its
list. They passed DRC in both decks, LVS and extraction.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Cell
     - Box (um)
     - area_um2
     - wiring_fF
   * - ``res_small``
     - 7.70 by 21.06
     - 169.41
     - 7.96
   * - ``res_cmfb``
     - 17.66 by 232.86
     - 4175.0
     - 30.27

The box is the drawn cell's in Magic (``prims::info``). The ring check takes
every xhigh_po segment as a target that wants a whole p-tap ring, and
``make check-rings`` passes both cells; ``res_small`` drawn with ``-ring 0``
fails it (``rings-res-2``).

.. figure:: images/res_small.png

   res_small

.. figure:: images/res_cmfb.png

   res_cmfb

prims::bank
-----------

Several devices of one unit size in one common-centroid array, for the OTA's
device groups that share a unit but not a net: the tail with the VBP diode,
the folding sinks with the recycling diodes and the CMFB's steering devices,
the cascodes whose sources are four different nets. ``prims::pair`` holds two
devices on one source, and ``prims::mirror`` joins each unit to its cascode
through a node of its own, so neither draws these groups. Every device is a
name with its drain, gate and source nets and its unit count::

    prims::bank bank_n -type n -w 2 -l 1 -rows 2 -devices {
        SP {d FP g DP s VSS count 4} SN {d FN g DN s VSS count 4}
        DP {d DPX g DP s VSS count 1} DN {d DNX g DN s VSS count 1}
        CP {d DPX g VC s VSS count 2} CN {d DNX g VC s VSS count 2}
        CD {d VC g VC s VSS count 2}}

The units fill R rows of C slots point-symmetrically: the slot at row r,
column c and the slot at row R-1-r, column C-1-c hold the same device, so
every device with an even count has its centroid at the array's centre in x
and y. One device with an odd count takes the centre slot, which needs R and
C odd. Two devices with odd counts (the recycling diodes of one unit each in
``bank_n``) take the two slots nearest the centre that are partners, so they
lie symmetric about it. More odd devices are refused. The rest of each half
is dealt by largest deficit, so every device is spread evenly, and a tie goes
to the larger device and then by name, so the order of the list does not
matter. Slots left over when the units do not fill R by C are fillers at the
row ends, drawn and tied like the dummies, and a row with no device is
refused. ``bank_n`` reads, top row first::

    SP SN CP CN DN CD SP SN
    SN SP CD DP CN CP SN SP

Each row has the buses of its source and drain nets above it and those of its
gate nets below it, on met3 as in the pair, with every source and drain
column strapped on met2 up to the buses of its net and every gate pad
brought down on met1 to its gate bus. A net with more than one bus (in
several rows, or a diode's drain and gate) gets met2 spines at both ends of
the rows. Straps and gate pads never cross the row to a bus on the far
side, because at short units (0.5/0.5 or 1/0.5) a diode's drain strap
passing the gate pads, or a gate pad passing the drain straps, breaks
met2.2 (``tests/bank.test`` case ``bank-short-diodes``). ``-tracks`` orders
the buses outward from the row, so that twins can be parted by a quiet net
(the OTA's sinks take ``DPX FP VSS FN DNX`` above the rows and ``DP VC DN``
below). Buses on the ring net run out to the ring, as the pair's S buses do.
The ring, the deep n-well and the pins are the pair's. Every unit's body is
the ring net, VSS for nfets and VDD for pfets, so the schematic must have its
bodies there.

The ring's contacts are the bank's only taps, and Magic's full rules want
every diffusion within 15 um of a tap contact (LU.3 for p-diffusion, LU.2
and LU.2.1 over deep n-well for n-diffusion). The procedure measures the
farthest diffusion of every row from the ring's contact line and refuses a
bank past 14.5 um, which keeps 0.5 um for Magic's stepwise grow.
``tests/bank.test`` draws pfet banks at 14.48 um (drawn, no LU.3 in Magic),
14.52 um (refused, and clean in Magic when drawn without the check) and
15.05 um (refused, and flagged under LU.3 when drawn without the check), and
nfet banks at 15.17 um that Magic flags under LU.2 and LU.2.1. A bank of tall
units in three rows fails this, so the OTA's pfet banks keep to two rows of
units under 10 um.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Option
     - Default
     - Meaning
   * - ``-type``, ``-w``, ``-l``, ``-fingers``
     - n, 2, 1, 1
     - the unit, as for the pair; W is per finger
   * - ``-rows``
     - 1
     - rows of units
   * - ``-devices``
     - none
     - name (letters, not D) and ``{d NET g NET s NET count N}`` per device
   * - ``-tracks``
     - none
     - nets whose buses come first, in this order outward from the row
   * - ``-dummies``
     - 1
     - dummies at each end of each row, at least one
   * - ``-ring``, ``-shield``, ``-nets``, ``-kit``, ``-replace``
     - as for the pair
     - ``-nets`` takes ``ring`` and ``shield`` only

Placement
---------

Cells are placed side by side by their wells, not by their bounding boxes.
``prims::info CELL`` reads a drawn cell in Magic and returns what the parent
needs, in um and in the cell's own coordinates:

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Key
     - Contents
   * - ``bbox``
     - ``x1 y1 x2 y2`` of every painted shape, subcells included
   * - ``dnwell``
     - a list of deep n-well boxes, touching rectangles merged
   * - ``nwell``
     - a list of n-well boxes, merged the same way
   * - ``keepout``
     - a dict with the keys ``dnwell`` and ``nwell``, each a list of boxes
       where another cell's deep n-well or n-well must not reach unless it
       merges with this cell's own
   * - ``rings``
     - the ring nets, from the ``prims_rings`` record the procedure left on
       the cell
   * - ``pins``
     - one dict per port label, with ``net``, ``layer`` (Magic's name, such
       as ``metal3``) and ``rect``

The keep-outs are grown from the cell's own wells by the kit's rules, which
Magic's tech file names. Another deep n-well must stay 6.3 um from the deep
n-well (dnwell.3, called dnwell.2 in the KLayout deck) and 4.5 um from the
n-well (nwell.7, deep n-well to an n-well outside it, which only Magic
checks). Another n-well must stay 1.27 um from the n-well (nwell.2a) and
4.5 um from the deep n-well (nwell.7). A box that lies inside another of its
kind is dropped, so for the signed-off shielded cells, whose n-well reaches
0.40 to 0.45 um past the deep n-well, the ``dnwell`` keep-out is exactly the
deep n-well grown by 6.3 um. The rules do not look at nets. Two
wells of one net either overlap or touch, and so merge, or they keep the same
distance as wells of different nets.

A cell read from GDS has no ``prims_rings`` record, and ``prims::info``
refuses it by name unless it is given ``-rings {VSS VDD}``. A cell that is
not in Magic's cell list, an unknown option and a ring list that is not a Tcl
list are refused as well. The call clears the selection, and it leaves Magic's
cell list, the loaded cell and the working folder as they were. Its scratch
copies go under ``$TMPDIR`` (``/tmp`` when unset). Note that inside the
``prims`` namespace the command hides Tcl's own ``info``, so code there must
write ``::info``.

Wells of neighbouring cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deep n-wells of different nets keep 6.3 um between them. Deep n-wells of one
net are merged, either by overlapping or touching, or by deep n-well that the
parent paints over the seam between them. A slot between them, however
narrow, fails dnwell.3. Tap rings are never shared between cells, because the
rings' contacts are not on a common pitch. With one n-tap ring side of
``mirror_p`` drawn over one of ``mirror_n`` (1.625 um of overlap between the
boxes) Magic reports the subcell overlap, and a scratch ``signoff run --only
drc`` on that pair (not committed) failed licon.2 and mcon.2 in both decks.

The n-tap rings also limit how far two cells can overlap. ``mirror_n`` and
``switch_midrail`` keep their n-tap rings 0.075 um inside their deep n-wells,
so with the deep n-wells touching the two rings are 0.15 um apart and fail
diff/tap.3 and li.3. Such cells are placed with a seam between the deep
n-wells that the parent fills, at least 0.12 um wide so that the rings keep
the 0.27 um of diff/tap.3. ``mirror_p`` keeps its ring 0.2 um inside, so it
can touch either of them.

``pair_ps`` never shares its well. Its n-well, its deep n-well and its ring
are all S. Drawn with its box abutting the box of ``mirror_p``, its n-well
merges with the VDD n-well of the mirror. In a scratch ``signoff run --only
drc,lvs`` on that placement (not committed) both decks reported only the deep
n-well spacing (three dnwell.3 in Magic, one dnwell.2 in KLayout), and only
LVS of the parent found the short (``the ports S and VDD are shorted``). It is
placed at its keep-out from every neighbour.

A cell inside ``prims::enclosure`` cannot merge its well with a neighbour's,
because the enclosure's p-tap guard ring lies outside its deep n-well.

Distances between boxes
~~~~~~~~~~~~~~~~~~~~~~~

The deep n-wells of ``pair_ps`` and ``mirror_p`` sit 0.40 um inside their
bounding boxes, and those of ``mirror_n`` and ``switch_midrail`` 0.45 um. The
distance that two cells need between their boxes therefore depends on the
pair. The table gives Magic's full DRC in ``tests/placement.test``, with the
boxes' lower edges level. These figures hold only for these insets and are
examples, not rules. A cell with another inset needs another distance.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Cells
     - Between boxes (um)
     - Magic DRC
   * - ``pair_ps``, ``mirror_n``
     - 5.45 apart
     - clean
   * - ``pair_ps``, ``mirror_n``
     - 5.40 apart
     - dnwell.3
   * - ``pair_ps``, ``mirror_p``
     - 5.45 apart
     - dnwell.3
   * - ``pair_ps``, ``mirror_p``
     - 5.50 apart
     - clean
   * - ``mirror_p``, ``mirror_n``
     - 0.85 overlap
     - clean (the deep n-wells touch)
   * - ``mirror_p``, ``mirror_n``
     - 0.80 overlap
     - dnwell.3 (a 0.05 um slot)
   * - ``mirror_p``, ``switch_midrail``
     - 0.85 overlap
     - clean
   * - ``mirror_n``, ``switch_midrail``
     - 0.85 overlap
     - diff/tap.3 and dnwell.3
   * - ``mirror_n``, ``switch_midrail``
     - 0.90 overlap
     - diff/tap.3 and li.3 (the deep n-wells touch)

The composite
~~~~~~~~~~~~~

``composite`` is the worked example and a signed-off cell. It places
``pair_ps``, ``mirror_p``, ``mirror_n`` and ``switch_midrail`` in one row.
``cells/composite.tcl`` lists the parts, each drawn from its own cell's sizes
with its nets renamed, and ``layout/composite.tcl`` draws it. Every deep
n-well's lower edge is on y 0.

.. list-table::
   :header-rows: 1
   :widths: 14 16 26 44

   * - Instance
     - Origin (um)
     - Deep n-well x (um)
     - Placed by
   * - ``xpair``
     - 0, 1.3
     - -5.08 to 118.56
     - first in the row
   * - ``xmirror_p``
     - 127.14, 1.3
     - 124.86 to 155.88
     - the ``dnwell`` keep-out of ``pair_ps``, 6.3 um
   * - ``xmirror_n``
     - 159.66, 2.8
     - 155.88 to 187.02
     - touching the deep n-well of ``mirror_p``
   * - ``xswitch``
     - 190.52, 4.5
     - 187.22 to 230.40
     - a 0.2 um seam that the parent fills with deep n-well

The x of a part on another well is the least at which neither part's wells
enter the other's keep-out of the same kind, counting only boxes that share
some height. For ``pair_ps`` and ``mirror_p`` the deep n-well keep-out sets
it, and the boxes end up 5.50 um apart. The origins above are the ones that
``make layouts`` prints into ``build/logs/layout_composite.log``.

The parent labels every pin of every part again in its top cell, on the same
layer and rectangle, because LVS reads the ports of the top cell only. The
mirrors' pins are renamed PIN, POUT and PVC for ``mirror_p`` and NIN, NOUT and
NVC for ``mirror_n``. The pair keeps DA, DB, GA, GB and S, the switch A, B,
CLK and CLKB. The parent also joins the shared rails. A met1 bridge over each
seam joins the n-tap rings (VDD), and a met3 strap runs from the VSS bus of
``mirror_n`` to a via stack on the p-tap ring of the switch, since the two
p-tap rings sit in separate isolated p-wells. Without the strap, LVS in a
scratch run reported ``the port VSS is open``. Without the bridges LVS still
passes, because extraction joins VDD through the merged wells, so LVS cannot
tell whether the parent tied VDD in metal.

``tests/placement.test`` draws the composite at the keep-out (Magic's full
DRC finds no error), 0.05 um inside it (two dnwell.3 errors, with the deep
n-wells 6.25 um apart), with the switch's seam closed (diff/tap.3 and li.3),
at 0.12 um (clean) and 0.115 um (diff/tap.3), and with the parent's deep
n-well over the seam erased (one dnwell.3). In ``signoff run
signoff/prims.toml``, which ended SIGNOFF PASS with the composite in its list,
it passed DRC in both decks, LVS and extraction, with an area of 5920.1 um2
and 1290.2 fF of extracted wiring. ``prims::info composite`` gives the rings S,
VDD and VSS, which the layout script records, and two deep n-well boxes, the
pair's and the merged one of the three VDD cells.

The ring check judges the composite with the rings that its instances draw
and the labels of its top cell, and passes it (``make check-rings``).

.. figure:: images/composite.png

   composite

Signed-off cells
----------------

``signoff run signoff/prims.toml`` checks these cells: DRC on the kit's KLayout
deck and Magic's full rules, LVS against the schematic with device sizes,
extraction, and the ring and shield check through the fault
``removed_guard_ring``.

Extraction is flat, as signoff does it. A hierarchical extraction of a shielded
cell is wrong, because the units carry no tap of their own. In one of
``pair_n`` (Magic's ``extract all`` and ``ext2spice hierarchy on``) the unit
subcircuit has its nfet's body on VSUBS, which is none of its ports, so nothing
ties the bodies to the p-tap ring. A cell that places primitives must be
extracted flat too.

.. list-table::
   :header-rows: 1
   :widths: 15 60 25

   * - Cell
     - Contents
     - Ports
   * - ``pair_n``
     - nfet_01v8_lvt, 4 units of 2/0.5 per device, ABBA, one dummy at each end
     - DA DB GA GB S VSS VDD
   * - ``pair_n8``
     - nfet_01v8_lvt, 8 units of 3/0.15 per device, cross-quad, two dummies at
       each end of each row
     - DA DB GA GB S VSS VDD
   * - ``pair_p``
     - pfet_01v8_lvt, 4 units of 4/0.5 per device, ABBA, one dummy at each end
     - DA DB GA GB S VDD
   * - ``pair_p8``
     - pfet_01v8_lvt, 8 units of two 2/0.35 fingers per device, cross-quad,
       two dummies at each end of each row
     - DA DB GA GB S VDD
   * - ``pair_n_small``
     - nfet_01v8_lvt, 2 units of 0.65/0.18 per device, ABBA, one dummy at each
       end
     - DA DB GA GB S VSS VDD
   * - ``pair_ps``
     - pfet_01v8_lvt with its body on S in its own deep n-well, 8 units of
       eight 4/1 fingers per device (256 um per side), cross-quad, one dummy at
       each end of each row
     - DA DB GA GB S
   * - ``mirror_n``
     - nfet_01v8_lvt cascode mirror, 1:2, mirror units 2/2 under cascodes of
       2/1, BABBAB, one dummy at each end of each row
     - IN OUT VC VSS VDD
   * - ``mirror_p``
     - pfet_01v8_lvt cascode mirror, 1:2, mirror units 4/2 under cascodes of
       4/1, BABBAB, one dummy at each end of each row
     - IN OUT VC VDD
   * - ``switch_rail``
     - rail-class switch, one nfet 4/0.15 and one pfet 8/0.35
     - A B CLK CLKB VDD VSS
   * - ``switch_midrail``
     - mid-rail switch, 10 nfet units of 8/0.15 and 12 pfet units of 8/0.35
     - A B CLK CLKB VDD VSS
   * - ``mim_int1``
     - one side of integrator 1: Cs1 8, Cdac1 2 + 2 and Ci1 32 units of
       5 um, in 22 columns of two
     - CS1_T CS1_B CDAC1A_T CDAC1A_B CDAC1B_T CDAC1B_B CI1_T CI1_B VSS
   * - ``mim_int2``
     - one side of integrator 2: Cs2 8, Cdac2 1 + 1 and Ci2 16 units of
       5 um, in one row of 26
     - CS2_T CS2_B CDAC2A_T CDAC2A_B CDAC2B_T CDAC2B_B CI2_T CI2_B VSS
   * - ``enclosure_np``
     - one nfet_01v8_lvt 2/0.5 in a p-tap ring (VPW) and one pfet_01v8_lvt
       2/0.5 in an n-well, drawn unlabelled in ``enclosure_np_core`` and
       placed with ``prims::enclosure -contents``; the top cell labels every
       pin
     - ND NG NS VPW PD PG PS VDD VSS
   * - ``composite``
     - ``pair_ps``, ``mirror_p``, ``mirror_n`` and ``switch_midrail`` in one
       row, placed by ``prims::info`` (see Placement)
     - DA DB GA GB S PIN POUT PVC NIN NOUT NVC A B CLK CLKB VDD VSS
   * - ``res_cmfb``
     - the OTA's CMFB strings, two of eight xhigh_po segments of 0.35/220 from
       OUTP and OUTN to VS, ABBA, one dummy at each end
     - OUTP OUTN VS RP1 to RP7 RN1 to RN7 VSS
   * - ``res_small``
     - two strings of two xhigh_po segments of 0.35/10, ABBA, one dummy at
       each end
     - OUTP OUTN VS RP1 RN1 VSS
   * - ``bank_n``
     - nfet_01v8_lvt bank of 2/1 units in two rows: the OTA's sinks, recycling
       diodes and CMFB steering devices (7 devices, 16 units, two of them odd)
     - FP FN DPX DNX DP DN VC VSS VDD
   * - ``bank_p``
     - pfet_01v8_lvt bank of 4/1 units in three rows: two devices of 6 units
       and one of 1 in the centre slot, with two fillers
     - DA DB DC G VDD

The OTA can take ``pair_ps`` as its input pair. Its GDS bounding box in
KLayout is 124.44 um by 25 um, and ``signoff run signoff/prims.toml --only
drc,lvs,pex`` reported its area_um2 as 3111 and its wiring_fF as 718.6. The
``pair_match`` testbench does not measure ``pair_n_small`` or ``pair_ps``.

Pair matching
-------------

The two halves of a pair must load the circuit equally, so the ``pair_match``
testbench measures the capacitance of DA, DB, GA and GB on the extracted netlist.
Each pair is biased as an input pair in saturation (nfet: source at 0 V, gates
at 0.7 V, drains at 0.6 V; pfet: source at vdd, gates at vdd - 0.7 V, drains at
vdd - 0.6 V). One terminal at a time carries 1 V AC at 1 MHz while every other
node sits on its DC source, and C = Im(I) / (2 pi f). A pair's mismatch is the
larger of its drain and gate mismatch, each ``100 abs(Ca - Cb) / ((Ca + Cb) / 2)``.
The rows ``pair_n_symmetry`` and ``pair_p_symmetry`` hold it under 2 % at every
corner. The second sizes are printed as ``n8_cap_mismatch_pct`` and
``p8_cap_mismatch_pct`` and gate nothing.

=====================  ======  =========  ========  ===========
Figure (%)             tt      slow_cold  fast_hot  larger term
=====================  ======  =========  ========  ===========
n_cap_mismatch_pct     0.6068  0.6121     0.6024    gate
p_cap_mismatch_pct     0.3252  0.5240     0.2960    gate
n8_cap_mismatch_pct    0.8954  0.8715     0.9292    drain
p8_cap_mismatch_pct    0.8546  0.8493     0.8593    drain
=====================  ======  =========  ========  ===========

The first two lines are the worst values that ``signoff run
signoff/prims.toml`` reported in its spec table (0.6121 % and 0.524 %, both at
slow_cold). The capacitances below, and the lines for the second sizes, were
printed by ``benches/pair_match_post.tcl`` after ``ngspice -b`` runs of
``benches/pair_match.sp`` at each corner on the extracted netlists, and agree
with ``signoff sim`` to the digits it prints.

========  ========  =======  =========  ========
Cell      Terminal  tt (fF)  slow_cold  fast_hot
========  ========  =======  =========  ========
pair_n    DA        13.524   13.853     13.114
pair_n    DB        13.576   13.905     13.166
pair_n    GA        30.944   30.693     31.187
pair_n    GB        30.757   30.506     31.000
pair_p    DA        18.149   18.341     17.893
pair_p    DB        18.184   18.377     17.929
pair_p    GA        51.194   31.799     56.241
pair_p    GB        51.028   31.632     56.074
pair_n8   DA        42.672   43.840     41.128
pair_n8   DB        42.292   43.460     40.747
pair_n8   GA        46.368   45.102     47.313
pair_n8   GB        46.314   45.048     47.259
pair_p8   DA        38.980   39.223     38.767
pair_p8   DB        38.649   38.891     38.436
pair_p8   GA        95.933   76.234     99.860
pair_p8   GB        95.863   76.164     99.790
========  ========  =======  =========  ========

The devices of both halves are the same in the extracted netlists, so the
differences come from wiring. pair_n's GA carries 6.67 fF of extracted wiring
against 6.48 fF on GB. The pfet gate capacitance drops at slow_cold because
0.7 V of gate drive is only just above the pfet_01v8_lvt threshold there
(0.64 V), so the channel is barely inverted.

As a second source, ``benches/pair_match_handcalc.tcl`` estimates pair_n's DA
at tt from the extracted ad and pd, the junction and overlap parameters of the
kit's nfet_01v8_lvt model and the extracted wiring: 13.49 fF against 13.52 fF
simulated (area junction 2.19 fF, sidewall 0.34 fF, gate-edge sidewall 0.89 fF,
overlap 2.03 fF, wiring 8.03 fF). ``tests/pair_match.test`` runs the tt deck and
holds the two within 20 %.

.. figure:: images/pair_n.png

   pair_n

.. figure:: images/pair_n8.png

   pair_n8

.. figure:: images/pair_p.png

   pair_p

.. figure:: images/pair_p8.png

   pair_p8

.. figure:: images/pair_n_small.png

   pair_n_small

.. figure:: images/pair_ps.png

   pair_ps

.. figure:: images/mirror_n.png

   mirror_n

.. figure:: images/mirror_p.png

   mirror_p

.. figure:: images/switch_rail.png

   switch_rail

.. figure:: images/switch_midrail.png

   switch_midrail

.. figure:: images/mim_int1.png

   mim_int1

.. figure:: images/mim_int2.png

   mim_int2

.. figure:: images/enclosure_np.png

   enclosure_np

The pictures are made by ``make images`` (``klayout -zz`` with ``doc/render.py``)
from the GDS that ``make layouts`` builds.

Mirror and switch benches
-------------------------

Every figure in this section is from ``signoff run signoff/prims.toml``, on
the extracted cells at tt, slow_cold and fast_hot, with the 40 mismatch
samples of the stretch rows at tt, unless it names another run.

Switches
~~~~~~~~

``benches/switch_ron.sp`` holds each switch on (CLK at vdd, CLKB at 0 V) with
both terminals on the swept node voltage. A sits 1 mV above the node and a zero
source on B reads the current, so Ron = 1 mV / I. The node is swept in 1 mV
steps over 0.38 V to 0.82 V for ``switch_midrail`` and over 0.2 V to 0.4 V for
``switch_rail``, and the largest Ron and the node voltage where it sits are
printed. The high side of ``switch_rail`` (the pfet DAC switch to VREFP) is swept
from vdd - 0.4 V to vdd - 0.2 V and gates nothing.

A transient then puts each switch at its worst node voltage with 0.4 pF (Cs1 or
Cs2) on B and a 10 mV step with 10 ps edges on A, and reads the time to 63 % of
the step. That time constant holds the switch's own capacitance on B as well.
A second pair of switches is opened at 10 ns with 0.5 ns edges on both clocks
at once, A on an ideal source and B on 0.4 pF. The mid-rail switch holds 0.6 V
and the rail switch VCMI (0.3 V), and the charge injected is 0.4 pF times the
change on B 45 ns later (negative means charge taken from B). The clock charge
is what the drivers take from VDD in one period, that is the charge into CLKB
on its rising edge at 10 ns and into CLK on its rising edge at 60 ns, each
integrated over 30 ns. Times fs = 2.048 MHz it is the current that counts in
the clock-driver budget.

=======================  ========  =========  ========
Figure                   tt        slow_cold  fast_hot
=======================  ========  =========  ========
midrail_ron_kohm         0.411     23.30      0.145
midrail_ron_at_v (V)     0.599     0.556      0.727
rail_ron_kohm            1.245     8.867      0.636
rail_ron_at_v (V)        0.4       0.4        0.4
rail_high_ron_kohm       2.144     9.204      1.438
rail_high_ron_at_v (V)   0.8       0.74       0.86
midrail_tau_ns           0.249     11.98      0.098
rail_tau_ns              0.537     4.230      0.270
rail_high_tau_ns         0.881     3.440      0.599
midrail_injection_fc     -13.28    -14.18     -5.70
rail_injection_fc        -1.49     -1.18      -1.59
midrail_clock_ua         0.402     0.359      0.497
rail_clock_ua            0.0300    0.0287     0.0323
=======================  ========  =========  ========

``switch_rail`` meets its row with room at every corner. Its worst point is
always the top of the range (0.4 V), where the nfet has the least drive, and on
the high side it is vdd - 0.4 V. Both stay under 10 kOhm at slow_cold.

Choosing the mid-rail switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold both devices of a transmission gate sit near threshold in the
middle of the range, so Ron peaks there (0.556 V above). The first size we
tried, 12 nfet units of 4/0.15 and 12 pfet units of 8/0.35, missed the row with
33.67 kOhm. ``benches/switch_sizing.sp`` holds it and two other candidates,
built of kit devices, beside the drawn cell. No row reads it, so ``signoff
run`` skips it, and the figures below are from ``signoff sim
signoff/prims.toml switch_sizing`` on the extracted cell:

==========================================  =========  =================
Candidate                                   Gate um2   Ron at slow_cold
==========================================  =========  =================
12 x 4/0.15 and 12 x 8/0.35 (``c12``)       40.8       33.67 kOhm
16 x 4/0.15 and 16 x 8/0.35 (``c16``)       54.4       25.25 kOhm
12 x 6/0.15 and 12 x 8/0.35 (``w6``)        44.4       24.74 kOhm
10 x 8/0.15 and 12 x 8/0.35 (drawn)         45.6       23.30 kOhm
==========================================  =========  =================

Wider nfet units buy more conductance for their gate area than more units of
4 um, so ``switch_midrail`` takes ten of 8/0.15. The same deck prints the
drawn cell's Ron as ``mid_ron_kohm`` (23.297 kOhm), which agrees with
``switch_ron``.

We chose this transmission gate over a bootstrapped nfet. Its row holds with
22 % of margin, and the time constant into 0.4 pF with its own capacitance,
11.98 ns, stays under T/40 (12.2 ns). Its gates take at most 0.50 uA of clock
current (fast_hot), so the six to eight mid-rail switches of the modulator
(the input switch on Cs1 and the v1 switch on Cs2 on each side, and the plate
shorts or returns at 0.6 V) take 3 uA to 4 uA of the 10 uA that the plan gives
the clock generator and the switch drivers. A bootstrapped switch would need a
boost capacitor and an n-well that follows the boosted gate, and nodes up to
about VDD above the signal (2.1 V at fast_hot) on 1.8 V devices, which we keep
as the fallback if the modulator's clock current outgrows its budget.

The mid-rail switch injects -6 fC to -14 fC into 0.4 pF (14 mV to 35 mV) when
it opens at 0.6 V. In the integrators it opens after the rail switch on the
other plate (bottom-plate sampling), so this charge goes back into the source
and not into the sample.

Mirrors
~~~~~~~

``benches/mirror_match.sp`` feeds 5 uA into IN of ``mirror_n`` from VDD and
draws 5 uA out of IN of ``mirror_p``, from ideal sources. The cascode gate
follows the input through a VCVS, at v(IN) + 0.3 V for the nfet mirror and
v(IN) - 0.3 V for the pfet mirror, so it tracks the corner and the temperature.
A source holds OUT at vdd / 2 and reads the output current. The figures are
Iout / Iin (``n_ratio``, ``p_ratio``), the row figure
``100 abs(Iout / (2 Iin) - 1)``, the output resistance from 1 V AC on the output
source at 10 Hz, and the drain-source voltage of every mirror unit (xa on the
IN side, xb on OUT) and of one cascode on each side. Offsets of 0.2 V to 0.35 V
were tried in a scratch run of the same decks. A larger offset lowers the error
a little at tt and slow_cold (the pfet mirror reads 0.147 % at 0.35 V against
0.179 % at 0.3 V at slow_cold), but it takes the margin of the input cascode,
which is thinnest in the pfet mirror at fast_hot. There the pfet error stays
between 0.38 % and 0.42 % whatever the offset, so we kept 0.3 V.

=======================  ========  =========  ========
Figure                   tt        slow_cold  fast_hot
=======================  ========  =========  ========
n_ratio                  2.0000    1.9996     2.0005
n_ratio_error_pct        0.0017    0.0187     0.0234
n_rout_mohm              41.08     39.35      40.48
p_ratio                  1.9980    1.9964     2.0078
p_ratio_error_pct        0.1002    0.1788     0.3913
p_rout_mohm              6.238     8.892      4.677
n_vin (V)                0.593     0.647      0.545
n_vds_xa1 (V)            0.278     0.273      0.282
n_vds_xb1 (V)            0.278     0.272      0.283
n_vds_cascode_in (V)     0.315     0.374      0.263
n_vds_cascode_out (V)    0.322     0.298      0.347
p_vsg_in (V)             0.684     0.854      0.527
p_vsd_xa1 (V)            0.321     0.302      0.327
p_vsd_xb1 (V)            0.319     0.297      0.335
p_vsd_cascode_in (V)     0.363     0.551      0.201
p_vsd_cascode_out (V)    0.281     0.273      0.295
=======================  ========  =========  ========

The units on each side of a mirror print the same voltage (xa2 equals xa1, and
xb2 to xb4 equal xb1). The saturation voltages that BSIM reports at the same
points (a scratch operating point of the decks that signoff wrote, with vdsat
printed) are 0.105 V to 0.147 V for the nfet mirror units, 0.085 V to 0.125 V
for the nfet cascodes, 0.168 V to 0.255 V for the pfet mirror units and
0.114 V to 0.190 V for the pfet cascodes. The thinnest margin is the pfet
input cascode at fast_hot, 0.201 V against 0.190 V.

Mismatch
~~~~~~~~

The stretch rows ``mirror_n_ratio_spread`` and ``mirror_p_ratio_spread`` take
the sigma of Iout / Iin over 40 fixed-seed mismatch samples at tt (seeds 1 to
40). Their bound, 0.0067, is 3 sigma inside 1 % of 2. Both miss it by far, and
the locked ratio rows hold the nominal mirror only.

=========  ======  ======  ======  ======  ==================
Ratio      Mean    Sigma   Least   Most    Largest error (%)
=========  ======  ======  ======  ======  ==================
n_ratio    2.0058  0.0587  1.8918  2.1397  6.98
p_ratio    2.0069  0.0442  1.9091  2.1147  5.74
=========  ======  ======  ======  ======  ==================

The sigma is signoff's, and the mean, the extremes and the largest error were
taken from its 40 run logs. For the nfet mirror the kit's mismatch term
(5.456 mV um for nfet_01v8_lvt) gives 2.7 mV per 2/2 unit and 2.4 mV between
the two input units and the four output units, and times gm/Id of 12.3 at
2.5 uA per unit that is 2.9 % of the ratio, as seen. Holding 3 sigma inside
1 % would take about 90 times the gate area, so a mirror that must match that
well is drawn with larger units.

MIM arrays
~~~~~~~~~~

``benches/mim_ratio.sp`` holds every pin of ``mim_int1`` and ``mim_int2`` on a
DC source (top plates at 0.3 V, bottom plates at vdd / 2, VSS at 0 V). One group
at a time gets 1 V AC at 1 MHz on its top plate, and the current in its own
bottom plate's source gives C = |I| / (2 pi f), so capacitance from that top
plate to the shield or to other groups does not enter. Each bottom plate is
then driven alone and the current in VSS gives its capacitance to the shield.
``benches/mim_ratio_post.tcl`` forms the ratios. The row figure is the larger
of the Cs1/Ci1 and Cdac1/Cs1 errors against 8/32 and 4/8, with Cdac1 the two
halves together, and the same figures for ``mim_int2`` are printed under
``int2_`` names and gate nothing.

=============================  ========  =========  ========
Figure                         tt        slow_cold  fast_hot
=============================  ========  =========  ========
cs1_ff                         440.50    506.92     380.01
cdac1a_ff                      110.05    126.65     94.925
cdac1b_ff                      110.05    126.65     94.924
ci1_ff                         1763.1    2028.7     1521.1
cs1_ci1_error_pct              0.0601    0.0523     0.0697
cdac1_cs1_error_pct            0.0714    0.0621     0.0828
dac_half_error_pct             0.0014    0.0012     0.0016
cs2_ff                         444.94    511.36     384.46
cdac2a_ff                      55.540    63.842     47.979
ci2_ff                         889.79    1022.6     768.82
cs2_ci2_error_pct              0.0107    0.0093     0.0124
cdac2_cs2_error_pct            0.1414    0.1230     0.1637
int2_dac_half_error_pct        0.0027    0.0024     0.0031
=============================  ========  =========  ========

The figures are from ``signoff run signoff/prims.toml`` on the extracted cells.
``mim_ratio`` is met at every corner with 0.0828 % at worst (fast_hot) against
1 %, and there the larger error is Cdac1/Cs1. The kit model gives a unit of
(5 um + 0.15 um)^2 times 2 fF/um2, 53.05 fF at tt, and the rest is extracted
wiring between the top and bottom plates of a group, 16.1 fF in Cs1 and
65.6 fF in Ci1 (2.0 fF and 2.1 fF per unit). That wiring does not follow the
corner, so the error is largest where the units are smallest. The route over
the top dummy adds the same to every column whatever its rows, so in
``mim_int2`` (one row) the one-column DAC halves carry relatively more of it
than Cs2, and Cdac2/Cs2 reads 0.164 % at fast_hot. The two DAC halves agree
within 0.004 %.

The bottom plates carry 63.0 fF (Cs1), 17.7 fF and 17.9 fF (the DAC halves)
and 250.0 fF (Ci1) to the shield at every corner, 7.8 fF to 9.0 fF per unit
including the riser and the shorted end units. Ci1's bottom plate is the OTA
output, so that is 250 fF more load per side on integrator 1's OTA, and 199 fF
from Ci2 on integrator 2's. In the extracted ``mim_int1`` netlist (``signoff
extract signoff/prims.toml mim_int1``) the largest couplings between groups are
12 fF to 16 fF between neighbouring plates of the same kind (Ci1 top to Cdac1b
top, Ci1 bottom to Cs1 bottom), the top plates carry 6.5 fF (Cs1) and 21.4 fF
(Ci1) to VSS, and a bottom plate couples to another group's top plate by at
most 2.6 fF (Ci1 bottom to Cs1 top).

The own row ``mim_ratio_mismatch`` holds the same figure in each of 40
fixed-seed mismatch samples at tt (seeds 1 to 40). The worst sample reads
0.1443 % (sample 7). The model that signoff loads (the kit's combined library)
gives a unit a sigma of 0.47 % over the square root of its area in um2, which
is 0.091 % for a 5.15 um square, so Cs1/Ci1 should spread by 0.036 % and
Cdac1/Cs1 by 0.056 % in sigma, and the two halves by 0.091 %. Over the 40
samples, taken from signoff's run logs, Cs1/Ci1 spread by 0.032 % and
Cdac1/Cs1 by 0.041 %, and the half error averaged 0.079 % (0.8 sigma for a
normal spread of 0.091 % would be 0.073 %) with 0.224 % at most. The 1 % at 3
sigma holds under that model only. The kit's older cap_mim_m3_1 model under ``libs.ref``
(read, not run here) gives the
capacitance a sigma of 2.8 % over the square root of the area in um2, area and
perimeter terms together. Its side is the drawn 5 um less 0.025 um (m3_dw at
tt), so a unit spreads by 0.563 %, six times more, and Cdac1/Cs1 (4 units
against 8) by 0.563 % times the square root of 1/4 + 1/8, 0.345 %. Its
3 sigma, 1.03 %, is just over the 1 % limit.

Cross-checks
~~~~~~~~~~~~

``tests/switch_mirror.test`` runs the benches' own circuit lines with ngspice
at tt, on the extracted netlist when ``build/extracted/CELL.spice`` exists (as
in CI, where ``make test`` extracts first) and on the schematic otherwise. The
figures below are from a run on the schematics.

Ron of ``switch_rail`` at 0.3 V is compared with two estimates from lone
nfet_01v8_lvt devices of the cell's size at the same gate, source and body
voltages. The pfet is under its threshold at 0.3 V. Near Vds = 0 the square law
gives gm = beta Vds and a channel conductance of beta (Vgs - Vth), so the first
estimate is Ron = 1 / (beta (Vgs - Vth)) with beta = gm / Vds at 1 mV. In
saturation gm = beta (Vgs - Vth) is that same conductance, so the second is
1 / gm with the drain at VDD. The bench's method gives 646.4 Ohm, and the
estimates are 532.4 Ohm (-17.6 %, beta = 7.55 mA/V^2, Vgs - Vth = 0.249 V) and
574.9 Ohm (-11.1 %), both inside the test's 25 %.

The ratio of each mirror is compared with the ratio of device width on OUT to
device width on IN, read from the netlist (8 um to 4 um for the nfet mirror,
16 um to 8 um for the pfet mirror, so 2): 2.0000 and 1.9980, inside 2 %.

The measurement code is the decks' own control blocks, and the same file runs
them on ideal stand-ins: a behavioural switch with resistance bumps of known
height and place (one just past the row's limit, and two unequal ones in both
orders), known gate capacitors for the clock current, a known coupling
capacitor for the injection, ideal mirrors with ratios 0.01 % past the limit on
both sides, and a switch that never conducts or a mirror without its inner
nets, which must void the run.

``tests/mim_ratio.test`` runs ``benches/mim_ratio.sp`` at tt the same way and
compares Cs1 with eight units of 25 um2 times 2 fF/um2 plus 20 um times
0.19 fF/um, 430.4 fF, within 5 %. On the extracted ``mim_int1`` (``make
test``) it read 440.50 fF, 2.35 % above. The kit library that the benches
load models the unit as area only, with each side grown by 0.15 um (53.05 fF
against 53.8 fF by the formula), and the extracted wiring adds 2.0 fF per unit.
The same file runs the deck on ideal capacitors with known couplings to the
shield and between groups, and holds the ratio code to unequal errors in both
orders, errors just past and just under 1 %, and logs with a group missing, a
garbled or zero value, or nothing in them, which must fail.
