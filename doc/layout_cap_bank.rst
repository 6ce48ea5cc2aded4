Cap bank layout
===============

.. image:: layout_cap_bank.png
   :alt: cap_bank layout, made by make pictures from build/layout/cap_bank.gds

The bank is drawn by ``layout/cap_bank.tcl`` in Magic with the kit's device
generators and built by ``make build/layout/cap_bank.gds``. The cell is
116.4 x 281.9 um (cap_bank.area_um2 = 32813). The MIM array sits at the top
with the rfp and rfn bars above it. Below it are four bit slices, 56 um apart
with bit 0 nearest the array, and the shared reference at the bottom.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - rfp, rfn
     - metal5
     - outer ends of the bars above the array
   * - b0 to b3
     - metal2
     - left end of the b track in each bit slice
   * - vstore
     - metal3
     - foot of the vstore trunk, left of the axis
   * - vss
     - metal3
     - foot of the vss trunk at the left edge

Unit array
----------

The array holds 60 slots of 5.5 x 5.5 um MIM units at a pitch of 9.7 um
across and 7.5 um up. The script reads the order below (top row first, d for
a dummy) and stops with an error if any bit is not centred on the array or
has other than 2^i units on each leg. The six left columns hang on rfp and the
six right columns on rfn, as two mirrored halves, so no wire of one leg runs
over the other. Each half is common-centroid about its own centre, and the
right half is drawn as the mirror image of the left, units included.

::

    d d d d d d d d d d d d
    d 3 2 3 2 3 3 2 3 2 3 d
    d 3 1 0 1 3 3 1 0 1 3 d
    d 3 2 3 2 3 3 2 3 2 3 d
    d d d d d d d d d d d d

The 30 dummies form a ring around the 30 active units. Each dummy has its top
plate and its bottom-plate contact joined on metal4, the ring is strapped on
metal4 along its rows and end columns, and it reaches the vss trunk at the
lower left corner. LVS drops the dummies as shorted devices.

Routing
-------

rfp and rfn reach the bottom plates. In every active column a 2.65 um metal4
strap joins the bottom-plate contacts of the three units, and a 1.6 um metal5
riser on a via4 column takes it up over the top dummy row to a 4 um metal5 bar.
The rfn wiring is the mirror image of the rfp wiring.

The top plates carry pa and pb. Each unit has a metal4 tab below its plate
with a via4 onto a metal5 track of its bit over the column. A column that
holds one bit has one 4.8 um track, and one that holds two has two 1.6 um
tracks. Only one track of each bit goes on down to the bit's 5.4 um metal4
bus at the top of its slice. The bit's other tracks end just below the array
on a 1.5 to 1.6 um metal4 join. The track that goes on is in column 3 for
bit 0, column 4 for bit 1, column 2 for bit 2 and column 5 for bit 3 (columns
counted from the outer edge of each half), so below the array the four tracks
of a half are at least 8 um apart. The join of bit 3 lies between those of
bits 1 and 2. Below the joins the trunk of bit 2 widens to 4.8 um, the whole
of its column, which keeps it 8.1 um from the track of bit 0.

Route records
-------------

The ``route`` and ``via`` procedures draw the segments and via arrays of the
recorded routes and write them to ``build/layout/cap_bank.routes`` in the form
that ``layout/annotate.py`` reads, with one block, bank, whose flat net prefix
is empty (``BLOCKS_cap_bank := --blocks bank=`` in the Makefile). Each record
gives what the whole current of the route loses, so a piece that carries a
share f of that current is recorded at f squared of its resistance (its length
times f squared, or its cut count over f squared). Pieces that split the
current evenly are summed into one record, as their total width at one length
or the cuts of all their arrays.

.. list-table::
   :header-rows: 1

   * - Route
     - Path
   * - rfp.bank, rfn.bank
     - the bar from the port label, each piece at the share of the risers beyond it, and the five risers, via4 columns and straps in parallel (every column holds three active units)
   * - rfp.bank.paI, rfn.bank.pbI
     - the bottom-plate contacts of bit I's units, 14 via3 cuts a unit, all units in parallel
   * - paI.bank.xms, pbI.bank.xms
     - the tabs and via4 arrays of all the bit's units in parallel, each column's track and join via4 at the share of its units, each join piece at the share of the columns beyond it, the trunk, bus and via3, the pb riser on metal3, the metal3 strap piece by piece at the share of the fingers beyond it, and all via2 and via1 cuts of the strap in parallel
   * - paI.bank.xrpaI, pbI.bank.xrpbI
     - the stack on the outer head of each bias resistor

Cut counts are the whole squares that Magic's output rules fit in each via
area. The shares are those at the full code, with the units of a column taken
at the top of its track. The metal2 under the metal3 straps is left out, so
the strap records are upper bounds. ``make build/pex/cap_bank.spice`` adds the
resulting resistances to the extraction. The routes read as follows in
``python3 layout/route_resistance.py build/layout/cap_bank.routes`` (ohm),
before the present records and straps and after them.

