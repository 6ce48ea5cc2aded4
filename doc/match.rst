Bench match
===========

The harvest benches drive the chip from ``rf_source`` in benches/match.spice. It contains the
50 ohm source at 800 MHz, a lumped lattice balun, a shunt inductor across the balanced side, a
2 nH bond wire in each leg and the pad of each leg as a capacitor to vss. The open-circuit
amplitude of the source is sqrt(8 x 50 ohm x P) for the available power P of ``prf_dbm``.
Every inductor has a series resistance of 2 pi f L / 30, so its Q is 30 at 800 MHz. The
capacitors are ideal.

.. list-table:: Network values
   :header-rows: 1

   * - Element
     - Value
     - Place
   * - l1, l2
     - 85 nH
     - balun arms, source to rfp side and vss to rfn side
   * - c1, c2
     - 0.4656 pF
     - balun arms, source to rfn side and vss to rfp side
   * - lsh
     - 37 nH
     - across the balanced side, before the bond wires
   * - lbp, lbn
     - 2 nH
     - bond wires
   * - cpadp, cpadn
     - ``cpad`` (default 1 pF)
     - pads to vss

The values are fixed for every corner, power and pad value. ``cpad`` stays a parameter so that
the model bench can run the pads at 0.8 pF to 1.2 pF.

Choice of values
----------------

The balun arms keep the lattice condition (2 pi f)^2 L C = 1, so the two legs carry equal and
opposite currents. The shunt inductor and the balun were chosen at tt, -15 dBm and 100 kohm on
vout for the largest settled output at code 7. The bond wires (2 nH) and the pads (1 pF) were
not changed.

The runs were scratch plain-ngspice decks, not committed. Each holds the kit header of its
corner, build/netlist/rectifier.spice and build/netlist/cap_bank.spice, a copy of this network
with trial values, the bits through 1 kohm, rload of 100 kohm on vout, vstore from {vdd}
through 10 ohm and ``.option gmin=1e-15``, and runs ``tran 0.1n T 0 0.1n uic`` from 0 V with
the default solver. vout is the mean over the last 100 ns. A level counts as settled when the
mean 1 us earlier agrees within 1%. The run names are given in the tables. At a 0.1 ns maximum step
the levels read low (see the whole-circuit design notes on the maximum time step), so the
scan ranks the values and its levels are not the circuit's.

The rectifier with its negative rail adds about 0.27 pF to each leg, and with the earlier
values (105.9 nH, 0.3736 pF, 41.6 nH) the best code at tt had moved down to about 4. A smaller
shunt inductor moves it back up. The first scan kept the earlier balun.

.. list-table:: vout at tt in volts, balun 105.9 nH and 0.3736 pF, T = 7 us or 8 us
   :header-rows: 1

   * - lsh
     - Code 4
     - Code 6
     - Code 7
     - Code 8
     - Code 9
   * - 41.6 nH
     - 0.498 (a416_4)
     - 0.002, no start (a416_6)
     -
     - 0.000, no start (a416_8)
     -
   * - 38.5 nH
     - 0.435, not settled (b385_4)
     - 0.552 (b385_6)
     - 0.441 (b385_7)
     - 0.242 (b385_8)
     -
   * - 37 nH
     -
     - 0.481 (d37_6)
     - 0.545 (d37_7)
     - 0.487 (d37_8)
     - 0.331, not settled (d37_9)
   * - 36 nH
     - 0.000, no start (c36_4)
     - 0.250, not settled (c36_6)
     - 0.455, not settled (c36_7)
     - 0.532 (c36_8)
     - 0.485 (c36_9)

With 37 nH the best code at tt is 7. The balun was then scanned at 37 nH and code 7. A lower
arm reactance than the earlier 532 ohm suits the lower resistance of the shunt inductor's loss
(about 5.6 kohm across the legs at 37 nH) in parallel with the rectifier, and it also lowers
the loaded Q of the arms.

.. list-table:: vout at tt, code 7, lsh 37 nH, T = 8 us
   :header-rows: 1

   * - l1, l2
     - c1, c2
     - vout
     - Run
   * - 120 nH
     - 0.3298 pF
     - 0.487 V
     - e120_7
   * - 105.9 nH
     - 0.3736 pF
     - 0.545 V
     - d37_7
   * - 90 nH
     - 0.4398 pF
     - 0.587 V
     - e90_7
   * - 85 nH
     - 0.4656 pF
     - 0.591 V
     - f37_7
   * - 80 nH
     - 0.4947 pF
     - 0.592 V
     - e80_7
   * - 70 nH
     - 0.5654 pF
     - 0.571 V
     - e70_7
   * - 60 nH
     - 0.6597 pF
     - 0.501 V
     - e60_7

The output is flat between 80 nH and 90 nH, and 85 nH was taken. With 85 nH the shunt inductor
was checked again at code 7: 0.576 V at 36.5 nH (f365_7), 0.591 V at 37 nH (f37_7) and 0.583 V
at 37.5 nH (f375_7).

The shunt inductor resonates the pads (0.5 pF across the legs) and the chip, and its own loss
sets most of the voltage reached at -15 dBm.

.. list-table:: vout with the chosen values at -15 dBm and 100 kohm
   :header-rows: 1

   * - Corner
     - Best code
     - vout at the best code
     - Neighbours
     - T
   * - tt
     - 7
     - 0.591 V (f37_7)
     - 0.556 V at 6 (f37_6), 0.543 V at 8 (f37_8)
     - 8 us
   * - ss_cold
     - 5
     - 0.321 V (h_ss_5)
     - 0.306 V at 4 (h_ss_4), 0.188 V at 6 (h_ss_6)
     - 28 us
   * - ff_hot
     - 10
     - 0.616 V (g_ff_10)
     - 0.615 V at 9 (g_ff_9), 0.593 V at 11 (g_ff_11)
     - 8 us

The best code lies between 5 and 10 over the three corners, inside 3 to 12. These levels
are settled from 0 V only. They were not approached from above, and they are not results of
the harvest bench.

Note that the start-up from 0 V is delayed and does not always happen. In these runs, on the
schematic rectifier with the replica bias and the bank before the layout, the output stayed near
0 V for about 1 us to 3 us at tt and about 8 us to 10 us at ss_cold, then rose within about
1 us, overshot and decayed slowly to its level. Where the tank is far from resonance for the
code (differential peak near 0.3 V to 0.42 V), the output was still below 2 mV after 7 us
(a416_6, a416_8, c36_4). The extracted rectifier does not start from 0 V at ss_cold and
-15 dBm (startup_time in signoff/pending).

Results
-------

With the first bank (lower capacitance, an earlier match of 112.5 nH, 0.3519 pF and 46.6 nH)
and the plain rectifier, the harvest bench at tt and -15 dBm measured ``vdiff_peak`` = 0.618 V
at best code 8 (``signoff sim signoff/coorec.toml harvest --corner tt --at prf_dbm=-15 --at
rload=100000``). The present values have not yet been confirmed by a complete harvest run at
every corner.
