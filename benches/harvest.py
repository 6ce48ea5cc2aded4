"""Harvest bench: settled output of the best bank code and its neighbours."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from harvest_post import (available_power, device_pairs, largest_stress, read_stress,  # noqa: E402
                          stress_commands)
from measure import (MeasureError, check_supply, run_bench, end_level, final_estimate, read_table,  # noqa: E402
                     rise_time, settle_time, settled_level, settled_levels, window_mean)
from staircase import (Staircase, from_deck, stage_nodes, staircase_parameters,  # noqa: E402
                       staircase_sources, subcircuits)

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = 800e6
CYCLE = 1 / FREQUENCY
# from one state at tt the output read 1.7% high at 50 ps and 0.9% high at 25 ps against the limit of
# shorter steps, but 25 ps doubles the CPU of a CI run that is already over its time (whole-circuit
# design notes)
STEP = 50e-12

# staircase steps and every run end on whole rf cycles, so every mean is over whole cycles
STAIRCASE = Staircase(start=800 * CYCLE, hold=160 * CYCLE, window=32 * CYCLE, passes=2)
STARTUP_CODE = 8

# the staircase starts warm, from the output at 20% efficiency and the rail near its working
# level, because from 0 V the rectifier starts only once the rail has passed about -0.2 V, which
# takes microseconds; the start-up from 0 V is its own run
WARM_EFFICIENCY = 0.2
WARM_RAIL = -0.2

# below this staircase level no code has started
STARTED = 0.05

# every run from a given state holds vout there while the match network rings up, because
# its inductors start with no current and vout would otherwise droop by about 10%
HOLD = 64 * CYCLE

# approaches
SCALES = (0.95, 1.05)
APPROACH = 480 * CYCLE
ROUNDS = 10
REACH = (0.8, 1.25)
NEAR = (0.98, 1.02)
SHIFTS = 2
AVERAGE = 16
TOLERANCE = 0.01

# start-up and code steps, at -15 dBm only
TIMED_DBM = -15
STARTUP_FRACTION = 0.9
# a start-up from 0 V costs about half a CPU minute a microsecond, so the bench's run covers 12 us
# of the row's 50 us and a longer start-up is reported as not measured (make startup runs 50 us)
# the start-up run stops this far above the level that it times, above vout's ripple (5 uA into
# 2 pF over one rf cycle is about 3 mV)
STARTUP_MARGIN = 10e-3
STARTUP_LIMIT = int(os.environ.get("HARVEST_STARTUP_CYCLES", "9600")) * CYCLE
STEP_AT = 128 * CYCLE
STEP_RUN = 1280 * CYCLE
BAND = 2e-3

BENCH_NETS = {
    "rectifier": {"rfp": "rect_p", "rfn": "rect_n", "vout": "vout", "vstore": "vstore", "vss": "0"},
    "cap_bank": {"rfp": "rfp", "rfn": "rfn", "b0": "b0", "b1": "b1", "b2": "b2", "b3": "b3",
                 "vstore": "vstore", "vss": "0"},
}
PREFIXES = {"rectifier": "xrect", "cap_bank": "xbank"}


def end_state_commands(nodes, name, stop, window):
    """Control lines that write each node's mean over the window before stop to name.state."""
    lines = [f'echo "" > {name}.state']
    for node in nodes:
        lines.append(f"meas tran endv avg v({node}) from={stop - window:.9g} to={stop:.9g}")
        lines.append(f'echo "{node} $&endv" >> {name}.state')
    return "\n".join(lines) + "\n"


# every run_deck call adds "name seconds" of ngspice processor time to this file of its folder
CPU_RECORD = "cpu_seconds.txt"
CPU_LOCK = threading.Lock()


