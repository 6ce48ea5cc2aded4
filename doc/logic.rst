Search logic
============

The search logic is a hill-climb over the 4-bit cap bank code, written in
SystemVerilog (rtl/search_logic.sv) and synthesised by Yosys to
sky130_fd_sc_hd cells. Its state is nine flip-flops, all sky130_fd_sc_hd__dfrtn_1
clocked on the falling edge of clk and cleared asynchronously while rst_n is
low:

============  =====  ==================================================
State         Bits   Meaning
============  =====  ==================================================
code_q        4      present code once the search has started
down          1      direction of travel
started       1      the first falling edge after rst_n rose has passed
reversed      1      the first fall has been seen and the direction turned
risen         1      a rise has been seen since the search started
locked        1      the search holds
============  =====  ==================================================

While rst_n is low the code output is code_init itself (code equals
started ? code_q : code_init), so no output depends on the power-up state of
a flip-flop. The best code so far is always one step behind the present code,
so the best code needs no register of its own. Every move is one 4-bit adder
on code_q with an offset of one step on, one step back, two steps back or
none, signed by the direction. While the search probes (see below) the best
code is the start code, which the logic reads from code_init, so code_init
must hold from the release of rst_n until locked rises.

Sequence
--------

At the first falling edge after rst_n rises the code steps up by one (down by
one from code 15) and hold_best holds the start code's output. At every later
falling edge the logic reads up and done, which the comparator holds from the
decision until the next rising edge. A rise is up and done together, and
anything else is a fall.

=================================================  ==========================================
Case at a falling edge                             Action
=================================================  ==========================================
rise, next step in range                           step on in the same direction
first fall                                         turn, jump two steps back past the best
rise at a range edge, before the turn              turn, one step back (best + new direction)
fall after the turn                                return one step to the best code, lock
rise at a range edge, after the turn               keep the code, lock
fall where it would lock, with no rise seen yet    probe instead of locking
=================================================  ==========================================

A first fall whose jump would leave the range comes only from codes 0 and 15,
before any rise, so it always leads to the probe.

Started one code below the best code b, the code after the first four falling
edges is b, b+1, b-1 and b, with locked high at the fourth. Started one code
above, it is b+2, b, b-1 and b. Neither search probes, because both see a rise.
Locked holds until rst_n falls.

Probe
-----

Far from the peak the output can be flat to within a fraction of a millivolt,
so the first step and the jump back both read as falls and a plain hill-climb
would lock at its start code. A search that has seen no rise when it would
lock therefore probes the codes 4, 8 and 12 away from the start code s, in the
order s+4, s-4, s+8, s-8, s+12 and s-12, and skips every code outside 0 to 15.
Every start code has exactly three probes in range, one in each of the other
quarters of the range, and each keeps the low two bits of s:

==========  ======================
Start s     Probes in order
==========  ======================
0 to 3      s+4, s+8, s+12
4 to 7      s+4, s-4, s+8
8 to 11     s+4, s-4, s-8
12 to 15    s-4, s-8, s-12
==========  ======================

Each probe is compared with hold_best, which still holds the start code's
output, and a missing done counts as a fall as at every other edge. The first
probe that reads as a rise becomes the best code, and the search climbs on
from it by the rules above, as before a turn, in the probe's direction. The
next code is one step further from the start, and a fall there turns and jumps
back past the best code. A probe that rises at code 0 or 15 turns back one
step as any rise at a range edge. If all three probes read as falls, the code
returns to the start code and locked rises.

With the same output at every code (or a comparator that never sets done) the
search from code 7 runs 8, 6, 11, 3, 15 and 7 with locked high at the sixth
edge. From code 0 or 15 the jump does not fit, so the probes start at the
second edge (1, 4, 8, 12, 0 and 14, 11, 7, 3, 15) and locked rises at the
fifth. Such a comparator therefore still leaves the code at its start.

The probe keeps the flip-flop count low. The probes and the first step differ
in bit 0 of the code (a probe keeps the start's low bits, the first step
changes them), so risen, reversed and that bit together tell apart the first
comparison, a probe, the climb and the two states after the turn. A probe
takes the upper two bits of code_q from a table of the start's quarter and
the lower two from the adder, which steps back onto the start's low bits on
the way in and holds them between probes.

