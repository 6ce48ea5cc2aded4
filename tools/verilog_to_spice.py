#!/usr/bin/env python3
"""Generator: reads the structural Verilog of search_logic (the routed netlist of
the flow, or the synthesised one) and the kit's sky130_fd_sc_hd SPICE library,
and writes to stdout a transistor netlist with the subcircuit search_logic
followed by a copy of every kit cell it uses.

    python3 tools/verilog_to_spice.py build/flow/search_logic.v sky130_fd_sc_hd.spice

On any error it prints the reason to stderr, writes nothing to stdout and
exits with status 1.
"""

import re
import sys

MODULE = "search_logic"

PORTS = [
    "clk", "rst_n",
    "code_init0", "code_init1", "code_init2", "code_init3",
    "up", "done", "ready",
    "code0", "code1", "code2", "code3",
    "locked", "sample_best", "sample_now", "fire",
    "vstore", "vss",
]

SUPPLY = "vstore"
GROUND = "vss"
RAILS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}

# diffusion extension beyond the gate in the kit's cell layouts, in um
DIFFUSION = 0.29

# output pins of sky130_fd_sc_hd, which may be left open
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}

TOKEN = re.compile(
    r"\\\S+"
    r"|\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+"
    r"|[A-Za-z_][A-Za-z0-9_$]*"
    r"|\d+"
    r"|[()\[\];,.:=#{}]"
)


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")


def read_cells(text):
    """Return {cell: (pins, lines)} from a SPICE library."""
    cells = {}
    lines = text.splitlines()

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    current = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"cell library: .subckt {words[1]} inside {current[0]}")
            if len(words) < 2:
                raise NetlistError("cell library: .subckt without a name")
            pins = [word for word in words[2:] if "=" not in word]
            current = (words[1], pins, [line])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("cell library: .ends without .subckt")
            name, pins, body = current
            body.append(".ends")
            cells[name] = (pins, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"cell library: {current[0]} has no .ends")
    if not cells:
        raise NetlistError("cell library: no .subckt found")
    return cells


def holds_devices(body):
    return any(line.strip() and line.lstrip()[0] not in "*." for line in body[1:-1])


