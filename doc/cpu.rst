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
   * - rectifier and bank with the idle samplers and comparator on vout (the harvest bench's
       fixed-code deck), sparse solver, 50 ps maximum step
     - copy of the harvest step run at tt of the clean-clone run of 5e4b601, 200 ns, machine quiet
     - 53 ms
   * - rectifier and bank alone, the same deck without the samplers and comparator
     - the same copy
     - 13 ms

The logic is most of the whole-circuit cost. It holds 640 of the netlist's transistors (89 cells,
8 flip-flops), against about 150 devices in the analog blocks, and its cost per Newton iteration
is about 2.5 ms. A larger maximum step gains little, because the step is limited by the
truncation error, not by the maximum. The idle comparator also forces short steps: in the
leakage deck it took 37 of 92 CPU seconds for 8 us with no RF.

Benches
-------

The times are wall-clock minutes of each run in the clean-clone run of ``.ci/run`` of commit
4dc5488, read from the file times of the run folders. signoff ran up to eight runs at once, and
the harvest and search benches run their settling approaches and their start-up and step runs
side by side, so the machine reached a load of 30 to 47 during the first hour. In that hour
scratch runs outside CI also shared the machine (the offset search, two search runs; the
crossings, twelve short runs; the start of the far-start runs), so the times are long by an
amount that was not measured. The build and unit tests took under a minute, the spec check
71 minutes (01:07 to 02:18), and the fault body_to_ground, which reruns the search at tt, 29.5 minutes after it
(02:18 to 02:48), so the whole run took about 101 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - harvest, -15 dBm
     - 59.2
     - 44.3 (failed after 10 settling rounds)
     - 59.1
   * - harvest, -5 dBm
     - 15.6
     - 14.2
     - 27.8
   * - harvest, -20 dBm
     - 24.0 (failed, no code started)
     - 10.7 (failed, no code started)
     - 17.5
   * - search (settling, then the whole circuit)
     - 70.6
     - 36.2 (failed in the settling)
     - 66.4
   * - rail (25 ps)
     - 4.7
     - 4.4
     - 4.4
   * - decide
     - 3.4
     - 3.9
     - 2.9
   * - leakage
     - 3.7
     - 4.2
     - 3.7
   * - offset, 30 samples
     - 9.4 in all
     -
     -
   * - bank
     - under 0.1
     - under 0.1
     - under 0.1

The sum of the runs' wall times is about 490 minutes. The CPU time of each process was not
recorded in this run; with the side-by-side approach runs it is larger than the wall time.

The long poles are the harvest at -15 dBm and the search, whose settling rounds follow a slow
mode of the rectifier's bias, and the whole-circuit run, which took about 40 minutes of wall
time at tt with the machine loaded against about 15 minutes alone. A first clean-clone run with
the harvest at 25 ps was stopped after 25 minutes with most settling runs unfinished. CI stays
over its 45-minute bound, and the item is open in signoff/pending. A faster settling of the bias
is the way to shorten it without dropping a corner or a row.
