"""Search bench: settled levels give the best code, then the whole circuit searches from one below it.

Run by signoff as a command bench. Both runs include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and work in $SIGNOFF_DIR; figures go to stdout as name = value.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from harvest import Bench, run_deck, settle_best  # noqa: E402
from measure import (MeasureError, check_supply, code_error, run_bench, crossings, decode,  # noqa: E402
                     logic_level, read_table, search_power, value_at, window_mean)

ROOT = Path(__file__).resolve().parents[1]

PRF_DBM = -15
RLOAD = 100e3
PERIOD = 1e-6
RELEASE = 20e-9
# the whole circuit runs at the harvest bench's 50 ps, where from one state the output read 1.7%
# high against shorter steps, and at 25 ps would take about half an hour a corner
STEP = 50e-12
SHARES = ("rect", "bank", "samplers", "cmp", "logic")


def edges_for(offset):
    """Falling edges of the run: the lock edge of a search from best + offset, and one more."""
    return abs(offset) + 4


def lock_edge_for(offset):
    """Edge (counted from 1) at which a search from best + offset locks."""
    return abs(offset) + 3


def falling_edges():
    """The clock rises at whole periods and falls half a period later."""
    return [PERIOD / 2 + k * PERIOD for k in range(64)]


def search_deck(header, netlist, code_init, initial, edges):
    levels = "".join(f"vinit{bit} init{bit}_source 0 {{{'vdd' if code_init >> bit & 1 else 0}}}\n"
                     f"rinit{bit} init{bit}_source code_init{bit} 1k\n" for bit in range(4))
    ic = "".join(f".ic v({node.replace('xrect.', 'xdut.xrect.', 1)})={value:.6g}\n"
                 for node, value in initial.items() if node.startswith(("xrect.", "vout")))
    shares = " ".join(f"i(v.xdut.vshare_{block})" for block in SHARES)
    saves = ("v(vout) v(clk) v(vstore) v(supply) v(xdut.done) v(locked) "
             + " ".join(f"v(code{bit})" for bit in range(4)) + " " + shares)
    stop = falling_edges()[edges - 1] + 0.15e-6
    return (f"* search run 2: whole circuit from code {code_init}\n"
            f".include {header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'match.spice'}\n"
            f".include {ROOT / 'spice' / 'coorec.spice'}\n"
            f".param vdd={os.environ['SIGNOFF_VDD']}\n"
            f"xsource rfp rfn 0 rf_source prf_dbm={PRF_DBM}\n"
            "vsupply supply 0 {vdd}\nrsupply supply vstore 10\n"
            f"rload vout 0 {RLOAD:g}\n"
            ".option gmin=1e-15\n"
            "xdut rfp rfn vout vstore 0 clk rst_n code_init0 code_init1 code_init2 code_init3 "
            "code0 code1 code2 code3 locked coorec\n"
            # 1 ns edges, as the logic's constraints take at the clk pin
            f"vclock clock 0 pulse(0 {{vdd}} 0 1n 1n {PERIOD / 2 - 1e-9:g} {PERIOD:g})\n"
            "rclock clock clk 100\n"
            f"vreset reset 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 5e-9:g} {{vdd}})\n"
            "rreset reset rst_n 1k\n"
            + levels
            + "clocked locked 0 5f\n"
            + Bench.hold(initial["vout"])
            + ic
            + f".save {saves}\n"
            + f".tran {STEP:g} {stop:g} 0 {STEP:g}\n"
            + ".control\nrun\n"
            + f"wrdata search.txt {saves}\n"
            + ".endc\n.end\n")


def measure_search(table, best, vdd, offset=-1):
    """Figures of run 2, and the reason for each figure that could not be measured."""
    t = table["t"]
    edges = edges_for(offset)
    lock_at = lock_edge_for(offset)
    falling = [edge for edge in crossings(t, table["v(clk)"], vdd / 2, falling=True) if edge > RELEASE]
    if len(falling) < edges:
        raise MeasureError(f"{len(falling)} falling clock edges after release, {edges} expected")
    falling = falling[:edges]
    check_supply(t, table["v(vstore)"], vdd)
    figures, errors, codes = {}, {}, []

    # one clock after the lock, over the last 50 ns before the last edge
    figures["vout"] = window_mean(t, table["v(vout)"], falling[-1] - 50e-9, falling[-1])

    try:
        codes = [decode([value_at(t, table[f"v(code{bit})"], edge + 0.1e-6) for bit in range(4)], vdd)
                 for edge in falling]
        locked = [logic_level(value_at(t, table["v(locked)"], edge + 0.1e-6), vdd) for edge in falling]
    except MeasureError as error:
        errors["code_error"] = errors["p_store_uw"] = errors["undecided_clocks"] = str(error)
        return figures, errors, codes

    lock_edge = next((index for index, state in enumerate(locked) if state), None)
    figures["lock_clock"] = lock_edge + 1 if lock_edge is not None else 0
    if lock_edge is not None and not all(locked[lock_edge:]):
        errors["code_error"] = "locked fell after it rose"
    elif lock_edge is None or lock_edge + 1 > lock_at:
        errors["code_error"] = f"locked was not high at edge {lock_at}"
    else:
        figures["code_error"] = code_error(codes[lock_at - 1:], best)

    # the logic reads done at each falling edge from the second until it locks
    last = lock_edge if lock_edge is not None else edges - 1
    figures["undecided_clocks"] = sum(1 for edge in falling[1:last + 1]
                                      if value_at(t, table["v(xdut.done)"], edge - 2e-9) < 0.7 * vdd)

    lock_time = falling[lock_edge] if lock_edge is not None else None
    current = (table["v(supply)"] - table["v(vstore)"]) / 10
    try:
        figures["p_store_uw"] = search_power(t, current * table["v(vstore)"], falling[0], lock_time) * 1e6
        for block in SHARES:
            probe = table[f"i(v.xdut.vshare_{block})"]
            figures[f"p_{block}_uw"] = search_power(t, probe * table["v(vstore)"], falling[0],
                                                    lock_time) * 1e6
    except MeasureError as error:
        errors["p_store_uw"] = str(error)
    return figures, errors, codes


def shifted_netlist(netlist, shift_mv, folder):
    """A copy of the netlist whose comparator input device inp sees its gate shifted by shift_mv.

    A source in series with one gate is an exact threshold shift of that device, which gives the
    comparator an offset of about that size for the offset runs of the search.
    """
    lines, found = [], 0
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == "comparator"
        elif fields and fields[0].lower() == ".ends":
            if inside:
                lines.append(f"vshift inp_shifted inp {shift_mv * 1e-3:.6g}")
            inside = False
        if inside and fields and fields[0] == "XMinp":
            if fields[2] != "inp":
                raise MeasureError(f"comparator device XMinp has gate {fields[2]}, not inp")
            fields[2] = "inp_shifted"
            line = " ".join(fields)
            found += 1
        lines.append(line)
    if found != 1:
        raise MeasureError(f"{found} comparator input devices XMinp in the netlist, 1 expected")
    copy = folder / "shifted_netlist.spice"
    copy.write_text("\n".join(lines) + "\n")
    return str(copy)


def start_code(best, offset):
    start = best + offset
    if not 0 <= start <= 15:
        start = best - offset
        print(f"note: code {best + offset} is out of range, so the search starts at {start}", file=sys.stderr)
    return start


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset = int(os.environ.get("SEARCH_START_OFFSET", "-1"))
    shift_mv = float(os.environ.get("SEARCH_CMP_SHIFT_MV", "0"))

    # the best code and the start state come from the rectifier and bank alone, as the plan's
    # search bench defines them; the samplers and comparator start from their operating point
    settled = settle_best(folder, header, netlist, PRF_DBM, RLOAD, vdd, extra=[offset], step=STEP,
                          idle_load=False)
    start = start_code(settled.best, offset)
    edges = edges_for(offset)
    if shift_mv:
        print(f"note: comparator input device shifted by {shift_mv:g} mV", file=sys.stderr)
        netlist = shifted_netlist(netlist, shift_mv, folder)
    run_deck(search_deck(header, netlist, start, settled.states[start], edges), "search", folder)
    names = (["v(vout)", "v(clk)", "v(vstore)", "v(supply)", "v(xdut.done)", "v(locked)"]
             + [f"v(code{bit})" for bit in range(4)] + [f"i(v.xdut.vshare_{block})" for block in SHARES])
    figures, errors, codes = measure_search(read_table(folder / "search.txt", names), settled.best, vdd, offset)
    print(f"search codes {' '.join(map(str, codes))} from {start}, best {settled.best}", file=sys.stderr)
    for name, reason in errors.items():
        print(f"not measured, {name}: {reason}", file=sys.stderr)
    print(f"best_code = {settled.best}")
    print(f"start_code = {start}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_bench(main, "search bench")
