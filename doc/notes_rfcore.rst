RF core design notes
====================

The RF core is the rectifier and the cap bank across rfp and rfn. These notes record how the
first cut was sized, the figures that it reached, and each design failure met on the way.
Every figure names the command that made it. Runs made with scratch decks outside the project
say so.

Rectifier
---------

The rectifier is three stacked differential-drive stages (xschem/rectifier_stage.sch), with
0.5 pF MIM storage on the two inner stage outputs (s1, s2), the 2 pF MIM output capacitor on
vout, a negative rail made from the RF (xschem/negative_rail.sch) and the NMOS reference
(xschem/rectifier.sch). The RF drives it, and vstore supplies the gate bias references.

.. list-table:: Rectifier ports
   :header-rows: 1

   * - Port
     - Use
   * - rfp, rfn
     - RF legs after the bond wires and pads
   * - vout
     - rectified output
   * - vstore
     - storage rail for the gate bias references
   * - vss
     - ground

Each stage couples rfp onto node a and rfn onto node b through 200 fF MIM capacitors. The
NMOS pair (M1, M2, 5 um) joins a and b to the stage input, and the PMOS pair (M3, M4, 5 um)
joins them to the stage output. Each NMOS sits in a deep n-well pocket of its own with its
p-well tied to its source and the deep n-well tied to vout. The PMOS n-well is tied to the
stage output. Every gate has its own 60 fF MIM capacitor from the opposite RF leg and takes its
DC level through 400 kohm res_high_po resistors:

- The NMOS gates sit on nb, one replica Vgs above the stage input. The replica (M6,
  0.42/0.15 um, diode connected, in the pocket of M1) is fed by a long PMOS mirror (M5, 1/20 um)
  from the reference vbias.
- The PMOS gates sit on pb, one replica Vsg below the stage output. The replica (M7,
  0.42/0.15 um, diode connected) carries the current of two 2 Mohm res_high_po resistors in
  series from pb down to the negative rail vneg.

The NMOS reference is a diode-connected PMOS and NMOS (0.5/20 um each) from vstore, returned to
vneg through M3 (0.42/2 um, own pocket), whose gate sits on the rail's replica level nr. With
the RF absent vneg rises to the stage levels, M3 is off, nb falls to the stage input through
the replica and pb rises to the stage output, so every gate returns to its own source.

The negative rail is two cross-coupled stages below vss (n1, then vneg), each with two NMOS
(4 um, own pocket, deep n-well on vstore) and two PMOS (4 um), 100 fF coupling capacitors, 18 fF
gate capacitors and 100 fF of MIM storage on n1 and vneg. The rail NMOS gates sit on nr, one
40/0.15 um replica Vgs above vss, fed from vstore by a 0.5/20 um PMOS. The rail PMOS gates sit
on vneg itself, so their drive grows as the rail falls.

The pocket junctions are kept as their capacitance at the operating reverse bias, computed from
the kit's model parameters with the corner multipliers of tt (see the design failures). The
values stand in the schematics beside each capacitor with the area, perimeter and bias.

.. list-table:: Pocket junction capacitances
   :header-rows: 1

   * - Junction
     - Area, perimeter
     - Reverse bias
     - Capacitance
   * - pw2dn, M1 and M6 (stage)
     - 30 um2, 23 um
     - 0.33 V
     - 17 fF
   * - pw2dn, M2 (stage)
     - 28 um2, 22 um
     - 0.33 V
     - 16 fF
   * - ps2dn, M1 (stage)
     - 80 um2, 36 um
     - 0.5 V
     - 31 fF
   * - ps2dn, M2 (stage)
     - 70 um2, 34 um
     - 0.5 V
     - 29 fF
   * - pw2dn, each rail NMOS
     - 18 um2, 18 um
     - 2.3 V
     - 8 fF
   * - ps2dn, four rail pockets
     - 216 um2, 120 um
     - 1.8 V
     - 82 fF
   * - pw2dn, reference M2 and M3
     - 66 um2, 50 um and 10 um2, 13 um
     - 1.8 V and 2.3 V
     - 28 fF and 5 fF
   * - ps2dn, reference M2 and M3
     - 183 um2, 85 um
     - 1.8 V
     - 59 fF

These are the schematic's estimates. The drawn pockets are larger (rectifier layout notes), and
the extracted netlists take each pocket's capacitance from its drawn area and perimeter at the
bias of its own stage (doc/extraction.rst), 22 to 24 fF for a stage pocket.

The stage values take the middle stage at vout = 0.5 V (0.33 V across the p-well junction) for
all three stages, because the stage schematic is shared. The kit's parameters are cj = 0.389
fF/um2, mj = 0.340, pb = 0.588 V, cjsw = 0.374 fF/um, mjsw = 0.234, php = 0.535 V for pw2dn, and
cj = 0.0785 fF/um2, mj = 0.49, pb = 0.535 V, cjsw = 0.817 fF/um, mjsw = 0.200, php = 0.535 V for
ps2dn (sky130_fd_pr__model__parasitic__diode_ps2dn.model.spice), with the tt multipliers of
corners/tt/nonfet.spice.

The n-well of the PMOS to the substrate is not modelled as a junction, because the model set
that signoff loads has no ps2nw parasitic diode. Its capacitance sits on the stage outputs,
which carry 0.5 pF and 2 pF of MIM.

Cap bank
--------

Each of the four bits has a MIM capacitor from rfp and one from rfn (2^i units of 65 fF)
meeting through an NMOS switch of 2^i x 18 um in two fingers a unit. res_high_po resistors bias
both switch nodes. Every bit uses the same resistor length (450 um) and widens it with the bit
(0.35, 0.69, 1.41, 2.85 um), so that the resistor's own capacitance scales with the bit. The
local drivers on vstore make the switch gate (two inverters) and the bias level. When a bit is
on its bias net is pulled to vss. When it is off, an NMOS follower from vstore holds the bias
net one threshold below vstore (1.41 V at tt), with no static current.

.. list-table:: Bank at 800 MHz, benches/bank_ac.sp run through a scratch wrapper with the
   signoff model set of each corner
   :header-rows: 1

   * - Corner
     - c_range_ff
     - lsb_ff
     - step_error_lsb
     - min_step_ff
     - rpar_min_kohm
   * - tt
     - 339.8
     - 22.66
     - 0.012
     - 22.59
     - 54.7
   * - ss_cold
     - 390.8
     - 26.06
     - 0.018
     - 25.93
     - 39.5
   * - ff_hot
     - 293.8
     - 19.59
     - 0.009
     - 19.50
     - 60.6

