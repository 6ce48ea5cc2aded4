Coorec datasheet
================

Coorec is an 800 MHz RF energy-harvesting rectifier IP for battery-free sensor tags, on SKY130. A
three-stage cross-coupled differential-drive CMOS rectifier charges a 2 pF MIM output capacitor
on vout. Every rectifier NMOS sits in a deep n-well pocket of its own with its body tied to its
source. The NMOS gates sit one replica Vgs above their stage inputs, and the PMOS gates one
replica Vsg below their stage outputs, taken from a negative rail that a two-stage pump makes from
the RF. A 4-bit switched MIM bank across the RF input retunes the match at wake-up. A hill-climb
search compares the output at each code with the output held from the best code so far, steps the
code once a clock toward higher output, and holds the best code.

.. image:: layout_rectifier.png
   :width: 45%
.. image:: layout_cap_bank.png
   :width: 45%

The rectifier (103,187 um2) and the cap bank (32,813 um2) are drawn in Magic and signed off on
their own (DRC, LVS, extraction). The sample-and-hold, the comparator and the search logic are
schematic, and the logic's netlist comes from the stock OpenROAD flow.

Ports
-----

==============  =========  ==========================================================================
Port            Direction  Function
==============  =========  ==========================================================================
rfp, rfn        input      differential RF after the pads
vout            output     rectified output, 2 pF on chip
vstore          supply     storage rail, 1.62 V to 1.98 V
vss             ground
clk             input      1 MHz search clock, edges of 1 ns or less at the pin
rst_n           input      low holds the code at code_init with both samplers tracking vout; the
                           search starts when it rises, in the high phase of clk
code_init[3:0]  input      start code of the search, held until locked rises
code[3:0]       output     present code, also the bank bits
locked          output     high once the search holds
==============  =========  ==========================================================================

Operating conditions
--------------------

=====================================  ==========================================================
Condition                              Range
=====================================  ==========================================================
RF frequency                           800 MHz, through an off-chip L-C match and balun
                                       (doc/match.rst)
available RF power                     -20 dBm to -5 dBm
pad capacitance of each leg to vss     1 pF, 0.8 pF to 1.2 pF
load on vout                           10 kohm to 100 kohm
vstore                                 1.62 V to 1.98 V
temperature                            -20 C to 85 C
output range of the search             0.2 V to 1.2 V
=====================================  ==========================================================

Above 1.2 V the tag's storage path must hold vout below vstore. The corners of every figure are
tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff,
1.98 V, 85 C, low resistance and capacitance).

Operation
---------

With RF present the rectifier charges vout, and the negative rail and the gate references
follow the RF level. The bank code sets the capacitance across the legs, and with it the match
and the output. While rst_n is low the code equals code_init and both samplers track vout.

The code register acts on each falling edge of clk, and the comparator fires after each rising
edge. At the first falling edge after rst_n rises, hold_best holds the output of the start code and
the code steps up by one (down from code 15). hold_now tracks vout through the low phase and holds
at the rising edge, and the comparator then decides whether the new code's output is higher. A rise
steps on in the same direction. The first fall turns the direction and jumps two steps back past
the best code, and the second fall returns to the best code and raises locked. A step beyond code 0
or 15 counts as a fall, and so does a clock in which the comparator gives no done, so a metastable
comparator can only stop the search early. Started one code below the best code b, the code is b,
b+1, b-1 and b, with locked high at the fourth falling edge.

A search that has seen no rise where it would lock probes the codes 4, 8 and 12 away from its
start, because far from the peak the output is flat to below the comparator's resolution. The first
probe that reads as a rise becomes the best code and the climb goes on from it. If every probe
reads as a fall the code returns to the start. The search logic reference (doc/logic.rst) gives the
whole sequence.

Results
-------

Every figure below is the worst over the corners tt, ss_cold and ff_hot in the clean-clone run of
``.ci/run`` of commit 263d223 on 2026-12-25, unless it names a corner. The whole circuit and the
harvest benches run the extracted rectifier and bank with the schematic samplers and comparator
and the routed logic. signoff/pending lists every row not met with its reason.

