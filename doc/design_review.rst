Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and it was fixed where they showed a failing case. A second review of the plan added four
cases. The table keeps each case, the fix and the run that covers it. Results are those of the clean-clone run of commit 36d6671, on the schematic before the layout, unless a row names another run; the README's table is from the later run of 01f7663 on the extracted rectifier and bank.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 22 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Comparator kickback onto one hold capacitor swamps the step between adjacent codes.
     - serious
     - Two identical samplers on the two comparator inputs, so the kick is common mode.
     - decide bench, row kickback_offset (offset_mean_mv at most 3 mV) at every corner; search_clocks
     - kickback_offset 0.56, 0.56 and 1.69 mV at tt, ss_cold and ff_hot, met; search_clocks
       code_error 0 at tt and ff_hot, no figure at ss_cold (settling failed), listed
   * - R2
     - ``done`` is sampled by the edge that clears it, so every step can read as a fall.
     - serious
     - The comparator latch holds ``up`` and ``done`` until the next rising edge of its clock.
     - search bench, row undecided (undecided_clocks at most 0) at every corner
     - undecided_clocks 0 at tt and ff_hot; no figure at ss_cold, where the search's settling
       failed; listed
   * - R3
     - PMOS comparator pair and transmission gate out of range at ss_cold for vout near 1 V.
     - serious
     - Each sampler halves its level by charge sharing; search range 0.2 V to 1.2 V.
     - decide bench at 0.2, 0.5, 0.8 and 1.2 V, row decide_time (decide_ns at most 50) at every corner
     - decide_time 8.3, 32.9 and 4.4 ns at tt, ss_cold and ff_hot, met
   * - R4
     - A dead comparator still passes search_clocks from one code below the best.
     - serious
     - undecided_clocks printed and held at 0; far starts as a make target.
     - search bench row undecided; ``make far-start`` (b-3 and b+3) at every corner; the Icarus
       self-check covers a dead comparator on the RTL and the synthesised netlist
     - Icarus: 17 passed, 0 failed (``make unit``); far starts at ff_hot both ways and at tt from b+3
       locked on b with code_error 0; at tt from b-3 and at ss_cold the settling failed before
       the search (whole-circuit design notes); listed
   * - R5
     - Leakage read at the metastable point of a symmetric netlist reads far too high.
     - serious
     - vout held at 1.0 V, RF at -15 dBm for 2 us then removed with a 5 ns ramp, repeated half a
       period later, larger kept; the symmetric start printed beside it.
     - leakage bench at every corner, 85 C
     - 1.05, 0.77 and 1.68 nA at tt, ss_cold and ff_hot, each settled and equal to the operating
       point with the RF absent, met
   * - R6
     - Off bank switch nodes reach 2.4 V to 2.55 V at -5 dBm.
     - serious
     - Off switch nodes biased by a follower one threshold below vstore.
     - harvest bench, row device_stress (vmax_device at most 1.98 V at -5 dBm) at every corner
     - off switches within 1.42 V; 2.009 V at ff_hot on an on switch; listed
   * - R7
     - The -15 dBm chain did not close.
     - serious
     - Chain restated with the balun at most 1 dB and the bank at least 50 kohm.
     - harvest prints vdiff_peak and prect_uw; bank bench prints capacitance and parallel resistance
       at every code (rows bank_range, bank_lsb, bank_steps, bank_loss)
     - bank loss 74.4, 53.7 and 86.3 kohm at tt, ss_cold and ff_hot, met; 0.468 V differential
       peak and 10.2 uW into the rectifier at tt, -15 dBm
   * - R8
     - The model had no transistor data at the pad extremes.
     - serious
     - Staircases at pad 0.8, 1.0 and 1.2 pF, agreement checked at 0.9 and 1.1 pF.
     - model bench, rows model_table and model_agreement
     - model_table 18.94%, 23.38% and 1.63%, model_agreement 18.94%, 12.22% and 1.63% at tt,
       ss_cold and ff_hot in the clean-clone run of 263d223; within 6% near the peak at tt; listed
   * - R9
     - The whole-circuit run exceeds its CPU budget.
     - serious
     - Search bench as settled runs of rectifier and bank, then the whole circuit from the settled
       state, rst_n released at the first rising edge, stop one clock after the lock.
     - doc/cpu.rst
     - search at tt 28.2 minutes of wall time, the whole CI run 31 minutes (doc/cpu.rst)
   * - R10
     - A carry reads as a fall while bit 3's nodes settle.
     - minor
     - Each bit's bias settles within 100 ns.
     - harvest staircase read 500 ns after the 7-to-8 carry at tt and ss_cold
     - recorded in the RF core design notes; at -15 dBm the reading follows the slow start-up
   * - R11
     - Bank recharge missing from the power budget.
     - minor
     - 1 uW carried for bank recharge.
     - search bench, row search_power at typical
     - search_power 4.66 uW at tt with the bank's share 0.54 uW, met; bank share 2.00 uW at
       ff_hot

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 22 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - A rectifier without threshold compensation cannot reach 0.5 V at -15 dBm (gate drive near
       0.3 V against thresholds of 0.5 V to 1 V).
     - serious
     - Gates on their own MIM capacitors from the opposite leg (attempt 2, clamped; attempt 3,
       biased from vstore by replica devices), recorded in the RF core design notes.
     - harvest bench rows vout_m15 and function through the search bench
     - replica bias built; vout_m15 0.533 V at tt and 0.598 V at ff_hot, function 0.595 V and
       0.627 V; neither settles at ss_cold; listed
   * - 2
     - Halving doubles the comparator offset at vout, and no search run includes mismatch.
     - serious
     - Search runs with plus and minus 3 sigma of comparator offset; offset cancellation only if
       they miss the search rows.
     - ``make offset-search`` (search at tt with one comparator input device shifted by plus and
       minus 14.3 mV); the model's runs come with the model
     - both searches at tt locked on b with code_error 0 (comparator design notes), so no
       cancellation is added; the model's runs are not built (model rows in signoff/pending)
   * - 3
     - Capacitance-only extraction hides the RF wiring loss that decides the -15 dBm row.
     - serious
     - The layout scripts record every RF route (width, length, cut counts), and layout/annotate.py
       puts the route resistance into the extracted netlists that every bench simulates.
     - layout/route_resistance.py and layout/annotate.py with their tests in ``make unit``;
       every extracted bench (doc/extraction.rst)
     - route resistance in every extracted bench; with it bank_loss reads 38.0, 28.5 and 47.6 kohm
       at tt, ss_cold and ff_hot in the clean-clone run of 01f7663 (66.2, 51.0 and 75.3 kohm
       without it, from a copy), listed with vout_m15 and pce_m5
   * - 4
     - Search power averaged over locked clocks passes a circuit that draws too much while it
       searches.
     - serious
     - p_store_uw is the mean from the first falling edge after rst_n rises to the edge at which
       locked rises, and the figure fails when locked never rises.
     - search bench; benches/tests/test_search.py checks the window and the missing lock
     - fixed

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms, its benches and measurement code were run
with planted bugs, and short decks confirmed each case. The plan's rectifier bias, benches and
budgets were revised from it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 22 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - F1
     - The whole-circuit run used KLU with device bypass, which gave an operating point with vstore
       at 0.79 V and 83 mA from the rail at ss_cold, and a tt output of 0.774 V against 0.684 V
       with the default solver.
     - serious
     - Every bench on the default solver without bypass. A bench that holds vstore fails when
       vstore at the start is not within 1% of vdd.
     - search, harvest and leakage benches at every corner; tests of the supply check in
       benches/tests
     - fixed: no bench uses KLU or bypass, and every bench that holds vstore checks it at the start; tests fail a run that starts at 0.79 V
   * - F2
     - The kit's pw2dn and ps2dn diodes draw current in transient that never leaves the other
       terminal (3.8 uA for a lone 30 um2 pw2dn at constant bias), which raised vout at tt from
       0.403 V to 0.448 V and doubled the CPU time.
     - serious
     - Every pocket junction is kept as its capacitance at the operating bias.
     - tests/junction/run.sh in ``make unit`` prints the kit diodes' imbalance and fails unless the
       stand-in balances
     - kit pw2dn 3.81 uA and ps2dn 15.3 uA that do not leave the other terminal; stand-in balanced to 0 A; pocket junctions of the rectifier are capacitors, in the extracted netlist too (layout/annotate.py adds them from the drawn pockets, and stops the build if Magic's extraction holds a junction device; it holds none)
   * - F3
     - Every harvest level was read at the end of a 500 ns staircase step while the output still
       rose, so the best code and every harvest figure followed the staircase's history.
     - serious
     - The staircase only ranks the codes. The best code and its neighbours are run at a fixed
       code from below and above and count only when both agree within 1%.
     - harvest and search benches; tests of the settling rule in benches/tests
     - fixed in the benches: a warm two-pass staircase ranks, approaches from both sides settle, first on the rectifier and bank alone and then with the idle load; in the clean-clone run tt and ff_hot settle (0.533 V and 0.598 V at -15 dBm), ss_cold does not settle in 10 rounds; listed
   * - F4
     - The PMOS gates have no drive at ss_cold (threshold 0.94 V against a 0.76 V to 0.87 V
       source-gate peak), so the output stayed near 0.2 V.
     - serious
     - PMOS gates biased one replica Vsg below the stage output from a negative rail made from the
       RF.
     - harvest at ss_cold, rows vout_m15 and function
     - built; ss_cold reaches about 0.31 V at code 8 (between 0.307 and 0.317 V, not settled) against 0.5 V, the rail giving only -0.23 V; listed with three recorded attempts
   * - F5
     - With the RF removed the NMOS bias from vstore stays on, so each stage conducts in reverse
       (about 340 nA a branch at ff_hot), and the bench kept the larger signed reading.
     - serious
     - Gate DC returns to the sources, references enabled only with RF, the magnitude judged, and
       the operating point with the RF absent printed beside the transient.
     - leakage bench at every corner
     - fixed: the leakage bench continues with the RF stopped until three readings agree and checks the operating point; 1.05, 0.77 and 1.68 nA at tt, ss_cold and ff_hot, met
   * - F6
     - Storage power 6.77 uW at tt, about 3.3 uW of it recharging the bank's off nodes at 1.49 V
       after a carry, and hold_now tracking after the lock.
     - serious
     - Bank off level near 0.6 V to 0.8 V, hold_now stopped by locked, each block's share printed.
     - search bench at tt (search_power and the shares p_rect_uw, p_bank_uw, p_samplers_uw,
       p_cmp_uw, p_logic_uw); RTL self-check of sample_now after the lock
     - fixed at tt: search_power 4.66 uW (rectifier 1.34, bank 0.54, samplers 0.69, comparator 0.63, logic 1.46 uW), met; the RTL self-check of sample_now after the lock passes
   * - F7
     - Each sampler pulls vout down by about 9% when it reconnects, and the decide bench drove vout
       through 20 kohm, so the difference never showed.
     - serious
     - The decide bench drives vout through the rectifier's output resistance.
     - decide bench, kickback_offset and decide_time at every corner
     - fixed: stacked hold pair in each sampler, decide bench with the search's hold_best timing; decide_time 8.3, 32.9, 4.4 ns and offset_mean_mv 0.56, 0.56, 1.69 mV at tt, ss_cold, ff_hot, met
   * - F8
     - Planted bugs passed the tests: code_error read from the fifth edge, a moved vout window, and
       staircase timing typed beside the deck.
     - serious
     - Tests with a code two away at the fourth edge, a ramped vout, and the timing read from the
       deck's own parameters.
     - benches/tests
     - fixed; benches/tests/test_search.py has a code two away at the fourth edge, a ramped vout and a late or falling lock; the staircase timing is read back from the deck
   * - F9
     - The 0.42/20 um reference devices lie in a bin whose Pclm is negative at ss, and signoff
       turns the model check off.
     - moderate
     - Every new or changed size run once in plain ngspice with the model check on at each corner.
     - plain ngspice runs recorded in the RF core and bank design notes
     - the rectifier, bank, logic and the new sampler netlists ran in plain ngspice at every corner with no model-check error (warnings of negative Eta0 and Pdibl in some kit bins); 0.42/20 um devices removed
   * - F10
     - The logic's transistor netlist had no junction areas, so search_power read low.
     - moderate
     - Junction areas estimated from the cell layouts by the netlist generator.
     - tools/tests; search bench at tt
     - ad, as, pd and ps estimated from width and shared diffusion by tools/verilog_to_spice.py, with five tests
   * - F11
     - README, pending list and review table disagreed.
     - minor
     - Every figure taken from one run's report.
     - README, signoff/pending, this table
     - fixed: README, signoff/pending and this table take their figures from the clean-clone run of commit 36d6671
   * - F12
     - CI took 83 minutes, the search at ff_hot alone 81.
     - serious
     - Default solver without the diodes' current, the search stopped one clock after the lock,
       settled readings that start near the answer; CI at most 45 minutes.
     - doc/cpu.rst from the clean-clone run
     - met: the clean-clone run of 36d6671 took 31 minutes (spec check 28.2 minutes, the fault 3.0 minutes), with the settling runs first on the rectifier and bank alone and the start-up run stopped past its level; 101 minutes before these changes
   * - P1
     - One unloaded stage makes at most -0.55 V, while the PMOS gates need about -0.85 V at
       start-up.
     - critical
     - A negative rail pump of two or more stages reaching -1.0 V or lower with its real load,
       shown starting from 0 V at ss_cold.
     - rail bench, row neg_rail at every corner
     - rail at -0.204 V (tt) and -0.212 V (ff_hot), not settled at ss_cold (-0.232 V at 12 us), all at 25 ps; missed and listed
   * - P2
     - With no DC path the bias holds its peak after the RF stops, and after a code step the rail
       keeps the previous code's bias.
     - high
     - Gate DC returns to the sources, references enabled only with RF, the bias following the RF
       level in both directions.
     - leakage bench; settle_ns toward and away from the best code
     - gate returns built and the leakage settles; settle_ns 930 ns at tt and 300 ns at ff_hot, none at ss_cold; the slow part is the PMOS gate offset, three attempts recorded (RF core design notes); listed
   * - P3
     - The bias offset adds to every gate-drain peak, about 2.47 V at -5 dBm and ss_cold.
     - high
     - The offset shrinks as the swing grows.
     - harvest at -5 dBm, row device_stress at every corner
     - vmax_device 1.828 V at tt, 1.647 V at ss_cold, 2.009 V at ff_hot (an on bank switch at the full supply); listed
   * - P4
     - A slope rule passes any tail slower than 100 us.
     - high
     - Only agreement of both approaches within 1% counts, and the lower is reported.
     - tests of the settling rule in benches/tests
     - tests of the settling rule in benches/tests pass, including a true 0.47 V approached from 50% above, which fails
   * - P5
     - Settled readings at ss_cold could take 12 to 25 minutes a harvest run.
     - high
     - Approaches start near the answer, start-up from 0 V only at the best code, budgets from
       measured times.
     - doc/cpu.rst
     - the harvest at -15 dBm took 13.2, 6.6 (failed) and 8.6 minutes at tt, ss_cold and ff_hot in the clean-clone run of 36d6671 (doc/cpu.rst)
   * - P6
     - A settle limit of 800 ns lets hold_now read unsettled levels, a 3 sigma shift of one input
       device is not 3 sigma of offset, and a power row on part of the rail passes 6.77 uW.
     - minor
     - settle_ns at most 400, the shift sized to the comparator's 3 sigma, the power row on the
       whole draw from vstore.
     - harvest (settle_ns), search (p_store_uw), comparator offset runs at tt
     - settle_ns row at 400 ns and the power row on the whole draw are in place; the search at tt with the comparator shifted by plus and minus 14.3 mV (3 sigma of 4.77 mV) locked on the best code in both signs (comparator design notes)

Found by the model bench
------------------------

These cases came from the model bench's own runs, not from a review. The probe step changes the
search sequence of the plan, and that change has not yet had a review by anyone outside its design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 22 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - M1
     - Far from the peak the output is flat to within 0.1 to 2 mV, so a search started there reads
       its first step and its jump back as falls and locks at its start code (2.2% of the best
       output at ff_hot, 0.18% at ss_cold, pad 1.2 pF).
     - serious
     - A search that has seen no rise probes 4, 8 and 12 codes from its start before it locks
       (search logic, Probe).
     - model bench, rows model_settle and model_ratio; logic bench and the RTL self-check
     - model_ratio 100% at ss_cold and 99.63% at ff_hot, 2.04% at tt in the clean-clone run of
       263d223; the tail at tt is not flat but carries bumps of about 2 mV that read as rises, so
       those searches lock on a bump and do not probe; listed
   * - M2
     - Staircase levels still move by 1% to 8% over the last 400 ns of a 1.5 us hold, because the
       negative rail and the stage outputs settle with time constants of 0.6 to 3 us.
     - serious
     - Every level still moving runs on at its own code until it rests, at most eight rounds.
     - model bench
     - about 40 processor minutes a corner (doc/cpu.rst)
