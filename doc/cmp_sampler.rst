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

The held level sits on two equal MIM capacitors, Ctop and Cbot. While trk
is high the transmission gate joins ``in`` to the top of the pair, and the
two capacitors are in series to vss, so each carries half of the level.
When trk falls the stack link (MNs1) opens first, then the gate, and then
MNs2 and MNs3 put the two capacitors in parallel between ``mid`` and vss, so
``mid`` holds exactly half of the level. About 13 ns later at tt, once the
comparator's reset kick has gone, the share switches join ``out`` to
``mid``. ``out`` is held at vss by the stacked reset while the sampler
tracks. When trk rises the pair is restacked before the gate closes, so the
top of the stack returns to the held level and the gate draws only about
6 fC from vout, where a single hold capacitor at half the level drew about
280 fC and dipped vout through the rectifier's output resistance. The share
switch is two devices in series with their middle pulled to vss while the
sampler tracks, because at ff_hot the reset kick pulled the small ``out``
node to -0.26 V.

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
     - tracking time constant 11.5 ns at 0.9 V, ss_cold, from a 1 kohm source, against 40 ns
   * - Ctop, Cbot
     - MIM 15 x 15 (0.47 pF each)
     - equal, so the parallel pair holds exactly half; over ten times the comparator input
   * - MNs1, MNs2, MNs3
     - 3/0.15, 1/0.15, 1/0.15
     - stack link and parallel switches, settled within the 13 ns before the share
   * - MNsha2, MNshb2, MNsx
     - 1/0.15, 1/0.15, 0.42/0.15
     - share switch in two halves, middle held at vss while tracking
   * - MNr1, MNr2, MPr
     - 1.5/0.5, 1.5/0.5, 0.42/0.15
     - reset time constant about 1 ns on ``out``, droop cut by the lifted stack middle
   * - Rsh, Csh
     - res_high_po 0.35 x 500, MIM 2 x 2
     - share about 13 ns after trk falls at tt, after the comparator's reset kick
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
     - 8.27 ns
     - 50 ns
     - ``signoff sim signoff/coorec.toml decide --corner tt``
   * - decide_ns
     - ss_cold
     - 32.86 ns
     - 50 ns
     - ``signoff sim signoff/coorec.toml decide --corner ss_cold``
   * - decide_ns
     - ff_hot
     - 4.38 ns
     - 50 ns
     - ``signoff sim signoff/coorec.toml decide --corner ff_hot``
   * - offset_mean_mv
     - tt, ss_cold, ff_hot
     - 0.56, 0.56 and 1.69 mV
     - 3 mV
     - decide at each corner
   * - offset_mv, sigma of 30 samples
     - tt
     - 4.77 mV
     - 8 mV (target 5 mV)
     - ``signoff sim signoff/coorec.toml offset --corner tt``

The decide bench drives vout through 120 kohm, the rectifier's output
resistance at -15 dBm, and clocks hold_best from the comparator's done and
ready to the falling edge, as the search does. Each level takes two clocks,
so the forced jump between levels never hides a dip that a compared sample
would see. These figures are from runs of the sampler with the stacked hold
pair on the schematic; the offset sigma rose from 4.07 mV with the earlier
sampler, probably by the mismatch of the added switches, which was not
analysed. The CI run's figures are in the README.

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
     - 11.5 ns at 0.9 V from a 1 kohm source, stacked hold pair
     - 40 ns
   * - droop of ``out`` over 1 us, in at 0.2, 0.6, 1.0 and 1.2 V
     - ff_hot
     - 0.029 mV at most
     - 0.5 mV
   * - comparator power at 1 MHz
     - tt
     - 0.80 uW
     - 1 uW
   * - both samplers at 1 MHz, each holding every clock, decide bench timing
     - tt
     - 1.18 uW (1.04 uW with the earlier sampler in the same deck)
     - 0.6 uW, not met
   * - comparator at 1 MHz, the same run
     - tt
     - 0.79 uW
     - 1 uW

Limits and open items
---------------------

The sampler power is over its budget. The delay network and the switch
drivers are its largest parts, and one sampler draws about 1.9 uW at ff_hot,
which was not looked into. No bench covers hold_best keeping its sample over
a clock in which it does not track, as after the search's first fall; a
scratch deck of that case read within about 0.3 mV of the decide bench.
