"""Device stress of the harvest bench, from the block netlists and the runs' stress files."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402
from staircase import instance_pins, subcircuits  # noqa: E402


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


def stress_commands(pairs, path):
    """ngspice control lines that write the largest voltage of each pair to path."""
    lines = [f'echo "" > {path}']
    for first, second in sorted(pairs):
        expression = f"abs(v({second}))" if first == "0" else f"abs(v({first})-v({second}))"
        lines.append(f"let stress = vecmax({expression})")
        lines.append(f'echo "pair {first} {second} $&stress" >> {path}')
    return "\n".join(lines) + "\n"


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


def available_power(prf_dbm):
    return 1e-3 * 10 ** (prf_dbm / 10)
