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

hold_best timing in the decide bench
------------------------------------

The decide bench held hold_best on a fixed pulse from 200 ns to 500 ns after
each rising edge. The search logic raises sample_best with rise and ready, so
hold_best tracks from the comparator's decision to the falling edge (about
450 ns at tt and 420 ns at ss_cold), while hold_now tracks for the whole low
phase. The bench now makes trk_best from done and ready through an and2 cell.
It takes done rather than up, so hold_best tracks after every decision, as it
does after a rise. Each level also takes two clocks. The level jump is forced
right after a comparison, hold_now holds the new level at the next rising
edge and hold_best at the falling edge after it, and the 9 mV step and the
comparison follow, so no jump hides a dip that a compared sample would see.

With the previous sampler this bench read trip steps of -0.56 mV at every
level at tt, but 3.7 mV at 1.2 V and ss_cold (comparator inputs 6.15 mV and
-2.50 mV for steps of +9 mV and -9 mV). hold_best reconnects at its trk rise,
about 85 ns after hold_now would at ss_cold, and its own dip is that much
less recovered when it holds. Runs: scratch copies of the new deck with the
previous netlist at tt and ss_cold, 1 ns largest step.

Reconnection right after the share
----------------------------------

The first change ended the share about 5 ns after it started with a second
res_high_po delay and reconnected the hold capacitor at once, so each
sampler's dip followed its own hold and every compared sample saw the other
sampler's dip 480 ns old. It met both decide rows at every corner (8.24 ns
and 0.56 mV at tt, 32.0 ns and 0.56 mV at ss_cold, 4.42 ns and 0.56 mV at
ff_hot). In the search, however, hold_best keeps its sample without tracking
after a fall, so in the comparison after the turn only hold_best's sample
carries a dip. A scratch deck in which hold_best skips the clock before the
comparison read offsets of 5.1 mV at 1.2 V at tt and 6.7 mV at ss_cold
(1.2 mV and 3.9 mV with the previous sampler), so the change was dropped.

Two smaller failures were met on the way. With a 1 um share switch and a
2.6 ns share, the share at 1.2 V and ss_cold reached only 86% of its end
value and the two samplers differed by 8 mV, so the -9 mV step at 1.2 V was
decided wrong. The switch sits near threshold at 0.6 V with a 1.62 V gate. A
3 um switch and an 8 ns share completed it. With the share start moved to
5.9 ns after the hold at ff_hot, the comparator's reset kick had not decayed
on hold_best and every trip step read -2.8 mV, so the first delay went back
to about 13 ns at tt.

Stacked hold pair
-----------------

The two equal 15 x 15 um capacitors now track vout in series, Ctop from the
gate to ``mid`` and Cbot from ``mid`` to vss. When trk falls the stack link
(MNs1) opens first, then the gate, and then MNs2 and MNs3 put Ctop in
parallel with Cbot. The pair then holds exactly half of the held level,
whatever ``mid`` was, and only the difference between the halves moves. out
is reset while the comparator's falling-edge kick decays and is joined to the
pair about 13 ns after the hold at tt. When trk rises, the share ends, the
pair is restacked, and the gate closes last, so the top of the stack is back
at the held level. A sampler then draws from vout only the change since its
hold and the 4% of the charge that out took from the pair (about 6 fC at
1.2 V against 280 fC before). Neither sampler's dip reaches a compared sample,
whichever clock hold_best last tracked in.

.. list-table:: Stacked hold pair, comparator inputs at +9 mV and -9 mV steps, hold_best kept one clock without tracking
   :header-rows: 1

   * - Level (V)
     - tt (mV)
     - ss_cold (mV)
   * - 0.5
     - 4.42 and -4.16
     - 4.41 and -4.18
   * - 1.2
     - 4.25 and -4.44
     - 4.27 and -4.40

The tracking time constant from a 1 kohm source at 0.9 V and ss_cold fell
from 22.3 ns to 11.5 ns, because the gate drives the two halves in series.
Runs: scratch decks of one sampler at a 0.1 ns largest step, and of the decide
timing with hold_best skipping a clock, with the ticks of the decide bench.

