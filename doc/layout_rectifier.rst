Rectifier layout
================

.. image:: layout_rectifier.png
   :alt: rectifier layout, made by make pictures from build/layout/rectifier.gds

The rectifier is drawn by layout/rectifier.tcl in Magic, with every device placed by the kit's
generators and the wiring painted as straight rectangles. ``make build/layout/rectifier.gds``
runs it. The script also writes build/layout/rectifier.routes (the RF route records) and
build/layout/rectifier.pockets (the deep n-well pockets). The layout passes DRC (KLayout deck
and Magic full rules), LVS and extraction in ``signoff run signoff/rectifier.toml --only
drc,lvs,pex`` (run on 2026-12-25).

The layout is drawn so that the RF nets carry little wiring capacitance. Each gate net and plate
net runs a few micrometres from its MIM capacitor to its device, and the long bias resistors
start at the gate and run away from the RF wiring.

Floorplan
---------

Six blocks are stacked in one column of 147.2 um by 701 um, at a pitch of 112 um. From the
bottom they are the reference with the storage and output capacitors, the two negative rail
stages (rail2, rail1), then the stages x1, x2 and x3. Every block has the same two-leg shape
about a vertical axis and a row of metal2 bus tracks along its lower edge. The tracks reach
metal3 trunks on the left edge, one for each net that leaves a block (vss, vout, vstore, vbias,
vneg, s1, s2, nr, n1, ven). The ports vout, vstore and vss are labelled on their trunks, rfp
and rfn on their metal5 spines.

.. list-table:: Rows of a stage leg, from the lower edge of the block
   :header-rows: 1

   * - Height (um)
     - Contents
   * - 0 to 13
     - bus tracks, substrate tap on vss in the centre
   * - 16 to 41
     - NMOS gate resistor, first head at 39.3
   * - 41 to 52
     - NMOS pocket (device at 46.4), gn cap beside it
   * - 48 to 58
     - coupling cap, beside both drains
   * - 56 to 63
     - PMOS (device at 59.5), gp cap beside it
   * - 64 to 88
     - PMOS gate resistor, first head at 65.0

The centre of a stage holds M5 (1/20 um) at 15.3 um, then R6 from 18.5 um and R5 from 63.7 um
up to 108.3 um.

.. list-table:: Columns of the right leg, distance from the block axis (the left leg is its mirror)
   :header-rows: 1

   * - x (um)
     - Contents
   * - 24
     - inner spine (3 um) over the bottom plate strips of the gate caps
   * - 24 to 31
     - gate caps, 5.3 um in the stages and 3 um in the rail
   * - 32.6, 33.6, 34.6
     - metal3 lanes to the tracks: pocket deep n-well, NMOS source, PMOS source
   * - 35.6
     - NMOS and PMOS, gate resistors from here outwards to 52.6
   * - 37.2
     - drain via stacks
   * - 39 to 51
     - coupling cap, 10 um in the stages and 7 um in the rail
   * - 58
     - outer spine (8 um)

The rail blocks use the same leg with 4 um devices. Their centres hold the 7 um storage MIM (n1
in rail1, vneg in rail2), the 0.5/20 um PMOS source (rail1) and the 40/0.15 um replica in one
finger and its own pocket (rail2). The reference block holds the reference devices and six MIMs
in a row: s1 and s2 (15.5 um) and four 15.75 um units on vout.

Every metal3 lane keeps at least 1.4 um from a MIM bottom plate, because of the kit's spacing
from the capacitor to unrelated metal3 (1.2 um in KLayout, 1.34 um from the cap layer in Magic).
This sets the width of the gap between the gate caps and the devices.

Gate resistors and bias lines
-----------------------------

Each 400 um gate resistor is drawn as 20 straight res_high_po segments of 20 um, and each 2000
um divider resistor (R5, R6) as 50 segments of 40 um. The segments are joined in series by li
straps across their heads, so the extracted netlist holds every segment and carries the body
capacitance of the resistor along its length. LVS merges the series segments back to 400 um and
2000 um. Both ends of a resistor lie on the same side of its row. The first segment of a gate
resistor stands 1.2 um apart from the rest, so its head couples little to the next node, and its
head lies straight under (NMOS) or over (PMOS) the gate via.

