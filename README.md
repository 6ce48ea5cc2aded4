# Coorec

Coorec is an 800 MHz RF energy-harvesting rectifier IP for battery-free sensor tags, built on SKY130. A three-stage cross-coupled differential-drive CMOS rectifier charges a 2 pF MIM output capacitor, with every rectifier NMOS in a deep n-well pocket of its own and its body tied to its source. Each NMOS gate sits one replica Vgs above its stage input, and each PMOS gate one replica Vsg below its stage output, taken from a negative rail that a two-stage pump makes from the RF. A 4-bit switched MIM bank across the RF input retunes the match at wake-up. A hill-climb search compares the output at each code with the output held from the best code so far, steps the code once a clock toward higher output, and holds the best code.

```
               off-chip                          |  on-chip (coorec)
 50 ohm  --  L-C match  ---- 2 nH --+-- rfp -----+----------+--------------+
 source      and balun   \-- 2 nH --+-- rfn -----+ cap_bank |  rectifier   |-- vout --+-- rload
 800 MHz     (L Q = 30)        1 pF pads to vss  |    ^     |  + 2 pF MIM  |          |
                                                 |    | code[3:0]          hold_best  hold_now
                                                 |    |                       |          |
                                                 |  search_logic <-- up, done, ready -- comparator
                                                 |    ^ clk, rst_n, code_init            ^ fire
                                                 |    +--- sample_best, sample_now, fire -+
```

The rectifier and cap_bank are drawn in Magic (layout/) and every bench simulates their extracted netlists, with the RF route resistance and the pocket junctions added (doc/extraction.rst). The sample-and-hold, the comparator and the logic are schematic.

![rectifier layout](doc/layout_rectifier.png) ![cap bank layout](doc/layout_cap_bank.png)

## Results

The table is signoff's table of the clean-clone run of `.ci/run` on 2026-12-25 (commit 36d6671), with an empty HOME and nothing else on the machine. The whole run took 31 minutes: the spec check 28.2 minutes and the fault body_to_ground 3.0 minutes. The clean-clone run of the earlier commit 37b8aa9 gave the same table and the same figures at every corner in 29 minutes. It ended SIGNOFF OPEN: every failing item stands in signoff/pending, the fault body_to_ground is a listed miss, and the later commits change only documents and the reasons written in signoff/pending, not its keys. Every figure is from the schematic at a 50 ps maximum step (the rail at 25 ps). From one state 50 ps reads the output 1.3% high at tt and 2.1% high at ff_hot against 12.5 ps, which leaves pce_m5 at ff_hot (15.50%) with no margin for the step's error (time_step in signoff/pending and the whole-circuit design notes). Nothing is drawn or extracted yet, and the model, logic bench and flow are not built. signoff marks a row "not measured" when any corner gave no figure; at ss_cold the harvest and search settling of code 7 stopped after ten rounds, which takes the ss_cold rows with it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit at -15 dBm into 100 kohm, output once the search holds, typical | at least 0.5 | 0.59513 | V | tt | 0.59513 | 0.59513 | met on the schematic |
| whole circuit at -15 dBm into 100 kohm, output once the search holds | at least 0.5 |  | V |  |  |  | not measured |
| search started one code below the best, distance from the best code from the fourth clock on | at most 1 |  | codes |  |  |  | not measured |
| storage rail power of hold, comparator and logic during the search | at most 5 | 4.6612 | uW | tt | 4.6612 | 4.6612 | met on the schematic |
| output at -15 dBm and 800 MHz into 100 kohm, lowest of the best code and its two neighbours | at least 0.5 |  | V |  |  |  | not measured |
| output power over available source power at -5 dBm into 10 kohm, lowest of the best code and its two neighbours | at least 15 | 15.498 | % | ff_hot prf_dbm=-5 rload=10000 | 15.498 | 17.694 | met on the schematic |
| efficiency at -5 dBm into 10 kohm, typical | at least 25 | 16.356 | % | tt prf_dbm=-5 rload=10000 | 16.356 | 16.356 | missed on the schematic (stretch) |
| output at -20 dBm into 100 kohm | at least 0.25 |  | V |  |  |  | not measured (stretch) |
| current into the output held at 1.0 V with RF removed, at 85 C | at most 200 | 1.6791 | nA | ff_hot temp=85 | 0.76818 | 1.6791 | met on the schematic |
| untrimmed comparator offset sigma at 0.5 V common mode, schematic mismatch | at most 8 | 4.7698 | mV | tt, sigma of 30 samples | 4.7698 | 4.7698 | met on the schematic |
| model, pad capacitance 20% high and 20% low, clocks until the search holds, worst start code | at most 24 |  | clocks |  |  |  | not measured |
| model, output at the held code over the best output of an exhaustive sweep, pad 20% high and low | at least 90 |  | % |  |  |  | not measured |
| model output against the extracted transistors at -15 dBm, with pad capacitance between the model's table points, at the codes that the model holds there | at most 10 |  | % |  |  |  | not measured |
| self-checking bench of the search logic around the model | at most 0 |  | checks |  |  |  | not measured |
| Icarus reset test, outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| comparator decision after firing, 9 mV step at vout from 0.2 V to 1.2 V | at most 50 | 32.864 | ns | ss_cold | 4.382 | 32.864 | met on the schematic |
| magnitude of the mean offset referred to vout with both samplers in place | at most 3 | 1.6875 | mV | ff_hot | 0.5625 | 1.6875 | met on the schematic |
| clocks of the search in which the logic saw no done | at most 0 |  | clocks |  |  |  | not measured |
| largest voltage across any two terminals of a rectifier or bank device at -5 dBm | at most 1.98 | 2.0086 | V | ff_hot prf_dbm=-5 rload=10000 | 1.6466 | 2.0086 | missed on the schematic |
| negative rail of the pmos gate bias, settled from 0 V at -15 dBm with its real load | at most -1 |  | V |  |  |  | not measured |
| time after a one-code step toward and away from the best code until vout stays within 2 mV of its settled level | at most 400 |  | ns |  |  |  | not measured |
| time from 0 V on every rectifier node to 90% of the settled output at the best code | at most 50 |  | us |  |  |  | not measured |
| model table against transistor runs at pad 0.9 and 1.1 pF | at most 10 |  | % |  |  |  | not measured |
| bank capacitance across the legs, code 15 less code 0, at 800 MHz | at least 300 | 307.15 | fF | ff_hot | 307.15 | 414.29 | met on the schematic |
| mean bank step across the legs | at least 20, at most 25 | 27.619 | fF | ss_cold | 20.477 | 27.619 | missed on the schematic |
| largest distance of a bank step from the mean step | at most 0.5 | 0.033772 | LSB | ff_hot | 0.032748 | 0.033772 | met on the schematic |
| lowest parallel resistance of the bank across the legs over all codes, at 800 MHz | at least 50 | 53.676 | kohm | ss_cold | 53.676 | 86.331 | met on the schematic |