Kick below vss through the share switch
---------------------------------------

With the pair, out is a small node (the comparator gate and wiring) while it
is reset, and at ff_hot the falling-edge kick drove it to -0.26 V. The single
share switch then had a positive gate-source voltage toward out and could
drain the held pair of hold_best. The share switch is now two 1 um devices in
series whose middle (``sx``) is held at vss while out is reset. At a 0.1 ns
step the offsets at ff_hot were within 1 mV referred to vout with and without
the change, so the margin it gives was not resolved. Run: scratch decide deck
at ff_hot, 0.1 ns largest step.

Time step of the sampler events
-------------------------------

At the bench's 1 ns largest step the offsets at ff_hot read between -3.6 mV
and +2.8 mV referred to vout and changed from one netlist of the pair to the
next, while a 0.1 ns step gave 0.1 mV to 1.0 mV for the same netlists. The
pair switches its halves after the falling edge and after done, outside the
tick that serves the latch. A second tick now keeps steps near 0.2 ns for
22 ns after each clock edge and 11 ns after done rises. Its figures at
ff_hot agree with the 0.1 ns run within 0.2 mV at the comparator. The latch
tick now starts at the firing rather than at the rising edge, because the
latch is in reset before it, and a single run at ss_cold fell from 62 s to
36 s. Runs: scratch decide decks at ff_hot and ss_cold.

Sampler power with the stacked pair
-----------------------------------

In the decide timing, where both samplers hold in every clock, the two
samplers draw 1.18 uW from vstore at tt against 1.04 uW for the previous
sampler in the same deck and 0.6 uW in the budget. The delay now uses a
0.35 x 500 um resistor with a 2 x 2 um MIM instead of 0.35 x 240 um with
5 x 5 um, which gives the same 13 ns for about 0.1 uW less per sampler,
because the MIM costs more per ns of delay than the resistor's own
capacitance. The switch timing of the pair and its gate drivers add about
0.15 uW per sampler. This stays open. Run: scratch copy of the decide deck at
tt with the samplers on their own supply probe, averaged from 3 us to 7 us.

Figures of the stacked pair
---------------------------

.. list-table:: decide and offset with the stacked hold pair
   :header-rows: 1

   * - Corner
     - decide_ns
     - offset_mean_mv
     - trip steps at 0.2, 0.5, 0.8, 1.2 V (mV)
   * - tt
     - 8.27
     - 0.56
     - -0.56, -0.56, -0.56, 0.56
   * - ss_cold
     - 32.86
     - 0.56
     - -0.56, -0.56, 0.56, 0.56
   * - ff_hot
     - 4.38
     - 1.69
     - -0.56, -1.69, -1.69, 0.56

The offset bench at tt gives a sigma of 4.77 mV over 30 samples, against
4.07 mV with the earlier sampler, likely from the mismatch of the added
switches. This was not analysed further. Runs:
``signoff sim signoff/coorec.toml decide --corner C`` for C in tt, ss_cold
and ff_hot, and ``signoff sim signoff/coorec.toml offset --corner tt``.

Search with the comparator offset at plus and minus 3 sigma
-----------------------------------------------------------

``make offset-search CMP_SIGMA_MV=4.77`` shifts the threshold of one input
device (XMinp) by plus and minus three times the offset bench's sigma
(14.31 mV) and runs the search bench at tt from one code below the best. Both
runs settled best code 10, started at code 9, locked at the fourth falling
edge and held code 10 to the end (code_error 0, no undecided clock), with
vout 0.595 V one clock after the lock and 4.56 uW from vstore (rectifier
1.34 uW, bank 0.54 uW, samplers 0.69 uW, comparator 0.61 uW, logic
1.38 uW). The search rows are met with the offset in either sign, so no
offset cancellation is added. The runs used the stacked-pair samplers and
the benches at 50 ps; the model's runs with the offset come with the model.
