Cap bank design notes
=====================

The bank has four binary-weighted bits of 5.5 x 5.5 um MIM units (about
64 fF each at tt). Bit k has 2^k units from rfp to its node pa and 2^k units
from rfn to pb, each unit its own instance. An NMOS switch of 24 um a unit
(fingers of 12 um) joins pa and pb. res_high_po resistors of 440 kohm a unit
tie both nodes to the bit's bias node, which a pull-down (Md) holds at vss
while the bit is on.

When a bit turns off, a PMOS (Mp, on while the switch gate is low) feeds the
drain of an 8 um NMOS follower (Mu), whose gate sits at vref. The follower
lifts the bias node quickly to about one threshold below vref and then
slows, because nothing but junction leakage loads it. vref is shared by the
four bits and comes from a 0.42/4 um diode-connected PMOS over three
0.5/0.15 um diode-connected NMOS, with a 10 x 10 um MIM on vref. While a
bit is on, Mp is off, so the follower carries no current. At a fixed code
the whole bank draws 2 pA at ss_cold and 1.7 nA at tt, and the reference
with one follower and its pull-down draws about 5 nA at ff_hot.

Figures
-------

AC figures are from ``signoff sim signoff/coorec.toml bank --corner C --out
build/signoff/bank.bank.C``. The earlier design is the schematic as committed
before this change, from the same bench.

.. list-table:: bank bench
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - bank_range (fF)
     - 358.6
     - 414.3
     - 307.2
     - at least 300
   * - bank_lsb (fF)
     - 23.90
     - 27.62
     - 20.48
     - 20 to 25
   * - bank_steps (LSB)
     - 0.033
     - 0.033
     - 0.034
     - at most 0.5
   * - bank_loss (kohm)
     - 74.4
     - 53.7
     - 86.3
     - at least 50
   * - earlier design: range, LSB, loss
     - 375.0, 25.00, 54.9
     - 432.9, 28.86, 39.6
     - 322.1, 21.48, 60.3
     -

The off level and the charge drawn from vstore come from a scratch transient
of the bank alone (no RF, both legs to vss through
50 ohm, code 8 to 7 at 0.5 us and back to 8 at 2.5 us, plain ngspice with the
model check on). The level is read on pa of the bit that turned off. The
long-term level is the operating point, which the follower reaches only
after milliseconds.

.. list-table:: off level and recharge, scratch transient
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vref (V)
     - 1.18
     - 1.10
     - 1.26
   * - bit 3 off level 100 ns and 2 us after it turns off (V)
     - 0.43, 0.65
     - 0.28, 0.49
     - 0.61, 0.86
   * - bit 0 off level 100 ns and 2 us after it turns off (V)
     - 0.54, 0.77
     - 0.36, 0.59
     - 0.79, 1.00
   * - long-term off level (V)
     - 1.05
     - 0.93
     - 1.10
   * - charge from vstore in 2 us after 8 to 7 and 7 to 8 (pC)
     - 1.57, 1.47
     - 1.41, 1.30
     - 2.29, 2.36
   * - earlier design: bit 3 level at 100 ns and 2 us, long-term (V)
     - 0.86, 1.15, 1.50
     - 
     - 1.14, 1.42, 1.66
   * - earlier design: charge after 8 to 7 and 7 to 8 (pC)
     - 2.03, 1.85
     -
     - 2.71, 2.68

At ff_hot both designs draw about 350 nA from vstore at a fixed code, which
is the leakage of the drivers and switches at 85 C. It is included in the
ff_hot charges above (about 0.7 pC in 2 us). A carry now costs 1.5 pC at tt,
or 0.7 uW at one carry in a 4 us search, against 1.9 pC before. Much of the
charge is the switch gate drive, which grew with the wider switches.

