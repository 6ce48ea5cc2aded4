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

@@CHOICE@@
Results
-------

With the first bank (lower capacitance, an earlier match of 112.5 nH, 0.3519 pF and 46.6 nH)
and the plain rectifier, the harvest bench at tt and -15 dBm measured ``vdiff_peak`` = 0.618 V
at best code 8 (``signoff sim signoff/coorec.toml harvest --corner tt --at prf_dbm=-15 --at
rload=100000``). The present values have not yet been confirmed by a complete harvest run at
every corner.