The far ends of the gate resistors meet on two metal2 lines across each stage block: nb along
the heads of the NMOS resistors and pb along the heads of the PMOS resistors. The nb line takes
the drain of M5 below it and the replica M6 in the left pocket. The pb line takes R5 and the
replica M7, which sits beside the left PMOS. In the rail the resistor ends drop to the nr and
vneg tracks instead.

Pockets
-------

Every NMOS sits in a deep n-well pocket. The pocket is a p-well box, a deep n-well 1.03 um
larger on every side and a 1.43 um n-well ring from the p-well edge outwards, with an n-tap
strip in the ring on the side nearer the axis. The device's own guard ring is the p-well tap
and is joined in li to the device's source, and in M1's pocket also to the replica M6. The
ring tap goes to vout in the stages and to vstore in the rail and the reference. The PMOS
n-well keeps 4.6 um from the deep n-well.

.. list-table:: Pockets as drawn (build/layout/rectifier.pockets)
   :header-rows: 1

   * - Devices
     - P-well, deep n-well
     - P-well area, perimeter
     - Deep n-well area, perimeter
   * - x1..x3 XM1 with XM6, and XM2
     - stage input, vout
     - 42.56 um2, 26.4 um
     - 74.00 um2, 34.64 um
   * - xrail XM11, XM12, XM21, XM22
     - n1 or vneg, vstore
     - 36.96 um2, 24.4 um
     - 66.34 um2, 32.64 um
   * - xrail XM2
     - vss, vstore
     - 136.32 um2, 91.6 um
     - 234.91 um2, 99.84 um
   * - XM2
     - ven, vstore
     - 82.80 um2, 53.2 um
     - 141.84 um2, 61.44 um
   * - XM3
     - vneg, vstore
     - 17.00 um2, 16.8 um
     - 38.55 um2, 25.04 um

The XM2 pocket of each stage is drawn as large as the XM1 pocket, although it holds no
replica, so that the two legs stay mirrored.

Leg symmetry
------------

The right leg is the left leg mirrored about the block axis, with the MIMs flipped so that
each bottom plate contact faces its spine in both legs. The stage's legs swap rfp and rfn, so
the spines are laid out to mirror too: rfp at -58 um and +24 um, rfn at -24 um and +58 um from
the axis. The outer spine feeds the leg's coupling MIM and the inner one its two gate MIMs, so
no RF net crosses another inside a block. Each net is a comb, rfp joined by a bar above the
column and rfn by a bar below it, and the two combs never cross. The parts that are not mirrored
are the replicas M6 (in the left pocket) and M7 (beside the left PMOS) and the centre column.

RF routing
----------

A gate cap's bottom plate strip lies under the inner spine. A 1.4 um metal4 strap runs from the
strip past the cap's end to four via4 cuts, whose metal5 pad joins the spine. The coupling cap's
strap runs 2.6 um outwards to its via4 cuts, and a 3.42 um metal5 bar goes on to the outer
spine. On the top plate side, a 0.6 um metal4 stub leaves each gate cap towards the device and
ends on a single-cut via stack on the gate pad. The coupling cap has one such stub to a 0.8 um
via stack (four cuts a level) beside each drain, joined to the drain by a metal1 pad. Gate and plate nets never run
on metal2 or metal3 apart from these via stacks.

The route records name each path as NET.BLOCK.LOAD, from a spine to a bottom plate (for example
rfp.x1.a) or from a top plate to a device or resistor (a.x1.XM1, gn1.x1.XR1). The trunk records
(rfp.x1, rfn.x1) follow the outer spines from tap to tap, 112 um apart. The records are the same
for x1, x2 and x3.

