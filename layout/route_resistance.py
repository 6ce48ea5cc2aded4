"""Series resistance of the drawn rf routes, from the route records that the layout scripts write."""

import sys
from collections import defaultdict
from pathlib import Path

# sheet resistance in ohm a square and contact resistance in ohm a cut, typical, from the
# resist and contact lines of the extract section of the kit's Magic technology file
SHEET = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT = {"licon": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38,
       "mimcc": 4.5, "mim2cc": 3.41}


class RouteError(Exception):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise RouteError(f"not a number in route record: {line!r}") from None
    if not value > 0:
        raise RouteError(f"size must be positive in route record: {line!r}")
    return value


def read_routes(path):
    """Resistance of each route in ohm, summed over its segments and via arrays."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"no route records in {path}")
    routes = defaultdict(float)
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "segment" and len(fields) == 5:
            route, layer = fields[1], fields[2]
            if layer not in SHEET:
                raise RouteError(f"unknown layer {layer} in route record: {line!r}")
            width, length = number(fields[3], line), number(fields[4], line)
            routes[route] += SHEET[layer] * length / width
        elif fields[0] == "vias" and len(fields) == 4:
            route, kind = fields[1], fields[2]
            if kind not in CUT:
                raise RouteError(f"unknown cut {kind} in route record: {line!r}")
            count = number(fields[3], line)
            if count != int(count):
                raise RouteError(f"cut count must be whole in route record: {line!r}")
            routes[route] += CUT[kind] / count
        else:
            raise RouteError(f"unreadable route record: {line!r}")
    if not routes:
        raise RouteError(f"{path} holds no route")
    return dict(routes)


def main(argv):
    if len(argv) != 2:
        print("usage: route_resistance.py CELL.routes", file=sys.stderr)
        return 2
    try:
        routes = read_routes(argv[1])
    except RouteError as error:
        print(f"route resistance: {error}", file=sys.stderr)
        return 1
    for route in sorted(routes):
        print(f"{route:28s} {routes[route]:8.3f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