Figures at each corner in that run (harvest, search, rail and leakage benches, read from the run folders):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| harvest at -15 dBm into 100 kohm: vout (lowest of the best code and its neighbours) | 0.533 V (best code 10) | not settled (code 7 between 0.258 and 0.274 V, code 8 between 0.307 and 0.317 V after 10 rounds) | 0.598 V (best code 12) |
| harvest at -15 dBm: startup_us, settle_ns | 1.87 us, 930 ns | none | 0.60 us, 300 ns |
| harvest at -5 dBm into 10 kohm: pce_pct, vmax_device | 16.36%, 1.828 V | 17.69%, 1.647 V | 15.50%, 2.009 V |
| harvest at -20 dBm: vout | no code started (staircase at most 0.017 V) | no code started (at most 0.006 V) | 0.134 V (best code 13) |
| search: codes at the five falling edges, vout | 10 11 9 10 10 from 9, 0.595 V | none (settling failed) | 12 13 11 12 12 from 11, 0.627 V |
| search: code_error, undecided_clocks | 0, 0 | none | 0, 0 |
| search: storage power, and its shares (rectifier, bank, samplers, comparator, logic) | 4.66 uW (1.34, 0.54, 0.69, 0.63, 1.46 uW) | none | 12.19 uW (4.29, 2.00, 2.12, 1.85, 1.93 uW) |
| rail: vneg | -0.204 V | not settled (-0.232 V at 12 us) | -0.212 V |
| leakage: current into vout with the RF stopped, 85 C | 1.05 nA | 0.77 nA | 1.68 nA |

## Use

    make sim            # search bench at typical: the whole circuit on transistors, printing its figures
    make extracted      # layouts of rectifier and cap_bank from layout/*.tcl, extracted and annotated into build/pex/
    make pictures       # the layout pictures in doc/ from the GDS (needs KLayout's Python module, PYTHON_EXE)
    make test           # builds every netlist, runs the unit tests and `signoff run` on each configuration, prints signoff/pending
    make far-start      # search from three codes below and above the best at every corner (outside CI; FAR_CORNERS=tt for one)
    make offset-search  # search at tt with the comparator offset at plus and minus 3 sigma (outside CI)
    make crossings      # each block's shortest bench at the crossings of the ranges (outside CI; CROSSINGS=, CROSSING_BENCHES= to choose)
    make startup        # harvest at -15 dBm with a 50 us start-up run from 0 V at every corner (outside CI)

`make test` is what CI runs (`.ci/run`, which installs its packages first).

The project needs `signoff`, the sign-off command installed on the build machines, together with ngspice, xschem, Magic, Yosys and Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in signoff/pending with its reason.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: rectifier (with rectifier_stage and negative_rail), cap_bank, sample_hold, comparator |
| layout/ | Magic Tcl of the rectifier and the cap bank, the script that adds route resistance and pocket junctions to their extraction, the route resistance script, and their tests |
| rtl/ | search_logic.sv and its Yosys script |
| spice/ | coorec.spice, the level that joins the blocks |
| benches/ | ngspice decks, bench scripts and their tests |
| tools/ | the generator of the logic's transistor netlist, cpu_times.py, which reads the wall and processor time of each run of a signoff run for the CPU page, and layout_png.py, which draws the layout pictures |
| signoff/ | the sign-off configurations (coorec.toml for the whole IP, rectifier.toml and cap_bank.toml for the drawn blocks), the copy of the locked rows, the pending list |
| doc/ | datasheet notes, design review, design notes, CPU times |
| tests/ | the logic's Icarus self-check, the pocket junction balance deck (junction/), test inputs (cases/) and planted faults (faults/: body_to_ground, layout_via) |