def run_deck(text, name, folder, stops=False):
    """Run one deck in folder with ngspice; a run that reports an error fails.

    With stops=True the deck holds a 'stop when' condition, and an interrupted run passes only
    where ngspice reports that condition as met.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    # each run's processor time, for the CPU page
    with CPU_LOCK, (folder / CPU_RECORD).open("a") as record:
        record.write(f"{name} {usage.ru_utime + usage.ru_stime:.2f}\n")
    log_text = log.read_text(errors="replace")
    stopped = stops and "condition met" in log_text.lower()
    failed = []
    for line in log_text.splitlines():
        lower = line.lower().strip()
        if (lower.startswith(("error", "fatal")) or "timestep too small" in lower
                or "aborted" in lower or (not stopped and "simulation interrupted" in lower)):
            failed.append(line)
    if process.returncode != 0 or failed:
        tail = "\n".join(log_text.splitlines()[-20:])
        raise MeasureError(f"ngspice failed on {deck.name} (exit {process.returncode}):\n{tail}")
    return log_text


def port_nets(netlist_text, cell):
    circuits = subcircuits(netlist_text)
    if cell not in circuits:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    ports = circuits[cell][0]
    unknown = [port for port in ports if port not in BENCH_NETS[cell]]
    if unknown:
        raise MeasureError(f"{cell} has ports the bench does not drive: {' '.join(unknown)}")
    return {port: BENCH_NETS[cell][port] for port in ports}


def read_state(path, nodes):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    state = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            state[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: expected 'node value': {line.strip()!r}")
    missing = [node for node in nodes if node not in state]
    if missing:
        raise MeasureError(f"{path}: no end value of {', '.join(missing[:5])}")
    return state


def read_measures(log_text, prefix):
    """Values of the .meas results whose names start with prefix, from an ngspice log."""
    pattern = re.compile(rf"^\s*({prefix}\w*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
    return {name.lower(): float(value) for name, value in pattern.findall(log_text)}


@dataclass
class Run:
    start: float
    level: float
    state: dict
    table: dict

    def estimate(self):
        return final_estimate(self.table["t"], self.table["vout"], CYCLE, AVERAGE, HOLD)


@dataclass
class Level:
    code: int
    level: float
    low: float
    high: float
    state: dict
    run: Run
    below: Run = None
    above: Run = None


@dataclass
class Settled:
    best: int
    levels: dict
    states: dict
    codes: list
    details: dict = field(default_factory=dict)
    ranking: list = field(default_factory=list)
    bench: object = None


class Bench:
    def __init__(self, folder, header, netlist, prf_dbm, rload, vdd, step=STEP, idle_load=True):
        self.folder = Path(folder)
        # the harvest bench loads vout with both samplers and the comparator idle; the search
        # bench finds its best code on the rectifier and bank alone
        self.idle_load = idle_load
        self.max_step = step
        self.header = header
        self.netlist = netlist
        self.prf_dbm = prf_dbm
        self.rload = rload
        self.vdd = vdd
        text = Path(netlist).read_text()
        self.nets = {cell: port_nets(text, cell) for cell in BENCH_NETS}
        self.rectifier_nodes = stage_nodes(text, "rectifier", "xrect")
        self.nodes = self.rectifier_nodes + stage_nodes(text, "cap_bank", "xbank") + ["vout"]
        self.pairs = set()
        for cell, prefix in PREFIXES.items():
            self.pairs |= device_pairs(text, cell, prefix, self.nets[cell])
        self.stress = {}
        self.count = 0
        self.lock = threading.Lock()

    # deck pieces

    def circuit(self, title, idle_load=None):
        """The deck's circuit; idle_load=False leaves the samplers and comparator off vout."""
        if idle_load is None:
            idle_load = self.idle_load
        instances = "".join(f"{prefix} {' '.join(self.nets[cell].values())} {cell}\n"
                            for cell, prefix in PREFIXES.items())
        return (f"* {title}\n.include {self.header}\n.include {self.netlist}\n"
                f".include {ROOT / 'benches' / 'match.spice'}\n"
                f".param vdd={self.vdd:g}\n"
                f"xsource rfp rfn 0 rf_source prf_dbm={self.prf_dbm:g}\n"
                "vprobe_p rfp rect_p 0\nvprobe_n rfn rect_n 0\n"
                + instances
                + f"rload vout 0 {self.rload:g}\n"
                + ("xhold_best vout trk vbest vstore 0 sample_hold\n"
                   "xhold_now vout trk vnow vstore 0 sample_hold\n"
                   "xcmp vnow vbest clk up done ready vstore 0 comparator\n"
                   "rtrk vstore trk 1k\nrclk clk 0 100\n" if idle_load else "")
                + "vsupply supply 0 {vdd}\nrsupply supply vstore 10\n"
                "* the kit poly resistor models need many more newton steps at the default gmin\n"
                ".option gmin=1e-15\n")

    @staticmethod
    def code_sources(code):
        return "".join(f"vbit{bit} bit{bit} 0 {'{vdd}' if code >> bit & 1 else 0}\n"
                       f"rbit{bit} bit{bit} b{bit} 1k\n" for bit in range(4))

    @staticmethod
    def step_sources(first, second, when, edge=5e-9):
        lines = []
        for bit in range(4):
            before = "{vdd}" if first >> bit & 1 else "0"
            after = "{vdd}" if second >> bit & 1 else "0"
            lines.append(f"vbit{bit} bit{bit} 0 pwl(0 {before} {when:.9g} {before} "
                         f"{when + edge:.9g} {after})\nrbit{bit} bit{bit} b{bit} 1k\n")
        return "".join(lines)

    @staticmethod
    def hold(level):
        return (".model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15\n"
                f"vhold_level hold_level 0 {level:.6g}\n"
                f"vhold_gate hold_gate 0 pwl(0 1 {HOLD:.9g} 1 {HOLD + 1e-9:.9g} 0)\n"
                "shold vout hold_level hold_gate 0 hold_switch\n")

    def end_state(self, name, length):
        """Control lines that write each node's mean over the last rf cycle to name.state."""
        return end_state_commands(self.nodes, name, length, CYCLE)

    def initial(self, state):
        return "".join(f".ic v({node})={state[node]:.6g}\n" for node in self.nodes if node in state)

    def scaled(self, state, factor):
        """The rectifier's nodes and vout scaled, the bank's as they were.

        The bank's nodes follow its bits and vstore, not the rf level: scaled, they pull vstore
        off vdd at the start of the run.
        """
        keep = set(self.rectifier_nodes) | {"vout"}
        return {node: value * factor if node in keep else value for node, value in state.items()}

    def next_name(self, label):
        with self.lock:
            self.count += 1
            return f"h{self.count:02d}_{label}"

    # runs

    def warm_state(self):
        """Initial levels of the staircase: vout, the stage outputs in proportion, and the rail."""
        level = (WARM_EFFICIENCY * available_power(self.prf_dbm) * self.rload) ** 0.5
        state = {"vout": level}
        stages = [node for node in ("xrect.s1", "xrect.s2") if node in self.rectifier_nodes]
        for index, node in enumerate(stages, 1):
            state[node] = level * index / (len(stages) + 1)
        if "xrect.vneg" in self.rectifier_nodes:
            state["xrect.vneg"] = WARM_RAIL
        return state

    def staircase_deck(self, name, staircase=STAIRCASE):
        saves = " ".join(f"v({node})" for node in self.nodes) + " v(vstore)"
        # each state is the mean over the last rf cycle of the step, so the coupling capacitors
        # keep their dc charge when a run starts from it with the source at zero
        last = 16 * (staircase.passes - 1)
        measures = "".join(f".meas tran st{code}_{index} avg v({node}) "
                           f"from={{start+{last + code + 1}*hold-cycle}} to={{start+{last + code + 1}*hold}}\n"
                           for code in range(16) for index, node in enumerate(self.nodes))
        # the staircase only ranks the codes, so it runs on the rectifier and bank alone, at a
        # quarter of the cost of a run with the idle samplers and comparator on vout
        return (self.circuit("harvest staircase: start-up code, then codes 0 to 15", idle_load=False)
                + staircase_parameters(staircase)
                + f".param cycle={CYCLE:.9g}\n"
                + staircase_sources(STARTUP_CODE, staircase.passes)
                + self.initial(self.warm_state())
                + measures
                + ".control\nset num_threads=1\n"
                + f"save {saves}\n"
                + f"tran {self.max_step:g} {staircase.stop + staircase.edge:.9g} 0 {self.max_step:g}\n"
                + f"wrdata {name}.txt v(vout) v(vstore)\n.endc\n.end\n")

    def staircase(self):
        """Staircase levels and the state at the end of each code's step."""
        name = self.next_name("staircase")
        deck = self.staircase_deck(name)
        log = run_deck(deck, name, self.folder)
        timing = from_deck((self.folder / f"{name}.sp").read_text())
        table = read_table(self.folder / f"{name}.txt", ["vout", "vstore"])
        check_supply(table["t"], table["vstore"], self.vdd)
        levels = settled_levels(table["t"], table["vout"], timing.ends(), timing.window)
        values = read_measures(log, "st")
        states = []
        for code in range(16):
            keys = [f"st{code}_{index}" for index in range(len(self.nodes))]
            missing = [key for key in keys if key not in values]
            if missing:
                raise MeasureError(f"{name}: staircase state {missing[0]} not measured")
            states.append({node: values[key] for node, key in zip(self.nodes, keys)})
        return levels, states

    def fixed(self, code, state, label, length=APPROACH, idle_load=None):
        """One run at a fixed code from state; level over its last cycles and its end state."""
        name = self.next_name(label)
        saves = sorted({node for pair in self.pairs for node in pair if node != "0"}
                       | set(self.nodes) | {"vout", "vstore", "rfp", "rfn"})
        deck = (self.circuit(f"harvest: code {code} from a given state", idle_load)
                + self.code_sources(code)
                + self.hold(state["vout"])
                + self.initial(state)
                + ".control\nset num_threads=1\n"
                + f"save {' '.join(f'v({node})' for node in saves)} i(vprobe_p) i(vprobe_n)\n"
                + f"tran {self.max_step:g} {length:.9g} 0 {self.max_step:g}\n"
                + "let vdiff = v(rfp) - v(rfn)\n"
                + "let prect = v(rfp) * i(vprobe_p) + v(rfn) * i(vprobe_n)\n"
                + f"wrdata {name}.txt v(vout) v(vstore) vdiff prect\n"
                + stress_commands(self.pairs, f"{name}.stress")
                + self.end_state(name, length)
                + ".endc\n.end\n")
        run_deck(deck, name, self.folder)
        table = read_table(self.folder / f"{name}.txt", ["vout", "vstore", "vdiff", "prect"])
        check_supply(table["t"], table["vstore"], self.vdd)
        stress = read_stress(self.folder / f"{name}.stress")
        # vmax_device is the bench's circuit's figure, so runs without its idle load do not count
        if idle_load is None or idle_load == self.idle_load:
            with self.lock:
                for pair, value in stress.items():
                    self.stress[pair] = max(value, self.stress.get(pair, value))
        level = end_level(table["t"], table["vout"], CYCLE, AVERAGE)
        return Run(state["vout"], level, read_state(self.folder / f"{name}.state", self.nodes), table)

    def settle(self, code, state):
        """Level of one code, approached from below and above until both agree.

        With the idle load on vout, the approaches first run on the rectifier and bank alone, at a
        quarter of the cost, until they agree. The load moves a settled level little (under 0.1%
        at tt, whole-circuit design notes), so the approaches with the load then start 2% outside
        the ends of those runs and run until they agree in their own right. Only the runs with the
        load give the level.
        """
        states = {side: self.scaled(state, factor) for side, factor in zip(("below", "above"), SCALES)}
        if not self.idle_load:
            return self.approach(code, states, False, f"code{code}")
        rough = self.approach(code, states, False, f"code{code}_alone")
        states = {"below": self.scaled(rough.below.state, NEAR[0]),
                  "above": self.scaled(rough.above.state, NEAR[1])}
        return self.approach(code, states, True, f"code{code}")

    def approach(self, code, states, idle_load, label):
        """Rounds of runs from below and above, from the given states, until both agree."""
        reason = ""
        load = "with the idle load" if idle_load else "on the rectifier and bank alone"
        for round_ in range(ROUNDS):
            runs = in_parallel({side: (self.fixed, code, states[side], f"{label}_{side}{round_}",
                                       APPROACH, idle_load)
                                for side in states})
            below, above = runs["below"], runs["above"]
            level, reason = settled_level((below.start, below.level), (above.start, above.level),
                                          TOLERANCE)
            print(f"{label} round {round_ + 1}: below {below.start:.4f} -> {below.level:.4f} V, "
                  f"above {above.start:.4f} -> {above.level:.4f} V", file=sys.stderr)
            if level is not None:
                lower = min(below, above, key=lambda run: run.level)
                return Level(code, level, level, max(below.level, above.level), lower.state, lower,
                             below, above)

            # each continues from its end; one that moved the wrong way starts further out, and one
            # still far from the final value that the trajectories point to jumps near it
            estimates = [estimate for run, sign in ((below, 1), (above, -1))
                         for estimate in [run.estimate()]
                         if estimate is not None and sign * (run.level - run.start) > 0
                         and sign * (estimate - run.level) > 0]
            target = sum(estimates) / len(estimates) if estimates else None
            states = {}
            for side, run, factor, near, sign in (("below", below, SCALES[0], NEAR[0], 1),
                                                  ("above", above, SCALES[1], NEAR[1], -1)):
                # a wrong-way run has passed the level, so it restarts just outside its own end;
                # the 5% of the first round would cost a round of the slow bias tail each time
                if sign * (run.level - run.start) < -TOLERANCE / 10 * run.start:
                    states[side] = self.scaled(run.state, near)
                elif target is not None and sign * (factor * target - run.level) > 0:
                    reach = min(max(near * target / run.level, REACH[0]), REACH[1])
                    states[side] = self.scaled(run.state, reach)
                else:
                    states[side] = run.state
        raise MeasureError(f"code {code} not settled {load} after {ROUNDS} runs from each side: "
                           f"{reason}")

    def startup_trace(self, code, level):
        """vout from 0 V on every rectifier node at code, until it passes the start-up level.

        The run stops once vout is STARTUP_MARGIN above the fraction of the settled level that
        startup_us reads, so the whole cycle whose mean reaches it lies inside the run, or at the
        start-up run's length.
        """
        name = self.next_name(f"startup{code}")
        stop = STARTUP_FRACTION * level + STARTUP_MARGIN
        # the bank's nodes start from its operating point, because at 0 V its drivers pull vstore
        # off vdd
        zero = {node: 0.0 for node in self.rectifier_nodes + ["vout"]}
        deck = (self.circuit(f"harvest start-up: code {code} from 0 V")
                + self.code_sources(code)
                + self.initial(zero)
                + ".control\nset num_threads=1\nsave v(vout) v(vstore)\n"
                + f"stop when v(vout) > {stop:.6g}\n"
                + f"tran {self.max_step:g} {STARTUP_LIMIT:.9g} 0 {self.max_step:g}\n"
                + f"wrdata {name}.txt v(vout) v(vstore)\n.endc\n.end\n")
        run_deck(deck, name, self.folder, stops=True)
        table = read_table(self.folder / f"{name}.txt", ["vout", "vstore"])
        check_supply(table["t"], table["vstore"], self.vdd)
        return code, table

    @staticmethod
    def startup_time(trace, level):
        """Time from 0 V to the fraction of the settled level, or None where the run ended first."""
        _, table = trace
        return rise_time(table["t"], table["vout"], CYCLE, STARTUP_FRACTION * level)

    def step(self, first, second, state, target):
        """Time after a step from code first to second until vout stays near target, or None."""
        name = self.next_name(f"step{first}to{second}")
        deck = (self.circuit(f"harvest: code {first} stepped to {second}")
                + self.step_sources(first, second, STEP_AT)
                + self.hold(state["vout"])
                + self.initial(state)
                + ".control\nset num_threads=1\nsave v(vout) v(vstore)\n"
                + f"tran {self.max_step:g} {STEP_RUN:.9g} 0 {self.max_step:g}\n"
                + f"wrdata {name}.txt v(vout) v(vstore)\n.endc\n.end\n")
        run_deck(deck, name, self.folder)
        table = read_table(self.folder / f"{name}.txt", ["vout", "vstore"])
        check_supply(table["t"], table["vstore"], self.vdd)
        return settle_time(table["t"], table["vout"], CYCLE, STEP_AT, target.low, target.high, BAND)


