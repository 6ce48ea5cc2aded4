Whole-circuit design notes
==========================

These notes cover the level that joins the blocks (spice/coorec.spice) and the benches that run
it: search and leakage. Each names the run that showed it.

Search run beyond its time-out
------------------------------

The first search run at tt (``signoff sim signoff/coorec.toml search --corner tt``, attempt 2
rectifier) was stopped by the bench's 30-minute time-out. Run 1, the staircase on rectifier and
bank, took 5 minutes. Run 2, the whole circuit over 9.15 us, had not finished after 25 minutes.
Cut to 500 ns, the same run-2 deck took 226 CPU seconds with a 50 ps maximum step and 198 s with
100 ps, so the step is set by the truncation error and not by the maximum. The logic is 640 of the
netlist's transistors and most of the cost. The KLU solver took 110 s for the same 500 ns at
100 ps, but its output at 500 ns differed from the sparse solver's by 15% (0.206 V against
0.241 V) while the attempt 2 rectifier was still starting up. With the attempt 3 rectifier, a
scratch copy of run 2 from 0 V over 1 us at a 50 ps maximum step took 328 s with the sparse
solver and 216 s with KLU, and the outputs at 1 us were 0.385 V and 0.375 V (2.5% apart; 10%
apart at 500 ns, during start-up). Run 2 now uses KLU, and run 1 keeps the sparse solver of the
harvest bench so that both find the best code alike. The run stops 150 ns after the eighth
falling edge (8.65 us) and has a 60-minute time-out. The search bench stays over its 20-minute
budget, see the CPU page.

Search beyond the 100-minute time-out at ff_hot
-----------------------------------------------

