"""Extracted netlist of a drawn block with what capacitance-only extraction leaves out.

Magic's extraction keeps wiring capacitance but not the resistance of the rf routes, and it
extracts no junction between a deep n-well pocket's p-well and its deep n-well. This adds the
drawn rf route resistance and each pocket junction as its capacitance at the operating reverse
bias, as in the schematics before the layout.

Route names, from the layout scripts' records:
  PORT.BLOCK        trunk from the previous tap, or from the port label, to BLOCK's tap; the
                    taps of a port are chained in the order of the records
  PORT.BLOCK.NET    from BLOCK's tap to the MIM capacitors between PORT and the block's NET
  NET.BLOCK.END     from those capacitors' other plate along NET to one device; the largest
                    of a net is put in series at the plate
BLOCK is turned into the flat net prefix by --blocks (x1=x1_ for example).
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
from route_resistance import RouteError, read_routes  # noqa: E402
from staircase import element_nets, spice_number  # noqa: E402

# pw2dn of the kit's parasitic diode models at tt: area and sidewall capacitance in fF/um2 and
# fF/um, grading and built-in potential
PW2DN = {"cj": 0.389, "mj": 0.340, "pb": 0.588, "cjsw": 0.374, "mjsw": 0.234, "php": 0.535}

# reverse bias of each pocket at -15 dBm near the row's 0.5 V output, by its p-well net: stage
# pockets under vout, rail and reference pockets under vstore at 1.8 V
POCKET_BIAS = {"vss": 0.5, "s1": 0.33, "s2": 0.17, "xrail_n1": 1.9, "vneg": 2.0, "ven": 1.8}


# a resistor drawn as straight segments is kept in at most this many sections where it hangs on
# an rf net, 1, 2, 4 and the rest of its segments from the rf end: with 20 um segments that is
# 20, 40, 80 and 260 um for a 400 um resistor, which gives the loss of the fully divided rc
# line at 800 MHz within 1% (a 400 um gate resistor under a 60 fF coupling capacitor), where
# ten equal sections read 7% low; a resistor between dc nodes becomes one device
RF_SECTIONS = 4


class AnnotateError(Exception):
    pass


def junction_ff(area, perimeter, bias, model=PW2DN):
    """Capacitance of a reverse-biased junction in fF."""
    if area <= 0 or perimeter <= 0 or bias < 0:
        raise AnnotateError(f"junction of area {area}, perimeter {perimeter} at {bias} V")
    bottom = model["cj"] * area * (1 + bias / model["pb"]) ** -model["mj"]
    side = model["cjsw"] * perimeter * (1 + bias / model["php"]) ** -model["mjsw"]
    return bottom + side


def read_pockets(path):
    path = Path(path)
    if not path.is_file():
        raise AnnotateError(f"no pocket records in {path}")
    pockets = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "pocket" or len(fields) != 8:
            raise AnnotateError(f"unreadable pocket record: {line!r}")
        try:
            area, perimeter = float(fields[4]), float(fields[5])
        except ValueError:
            raise AnnotateError(f"not a number in pocket record: {line!r}") from None
        pockets.append({"devices": fields[1], "pwell": fields[2].lower(),
                        "dnwell": fields[3].lower(), "area": area, "perimeter": perimeter})
    if not pockets:
        raise AnnotateError(f"{path} holds no pocket")
    return pockets


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, cell):
    """Index of the .subckt line of cell and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            if start is not None:
                raise AnnotateError(f"two subcircuits {cell}")
            start = index
        elif word == ".ends" and start is not None:
            return start, index
    raise AnnotateError(f"no complete subcircuit {cell} in the netlist")


def number(text):
    try:
        return spice_number(text)
    except MeasureError as error:
        raise AnnotateError(str(error)) from None


def element(line):
    """Name, nets and the rest of an element line, or None for comments and dot lines."""
    fields = line.split()
    if not fields or fields[0][0] in "*.":
        return None
    try:
        nets, _ = element_nets(fields)
    except MeasureError as error:
        raise AnnotateError(str(error)) from None
    return fields[0], [net.lower() for net in nets], fields[1 + len(nets):]


