CPU time
========

Every ngspice run is one thread. The carrier sets the time step in every RF bench, so the cost of
a run grows with the number of devices and the simulated microseconds. The figures below are CPU
seconds on this machine (8 cores, shared with other runs while they were taken, so they are good
to about 20%).

Cost per RF cycle
-----------------

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run that made it
     - CPU per RF cycle
   * - rectifier (attempt 2) with an ideal capacitor for the bank
     - scratch deck, 500 ns at tt, -15 dBm
     - 4.9 ms
   * - rectifier, bank, samplers and comparator (attempt 1 rectifier)
     - scratch deck, 250 ns at tt, 25 ps maximum step
     - 44 ms
   * - whole circuit (attempt 1 rectifier), sparse solver, 25 ps maximum step
     - scratch deck, 1 us at tt
     - 400 ms
   * - whole circuit (attempt 1 rectifier), sparse solver, 50 ps maximum step
     - scratch deck, 250 ns at tt
     - 190 ms
   * - whole circuit (attempt 2 rectifier), sparse solver, 50 ps maximum step
     - search run 2 deck of ``signoff sim signoff/coorec.toml search --corner tt``, cut to 500 ns
     - 560 ms
   * - whole circuit (attempt 2 rectifier), sparse solver, 100 ps maximum step
     - the same deck
     - 490 ms
   * - whole circuit (attempt 2 rectifier), KLU solver, 100 ps maximum step
     - the same deck
     - 280 ms
   * - whole circuit (attempt 3 rectifier), sparse solver, 50 ps maximum step
     - scratch copy of search run 2 from 0 V, 1 us at tt
     - 410 ms
   * - whole circuit (attempt 3 rectifier), KLU solver, 50 ps maximum step
     - the same deck
     - 270 ms

The logic is most of the whole-circuit cost. It holds 640 of the netlist's transistors (89 cells,
8 flip-flops), against about 150 devices in the analog blocks, and its cost per Newton iteration
is about 2.5 ms. A larger maximum step gains little, because the step is limited by the
truncation error, not by the maximum. The idle comparator also forces short steps: in the
leakage deck it took 37 of 92 CPU seconds for 8 us with no RF.

Benches
-------

The times are wall-clock seconds of each run in the clean-clone run of ``.ci/run`` on
2026-12-24 (commit 454f70c), read from the run folders. signoff ran up to eight simulations at
once on the eight cores, so each run shared the machine with seven others for most of it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - tt
     - ss_cold
     - ff_hot
   * - harvest, -15 dBm
     - 4 min
     - 425 s
     - 598 s
     - 1115 s
   * - harvest, -5 dBm
     - 4 min
     - 350 s
     - 322 s
     - 425 s
   * - harvest, -20 dBm
     - 4 min
     - 312 s
     - 354 s
     - 283 s
   * - search, run 1 (staircase)
     - 20 min for both runs
     - 427 s
     - 570 s
     - 1099 s
   * - search, run 2 (whole circuit)
     -
     - not finished after 52 min (stopped by the 60-minute time-out)
     - 1744 s
     - not finished after 42 min (stopped by the time-out)
   * - offset, a sample
     - 20 s
     - 21.3 s (mean of 30)
     -
     -
   * - decide
     - 1 min
     - 97 s
     - 121 s
     - 75 s
   * - leakage
     - 1 min
     - 72 s
     - 4 s (operating point failed)
     - 63 s
   * - bank
     - none set
     - 2 s
     - 1 s
     - 1 s

The whole CI run took 61 minutes, against the aim of 30, and the search bench is the long pole.
Every harvest run and the search bench are over budget. The search bench's time-out is now 100
minutes and the harvest bench's 30, so that they finish within CI's 120 minutes. Fewer logic
cells than the 89 of the area mapping have not been tried yet.

Run 2 of the search at tt and ff_hot, started again by hand from the CI run's own decks with only
two simulations on the machine, had not finished after 37 minutes either.

With the 20 pF decoupling on vstore and ``.option klu bypass=1`` in run 2 (see the whole-circuit
design notes), ``signoff sim signoff/coorec.toml search`` took 8 minutes for run 1 and 46 minutes
for run 2 at tt, and 24 and 63 minutes at ff_hot, with four simulations on the machine. In
the clean-clone run of ``.ci/run`` of commit 66b9b0c (81 minutes in all), run 1 and run 2 took 6
and 39 minutes at tt, 9 and 27 minutes at ss_cold, and 17 and 64 minutes at ff_hot, read from the
file times of the run folders. The search at ff_hot is the long pole of CI.
