# Coorec

Coorec is an 800 MHz RF energy-harvesting rectifier IP for battery-free sensor tags, built on SKY130. A three-stage cross-coupled differential-drive CMOS rectifier charges a 2 pF MIM output capacitor, with every rectifier NMOS in a deep n-well pocket of its own and its body tied to its source. A 4-bit switched MIM bank across the RF input retunes the match at wake-up. A hill-climb search compares the output at each code with the output held from the best code so far, steps the code once a clock toward higher output, and holds the best code.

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

## Results

The table is signoff's table of the clean-clone run of `.ci/run` on 2026-12-24 (commit 66b9b0c, 81 minutes), which ended SIGNOFF FAIL on one row that signoff/pending did not list: search_clocks, with code_error 2 at ss_cold. The row is listed since. Every other failing row stands in signoff/pending with its reason. Every figure is from the schematic. Nothing is drawn or extracted yet, and the model, logic bench and flow are not built. The reverse leakage has no figure, because the readings at tt and ff_hot do not settle and the ss_cold run fails its operating point.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit at -15 dBm into 100 kohm, output once the search holds, typical | at least 0.5 | 0.75382 | V | tt | 0.75382 | 0.75382 | met on the schematic |
| whole circuit at -15 dBm into 100 kohm, output once the search holds | at least 0.5 | 0.32055 | V | ss_cold | 0.32055 | 0.75382 | missed on the schematic |
| search started one code below the best, distance from the best code from the fourth clock on | at most 1 | 2 | codes | ss_cold | 1 | 2 | missed on the schematic |
| storage rail power of hold, comparator and logic during the search | at most 5 | 6.7684 | uW | tt | 6.7684 | 6.7684 | missed on the schematic |
| output at -15 dBm and 800 MHz into 100 kohm, lowest of the best code and its two neighbours | at least 0.5 | 0.022769 | V | ss_cold prf_dbm=-15 rload=100000 | 0.022769 | 0.64072 | missed on the schematic |
| output power over available source power at -5 dBm into 10 kohm, lowest of the best code and its two neighbours | at least 15 | 14.428 | % | ss_cold prf_dbm=-5 rload=10000 | 14.428 | 16.803 | missed on the schematic |
| efficiency at -5 dBm into 10 kohm, typical | at least 25 | 16.803 | % | tt prf_dbm=-5 rload=10000 | 16.803 | 16.803 | missed on the schematic (stretch) |
| output at -20 dBm into 100 kohm | at least 0.25 | 8.5625e-05 | V | ss_cold prf_dbm=-20 rload=100000 | 8.5625e-05 | 0.10089 | missed on the schematic (stretch) |
| current into the output held at 1.0 V with RF removed, at 85 C | at most 200 |  | nA |  |  |  | not measured |
| untrimmed comparator offset sigma at 0.5 V common mode, schematic mismatch | at most 8 | 4.0653 | mV | tt, sigma of 30 samples | 4.0653 | 4.0653 | met on the schematic |
| model, pad capacitance 20% high and 20% low, clocks until the search holds, worst start code | at most 24 |  | clocks |  |  |  | not measured |
| model, output at the held code over the best output of an exhaustive sweep, pad 20% high and low | at least 90 |  | % |  |  |  | not measured |
| model output against the extracted transistors at -15 dBm, with pad capacitance between the model's table points, at the codes that the model holds there | at most 10 |  | % |  |  |  | not measured |
| self-checking bench of the search logic around the model | at most 0 |  | checks |  |  |  | not measured |
| Icarus reset test, outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| comparator decision after firing, 9 mV step at vout from 0.2 V to 1.2 V | at most 50 | 31.884 | ns | ss_cold | 4.411 | 31.884 | met on the schematic |
| magnitude of the mean offset referred to vout with both samplers in place | at most 3 | 0.5625 | mV | tt | 0.5625 | 0.5625 | met on the schematic |
| clocks of the search in which the logic saw no done | at most 0 | 0 | clocks | tt | 0 | 0 | met on the schematic |
| largest voltage across any two terminals of a rectifier or bank device at -5 dBm | at most 1.98 | 2.0086 | V | ff_hot prf_dbm=-5 rload=10000 | 1.6527 | 2.0086 | missed on the schematic |
| model table against transistor runs at pad 0.9 and 1.1 pF | at most 10 |  | % |  |  |  | not measured |
| bank capacitance across the legs, code 15 less code 0, at 800 MHz | at least 300 | 322.13 | fF | ff_hot | 322.13 | 432.94 | met on the schematic |
| mean bank step across the legs | at least 20, at most 25 | 28.863 | fF | ss_cold | 21.475 | 28.863 | missed on the schematic |
| largest distance of a bank step from the mean step | at most 0.5 | 0.036761 | LSB | ff_hot | 0.033939 | 0.036761 | met on the schematic |
| lowest parallel resistance of the bank across the legs over all codes, at 800 MHz | at least 50 | 39.641 | kohm | ss_cold | 39.641 | 60.307 | missed on the schematic |

Whole circuit in that run (search bench, started one code below the best):

| Corner | Best code | Codes at the eight falling edges | vout | code_error | undecided_clocks | Storage power |
|---|---|---|---|---|---|---|
| tt | 8 | 8 6 7 7 7 7 7 7 | 0.754 V | 1 | 0 | 6.77 uW |
| ss_cold | 6 | 6 7 5 4 5 5 5 5 | 0.321 V | 2 | 0 | 2.73 uW |
| ff_hot | 10 | 10 8 9 9 9 9 9 9 | 0.725 V | 1 | 0 | 7.13 uW |


## Use

    make sim     # search bench at typical: the whole circuit on transistors, printing its figures
    make test    # builds every netlist, runs the unit tests and `signoff run` on each configuration, prints signoff/pending

`make test` is what CI runs (`.ci/run`, which installs its packages first).

The project needs `signoff`, the sign-off command installed on the build machines, together with ngspice, xschem, Yosys and Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in signoff/pending with its reason.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: rectifier (with rectifier_stage), cap_bank, sample_hold, comparator |
| rtl/ | search_logic.sv and its Yosys script |
| spice/ | coorec.spice, the level that joins the blocks |
| benches/ | ngspice decks, bench scripts and their tests |
| tools/ | the generator of the logic's transistor netlist |
| signoff/ | the sign-off configuration, the copy of the locked rows, the pending list |
| doc/ | datasheet notes, design review, design notes, CPU times |
| tests/ | the logic's Icarus self-check; cases/, fixtures/ and faults/ for later work |
