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
     - copy of the harvest step run at tt of the unfinished clean-clone run of 5e4b601, 200 ns,
       machine quiet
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

The times below are from the clean-clone run of ``.ci/run`` of commit 36d6671 on 2026-12-25,
with an empty HOME and no other runs on the machine, read by ``python3 tools/cpu_times.py
build/signoff/coorec`` in the clone. Wall minutes run from the first to the last file of each run
folder. Processor minutes are the sums of cpu_seconds.txt, in which the command benches (harvest,
search, leakage) record each ngspice run's processor time; the deck benches that signoff runs
itself (rail, decide, offset, bank) record none, and their one ngspice run's wall time stands in
for it, an upper bound, since signoff ran up to eight benches at once and each of the harvest
and search benches runs up to six settling runs side by side.

.. list-table:: Wall minutes (processor minutes)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - harvest, -15 dBm
     - 13.2 (18.3)
     - 6.6 (8.5), failed after 10 settling rounds
     - 8.6 (8.9)
   * - harvest, -5 dBm
     - 5.1 (5.3)
     - 5.0 (5.3)
     - 4.2 (5.1)
   * - harvest, -20 dBm
     - 2.8 (1.3), no code started
     - 2.4 (1.3), no code started
     - 5.9 (9.2)
   * - search (settling, then the whole circuit)
     - 28.2 (24.9)
     - 6.6 (8.5), failed in the settling
     - 25.4 (19.4)
   * - rail (25 ps)
     - 4.1
     - 4.1
     - 4.1
   * - decide
     - 2.5
     - 3.0
     - 2.2
   * - leakage
     - 3.9 (3.7)
     - 4.1 (4.1)
     - 3.4 (3.5)
   * - offset, 30 samples
     - 17.0 in all, 0.4 to 0.9 a sample
     -
     -
   * - bank
     - under 0.1
     - under 0.1
     - under 0.1

The whole run took 31 minutes from the clone to its last line (07:02 to 07:33): the build and
unit tests under a minute, the spec check 28.2 minutes (1692 s as signoff reports it), and the
fault body_to_ground, which reruns pce_m5 with three harvest runs at -5 dBm, 3.0 minutes (177 s;
2.9 minutes of wall time and 5.3 to 5.5 processor minutes a run). The recorded ngspice processor
time is 127.1 minutes in the spec check and 16.3 minutes in the fault run; with the deck benches'
wall times (37 minutes) the simulation CPU of the whole run is at most about 180 minutes, which a
machine with two cores would take at least about 90 minutes to run. The clean-clone run of the
earlier commit 37b8aa9, with the same figures, took 29 minutes (spec check 25.9 minutes).

The long pole is the search at tt and ff_hot: about 5 minutes of settling on the rectifier and
bank alone and then the whole circuit over 4.65 us, of which the logic's 640 transistors take
most (see the cost per RF cycle). The harvest benches take 2.4 to 13.2 minutes now that the
staircase and the first settling rounds run without the idle samplers and comparator and the
start-up run stops once it has passed its level (whole-circuit design notes, settling runs on
the rectifier and bank alone). The clean-clone run of 4dc5488, before these changes, took about
101 minutes (spec check 71 minutes, the fault, then on function_tt, 29.5 minutes), with scratch
runs on the machine during its first hour; the harvest at -15 dBm then took 59 minutes of wall
time at tt and the search 71 minutes.
