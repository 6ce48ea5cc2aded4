Comparator and samplers
=======================

The output comparison of the search is made by two identical samplers and a
PMOS-input StrongARM comparator, all supplied from vstore. hold_best drives
the comparator input inn and holds the output of the best code so far.
hold_now drives inp and holds the output of the present code. Each sampler
halves its held level by charge sharing, so the comparator works at a common
mode of 0.1 V to 0.6 V for vout from 0.2 V to 1.2 V. Because the two samplers
are identical and both are shared before the comparator fires, the charge
kicked back by the input pair is common mode.

sample_hold
-----------

While trk is high the transmission gate connects ``in`` to the hold
capacitor, and the share capacitor (``out``) is held at vss by a stacked
reset. When trk falls the gate opens within four gate delays. A res_high_po
and MIM delay of about 15 ns at tt then releases the reset, and the share
switch joins the two capacitors, so ``out`` settles at half of the held
level. When trk rises the share switch opens at once, and the gate and the
reset close only after the delay. The late gate turn-on matters in the
search, where hold_now starts to track at the same falling edge at which
hold_best holds. A hold capacitor at half the level draws about
Chold x vout / 2 from vout when its gate closes, and the delay keeps that
dip out of hold_best.

The middle of the reset stack is lifted to vstore while the sampler holds, so
the upper reset device sits at a negative gate-source voltage and the share
node does not droop towards vss.

.. list-table:: sample_hold ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - inout
     - sampled node (vout)
   * - trk
     - input
     - high to track, falling edge holds
   * - out
     - output
     - half the held level, vss while tracking
   * - vstore
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     -

.. list-table:: sample_hold sizes
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - MNtg, MPtg
     - 8/0.15, 16/0.15
     - tracking time constant within 40 ns at ss_cold from 0.2 V to 1.2 V, worst near 0.9 V where neither device is well on
   * - Chold, Cshare
     - MIM 15 x 15 (0.47 pF each)
     - over ten times the comparator input (about 41 fF), equal so the share halves
   * - MNsh
     - 1/0.15
     - shares at 0.1 V to 0.6 V within a ns
   * - MNr1, MNr2, MPr
     - 1.5/0.5, 1.5/0.5, 0.42/0.15
     - reset time constant about 1 ns on the share node, droop cut by the lifted stack middle
   * - Rsh, Csh
     - res_high_po 0.35 x 240, MIM 5 x 5
     - share about 15 ns after trk falls, after the comparator's reset kick has decayed
   * - MNi4, MPi4
     - 0.42/1
     - long channel to limit crowbar current on the slow RC edge

comparator
----------

The comparator is a StrongARM with a PMOS input pair and an NMOS latch. Its
internal firing clock is clk delayed by a res_high_po and MIM network, about
33 ns at tt, 48 ns at ss_cold and 25 ns at ff_hot, which leaves time for
hold_now to share after the rising edge. ``ready`` is clk AND the delayed
clock and also fires the StrongARM, so the StrongARM resets at the falling
edge of clk. While clk is high and the delayed clock still low, the two NAND
latches that hold ``up`` and ``done`` are cleared. Each latch is set only once
the StrongARM outputs have split (one output high and the other low), so the
common-mode rise of both outputs during the decision cannot set ``done``.
The latches keep ``up`` and ``done`` through the low phase until the next
rising edge of clk.

The tail is starved (0.5/1 um), so at low common mode the tail node falls
until the pair carries the tail current at low overdrive. This gives the
integration phase its gain before the latch turns on. In reset the tail is
pulled to vss, so the pair leaves inversion within about 1 ns of the falling
edge.

.. list-table:: comparator ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - hold_now and hold_best outputs
   * - clk
     - input
     - fire from the search logic
   * - up
     - output
     - high when inp was above inn
   * - done
     - output
     - high once a decision is latched
   * - ready
     - output
     - clk AND the delayed clock
   * - vstore
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     -

