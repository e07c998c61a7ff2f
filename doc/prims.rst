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

Start Magic with the kit's startup file, put the package folder on the path and
call a procedure with the new cell's name::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

    lappend auto_path prims
    package require prims
    prims::pair pair_in -type p -w 4 -l 0.5 -units 4 -order abba -dummies 1
    prims::enclosure island -region {0 0 20 12} -nets {shield VDD ring VSS}
    gds write pair_in.gds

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
     - finger width in um, at least 0.42
   * - ``-l``
     - 0.5
     - length in um, at least 0.15 for the nfet and 0.35 for the pfet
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

The default nets are DA, DB, GA and GB, S for the common source, VSS (nfet) or
VDD (pfet) for the ring, and VDD for the shield. Each is labelled once as a
port: the drains, gates and source on their met3 buses, the ring and the
n-well ring of the shield on their met1.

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
     - ``x1 y1 x2 y2`` in um, the area to enclose
   * - ``-contents``
     -
     - a cell placed at the origin whose box is the region
   * - ``-margin``
     - 0.6
     - space from the region to the n-well ring's inner edge, at least 0.6.
       Use 1.3 when the region holds an n-well, for the n-well spacing rule
   * - ``-guard``
     - 1
     - draw the outer p-tap guard ring
   * - ``-nets``
     - ``shield VDD ring VSS``
     - names of the n-well ring and the p-tap guard ring
   * - ``-kit``
     - the loaded one
     - must be sky130A

Signed-off cells
----------------

``signoff run signoff/prims.toml`` checks these cells: DRC on the kit's KLayout
deck and Magic's full rules, LVS against the schematic with device sizes,
extraction, and the ring and shield check through the fault
``removed_guard_ring``.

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
   * - ``enclosure_np``
     - one nfet_01v8_lvt 2/0.5 in a p-tap ring (VPW) and one pfet_01v8_lvt
       2/0.5 in an n-well, inside ``prims::enclosure``
     - ND NG NS VPW PD PG PS VDD VSS

.. figure:: images/pair_n.png

   pair_n

.. figure:: images/pair_n8.png

   pair_n8

.. figure:: images/pair_p.png

   pair_p

.. figure:: images/pair_p8.png

   pair_p8

.. figure:: images/enclosure_np.png

   enclosure_np

The pictures are made by ``make images`` (``klayout -zz`` with ``doc/render.py``)
from the GDS that ``make layouts`` builds.
