CPU time
========

Every ngspice run is one thread. The carrier sets the time step in every RF bench, so the cost of
a run grows with the number of devices and the simulated microseconds. The figures below are CPU
seconds on this machine (8 cores, shared with other runs while they were taken, so they are good
to about 20%).

Cost per RF cycle
-----------------

The rows down to attempt 3 are the first circuit, with the kit's pocket diodes. The replica-bias
rectifier keeps the pocket junctions as capacitors.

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
   * - whole circuit (attempt 3 rectifier, pocket diodes as capacitors), sparse solver, 50 ps
       maximum step
     - scratch deck, 300 ns at tt from the operating point
     - 190 ms
   * - whole circuit (replica-bias rectifier), sparse solver, 50 ps maximum step
     - search run 2 at ff_hot in the clean-clone run below, 4.65 us in about 15 minutes of wall
       time with eight runs on the machine
     - about 240 ms

The logic is most of the whole-circuit cost. It holds 640 of the netlist's transistors (89 cells,
8 flip-flops), against about 150 devices in the analog blocks, and its cost per Newton iteration
is about 2.5 ms. A larger maximum step gains little, because the step is limited by the
truncation error, not by the maximum. The idle comparator also forces short steps: in the
leakage deck it took 37 of 92 CPU seconds for 8 us with no RF.

Benches
-------

The times are wall-clock minutes of each run in the clean-clone run of ``.ci/run`` of commit
fdae86e on 2026-12-24, read from the file times of the run folders. signoff ran up to eight
simulations at once on the eight cores. The build and unit tests took under a minute, the spec
check 24 minutes (21:16 to 21:40), and the fault body_to_ground, which reruns the harvest at
-15 dBm at every corner, 24 minutes (21:40 to 22:03). The whole run took 48 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - harvest, -15 dBm
     - 21.4 (failed after 8 settling rounds)
     - 8.0 (failed, no start-up)
     - 8.2
   * - harvest, -5 dBm
     - 5.3
     - 8.1
     - 4.7
   * - harvest, -20 dBm
     - 7.2 (failed)
     - 7.3 (failed)
     - 15.8 (failed)
   * - search (settling, then the whole circuit)
     - 21.6 (failed in the settling)
     - 8.1 (failed in the settling)
     - 22.5 (7.3 settling, 15.2 whole circuit)
   * - rail
     - 2.2
     - 1.9
     - 2.0
   * - decide
     - 1.2
     - 1.6
     - 1.1
   * - leakage
     - 0.6 (failed, not settled)
     - 0.5 (failed)
     - 0.6 (failed)
   * - offset, 30 samples
     - 10.1 in all
     -
     -
   * - bank
     - under 0.1
     - under 0.1
     - under 0.1

The sum of the simulation wall time of the spec check, each run counted once, is about 160
minutes. The long poles are the harvest at tt and -15 dBm and the search at tt, whose settling
rounds follow the rectifier's slow settling, and the whole-circuit run at ff_hot. The runs that
failed stopped early, so a rectifier that settles at every corner will make the spec check
longer, not shorter: a tt search that finishes its settling adds about 15 minutes of whole-circuit
run to the 21.6 minutes above. CI stays over its 45-minute bound, and the item is open in
signoff/pending.
