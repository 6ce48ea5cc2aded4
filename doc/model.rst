Real-number model and its bench
===============================

The model (model/coorec_model.sv, described in model/README.md) stands for the analog part of
Coorec around the unchanged search logic. The output is a function of the total capacitance across
the legs, half the pad capacitance of each leg plus the bank's capacitance at the present code,
read from a table of settled transistor levels. After a code step the output approaches the new
level with one time constant. Both samplers take half of the output and droop in hold, and the
comparator compares them with its offset after a fixed decision time.

Every parameter comes from transistor runs that the model bench (benches/model.py) makes at the
run's corner, on the extracted rectifier and bank, at -15 dBm into 100 kohm:

=====================  ==================================================================
Parameter              Transistor run
=====================  ==================================================================
curve                  staircases over codes 0 to 15 at pad 0.8, 1.0 and 1.2 pF per leg
bank                   the bank alone, capacitance across the legs at 800 MHz by code
tau_ns                 the staircases' code steps, each timed toward its settled level
half, droop_v_per_us   one sampler tracking 0.6 V for 200 ns, then holding for 1 us
offset_mv              the offset bench's deck behind both samplers, nominal devices
=====================  ==================================================================

Settled table
-------------

Each staircase holds every code for 800 ns. A level counts as settled when it moved by no more
than 1% (or 1 mV) over the last 400 ns of its hold. A level still moving runs on at its own code
from its own end state, 960 cycles a round with the output held for the first 64 cycles while the
match network rings up, until it rests. After eight rounds a level that still moves fails the
bench. The points of the three pads are merged by total capacitance, and points closer than 0.5 fF
are averaged.

The model then searches from every start code with the pad 20% low and 20% high (settle_clocks,
vout_ratio_pct), and from every start code at pad 0.8, 1.0 and 1.2 pF with the comparator offset
moved by plus and minus three times the offset bench's sigma at tt (4.77 mV at the comparator's
inputs), printed as offset_settle_clocks, offset_ratio_pct and offset_unlocked and listed one line
a search in offset_searches.txt of the run folder. At pad 0.9 and 1.1 pF the transistors run, by
the same settling rule, at the codes that the model holds there and at the model's best code and
its neighbours. vout_error_pct is the largest error of the model at the held codes and
table_error_pct the largest at all of those codes.

Design notes
------------

**The staircase does not settle in a few hundred nanoseconds.** A first bench held each code for
400 ns and read the up and down staircases of the same pad. At tt the two disagreed by up to 40%
on the slopes of the peak (pad 1.0 pF, code 6: 0.305 V up and 0.203 V down), and the levels at the
far codes still carried the start state. Holding each code for 1.5 us left 24 of 48 levels at tt
still moving by more than 1% over the last 400 ns, and a first-order fit through three window
means gave corrections of up to 70% with time constants of 0.6 to 3 us. The slow part is the bias
network, not vout's 2 pF: the negative rail swings between -0.06 and -0.22 V as the code moves the
rf level, and the stage outputs s1 and s2 float at 0.1 to 0.2 V at far codes where vout is a few
millivolts (staircase states at tt, scratch runs of ``signoff sim signoff/coorec.toml model`` on
2026-12-25). Fits were not kept, because a fitted level is not a settled one. The bench now runs
each moving level on at its own code until it rests, which costs about 40 processor minutes a
corner.

**A search that starts on a flat tail stops at its start.** At pad 1.2 pF the output beyond code 6
is flat to within 0.1 to 2 mV at every corner, below the comparator's resolution, so the first step
and the reversal both read as falls and the search locks at its start code. With the plan's
hill-climb the worst output ratio was 2.2% at ff_hot and 0.18% at ss_cold (scratch runs named
above), against the row's 90%. The same runs with the comparator offset at plus three sigma walked
through the tails and found the peak, but took up to 30 clocks, while at minus three sigma every
search from a tail locked at its start.

Results
-------

The figures below are from the model bench in the clean-clone run of commit 263d223 on
2026-12-25 (the README's run). The transistor parts are on the extracted rectifier and bank.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - settle_clocks (model_settle, at most 24)
     - 11
     - 12
     - 16
   * - vout_ratio_pct (model_ratio, at least 90)
     - 2.04
     - 100
     - 99.63
   * - vout_error_pct (model_agreement, at most 10)
     - 18.94
     - 12.22
     - 1.63
   * - table_error_pct (model_table, at most 10)
     - 18.94
     - 23.38
     - 1.63
   * - tau_ns
     - 492.5
     - 318.8
     - 215.6
   * - samplers' halving, droop (mV/us)
     - 0.4986, -0.011
     - 0.5006, -0.013
     - 0.5004, 0.021
   * - comparator trip, nominal (mV at its inputs)
     - 0.029
     - 0.093
     - 0.149
   * - offset searches at plus and minus 3 sigma: worst clocks, worst ratio (%)
     - 27, 68.4
     - 30, 0.18
     - 23, 93.1
   * - processor minutes (wall minutes)
     - 44.1 (20.3)
     - 25.7 (16.4)
     - 36.4 (18.8)

Near the peak the model agrees with the transistors within 6% at tt, 10% at ss_cold and 1.6% at
ff_hot. The larger errors come from two places. At tt the searches from starts beyond the peak at
pad 0.9 and 1.1 pF lock on a bump of the tail (codes 13 and 14, 8 to 10 mV), and there the
model's level, read from the other pads at the same total capacitance, is 17% to 19% high. At
ss_cold the output at pad 1.1 pF and code 0 is 0.0645 V against the table's 0.0795 V at the same
total capacitance, so at low levels the output is not a function of the total capacitance alone.
A likely cause, not checked by a run, is that the pads load each leg to vss while the bank sits
across the legs, and the two are equivalent only while the legs swing exactly in antiphase.

With the fault bank_bits_reversed (bits 0 and 3 swapped) the same run's fault runs gave
model_ratio 2.08%, 0.28% and 26.0% at tt, ss_cold and ff_hot. signoff counts no catch, because the
row already fails at tt without the fault (signoff/pending).

Record over the pad range
-------------------------

``make model-record MODEL_RUN=build/signoff/coorec/spec/model`` runs the model from every start
code at pad 0.80 to 1.20 pF in 0.02 pF steps on the tables of one model bench run. On the tables of
the run above (336 searches a corner with the table's offset, 672 at plus and minus 3 sigma) it
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Table offset: worst clocks, worst ratio, searches missing 24 clocks or 90%
     - Plus and minus 3 sigma: worst clocks, worst ratio, misses
   * - tt
     - 14, 2.0%, 49
     - 27, 68.4%, 46
   * - ss_cold
     - 13, 0.4%, 11
     - 30, 0.1%, 201
   * - ff_hot
     - 17, 99.6%, 0
     - 23, 8.9%, 1

Between the table's pads the searches at ss_cold miss in two ways. Four lock one code beside the
peak at 87% of the best output, and seven take a probe that beats the start by a fraction of a
millivolt on the tail (0.8 mV against 0.3 mV) and climb on the tail from there.