.. list-table:: Routes of one stage (build/layout/rectifier.routes)
   :header-rows: 1

   * - Route
     - Segments
     - Vias
   * - rfp.x1.a, rfn.x1.b
     - m4 1.4 x 2.6 um, m5 3.42 x 4.8 um
     - 4 via4, 25 via3
   * - rfn.x1.gn1, rfn.x1.gp1, rfp.x1.gn2, rfp.x1.gp2
     - m4 1.4 x 2.8 um
     - 4 via4, 14 via3
   * - a.x1.XM1, a.x1.XM3, b.x1.XM2, b.x1.XM4
     - m4 0.6 x 2.7 um, m1 0.5 x 1.38 um
     - 4 via3, 4 via2, 4 via1
   * - gn1.x1.XM1, gp1.x1.XM3 (and gn2, gp2)
     - m4 0.6 x 5.6 um
     - 1 via3, 1 via2, 1 via1
   * - gn1.x1.XR1, gn2.x1.XR2
     - m4 0.6 x 5.6 um, m1 0.3 x 3.3 um
     - 1 via3, 1 via2, 1 via1
   * - gp1.x1.XR3, gp2.x1.XR4
     - m4 0.6 x 5.6 um, m1 0.3 x 1.7 um
     - 1 via3, 1 via2, 1 via1

Cut counts are computed from the drawn contact area with the cut size, spacing and border of
Magic's GDS output, so they can differ by one row from the written cuts. Every via centre and
cut edge is drawn on the 10 nm grid, because Magic's squares-grid output drops the cut of a
minimum via whose edges fall between grid points. A plate route is 3.4 ohm with its four-cut
stacks (11.9 ohm with single cuts, as first drawn), and a gate route 11.8 ohm with its single-cut
stack, which a wider stack can't have at the gate pad without breaking metal1 spacing; both are
small against the 1 kohm and 3.3 kohm reactance of the 200 fF and 60 fF caps at 800 MHz.

Net capacitance
---------------

The sums below are over the C lines of Magic's flat extraction that touch each net. Own RF is
the coupling to the net's own drive (rfp for a, rfn for gn1 and gp1), which adds to its MIM and
does no harm. Other is everything else, vss included. The figures before come from ``signoff
extract signoff/rectifier.toml rectifier`` on the earlier layout. The figures after come from
``signoff extract signoff/rectifier.toml rectifier -D pex= --to build/extracted`` on this layout
(commit 01f7663, 2026-12-25), which ``make extracted`` runs; with the ``pex`` entry of [vars]
left set, the command returns the project's annotated netlist instead of Magic's.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Net
     - Before: total, to vss, other than own RF
     - After: total, to vss, other than own RF
   * - x1_a
     - 20.5, 6.7, 9.6
     - 15.3, 3.3, 5.5
   * - x1_gn1
     - 12.4, 6.2, 9.3
     - 6.6, 2.1, 3.1
   * - x1_gp1
     - 18.1, 9.7, 14.0
     - 6.2, 1.5, 2.8
   * - x1_nb
     - 48.6, 23.0, 48.6
     - 17.4, 11.8, 17.4
   * - x1_pb
     - 32.2, 15.1, 32.2
     - 17.6, 8.7, 17.6
   * - xrail_a1
     - 14.3, 6.3, 9.0
     - 9.9, 3.0, 4.8
   * - xrail_gn11
     - 10.3, 5.7, 9.1
     - 4.3, 1.5, 3.0

The other stages and rail legs are within 0.2 fF of these, except that their share to vss
moves to the local source nets (s1, s2, n1, vneg). The gp nets of the rail reach 2.4 fF. About
2.8 fF of each stage plate net is coupling to the two source nets (1.4 fF to each), mostly from
the devices' own drain and source strips and the wells under them, so the plate nets stay above
4 fF. The longest piece of gate wiring is the 5.6 um stub across the three metal3
lanes.

Area and sizes
--------------

The layout covers 103,187 um2 (rectifier.area_um2 of the signoff run named above), against
112,020 um2 before. The centre column sets the block pitch, since R5 and R6 stack to 90 um.

The resistor segments extract at their drawn length (20 um and 40 um), so the merged gate
resistors are 400 um and the divider resistors 2000 um, as in the schematic. The 31.5 um output
MIM exceeds the generator's 30 um limit and is drawn, and entered in the schematic, as four
15.75 um units of the same total area.
