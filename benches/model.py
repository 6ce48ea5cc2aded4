"""Model bench: transistor staircases give the real-number model's table, and the model searches."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from harvest import (CYCLE, Bench, environment_number, in_parallel, neighbourhood,  # noqa: E402
                     read_measures, run_deck)
from measure import (MeasureError, check_supply, cycle_means, read_table, run_bench,  # noqa: E402
                     settled_levels)

ROOT = Path(__file__).resolve().parents[1]

PRF_DBM = -15
RLOAD = 100e3

# pad capacitance of each leg to ground, in pF
TABLE_PADS = (0.8, 1.0, 1.2)
CHECK_PADS = (0.9, 1.1)
SEARCH_PADS = (0.8, 1.2)
OFFSET_PADS = (0.8, 1.0, 1.2)
NOMINAL_PAD = 1.0

# offset bench figure at tt (clean-clone run of 36d6671), at the comparator's inputs
CMP_SIGMA_MV = 4.77
SIGMAS = 3

# each staircase holds every code for 800 ns, and a level counts as settled when it moved by no
# more than SETTLED (or SETTLED_FLOOR) over the last FIT; a level still moving runs on at its code
# from its own end state, 800 ns a round, for at most ROUNDS rounds
START = 800 * CYCLE
HOLD = 640 * CYCLE
WINDOW = 32 * CYCLE
FIT = 320 * CYCLE
EDGE = 5e-9
SETTLED = 0.01
SETTLED_FLOOR = 1e-3
ROUNDS = 8
WORKERS = 4

# each sweep starts low, at its low end of the pad's curve, so its first codes need not fall from
# a high start
START_LEVEL = 0.05

# time constant from the staircase's steps larger than this
TAU_STEP = 5e-3

# samplers: track 200 ns, then hold for 1 us
SAMPLE_LEVEL = 0.6
SAMPLE_TRACK = 200e-9
SAMPLE_HOLD = 1e-6

MODEL_CLOCKS = 40
MODEL_SOURCES = [ROOT / "model" / "coorec_model.sv", ROOT / "rtl" / "search_logic.sv"]
SEARCH_LINE = re.compile(r"^search\s+(.*)$", re.MULTILINE)
SEARCH_FIELDS = ("start", "pad_ff", "offset_mv", "held", "clocks", "locked", "vout", "best_code",
                 "best_vout", "extrapolated")


class PadBench(Bench):
    """The harvest bench's rectifier and bank alone, with the pad capacitance of each leg set."""

    def __init__(self, folder, header, netlist, vdd, pad_pf, label):
        super().__init__(folder, header, netlist, PRF_DBM, RLOAD, vdd, idle_load=False)
        self.pad_pf = pad_pf
        self.label = label

    def circuit(self, title, idle_load=None):
        text = super().circuit(title, False)
        source = f"rf_source prf_dbm={self.prf_dbm:g}\n"
        if source not in text:
            raise MeasureError("the harvest circuit has no rf_source line to set the pad on")
        return text.replace(source, f"rf_source prf_dbm={self.prf_dbm:g} cpad={self.pad_pf:g}p\n")

    def next_name(self, label):
        return super().next_name(f"{self.label}_{label}")

    def sweep_deck(self, name, codes):
        """Each code of codes held for HOLD, the first also through the warm start."""
        lines = []
        for bit in range(4):
            level = ["{vdd}" if code >> bit & 1 else "0" for code in codes]
            points = [f"0 {level[0]}"]
            for index in range(1, len(codes)):
                if level[index] != level[index - 1]:
                    when = START + index * HOLD
                    points += [f"{when:.9g} {level[index - 1]}", f"{when + EDGE:.9g} {level[index]}"]
            lines.append(f"vbit{bit} bit{bit} 0 pwl({' '.join(points)})\n"
                         f"rbit{bit} bit{bit} b{bit} 1k\n")
        ends = [START + (index + 1) * HOLD for index in range(len(codes))]
        measures = "".join(f".meas tran st{index}_{number} avg v({node}) "
                           f"from={end - CYCLE:.9g} to={end:.9g}\n"
                           for index, end in enumerate(ends)
                           for number, node in enumerate(self.nodes))
        saves = " ".join(f"v({node})" for node in self.nodes) + " v(vstore)"
        deck = (self.circuit(f"model staircase: codes {codes[0]} to {codes[-1]}, pad {self.pad_pf:g} pF")
                + "".join(lines)
                + self.initial(self.low_state())
                + measures
                + ".control\nset num_threads=1\n"
                + f"save {saves}\n"
                + f"tran {self.max_step:g} {ends[-1]:.9g} 0 {self.max_step:g}\n"
                + f"wrdata {name}.txt v(vout) v(vstore)\n.endc\n.end\n")
        return deck, ends

    def run_on(self, code, state, label):
        """One more round at code from state: (level, end state, reason it still moves or '')."""
        run = self.fixed(code, state, label, HOLD + FIT, idle_load=False)
        t, v = run.table["t"], run.table["vout"]
        reading, earlier = settled_levels(t, v, [t[-1], t[-1] - FIT], WINDOW)
        return reading, run.state, rested_level(earlier, reading)

    def low_state(self):
        state = self.warm_state()
        scale = START_LEVEL / state["vout"]
        return {node: value * scale if node != "xrect.vneg" else value for node, value in state.items()}

    def sweep(self, direction):
        codes = list(range(16)) if direction == "up" else list(range(15, -1, -1))
        name = self.next_name(f"sweep_{direction}")
        deck, ends = self.sweep_deck(name, codes)
        log = run_deck(deck, name, self.folder)
        table = read_table(self.folder / f"{name}.txt", ["vout", "vstore"])
        check_supply(table["t"], table["vstore"], self.vdd)
        readings = settled_levels(table["t"], table["vout"], ends, WINDOW)
        earlier = settled_levels(table["t"], table["vout"], [end - FIT for end in ends], WINDOW)
        values = read_measures(log, "st")
        levels, states, moving = {}, {}, {}
        for index, code in enumerate(codes):
            levels[code] = readings[index]
            reason = rested_level(earlier[index], readings[index])
            if reason:
                moving[code] = reason
            keys = [f"st{index}_{number}" for number in range(len(self.nodes))]
            missing = [key for key in keys if key not in values]
            if missing:
                raise MeasureError(f"{name}: state {missing[0]} not measured")
            states[code] = {node: values[key] for node, key in zip(self.nodes, keys)}
        return Sweep(codes, ends, levels, states, table, moving, dict(levels))