def in_parallel(calls, workers=None):
    """Results of independent runs, each a key mapped to (function, arguments), run side by side.

    Every run is one ngspice process of one thread, at most workers at once (all by default); the
    first failure is raised once all have ended.
    """
    if not calls:
        return {}
    with ThreadPoolExecutor(max_workers=min(workers or len(calls), len(calls))) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, *arguments) in calls.items()}
    return {key: future.result() for key, future in futures.items()}


def neighbourhood(code):
    return [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour <= 15]


def offset_code(best, offset):
    """best + offset, or best - offset where that leaves the range, as the search starts."""
    code = best + offset
    return code if 0 <= code <= 15 else best - offset


def settle_codes(bench, extra=()):
    levels, states = bench.staircase()
    print("staircase vout by code: " + " ".join(f"{level:.4f}" for level in levels), file=sys.stderr)
    best = int(np.argmax(levels))
    if levels[best] < STARTED:
        raise MeasureError(f"no code started: the highest staircase level is {levels[best]:.4f} V "
                           f"at code {best}, below {STARTED:g} V")
    details = {}
    for _ in range(SHIFTS + 1):
        details.update(in_parallel({code: (bench.settle, code, states[code])
                                    for code in neighbourhood(best) if code not in details}))
        top = max(neighbourhood(best), key=lambda code: (details[code].level, code == best))
        if top == best:
            break
        print(f"settled code {top} is above code {best}, so the neighbourhood moves", file=sys.stderr)
        best = top
    else:
        raise MeasureError(f"the best settled code still moved after {SHIFTS} shifts")
    extra_codes = {offset_code(best, offset) for offset in extra} - set(details)
    details.update(in_parallel({code: (bench.settle, code, states[code]) for code in extra_codes}))
    return best, details, levels


