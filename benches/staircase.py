"""Code staircase of the harvest bench and node lists read from block netlists."""

import re
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError


@dataclass(frozen=True)
class Staircase:
    """Start-up code until start, then codes 0 to 15 one each hold, swept passes times.

    Only the last pass is read, so the earlier ones carry off the warm start.
    """
    start: float
    hold: float
    window: float
    edge: float = 5e-9
    passes: int = 2

    def ends(self):
        first = self.start + 16 * (self.passes - 1) * self.hold
        return [first + (code + 1) * self.hold for code in range(16)]

    @property
    def stop(self):
        return self.ends()[-1]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


PARAMETERS = ("start", "hold", "window", "edge", "passes")


def from_deck(text):
    """The staircase of a harvest deck, from its .param line of start, hold, window and edge."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".param" and any(f.startswith("hold=") for f in fields):
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            missing = [name for name in PARAMETERS if name not in values]
            if missing:
                raise MeasureError(f"staircase parameter {missing[0]} missing")
            numbers = [spice_number(values[name]) for name in PARAMETERS]
            if numbers[-1] != int(numbers[-1]):
                raise MeasureError(f"staircase passes {values['passes']!r} is not a whole number")
            staircase = Staircase(*numbers[:-1], int(numbers[-1]))
            if not (staircase.hold > staircase.window > 0 and staircase.start > 0
                    and 0 < staircase.edge < staircase.hold and staircase.passes >= 1):
                raise MeasureError(f"staircase parameters out of order: {staircase}")
            return staircase
    raise MeasureError("no staircase parameters in the deck")


def staircase_parameters(staircase):
    return (f".param start={staircase.start:.9g} hold={staircase.hold:.9g} "
            f"window={staircase.window:.9g} edge={staircase.edge:.9g} passes={staircase.passes}\n")


def staircase_sources(startup_code=8, passes=2):
    """Bank bits through 1 kohm: startup_code until start, then codes 0 to 15, one each hold,
    passes times."""
    lines = []
    for bit in range(3):
        if startup_code >> bit & 1:
            raise MeasureError(f"start-up code {startup_code} sets bit {bit}, which the pulses leave low")
        width = 2 ** bit
        lines.append(f"vbit{bit} bit{bit} 0 pulse(0 {{vdd}} {{start+{width}*hold}} {{edge}} {{edge}} "
                     f"{{{width}*hold-edge}} {{{2 * width}*hold}})\n")
    first = "{vdd}" if startup_code >> 3 & 1 else "0"
    points = [f"0 {first}", f"{{start}} {first}"]
    for sweep in range(passes):
        low, high = 16 * sweep, 16 * sweep + 8
        points += [f"{{start+{low}*hold+edge}} 0", f"{{start+{high}*hold}} 0",
                   f"{{start+{high}*hold+edge}} {{vdd}}", f"{{start+{high + 8}*hold}} {{vdd}}"]
    lines.append(f"vbit3 bit3 0 pwl({' '.join(points)})\n")
    lines += [f"rbit{bit} bit{bit} b{bit} 1k\n" for bit in range(4)]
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


PRIMITIVE_NETS = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}


def element_nets(fields):
    """Nets of one netlist line and the subcircuit it places (None for a primitive)."""
    letter = fields[0][0].lower()
    if letter == "x":
        return instance_pins(fields)
    if letter in PRIMITIVE_NETS:
        return fields[1:1 + PRIMITIVE_NETS[letter]], None
    return [], None


def stage_nodes(netlist, cell, prefix):
    """Hierarchical names of every net inside cell, except its ports."""
    circuits = subcircuits(netlist)
    if cell not in circuits:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    found = []

    def walk(name, path):
        ports, body = circuits[name]
        for fields in body:
            pins, model = element_nets(fields)
            for net in pins:
                if net not in ports and net != "0" and re.fullmatch(r"[A-Za-z0-9_]+", net):
                    node = f"{path}.{net}".lower()
                    if node not in found:
                        found.append(node)
            if model in circuits:
                walk(model, f"{path}.{fields[0]}".lower())

    walk(cell, prefix)
    if not found:
        raise MeasureError(f"{cell} has no inner nets")
    return found