.. list-table::
   :header-rows: 1

   * - Route
     - Before
     - After
   * - rfp.bank, rfn.bank
     - 1.217
     - 0.271
   * - pa0, pb0 .bank.xms
     - 3.096, 3.188
     - 1.932, 2.568
   * - pa1, pb1 .bank.xms
     - 5.569, 5.660
     - 2.664, 2.921
   * - pa2, pb2 .bank.xms
     - 7.032, 7.123
     - 2.212, 2.336
   * - pa3, pb3 .bank.xms
     - 5.514, 5.605
     - 2.004, 2.087

The largest pieces left are the trunks of bits 3 and 2 (1.07 ohm for 177 um at
4.8 um, 0.83 ohm in all for bit 2), the single via1 column of pb0 (1.13 ohm)
and the metal4 buses of bits 0 and 2 (0.21 and 0.31 ohm).

Bit slice
---------

The switch is centred on the axis, with fingers of 12 um. A 1.6 um metal2
strap along the top of the fingers takes the even source and drain columns
to pa, and one along the bottom takes the odd columns to pb, so the straps
cross the other net's columns over 1.6 um each instead of half the finger.
Each strap is doubled on metal3 with via2 along its whole length, and drops
onto its bus through a via2 and via3 stack beside the switch. The pb stack
rises on metal3 to the height of the buses.

The two bias resistors stand either side of the switch, under the buses. Every
bias resistor is 0.35 um wide, drawn as straight segments in series, joined at
their ends on metal1, with both heads at the top. The segments are sized so
that their extracted lengths add up exactly to the schematic's length.

.. list-table::
   :header-rows: 1

   * - Bit
     - Schematic length (um)
     - Segments
     - Schematic resistance (kohm)
     - Drawn chain (kohm)
   * - 0
     - 450
     - 10 x 45
     - 448.7
     - 457.4
   * - 1
     - 212.58
     - 6 x 35.43
     - 212.5
     - 217.3
   * - 2
     - 103.48
     - 4 x 25.87
     - 103.9
     - 106.8
   * - 3
     - 50.7
     - 2 x 25.35
     - 51.4
     - 52.4

The resistances are at tt from a plain ngspice operating point on the kit's
model. The lengths keep the resistance of the earlier 0.69, 1.41 and 2.85 um
resistors within 0.02%. Scaling the length by the width alone (228.3, 111.7
and 55.3 um) gives 7 to 9% more, because the model's effective width of a
0.35 um resistor is about 0.326 um. Each segment adds the model's head and
end length once, so a chain reads about 2% above the single device.

The outer head of each resistor is stacked up to its bus, and the inner head
runs on metal2 to the bias track. The drivers (Mi, Mj, Mk, Ml) and the bias
devices (Mp, Mu, Md) stand in one row below the switch. Their gates rise to
metal2 tracks for b, bitb, g, vref and bias, and their sources and drains drop
to the slice's vstore and vss rails. The vss, vstore and vref trunks run on
metal3 through every slice.

Extracted figures
-----------------

The extracted figures are from ``signoff sim signoff/coorec.toml bank
--corner C`` on ``build/pex/cap_bank.spice``, run on 2026-12-25. The schematic
figures are from ``signoff sim signoff/cap_bank.toml bank --corner C`` and
ngspice on ``build/netlist/cap_bank.spice`` earlier that day. DRC, LVS and
extraction pass in ``signoff run signoff/cap_bank.toml --only drc,lvs,pex`` on
the same day, and the layout_via fault fails LVS (seven units on pa3).

.. list-table:: bank bench, extracted (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - c_range_ff
     - 357.1 (395.9)
     - 417.9 (458.9)
     - 301.2 (337.3)
     - at least 300
   * - lsb_ff
     - 23.81 (26.40)
     - 27.86 (30.59)
     - 20.08 (22.49)
     - 20 to 25
   * - step_error_lsb
     - 0.317 (0.166)
     - 0.297 (0.178)
     - 0.336 (0.148)
     - at most 0.5
   * - rpar_min_kohm
     - 38.0 (73.7)
     - 28.5 (54.0)
     - 47.6 (73.2)
     - at least 50

bank_loss is missed at every corner, and bank_lsb at ss_cold by the MIM
spread alone (see doc/notes_bank.rst). The lowest parallel resistance falls at
codes 14 and 15, where the route resistance carries the whole bank current. A
copy of the extracted netlist with every route resistance set to almost zero
reads 66.2, 51.0 and 75.3 kohm at tt, ss_cold and ff_hot, and scaling the
routes of the earlier records showed that the trunks must fall to about a
quarter and the plate routes to about a tenth to reach 50 kohm at tt. At
ss_cold the figure without any route is 1 kohm above the limit. The range at
ff_hot has 1.2 fF of margin, and wider or added tracks on pa and pb lower it,
so the trunks of bits 3, 1 and 0 keep their width.

The coupling between pa and pb of bits 3 to 0 is 32.4, 16.5, 8.6 and 4.6 fF
before the metal3 straps. About 29 fF of the 32.4 fF of bit 3 lies between
the source and drain columns of the kit's 16-finger switch itself (1.84 fF a
gap, from an extraction of the device alone), which no strap or spacing can
reach without shortening the metal1 on the fingers. pa1 and pa2 couple
8.5 fF, only over the array, where both tracks share a column.

