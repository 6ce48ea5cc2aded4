"""Figures of the harvest bench from the files that its deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, best_code, read_table, settled_levels, window_mean  # noqa: E402
from staircase import instance_pins, subcircuits  # noqa: E402

# top-level nets of each block's ports in benches/harvest.sp
PORT_NETS = {
    "rectifier": ("xrect", {"rfp": "rect_p", "rfn": "rect_n", "vout": "vout", "vstore": "vstore",
                            "vss": "0"}),
    "cap_bank": ("xbank", {"rfp": "rfp", "rfn": "rfn", "b0": "b0", "b1": "b1", "b2": "b2",
                           "b3": "b3", "vstore": "vstore", "vss": "0"}),
}


def device_pairs(netlist, cell, prefix, port_nets):
    """Every pair of distinct nets on the terminals of one kit device inside cell."""
    circuits = subcircuits(netlist)
    if cell not in circuits:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    pairs = set()

    def walk(name, path, nets):
        ports, body = circuits[name]
        for fields in body:
            if not fields[0].lower().startswith("x"):
                continue
            pins, model = instance_pins(fields)
            mapped = []
            for net in pins:
                if net in nets:
                    mapped.append(nets[net])
                else:
                    mapped.append(f"{path}.{net}".lower())
            if model in circuits:
                inner = dict(zip(circuits[model][0], mapped))
                walk(model, f"{path}.{fields[0]}".lower(), inner)
            elif model.startswith("sky130_fd_pr__"):
                terminals = sorted(set(mapped))
                for i, first in enumerate(terminals):
                    for second in terminals[i + 1:]:
                        pairs.add((first, second))

    walk(cell, prefix, dict(port_nets))
    if not pairs:
        raise MeasureError(f"{cell} has no kit devices")
    return pairs


def read_stress(path):
    """Largest voltage of each net pair, from lines 'pair NET NET VALUE'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    stress = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[0] != "pair":
            raise MeasureError(f"{path}:{number}: not a pair line: {line.strip()!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {value} is not finite")
        stress[tuple(sorted(fields[1:3]))] = value
    if not stress:
        raise MeasureError(f"{path}: no pairs")
    return stress


def largest_stress(stress, pairs):
    missing = sorted(pair for pair in pairs if pair not in stress)
    if missing:
        shown = ", ".join(f"{a}-{b}" for a, b in missing[:5])
        raise MeasureError(f"{len(missing)} device net pairs not measured by the deck: {shown}")
    return max(stress[pair] for pair in pairs)


def read_timing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: expected 'name value': {line.strip()!r}")
    for name in ("start", "hold", "window"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return values


def code_ends(start, hold):
    """End of each code's hold in the staircase that follows start-up."""
    return [start + (code + 1) * hold for code in range(16)]


def available_power(prf_dbm):
    return 1e-3 * 10 ** (prf_dbm / 10)


def figures(folder, netlists, prf_dbm, rload):
    folder = Path(folder)
    timing = read_timing(folder / "timing.txt")
    table = read_table(folder / "harvest.txt", ["vout", "vdiff", "prect"])
    t = table["t"]
    ends = code_ends(timing["start"], timing["hold"])
    levels = settled_levels(t, table["vout"], ends, timing["window"])
    best, lowest = best_code(levels)
    start, stop = ends[best] - timing["window"], ends[best]
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"too few samples in the window of code {best}")
    pairs = set()
    for cell, (prefix, ports) in PORT_NETS.items():
        pairs |= device_pairs(netlists[cell], cell, prefix, ports)
    stress = read_stress(folder / "stress.txt")
    return {
        "vout": lowest,
        "pce_pct": 100 * max(lowest, 0.0) ** 2 / rload / available_power(prf_dbm),
        "best_code": best,
        "vmax_device": largest_stress(stress, pairs),
        "vdiff_peak": float(np.max(np.abs(table["vdiff"][inside]))),
        "prect_uw": 1e6 * window_mean(t, table["prect"], start, stop),
        "levels": levels,
    }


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
    netlists = {}
    for cell in PORT_NETS:
        path = Path("build/netlist") / f"{cell}.spice"
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        netlists[cell] = path.read_text()
    result = figures(folder, netlists, environment_number("SIGNOFF_PRF_DBM"),
                     environment_number("SIGNOFF_RLOAD"))
    print("settled vout by code: " + " ".join(f"{level:.4f}" for level in result["levels"]))
    print(f"vout = {result['vout']:.6g}")
    print(f"pce_pct = {result['pce_pct']:.6g}")
    print(f"best_code = {result['best_code']}")
    print(f"vmax_device = {result['vmax_device']:.6g}")
    print(f"vdiff_peak = {result['vdiff_peak']:.6g}")
    print(f"prect_uw = {result['prect_uw']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"harvest_post: {error}", file=sys.stderr)
        sys.exit(1)
