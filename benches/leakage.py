"""Leakage bench: reverse current into vout held at 1.0 V once the RF has stopped."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from harvest import BENCH_NETS, PREFIXES, environment_number, port_nets, run_deck  # noqa: E402
from measure import MeasureError, check_supply, read_table, window_mean  # noqa: E402
from staircase import stage_nodes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

PRF_DBM = -15
VOUT = 1.0
RF_STOP = 2e-6
HALF_PERIOD = 0.625e-9
RUN = 32e-6
STRETCH = 10e-6
WINDOW = 1e-6
TOLERANCE = 0.01
STEP = 0.1e-9
MAX_STEP = 10e-9
CODE = 8
LOADS = {"sample_hold": ["xhold_best", "xhold_now"], "comparator": ["xcmp"]}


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


def transient(name, initial=""):
    return (initial
            + ".control\nset num_threads=1\nsave i(vhold) v(vstore)\n"
            + f"tran {STEP:g} {RUN:.9g} 0 {MAX_STEP:g}\n"
            + f"wrdata {name}.txt i(vhold) v(vstore)\n.endc\n.end\n")


def operating_point(name):
    return (".control\nset num_threads=1\nop\n"
            f'let ihold = i(vhold)\nlet vstore = v(vstore)\necho "op $&ihold $&vstore" > {name}.txt\n'
            ".endc\n.end\n")


def reading(t, current, stop=None):
    """Magnitude of the mean current over the last window and its change over the last stretch."""
    stop = t[-1] if stop is None else stop
    late = window_mean(t, current, stop - WINDOW, stop)
    early = window_mean(t, current, stop - STRETCH - WINDOW, stop - STRETCH)
    if late == 0:
        raise MeasureError("no current into vout")
    return abs(late), abs(late - early) / abs(late)


def settled_reading(path, vdd, label):
    table = read_table(path, ["i", "vstore"])
    check_supply(table["t"], table["vstore"], vdd)
    magnitude, change = reading(table["t"], table["i"])
    print(f"{label}: {magnitude * 1e9:.4g} nA, change {100 * change:.3g}% over the last "
          f"{STRETCH * 1e6:g} us", file=sys.stderr)
    if change > TOLERANCE:
        raise MeasureError(f"{label}: the current still changes by {100 * change:.3g}% over the last "
                           f"{STRETCH * 1e6:g} us")
    return magnitude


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = environment_number("SIGNOFF_VDD")
    text = Path(netlist).read_text()
    nets = {cell: port_nets(text, cell) for cell in BENCH_NETS}

    # rf removed at 2 us and half a period later
    readings = []
    for label, stop in (("stop", RF_STOP), ("half", RF_STOP + HALF_PERIOD)):
        name = f"leak_{label}"
        run_deck(circuit(header, netlist, vdd, PRF_DBM, stop, nets) + transient(name), name, folder)
        readings.append(settled_reading(folder / f"{name}.txt", vdd, f"rf stopped at {stop:.9g} s"))

    # no rf: operating point, then every inner node from 0 V
    quiet = circuit(header, netlist, vdd, -300, 0, nets)
    run_deck(quiet + operating_point("leak_op"), "leak_op", folder)
    operating = read_operating_point(folder / "leak_op.txt", vdd)
    nodes = stage_nodes(text, "rectifier", "xrect") + stage_nodes(text, "cap_bank", "xbank")
    for cell, names in LOADS.items():
        for name in names:
            nodes += stage_nodes(text, cell, name)
    initial = "".join(f".ic v({node})=0\n" for node in nodes)
    run_deck(quiet + transient("leak_sym", initial), "leak_sym", folder)

    print(f"ileak_na = {max(readings) * 1e9:.6g}")
    print(f"ileak_op_na = {operating * 1e9:.6g}")

    # the symmetric figure is for information, so an unsettled one is left out
    try:
        symmetric = settled_reading(folder / "leak_sym.txt", vdd, "symmetric start")
        print(f"ileak_sym_na = {symmetric * 1e9:.6g}")
    except MeasureError as error:
        print(f"ileak_sym_na not read: {error}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"leakage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
