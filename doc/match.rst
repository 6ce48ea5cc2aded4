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
     - 105.9 nH
     - balun arms, source to rfp side and vss to rfn side
   * - c1, c2
     - 0.3736 pF
     - balun arms, source to rfn side and vss to rfp side
   * - lsh
     - 41.6 nH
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
opposite currents, and L and the shunt inductor were chosen together to give the largest
differential voltage at rfp and rfn. The load was the chip at typical, code 8 and no RF,
measured by a small-signal AC run of rectifier and cap_bank together at 800 MHz: 71 kohm in
parallel with 368 fF across the legs. The search over L and the shunt inductor was a
linear calculation of this network with the same losses. It predicts a differential peak of
0.60 V at -15 dBm with that load. These two steps were run outside the project and are not
committed.

The shunt inductor resonates the pads (0.5 pF across the legs) and the chip, and its own
loss (about 7.5 kohm across the legs) sets most of the voltage reached at -15 dBm.

Results
-------

With the first bank (lower capacitance, an earlier match of 112.5 nH, 0.3519 pF and 46.6 nH)
and the plain rectifier, the harvest bench at tt and -15 dBm measured ``vdiff_peak`` = 0.618 V
at best code 8 (``signoff sim signoff/coorec.toml harvest --corner tt --at prf_dbm=-15 --at
rload=100000``). The present values have not yet been confirmed by a complete harvest run at
every corner.