At tt every bank budget of the plan is met. The MIM spread (11.5%) alone moves the LSB outside
20 fF to 25 fF at ss_cold and ff_hot, and the parallel resistance at ss_cold (39.5 kohm at code
15) is set by the switch resistance. These are budget misses, not rows, and are open.

Harvest figures
---------------

.. list-table:: harvest bench, ``signoff sim signoff/coorec.toml harvest --corner tt --at
   prf_dbm=P --at rload=R`` (the attempt 2 run at -5 dBm with ``--out build/signoff/rfcore.m5``,
   attempt 3 with ``rect3.tt`` and ``rect3.m5``)
   :header-rows: 1

   * - Design
     - P, R
     - vout (V)
     - pce_pct
     - best_code
     - vmax_device (V)
     - vdiff_peak (V)
     - prect_uw
   * - attempt 1, first bank
     - -15 dBm, 100 kohm
     - 0.0058
     - 0.0011
     - 8
     - 1.813
     - 0.618
     - 0.43
   * - attempt 2
     - -15 dBm, 100 kohm
     - 0.0496
     - 0.078
     - 8
     - 1.816
     - 0.570
     - 2.92
   * - attempt 2
     - -5 dBm, 10 kohm
     - 0.682
     - 14.70
     - 5
     - 1.900
     - 0.785
     - 141.4
   * - attempt 3
     - -15 dBm, 100 kohm
     - 0.489
     - 7.57
     - 8
     - 1.814
     - 0.494
     - 8.00
   * - attempt 3
     - -5 dBm, 10 kohm
     - 0.729
     - 16.80
     - 6
     - 1.851
     - 0.762
     - 139.8

Both attempt 2 rows take start-up at code 8. With start-up at code 0 the -5 dBm run gave
pce_pct = 14.39. In the -15 dBm run of attempt 2 the settled levels rise from 0.03 V at codes 0 to 6 to
0.105 V at code 8 and stay near 0.103 V up to code 15, so the output is still climbing out of
start-up rather than following the tuning.

Attempts on the rectifier
-------------------------

Commands are ``signoff sim signoff/coorec.toml harvest --corner C --at prf_dbm=P --at
rload=R`` with the ``--out`` folder named. Figures are vout (V), pce_pct, vdiff_peak (V) and
vmax_device (V).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Corner, P, out folder
     - vout
     - pce_pct
     - vdiff_peak
     - vmax_device
   * - 1
     - cross-coupled stages, gates from the opposite node
     - tt, -15 dBm, coorec.sim.harvest (first bank)
     - 0.0058
     - 0.0011
     - 0.618
     - 1.813
   * - 2
     - gates on their own MIM from the opposite leg, DC restored by clamps two rungs away
     - tt, -15 dBm, coorec.sim.harvest
     - 0.0496
     - 0.078
     - 0.570
     - 1.816
   * - 2
     - as above
     - tt, -5 dBm, rfcore.m5
     - 0.682
     - 14.70
     - 0.785
     - 1.900
   * - 2
     - as above
     - ss_cold, -5 dBm, rfcore.ss5
     - 0.671
     - 14.23
     - 0.785
     - 1.686
   * - 2
     - as above
     - ff_hot, -5 dBm, rfcore.ff
     - 0.672
     - 14.27
     - 0.786
     - 2.027
   * - 2
     - as above
     - ss_cold, -15 dBm, rfcore.ss
     - 0.00068
     - 0.00001
     - 0.575
     - 1.646
   * - 3
     - NMOS gates biased one replica Vgs above the stage input from vstore, PMOS clamps kept
     - tt, -15 dBm, rect3.tt
     - 0.489
     - 7.57
     - 0.494
     - 1.814
   * - 3
     - as above
     - tt, -5 dBm, rect3.m5
     - 0.729
     - 16.80
     - 0.762
     - 1.851
   * - 3
     - as above
     - ss_cold, -15 dBm, rect3.ss
     - 0.0228
     - 0.016
     - 0.565
     - 1.644
   * - 3, 7 um
     - main devices 7 um instead of 5 um (not kept)
     - tt, -15 dBm, rect3.tt7
     - 0.286
     - 2.59
     - 0.498
     - 1.814
   * - 3, 7 um
     - as above
     - ss_cold, -15 dBm, rect3.ss7
     - 0.0013
     - 0.00005
     - 0.549
     - 1.641

At ss_cold the differential peak is the same as at tt (0.575 V), but the power into the
rectifier falls from 2.92 uW to 0.044 uW: with thresholds near 0.9 V the restored gate swing of
about 1 V peak to peak never turns the devices on far enough to start the output loop. A third
attempt would raise the start-up gain, for example with larger gate capacitors (with the clamps referenced to vout and vss, 100 fF
gave 0.097 V against 0.072 V for 60 fF after 4 us in a scratch deck at tt and code 8) or a separate start-up
path, and must then be checked against the reverse leakage row.

Attempt 3
---------

Attempt 3 replaces the NMOS clamps of attempt 2 with a DC bias from vstore, so the NMOS gate
drive exists from the first RF cycle and does not wait for the output. Each NMOS gate sits on
its 60 fF coupling capacitor and a 400 kohm res_high_po to the stage's bias node nb, one
replica Vgs (0.567 V at tt) above the stage input, as described under Rectifier. The PMOS
gates keep the clamps of attempt 2. The rectifier gains the port vstore before vss, and it
draws about 170 nA from it at tt (four branches of 43 nA).

The bias strength and the resistor were chosen with scratch decks at tt, -15 dBm, code 8, a
3 us transient from a cold start with the bank, the samplers and the comparator on vout:

.. list-table:: Scratch runs at tt, -15 dBm, code 8, vout at 3 us
   :header-rows: 1

   * - nb above the stage input
     - gate resistor
     - vout (V)
   * - 0.46 V (replica 3 um)
     - 100 kohm
     - 0.486
   * - 0.567 V (replica 0.42 um)
     - 100 kohm
     - 0.569
   * - 0.600 V (mirrors 0.42/8 um)
     - 100 kohm
     - 0.483
   * - 0.567 V
     - 200 kohm
     - 0.619
   * - 0.567 V
     - 400 kohm
     - 0.629