def spice_number(text):
    """Value of a SPICE number such as 420000u, 0.65 or 1e+06u."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"cell library: cannot read the number {text}")
    return float(match[1]) * scales.get(match[2], 1.0)


def add_junctions(body):
    """Give every MOS of a cell ad, as, pd and ps, estimated from its width.

    The kit's cell netlists carry widths only, and the kit scales every
    length by 1u, so the estimate is written in um and um^2. A drain or source
    net that no other device of the same type touches is a diffusion end of
    DIFFUSION by W. One shared with another device counts half of that strip,
    as in the kit's own symbols for a middle finger.
    """
    devices = []
    for index, line in enumerate(body):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "fet" not in words[5]:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "ad" in values or "as" in values:
            continue
        if "w" not in values:
            raise NetlistError(f"cell library: {words[0]} has no width")
        kind = "p" if "pfet" in words[5] else "n"
        devices.append((index, kind, words[1], words[3], spice_number(values["w"])))

    touches = {}
    for _, kind, drain, source, _ in devices:
        for net in (drain, source):
            touches[(kind, net)] = touches.get((kind, net), 0) + 1

    def junction(kind, net, width):
        if touches[(kind, net)] > 1:
            return DIFFUSION * width / 2, width + DIFFUSION
        return DIFFUSION * width, 2 * (width + DIFFUSION)

    lines = list(body)
    for index, kind, drain, source, width in devices:
        drain_area, drain_perimeter = junction(kind, drain, width)
        source_area, source_perimeter = junction(kind, source, width)
        lines[index] += (f" ad={drain_area:.5g} as={source_area:.5g}"
                         f" pd={drain_perimeter:.5g} ps={source_perimeter:.5g}")
    return lines


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in re.finditer(r"\S+", text):
        chunk = match.group()
        index = 0
        while index < len(chunk):
            found = TOKEN.match(chunk, index)
            if not found:
                line = text.count("\n", 0, match.start()) + 1
                raise NetlistError(f"verilog line {line}: cannot parse '{chunk[index:]}'")
            tokens.append(found.group())
            index = found.end()
            # an escaped name runs to the next blank
            if found.group().startswith("\\"):
                break
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("verilog: unexpected end of file")
        if expected is not None and token != expected:
            raise NetlistError(f"verilog: expected '{expected}', found '{token}'")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"[A-Za-z_\\]", token):
            raise NetlistError(f"verilog: expected a name, found '{token}'")
        return token.lstrip("\\")

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = int(self.take())
        self.take(":")
        low = int(self.take())
        self.take("]")
        return high, low

    def expression(self):
        """A single bit: a name, a bit of a bus, a constant, or None if empty."""
        token = self.peek()
        if token == ")":
            return None
        if re.match(r"\d*'", token):
            self.take()
            value = token.split("'")[1][1:].replace("_", "")
            if value not in ("0", "1"):
                raise NetlistError(f"verilog: constant {token} is not one bit of 0 or 1")
            return ("const", value)
        if token in ("{", "~", "("):
            raise NetlistError(f"verilog: expression '{token}' cannot be mapped to a net")
        base = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            if not bit.isdigit():
                raise NetlistError(f"verilog: bit select {base}[{bit}] cannot be mapped")
            self.take("]")
            return ("bit", base, int(bit))
        return ("net", base)


def parse_verilog(text):
    parser = Parser(tokenize(text))
    module = None
    header = []
    directions = {}
    widths = {}
    assigns = []
    instances = []
    ended = False

    while parser.peek() is not None:
        token = parser.take()
        if token == "module":
            if module is not None:
                raise NetlistError("verilog: more than one module")
            module = parser.name()
            if parser.peek() == "(":
                parser.take("(")
                while parser.peek() != ")":
                    header.append(parser.name())
                    if parser.peek() == ",":
                        parser.take(",")
                parser.take(")")
            parser.take(";")
        elif module is None:
            raise NetlistError(f"verilog: '{token}' before any module")
        elif token in ("input", "output", "inout", "wire"):
            width = parser.range()
            while True:
                name = parser.name()
                if token != "wire":
                    directions[name] = token
                if width is not None:
                    widths[name] = width
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif token == "assign":
            left = parser.expression()
            parser.take("=")
            right = parser.expression()
            parser.take(";")
            if left is None or right is None:
                raise NetlistError("verilog: assign without a net")
            assigns.append((left, right))
        elif token == "endmodule":
            ended = True
            break
        elif re.match(r"[A-Za-z_\\]", token):
            cell = token.lstrip("\\")
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                pins[pin] = parser.expression()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"verilog: cannot parse statement at '{token}'")

    if module is None:
        raise NetlistError("verilog: no module found")
    if not ended:
        raise NetlistError("verilog: no endmodule")
    if parser.peek() is not None:
        raise NetlistError("verilog: text after endmodule")
    return module, header, directions, widths, assigns, instances


def spice_safe(name):
    safe = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    if not safe:
        safe = "net"
    if not safe[0].isalpha():
        safe = "n" + safe
    return safe.lower()


def convert(verilog_text, library_text):
    cells = read_cells(library_text)
    module, header, directions, widths, assigns, instances = parse_verilog(verilog_text)
    if module != MODULE:
        raise NetlistError(f"verilog: module is {module}, expected {MODULE}")

    # ports of the module, bit by bit
    port_bits = {}
    for name in header:
        if name not in directions:
            raise NetlistError(f"verilog: port {name} has no direction")
        if name in widths:
            high, low = widths[name]
            for bit in range(min(high, low), max(high, low) + 1):
                port_bits[("bit", name, bit)] = f"{name}{bit}"
        else:
            # an escaped bit of a split bus, such as \code[0]
            split = re.fullmatch(r"(\w+)\[(\d+)\]", name)
            port_bits[("net", name)] = f"{split[1]}{split[2]}" if split else name

    wanted = [port for port in PORTS if port not in (SUPPLY, GROUND)]
    found = set(port_bits.values())
    missing = [port for port in wanted if port not in found]
    extra = sorted(found - set(wanted))
    if missing:
        raise NetlistError(f"verilog: missing port {', '.join(missing)}")
    if extra:
        raise NetlistError(f"verilog: unexpected port {', '.join(extra)}")

    def key(expression):
        if expression[0] == "net" and expression[1] in widths:
            raise NetlistError(f"verilog: bus {expression[1]} used as one bit")
        return expression

    # nets joined by assign take the port or rail name
    alias = {}

    def resolve(expression):
        expression = key(expression)
        while expression in alias:
            expression = alias[expression]
        return expression

    fixed = set(port_bits) | {("const", "0"), ("const", "1")}
    for left, right in assigns:
        left, right = resolve(left), resolve(right)
        if left == right:
            continue
        if left in fixed and right in fixed:
            raise NetlistError(f"verilog: assign joins {left[1]} and {right[1]}, which must stay apart")
        if left in fixed:
            alias[right] = left
        else:
            alias[left] = right

    names = {}
    used = set(PORTS)

    def net_name(expression):
        expression = resolve(expression)
        if expression in port_bits:
            return port_bits[expression]
        if expression == ("const", "0"):
            return GROUND
        if expression == ("const", "1"):
            return SUPPLY
        if expression not in names:
            if expression[0] == "bit":
                base = spice_safe(f"{expression[1]}_{expression[2]}")
            else:
                base = spice_safe(expression[1])
            name = base
            count = 1
            while name in used:
                name = f"{base}_{count}"
                count += 1
            used.add(name)
            names[expression] = name
        return names[expression]

    lines = []
    kinds = []
    open_count = 0
    open_nets = set()
    instance_names = set()
    left_out = 0
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"unknown cell {cell} (instance {instance})")
        order, body = cells[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(unknown)}")

        # tap and fill cells hold no devices and are left out; decap cells stay, since their
        # gate capacitance across vstore and vss is part of the drawn logic
        if not holds_devices(body):
            left_out += 1
            continue
        nodes = []
        for pin in order:
            if pin in RAILS:
                nodes.append(RAILS[pin])
            elif pins.get(pin) is not None:
                nodes.append(net_name(pins[pin]))
            elif pin in OUTPUT_PINS:
                open_count += 1
                name = f"open{open_count}"
                while name in used:
                    open_count += 1
                    name = f"open{open_count}"
                used.add(name)
                open_nets.add(name)
                nodes.append(name)
            else:
                raise NetlistError(f"instance {instance}: input pin {pin} of {cell} is not connected")
        label = "X" + spice_safe(instance)
        if label in instance_names:
            raise NetlistError(f"instance {instance}: name clashes after renaming")
        instance_names.add(label)
        lines.append(" ".join([label] + nodes + [cell]))
        if cell not in kinds:
            kinds.append(cell)

    if not lines:
        raise NetlistError("verilog: no cell instances")

    # wire estimate of 1 fF for each cell pin on a net
    pins_on = {}
    for line in lines:
        for node in line.split()[1:-1]:
            if node not in (SUPPLY, GROUND) and node not in open_nets:
                pins_on[node] = pins_on.get(node, 0) + 1
    wires = [f"Cwire_{node} {node} {GROUND} {count}f" for node, count in pins_on.items()]

    output = [
        f"* {MODULE} transistor netlist, generated by tools/verilog_to_spice.py",
        f"* {len(lines)} cells",
    ]
    if left_out:
        output.append(f"* {left_out} cells without devices left out")
    output += [
        "",
        f".subckt {MODULE} " + " ".join(PORTS),
    ]
    output += lines
    output += wires
    output += [f".ends {MODULE}", ""]
    for cell in sorted(kinds):
        output += add_junctions(cells[cell][1])
        output.append("")
    return "\n".join(output)


def main(arguments):
    if len(arguments) != 2:
        print("usage: verilog_to_spice.py NETLIST.v CELLS.spice", file=sys.stderr)
        return 1
    try:
        verilog_text = read_text(arguments[0], "netlist")
        library_text = read_text(arguments[1], "cell library")
        text = convert(verilog_text, library_text)
    except NetlistError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