def is_mim(parts):
    return parts is not None and any("cap_mim" in field for field in parts[2])


def rename(line, old, new):
    parts = element(line)
    if parts is None or old not in parts[1]:
        return line
    name, nets, rest = parts
    return " ".join([name] + [new if net == old else net for net in nets] + rest)


def length_of(rest):
    for index, field in enumerate(rest):
        if field.lower().startswith("l="):
            return number(field[2:]), index
    raise AnnotateError(f"resistor without a length: {' '.join(rest)}")


def merge_resistor_chains(body, rf_ports, sections=RF_SECTIONS):
    """Series segments of a resistor, joined by nets that reach nothing else, as fewer devices.

    A chain counts as on an rf net where one of its ends is a plate of a MIM capacitor whose
    other plate is an rf port.
    """
    parts = [element(line) for line in body]
    resistors = [index for index, part in enumerate(parts)
                 if part and part[0][0] in "xX" and any("sky130_fd_pr__res_" in f for f in part[2])]
    terminals = defaultdict(list)
    capacitors = defaultdict(list)
    mims = set()
    for index, part in enumerate(parts):
        if part is None:
            continue
        if part[0][0] in "cC":
            for net in part[1]:
                capacitors[net].append(index)
            continue
        if is_mim(part) and set(part[1]) & set(rf_ports):
            mims.update(part[1])
        ends = part[1][:2] if index in resistors else part[1]
        for net in ends:
            terminals[net].append(index)
    inner = {net for net, users in terminals.items()
             if len(users) == 2 and all(user in resistors for user in users)}

    done, keep, renamed_nets = set(), [], {}
    for start in resistors:
        if start in done:
            continue
        # walk to one end of the chain, then along it
        index, net = start, None
        while True:
            ends = [n for n in parts[index][1][:2] if n != net]
            if not ends or ends[0] not in inner:
                break
            net = ends[0]
            index = next(user for user in terminals[net] if user != index)
            if index == start:
                raise AnnotateError(f"resistor segments around {net} form a loop")
        first_end = ends[0] if ends else parts[index][1][0]
        chain, nets, net = [], [first_end], first_end
        while True:
            a, b = parts[index][1][:2]
            far = b if a == net else a
            chain.append(index)
            nets.append(far)
            done.add(index)
            if far not in inner:
                break
            net = far
            index = next(user for user in terminals[far] if user != index)
        models = {(parts[i][1][2], " ".join(f for f in parts[i][2] if not f.lower().startswith("l="))) for i in chain}
        if len(chain) == 1 or len(models) != 1:
            continue
        if nets[-1] in mims and nets[0] not in mims:
            chain.reverse()
            nets.reverse()
        bounds = [0]
        if nets[0] in mims:
            size = 1
            while len(bounds) < sections and bounds[-1] + size < len(chain):
                bounds.append(bounds[-1] + size)
                size *= 2
        bounds.append(len(chain))
        count = len(bounds) - 1
        for k in range(count):
            group = chain[bounds[k]:bounds[k + 1]]
            total = sum(length_of(parts[i][2])[0] for i in group)
            name, _, rest = parts[group[0]]
            rest = list(rest)
            rest[length_of(rest)[1]] = f"l={total:.6g}"
            keep.append((group[0], " ".join([name, nets[bounds[k]], nets[bounds[k + 1]],
                                             parts[group[0]][1][2]] + rest)))
            for i in group[1:]:
                keep.append((i, None))
            # capacitance of the nets merged away goes to the nearer end of the section
            for position in range(bounds[k] + 1, bounds[k + 1]):
                nearer = bounds[k] if position - bounds[k] <= bounds[k + 1] - position else bounds[k + 1]
                renamed_nets[nets[position]] = nets[nearer]

    merged = list(body)
    for index, line in keep:
        merged[index] = line
    for net, target in renamed_nets.items():
        for index in capacitors[net]:
            merged[index] = rename(merged[index], net, target)
    return [line for line in merged if line is not None]