Attempts
--------

Each attempt was built, passed DRC and LVS, and was run with ``signoff sim
signoff/cap_bank.toml bank --corner C`` on 2026-12-25. Figures are given as
range (fF), step error (LSB) and lowest parallel resistance (kohm).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - drawn before these changes
     - 346.2, 0.619, 28.1
     - 405.6, 0.576, 26.1
     - 291.9, 0.667, 30.9
   * - a1, 0.35 um bias resistors, 10 segments, lengths scaled by width
     - 351.6, 0.695, 67.1
     - 411.6, 0.646, 51.1
     - 296.7, 0.748, 79.1
   * - a2, as a1 with the lengths of the table above
     - 352.1, 0.692, 67.5
     - 412.1, 0.645, 51.3
     - 297.2, 0.744, 79.9
   * - a3, slices reversed, bit 0 nearest the array
     - 342.5, 0.216, 64.9
     - 402.0, 0.207, 49.7
     - 288.1, 0.234, 76.5
   * - a4, straps of 1.6 um along the ends of the fingers
     - 347.7, 0.214, 64.4
     - 407.5, 0.201, 49.3
     - 292.9, 0.236, 75.8
   * - a5, one track of each bit below the array, metal4 joins
     - 355.8, 0.305, 64.2
     - 416.0, 0.293, 49.4
     - 300.6, 0.318, 75.6
   * - a6, as a5 with the trunk of bit 3 narrowed to 1.6 um
     - 357.7, 0.391, 64.1
     - 418.0, 0.370, 49.3
     - 302.4, 0.413, 75.3
   * - a7, as a5 with the join of bit 3 between bits 1 and 2, kept
     - 355.9, 0.327, 64.2
     - 416.2, 0.313, 49.4
     - 300.7, 0.341, 75.6

The route work below was run with ``signoff sim signoff/coorec.toml bank
--corner C`` on 2026-12-25 after ``make build/pex/cap_bank.spice``, in the same
form.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - r0, a7 with the far path of each bit in series with all its units
     - 358.2, 0.285, 19.0
     - 419.0, 0.267, 14.2
     - 302.3, 0.301, 24.8
   * - r1, records by share, straps doubled on metal3
     - 357.7, 0.290, 36.3
     - 418.5, 0.273, 27.3
     - 301.7, 0.306, 45.6
   * - r2, as r1 with the trunk of bit 2 at 4.8 um below the joins, kept
     - 357.1, 0.317, 38.0
     - 417.9, 0.297, 28.5
     - 301.2, 0.336, 47.6

a1 was not kept because the lengths raised every resistance by 7 to 9%. a2
raised the loss figure at code 0 above 50 kohm, but the step error stayed near 0.7 LSB. Runs on
copies of the extracted netlist with groups of capacitors taken out showed
that the step error came from the wiring capacitance of pa and pb to vss,
which was 23 fF on pa0 and 28 fF on pa1 but 25 fF on pa3, not from the
coupling across the switches, which is nearly in proportion to the bits.
With the slices in the old order the tracks of bits 0 and 1 ran 170 and
115 um. a3 reversed the slices, which brought the capacitance of the tracks
roughly in proportion to the units. a6 was not kept because it gained 1.8 fF
of range for 0.07 LSB of step error and lowered the loss figure.

Known issues
------------

The lowest parallel resistance at ss_cold falls at code 12, with bits 0 and
1 off. Their bias resistors are long enough (450 and 213 um at 0.35 um) that
each is an RC line which loads pa and pb with a real part at 800 MHz. Lumping
those two resistors back into single devices in a copy of the extracted
netlist raised the figure by 3.8 kohm, and the 0.35 um width is already the
kit's narrowest. The extracted units also carry about 4.6 fF of capacitance
between their plates outside the MIM device, 3.1 fF of it in the kit's unit
alone, and taking it out of a copy raised the figure by 5.4 kohm. Any change
that lowers the off-state capacitance of bits 0 and 1 raises their swing and
lowers the figure, so the range and the loss at ss_cold pull against each
other with less than 1 fF of range to spare at ff_hot.
