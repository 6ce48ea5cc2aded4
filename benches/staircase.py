"""Code staircase timing and rectifier node lists for the search bench."""

import re
from dataclasses import dataclass
from pathlib import Path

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


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def from_deck(text):
    """The staircase of the harvest deck, from its .param line of start, hold and window."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".param" and any(f.startswith("hold=") for f in fields):
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            try:
                return Staircase(start=spice_number(values["start"]), hold=spice_number(values["hold"]),
                                 window=spice_number(values["window"]),
                                 edge=spice_number(values.get("edge", "5n")))
            except KeyError as missing:
                raise MeasureError(f"staircase parameter {missing} missing") from None
    raise MeasureError("no staircase parameters in the harvest deck")


HARVEST_DECK = Path(__file__).resolve().parent / "harvest.sp"
STAIRCASE = from_deck(HARVEST_DECK.read_text())


def bit_waveform(bit, staircase=STAIRCASE, startup_code=8):
    """PWL points of one bank bit: the start-up code, then codes 0 to 15."""
    level = startup_code >> bit & 1
    points = [(0.0, level)]
    for code in range(16):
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


def instance_pins(fields):
    """Nets and subcircuit of an X line, which end where its parameters begin."""
    pins = []
    for field in fields[1:]:
        if "=" in field:
            break
        pins.append(field)
    if len(pins) < 2:
        raise MeasureError(f"instance {fields[0]} has no nets")
    return pins[:-1], pins[-1]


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
            pins, model = instance_pins(fields)
            for net in pins:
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