class Sweep:
    def __init__(self, codes, ends, levels, states, table, moving, readings):
        self.codes = codes
        self.ends = ends
        self.levels = levels
        self.states = states
        self.table = table
        self.moving = moving
        self.readings = readings


def rested_level(earlier, reading):
    """The reading, and the reason why it has not settled or an empty one."""
    if abs(reading - earlier) <= max(SETTLED * abs(reading), SETTLED_FLOOR):
        return ""
    return f"moved from {earlier:.4f} to {reading:.4f} V over the last {FIT * 1e9:.0f} ns of its hold"


def settle_rounds(jobs):
    """Each job (bench, code, state, reason) runs on until its level rests, at most ROUNDS rounds.

    Returns {key: (level, state, reason)}, with reason empty where the level rested.
    """
    results = {key: (None, state, reason) for key, (bench, code, state, reason) in jobs.items()}
    moving = {key for key, job in jobs.items() if job[3]}
    for round_ in range(ROUNDS):
        if not moving:
            break
        runs = in_parallel({key: (jobs[key][0].run_on, jobs[key][1], results[key][1], f"code{jobs[key][1]}_on{round_}")
                            for key in moving}, WORKERS)
        for key, (level, state, reason) in runs.items():
            results[key] = (level, state, reason)
        moving = {key for key in moving if results[key][2]}
    return results


def step_time_constant(sweep):
    """Median time constant of the sweep's large steps, each toward its code's settled level.

    A step that comes within 1/e of its start error inside its hold gives the time it took, and one
    that does not gives the hold over the log of the error's fall.
    """
    times = []
    t, v = sweep.table["t"], sweep.table["vout"]
    for index in range(1, len(sweep.codes)):
        final = sweep.levels[sweep.codes[index]]
        start = sweep.readings[sweep.codes[index - 1]] - final
        end = sweep.readings[sweep.codes[index]] - final
        if abs(start) < TAU_STEP or start * end < 0 or abs(end) >= abs(start):
            continue
        edge = sweep.ends[index - 1]
        inside = (t >= edge) & (t <= sweep.ends[index])
        ends, means = cycle_means(t[inside], v[inside], CYCLE)
        reached = np.nonzero(np.abs(means - final) <= abs(start) / math.e)[0]
        if len(reached):
            times.append(ends[reached[0]] - edge)
        else:
            times.append((sweep.ends[index] - edge) / math.log(abs(start) / abs(end)))
    if not times:
        raise MeasureError("no code step of the staircase is large enough to time")
    return float(np.median(times))


def time_constant_of(sweeps):
    return float(np.median([step_time_constant(sweep) for sweep in sweeps]))