In the CI run of commit a9acbc9 the search bench at ff_hot had not finished after 100 minutes,
while tt finished and ss_cold took 29 minutes. Scratch copies of the run-2 deck, cut to 150 ns
from the same initial state, showed where the time goes. These copies ran without signoff's
one-thread setting, so their seconds (ngspice's analysis time) compare with each other and not
with the bench times. At ff_hot the run needed 6.0 Newton iterations a time point against 4.2 at
tt (51.8 and 27.9 s for 150 ns). With the logic
replaced by fixed levels the same 150 ns took 5.8 s at ff_hot and 4.6 s at tt, so the 640
transistors of the logic take about 85% of the run. Their cost grows with the iterations, and the
iterations grow with the ripple that the rectifier's bias current and the comparator put on vstore
through the rail's 10 ohm source. A 20 pF capacitor on vstore cut the ff_hot copy to 11658
iterations (3.8 a point) and 32.4 s, and device bypass (``.option bypass=1``), which had gained
nothing at tt without it, cut it further to 26.2 s. At tt the two together gave 18.7 s against 27.9 s.
The output at 150 ns moved by about 0.1%.

The fix is a decoupling capacitor of ten 31.5 x 31.5 um MIM units (about 20 pF) on vstore in
spice/coorec.spice, which a storage rail that feeds a clocked comparator needs in any case, and
``.option klu bypass=1`` in run 2. Run 1 keeps the sparse solver: neither KLU nor bypass changed
its time (18.5 s against 19.4 s and 18.7 s for 300 ns at ff_hot).

KLU without RF
--------------

A scratch deck of the whole circuit without RF, with vout from a source, took 37 Newton
iterations a time point with KLU and 3.5 with the sparse solver (133222 iterations for 30 ns
against 162). The logic alone, and the logic with the comparator and samplers on ideal sources,
converged in 3.5 iterations with either solver, so the slow case needs the logic, the samplers
and the comparator together, in quiet operation. Decks without RF therefore use the sparse solver.

Logic wrong at a 1 ns maximum step
----------------------------------

In the same kind of deck with a 1 ns maximum step, the code register changed at rising clock
edges too, and a search from code 7 went 8, 9, 11, 9. The logic alone on ideal sources did the
same at 1 ns (8 to 15 within 2 ns of a rising edge) and was correct at 0.2 ns over the first
rising edge after the release. A single dfrtn_1 switched only on falling edges with clock edges
of 0.2 ns to 5 ns. The fault is
the integration step, which lets both latches of each flip-flop conduct during the edge, not
the logic. Every deck that holds the logic needs a maximum step of 0.2 ns or less. Search run
2 uses 50 ps.

Result
------

With both changes the search bench finished at tt and at ff_hot under ``signoff sim``; the
figures are in the README and the times on the CPU page. It stays far over the 20-minute budget
of the architecture.

Leakage current does not settle
-------------------------------

The first leakage runs at ff_hot (``signoff sim signoff/coorec.toml leakage --corner ff_hot``,
attempt 2 rectifier) timed out at 5 minutes. Without ``.option gmin=1e-15`` the kit's poly
resistors made every step slow, as they do in the harvest deck, so the deck now sets it. With it,
a scratch copy of the deck cut to 8 us took 92 CPU seconds, 37 of them in the idle comparator, and
the current into vout still swung between -1.3 uA and 5.1 uA from 5 us to 8 us, so no figure could
be read there. The deck loosens the truncation error (``trtol=30``), which cut the same 8 us to
20 s, and reads the current only where it changes by under 1% over the last 10 us of a 62 us run.
A reading that has not settled is printed as 1e9 nA with a message, so it fails the row.

That tolerance turned out to move the figure. On the first rectifier the same deck read 2.19 uA
with ``trtol=30`` and 1.18 uA at the default tolerance (still changing by 8.8%), so the
tolerance, not the circuit, set it. The leakage bench is now benches/leakage.py at the default
tolerance. It judges the magnitude of the current, prints the operating point with the RF absent
beside it, and fails when the reading still changes by more than 1% over its last 10 us.

Harvest staircase reads before the output settles
-------------------------------------------------

At ss_cold and -15 dBm the harvest bench gave 0.023 V as the lowest of the best code and its
neighbours, with every code's level below 0.13 V, while search run 2 at the same corner, power
and load held code 6 and reached 0.400 V at the eighth falling edge (both from the clean-clone
CI run). At tt the code-7 level was still rising at the end of its 500 ns step. The rectifier's
settling time at -15 dBm is several microseconds, well beyond the 0.2 us of the timing budget, so
the 500 ns steps of the staircase read the output while it is still climbing, and the harvest
figures at -15 dBm are low by an amount that depends on the corner. The fix is benches/harvest.py, in which the staircase only ranks the codes and each of the best
code and its neighbours is approached from below and above until both agree within 1%. A level
that does not settle fails the bench.

Output set by the maximum time step
-----------------------------------

A scratch deck of the rectifier and bank at tt, code 6, -15 dBm into 100 kohm, started from 0 V
with ``uic``, once read 0.396 V, 0.457 V and 0.470 V at 10 us with maximum steps of 50 ps, 25 ps
and 12.5 ps, and the benches were then thought to read about 15% low. Those runs, like the first
scratch runs of this section's second round, were plain ngspice runs without the start-up file
that signoff writes, so the kit was read without ngspice's HSPICE compatibility mode
(``set ngbehavior=hsa``). The same fixed-code deck at tt, code 10, from the same state read
0.549 V after 0.5 us without that mode and 0.589 V with it. Every scratch deck now runs from a
folder whose .spiceinit holds signoff's settings, and the comparison was made again.

With the compatibility mode, the harvest bench's fixed-code deck at tt, code 10, -15 dBm into
100 kohm, started from the end state of a settling run of the clean harvest bench (vout 0.593 V)
and run for 3 us, read at its end:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - vout at 3 us
     - CPU for 3 us
   * - 50 ps
     - 0.5959 V
     - about 2.5 min
   * - 25 ps
     - 0.5909 V
     - about 5 min
   * - 12.5 ps
     - 0.5883 V
     - about 10 min

The differences halve with the step, so the limit lies near 0.586 V. The output reads 1.7% high
at 50 ps and 0.9% high at 25 ps, and 25 ps agrees with 12.5 ps within 0.5%. The settled levels
that the approaches agree on move more than that. At tt, code 9 settled at 0.518 V in the harvest
bench at 25 ps and at 0.561 V in the search bench's settling at 50 ps, while code 11 settled at
0.561 V and 0.532 V (runs of ``signoff sim`` on the schematic before the stacked-pair samplers).
A slow mode of the bias, which both approaches carry from their start, takes part of the answer
with it. A first clean-clone run with the harvest at 25 ps was stopped after 25 minutes with the
machine at a load of 45 and most settling runs unfinished, so every bench except the rail now
runs at 50 ps, the harvest staircase included, and the item stays open in signoff/pending. The
CPU figures are with other runs on the machine.

The same comparison at the other corners started from the end state of a settling run of the
unfinished clean-clone run of 5e4b601 (ff_hot code 12, the settled best code; ss_cold code 8, from its
tenth round, not settled) and ran 3 us with the harvest bench's fixed-code deck and signoff's
start-up settings:

.. list-table:: vout at 1, 2 and 3 us from one state, -15 dBm into 100 kohm
   :header-rows: 1

   * - Corner, code
     - 50 ps
     - 25 ps
     - 12.5 ps
   * - ff_hot, 12
     - 0.6273, 0.6273, 0.6273 V
     - 0.6178, 0.6179, 0.6179 V
     - 0.6144, 0.6144, 0.6144 V
   * - ss_cold, 8
     - 0.3097, 0.3142, 0.3173 V
     - 0.3129, 0.3176, 0.3208 V
     - 0.3115, 0.3164, 0.3198 V

At ff_hot every step gives a flat level, and 50 ps reads 2.1% above 12.5 ps; the differences
(9.4 mV, then 3.5 mV) put the limit near 0.612 V, about 2.5% below the 50 ps level. At ss_cold
the three steps agree within 1.1% while the output still rises, so the step is not what keeps
ss_cold from settling.

At -5 dBm into 10 kohm at ff_hot, code 8 (the lowest of the best code and its neighbours, whose
level sets pce_m5 there), from the end state of its settling run in ``signoff sim
signoff/coorec.toml harvest --corner ff_hot --at prf_dbm=-5 --at rload=10000`` and run 1.5 us,
the output read 0.7000 V at 50 ps, 0.6918 V at 25 ps and 0.6894 V at 12.5 ps, flat from 1 us on.
50 ps reads 1.5% high, and pce_pct falls from 15.50 at 50 ps to 15.03 at 12.5 ps, with the limit
of the step near 14.99, at the row's 15%. pce_m5 at ff_hot is therefore met at the benches' step
but has no margin for the step's error, and the time_step item in signoff/pending says so.

From 0 V the rectifier starts only once the negative rail has passed about -0.2 V. At code 6,
which the staircase ranks far from the best at tt, the rail reached -0.095 V after 6 us at 50 ps
and the output stayed below 1 mV, so the start-up is judged at the best code by the harvest
bench's own run.

Crossings of the ranges
-----------------------

The shortest benches of the bank, the samplers and comparator, and the rail were run once outside
CI at the four crossings of benches/crossings.toml, on the schematic with the stacked-pair
samplers (``signoff sim benches/crossings.toml BENCH --corner C``, as ``make crossings`` runs
them). The harvest at -15 dBm into 100 kohm at the crossings is in the second table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bank range, LSB, step error, lowest parallel resistance
     - decide_ns, offset_mean_mv
     - rail vneg
   * - ss_cold_high (ss, 1.98 V, -20 C, passives high)
     - 417.6 fF, 27.84 fF (missed), 0.033 LSB, 62.0 kohm
     - 7.0 ns, 0.56 mV
     - -0.135 V (missed)
   * - ff_hot_low (ff, 1.62 V, 85 C, passives low)
     - 305.3 fF, 20.35 fF, 0.033 LSB, 84.0 kohm
     - 9.2 ns, 0.56 mV
     - -0.268 V (missed)
   * - ss_passives_low (ss, 1.62 V, -20 C, passives low)
     - 297.1 fF (missed), 19.81 fF (missed), 0.048 LSB, 84.3 kohm
     - 33.0 ns, 0.56 mV
     - +4.7 mV at 12 us, no pumping (not settled)
   * - ff_passives_high (ff, 1.98 V, 85 C, passives high)
     - 425.3 fF, 28.36 fF (missed), 0.017 LSB, 50.8 kohm
     - 4.4 ns, 0.56 mV
     - -0.361 V (missed)

The samplers and comparator work at every crossing. The bank misses its range and its LSB window
at ss_passives_low, where the MIM is low and the switch capacitance is small, and its LSB window
wherever the MIM is high. These cases are listed in signoff/pending with bank_lsb, and the rail's
with neg_rail.

The harvest at the crossings ran with the benches as they now stand (settling on the rectifier
and bank alone, then with the idle load), through ``make crossings CROSSINGS="..."
CROSSING_BENCHES=harvest``, which runs ``signoff sim benches/crossings.toml harvest --corner C
--at prf_dbm=-15 --at rload=100000``:

.. list-table:: Harvest at -15 dBm into 100 kohm at the crossings
   :header-rows: 1

   * - Crossing
     - vout (lowest of the best code and its neighbours)
     - best code
     - startup_us, settle_ns
     - vmax_device at -15 dBm
   * - ss_cold_high
     - not settled: code 7 between 0.1107 V and 0.1184 V after 10 rounds on the rectifier and
       bank alone (staircase best 8 at 0.086 V)
     -
     -
     -
   * - ff_hot_low
     - 0.593 V (code 11)
     - 12
     - 0.63 us, 339 ns
     - 1.631 V
   * - ss_passives_low
     - not settled: code 12 between 0.2747 V and 0.2798 V after 10 rounds on the rectifier and
       bank alone (staircase best 13 at 0.182 V)
     -
     -
     -
   * - ff_passives_high
     - 0.559 V (code 9)
     - 8
     - 0.83 us, 349 ns
     - 1.990 V

Both fast crossings meet vout_m15, settle_time and startup_time. Both slow crossings fail as
ss_cold does, on the PMOS drive, and ss_cold_high reads lower than ss_cold: its staircase peak is
0.086 V against 0.166 V, with the same RF and vstore at 1.98 V instead of 1.62 V. At
ff_passives_high the largest device voltage at -15 dBm is already 1.990 V, between the gate and
a switch node of the on bank switch of bit 2 (gate at vstore, as at ff_hot), above the 1.98 V of
device_stress, which that row judges at -5 dBm. These cases are listed with vout_m15 and
device_stress in signoff/pending.

Settling runs on the rectifier and bank alone
---------------------------------------------

Most of the CPU of a clean-clone run went into the settling runs of the harvest and search
benches, and most of each run into the idle samplers and comparator: a 200 ns copy of the harvest
step run at tt took 8.4 s of ngspice analysis time with them on vout and 2.1 s without, with the
same 4029 time points (scratch copies of the deck of the unfinished clean-clone run of 5e4b601, with
signoff's start-up settings). Their 172 transistors are 70% of the deck's, and their load on
vout is small once the output has settled: in that run the settled levels at tt with the load
(harvest bench) were 0.5895 V to 0.5952 V at code 10, 0.5322 V to 0.5351 V at code 11 and
0.5608 V to 0.5628 V at code 9, against 0.5893 V to 0.5948 V, 0.5323 V to 0.5351 V and
0.5611 V to 0.5627 V without it (search bench). The staircase, which is not settled, reads a few
percent lower with the load (0.4583 V against 0.4691 V at code 11), and ranks the codes alike.

The benches therefore run as follows:

- The search bench finds b and its start state on the rectifier and bank alone, as the plan's
  search bench defines them.
- The harvest bench's staircase runs on the rectifier and bank alone, since it only ranks the
  codes.
- The harvest bench settles each code first on the rectifier and bank alone until both
  approaches agree, and then with the idle load from 2% below and above the ends of those runs,
  until the approaches with the load agree in their own right. Only these give the level.
- The start-up run from 0 V stops once vout is 10 mV above 90% of the settled level, instead of
  running 12 us.

``signoff sim signoff/coorec.toml harvest --corner tt --at prf_dbm=-15 --at rload=100000``
then took about 6 minutes of wall time and 16.8 minutes of ngspice processor time (the bench now
records each run's processor time in cpu_seconds.txt of its run folder), with vout = 0.533 V at
code 11, best code 10 and startup_us = 1.87, against 0.532 V, 10 and 1.86 us in the clean-clone
run of 4dc5488. The same bench took 59.2 minutes of wall time in that run and 33.6 minutes in
the unfinished clean-clone run of 5e4b601, each with the machine loaded by the other benches. The runs with the load agreed after two rounds at
every code. The settled band of code 10 was 0.5913 V to 0.5945 V, against 0.5895 V to 0.5952 V.

Searches from three codes away
------------------------------

``make far-start`` runs the search bench from three codes below and above the best at every
corner (``SEARCH_START_OFFSET=-3`` and ``3``, one corner a make with ``FAR_CORNERS``). With the
benches as they now stand, on commit 37b8aa9's benches and schematics:

.. list-table:: Searches from b-3 and b+3
   :header-rows: 1

   * - Corner, start
     - Codes at the falling edges
     - Result
   * - tt, b-3
     - none
     - failed before the search: the start code 7 did not settle on the rectifier and bank alone
       after 10 rounds (approaches ending at 0.1937 V and 0.1966 V, 1.5% apart)
   * - tt, b+3 = 13
     - 14 12 11 10 9 10 10
     - locked at the sixth edge on b = 10, code_error 0, vout 0.595 V, p_store_uw 5.22
   * - ss_cold, b-3 and b+3
     - none
     - failed before the search: code 7 of the neighbourhood did not settle (0.2579 V and
       0.2739 V after 10 rounds), as in the search from b-1 (see vout_m15)
   * - ff_hot, b-3 = 9
     - 10 11 12 13 11 12 12
     - locked at the sixth edge on b = 12, code_error 0, vout 0.627 V, p_store_uw 12.31
   * - ff_hot, b+3 = 15
     - 14 13 12 11 13 12 12
     - locked at the sixth edge on b = 12, code_error 0, vout 0.627 V, p_store_uw 12.60

Every search that ran locked on the best code within six clocks. At tt the search from b-3 did
not run, because its start code sits low on the slope of the match (about 0.19 V), where the
slow mode of the bias keeps the two approaches 1.5% apart after ten rounds. The search power
from b+3 at tt (5.22 uW over six clocks, the bank's share 0.96 uW against 0.54 uW from b-1) is
above the row's 5 uW, which the row judges from b-1 only.