def settle_best(folder, header, netlist, prf_dbm, rload, vdd, extra=(), step=STEP, idle_load=True):
    """Best code from settled levels, with the level and end state of each settled code.

    states[code] maps every rectifier node (by its name under xrect.) and vout to its voltage at
    the end of the run whose level is reported.
    """
    bench = Bench(folder, header, netlist, prf_dbm, rload, vdd, step, idle_load)
    best, details, ranking = settle_codes(bench, extra)
    keep = bench.rectifier_nodes + ["vout"]
    return Settled(best=best,
                   levels={code: detail.level for code, detail in details.items()},
                   states={code: {node: detail.state[node] for node in keep}
                           for code, detail in details.items()},
                   codes=neighbourhood(best), details=details, ranking=ranking, bench=bench)


def harvest_figures(settled, bench):
    """Figures of the settled codes."""
    codes = settled.codes
    lowest = min(settled.levels[code] for code in codes)
    run = settled.details[settled.best].run
    t = run.table["t"]
    start = t[-1] - AVERAGE * CYCLE
    inside = t >= start
    return {
        "vout": lowest,
        "pce_pct": 100 * max(lowest, 0.0) ** 2 / bench.rload / available_power(bench.prf_dbm),
        "best_code": settled.best,
        "vmax_device": largest_stress(bench.stress, bench.pairs),
        "vdiff_peak": float(np.max(np.abs(run.table["vdiff"][inside]))),
        "prect_uw": 1e6 * window_mean(t, run.table["prect"], start, t[-1]),
    }


