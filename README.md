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

The rectifier and cap_bank are drawn in Magic (layout/) and every bench simulates their extracted netlists, with the RF route resistance and the pocket junctions added (doc/extraction.rst). The sample-and-hold and the comparator are schematic, and the logic's transistor netlist is made from the routed netlist of the stock OpenROAD flow (doc/logic.rst). A real-number SystemVerilog model (model/, doc/model.rst) runs the unchanged search logic on tables that its bench takes from transistor runs at each corner. The datasheet is doc/datasheet.rst.

![rectifier layout](doc/layout_rectifier.png) ![cap bank layout](doc/layout_cap_bank.png)

## Results

The table is signoff's table of the clean-clone run of `.ci/run` on 2026-12-25 (commit 263d223), with an empty HOME and nothing else on the machine. The whole run took 85.3 minutes (5116 s): the spec check of signoff/coorec.toml 58.8 minutes, whose long pole is the whole-circuit search at ff_hot (58.7 minutes), then its faults 24.9 minutes, and signoff/rectifier.toml and signoff/cap_bank.toml under a minute each. It gave SIGNOFF PASS for rectifier and cap_bank (DRC, LVS, extraction, their own rows and the fault layout_via). For coorec every failing row stood in signoff/pending, but the run ended with SIGNOFF FAIL (exit 2), because the fault bank_bits_reversed was not listed: model_ratio fails at tt without it, so signoff counts no catch. With the fault listed in signoff/pending as a miss, the clean-clone run of commit 339aad7 on the same day gave the same table, SIGNOFF OPEN for coorec and SIGNOFF PASS for rectifier and cap_bank, and exit 0 after 85.6 minutes (5134 s). The clean-clone runs of commits 4047afa and 61b4e7d on 2026-12-26, which hold a later change of bench code (no deck changed) and the present documents, each gave the same table, SIGNOFF OPEN for coorec, SIGNOFF PASS for rectifier and cap_bank and exit 0, after 92.9 and 98.0 minutes (the spec check 68.7 and 74.0 minutes, set by the search at ff_hot, and the faults 22.6 and 22.4 minutes). The rectifier and the cap bank are simulated from their extracted netlists with route resistance and pocket junctions (doc/extraction.rst); signoff writes "met" and "missed" for a row whose benches use only drawn blocks, and "on the schematic" where the sample-and-hold, the comparator or the logic take part, which stay schematic (the logic's netlist comes from its routed layout). The model rows are the real-number model's, on tables from the extracted rectifier and bank (doc/model.rst). Every figure is at a 50 ps maximum step (the rail at 25 ps); the step's error is measured on the schematic only (time_step in signoff/pending). signoff marks a row "not measured" when any corner gave no figure: at tt the harvest and search settling of code 6 stopped after ten rounds (0.3022 and 0.3066 V), which takes the tt rows of both benches with it. The table of figures at each corner below says which of those rows are missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit at -15 dBm into 100 kohm, output once the search holds, typical | at least 0.5 |  | V |  |  |  | not measured |
| whole circuit at -15 dBm into 100 kohm, output once the search holds | at least 0.5 |  | V |  |  |  | not measured |
| search started one code below the best, distance from the best code from the fourth clock on | at most 1 |  | codes |  |  |  | not measured |
| storage rail power of hold, comparator and logic during the search | at most 5 |  | uW |  |  |  | not measured |
| output at -15 dBm and 800 MHz into 100 kohm, lowest of the best code and its two neighbours | at least 0.5 |  | V |  |  |  | not measured |
| output power over available source power at -5 dBm into 10 kohm, lowest of the best code and its two neighbours | at least 15 | 14.844 | % | ff_hot prf_dbm=-5 rload=10000 | 14.844 | 16.895 | missed on the schematic |
| efficiency at -5 dBm into 10 kohm, typical | at least 25 | 15.748 | % | tt prf_dbm=-5 rload=10000 | 15.748 | 15.748 | missed on the schematic (stretch) |
| output at -20 dBm into 100 kohm | at least 0.25 |  | V |  |  |  | not measured (stretch) |
| current into the output held at 1.0 V with RF removed, at 85 C | at most 200 | 1.6792 | nA | ff_hot temp=85 | 0.7682 | 1.6792 | met on the schematic |
| untrimmed comparator offset sigma at 0.5 V common mode, schematic mismatch | at most 8 | 4.7698 | mV | tt, sigma of 30 samples | 4.7698 | 4.7698 | met on the schematic |
| model, pad capacitance 20% high and 20% low, clocks until the search holds, worst start code | at most 24 | 16 | clocks | ff_hot | 11 | 16 | met on the schematic |
| model, output at the held code over the best output of an exhaustive sweep, pad 20% high and low | at least 90 | 2.0446 | % | tt | 2.0446 | 100 | missed on the schematic |
| model output against the extracted transistors at -15 dBm, with pad capacitance between the model's table points, at the codes that the model holds there | at most 10 | 18.943 | % | tt | 1.6347 | 18.943 | missed on the schematic |
| self-checking bench of the search logic around the model | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met on the schematic |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 8.0279 | ns | tt | 8.0279 | 8.0279 | met on the schematic |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2241 | ns | tt | 0.2241 | 0.2241 | met on the schematic |
| comparator decision after firing, 9 mV step at vout from 0.2 V to 1.2 V | at most 50 | 32.864 | ns | ss_cold | 4.382 | 32.864 | met on the schematic |
| magnitude of the mean offset referred to vout with both samplers in place | at most 3 | 1.6875 | mV | ff_hot | 0.5625 | 1.6875 | met on the schematic |
| clocks of the search in which the logic saw no done | at most 0 |  | clocks |  |  |  | not measured |
| largest voltage across any two terminals of a rectifier or bank device at -5 dBm | at most 1.98 | 2.0218 | V | ff_hot prf_dbm=-5 rload=10000 | 1.668 | 2.0218 | missed on the schematic |
| negative rail of the pmos gate bias, settled from 0 V at -15 dBm with its real load | at most -1 |  | V |  |  |  | not measured |
| time after a one-code step toward and away from the best code until vout stays within 2 mV of its settled level | at most 400 |  | ns |  |  |  | not measured |
| time from 0 V on every rectifier node to 90% of the settled output at the best code | at most 50 |  | us |  |  |  | not measured |
| model table against transistor runs at pad 0.9 and 1.1 pF | at most 10 | 23.38 | % | ss_cold | 1.6347 | 23.38 | missed on the schematic |
| bank capacitance across the legs, code 15 less code 0, at 800 MHz | at least 300 | 301.16 | fF | ff_hot | 301.16 | 417.89 | met |
| mean bank step across the legs | at least 20, at most 25 | 27.859 | fF | ss_cold | 20.078 | 27.859 | missed |
| largest distance of a bank step from the mean step | at most 0.5 | 0.33554 | LSB | ff_hot | 0.29705 | 0.33554 | met |
| lowest parallel resistance of the bank across the legs over all codes, at 800 MHz | at least 50 | 28.533 | kohm | ss_cold | 28.533 | 47.599 | missed |