=====================================================================================  ================  ===============================================================================================  ===========================================
Row                                                                                    Limit             Figure                                                                                           Netlist
=====================================================================================  ================  ===============================================================================================  ===========================================
output at -15 dBm into 100 kohm, best code and neighbours (vout_m15)                   at least 0.5 V    0.558 V at ff_hot; missed at tt and ss_cold                                                      extracted rectifier and bank
efficiency at -5 dBm into 10 kohm (pce_m5)                                             at least 15%      14.84% at ff_hot (15.75% tt, 16.90% ss_cold)                                                     extracted rectifier and bank
output at -20 dBm into 100 kohm (stretch)                                              at least 0.25 V   0.091 V at ff_hot; no code started at tt and ss_cold                                             extracted rectifier and bank
whole circuit, output once the search holds (function)                                 at least 0.5 V    0.580 V at ff_hot; tt and ss_cold not run (settling)                                             whole circuit, extracted rectifier and bank
search from one code below the best, code error from the fourth clock (search_clocks)  at most 1 code    0 at ff_hot; tt and ss_cold not run                                                              whole circuit
storage rail power during the search at tt (search_power)                              at most 5 uW      not run at tt; 12.03 uW at ff_hot                                                                whole circuit
clocks without done (undecided)                                                        0                 0 at ff_hot; tt and ss_cold not run                                                              whole circuit
reverse leakage into vout at 1.0 V, RF removed, 85 C                                   at most 200 nA    1.68 nA at ff_hot                                                                                extracted rectifier and bank
largest device voltage at -5 dBm (device_stress)                                       at most 1.98 V    2.022 V at ff_hot (1.840 V tt, 1.668 V ss_cold)                                                  extracted rectifier and bank
negative rail at -15 dBm (neg_rail)                                                    at most -1.0 V    -0.287 V at ff_hot, +0.084 V at ss_cold, tt not settled                                          extracted rectifier
settling after a one-code step (settle_time)                                           at most 400 ns    275 ns at ff_hot; missed at tt; no figure at ss_cold                                             extracted rectifier and bank
start-up from 0 V to 90% (startup_time)                                                at most 50 us     0.86 us at ff_hot; at ss_cold the rectifier does not start from 0 V at -15 dBm; no figure at tt  extracted rectifier and bank
comparator offset sigma, untrimmed (cmp_offset)                                        at most 8 mV      4.77 mV at tt, 30 samples                                                                        schematic
comparator decision time (decide_time)                                                 at most 50 ns     32.9 ns at ss_cold                                                                               schematic
mean offset with both samplers (kickback_offset)                                       at most 3 mV      1.69 mV at ff_hot                                                                                schematic
bank range, code 15 less code 0                                                        at least 300 fF   301.2 fF at ff_hot                                                                               extracted bank
bank mean step                                                                         20 to 25 fF       27.86 fF at ss_cold (23.81 tt, 20.08 ff_hot)                                                     extracted bank
bank step error                                                                        at most 0.5 LSB   0.336 LSB at ff_hot                                                                              extracted bank
bank parallel resistance                                                               at least 50 kohm  28.5 kohm at ss_cold (38.0 tt, 47.6 ff_hot)                                                      extracted bank
model, clocks until the search holds, pad 20% high and low (model_settle)              at most 24        16 at ff_hot (11 tt, 12 ss_cold)                                                                 model
model, held output over the best (model_ratio)                                         at least 90%      2.04% at tt (100% ss_cold, 99.63% ff_hot)                                                        model
model against transistors at held codes, pad 0.9 and 1.1 pF (model_agreement)          at most 10%       18.94% at tt, 12.22% ss_cold, 1.63% ff_hot                                                       model against extracted rectifier and bank
model table against transistors (model_table)                                          at most 10%       23.38% at ss_cold, 18.94% tt, 1.63% ff_hot                                                       model against extracted rectifier and bank
logic bench failures (logic_bench)                                                     0                 0                                                                                                RTL around the model
unknown outputs after reset (logic_reset)                                              0                 0                                                                                                RTL, Icarus
flow violations (flow_violations)                                                      0                 0                                                                                                routed logic
worst setup slack, slow and fast, 5% derate                                            at least 0 ns     8.028 ns                                                                                         routed logic
worst hold slack, slow and fast, 5% derate                                             at least 0 ns     0.224 ns                                                                                         routed logic
=====================================================================================  ================  ===============================================================================================  ===========================================

At tt and ss_cold the harvest benches stop because the neighbourhood of the best code does not
settle within the benches' rounds, so the whole-circuit search does not run there. The model bench
holds the searches' figures at every corner.

The rectifier misses vout_m15 at tt. The model bench's settled staircase at tt and pad 1.0 pF
peaks at 0.478 V at code 4, with 0.434 V at code 3 and 0.432 V at code 5 (clean-clone run of
4047afa, which gave the table above again). settle_time is missed at tt as well, because a code
step there settles with a time constant of 492.5 ns (the model bench's tau_ns), longer than the
row's 400 ns on its own.

At ss_cold the rectifier does not start from 0 V at -15 dBm. Its harvest figures at ss_cold come
from a warm start, because each harvest staircase begins with vout at the level of 20% efficiency
and the rail at -0.2 V. At -15 dBm that is a state which a tag waking from 0 V does not reach,
so the staircase's 0.0952 V at code 2 (not settled) is not a level of the tag. The readings at
-5 dBm (pce_m5 16.90%, device stress 1.668 V) come from the same warm start, and no start from
0 V has been run at -5 dBm.

Curves
------

The plots are drawn by tools/datasheet_plots.py (``make plots``) from the run folders of the
clean-clone run of commit 339aad7, whose table of rows equals that of the run of 263d223.

.. image:: datasheet_harvest.png

Settled output and efficiency against available input power, from the harvest bench in the run
above. Only runs that settled are drawn: at tt and ss_cold the runs at -15 and -20 dBm stopped
before a figure, so those corners show -5 dBm alone.

.. image:: datasheet_code.png

Output against code at pad 0.8, 1.0 and 1.2 pF per leg, the model bench's settled transistor
staircases at -15 dBm into 100 kohm in the run above. The peak moves by about four codes for 0.2 pF
of pad.

.. image:: datasheet_search.png

One search of the whole circuit at ff_hot in the run above, started one code below the best code
5: the code runs 5, 6, 4 and 5, and locked rises at the fourth falling edge with vout at 0.580 V.

Noise
-----

No noise figure is quoted. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the clocked samplers and comparator could only be estimated from
.noise, and that estimate has not been made.
