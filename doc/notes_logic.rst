Search logic design notes
=========================

Flip-flops on the wrong edge in a coarse transient
--------------------------------------------------

In the transistor check at tt (start code 7, 5 ns clock edges through
100 ohm), run with ngspice's default trtol and a 2 ns maximum step, the code
went 7, 8, 3, 7 instead of 8, 9, 7, 8, and flip-flops changed state near the
rising edge of clk. Reruns with small changes to the deck gave other wrong
sequences. A deck with one clkbuf_1 driving four dfrtn_1 showed the same
fault on its own: the output rose at the falling edge, fell back and was
taken at the next rising edge. The same deck with a maximum step of 0.02 ns
or 0.2 ns, or with ``.option trtol=1`` at a 2 ns maximum step, took the state
at the falling edge as it should. The cause is the step control, which lets
the internal nodes of the master-slave pair pass an edge in one coarse step.
The transistor check now sets ``.option trtol=1`` and gives 8, 9, 7, 8 with
locked at the fourth edge. Any bench that runs the logic as transistors
without a fast carrier must do the same or limit the step to 0.2 ns.

The first runs of that check also lacked the sky130 compatibility mode
(``set ngbehavior=hsa``), which signoff sets in its start-up file. A scratch
deck must set it in its own .spiceinit.

Behavioural comparator in the testbench lost a decision
-------------------------------------------------------

Run on the synthesised netlist (``tests/rtl/run.sh gates``), the Icarus
self-check failed six of its 17 cases, in each of which the first comparison
was read as a fall. Two faults in the testbench caused it. The output curve
was computed by ``always @(*)`` from a function that read the peak as a
global, so a new peak did not reach the samplers until the code changed. The
function now takes the peak as an argument. The behavioural comparator also
kept its delayed decision armed across a short pulse on fire, so the next
real fire found it already set and never decided. Each decision is now tied
to the fire pulse that started it. The short pulse is real: when rst_n falls
in the high phase of a locked search, locked clears one gate ahead of
started, so fire pulses high for about one gate delay. It only clears the
comparator latch, which the next fire clears anyway, so the logic is left as
it is. Both ``tests/rtl/run.sh`` and ``tests/rtl/run.sh gates`` now end in
"17 passed, 0 failed".

hold_now tracked vout after the lock
------------------------------------

sample_now was not (clk and started), so once the search held, hold_now kept
tracking vout through every low phase of clk and drew its share of charge
from vout and its gate drive from vstore for nothing. The RTL now also gates
sample_now with locked. The Icarus self-check reads sample_now 100 ns after
every clock edge while locked is high and fails on any high reading. Against
the earlier RTL it fails 16 of its 17 cases (the power-up case has no lock).
Both ``tests/rtl/run.sh`` and ``tests/rtl/run.sh gates`` end in
"17 passed, 0 failed" with the change.