In the harvest bench at tt and -15 dBm (``signoff sim signoff/coorec.toml harvest --corner tt
--at prf_dbm=-15 --at rload=100000 --out build/signoff/rect3.tt``) the output reaches 0.56 V in
start-up and 0.584 V at code 8, against 0.105 V for attempt 2. The row takes the lowest of the
best code and its neighbours, which is code 7 at 0.489 V, so vout_m15 is missed by 11 mV. The
same run at -5 dBm into 10 kohm (``--out build/signoff/rect3.m5``) gives pce_pct = 16.80, which
meets the 15% row. At ss_cold and -15 dBm (``--out build/signoff/rect3.ss``) the output is 0.0228 V.

These runs were made from a copy of the project in which the port map of
benches/harvest_post.py has the rectifier's vstore port and the stress section of the harvest
deck was rewritten with ``make stress``, as the project now has them. Without the two changes
the harvest post stops with "device net pairs not measured by the deck". The leakage, search
and bank benches were not run on attempt 3, nor ff_hot, -20 dBm or mismatch.

Replica bias with the negative rail
-----------------------------------

The replica bias replaces the PMOS clamps of the earlier attempt 3 with a DC level one replica Vsg below
each stage output, taken down to a negative rail made from the RF, and returns every gate to its
source when the RF stops (see Rectifier). Its attempts are numbered afresh.

All figures in this section come from scratch decks outside the project unless a bench is
named. They place the rectifier netlist (build/netlist) and the cap_bank netlist of its
committed schematic on the source of benches/match.spice at -15 dBm into 100 kohm or -5 dBm into 10 kohm, hold the bank at a fixed
code through 1 kohm on its bits, feed vstore from vdd through 10 ohm with a zero-volt probe on
the rectifier's vstore pin, start every node from 0 V (``tran ... uic``) and run plain ngspice
with the model check on and the scratch headers of each corner. Levels are means over the
last 100 ns. vmax_device is the largest voltage between any two nets that meet on a kit device
of the rectifier, over the whole run, from the flattened netlist.
These decks ran at a 0.1 ns maximum step as plain ngspice, without the start-up file that
signoff writes, so the kit was read without ngspice's HSPICE compatibility mode. The
whole-circuit design notes (output set by the maximum time step) show that this mode alone
moved a settled level at tt by about 7%, so the levels of this section are superseded by the
bench runs in the section on settled levels with the compatibility mode, below.

Bank code
~~~~~~~~~

The rail adds about 0.27 pF of MIM coupling and gate capacitance to each leg, so the tank tuned
at mid code for the first circuit now peaks at lower codes. A scan of the differential
peak-to-peak voltage across the legs after 300 ns (scratch deck, attempt 1, -15 dBm) gave:

.. list-table:: Differential peak-to-peak voltage (V) against bank code
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 8
     - Code 15
   * - tt
     - 0.742
     - 1.050
     - 1.147
     - 1.145
     - 1.056
     - 0.901
     - 0.635
     - 0.283
   * - ss_cold
     - 0.976
     - 1.211
     - 1.087
     - 0.890
     -
     -
     -
     -
   * - ff_hot
     -
     -
     -
     - 0.958
     - 0.977
     - 0.951
     -
     -

The runs below use code 2 at ss_cold, 4 at tt and 5 at ff_hot.

Rail
~~~~

benches/rail.sp starts the rectifier from 0 V with the bank at code 8 and prints vneg and
vneg_us only when the mean over the last 100 ns lies within 1% of the mean 1 us earlier. Run in
plain ngspice with the scratch headers and the committed bank netlist (20 us, about 80 s of CPU
a run):

.. list-table:: benches/rail.sp (attempt 3), -15 dBm, 100 kohm
   :header-rows: 1

   * - Corner, code
     - vneg (V)
     - vneg_us
   * - ss_cold, 8
     - not settled (+0.014 V at 20 us)
     -
   * - tt, 8
     - not settled (-0.050 V at 20 us)
     -
   * - ff_hot, 8
     - -0.272
     - 0.21
   * - ss_cold, 2 (copy of the deck)
     - -0.224
     - 2.00
   * - tt, 4 (copy of the deck)
     - -0.225
     - 0.31
   * - ff_hot, 5 (copy of the deck)
     - -0.327
     - 0.11

The rail misses the -1.0 V row at every corner. At -5 dBm it reaches -0.44 V to -0.53 V with
vstore at vdd and -1.01 V at tt with vstore at 0 V (table below). The design failures give the
cause.

Attempts
~~~~~~~~

.. list-table:: Replica bias attempts, -15 dBm into 100 kohm, from 0 V
   :header-rows: 1

   * - Attempt
     - Change
     - Corner, code, time
     - vout (V)
     - vneg (V)
   * - 1
     - rail NMOS gates on a 5/0.15 um replica, stage mirrors 0.5/20 um, NMOS reference
       enabled by a 5/0.15 um device with its gate on vss
     - ss_cold, 2, 10 us
     - 0.0047
     - -0.303
   * - 1
     - as above
     - tt, 4, 10 us
     - 0.0151
     - -0.334
   * - 1, reference forced on
     - as above with the enable device shorted (not kept)
     - tt, 4, 10 us
     - 0.504
     - -0.249
   * - 2
     - enable device 0.42/2 um with its gate on the rail replica level nr, stage mirrors
       1/20 um, rail replica 10/0.15 um
     - ss_cold, 2, 10 us
     - 0.374
     - -0.230
   * - 2
     - as above
     - ss_cold, 2, 20 us
     - 0.344
     - -0.215
   * - 2
     - as above
     - tt, 4, 20 us
     - 0.529
     - -0.211
   * - 2
     - as above
     - ff_hot, 5, 15 us
     - 0.584
     - -0.292
   * - 3
     - rail replica 40/0.15 um, so the rail NMOS gates sit lower
     - ss_cold, 2, 20 us
     - 0.368
     - -0.224
   * - 3
     - as above
     - tt, 4, 20 us
     - 0.561
     - -0.226
   * - 3
     - as above
     - ff_hot, 5, 15 us
     - 0.605
     - -0.327

Attempt 3 is the design in the schematics. Its figures at each corner, from 0 V:

