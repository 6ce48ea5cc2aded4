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
   * - rectifier and bank alone, schematic (the harvest bench's approach runs, 480 RF cycles)
     - mean of the 40 such runs at tt, -15 dBm, in the clean-clone run of 36d6671
     - 14 ms
   * - rectifier and bank alone, extracted with route resistance and pocket junctions (the same
       runs)
     - mean of such runs of ``signoff sim signoff/coorec.toml harvest --corner tt --at
       prf_dbm=-15 --at rload=100000`` on 2026-12-25, other runs on the machine
     - 22 ms

The staircase run of the harvest bench at tt (16 codes, rectifier and bank alone) took 89 CPU
seconds on the schematic. On the extracted netlists it took 208 seconds as first extracted, 176
seconds with parallel capacitors joined, and 134 seconds with the bank's switch fingers joined as
well (scratch copies of one staircase deck, run one after another). With the extracted rectifier
and the schematic bank it took 114 seconds.

The logic is most of the whole-circuit cost. When these costs were taken it held 640 of the
netlist's transistors (89 cells, 8 flip-flops), against about 150 devices in the analog blocks,
and its cost per Newton iteration was about 2.5 ms. The routed logic with the probe step now holds
930 (163 cells, 9 flip-flops). A larger maximum step gains little, because the step is limited by the
truncation error, not by the maximum. The idle comparator also forces short steps: in the
leakage deck it took 37 of 92 CPU seconds for 8 us with no RF.

Benches
-------

The times below are from the clean-clone run of ``.ci/run`` of commit 263d223 on 2026-12-25,
with the rectifier and the cap bank extracted, the routed logic of 930 transistors, an empty HOME
and no other runs on the machine, read by ``python3 tools/cpu_times.py build/signoff/coorec`` in
the clone. Wall minutes run from the first to the last file of each run folder. Processor minutes
are the sums of cpu_seconds.txt, in which the command benches (harvest, search, leakage, model)
record each ngspice run's processor time; the deck benches that signoff runs itself (rail, decide,
offset, bank) record none, and neither do the logic and flow benches, which run no ngspice.

.. list-table:: Wall minutes (processor minutes)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - harvest, -15 dBm
     - 15.1 (21.2), failed after 10 settling rounds
     - 11.9 (14.7), failed after 10 settling rounds
     - 16.4 (16.1)
   * - harvest, -5 dBm
     - 8.8 (8.9)
     - 10.7 (11.3)
     - 8.1 (8.4)
   * - harvest, -20 dBm
     - 4.3 (2.2), no code started
     - 4.3 (2.3), no code started
     - 14.6 (22.1)
   * - search (settling, then the whole circuit)
     - 11.9 (12.6), failed in the settling
     - 12.0 (14.9), failed in the settling
     - 58.7 (41.5)
   * - model
     - 20.3 (44.1)
     - 16.4 (25.7)
     - 18.8 (36.4)
   * - rail (25 ps)
     - 11.4
     - 10.7
     - 10.5
   * - decide
     - 5.5
     - 6.2
     - 4.0
   * - leakage
     - 5.0 (5.3)
     - 5.4 (5.2)
     - 5.1 (4.9)
   * - offset, 30 samples
     - 0.6 to 1.0 a sample
     -
     -
   * - bank
     - under 0.1
     - under 0.1
     - under 0.1
   * - logic (no corner)
     - 0.8
     -
     -
   * - flow (no corner)
     - 2.6
     -
     -

The whole run took 85.3 minutes (5116 s): the spec check of signoff/coorec.toml 58.8 minutes
(3528 s), then its faults 24.9 minutes (1491 s), of which the model bench's rerun at three corners
for bank_bits_reversed is most, and the build, the flow, the layouts, their extraction, the unit
tests and the runs of signoff/rectifier.toml and signoff/cap_bank.toml about 1.6 minutes
together. The recorded ngspice processor time is 297.7 minutes in the spec check. The clean-clone run of
339aad7, which changed only the pending list and documents, took 85.6 minutes (5134 s). The
clean-clone run of 4047afa on 2026-12-26, after a change of bench code that left every deck as it
was, gave the same table in 92.9 minutes: the spec check 68.7 minutes (4119 s), as long as the
search at ff_hot (46.5 processor minutes), and the faults 22.6 minutes (1355 s). The run of
61b4e7d, which changed only documents, took 98.0 minutes (5882 s): the spec check 74.0 minutes
(4440 s), the search at ff_hot 49.1 processor minutes, and the faults 22.4 minutes (1346 s).

The model bench's cost is the settling of its 48 staircase levels (doc/model.rst), of which 30
to 88 ngspice runs go to levels that still move after their 800 ns step. The search at ff_hot
took 41.5 processor minutes against 31.3 in the run of 01f7663, because the routed logic with the
probe step has 930 transistors against 636, and it sets the length of the spec check.

The schematic run of commit 36d6671, before the layout, took 31 minutes, with the search at tt
as its long pole (28.2 minutes). On the extracted netlists the searches at tt and ss_cold stop
in their settling, and the search at ff_hot, the only one that reaches the whole circuit, takes
43.2 minutes of wall time and sets the length of the run.

On the schematic the long pole was the search at tt and ff_hot: about 5 minutes of settling on the rectifier and
bank alone and then the whole circuit over 4.65 us, of which the logic's 640 transistors take
most (see the cost per RF cycle). The harvest benches took 2.4 to 13.2 minutes once the
staircase and the first settling rounds run without the idle samplers and comparator and the
start-up run stops once it has passed its level (whole-circuit design notes, settling runs on
the rectifier and bank alone). The clean-clone run of 4dc5488, before these changes, took about
101 minutes (spec check 71 minutes, the fault, then on function_tt, 29.5 minutes), with scratch
runs on the machine during its first hour; the harvest at -15 dBm then took 59 minutes of wall
time at tt and the search 71 minutes.