def timed_figures(settled, bench):
    """startup_us and settle_ns, each None where the run ended before the event."""
    best = settled.best
    neighbour = best - 1 if best > 0 else best + 1
    runs = in_parallel({
        "startup": (bench.startup_trace, best, settled.levels[best]),
        "toward": (bench.step, neighbour, best, settled.details[neighbour].state, settled.details[best]),
        "away": (bench.step, best, neighbour, settled.details[best].state, settled.details[neighbour]),
    })
    startup = bench.startup_time(runs["startup"], settled.levels[best])
    toward, away = runs["toward"], runs["away"]
    figures = {"startup_us": None if startup is None else startup * 1e6}
    figures["settle_ns"] = None if None in (toward, away) else max(toward, away) * 1e9
    print(f"settle after a step toward code {best}: {toward}, away: {away} s", file=sys.stderr)
    return figures


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name}={text!r} is not a number")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    prf_dbm = environment_number("SIGNOFF_PRF_DBM")
    settled = settle_best(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          prf_dbm, environment_number("SIGNOFF_RLOAD"), environment_number("SIGNOFF_VDD"))
    report(settled, prf_dbm)


def report(settled, prf_dbm):
    bench = settled.bench
    for code in sorted(settled.details):
        detail = settled.details[code]
        print(f"settled code {code}: {detail.low:.5f} to {detail.high:.5f} V", file=sys.stderr)
    figures = harvest_figures(settled, bench)
    if prf_dbm == TIMED_DBM:
        timed = timed_figures(settled, bench)
        # a start-up slower than the run leaves startup_us unprinted, so its row fails as unmeasured
        if timed["startup_us"] is None:
            print(f"startup_us not measured: vout did not reach {100 * STARTUP_FRACTION:g}% of its "
                  f"settled level within {STARTUP_LIMIT * 1e6:g} us", file=sys.stderr)
            del timed["startup_us"]
        # a step run that ends unsettled prints its own length, a lower bound above the row
        if timed["settle_ns"] is None:
            print(f"vout was not within {BAND * 1e3:g} mV of its settled level at the end of the "
                  f"{(STEP_RUN - STEP_AT) * 1e9:g} ns after a code step", file=sys.stderr)
            timed["settle_ns"] = (STEP_RUN - STEP_AT) * 1e9
        figures.update(timed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_bench(main, "harvest bench")