.. list-table:: Attempt 3, stage voltages and figures
   :header-rows: 1

   * - Corner, code
     - P, load
     - s1 (V)
     - s2 (V)
     - vout (V)
     - pce_pct
     - vmax_device (V)
     - 90% of vout (us)
     - vstore current (nA)
   * - ss_cold, 2
     - -15 dBm, 100 kohm
     - 0.027
     - 0.110
     - 0.368 (not settled)
     - 4.29
     - 0.986
     - 7.5
     - 138
   * - tt, 4
     - -15 dBm, 100 kohm
     - 0.099
     - 0.300
     - 0.561
     - 9.94
     - 1.099
     - 2.2
     - 723
   * - ff_hot, 5
     - -15 dBm, 100 kohm
     - 0.184
     - 0.389
     - 0.605
     - 11.56
     - 1.117
     - 1.0
     - 2135
   * - ss_cold, 2
     - -5 dBm, 10 kohm
     - 0.127
     - 0.347
     - 0.604
     - 11.53
     - 1.326
     - 1.5
     - 442
   * - tt, 4
     - -5 dBm, 10 kohm
     - 0.165
     - 0.359
     - 0.570
     - 10.27
     - 1.267
     - 0.63
     - 1412
   * - ff_hot, 5
     - -5 dBm, 10 kohm
     - 0.183
     - 0.377
     - 0.578
     - 10.57
     - 1.229
     - 0.41
     - 2952
   * - tt, 4, vstore at 0 V
     - -5 dBm, 10 kohm
     - 0.271
     - 0.341
     - 0.357
     - 4.03
     - 1.301
     - 0.33
     - 3

The -15 dBm runs lasted 20 us (ss_cold, tt) and 15 us (ff_hot), the -5 dBm runs 8 us (ss_cold)
and 6 us. In every run vout over the last 100 ns lies within 0.3% of its value 1 us earlier.
The second approach started every rectifier node at 1.1 times the end state of the run from 0 V
and ran 6 us. At tt it read 0.560 V against 0.561 V, so the tt level is settled at 0.560 V. At
ss_cold it read 0.343 V against 0.368 V, both still falling slowly, so no settled level exists
there and 0.343 V is the best figure. The second approach was not run at ff_hot or -5 dBm, so
those levels are readings from 0 V alone. The largest device voltage is between vss and the
NMOS gate of stage 3 at every corner, well inside 1.98 V (with vstore at 0 V, across a rail
PMOS gate). The stage voltages show that the lower stages do little (s1 is 27 mV to 184 mV),
because the PMOS gate levels pb of stages 1 and 2 sit near the rail at -0.14 V to -0.43 V rather
than 0.85 V below their outputs.

With the RF absent, vout held at 1.0 V and vstore at 1.98 V, the operating point at ff_hot
(scratch deck of the rectifier alone, legs to vss through 1 ohm) gave 1.9 nA into the
rectifier from vout, with vneg at 0.91 V, nb of stage 3 38 mV above its input and pb of stage 3
87 mV below vout. The transient after the RF stops was not run, so the leakage row is judged
here on the operating point alone. The settle_ns steps of the bank and the leakage bench were
not run either.

The rectifier draws 723 nA from vstore at tt and -15 dBm (1.3 uW at 1.8 V) against the 0.3 uW
budget of the bias. The three 1/20 um stage mirrors and the two references carry it, and the
current grows with the RF because the NMOS reference returns to vneg. The rail's own reference
(M1 and M2 of negative_rail) is not switched, because the rail must start before anything else
is biased, so it draws from vstore whenever vstore is up. With the RF absent the rectifier draws
185 nA from vstore at tt and 496 nA at ff_hot (operating point, rectifier alone, vout into
100 kohm), most of it in that reference, whose 0.5/20 um PMOS sees about 1.4 V because the
40 um replica below it sits low. A longer or stacked PMOS there is the next step.

With tests/faults/body_to_ground.patch applied to a copy of the project, the same deck at tt,
code 4, -15 dBm gave vout = 0.576 V after 20 us against 0.561 V without it, so the fault does not
lower the output of this design at tt and vout_m15 would not catch it there. The patch applies
with ``patch -p1`` and ``make netlists`` runs in the copy.

The plain ngspice runs raised no model check error at any corner. At ff_hot (and six times at
ss_cold) BSIM4 warns of negative Eta0, Pdibl1 and Pdibl2 in some bins, which was not traced to
the devices.

Design failures
---------------

**The rail does not reach -1.0 V from the RF at -15 dBm (replica bias, attempts 1 and 2).**
Each leg swings about 0.28 V at the chip at the best code, and the PMOS that clamps each rail
node to vss needs more than its 0.94 V threshold at ss_cold. Its gate can only be taken from the
rail itself, so the drive starts below threshold and the loop settles where the PMOS current meets
the reverse current of the NMOS. Scratch runs of the rail alone, with an ideal 0.28 V drive on each
leg through 200 ohm at ss_cold, gave -0.50 V after 10 us with two stages and the NMOS gates at a
fixed 0.3 V, -0.13 V to -0.23 V with that level at 0.5 V to 0.7 V after 3 us, -0.51 V with three
stages and -0.67 V with three stages whose NMOS gate levels follow each stage input (ideal
sources, 8 us). With every gate taken from the stage nodes and no vstore bias the rail stayed
within 20 mV of zero. In the rectifier the rail settles at -0.22 V to -0.33 V at -15 dBm. Reaching
-1.0 V would need four or more stages with NMOS gate levels that follow each stage input, which
puts their replica current on the rail, or more swing on the legs. This is open.

**The rail's capacitance detunes the match (replica bias).** The rail adds about 0.27 pF to each leg,
and the best code moved from 8 to 2 at ss_cold, 3 or 4 at tt and 5 at ff_hot. At code 8 the
differential peak at tt falls to 0.32 V and benches/rail.sp reads a rail within 50 mV of zero
at ss_cold and tt. The
match stays as chosen, so smaller rail coupling capacitors are the fix on this side, at the cost
of rail current.

**Replica current into the rail nodes (replica bias, first rail form).** With the rail NMOS gate
levels made by replicas between the gate level and each rail node, the replica current flows
into n1 and vneg. At tt (45 nA a replica) n1 went to +0.08 V after 12 us (scratch deck). The
replica now returns to vss (M2 of negative_rail, 40/0.15 um) and its level nr serves both
stages.

**Reference enable never turned on (replica bias, attempt 1).** The NMOS reference was returned
to vneg through an NMOS with its gate on vss, which conducts only once the rail is a threshold
below vss. The rail reached -0.30 V, so the NMOS gates stayed at their sources and vout was 4.7 mV
at ss_cold and 15 mV at tt after 10 us. With the enable shorted the same run at tt gave 0.504 V.
The enable gate now sits on nr, one rail replica Vgs above vss, and the device is 0.42/2 um. With
the rail at -0.2 V to -0.5 V nb of stage 1 reaches 0.56 V to 0.71 V, and with the RF absent the
operating point at ff_hot leaves it 52 mV above vss.

