Ring and shield check
=====================

Every primitive draws its own tap ring around the whole group of devices,
dummies included, and most draw a shield under them: deep n-well under
transistors, a grounded met2 plate under MIM capacitors. DRC and LVS
cannot tell when such a ring is missing, because a layout without it can still
be clean. ``checks/rings.tcl`` looks for it. ``make check-rings`` runs it on
every signed-off cell, and the ``removed_guard_ring`` fault in
``signoff/prims.toml`` runs it on a copy of ``pair_n`` drawn without its ring.

The check judges presence only: a ring for every ring net, of the right kind,
closed, contacted and tied to its label, and a ring in each transistor's own
well. Well spacing, well enclosure and shorts between ports stay with the
kit's DRC deck and with LVS in ``signoff``, and the check does not repeat them
(a deep n-well shrunk inside its n-well ring, a second ring label on a signal
bus, a floating shield given a label, swapped rail pins, a p-well pocket).

Running it
----------

The driver reads a GDS file for each cell and is run under Magic::

    RINGS_GDS_DIR=build/gds RINGS_CELLS="pair_n:VSS,VDD:1 pair_p:VDD:1" \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        checks/run_rings.tcl

Each entry is ``CELL:NET1,NET2:SHIELD``. The nets are the cell's ring nets and
SHIELD is 1 when the cell carries its own deep n-well, 0 when the cell above it
provides one. ``make check-rings`` takes both from the cell's sizes file
(``set ring_nets {VSS VDD}`` and ``set shield 1`` in ``cells/CELL.tcl``), through
``layout/ring_nets.tcl``. An entry without its shield flag is refused. The
driver prints ``CELL: pass`` or ``CELL: fail: REASON`` for each entry and exits
with 1 when any cell fails. A file that is missing, truncated or unreadable, a
cell that is not in its file, a shape the check cannot read and a check that
times out all count as failures.

Rules
-----

Magic reads the GDS and saves every cell of it, and the check flattens the
hierarchy itself, so it knows which instance drew each shape. A ring is one
touching piece of tap, n-tap and p-tap together, so that a stretch of the wrong
kind shows up as such and not as a gap. A ring is tied to a label when its
tap contacts, locali or metal reach the metal or locali under the label.

For every ring net the cell labels:

- there must be a ring tied to the net's label, and no ring may carry the
  labels of two ring nets;
- every ring tied to the net is judged whole: it closes around at least one
  device (transistor, MIM capacitor or poly resistor), which a flood fill from
  outside the layout
  decides, its locali and its metal1 close around every device that its tap
  does, it is p-tap wherever it lies outside n-well and n-tap wherever it lies
  inside n-well, and every point of its tap is within 1 um of a tap contact,
  measured as a distance (a corner 0.745 um off a contact in both x and y,
  1.05 um away, fails). No ring is excused because another ring of the net
  is good;
- one of those rings surrounds every device that the cell draws itself.

Every transistor must also lie inside a whole ring of its body's kind in its
own well, tied to a label of the cell. For a pfet that is an n-tap ring in the
n-well piece the pfet sits in, so the switch's pfets need the n-tap ring of
their island and the outer n-well ring does not count for them. For an nfet it
is a p-tap ring that no n-well divides from it, so the guard ring outside an
enclosure does not count for an nfet inside. A MIM capacitor and a poly
resistor (the body of an xhigh_po or high_po segment, Magic's ``xpolyres`` and
``ppolyres``) need a whole p-tap ring in the same way. The label may be a well tie that is not a ring
net (VPW in ``enclosure_np``). This rule is reported only when the ring nets
pass, to keep the reasons short.

A MIM capacitor (cap_mim_m3_1) is one touching piece of Magic's ``mimcap``
plate and the ``mimcc`` contacts on it, numbered by place apart from the
transistors (``capacitor 2 at 1.75,0.5``). It must lie wholly over metal3, its
bottom plate. A cell with no transistor, capacitor or resistor fails.

With the shield flag set, every transistor must lie wholly over deep n-well,
and every MIM capacitor wholly over metal2 connected, through tap, locali,
metal and their contacts, to the label of one of the ring nets. A met2 plate
that is floating, on another net or under only part of the capacitor fails.
A pfet pair with its body on its source (``pair_ps``) has a deep n-well of its
own tied to S under its n-well, and that well counts as its shield.

The plate and its contact are on no plane the check joins, so a capacitor
never ties its top plate (metal4, through ``mimcc``) to its bottom plate
(metal3). In the kit's Magic tech the plate is on a plane of its own,
``cap1``, above metal3.

Primitives inside a cell
------------------------

The OTA and the modulator hold primitives as instances and label every port
again in their top cells, as LVS needs. Each instance whose cell labels one
of the ring nets is also judged on its own, against its own devices and its
own labels, and its reasons start with its instance path (``XB: VSS ring open
on the left side``). In every cell, the top cell or an instance, the rings
that count are the ones the cell draws and the ones its instances draw at any
depth, so a parent that labels VSS over the ring of the pair it holds passes,
and so does an enclosure that labels VPW on the ring of the mirror inside it.
The deep n-well and the met2 plate may come from anywhere in the layout, since
a primitive drawn with ``-shield 0`` relies on the cell above. The top cell
needs every ring net labelled when it draws transistors or capacitors of its
own, and otherwise only the ring nets it labels. A cell that places
primitives and draws no device of its own asks no ring to surround them all,
because each primitive's own rings do that.

An instance drawn without its ring also loses that ring's label, so its other
ring nets may still pass. The rule of a whole ring in each transistor's own
well catches it.

Limits
------

- The reach test halves pieces of tap down to the 5 nm grid. A piece still
  undecided there is counted as beyond reach, so a tap within a few nanometres
  of 1 um can fail.
- Arrays of instances and non-Manhattan shapes on the layers the check reads
  are refused, not judged.
- A ring is one piece of tap whoever drew it, so tap that the cell above
  paints against an instance's ring becomes part of that ring.
- Only cap_mim_m3_1 (``mimcap``) is a capacitor here, and a resistor asks for
  its ring only, not a shield. A cell of cap_mim_m3_2
  (``mimcap2``) alone has no target and fails.
- The metal3 under a capacitor is asked to be there, not to be one net or to
  surround the plate by the kit's margin; that stays with DRC and LVS.
