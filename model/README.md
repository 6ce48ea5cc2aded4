# Real-number model

coorec_model.sv models the analog part of Coorec in SystemVerilog real arithmetic around the unchanged search logic (rtl/search_logic.sv, instantiated as `search`). It runs in Icarus Verilog with `-g2012`. The RTL has no timescale of its own and takes the model's, so `-Wno-timescale` keeps the compile free of warnings under `-Wall`.

## Operation

The output depends only on the total capacitance across the legs, c_total = pad_ff / 2 + bank_ff[code]. Its settled level (the target) is read from the table's curve by piecewise-linear interpolation. Outside the curve the end value is held, a warning line is printed and the lookup is counted as extrapolated. A target is looked up once each time the code changes, and once for each code of the exhaustive sweep at the end of a run.

After a code step vout settles to the target with the time constant tau_ns, integrated in fixed 1 ns steps:

    vout += (target - vout) * (1 - exp(-1 / tau_ns))

The steps fall half a nanosecond after the clock edges, so every edge sees a finished step. Within a step vout is updated first and the samplers then read it. vout starts at the target of the start code.

Both samplers take half of vout (the factor `half`). hold_now tracks while sample_now is high, and hold_best while sample_best is high. In hold each output droops linearly toward 0 V by droop_v_per_us times the time since it last tracked.

The comparator keeps the semantics of the transistor comparator. A rising edge of fire clears up, done and ready. After decide_ns, if fire is still high, ready rises, up is set to (v_now - v_best + offset_mv / 1000 > 0) and done rises. The offset is applied at the comparator inputs, after the halving. up and done hold until the next rising edge of fire, and ready falls with fire. A decision belongs to the fire pulse that started it, so a short pulse on fire (as at a reset in the high phase of a locked search) cannot leave one armed.

The clock has a 1 us period, rises at whole microseconds and falls half a period later. rst_n is low from the start and rises 20 ns after the rising edge at 1 us, in the high phase, as in the transistor search bench.

## Table file

The table is a text file of one entry a line. Lines starting with `#` are comments. A missing key, a key given twice, a bank line count other than 16, a curve that is not strictly rising in C_FF, fewer than two curve points or any line that cannot be read stops the model with `model error: ...` and `$fatal`.

| Line | Meaning |
|---|---|
| `half X` | sampler output over vout |
| `droop_v_per_us X` | droop of a held sample, V/us |
| `decide_ns X` | comparator decision after fire rises, ns |
| `tau_ns X` | settling time constant of vout, ns |
| `offset_mv X` | comparator offset at its inputs, mV |
| `pad_ff X` | pad capacitance of each leg, fF |
| `bank CODE C_FF` | bank capacitance across the legs at CODE (0 to 15), fF, 16 lines |
| `curve C_FF V` | settled vout at a total capacitance across the legs, two or more lines, rising in C_FF |

## Running a search

    iverilog -g2012 -Wall -Wno-timescale -o model.vvp model/coorec_model.sv rtl/search_logic.sv
    vvp -n model.vvp +table=nominal.table +start=4 +pad_ff=800

The top module coorec_model_tb runs one search and takes these plusargs:

| Plusarg | Meaning |
|---|---|
| `+table=FILE` | table file, required |
| `+start=CODE` | code_init, 0 to 15, required |
| `+pad_ff=X` | pad capacitance in place of the table's |
| `+offset_mv=X` | comparator offset in place of the table's |
| `+clocks=N` | most falling clock edges to run after rst_n rises, 40 by default |
| `+trace=FILE` | writes `time_us code vout v_now v_best locked` every 10 ns |

A run ends with one line:

    search start=S pad_ff=P offset_mv=O held=H clocks=N locked=L vout=V best_code=B best_vout=W extrapolated=E

| Field | Meaning |
|---|---|
| held | the code once locked, or the last code if the search never locked |
| clocks | falling clock edges after rst_n rises, up to and including the one at which locked rises; N + 1 of `+clocks` when locked never rises |
| locked | 1 once the search holds, else 0 |
| vout | settled target at the held code, V |
| best_code, best_vout | the code with the highest target of all 16 at this pad, and that target (the lowest such code on a tie) |
| extrapolated | target lookups outside the curve during the run and the sweep |

## Use in the logic bench

benches/logic.py runs tests/logic/logic_tb.sv, which places coorec_model in a testbench of its own, and the Icarus reset test tests/logic/reset_tb.sv on the RTL alone. The logic testbench writes its tables into the run folder and loads them with the model's `load` task, starts each search from the settled level with `restart`, and sets `undecided_fire` to N so that the Nth fire pulse after rst_n rises ends with up decided but done low. The expected codes are worked out from each table's levels by the search sequence of doc/logic.rst, not from the RTL, and that working is itself checked against the sequences stated there (b-1 giving b, b+1, b-1, b with locked at the fourth falling edge, the range edges and the probes).

| Case |
|---|
| one peak, at every code, from every start code (tau 150 ns, droop 0.1 mV/us, offset 0.3 mV) |
| flat output with +0.3 mV and -0.3 mV of offset, two steps, two peaks, from every start code |
| flat tails of transistor tables at tt, ss_cold and ff_hot, from every start code, so that the search probes |
| one done missing, in each clock before the lock, also in each clock of a probing search |
| rst_n low in the middle of a search, also between two probes, each followed by a fresh search |
| 24 clocks of hold after the lock, at code 0, 15 and mid-range, and after a missing done |

At every search the code and locked are compared 100 ns after each falling edge, the number of comparisons before the lock is counted, and while locked fire must stay low, neither sampler may track in either clock phase and hold_now may only droop. The reset state (code equal to code_init, locked low, both samplers tracking, fire low) is checked each time rst_n falls. The reset test asserts rst_n with every input unknown, or at each level of clk, up, done and ready for code_init of 0, 5, 10 and 15, releases it in the high phase and counts each output found unknown or floating in any of its samples. They are taken in reset once the inputs are known, and then 100 ns after every clock edge for six clocks.