With the RF at -5 dBm the bank was run with the rectifier (whatever
build/netlist/rectifier.spice held at the time, so these figures are
provisional) on the bench source of benches/match.spice into 10 kohm, code 7
and then code 8 from 1.5 us (ng_nomodcheck set in that deck because the
rectifier's x3.xm5 stops the ss_cold run with a negative Pclm otherwise).

.. list-table:: bank at -5 dBm, scratch transient
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest voltage across a bank device (V)
     - 1.807
     - 1.628
     - 1.986
   * - largest voltage across an off switch (V)
     - 1.38
     - 1.29
     - 1.42
   * - lowest switch node of bit 0, from 100 ns after it turns off (V)
     - 0.35
     - 0.17
     - not read
   * - lowest switch node of bit 0 in the first 100 ns (V)
     - -0.54
     - -0.33
     - -0.51
   * - bank current at code 7, and mean over 1.5 us after the carry (uA)
     - 0.0015, 1.43
     - 0.0000, 1.21
     - 0.26, 2.04
   * - earlier design at tt: device, off switch, node after 100 ns, first 100 ns
     - 1.809, 1.85, 0.67, -0.53
     -
     -

Forcing the bias node of bit 3 at code 7 and tt (AC bench on a copy of the
netlist) gives 295.6 fF across the legs at 0.43 V, 294.0 fF at 0.65 V and
291.8 fF at 1.05 V. The capacitance 100 ns after the carry is within 1.7 fF
(0.07 LSB) of its value 2 us later, so the creep of the off level does not
read as a step.

Attempts
--------

Each attempt was run with the bank bench's deck on a generated netlist in
plain ngspice with the model check on, at every corner. The long-term off
level sets the junction bias in this AC bench, so the off-level scheme moves
the LSB a little.

.. list-table:: attempts, AC bench
   :header-rows: 1

   * - Attempt
     - Unit (um)
     - Switch a unit (um)
     - Off level
     - LSB at tt, ss_cold, ff_hot (fF)
     - bank_loss at ss_cold (kohm)
     - bank_range at ff_hot (fF)
   * - earlier design
     - 5.5
     - 18
     - follower from the bit
     - 25.00, 28.86, 21.48
     - 39.6
     - 322
   * - shorter resistors (110 um)
     - 5.5
     - 18
     - follower from the bit
     - 27.46, 31.85, 23.44
     - 37.6
     - 352
   * - a1
     - 5.3
     - 24
     - two diodes under the follower
     - 21.68, 24.84, 18.65
     - 62.0
     - 280
   * - a2
     - 5.4
     - 24
     - one diode
     - 22.91, 26.39, 19.66
     - 57.7
     - 295
   * - a3
     - 5.6
     - 21
     - two diodes
     - 25.28, 28.92, 21.81
     - 43.5
     - 327
   * - a4
     - 5.45
     - 26
     - two diodes
     - 22.93, 26.24, 19.73
     - 60.5
     - 296
   * - a5
     - 5.5
     - 28
     - two diodes
     - 23.16, 26.49, 19.93
     - 63.2
     - 299
   * - a6
     - 5.6
     - 28
     - two diodes
     - 24.22, 27.68, 20.86
     - 58.9
     - 313
   * - r8
     - 5.6
     - 25
     - follower from vref
     - 24.84, 28.67, 21.28
     - 52.2
     - 319
   * - r10
     - 5.45
     - 25
     - follower from vref
     - 23.24, 26.87, 19.88
     - 58.1
     - 298
   * - r11
     - 5.45
     - 23
     - follower from vref
     - 23.53, 27.19, 20.15
     - 53.2
     - 302
   * - r12, the schematic
     - 5.5
     - 24
     - follower from vref
     - 23.91, 27.62, 20.47
     - 53.7
     - 307
   * - p1, poly strip 2.85 x 60 um a unit
     - 6.5
     - 24
     - follower from vref
     - 30.42, 34.70, 26.50
     - 27.7
     - 398

Notes
-----

The off level was one threshold below vstore
  The follower gate was the inverted bit, so the off level crept toward
  vstore (1.41 V at tt, 1.50 V long-term) and every carry recharged the
  switch nodes to it. The follower gate now sits at a shared vref near
  1.2 V, and a PMOS in its drain cuts it off while the bit is on.

A diode chain under the follower was too weak
  The first attempt put two diode-connected NMOS (1/0.15 um) between the
  follower and the bias node. At tt the bias node of bit 3 was still at
  -0.04 V 2 us after the bit turned off, because the switch gate's fall
  pulls the switch nodes to -0.25 V and the chain carries under 100 nA once
  its drop nears two thresholds. The shared vref keeps the follower in strong
  inversion until the node is within about a threshold of vref.

The follower drain leaked at ff_hot
  With an 8 um PMOS in the follower's drain the bank drew 711 nA at a fixed
  code at ff_hot against 348 nA before. The PMOS of the bit that is on leaks
  through the follower into the pull-down. A 2/0.3 um PMOS brings it back to
  349 nA without slowing the off level.

bank_loss at ss_cold
  The switch resistance at code 15 set 39.6 kohm at ss_cold. Switches of
  24 um a unit instead of 18 um give 53.7 kohm. Wider switches add junction
  capacitance to the off state, so the unit grew back to 5.5 um after a
  trial at 5.3 um (LSB 18.6 fF at ff_hot).

bank_lsb at ss_cold is not met
  The LSB is 27.6 fF at ss_cold against at most 25 fF. A lone 5.5 um MIM unit
  is 63.8 fF at tt, 73.6 fF at ss_cold and 54.9 fF at ff_hot (ratio 1.34),
  and 16 um units still give 1.28, so the MIM spread alone is wider than
  the 1.25 ratio of the window. The off-state capacitance of the unit (switch
  junction, resistor and wire) moves less than the MIM, which widens the
  step's spread to 1.35. bank_range needs at least 20 fF at ff_hot, so the
  LSB is set just above that (20.5 fF) and the miss falls on ss_cold.
  Two ways of narrowing the spread were tried. A res_high_po strip tied to
  pa and pb as extra off-state capacitance moves by +23% and -22% (poly over
  field), more than the MIM, and an 8 fF strip a unit (2.85 x 60 um) brought
  the ratio from 1.35 to 1.31 with 6.5 um units. Its own resistance cut
  bank_loss to 27.7 kohm at ss_cold, and the code 0 capacitance rose from
  125 to 212 fF at tt. Reaching 1.24 needs about as much poly capacitance as
  MIM in every unit, which adds about 190 fF across the legs at every code
  and would move the match. The gate capacitance of an inverted NMOS is flat
  over the corners (20.25, 20.26 and 20.23 fF for 5/0.5 um at 1 V), so a MOS
  capacitor of a third of the MIM in parallel with each unit would narrow
  the ratio to about 1.20, but it must stay inverted with the unit's node at
  vss when on and at the off level when off, with the RF swing on it, and it
  was not tried.

Forward bias at turn-off
  In the first 100 ns after a bit turns off at -5 dBm its switch nodes reach
  -0.54 V at tt (-0.53 V in the earlier design), because the falling switch
  gate pulls them down before the follower lifts them. After that the lowest
  node is 0.35 V at tt and 0.17 V at ss_cold, so the 0.3 V limit is met only
  once the off level has risen. This is not fixed.

On switches at ff_hot
  An on switch has its gate at vstore (1.98 V at ff_hot) while the RF at
  -5 dBm lifts the gate a further 23 mV through the switch's own gate
  capacitance and its nodes dip 8 mV below vss. The harvest bench at ff_hot,
  -5 dBm and 10 kohm read 2.003 V between g3 and vss and 2.004 V between g3
  and pa3, at codes 8 and 9. vstore itself peaks 0.1 mV above 1.98 V with the
  rectifier's ripple, so every bank device with vstore on one terminal and a
  node near vss on another reads at least 1.9801 V there. The off switches
  stay below 1.45 V, and the on-state figure does not depend on the off
  level.

  One attempt moved the input inverters, the gate drivers and Mp onto a rail
  of their own, vdrv, fed from vstore by a 1/2 um PMOS with its gate at vmid2
  and held about 50 mV below vstore at ff_hot by a 24/0.15 um bleed (1.7 uA
  at ff_hot, 40 nA at tt), with a 30 x 30 um MIM on vdrv and a low-threshold
  diode that catches it 0.4 V below vstore. In a scratch run of the rectifier
  and bank at code 9 every bank device then stayed at or below 1.937 V, but
  the harvest bench still read 1.98001 V, now between vss and the bit inputs
  b0, b1 and b3, which the bench drives to exactly 1.98 V through 1 kohm and
  which the input gate's capacitance lifts by 10 uV. On a 7 to 8 carry at tt
  and -5 dBm vdrv fell to 1.42 V, and vout dipped to 0.524 V in the first
  100 ns against 0.569 V with the bank as drawn. The attempt was not kept,
  because it leaves the row missed at the bit inputs, adds 1.7 uA at ff_hot
  and sags on a carry. Any device across vstore and vss sees the whole
  supply, which is the row's limit at ff_hot, so the row has no margin there
  by construction. The item is open in signoff/pending.

bank_lsb is out of reach with MIM units alone
  The kit's MIM area coefficient is 2.23 fF/um2 at ss_cold and 1.78 fF/um2
  at ff_hot, a ratio of 1.253 before any edge term, while the window of
  20 to 25 fF allows 1.25. The edge term (dw of +0.245 um against +0.055 um)
  adds 7% on a 5.5 um unit, which gives the 1.34 of the unit. Every other
  capacitance of the off state moves less than the MIM except poly over
  field, so only a capacitance in the on path that is flat or moves against
  the MIM, such as an inverted MOS capacitor, could narrow the step's spread.
  No such attempt has been made yet. The AC figures are 23.90, 27.62 and
  20.47 fF at tt, ss_cold and ff_hot.
