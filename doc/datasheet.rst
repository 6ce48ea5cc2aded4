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

RESULTS

Curves
------

.. image:: datasheet_harvest.png

HARVEST_CAPTION

.. image:: datasheet_code.png

CODE_CAPTION

.. image:: datasheet_search.png

SEARCH_CAPTION

Noise
-----

No noise figure is quoted. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the clocked samplers and comparator could only be estimated from
.noise, and that estimate has not been made.