# bank capacitance across the legs at 800 MHz, code by code

def bench_deck(path, header, netlist, vdd, includes=()):
    """A deck bench of the project as a deck of its own, on the run's models and netlist."""
    title, body = (ROOT / "benches" / path).read_text().split("\n", 1)
    lines = "".join(f".include {include}\n" for include in (header, netlist, *includes))
    return (f"model {title}\n{lines}.param vdd={vdd:g}\n"
            + body.replace(".control\n", ".control\nset num_threads=1\n", 1))


def bank_capacitance(folder, header, netlist, vdd):
    log = run_deck(bench_deck("bank_ac.sp", header, netlist, vdd), "bank", folder)
    found = {int(code): float(value)
             for code, value in re.findall(r"^code (\d+) c ([-+0-9.eE]+) fF", log, re.MULTILINE)}
    if sorted(found) != list(range(16)):
        raise MeasureError(f"bank capacitance read for codes {sorted(found)}, not 0 to 15")
    return found


# samplers' halving and droop, and the comparator's mean offset

def sampler_figures(folder, header, netlist, vdd):
    stop = SAMPLE_TRACK + SAMPLE_HOLD
    deck = (f"model sampler: track then hold\n.include {header}\n.include {netlist}\n"
            f".param vdd={vdd:g}\n"
            "vsup sup 0 {vdd}\nrsup sup vstore 10\n"
            f"vin vin 0 {SAMPLE_LEVEL:g}\n"
            f"vtrack track_src 0 pwl(0 {{vdd}} {SAMPLE_TRACK:.9g} {{vdd}} {SAMPLE_TRACK + EDGE:.9g} 0)\n"
            "rtrack track_src track 100\n"
            "xsample vin track held vstore 0 sample_hold\n"
            f".meas tran held_start find v(held) at={SAMPLE_TRACK + 50e-9:.9g}\n"
            f".meas tran held_end find v(held) at={stop:.9g}\n"
            ".control\nset num_threads=1\n"
            f"tran 0.1n {stop:.9g}\n.endc\n.end\n")
    values = read_measures(run_deck(deck, "sampler", folder), "held")
    if {"held_start", "held_end"} - set(values):
        raise MeasureError("sampler levels not measured")
    half = values["held_start"] / SAMPLE_LEVEL
    droop = (values["held_start"] - values["held_end"]) / ((SAMPLE_HOLD - 50e-9) * 1e6)
    return half, droop


def comparator_offset(folder, header, netlist, vdd):
    """Mean trip of the comparator behind both samplers, in mV at its inputs (now less best)."""
    # the comparator's loads are kit cells, which the analog blocks' netlist does not hold
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    deck = bench_deck("offset.sp", header, netlist, vdd, [cells])
    log = run_deck(deck, "offset", folder)
    found = re.findall(r"^offset_mv\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise MeasureError("the offset run printed no offset_mv")
    trip = float(found[-1])
    if abs(trip) >= 1000:
        raise MeasureError("the comparator's trip lies outside the offset run's range")
    return trip


# the model's table and its searches

def write_table(path, half, droop, tau_ns, offset_mv, pad_ff, bank, curve):
    lines = [f"half {half:.6f}", f"droop_v_per_us {droop:.6g}", "decide_ns 10",
             f"tau_ns {tau_ns:.3f}", f"offset_mv {offset_mv:.4f}", f"pad_ff {pad_ff:.1f}"]
    lines += [f"bank {code} {bank[code]:.3f}" for code in range(16)]
    lines += [f"curve {c:.3f} {v:.6f}" for c, v in curve]
    Path(path).write_text("\n".join(lines) + "\n")


def merged_curve(points, spacing=0.5):
    """Points (total capacitance in fF, level) sorted, with those closer than spacing averaged."""
    groups = []
    for c, v in sorted(points):
        if groups and c - groups[-1][-1][0] < spacing:
            groups[-1].append((c, v))
        else:
            groups.append([(c, v)])
    return [(float(np.mean([c for c, _ in group])), float(np.mean([v for _, v in group])))
            for group in groups]


def interpolate(curve, c):
    cs = [point[0] for point in curve]
    vs = [point[1] for point in curve]
    return float(np.interp(c, cs, vs))


def parse_search(text):
    found = SEARCH_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"expected one search line from the model, found {len(found)}")
    fields = dict(item.split("=", 1) for item in found[0].split() if "=" in item)
    missing = [name for name in SEARCH_FIELDS if name not in fields]
    if missing:
        raise MeasureError(f"model search line lacks {missing[0]}: {found[0]!r}")
    try:
        return {name: (int(fields[name]) if name in ("start", "held", "clocks", "locked", "best_code",
                                                     "extrapolated") else float(fields[name]))
                for name in SEARCH_FIELDS}
    except ValueError:
        raise MeasureError(f"model search line not understood: {found[0]!r}")


