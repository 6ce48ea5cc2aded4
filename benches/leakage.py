"""Leakage bench: reverse current into vout held at 1.0 V once the RF has stopped."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from harvest import (BENCH_NETS, PREFIXES, end_state_commands, environment_number,  # noqa: E402
                     in_parallel, port_nets, read_state, run_deck)
from measure import MeasureError, check_supply, read_table, run_bench, window_mean  # noqa: E402
from staircase import stage_nodes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

PRF_DBM = -15
VOUT = 1.0
RF_STOP = 2e-6
HALF_PERIOD = 0.625e-9
STEP = 50e-12
CODE = 8
LOADS = {"sample_hold": ["xhold_best", "xhold_now"], "comparator": ["xcmp"]}

# the match rings down with a time constant near 12 ns, so 250 ns after the edge it is quiet
RING_DOWN = 0.25e-6
STATE_WINDOW = 10e-9

# relaxation with no rf, each run four times longer than the last; three readings must agree,
# because at ss_cold the current dips through a minimum before it settles
FIRST = 10e-6
GROWTH = 4
ROUNDS = 12
POINTS = 200
TAIL = 0.25
AGREEING = 3
TOLERANCE = 0.01
OP_TOLERANCE = 0.02

# top-level nets held only by capacitance; nets tied to a source or an inductor are left free
FLOATING = ["vbest", "vnow", "up", "done", "ready"]


def circuit(header, netlist, vdd, prf_dbm, rf_stop, nets):
    instances = "".join(f"{prefix} {' '.join(nets[cell].values())} {cell}\n"
                        for cell, prefix in PREFIXES.items())
    bits = "".join(f"vbit{bit} bit{bit} 0 {'{vdd}' if CODE >> bit & 1 else 0}\n"
                   f"rbit{bit} bit{bit} b{bit} 1k\n" for bit in range(4))
    return (f"* leakage: rf at {prf_dbm:g} dBm stopped at {rf_stop:.9g} s, vout held\n"
            f".include {header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'match.spice'}\n"
            f".param vdd={vdd:g}\n"
            f"xsource rfp rfn 0 rf_burst prf_dbm={prf_dbm:g} tstop={rf_stop:.9g}\n"
            "vprobe_p rfp rect_p 0\nvprobe_n rfn rect_n 0\n"
            + instances + bits
            + "xhold_best vout trk vbest vstore 0 sample_hold\n"
            "xhold_now vout trk vnow vstore 0 sample_hold\n"
            "xcmp vnow vbest clk up done ready vstore 0 comparator\n"
            "rtrk vstore trk 1k\nrclk clk 0 100\n"
            "vsupply supply 0 {vdd}\nrsupply supply vstore 10\n"
            f"vhold vout 0 {VOUT:g}\n"
            "* the kit poly resistor models need many more newton steps at the default gmin\n"
            ".option gmin=1e-15\n")


def transient(name, nodes, length, step, window):
    saves = " ".join(f"v({node})" for node in nodes)
    return (".control\nset num_threads=1\n"
            f"save i(vhold) v(vstore) {saves}\n"
            f"tran {step:g} {length:.9g} 0 {step:g}\n"
            f"wrdata {name}.txt i(vhold) v(vstore)\n"
            + end_state_commands(nodes, name, length, window)
            + ".endc\n.end\n")


def initial(state):
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in state.items())


def relaxation(quiet, nodes, state, name, length):
    step = length / POINTS
    # gear damps the point-to-point ringing that trapezoidal steps this long leave in i(vhold)
    return (quiet + initial(state) + ".option method=gear\n"
            + transient(name, nodes, length, step, step))


def operating_point(name):
    return (".control\nset num_threads=1\nop\n"
            f'let ihold = i(vhold)\nlet vstore = v(vstore)\necho "op $&ihold $&vstore" > {name}.txt\n'
            ".endc\n.end\n")


def reading(t, current):
    """Magnitude of the mean current over the last part of a run."""
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or not t[-1] > t[0]:
        raise MeasureError("run too short to read")
    stop = t[-1]
    value = window_mean(t, current, stop - TAIL * (stop - t[0]), stop)
    if not np.isfinite(value) or value == 0:
        raise MeasureError("no current into vout")
    return abs(value)


def run_reading(path, vdd):
    table = read_table(path, ["i", "vstore"])
    check_supply(table["t"], table["vstore"], vdd)
    return reading(table["t"], table["i"])


def settle(step, state, label, rounds=ROUNDS):
    """Relax from state until AGREEING successive readings lie within TOLERANCE of the last.

    step(state, round) runs one relaxation and returns its reading and end state.
    """
    readings = []
    elapsed = 0.0
    spread = float("inf")
    for round_ in range(rounds):
        magnitude, state = step(state, round_)
        readings.append(magnitude)
        elapsed += FIRST * GROWTH ** round_
        print(f"{label} round {round_ + 1}: {elapsed * 1e3:.4g} ms, {magnitude * 1e9:.5g} nA",
              file=sys.stderr)
        if len(readings) >= AGREEING:
            spread = max(abs(value - magnitude) for value in readings[-AGREEING:]) / magnitude
            if spread <= TOLERANCE:
                return magnitude, elapsed
    raise MeasureError(f"{label}: the last {AGREEING} readings still differ by {100 * spread:.3g}% "
                       f"after {rounds} runs ({elapsed * 1e3:.4g} ms with no rf)")


def larger(readings):
    """Label and magnitude of the larger reading."""
    if not readings:
        raise MeasureError("no readings")
    label = max(readings, key=lambda key: readings[key])
    return label, readings[label]


def check_operating_point(log_text):
    """Fail when ngspice did not reach the operating point by iteration."""
    lower = log_text.lower()
    for marker in ("transient op", "could not be simulated", "no convergence", "singular matrix"):
        if marker in lower:
            raise MeasureError(f"operating point not converged ({marker})")


def read_operating_point(path, vdd):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    fields = path.read_text().split()
    try:
        if len(fields) != 3 or fields[0] != "op":
            raise ValueError
        current, vstore = float(fields[1]), float(fields[2])
    except ValueError:
        raise MeasureError(f"{path}: expected 'op CURRENT VSTORE'")
    check_supply([0.0], [vstore], vdd)
    return abs(current)


def agreement(settled, operating):
    """Relative difference of the operating point from the settled transient; fails beyond OP_TOLERANCE."""
    difference = abs(operating - settled) / settled
    if difference > OP_TOLERANCE:
        raise MeasureError(f"operating point {operating * 1e9:.4g} nA against {settled * 1e9:.4g} nA "
                           f"settled, {100 * difference:.3g}% apart")
    return difference


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header, self.netlist, self.vdd = header, netlist, vdd
        text = Path(netlist).read_text()
        self.nets = {cell: port_nets(text, cell) for cell in BENCH_NETS}
        self.rectifier_nodes = stage_nodes(text, "rectifier", "xrect")
        nodes = self.rectifier_nodes + stage_nodes(text, "cap_bank", "xbank")
        for cell, names in LOADS.items():
            for name in names:
                nodes += stage_nodes(text, cell, name)
        self.nodes = nodes + FLOATING
        self.quiet = circuit(header, netlist, vdd, -300, 0, self.nets)

    def burst(self, label, stop):
        """Rf for 2 us, stopped at stop; the end state once the match has rung down."""
        name = f"leak_{label}"
        length = stop + RING_DOWN
        deck = (circuit(self.header, self.netlist, self.vdd, PRF_DBM, stop, self.nets)
                + transient(name, self.nodes, length, STEP, STATE_WINDOW))
        run_deck(deck, name, self.folder)
        table = read_table(self.folder / f"{name}.txt", ["i", "vstore"])
        check_supply(table["t"], table["vstore"], self.vdd)
        return read_state(self.folder / f"{name}.state", self.nodes)

    def relax(self, label, state, round_):
        name = f"leak_{label}_{round_ + 1:02d}"
        length = FIRST * GROWTH ** round_
        run_deck(relaxation(self.quiet, self.nodes, state, name, length), name, self.folder)
        magnitude = run_reading(self.folder / f"{name}.txt", self.vdd)
        return magnitude, read_state(self.folder / f"{name}.state", self.nodes)

    def settled(self, label, state):
        return settle(lambda values, round_: self.relax(label, values, round_), state, label)

    def phase(self, label, stop):
        magnitude, elapsed = self.settled(label, self.burst(label, stop))
        print(f"rf stopped at {stop:.9g} s: {magnitude * 1e9:.5g} nA, settled "
              f"{elapsed * 1e3:.4g} ms after the ring-down", file=sys.stderr)
        return magnitude

    def operating(self):
        name = "leak_op"
        log = run_deck(self.quiet + operating_point(name), name, self.folder)
        check_operating_point(log)
        return read_operating_point(self.folder / f"{name}.txt", self.vdd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = environment_number("SIGNOFF_VDD")
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)

    # rf removed at 2 us and half a period later
    phases = {"stop": RF_STOP, "half": RF_STOP + HALF_PERIOD}
    readings = in_parallel({label: (bench.phase, label, stop) for label, stop in phases.items()})
    label, magnitude = larger(readings)

    # no rf: operating point, then every rectifier node from 0 V
    operating = bench.operating()
    difference = agreement(magnitude, operating)
    print(f"ileak_na = {magnitude * 1e9:.6g}")
    print(f"ileak_op_na = {operating * 1e9:.6g}")
    print(f"larger after the {label} edge; operating point {100 * difference:.2g}% apart", file=sys.stderr)

    # the symmetric figure is for information, so an unsettled one is left out
    try:
        start = {node: 0.0 for node in bench.rectifier_nodes}
        symmetric, _ = bench.settled("symmetric", start)
        print(f"ileak_sym_na = {symmetric * 1e9:.6g}")
    except MeasureError as error:
        print(f"ileak_sym_na not read: {error}", file=sys.stderr)


if __name__ == "__main__":
    run_bench(main, "leakage bench")