def merge_parallel_capacitors(body):
    """One capacitor for each pair of nets, which leaves the circuit exactly as it was."""
    merged, first = [], {}
    for line in body:
        part = element(line)
        if part is None or part[0][0] not in "cC" or len(part[2]) != 1:
            merged.append(line)
            continue
        name, nets, rest = part
        if len(nets) != 2:
            raise AnnotateError(f"unreadable capacitor: {line!r}")
        if nets[0] == nets[1]:
            continue
        pair = tuple(sorted(nets))
        if pair in first:
            merged[first[pair]][2] += number(rest[0])
        else:
            first[pair] = len(merged)
            merged.append([name, pair, number(rest[0])])
    return [f"{item[0]} {item[1][0]} {item[1][1]} {item[2]:.6g}" if isinstance(item, list) else item
            for item in merged]


def merge_parallel_fingers(body):
    """Fingers of one transistor, extracted as parallel devices, as one device with nf fingers."""
    merged, first = [], {}
    for line in body:
        part = element(line)
        if part is None or part[0][0] not in "xX" or not any(
                f.lower().startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")) for f in part[2]):
            merged.append(line)
            continue
        name, nets, rest = part
        if len(nets) != 4:
            raise AnnotateError(f"unreadable transistor: {line!r}")
        params = {}
        for field in rest[1:]:
            key, _, value = field.partition("=")
            params[key.lower()] = number(value)
        if "w" not in params or "l" not in params:
            raise AnnotateError(f"transistor without w and l: {line!r}")
        key = (rest[0], params["l"], tuple(sorted((nets[0], nets[2]))), nets[1], nets[3])
        params.setdefault("nf", 1.0)
        if key in first:
            held = merged[first[key]][2]
            for item in ("w", "nf", "ad", "as", "pd", "ps"):
                if item in held or item in params:
                    held[item] = held.get(item, 0.0) + params.get(item, 0.0)
        else:
            first[key] = len(merged)
            merged.append([name, nets, params, rest[0]])
    lines = []
    for item in merged:
        if isinstance(item, list):
            name, nets, params, model = item
            fields = " ".join(f"{key}={value:.6g}" for key, value in params.items())
            lines.append(f"{name} {' '.join(nets)} {model} {fields}")
        else:
            lines.append(item)
    return lines


def split_routes(routes, ports, blocks):
    """Trunk chains of each port, branch and plate resistances keyed by port and flat net."""
    trunk = {port: [] for port in ports}
    branch, plate = {}, defaultdict(float)
    for route, ohms in routes.items():
        fields = route.lower().split(".")
        if len(fields) < 2 or fields[1] not in blocks:
            raise AnnotateError(f"route {route} is not PORT.BLOCK, PORT.BLOCK.NET or NET.BLOCK.END")
        if len(fields) == 2 and fields[0] in ports:
            trunk[fields[0]].append((fields[1], ohms))
        elif len(fields) == 3 and fields[0] in ports:
            branch[(fields[0], fields[1], blocks[fields[1]] + fields[2])] = ohms
        elif len(fields) == 3:
            # a bias resistor of hundreds of kohm carries no rf current
            if fields[2].startswith("xr"):
                continue
            net = blocks[fields[1]] + fields[0]
            plate[net] = max(plate[net], ohms)
        else:
            raise AnnotateError(f"route {route} is not PORT.BLOCK, PORT.BLOCK.NET or NET.BLOCK.END")
    for port, chain in trunk.items():
        if not chain:
            raise AnnotateError(f"no trunk route for port {port}")
    return trunk, branch, dict(plate)


def annotate(text, cell, routes, ports, blocks, pockets):
    lines = joined_lines(text)
    start, end = subcircuit(lines, cell)
    cell_ports = [port.lower() for port in lines[start].split()[2:]]
    body = lines[start + 1:end]
    if any(re.match(r"^[dD]", line) or "diode" in line.lower() for line in body):
        raise AnnotateError(f"the extraction of {cell} holds a junction device; "
                            "check its balance and keep it as capacitance")
    body = merge_parallel_fingers(merge_parallel_capacitors(merge_resistor_chains(body, ports)))
    nets = set(cell_ports)
    for line in body:
        parts = element(line)
        if parts:
            nets.update(parts[1])
    trunk, branch, plate = split_routes(routes, ports, blocks)
    added = ["* rf route resistance and pocket junctions, added by layout/annotate.py"]

    taps = {}
    for port, chain in sorted(trunk.items()):
        if port not in cell_ports:
            raise AnnotateError(f"{port} is not a port of {cell}")
        last = port
        for block, ohms in chain:
            tap = f"{port}_{block}_tap"
            if (port, block) in taps:
                raise AnnotateError(f"two trunk routes from {port} to {block}")
            added.append(f"rtrunk_{port}_{block} {last} {tap} {ohms:.4g}")
            taps[(port, block)] = tap
            last = tap

    used_plates = set()
    for (port, block, net), ohms in sorted(branch.items()):
        if net not in nets:
            raise AnnotateError(f"route {port} to {net}: no net {net} in {cell}")
        if (port, block) not in taps:
            raise AnnotateError(f"route {port} to {net}: no trunk tap for {block}")
        feed, far = f"{net}_{port}_feed", f"{net}_{port}_plate"
        found = 0
        for index, line in enumerate(body):
            parts = element(line)
            if is_mim(parts) and sorted(parts[1]) == sorted([port, net]):
                line = rename(line, port, feed)
                if net in plate:
                    line = rename(line, net, far)
                body[index] = line
                found += 1
        if not found:
            raise AnnotateError(f"route {port} to {net}: no MIM capacitor between them")
        added.append(f"rbranch_{net}_{port} {taps[(port, block)]} {feed} {ohms:.4g}")
        if net in plate:
            added.append(f"rplate_{net}_{port} {far} {net} {plate[net]:.4g}")
            used_plates.add(net)
    for net in sorted(set(plate) - used_plates):
        raise AnnotateError(f"plate route on {net} has no rf branch")
    for line in body:
        parts = element(line)
        if is_mim(parts) and set(parts[1]) & set(trunk):
            raise AnnotateError(f"{parts[0]} on {' and '.join(parts[1])} has no rf route")

    for index, pocket in enumerate(pockets):
        for net in (pocket["pwell"], pocket["dnwell"]):
            if net not in nets:
                raise AnnotateError(f"pocket of {pocket['devices']}: no net {net} in {cell}")
        if pocket["pwell"] not in POCKET_BIAS:
            raise AnnotateError(f"pocket of {pocket['devices']}: no bias for p-well {pocket['pwell']}")
        farads = junction_ff(pocket["area"], pocket["perimeter"], POCKET_BIAS[pocket["pwell"]])
        added.append(f"cpocket{index} {pocket['pwell']} {pocket['dnwell']} {farads:.4g}f")

    return "\n".join(lines[:start + 1] + body + added + lines[end:]) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--routes", required=True)
    parser.add_argument("--ports", nargs="+", required=True)
    parser.add_argument("--blocks", nargs="+", required=True, help="BLOCK=PREFIX of flat nets")
    parser.add_argument("--pockets")
    args = parser.parse_args(argv[1:])
    try:
        blocks = {}
        for pair in args.blocks:
            block, _, prefix = pair.partition("=")
            if not block:
                raise AnnotateError(f"unreadable block {pair!r}")
            blocks[block.lower()] = prefix.lower()
        source = Path(args.netlist)
        if not source.is_file():
            raise AnnotateError(f"no extracted netlist {source}")
        routes = read_routes(args.routes)
        pockets = read_pockets(args.pockets) if args.pockets else []
        text = annotate(source.read_text(), args.cell.lower(), routes,
                        [port.lower() for port in args.ports], blocks, pockets)
    except (AnnotateError, RouteError) as error:
        print(f"annotate: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
