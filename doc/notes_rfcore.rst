RF core design notes
====================

The RF core is the rectifier and the cap bank across rfp and rfn. These notes record how the
first cut was sized, the figures that it reached, and each design failure met on the way.
Every figure names the command that made it. Runs made with scratch decks outside the project
say so.

Rectifier
---------

The rectifier is three stacked differential-drive stages (xschem/rectifier_stage.sch), with
0.5 pF MIM storage on the two inner stage outputs (s1, s2) and the 2 pF MIM output capacitor
on vout (xschem/rectifier.sch). The RF drives it, and vstore supplies the NMOS gate bias.

.. list-table:: Rectifier ports
   :header-rows: 1

   * - Port
     - Use
   * - rfp, rfn
     - RF legs after the bond wires and pads
   * - vout
     - rectified output
   * - vstore
     - storage rail for the gate bias (about 170 nA at tt, 1.8 V)
   * - vss
     - ground

Each stage couples rfp onto node a and rfn onto node b through 200 fF MIM capacitors. The
NMOS pair (M1, M2, 5 um) joins a and b to the stage input, and the PMOS pair (M3, M4, 5 um)
joins them to the stage output. Each NMOS sits in a deep n-well pocket of its own with its
p-well tied to its source and the deep n-well tied to vout. The pocket junctions are the kit's
pw2dn and ps2dn parasitic diodes, sized from a 7 x 4 um p-well in a 10 x 7 um deep n-well
(7.5 x 4 um in 10 x 8 um for M1, whose pocket also holds the bias replica).
The PMOS n-well is tied to the stage output.

The gates are not driven from a and b. Every gate has its own 60 fF MIM capacitor from the
opposite RF leg. The NMOS gates of a stage take their DC level through 400 kohm res_high_po
resistors from a bias node nb, which sits one replica gate-source voltage above the stage
input. The replica (M6, 0.42/0.15 um, diode connected, in the p-well pocket of M1) carries
about 43 nA from a long PMOS mirror (M5, 0.42/20 um). One reference on vstore sets that
current for all three stages: a diode-connected PMOS and NMOS (0.42/20 um each) in series
make vbias. The replica has the length of the main devices, so nb follows the NMOS threshold
over process and temperature. At tt nb is 0.567 V above the stage input.

The PMOS gate DC cannot go below vss, so a gate resistor to vss or to a replica level below
the stage output gives the lower stages almost no drive (see the design failures). The PMOS
gates keep the cross-coupled clamp pair of attempt 2 instead, which sets the gate maximum at
the reference rail vlo, so the gate swings over the full peak-to-peak leg amplitude below it:

.. list-table:: PMOS clamp references
   :header-rows: 1

   * - Stage
     - PMOS gate maximum (vlo)
   * - x1 (vss to s1)
     - vss
   * - x2 (s1 to s2)
     - vss
   * - x3 (s2 to vout)
     - s1

With the RF stopped the NMOS gates stay at their bias, one replica Vgs above the source, and
the PMOS gates keep their restored level, so the stages conduct in reverse. A scratch deck at
tt with vout held at 1.0 V, vstore at 1.8 V and the RF source off gave 618 nA into vout
against the 120 nA budget. The leakage bench has not been run.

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

Design failures
---------------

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