**NMOS bias starts slowly at ss_cold (replica bias).** At ss_cold the 0.5/20 um reference carries
5.4 nA (operating point of the diode pair, scratch deck), which charges the 120 fF of gate
capacitance on each nb in tens of microseconds. nb of stage 1 was 0.21 V after 10 us. Stage mirrors
of 1/20 um brought it to 0.66 V and vout to 0.374 V in 10 us. The same mirrors at tt draw the
723 nA that misses the power budget.

**Output at ss_cold does not settle (replica bias, attempts 2 and 3).** From 0 V at code 2 the
output of attempt 2 rose to 0.374 V at 10 us and fell to 0.344 V at 20 us and 0.342 V at 30 us.
Attempt 3 read 0.368 V at 20 us from 0 V and 0.343 V after 6 us from 1.1 times that state, both
still falling by about 1 mV a microsecond. The rail and the PMOS gate levels drift with the stage
voltages, and the cause of the slow tail was not found.

**Bank netlist revised during the runs.** cap_bank was being revised while these runs were made,
and runs that picked up the netlist of its working copy read lower (0.470 V at tt against
0.529 V for attempt 2, 0.235 V at ss_cold against 0.344 V). All figures above use the netlist of
the committed bank schematic, and must be repeated on the revised bank.

**Operating point with the references on and no RF.** With the NMOS reference always on and the
RF absent, the replica currents flow into the stage inputs, which nothing else loads. The
operating point then had s1 at 0.93 V and s2 at 0.63 V (scratch deck at ss_cold). This is one
reason the reference is enabled by the rail, and why start-up is run from 0 V on every node.

**Efficiency at -5 dBm below 15% (replica bias, attempt 3).** pce_pct is 10.3 to 11.5 at the three
corners against 16.8 for attempt 3 at code 6. The PMOS of the lower stages get little drive from
a rail at -0.4 V, and the codes were chosen at -15 dBm. A code scan at -5 dBm was not made.

**Kit pocket diodes replaced by their capacitance.** The kit's level-3 diodes pw2dn and ps2dn
draw current at one terminal in transient that does not leave the other, and the first circuit
held twelve of them. The rectifier stage, the rail and the reference now carry capacitors of
each junction's capacitance at its operating reverse bias (table under Rectifier). Their bias
dependence and the junction leakage are not modelled.

**PMOS gates biased from a replica give the lower stages no drive (attempt 3, first form).** The
first form of attempt 3 tied each PMOS gate through res_high_po to a level one replica PMOS Vsg
below the stage output, held up by an NMOS mirror to vss. Below about 0.6 V of stage output
that level sits at vss, so each PMOS gets only its own output voltage of DC drive and the
lower stages do almost nothing. The scratch deck at tt, -15 dBm and code 8 gave vout = 0.234 V
after 3 us with s1 at 18 mV and s2 at 68 mV. Keeping the PMOS clamps of attempt 2 gave 0.569 V
in the same deck, and attempt 3 uses them.

**Code 7 still settling at the end of its window (attempt 3).** In the harvest run at tt and
-15 dBm (``--out build/signoff/rect3.tt``) code 7 rises from 0.416 V to 0.489 V over the last
200 ns of its 500 ns, so the reading that sets vout_m15 is below its settled level. The output
resistance against the 2 pF output capacitor sets that rise. Main devices of 7 um instead of
5 um settled 6% higher in a scratch staircase from code 6 to 7, but in the harvest bench they
moved the best code to 7 and gave 0.286 V (``--out build/signoff/rect3.tt7``), so 5 um is
kept. The row is open.

**Replica bias does not start the rectifier at ss_cold (attempt 3).** The harvest run at ss_cold
and -15 dBm (``--out build/signoff/rect3.ss``) gave vout = 0.0228 V with 3.03 uW into the
rectifier and a 0.565 V differential peak, against 0.584 V at code 8 at tt. The NMOS bias
follows the NMOS threshold, but the PMOS gates still depend on the clamp swing alone, and at
ss_cold the PMOS threshold is probably too high for that swing to turn them on, so most of the
power is lost in the NMOS pairs. A PMOS gate level that also tracks its threshold is the next
step, and it has not been tried.

**Reverse current with the RF stopped (attempt 3).** With the NMOS gates held one replica Vgs
above their sources from vstore and the PMOS gates at their restored level, the stages conduct
in reverse once the RF stops. A scratch deck at tt with vout held at 1.0 V gave 618 nA into
vout against the 120 nA budget. This has not been worked on, and the leakage bench has not been
run on attempt 3.

**Plain cross-coupled stage gives no output at -15 dBm (attempt 1).** The first rectifier drove
each gate from the opposite node of its stage. The harvest bench at tt and -15 dBm gave vout =
5.8 mV at best code 8 with a 0.618 V differential peak (``signoff sim signoff/coorec.toml
harvest --corner tt --at prf_dbm=-15 --at rload=100000``). With the two nodes at the same DC
level, each device sees only about one leg amplitude plus half a stage voltage of gate drive,
near 0.3 V, where nfet_01v8 carries about 1 nA/um (DC sweep at tt, scratch deck). A scratch
deck with ideal gate bias showed that about 0.45 V of extra DC gate drive is needed for 0.7 V
into 100 kohm at a 0.5 V peak. Feeding that bias from vout through res_high_po and
diode-connected devices never starts from 0 V (scratch deck, vout stayed below 5 mV in
600 ns), and bias from small auxiliary stages charged too slowly (below 0.1 V in 1 us). The fix
is the gate clamp of attempt 2, which gives the full peak-to-peak swing at start-up and adds the
stage voltages as the output rises. Attempt 1 is kept outside the project only as a record.

**Attempt 2 starts slowly and only above about 0.55 V of differential peak.** With an ideal
0.6 V differential drive the stage alone reached 0.24 V to 0.82 V after 3 us depending on the
clamp references and on 2 fF to 3 fF of wire estimate (scratch decks), and it stays near 20 mV
at 0.5 V. The gain of the start-up loop is small until the output passes about 0.1 V. At -15
dBm the bench delivers about 0.6 V across the legs with the rectifier unloaded, so the design is
at this edge. In the harvest bench at tt the lowest of the best code and its neighbours is 0.050 V
with a 0.570 V differential peak. This row (vout_m15 at tt) is unmet by a factor of ten.