class Model:
    def __init__(self, folder, table):
        self.folder = Path(folder)
        self.table = table
        self.program = self.folder / "model.vvp"
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise MeasureError(f"{tool} is not installed")
        result = subprocess.run(["iverilog", "-g2012", "-o", str(self.program)]
                                + [str(source) for source in MODEL_SOURCES],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"the model did not compile:\n{result.stdout}{result.stderr}")

    def search(self, pad_pf, start, offset_mv=None, trace=None):
        arguments = ["vvp", "-n", str(self.program), f"+table={self.table}",
                     f"+pad_ff={pad_pf * 1000:g}", f"+start={start}", f"+clocks={MODEL_CLOCKS}"]
        if offset_mv is not None:
            arguments.append(f"+offset_mv={offset_mv:g}")
        if trace is not None:
            arguments.append(f"+trace={trace}")
        result = subprocess.run(arguments, capture_output=True, text=True, cwd=self.folder)
        if result.returncode != 0 or "model error" in result.stdout:
            raise MeasureError(f"the model failed from code {start} at pad {pad_pf:g} pF:\n"
                               f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return parse_search(result.stdout)

    def searches(self, pads, offsets=(None,)):
        calls = [(pad, start, offset) for pad in pads for offset in offsets for start in range(16)]
        with ThreadPoolExecutor(max_workers=4) as pool:
            results = list(pool.map(lambda call: self.search(*call), calls))
        return results


def search_figures(results):
    clocks = max(result["clocks"] for result in results)
    unlocked = [result for result in results if not result["locked"]]
    ratio = min(100 * result["vout"] / result["best_vout"] for result in results)
    return clocks, ratio, unlocked


# transistor checks at pads between the table's

def check_levels(folder, header, netlist, vdd, model, runs, bank):
    """Settled transistor levels at each check pad, at the codes that the model holds there and at
    the model's best code and its neighbours.

    Each run starts from the bank nodes of its own code at the nominal pad and the rectifier nodes
    of the table point nearest in total capacitance.
    """
    wanted = {}
    for pad in CHECK_PADS:
        results = model.searches([pad])
        held = sorted({result["held"] for result in results})
        codes = sorted(set(held) | set(neighbourhood(results[0]["best_code"])))
        wanted[pad] = (held, codes)
    jobs = {}
    for pad, (_, codes) in wanted.items():
        bench = PadBench(folder, header, netlist, vdd, pad, f"check{pad * 10:02.0f}")
        for code in codes:
            total = pad * 1000 / 2 + bank[code]
            near_pad, near_code = min(((table_pad, table_code) for table_pad in TABLE_PADS
                                       for table_code in range(16)),
                                      key=lambda point: abs(point[0] * 1000 / 2 + bank[point[1]] - total))
            state = dict(runs[NOMINAL_PAD].states[code])
            for node in bench.rectifier_nodes + ["vout"]:
                state[node] = runs[near_pad].states[near_code][node]
            jobs[(pad, code)] = (bench, code, state, "not run yet")
    return wanted, settle_rounds(jobs)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = environment_number("SIGNOFF_VDD")

    # transistor runs
    benches = {pad: PadBench(folder, header, netlist, vdd, pad, f"pad{pad * 10:02.0f}")
               for pad in TABLE_PADS}
    # each sweep starts at the pad's low end: up where the peak lies above mid-code, down where below
    calls = {pad: (benches[pad].sweep, "up" if pad < 1.1 else "down") for pad in TABLE_PADS}
    calls["bank"] = (bank_capacitance, folder, header, netlist, vdd)
    calls["sampler"] = (sampler_figures, folder, header, netlist, vdd)
    calls["offset"] = (comparator_offset, folder, header, netlist, vdd)
    runs = in_parallel(calls)
    bank = runs["bank"]
    half, droop = runs["sampler"]
    trip_mv = runs["offset"]

    # levels still moving run on at their codes
    jobs = {(pad, code): (benches[pad], code, runs[pad].states[code], reason)
            for pad in TABLE_PADS for code, reason in runs[pad].moving.items()}
    for (pad, code), (level, state, reason) in settle_rounds(jobs).items():
        sweep = runs[pad]
        print(f"pad {pad:g} pF code {code}: {sweep.levels[code]:.4f} V at the end of its step, "
              f"{level:.4f} V after running on" + (f", still moving ({reason})" if reason else ""),
              file=sys.stderr)
        sweep.levels[code], sweep.states[code] = level, state
        if reason:
            sweep.moving[code] = reason
        else:
            del sweep.moving[code]

    # table
    points, unsettled = [], []
    for pad in TABLE_PADS:
        sweep = runs[pad]
        for code, reason in sorted(sweep.moving.items()):
            unsettled.append(f"pad {pad:g} pF code {code}: {reason}")
        points += [(pad * 1000 / 2 + bank[code], sweep.levels[code]) for code in range(16)]
        print(f"pad {pad:g} pF vout by code: " + " ".join(
            f"{sweep.levels[code]:.4f}{'*' if code in sweep.moving else ''}" for code in range(16)),
            file=sys.stderr)
    tau = time_constant_of([runs[pad] for pad in TABLE_PADS])
    curve = merged_curve(points)
    table = folder / "model_table.txt"
    # the model's offset adds to now less best, so it is the trip with its sign turned
    write_table(table, half, droop, tau * 1e9, -trip_mv, NOMINAL_PAD * 1000, bank, curve)
    print(f"bank fF by code: " + " ".join(f"{bank[code]:.1f}" for code in range(16)), file=sys.stderr)
    print(f"samplers halve by {half:.4f} and droop {droop * 1e3:.3f} mV/us; comparator trip "
          f"{trip_mv:.3f} mV; settling time constant {tau * 1e9:.1f} ns", file=sys.stderr)

    # model searches
    model = Model(folder, table)
    results = model.searches(SEARCH_PADS)
    clocks, ratio, unlocked = search_figures(results)
    for result in results:
        print("model " + " ".join(f"{name}={result[name]}" for name in SEARCH_FIELDS), file=sys.stderr)
    if unlocked:
        print(f"{len(unlocked)} model searches did not lock within {MODEL_CLOCKS} clocks",
              file=sys.stderr)
    model.search(NOMINAL_PAD, 0, trace=str(folder / "model_trace.txt"))

    # comparator offset at plus and minus three sigma
    offsets = [-trip_mv + sign * SIGMAS * CMP_SIGMA_MV for sign in (1, -1)]
    offset_results = model.searches(OFFSET_PADS, offsets)
    with (folder / "offset_searches.txt").open("w") as record:
        for result in offset_results:
            record.write(" ".join(f"{name}={result[name]}" for name in SEARCH_FIELDS) + "\n")
    offset_clocks, offset_ratio, offset_unlocked = search_figures(offset_results)
    print(f"offset searches: {len(offset_results)} runs, worst {offset_clocks} clocks, worst ratio "
          f"{offset_ratio:.2f}%, {len(offset_unlocked)} not locked", file=sys.stderr)

    # a table that has not settled gives no figure; its searches above stay in the log as a record
    if unsettled:
        print(f"the searches above ran on a table that has not settled, so they give no figure "
              f"(worst {clocks} clocks, worst ratio {ratio:.2f}%)", file=sys.stderr)
        raise MeasureError(f"{len(unsettled)} staircase levels not settled: " + "; ".join(unsettled))

    # transistor checks between the table's pads
    wanted, outcome = check_levels(folder, header, netlist, vdd, model, runs, bank)
    table_errors, held_errors, failures = [], [], []
    for (pad, code), (level, _, reason) in sorted(outcome.items()):
        if reason:
            failures.append(f"pad {pad:g} pF code {code}: {reason}")
            continue
        predicted = interpolate(curve, pad * 1000 / 2 + bank[code])
        error = 100 * abs(predicted - level) / level
        print(f"check pad {pad:g} pF code {code}: transistors {level:.4f} V, model {predicted:.4f} V, "
              f"{error:.2f}%", file=sys.stderr)
        table_errors.append(error)
        if code in wanted[pad][0]:
            held_errors.append(error)

    figures = {"settle_clocks": clocks, "vout_ratio_pct": ratio,
               "offset_settle_clocks": offset_clocks, "offset_ratio_pct": offset_ratio,
               "offset_unlocked": len(offset_unlocked), "tau_ns": tau * 1e9}
    if unlocked:
        figures["settle_clocks"] = MODEL_CLOCKS + 1
    if failures:
        for failure in failures:
            print(f"not settled, so vout_error_pct and table_error_pct are not printed: {failure}",
                  file=sys.stderr)
    else:
        figures["vout_error_pct"] = max(held_errors)
        figures["table_error_pct"] = max(table_errors)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_bench(main, "model bench")
