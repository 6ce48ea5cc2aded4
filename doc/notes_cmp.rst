Comparator and sampler design notes
===================================

These notes record the failures met while the first cut of sample_hold and
comparator was brought up, in the order they were met. Every run named here
was made with ``signoff sim`` on the schematic netlists.

Kickback onto hold_best at the falling edge
-------------------------------------------

In the first cut the decide bench at tt read every level with the same
decision whatever the sign of the 9 mV step. The comparator input of
hold_best (inn) was 27 mV lower than that of hold_now. hold_best shares its
charge just after the falling edge, which is also the moment the comparator
returns to reset. The inversion charge of the input pair then left through
the gate capacitance onto inn while hold_best was joined to it, whereas
hold_now shares while the comparator sits in reset. The fix has two parts.
The comparator pulls its tail to vss in reset, so the pair leaves inversion
within about 1 ns. Each sampler delays the release of its reset and the share
by about 15 ns with a res_high_po and a MIM capacitor, so the kick lands on a
reset share capacitor and is gone before the share. The comparator fires
about 33 ns after clk at tt, after hold_now has shared. Run:
``signoff sim signoff/coorec.toml decide --corner tt``, with the waveforms
taken from the same deck.

Reset stack too slow for the kick
---------------------------------

With the share delayed by 7 ns and the reset stack at 0.84/0.5 um, the share
capacitor of hold_best still held -7 mV of the kick when it joined the hold
capacitor, an error of 3.2 mV referred to vout. The stack was widened to
1.5/0.5 um, so its time constant on the share capacitor fell to about 1 ns,
and the share delay was raised to about 15 ns. Run: decide at tt.

StrongARM without integration gain
----------------------------------

A 4/0.15 um tail let the input pair run at about 0.9 V of overdrive at 0.1 V
common mode. The drains of the pair reached the tail within a nanosecond and
the latch was left to resolve a difference of a few tenths of a mV, so
decisions at 4.5 mV of input did not follow the sign of the input. The tail
was starved to 0.5/1 um, so the tail node falls until the pair carries the
tail current at low overdrive, which raises the gain before the latch turns
on. Run: decide at tt.

Latch held at its balance point by the time step
------------------------------------------------

With a largest time step of 0.5 ns to 2 ns the latch either rang from step to
step (trapezoidal) or settled at its balance point (Gear), because it
regenerates in tens of ps. The decisions then changed with the time step.
Both benches now carry a current source into an isolated RC (tick) that forces
steps of tens of ps while clk is high and done is low, and set reltol to
1e-4, so the sharing errors of a few tenths of a mV are resolved. The
decisions then agree with a run at a fixed 20 ps step. Run: decide at tt.

Slow decision at 0.6 V common mode, ss_cold
-------------------------------------------

With a 4/1 um input pair, decide at ss_cold read 108 ns at vout = 1.2 V, where
the pair works in weak inversion. The pair was reshaped to 8/0.5 um, which
keeps the 4 um² area for matching and raises W/L by four. The worst decision
then fell to 45 ns, and to 48.7 ns once the transmission gates were widened.
That margin was too thin, so the pair became 12/0.35 um (4.2 um², W/L of
34), which gave 32 ns. Run: ``signoff sim signoff/coorec.toml decide --corner ss_cold``.

Tracking near 0.9 V, ss_cold
----------------------------

With a 2/0.15 um nmos and a 4/0.15 um pmos in the transmission gate, the hold
node followed a 10 mV step at 0.9 V with a 46.5 ns time constant at ss_cold,
where neither device is well on. At 4 and 8 um the first reading was 36 ns,
but that deck read the settled level only 95 ns after the step. With the
step held for 400 ns and levels every 25 mV from 0.85 V to 0.95 V, the same
gate gave 50 ns at 0.875 V. The gate is now 8/0.15 um and 16/0.15 um, which
gave 20.5 ns at 0.9 V, and 23.3 ns once the hold capacitors grew to 15 x 15 um
to stay above ten times the input capacitance of the 12/0.35 um pair. An nmos in its
own p-well tied to ``in`` was tried first, with the p-well junction modelled
by the kit's pw2dn diode (area 30, perimeter 22). In that run ``in`` drew
5.8 uA through its 1 kohm source at 1.0 V, ss_cold, and a lone pw2dn diode
at 1.0 V anode and vstore cathode showed 3.8 uA leaving its anode supply
with no matching current at its cathode supply, at tt as well. The isolated
p-well was dropped until that reading is understood. The tracking deck is a
scratch deck, not a project bench, run at ss_cold.