**Off bank nodes above 1.98 V at ff_hot and -5 dBm.** The harvest bench at ff_hot, -5 dBm and
10 kohm gave vmax_device = 2.027 V (``--out build/signoff/rfcore.ff``), between vss and the off
switch node pa0 of bit 0 and between the gate and the switch nodes of bits 0 and 1. The
follower that makes the off level sits one NMOS threshold below vstore, and at ff_hot (1.98 V,
85 C) that threshold is low enough that the level plus the 0.4 V leg swing passes the limit. At
tt the same figure is 1.900 V and at ss_cold 1.686 V. The fix is a lower off level at the fast
corner, for example a second threshold drop or a follower gate fed from a divided level. It has
not been made, and the device_stress row fails at ff_hot.

**Binary steps lost to the poly resistor capacitance.** The first bank scaled the bias
resistor length with the bit (500 kohm over 2^i). The longest resistor added the most
capacitance to ground on the smallest bit, and the bank AC run at tt gave steps from 13.4 fF
to 25.9 fF, a step error of 0.96 LSB (benches/bank_ac.sp in a scratch wrapper). One length for
every bit with the width scaled brought the step error to 0.013 LSB.

**Bank switch loss at code 15.** With 10 um and 12 um unit switches the parallel resistance at
code 15 was 46.7 kohm and 44.7 kohm (bank_ac, tt). 18 um units give 54.7 kohm at the cost of
15 fF more residual capacitance at code 0.

**Kit poly resistors stall the transient at the default gmin.** Rectifier and bank took 60 s
for 500 ns, with 22 Newton iterations a time point and 5,239 rejected points, against 3.4 s
with ideal resistors of the same value (scratch decks at tt, -15 dBm). The same circuit with
``.option gmin=1e-15`` took 4.1 s, so the harvest deck sets it.

**Harvest run beyond its ten minutes.** The first staircase (2 us start-up, 1 us a code) did not
finish within the bench's ten minutes at -15 dBm. One harvest run of the plain rectifier took
5 min 33 s. The staircase is now 500 ns a code with a 100 ns settling window. At -15 dBm the
transient still slows down while bit 3 is off and the output is near zero (ten Newton
iterations a point in the first microsecond), so start-up is taken at code 8 before the
staircase runs from code 0 to 15. At tt the -5 dBm run took 6 min 13 s and the -15 dBm run 4 min 19 s. The runs at ff_hot and
-15 dBm (``--out build/signoff/rfcore.ff15``) and at tt and -20 dBm (``--out
build/signoff/rfcore.m20``) did not finish within the ten minutes and gave no figures. The slow
convergence at low power near zero output is open.

Carry from code 7 to 8
----------------------

The harvest runs at tt above were read around the 7-to-8 carry (mean over 20 ns ending at each
time, from their harvest.txt):

.. list-table::
   :header-rows: 1

   * - Run
     - end of code 7
     - 100 ns after
     - 200 ns after
     - 500 ns after
   * - -5 dBm, 10 kohm
     - 0.7001 V
     - 0.6302 V
     - 0.6335 V
     - 0.6485 V
   * - -15 dBm, 100 kohm
     - 0.0496 V
     - 0.0656 V
     - 0.0883 V
     - 0.1058 V

At -5 dBm the output reaches its code 8 level within about 300 ns. At -15 dBm the reading
follows the slow start-up of the rectifier rather than the bank bias. At ss_cold and -15 dBm
(``--out build/signoff/rfcore.ss``) the output is below 1.1 mV at every code, so the carry
cannot be judged there.

CPU
---

The rectifier netlist with an ideal capacitor for the bank costs 4.9 ms of CPU a RF cycle
(1.95 s for a 500 ns transient at tt, 400 cycles, scratch deck). The samplers and comparator on
vout cost 4.6 s for 500 ns on their own. The harvest bench took 259 s of CPU at tt and -15 dBm and 373 s at -5 dBm, against a budget
of 240 s a run. Attempt 3 took 488 s at tt and -15 dBm, 372 s at -5 dBm and 566 s at
ss_cold and -15 dBm. Against attempt 2 each stage has two poly resistors and one MIM capacitor more and two pocket
diodes less, and the reference adds two devices.

With the replica bias and the rail, benches/rail.sp takes about 80 s for its 20 us at tt and
ss_cold in plain ngspice. The scratch start-up runs of the rectifier and bank took 145 s for
20 us at tt, 130 s at ss_cold and 96 s for 15 us at ff_hot, all rectifier nodes saved. The rail
adds ten MOS, fourteen MIM capacitors and eight poly resistors, and each stage has one replica
and four poly resistors more and two clamp devices and one MIM capacitor less than in attempt 3.

Leakage with the RF stopped
---------------------------

With the RF removed and vout held at 1.0 V the rectifier has one DC state, so the current that
the leakage bench reads once the transient has settled equals the operating point with the RF
absent. Every figure below comes from ``signoff sim signoff/coorec.toml leakage --corner C`` and
is at 85 C, as the row sets it.

.. list-table:: Leakage bench, current into vout (nA)
   :header-rows: 1

   * - Corner
     - ileak_na
     - ileak_op_na
     - ileak_sym_na
     - Settled after
     - CPU
   * - tt
     - 1.095
     - 1.095
     - 1.095
     - 55 ms
     - 176 s
   * - ss_cold
     - 0.785
     - 0.785
     - 0.785
     - 3.5 s
     - 209 s
   * - ff_hot
     - 1.825
     - 1.823
     - 1.821
     - 14 ms
     - 202 s

"Settled after" is the time with no RF at which three successive readings first agreed. The
two RF-stop phases read the same within 0.01% at every corner. The RF part runs at the benches'
50 ps maximum step and the relaxation runs at 1/200 of each run. At tt the figure read 1.0942 nA
with a relaxation step of 1/800 and 1.0945 nA with the RF part at 25 ps, against 1.0949 nA.

Nearly all of the current flows through the PMOS bias chain of stage 3. An operating point at
ff_hot with zero-volt probes (scratch deck, plain ngspice) put 1.68 nA of 1.83 nA into the
rectifier and 78 pA into each sampler. The diode-connected M7 of stage 3 carries 1.63 nA from
vout through R5 and R6 to vneg, which passes it on through the chains of the lower stages to s1
and the NMOS pair of stage 1. The main devices carry about 20 pA each. M3 of the reference
conducts nothing, because with vout held at 1.0 V the bias chains keep vneg above +0.68 V at tt
even while the RF is present, so the reference stays off through the whole bench. The row and the 120 nA budget of the rectifier are met with wide margin.

After the RF stops every rectifier node relaxes through subthreshold current, and the slowest
ones take tens of milliseconds (scratch continuation at tt from the state 250 ns after the edge,
plain ngspice):