Ports
-------

==============  =========  ===========================================================
Port            Direction  Function
==============  =========  ===========================================================
clk             input      1 MHz search clock
rst_n           input      low holds code at code_init, both samplers track
code_init[3:0]  input      start code, held from the release of rst_n until locked rises
up, done        input      comparator decision, held until the next rising edge of clk
ready           input      clk and the comparator's delayed clock
code[3:0]       output     present code, the bank bits
locked          output     the search holds
sample_best     output     not started, or (searching and up and done and ready)
sample_now      output     not (clk and started) and not locked
fire            output     clk and started and not locked, the comparator clock
vstore, vss     supply     logic supply and ground
==============  =========  ===========================================================

fire and sample_now change only with clk and with flip-flops that change at
the falling edge, where clk is already low. sample_now falls with locked and
stays low until rst_n falls, so hold_now draws no charge from vout or vstore
while the code holds. When rst_n falls during the high
phase of a locked search, locked clears one gate ahead of started, so fire
pulses high for about one gate delay. That pulse only clears the comparator
latch, which the next fire clears anyway.

Synthesis and netlist
---------------------

rtl/synth.tcl reads the RTL with read_slang, maps the flip-flops with
dfflibmap and the logic with an area-oriented ABC script against the typical
Liberty (tt, 25 C, 1.80 V), and writes build/synth/search_logic.v. The
script runs fraig and sweep passes ahead of the area mapping and keeps the
clkinv cells out, because a clkinv_1 has three transistors and an inv_1 two. One
sky130_fd_sc_hd__clkbuf_1 drives the flip-flop clocks, so the clk port loads
the clock source with one cell input. Constants stay literals and
tools/verilog_to_spice.py ties them to the rails.

The transistor netlist build/netlist/search_logic.spice is made by make. The
generator writes the ports in the fixed order, connects VPWR and VPB to
vstore and VGND and VNB to vss, adds a wire estimate of 1 fF for every cell
pin on a net, and copies the kit's subcircuit of every cell used. The kit's
cell netlists carry widths only, so the generator adds ad, as, pd and ps to
every transistor from the layout rule that the kit's own device symbols use.
A drain or source net that no other transistor of the same type in the cell
touches is a diffusion end of 0.29 um by W (area 0.29 W, perimeter
2 (W + 0.29)). A net that two or more transistors of the same type share
counts half of that strip for each (area 0.145 W, perimeter W + 0.29).
Devices that already carry junction areas keep them. The estimate is
tested in tools/tests/test_verilog_to_spice.py.

The figures below are for the synthesised netlist of rtl/synth.tcl and for
the routed netlist of the OpenROAD flow (sh flow/run.sh build/flow), from
which make builds build/netlist/search_logic.spice. The routed one carries
the flow's clock tree and repair buffers as well.

==========================  ===========  ======
Figure                      Synthesised  Routed
==========================  ===========  ======
flip-flops                  9            9
cells                       121          163
transistors                 836          930
==========================  ===========  ======

The probe costs one flip-flop (risen) and 200 transistors synthesised, 220
routed, against eight flip-flops with 636 and 710 transistors before it. A trial
mapping through the flow's own synthesis put about 80 of them in the probe
table and the choice of the next quarter, and about 60 in risen and the
terms that read it.

The first mapping with the default ABC script gave 91 cells and 803
transistors. Writing every move as one adder and mapping for area brought it
to 89 cells and 640 transistors, which matters because each transistor of the
logic is evaluated at every time step of the whole-circuit runs. Stopping
sample_now at the lock costs one gate (644 transistors with the earlier
script). The fraig and sweep passes and the ban on clkinv bring it to 86
cells and 636 transistors. Counts are of the MOS lines of the transistor
netlist over all instances. The eight flip-flops carried 224 of them, and a
script that maps with ``map`` instead of ``amap`` gave 650.

OpenROAD flow
-------------