hold_now tracking start seen by hold_best
-----------------------------------------

At ff_hot the decide bench read offset_mean_mv = 3.94 mV at 1.2 V. In the
search, hold_now starts to track at the same falling edge at which hold_best
holds. The hold capacitor of hold_now then sits at half the level, and it
pulled vout down by 111 mV on 2 pF at the instant hold_best's gate was
opening. The gate of each sampler now opens within four gate delays of trk
falling but closes only after the sampler's delay, about 15 ns after trk
rises, so hold_best has held before hold_now loads vout. offset_mean_mv at
ff_hot fell to 0.56 mV. Run:
``signoff sim signoff/coorec.toml decide --corner ff_hot``.

Sampler power over budget
-------------------------

The samplers draw 0.54 uW from vstore at 1 MHz at tt, with hold_now switching
every clock and hold_best idle, against 0.3 uW in the power budget. By
estimate the delay network and the drive of the transmission gate are its
largest parts. A variant with a 3 x 3 um capacitor and a 560 um resistor drew
the same power, so a current-starved delay and a smaller gate drive are the
next steps. This is open. The figure comes from a scratch deck
that splits the sampler and comparator supplies, run at tt.

Reconnection droop through the rectifier's output resistance
------------------------------------------------------------

The decide bench drove vout through 20 kohm, where each sampler's
reconnection dip recovers in a few tens of ns. It now drives vout through
120 kohm, the output resistance of the rectifier at tt, -15 dBm and code 8
(0.622 V into 100 kohm and 1.356 V, still rising, into 10 Mohm after 12 us
in a scratch run of build/netlist/rectifier.spice and the bank), with the
2 pF and the 100 kohm load. The time constant on vout is then about 135 ns
with a hold capacitor attached. The jumps between the four levels are forced
through a bench switch from 1.10 us to 1.18 us of each level, after the
decision and before hold_best reconnects, because through 120 kohm alone a
0.3 V jump is still settling when hold_best holds.

hold_best reconnects at the half level 300 ns before it holds, and hold_now
495 ns before it holds, so hold_best reads the dip less recovered. The
offset referred to vout (the sum of the comparator inputs at +9 mV and
-9 mV steps) is:

.. list-table:: decide with vout through 120 kohm
   :header-rows: 1

   * - Level (V)
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 0.2
     - -6.1
     - -5.3
     - -4.5
   * - 0.5
     - 6.7
     - 8.8
     - 4.9
   * - 0.8
     - 10.0
     - 12.9
     - 7.7
   * - 1.2
     - 15.3
     - 19.4
     - 12.4

The -9 mV step is decided wrong from 0.5 V or 0.8 V up at every corner, so
decide_ns and offset_mean_mv print 1000. The decisions themselves take at
most 8.9 ns at tt, 29.2 ns at ss_cold and 4.5 ns at ff_hot. Runs:
``signoff sim signoff/coorec.toml decide --corner C --out
build/signoff/bank.decide.C``.

Two ways of reconnecting without the step were tried on a scratch copy of
the sampler netlist at tt, and neither is in the schematic.

1. The hold capacitor reconnects to vout right after the share instead of
   when trk rises. A second res_high_po and MIM delay (0.35 x 240 um, 5 x 5 um)
   behind the first ends the share, and the gate enable becomes
   (trk and delayed trk) or not (twice delayed trk), so each sampler's dip
   falls just after its own hold and both see the other's dip equally
   recovered. Every decision at +9 mV and -9 mV was right, and the offsets
   were 3.1, 1.4, -0.5 and -3.1 mV at 0.2, 0.5, 0.8 and 1.2 V. The bisection
   still put the trip at +6.2 mV, because the share release and the gate's
   reconnection at about 30 ns land within the comparator's decision.
2. The same with a 1200 um resistor, so the reconnection comes after the
   decision. The +9 mV step was decided wrong at 0.8 V and 1.2 V (offsets
   2.6, 0, -2.7 and -6.5 mV). Here hold_now reconnects before the bench's
   level switch at 1.1 us, which erases its dip before hold_best holds, so
   this run measures the bench's level switch more than the sampler. The
   longer delay would also add about 0.2 uW to each sampler.

A fix must keep the reconnection out of the decision window at ss_cold
(about 80 ns after the rising edge) within the power budget, and the bench
must then apply its level jumps where they hide neither sampler's dip. In the
search itself hold_best tracks from the comparator's ready to the falling
edge (about 450 ns), not the bench's 300 ns, so the bench's timing of
hold_best is also to be checked against the logic.
