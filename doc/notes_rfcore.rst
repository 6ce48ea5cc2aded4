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
on vout (xschem/rectifier.sch). RF is its only supply.

Each stage couples rfp onto node a and rfn onto node b through 200 fF MIM capacitors. The
NMOS pair (M1, M2, 5 um) joins a and b to the stage input, and the PMOS pair (M3, M4, 5 um)
joins them to the stage output. Each NMOS sits in a deep n-well pocket of its own with its
p-well tied to its source and the deep n-well tied to vout. The pocket junctions are the kit's
pw2dn and ps2dn parasitic diodes, sized from a 7 x 4 um p-well in a 10 x 7 um deep n-well.
The PMOS n-well is tied to the stage output.

The gates are not driven from a and b. Every gate has its own 60 fF MIM capacitor from the
opposite RF leg, and a small cross-coupled clamp pair restores its DC level, so the gate
swings over the full peak-to-peak leg amplitude above (NMOS) or below (PMOS) a reference rail:

.. list-table:: Clamp references
   :header-rows: 1

   * - Stage
     - NMOS gate minimum (vhi)
     - PMOS gate maximum (vlo)
   * - x1 (vss to s1)
     - s2
     - vss
   * - x2 (s1 to s2)
     - vout
     - vss
   * - x3 (s2 to vout)
     - vout
     - s1

Each device therefore gains up to two stage voltages of gate drive once the output rises. The
NMOS clamps of a stage share a p-well pocket tied to vhi. The bias comes from the RF alone, but when the RF stops the gates keep their DC level on the
coupling capacitors and the clamps return them only to the reference rail. With vout held at
1.0 V the stage 1 NMOS gates then sit near s2, so the reverse leakage of this design may be far
above its 120 nA budget. The leakage bench has not been run on it.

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
   prf_dbm=P --at rload=R`` (the -5 dBm run with ``--out build/signoff/rfcore.m5``)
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

At ss_cold the differential peak is the same as at tt (0.575 V), but the power into the
rectifier falls from 2.92 uW to 0.044 uW: with thresholds near 0.9 V the restored gate swing of
about 1 V peak to peak never turns the devices on far enough to start the output loop. A third
attempt would raise the start-up gain, for example with larger gate capacitors (with the clamps referenced to vout and vss, 100 fF
gave 0.097 V against 0.072 V for 60 fF after 4 us in a scratch deck at tt and code 8) or a separate start-up
path, and must then be checked against the reverse leakage row.

Design failures
---------------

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
of 240 s a run.