.. list-table:: Relaxation at tt with the RF stopped
   :header-rows: 1

   * - Node
     - After the ring-down (V)
     - Settled (V)
     - 63% of the change
     - Within 1 mV
   * - x3.a (stage 3)
     - 0.854
     - 1.000
     - 1.6 us
     - 28 us
   * - vneg
     - 0.707
     - 0.868
     - 68 us
     - 1.5 ms
   * - pb of stages 1 and 3
     - 0.747, 0.763
     - 0.867, 0.872
     - 108 us
     - 1.5 ms
   * - s2
     - 0.661
     - 0.872
     - 168 us
     - 36 ms
   * - s1
     - 0.473
     - 0.799
     - 188 us
     - 44 ms
   * - nb of stage 2
     - 0.817
     - 0.837
     - 32 ms
     - 72 ms

At tt the current falls from 50 nA at the ring-down to within 1% of 1.095 nA after about
3 ms, and at ff_hot within about 1 ms. At ss_cold it dips to 0.70 nA near 3 ms and reaches 0.785 nA only after about
200 ms, while s2 and nb of stage 2 still move.

**Leakage reading set by trapezoidal ringing.** The earlier bench compared 1 us means 10 us
apart at the end of a 30 us tail, run at a 10 ns maximum step with trapezoidal integration. i(vhold) swung from point to point by
about 10.7 uA at tt, 134 uA at ss_cold and 270 nA at ff_hot around means of a few nA, so its
1 us window means and the 258 nA it printed at ss_cold came from the integration. The same deck
with Gear integration read 0.79 nA at 30 us at ss_cold with a spread of 0.1% (plain ngspice).
The relaxation runs now use Gear integration.

**Tail far longer than the run.** Without the ringing the current 28 us after the ring-down was
still four times its settled value at tt (4.4 nA). The bench now continues from the end state of
every node with no RF, in runs of 10 us, 40 us, 160 us and so on, and reads the mean current over
the last quarter of each run. Three successive readings within 1% of the last count as settled,
and after twelve runs (56 s with no RF) the bench fails.

**Two agreeing readings stopped in the dip at ss_cold.** With two readings the ss_cold run
stopped at 0.708 nA after 13.7 ms, 0.94% from the reading before, while the operating point gave
0.785 nA. The bench compares the settled figure with the operating point and fails beyond 2%,
which caught it. With three readings the same corner settles at 0.785 nA. The operating point
itself counts only when ngspice reached it by iteration, so a log that shows a transient
operating point, a singular matrix or no convergence fails the bench.

The bench takes 98 s to 118 s of wall time with the two RF-stop phases side by side, against the
1 min of the CPU budget. The two 2.25 us RF runs at 50 ps take about 120 s of CPU, and each
relaxation run a few seconds.

Settled levels with the compatibility mode
------------------------------------------

The harvest bench now runs at 25 ps, starts its staircase warm and reads its second pass (see
the whole-circuit design notes). On the schematic with the stacked-pair samplers not yet in
place, ``signoff sim signoff/coorec.toml harvest --corner C --at prf_dbm=-15 --at
rload=100000`` gave these levels and stage voltages (end state of the lower approach):

.. list-table:: Harvest at -15 dBm into 100 kohm, 25 ps
   :header-rows: 1

   * - Corner
     - Staircase best
     - Settled levels
     - s1, s2, vout at the best code
     - vneg
   * - tt
     - 11
     - 0.518 V (code 9), 0.587 V (10), 0.561 V (11), 0.445 V (12)
     - 0.112, 0.324, 0.587 V
     - -0.238 V
   * - ss_cold
     - 9
     - not settled after 12 rounds: code 8 between 0.314 and 0.320 V, code 9 between 0.228
       and 0.234 V, code 10 between 0.058 and 0.063 V, each still creeping up
     - 0.023, 0.091, 0.314 V (code 8)
     - -0.220 V

At tt vout_m15 is met on these figures (0.518 V at code 9). At ss_cold the first stage adds
only 23 mV, because the rail reaches only -0.22 V while the PMOS threshold is near 0.9 V there.

