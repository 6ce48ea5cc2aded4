"""Search bench: the staircase finds the best code, then the whole circuit searches from one below it.

Run by signoff as a command bench. Both decks include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and run in $SIGNOFF_DIR; figures go to stdout as name = value.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, best_code, code_error, crossings, decode,
                     logic_level, read_table, search_power, settled_levels,
                     value_at, window_mean)
from staircase import STAIRCASE, staircase_sources, stage_nodes, subcircuits

ROOT = Path(__file__).resolve().parents[1]

PRF_DBM = -15
RLOAD = 100e3
PERIOD = 1e-6
RELEASE = 1.2e-6
EDGES = 8
STEP = 50e-12


def first_falling_edge():
    """The clock falls half a period after each rising edge at whole periods."""
    return (RELEASE // PERIOD) * PERIOD + PERIOD / 2 + (PERIOD if RELEASE % PERIOD >= PERIOD / 2 else 0)


def run(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-20:])
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")


def preamble(title, header, netlist):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'match.spice'}\n"
            f".param vdd={os.environ['SIGNOFF_VDD']}\n"
            f"xsource rfp rfn 0 rf_source prf_dbm={PRF_DBM}\n"
            f"vsupply supply 0 {{vdd}}\nrsupply supply vstore 10\n"
            f"rload vout 0 {RLOAD:g}\n"
            ".option gmin=1e-15\n")


NETS = {"rfp": "rfp", "rfn": "rfn", "vout": "vout", "vstore": "vstore", "vss": "0"}


def instance(name, cell, netlist):
    """An instance line of cell with its ports joined to the bench nets of the same name."""
    circuits = subcircuits(netlist)
    if cell not in circuits:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    ports = circuits[cell][0]
    unknown = [port for port in ports if port not in NETS]
    if unknown:
        raise MeasureError(f"{cell} has ports the bench does not drive: {' '.join(unknown)}")
    return f"{name} {' '.join(NETS[port] for port in ports)} {cell}\n"


def staircase_deck(header, netlist, nodes):
    saves = " ".join(f"v({node})" for node in ["vout"] + nodes)
    return (preamble("* search run 1: staircase on rectifier and bank", header, netlist)
            + instance("xrect", "rectifier", Path(netlist).read_text())
            + "xbank rfp rfn b0 b1 b2 b3 vstore 0 cap_bank\n"
            + staircase_sources()
            + "xhold_best vout trk_best best vstore 0 sample_hold\n"
            + "xhold_now vout trk_now now vstore 0 sample_hold\n"
            + "rtrk_best vstore trk_best 1k\nrtrk_now vstore trk_now 1k\n"
            + "rcmp_clk cmp_clk 0 100\n"
            + "xcmp now best cmp_clk up done ready vstore 0 comparator\n"
            + f".save {saves}\n"
            + f".tran {STEP:g} {STAIRCASE.stop:g} 0 {STEP:g}\n"
            + ".control\nrun\n"
            + f"wrdata staircase.txt {saves}\n"
            + ".endc\n.end\n")


def search_deck(header, netlist, code_init, initial):
    levels = "".join(f"vinit{bit} init{bit}_source 0 {{{'vdd' if code_init >> bit & 1 else 0}}}\n"
                     f"rinit{bit} init{bit}_source code_init{bit} 1k\n" for bit in range(4))
    ic = "".join(f".ic v({node.replace('xrect.', 'xdut.xrect.', 1)})={value:.6g}\n"
                 for node, value in initial.items())
    saves = "v(vout) v(clk) v(vstore) v(supply) v(xdut.done) v(locked) " + \
        " ".join(f"v(code{bit})" for bit in range(4))
    stop = first_falling_edge() + (EDGES - 1) * PERIOD + 0.15e-6
    return (preamble("* search run 2: whole circuit from one code below the best", header, netlist)
            + f".include {ROOT / 'spice' / 'coorec.spice'}\n"
            + "xdut rfp rfn vout vstore 0 clk rst_n code_init0 code_init1 code_init2 code_init3 "
              "code0 code1 code2 code3 locked coorec\n"
            + f"vclock clock 0 pulse(0 {{vdd}} 0 5n 5n {PERIOD / 2 - 5e-9:g} {PERIOD:g})\n"
            + "rclock clock clk 100\n"
            + f"vreset reset 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 5e-9:g} {{vdd}})\n"
            + "rreset reset rst_n 1k\n"
            + levels
            + "clocked locked 0 5f\n"
            + ic
            + "* klu with device bypass is the fastest solver setting measured on this netlist\n"
            + ".option klu bypass=1\n"
            + f".save {saves}\n"
            + f".tran {STEP:g} {stop:g} 0 {STEP:g}\n"
            + ".control\nrun\n"
            + f"wrdata search.txt {saves}\n"
            + ".endc\n.end\n")


def measure_search(table, best, vdd):
    """Figures of run 2, and the reason for each figure that could not be measured."""
    t = table["t"]
    falling = [edge for edge in crossings(t, table["v(clk)"], vdd / 2, falling=True) if edge > RELEASE]
    if len(falling) < EDGES:
        raise MeasureError(f"{len(falling)} falling clock edges after release, {EDGES} expected")
    falling = falling[:EDGES]
    figures, errors, codes = {}, {}, []

    figures["vout"] = window_mean(t, table["v(vout)"], falling[-1] - 50e-9, falling[-1])

    try:
        codes = [decode([value_at(t, table[f"v(code{bit})"], edge + 0.1e-6) for bit in range(4)], vdd)
                 for edge in falling]
        figures["code_error"] = code_error(codes[3:], best)
    except MeasureError as error:
        errors["code_error"] = str(error)

    try:
        locked = [logic_level(value_at(t, table["v(locked)"], edge + 0.1e-6), vdd) for edge in falling]
        lock_edge = next((index for index, state in enumerate(locked) if state), None)
    except MeasureError as error:
        errors["p_store_uw"] = errors["undecided_clocks"] = f"locked: {error}"
        return figures, errors, codes
    figures["lock_clock"] = lock_edge + 1 if lock_edge is not None else 0

    # the logic reads done at each falling edge from the second until it locks
    last = lock_edge if lock_edge is not None else EDGES - 1
    figures["undecided_clocks"] = sum(1 for edge in falling[1:last + 1]
                                      if value_at(t, table["v(xdut.done)"], edge - 2e-9) < 0.7 * vdd)

    current = (table["v(supply)"] - table["v(vstore)"]) / 10
    power = current * table["v(vstore)"]
    try:
        lock_time = falling[lock_edge] if lock_edge is not None else None
        figures["p_store_uw"] = search_power(t, power, falling[0], lock_time) * 1e6
    except MeasureError as error:
        errors["p_store_uw"] = str(error)
    return figures, errors, codes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    nodes = stage_nodes(Path(netlist).read_text(), "rectifier", "xrect")
    run(staircase_deck(header, netlist, nodes), "staircase", folder)
    names = ["v(vout)"] + [f"v({node})" for node in nodes]
    table = read_table(folder / "staircase.txt", names)
    levels = settled_levels(table["t"], table["v(vout)"], STAIRCASE.ends(), STAIRCASE.window)
    best, _ = best_code(levels)
    offset = int(os.environ.get("SEARCH_START_OFFSET", "-1"))
    start = best + offset
    if not 0 <= start <= 15:
        start = best - offset
        print(f"note: code {best + offset} is out of range, so the search starts at {start}", file=sys.stderr)
    start_time = STAIRCASE.ends()[start]
    initial = {node: value_at(table["t"], table[f"v({node})"], start_time) for node in nodes}
    initial["vout"] = value_at(table["t"], table["v(vout)"], start_time)

    run(search_deck(header, netlist, start, initial), "search", folder)
    names = ["v(vout)", "v(clk)", "v(vstore)", "v(supply)", "v(xdut.done)", "v(locked)"] + \
        [f"v(code{bit})" for bit in range(4)]
    figures, errors, codes = measure_search(read_table(folder / "search.txt", names), best, vdd)
    print(f"search codes {' '.join(map(str, codes))} from {start}, best {best}", file=sys.stderr)
    for name, reason in errors.items():
        print(f"not measured, {name}: {reason}", file=sys.stderr)
    print(f"best_code = {best}")
    print(f"start_code = {start}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"search bench failed: {error}", file=sys.stderr)
        sys.exit(1)