.. list-table:: comparator sizes
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - Minp, Minn
     - 12/0.35
     - 4.2 um² each for the 5 mV sigma target, W/L of 34 for a decision well within 50 ns at 0.6 V common mode at ss_cold
   * - Mtail
     - 0.5/1
     - low overdrive of the pair at low common mode
   * - Mxp1, Mxp2, Mxn1, Mxn2
     - 1/0.15
     - fast regeneration
   * - Rdly, Cdly
     - res_high_po 0.35 x 400, MIM 5 x 5
     - firing delay, about twice the sampler share delay at every corner

Results
-------

All figures are from the schematic netlists with estimated wire loads.

.. list-table:: Bench results
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Limit
     - Command
   * - decide_ns
     - tt
     - 1000 (wrong decisions, each within 8.9 ns)
     - 50 ns
     - ``signoff sim signoff/coorec.toml decide --corner tt``
   * - decide_ns
     - ss_cold
     - 1000 (wrong decisions, each within 29.2 ns)
     - 50 ns
     - ``signoff sim signoff/coorec.toml decide --corner ss_cold``
   * - decide_ns
     - ff_hot
     - 1000 (wrong decisions, each within 4.5 ns)
     - 50 ns
     - ``signoff sim signoff/coorec.toml decide --corner ff_hot``
   * - offset_mean_mv
     - tt, ss_cold, ff_hot
     - 1000 (wrong decisions)
     - 3 mV
     - decide at each corner
   * - offset_mv, sigma of 30 samples
     - tt
     - 4.07 mV
     - 8 mV (target 5 mV)
     - ``signoff sim signoff/coorec.toml offset --corner tt``

The decide bench drives vout through 120 kohm, the rectifier's output
resistance at -15 dBm, and the samplers' reconnection dips then decide wrong
(see the comparator design notes, reconnection droop). With 20 kohm every
decision was right, decide_ns was 8.2, 31.9 and 4.4 ns at tt, ss_cold and
ff_hot, and offset_mean_mv was 0.56 mV at each.

The decide bench finds the trip step at each level by four bisections
between -9 mV and +9 mV, so offset_mean_mv is resolved to 1.125 mV and the
printed value is the middle of the last interval. A value of 0.56 mV means
that the trip lies within 1.125 mV of zero at every level.

The budgets that no bench row holds were measured with scratch decks at the
corners below.

.. list-table:: Budget checks
   :header-rows: 1

   * - Budget
     - Corner
     - Value
     - Budget
   * - sampler tracking time constant, 10 mV steps at 0.2 V to 1.2 V, every 25 mV from 0.85 V to 0.95 V
     - ss_cold
     - 23.3 ns at 0.9 V, under 23 ns elsewhere
     - 40 ns
   * - droop of ``out`` over 1 us, in at 0.2, 0.6, 1.0 and 1.2 V
     - ff_hot
     - 0.029 mV at most
     - 0.5 mV
   * - comparator power at 1 MHz
     - tt
     - 0.80 uW
     - 1 uW
   * - sampler power at 1 MHz, hold_now switching every clock
     - tt
     - 0.54 uW
     - 0.3 uW, not met
   * - both samplers at 1 MHz, each switching every clock, copy of the decide deck with split supplies, 0.5 us to 4.5 us
     - tt
     - 0.97 uW
     - 0.6 uW, not met
   * - comparator at 1 MHz, the same run
     - tt
     - 0.79 uW
     - 1 uW

Limits and open items
---------------------

The sampler power is over its budget. By estimate its largest parts are the
delay network (the MIM capacitor and the substrate capacitance of the long
resistor) and the drive of the transmission gate. A variant with a 3 x 3 um
capacitor and a 560 um resistor drew the same power.

Every time hold_now starts to track it takes about Chold x vout / 2 from vout
(about 0.28 pC, over 100 mV on 2 pF at 1.2 V). Through the rectifier's
output resistance that dip does not recover in time, which the decide bench
now shows.

The tracking, droop and power figures come from scratch decks that are
not project benches.
