Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and it was fixed where they showed a failing case. A second review of the plan added four
cases. The table keeps each case, the fix and the run that covers it. Results are those of the clean-clone CI run recorded in the README unless a row says otherwise.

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
     - 0.56 mV at every corner, met
   * - R2
     - ``done`` is sampled by the edge that clears it, so every step can read as a fall.
     - serious
     - The comparator latch holds ``up`` and ``done`` until the next rising edge of its clock.
     - search bench, row undecided (undecided_clocks at most 0) at every corner
     - 0 at ss_cold; tt and ff_hot not measured yet (time-out)
   * - R3
     - PMOS comparator pair and transmission gate out of range at ss_cold for vout near 1 V.
     - serious
     - Each sampler halves its level by charge sharing; search range 0.2 V to 1.2 V.
     - decide bench at 0.2, 0.5, 0.8 and 1.2 V, row decide_time (decide_ns at most 50) at every corner
     - 31.9 ns worst (ss_cold), met at every corner
   * - R4
     - A dead comparator still passes search_clocks from one code below the best.
     - serious
     - undecided_clocks printed and held at 0; far starts as a make target.
     - search bench row undecided; ``make far-start`` (b-3 and b+3) is written but has not been run;
       the Icarus self-check covers a dead comparator on the RTL and the synthesised netlist
     - Icarus: 17 passed, 0 failed (``make unit``)
   * - R5
     - Leakage read at the metastable point of a symmetric netlist reads far too high.
     - serious
     - vout held at 1.0 V, RF at -15 dBm for 2 us then removed with a 5 ns ramp, repeated half a
       period later, larger kept; the symmetric start printed beside it.
     - leakage bench at every corner, 85 C
     - unmet: 1.8 to 2.6 uA at tt and ff_hot, still changing 60 us after the RF stops; listed
   * - R6
     - Off bank switch nodes reach 2.4 V to 2.55 V at -5 dBm.
     - serious
     - Off switch nodes biased by a follower one threshold below vstore.
     - harvest bench, row device_stress (vmax_device at most 1.98 V at -5 dBm) at every corner
     - unmet at ff_hot (2.009 V); 1.85 V at tt; listed
   * - R7
     - The -15 dBm chain did not close.
     - serious
     - Chain restated with the balun at most 1 dB and the bank at least 50 kohm.
     - harvest prints vdiff_peak and prect_uw; bank bench prints capacitance and parallel resistance
       at every code (rows bank_range, bank_lsb, bank_steps, bank_loss)
     - 0.494 V peak and 8.0 uW into the rectifier at tt; bank loss 39.6 kohm at ss_cold, listed
   * - R8
     - The model had no transistor data at the pad extremes.
     - serious
     - Staircases at pad 0.8, 1.0 and 1.2 pF, agreement checked at 0.9 and 1.1 pF.
     - model bench, rows model_table and model_agreement
     - not built yet (the model comes later; listed in signoff/pending)
   * - R9
     - The whole-circuit run exceeds its CPU budget.
     - serious
     - Search bench as two runs, rst_n released after 1 us, stop at the eighth edge, few flip-flops.
     - doc/cpu.rst
     - see doc/cpu.rst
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
     - 6.77 uW at tt from signoff sim of the search bench, missed and listed in signoff/pending; 2.54 uW at ss_cold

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
     - still open: the row is unmet, see signoff/pending
   * - 2
     - Halving doubles the comparator offset at vout, and no search run includes mismatch.
     - serious
     - Offset cancellation before the search, and search and model runs with plus and minus
       3 sigma of residual offset, are not built.
     - none yet
     - still open, listed in signoff/pending
   * - 3
     - Capacitance-only extraction hides the RF wiring loss that decides the -15 dBm row.
     - serious
     - When rectifier and cap_bank are drawn, their RF nets get resistance (or series resistors
       from the drawn routes and vias) in the extracted benches.
     - none yet
     - not built yet (no layout), listed in signoff/pending
   * - 4
     - Search power averaged over locked clocks passes a circuit that draws too much while it
       searches.
     - serious
     - p_store_uw is the mean from the first falling edge after rst_n rises to the edge at which
       locked rises, and the figure fails when locked never rises.
     - search bench; benches/tests/test_search.py checks the window and the missing lock
     - fixed