flow/run.sh runs the stock ORFS flow (sky130hd) on the RTL with flow/config.mk and
flow/search_logic.sdc, in build/flow under make and in its own folder as the flow bench. The flow
repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners together, with
a hold margin of 0.1 ns. Clock tree repair is skipped and flow/post_cts.tcl repairs timing after
the tree against the constraints read again, as the kit's closing notes require. The script then
loads the routed design once a corner and reports the worst setup and hold slack with the 5% derate
of the SDC, and counts as violations the detailed router's violations, antenna violations and the
final report's slew, capacitance, fanout, setup and hold violations. A count that cannot be read
fails the script.

The die is 50 um by 50 um. Only drive-1 cells are allowed and the ports are left unbuffered,
because they face blocks of the same IP. The clock tree is named through CTS_ARGS, because the
tree builder crashed (signal 11) when it split the flip-flops from the gates of fire and
sample_now by itself. ABC reads the clock period in picoseconds (ABC_CLOCK_PERIOD_IN_PS).

=========================================  ==================================================
Constraint                                 Reason
=========================================  ==================================================
clk period 1000 ns, 1 ns edges at the pin  the product's clock; 5 ns edges broke max slew
up, done, ready at most 100 ns after rise  the comparator decides within 50 ns (decide_time)
code, locked 400 ns before the next rise   vout settles before hold_now samples it
sample_best 300 ns before the fall         hold_best tracks long enough
fire, sample_now within 10 ns of clk       the comparator's timing counts from clk at the pin
code_init without a hold check             it changes only while rst_n holds the logic
=========================================  ==================================================

Setup slack is set by the 10 ns limit on fire and sample_now; the data paths have 96 to 98 ns to
spare. make builds build/netlist/search_logic.spice from the routed netlist, with the flow's clock
tree and repair buffers. Tap and fill cells hold no devices and are left out.

Checks
------

tests/rtl/run.sh runs the Icarus self-check (tests/rtl/search_logic_tb.sv)
around a synthetic output curve with one peak, with behavioural samplers and
a behavioural comparator in the testbench. Its 22 cases cover starts at b-1
and b+1 for b of 0, 1, 8, 14 and 15, starts at b of 0 and 15, starts three
codes away, a dead comparator at codes 0, 7 and 15, one missing done, and
curves with a flat tail, where a probe above or below the start finds the
peak, a probe beyond the range is skipped, a probe rises at code 15 or every
probe falls. Every case checks locked holding for four more edges with fire
quiet and sample_now low in both clock phases, a reset in the high phase, and
no unknown output from power-up on. ``tests/rtl/run.sh`` checks the RTL and
``tests/rtl/run.sh gates`` the synthesised netlist on the kit's Verilog cell
models. Both end in "22 passed, 0 failed". The logic bench (benches/logic.py)
checks the same sequence around the real-number model, with flat-tailed
outputs from every start code among its cases.

The transistor check at tt was run on the netlist of 640 transistors without
junction areas, before sample_now stopped at the lock, and has not been
repeated since. It is a plain ngspice deck that is not yet a project
bench. It loads the kit's tt models, runs build/netlist/search_logic.spice at
27 C with vstore from 1.8 V through 10 ohm, clk at 1 MHz with 5 ns edges
through 100 ohm, code_init = 7 and rst_n through 1 kohm (rst_n released at
1.2 us in the high phase), and up, done and ready from PWL sources through
1 kohm that stand in for the comparator (a rise, then two falls). Each output
is loaded with 5 fF to 20 fF for the next stage.

================================================  =============================
Figure (transistor check, tt)                     Value
================================================  =============================
code after falling edges 1 to 4                   8, 9, 7, 8
locked                                            low at edge 3, high at edge 4
fire once locked                                  below 5 mV
mean vstore power, 1 us to 5 us (the search)      1.17 uW
clock input, as CV²f from a vstore driver         0.01 uW
mean vstore power once locked, clock running      0.28 uW
ngspice analysis time for 7 us, 14629 iterations  36 s
ngspice CPU time with model loading               42 s
================================================  =============================

The logic with its clock input stays within the 1.5 uW that the Coorec
architecture (Budgets, power during the search) allows it.

The deck needs ``.option trtol=1`` or a time step of at most 0.2 ns. With
ngspice's default trtol and a 2 ns maximum step the flip-flops took their
state on the wrong clock edge (see the search logic design notes).
