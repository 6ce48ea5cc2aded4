Extracted netlists
==================

The rectifier and the cap bank are drawn (rectifier layout, cap bank layout), and every bench in
signoff/coorec.toml, signoff/rectifier.toml and signoff/cap_bank.toml simulates their extracted
netlists. The sample-and-hold, the comparator and the logic stay schematic. The figures of the
extracted circuit at every corner are those of the clean-clone run of commit 01f7663 in the
README.

``make extracted`` builds each netlist in two steps:

1. ``signoff extract`` runs Magic's capacitance-only extraction of build/layout/CELL.gds and
   matches it with the schematic (build/extracted/CELL.spice, flat, with the schematic's net
   names).
2. layout/annotate.py adds what that extraction leaves out and writes build/pex/CELL.spice, which
   the configurations name with their ``extracted`` key.

What annotate.py changes
------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - RF route resistance, from the route records of the layout scripts
     - capacitance-only extraction has no wire or via resistance, and on the RF nets it acts as a
       parallel loss across the legs
   * - deep n-well pocket junctions (p-well to deep n-well) as capacitors at the operating
       reverse bias, from the pocket records
     - Magic extracts no junction between a pocket's p-well and its deep n-well, and the kit's
       level-3 diodes make current from nothing in transient (pocket junction design failure)
   * - series segments of a poly resistor kept as four sections from its RF end (1, 2, 4 and
       the rest of its segments), and as one device between DC nodes
     - speed, with the distributed body capacitance that the RF end sees kept (below)
   * - parallel capacitors between the same two nets joined, transistor fingers joined into one
       device with nf fingers
     - speed; both leave the circuit as it was extracted

The route records give, for each RF port, a trunk from the port label past each block's tap, a
branch from a tap to the MIM capacitors of one net, and a plate route from those capacitors'
other plate to each device on the net. annotate.py puts each trunk piece between taps, each
branch in series with its capacitors, and the largest plate route of a net (to a transistor; a
bias resistor of hundreds of kohm carries no RF current) in series at the plate. A plate route is
the longest single path, so where several units feed one switch the loss is an upper bound.
Sheet and contact resistances are the kit's typical values from the extract section of its
Magic technology file. ``python3 layout/route_resistance.py build/layout/CELL.routes`` prints
every route.

Magic's extraction of both blocks holds no junction device, and annotate.py stops the build if
one appears, so the pocket junction balance deck has no extracted device to check. The deep
n-well to substrate capacitance is in Magic's extraction (its dnwell area capacitance), so only
the p-well to deep n-well junctions are added.

Distributed resistor capacitance
--------------------------------

The kit's res_high_po model puts half of the body capacitance (0.106 fF/um2 to the substrate)
at each end. For the 400 kohm gate bias resistors that hides a loss: at 800 MHz the resistor is
an RC line several attenuation lengths long, whose input conductance is set by the line and not
by its resistance. A scratch deck (60 fF MIM from a 0.3 V, 800 MHz source onto a gate node with
8 fF, the node biased through a 400 um, 0.35 um res_high_po to ground) gave:

.. list-table::
   :header-rows: 1

   * - Resistor as
     - Power drawn
     - Gate swing (peak to peak)
   * - one device (the schematic)
     - 0.072 uW
     - 0.480 V
   * - 5 equal segments
     - 0.268 uW
     - 0.513 V
   * - 10 equal segments
     - 0.301 uW
     - 0.514 V
   * - 40 equal segments
     - 0.323 uW
     - 0.514 V
   * - 20, 40, 80 and 260 um
     - 0.323 uW
     - not read

So every long resistor on an RF net is drawn as straight segments, and annotate.py keeps the
tapered four sections. Each gate net then loses about 0.3 uW at this swing, against 31.6 uW of
available power at -15 dBm, with 20 such nets in the rectifier.

Design failures after extraction
--------------------------------

Each entry names the run that showed it. The harvest runs are ``signoff sim signoff/coorec.toml
harvest --corner tt --at prf_dbm=-15 --at rload=100000`` on 2026-12-25, on the netlist of the
layout as it stood.

Wiring capacitance on the gate and plate nets
   The first rectifier layout placed the MIM capacitors at the top of each leg and ran metal4
   lines 40 to 60 um down to the devices. The gate nets carried 12 to 18 fF and the plate nets
   20 fF against the schematic's estimates of 2 and 3 fF, and the harvest at tt fell from
   0.533 V (schematic) to 0.388 V. With every route resistance set to 1 mohm in a copy it read
   0.384 V, so the loss was capacitance. The legs were redrawn with each device beside its
   capacitors (rectifier layout notes), which took x1_gp1 from 18.1 to 6.2 fF and x1_a from
   20.5 to 15.3 fF.

Single-cut via stacks on the plate nets
   The redrawn legs joined each drain to its coupling capacitor through one cut a level, 11.9 ohm
   a plate route against about 1 kohm of capacitor reactance. The stacks were widened to 0.8 um,
   which gives 3.4 ohm. The gate stacks stay single, because a wider stack breaks metal1
   spacing at the gate pad; their 11.8 ohm sits in series with 60 fF (3.3 kohm).

Body capacitance of the bank's bias resistors
   The bank's bias resistors were 0.69 to 2.85 um wide for the upper bits. Drawn as straight
   segments their body capacitance loaded pa and pb as RC lines, and bank_loss read 28.1 kohm at
   tt. Every bias resistor is now 0.35 um wide with its length cut to keep its resistance (cap
   bank layout notes).

Route resistance of the bank's switch paths
   With the route resistance recorded as the longest single path, bank_loss read 19.0 kohm at
   tt against 66.8 kohm with it removed. Recording each piece at its share of the current, and
   more cuts and metal3 straps on the switch paths, took it to 38.0 kohm; the rest is set by
   177 um of metal5 from the array to bit 3's switch (bank_loss in signoff/pending).

Distributed capacitance of the gate bias resistors
   Drawn as segments, the 400 kohm gate resistors load every gate net with their line
   conductance (about 0.3 uW a net, above). This is in every extracted figure, and no design
   change against it has been tried yet: the line's input conductance is set by the sheet
   resistance over the capacitance per length, so a narrower or longer resistor does not help.

CPU cost of the extracted netlists
   The first extraction of the redrawn rectifier, with 700 resistor segments, 2,700 capacitors
   and the bank's switches as single fingers, doubled the cost of a harvest run. Keeping four
   sections of each RF resistor, joining parallel capacitors and joining fingers took the
   staircase run from 208 to 134 CPU seconds, against 89 on the schematic (doc/cpu.rst).