From 0 V on every rectifier node at code 11, tt, the output passed 0.505 V (90% of the settled
level) about 2 us after the start and sat at 0.568 V from 4 us to 12 us (the bench's start-up
run at the staircase's best code). In a scratch deck at code 6, which the staircase ranks far
from the best, the output stayed below 1 mV for 6 us at 50 ps with the rail at -0.095 V, so the
start-up depends on the match. From 0 V the settled level (0.568 V) lies 1.2% above the level that the
approaches agreed on (0.561 V), which shows a slow mode of the bias that both approaches carry.

With vstore at 0 V, for the storage start-up that comes later, the rectifier and bank at tt and
-5 dBm into 10 kohm from 0 V (bank unpowered, so every bit off; samplers and comparator on vout)
gave 1.6 mV at 1 us, 2.4 mV at 2 us and 25 mV at 4 us, still rising, in a scratch deck of the
harvest bench's circuit at 25 ps with signoff's start-up settings. Without vstore the NMOS
reference is off, so the stages conduct only through the RF swing on their gates.

Lower NMOS bias
  The NMOS gates sit 0.62 V above their stage inputs at tt (nb of stage 1 at 0.618 V), because
  the reference runs at several hundred nA once the rail is below about -0.2 V. A copy with a
  second 0.5/20 um diode in the reference and the stage mirrors halved to 0.5/20 um lowered nb
  to 0.444 V and deepened the rail to -0.317 V, but from the same state at code 10 the output
  fell from 0.593 V to 0.518 V over 4 us and was still falling, against 0.591 V settled with the
  design as drawn (25 ps, both runs the harvest bench's fixed-code deck). The larger overdrive
  passes more charge forward than it loses backwards at this swing, so the bias stays as
  drawn, and its power stays open in signoff/pending.

body_to_ground at -5 dBm
  With tests/faults/body_to_ground.patch applied to a copy, the harvest bench at -5 dBm into
  10 kohm (50 ps) read pce 15.40% at ff_hot and 16.58% at tt, against 15.50% and 16.35%
  without the fault, so pce_m5 does not catch it. At -5 dBm the replica-biased NMOS have
  enough overdrive that the body effect of stages 2 and 3 hardly matters. At -15 dBm and tt it
  lowered a settled level to 0.399 V in the CI run of the earlier netlist, so the fault now
  names function_tt, the row that runs the search at tt alone. In the clean-clone run of
  4dc5488 the fault run's staircase at tt matched the run without it within 1% and code 9
  settled at 0.567 V against 0.561 V, so function_tt does not catch it either. The NMOS gates
  sit about 0.2 V above threshold, and a body effect of 30 to 70 mV stays inside that overdrive.
  The fault is a listed miss in signoff/pending.

  With the benches as they now stand (settling on the rectifier and bank alone, then with the
  idle load), the same patch in a copy of the project gave pce_pct = 15.397 at ff_hot, -5 dBm
  into 10 kohm, against 15.498 without it (``signoff sim signoff/coorec.toml harvest --corner
  ff_hot --at prf_dbm=-5 --at rload=10000`` in each), 0.4 points above the row's 15%. Since no
  row catches the fault, it names pce_m5, whose worst corner it moves toward the limit and whose
  three harvest runs at -5 dBm take about 4 minutes each, instead of function_tt, whose search
  at tt takes about 20 minutes and whose settled level of code 9 rose with the fault. vout_m15, which the plan names,
  stays pending at ss_cold, so a catch could not show there.


Settling after a code step
--------------------------

settle_time is missed at tt: in the harvest bench at tt and -15 dBm the output after the step
from code 10 to code 9 was still outside 2 mV of the settled band of code 9 at the end of the
step run. Scratch copies of that step run (the deck of the unfinished clean-clone run of 5e4b601, with the
samplers and comparator taken off vout and the same initial state, plain ngspice with signoff's
start-up settings, 50 ps) show where the time goes. The step is at 160 ns.

.. list-table:: vout (V) after the step from code 10 to code 9, tt, -15 dBm, rectifier and bank alone
   :header-rows: 1

   * - Copy
     - 300 ns
     - 400 ns
     - 600 ns
     - 790 ns
     - end (1.6 us)
   * - as drawn
     - 0.5769
     - 0.5717
     - 0.5671
     - 0.5658
     - 0.5656
   * - vneg and vbias held by ideal sources at their start values
     - 0.5766 (vneg only) and 0.5768
     - 0.5709 and 0.5711
     - 0.5655 and 0.5657
     - 0.5640 and 0.5641
     - -
   * - s1 and s2 storage 0.2 pF and 0.06 pF instead of 0.5 pF
     - 0.5772 and 0.5785
     - 0.5720 and 0.5737
     - 0.5676 and 0.5697
     - 0.5665 and 0.5687
     - -
   * - each PMOS gate level pb an ideal follower of its stage output at its start offset
     - 0.5823
     - 0.5796
     - 0.5783
     - 0.5782
     - -
   * - attempt 1: 1 pF and 2 pF from each stage output to its pb
     - 0.5795 and 0.5797
     - 0.5759 and 0.5764
     - 0.5734 and 0.5743
     - 0.5728 and 0.5738
     - -
   * - attempt 2: the pb resistors to vneg at half and a quarter of 2 x 2 Mohm
     - 0.5834 and 0.5815
     - 0.5786 and 0.5728
     - 0.5722 and 0.5591
     - 0.5678 and 0.5507
     - 0.5613 and 0.5454
   * - attempt 3: PMOS gate capacitors of 4.3 um and 3.7 um squares instead of 5.3 um
     - 0.5552 and 0.5365
     - 0.5457 and 0.5235
     - 0.5379 and 0.5129
     - 0.5364 and 0.5112
     - 0.5393 and 0.5168

As drawn, the output is within 2 mV of its own end value 401 ns after the step, and within
2 mV of the band that the bench's approaches found for code 9 (0.5606 V to 0.5637 V) after
606 ns, against the row's 400 ns. Neither the rail, nor the reference, nor the inner storage
sets the tail. With the PMOS gate levels made ideal followers, the output stops within 1 mV
by 400 ns, but 13 mV above the level as drawn: the offset of each PMOS gate below its stage
output is itself a function of the code (the replica current through the 4 Mohm to the rail
moves with the output), and the slow part of the step is that offset moving, through an
estimated 0.6 Mohm of replica resistance against the gate and resistor capacitance on pb.

Attempt 1, a capacitor from each stage output to its pb, makes pb follow fast changes of the
output but holds the offset of the previous code, so the output stays 7 mV to 8 mV above its
level and creeps down. Attempt 2, more replica current through shorter resistors, lowers the
output (the replica current loads the stage outputs and the rail) and is no faster: 0.99 us
and 0.79 us to within 2 mV of its own end. Attempt 3, less capacitance on pb through smaller
PMOS gate capacitors, gives the gates less of the RF swing: the output falls by 26 mV and 49 mV
and takes 0.98 us and 1.15 us. None of the three is kept. A faster settling needs the PMOS
gate offset set by a path of lower resistance that does not load the rail, which is open; the
row stays in signoff/pending with these figures.

The bench's step run now lasts 1.6 us, so that settle_ns is a measured time rather than the
length of the run. In the clean-clone runs of 37b8aa9 and 36d6671 it read 930 ns at tt (568 ns for the step
toward code 10, 930 ns for the step away from it to code 9, whose output creeps down to 0.5653 V
at the end of the run, 0.4 mV inside the top of the band of 0.5606 V to 0.5637 V plus 2 mV) and
300 ns at ff_hot.

Stage voltages in the clean-clone run of 36d6671
------------------------------------------------

End states of the approach from below at the best code in the harvest bench (the run with the
idle load that gave the level; at ss_cold -15 dBm the tenth and last run on the rectifier and
bank alone, not settled):

.. list-table::
   :header-rows: 1

   * - Corner, power, code
     - s1 (V)
     - s2 (V)
     - vout (V)
     - vneg (V)
   * - tt, -15 dBm, 10
     - 0.113
     - 0.327
     - 0.591
     - -0.240
   * - ss_cold, -15 dBm, 8
     - 0.022
     - 0.089
     - 0.307
     - -0.218
   * - ff_hot, -15 dBm, 12
     - 0.193
     - 0.405
     - 0.627
     - -0.340
   * - tt, -5 dBm, 7
     - 0.228
     - 0.475
     - 0.729
     - -0.548
   * - ss_cold, -5 dBm, 5
     - 0.217
     - 0.482
     - 0.759
     - -0.520
   * - ff_hot, -5 dBm, 9
     - 0.229
     - 0.467
     - 0.708
     - -0.591

Stage 1 gives 19% to 32% of the output in every case but ss_cold at -15 dBm, where it gives 7%:
there the PMOS of the lower stages get too little drive from a rail at -0.22 V.