Figures at each corner in that run (read from the run folders):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| harvest at -15 dBm into 100 kohm: vout (lowest of the best code and its neighbours) | missed (code 6 did not settle, between 0.3022 and 0.3066 V after 10 rounds; the model bench's settled staircase at pad 1.0 pF peaks at 0.478 V at code 4 in the run of 4047afa) | missed (no start from 0 V; code 2 of the warm staircase fell from 0.0952 to 0.0941 V) | 0.558 V (best code 5) |
| harvest at -15 dBm: startup_us, settle_ns | none; settle_ns missed (code steps settle with the model bench's tau_ns of 492.5 ns) | no start from 0 V; none | 0.86 us, 275 ns |
| harvest at -5 dBm into 10 kohm: pce_pct, vmax_device | 15.75%, 1.840 V | 16.90%, 1.668 V | 14.84%, 2.022 V |
| harvest at -20 dBm: vout | no code started (staircase at most 0.024 V) | no code started (at most 0.008 V) | 0.091 V (best code 5) |
| search: codes at the five falling edges, vout | none (settling failed) | none (settling failed) | 5 6 4 5 5 from 4, 0.580 V |
| search: code_error, undecided_clocks | none | none | 0, 0 |
| search: storage power, and its shares (rectifier, bank, samplers, comparator, logic) | none | none | 12.03 uW (4.16, 1.43, 2.12, 1.84, 2.48 uW) |
| rail: vneg | not settled (-0.098 V at 12 us) | +0.084 V | -0.287 V |
| leakage: current into vout with the RF stopped, 85 C | 1.05 nA | 0.77 nA | 1.68 nA |
| rectifier alone (signoff/rectifier.toml): current into vout held at 1.0 V with the RF removed, 85 C | 1.05 nA | 0.77 nA | 1.67 nA |
| bank: range, mean step, step error, lowest parallel resistance | 357.1 fF, 23.81 fF, 0.317 LSB, 38.0 kohm | 417.9 fF, 27.86 fF, 0.297 LSB, 28.5 kohm | 301.2 fF, 20.08 fF, 0.336 LSB, 47.6 kohm |
| model: settle_clocks, vout_ratio_pct, vout_error_pct, table_error_pct | 11, 2.04%, 18.94%, 18.94% | 12, 100%, 12.22%, 23.38% | 16, 99.63%, 1.63%, 1.63% |
| model: searches at plus and minus 3 sigma of comparator offset, worst clocks and ratio | 27, 68.4% | 30, 0.18% | 23, 93.1% |
| logic bench, reset test (no corner) | 0 failures, 0 unknown outputs | | |
| OpenROAD flow of the logic (slow and fast corners, 5% derate) | 0 violations, setup slack 8.028 ns, hold slack 0.224 ns | | |
| drawn area (signoff) | rectifier 103,187 um2 | cap_bank 32,813 um2 | |

The schematic figures of the clean-clone run of commit 36d6671, before the layout, are kept in the design notes; at tt they were 0.533 V for vout_m15, 0.595 V for function_tt and 4.66 uW of search power.

## Use

    make sim            # search bench at typical: the whole circuit on transistors, printing its figures
    make extracted      # layouts of rectifier and cap_bank from layout/*.tcl, extracted and annotated into build/pex/
    make pictures       # the layout pictures in doc/ from the GDS (needs KLayout's Python module, PYTHON_EXE)
    make test           # builds every netlist, runs the unit tests and `signoff run` on each configuration, prints signoff/pending
    make far-start      # search from three codes below and above the best at every corner (outside CI; FAR_CORNERS=tt for one)
    make offset-search  # search at tt with the comparator offset at plus and minus 3 sigma (outside CI)
    make crossings      # each block's shortest bench at the crossings of the ranges (outside CI; CROSSINGS=, CROSSING_BENCHES= to choose)
    make startup        # harvest at -15 dBm with a 50 us start-up run from 0 V at every corner (outside CI)
    make model-record   # model searches over pad 0.80 to 1.20 pF in 0.02 pF steps from a model bench run (MODEL_RUN=)
    make plots          # the datasheet's plots in doc/ from a signoff run of coorec (SIGNOFF_RUN=; needs matplotlib)

`make test` is what CI runs (`.ci/run`, which installs its packages first).

The project needs `signoff`, the sign-off command installed on the build machines, together with ngspice, xschem, Magic, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, KLayout and the SKY130 PDK under `PDK_ROOT`. The plot script alone needs matplotlib, which CI does not install. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in signoff/pending with its reason.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: rectifier (with rectifier_stage and negative_rail), cap_bank, sample_hold, comparator |
| layout/ | Magic Tcl of the rectifier and the cap bank, the script that adds route resistance and pocket junctions to their extraction, the route resistance script, and their tests |
| rtl/ | search_logic.sv and its Yosys script |
| model/ | coorec_model.sv, the real-number model around the search logic, and its reference |
| flow/ | the OpenROAD flow configuration, constraints and run script of the search logic |
| spice/ | coorec.spice, the level that joins the blocks |
| benches/ | ngspice decks, bench scripts and their tests |
| tools/ | the generator of the logic's transistor netlist, cpu_times.py, which reads the wall and processor time of each run of a signoff run for the CPU page, layout_png.py, which draws the layout pictures, and datasheet_plots.py, which draws the datasheet's plots |
| signoff/ | the sign-off configurations (coorec.toml for the whole IP, rectifier.toml and cap_bank.toml for the drawn blocks, which take their corners from drawn/corners.toml), the copy of the locked rows, the pending list |
| doc/ | datasheet, model, logic and layout references, design review, design notes, CPU times |
| tests/ | the logic's Icarus self-check (rtl/), the logic bench's testbench and the Icarus reset test (logic/), the pocket junction balance deck (junction/), test inputs (cases/) and planted faults (faults/: body_to_ground, layout_via, bank_bits_reversed, logic_reversal) |
