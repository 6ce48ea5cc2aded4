"""Code staircase timing and rectifier node lists for the search bench."""

import re
from dataclasses import dataclass

from measure import MeasureError


@dataclass(frozen=True)
class Staircase:
    start: float
    hold: float
    window: float
    edge: float = 5e-9

    def ends(self):
        return [self.start + (code + 1) * self.hold for code in range(16)]

    @property
    def stop(self):
        return self.ends()[-1]


STAIRCASE = Staircase(start=3e-6, hold=1e-6, window=0.2e-6)


def bit_waveform(bit, staircase=STAIRCASE):
    """PWL points of one bank bit over the staircase, code 0 during start-up."""
    points = [(0.0, 0)]
    level = 0
    for code in range(1, 16):
        new = code >> bit & 1
        if new != level:
            when = staircase.start + code * staircase.hold
            points += [(when, level), (when + staircase.edge, new)]
            level = new
    return points


def staircase_sources(staircase=STAIRCASE):
    lines = []
    for bit in range(4):
        points = " ".join(f"{when:.9g} {{{'vdd' if level else 0}}}"
                          for when, level in bit_waveform(bit, staircase))
        lines.append(f"vbit{bit} bit{bit} 0 pwl({points})\nrbit{bit} bit{bit} b{bit} 1k\n")
    return "".join(lines)


def subcircuits(netlist):
    """Map of subcircuit name to (ports, body lines) from a SPICE netlist."""
    circuits = {}
    current = None
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            circuits[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            circuits[current][1].append(fields)
    return circuits


def stage_nodes(netlist, cell, prefix):
    """Hierarchical names of every net inside cell, except its RF and ground ports."""
    circuits = subcircuits(netlist)
    if cell not in circuits:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    found = []

    def walk(name, path):
        ports, body = circuits[name]
        for fields in body:
            if not fields[0].lower().startswith("x"):
                continue
            pins = []
            for field in fields[1:]:
                if "=" in field:
                    break
                pins.append(field)
            model = pins[-1]
            for net in pins[:-1]:
                if net not in ports and re.fullmatch(r"[A-Za-z0-9_]+", net):
                    node = f"{path}.{net}".lower()
                    if node not in found:
                        found.append(node)
            if model in circuits:
                walk(model, f"{path}.{fields[0]}".lower())

    walk(cell, prefix)
    if not found:
        raise MeasureError(f"{cell} has no inner nets")
    return found
