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

RESULTS_TABLE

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
