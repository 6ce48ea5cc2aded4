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

The logic is most of the whole-circuit cost. It holds 640 of the netlist's transistors (89 cells,
8 flip-flops), against about 150 devices in the analog blocks, and its cost per Newton iteration
is about 2.5 ms. A larger maximum step gains little, because the step is limited by the
truncation error, not by the maximum. The idle comparator also forces short steps: in the
leakage deck it took 37 of 92 CPU seconds for 8 us with no RF.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - Measured, one run at one corner
     - Run that made it
   * - harvest
     - 4 min
     - 4.3 to 6.9 min (attempt 2)
     - ``signoff sim signoff/coorec.toml harvest --corner tt`` and the ss_cold and ff_hot runs in the RF core design notes
   * - search
     - 20 min
     - over 30 min (attempt 2): run 1 took 5 min, run 2 was stopped by the bench's time-out after 25 min
     - ``signoff sim signoff/coorec.toml search --corner tt``
   * - offset
     - 20 s a sample
     - 23 s a sample
     - ``signoff sim signoff/coorec.toml offset --corner tt --samples 30``
   * - decide
     - 1 min
     - 70 to 110 s
     - ``signoff sim signoff/coorec.toml decide --corner C`` at each corner
   * - leakage
     - 1 min
     - over 5 min (attempt 2): the current does not settle after the RF stops, see the integration notes
     - ``signoff sim signoff/coorec.toml leakage --corner ff_hot``

RUN_TIMES
