"""Generator: rewrites the device stress section of benches/harvest.sp.

It reads the rectifier and cap_bank netlists in build/netlist, finds every pair of nets that
meet on one kit device, and writes the save lines and the per-pair maxima between the deck's
`tran` line and its `linearize` line. Run it from the project root after a change to either
block (make stress), then commit the deck.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harvest_post  # noqa: E402

DECK = Path("benches/harvest.sp")
MARK = 'echo "" > stress.txt\n'


def main():
    pairs = set()
    for cell, (prefix, ports) in harvest_post.PORT_NETS.items():
        netlist = Path(f"build/netlist/{cell}.spice").read_text()
        pairs |= harvest_post.device_pairs(netlist, cell, prefix, ports)
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})

    deck = DECK.read_text()
    head, rest = deck.split(".control\n", 1)
    tail = rest[rest.index("tran "):]
    before, after = tail.split(MARK, 1)
    after = after[after.index("\nlinearize"):]

    saves = []
    line = "save i(vprobe_p) i(vprobe_n)"
    for node in nodes:
        if len(line) + len(node) + 4 > 100:
            saves.append(line)
            line = "save"
        line += f" v({node})"
    saves.append(line)

    body = []
    for first, second in sorted(pairs):
        expression = f"abs(v({second}))" if first == "0" else f"abs(v({first})-v({second}))"
        body.append(f"let stress = vecmax({expression})")
        body.append(f'echo "pair {first} {second} $&stress" >> stress.txt')

    DECK.write_text(head + ".control\n" + "\n".join(saves) + "\n" + before + MARK + "\n".join(body) + after)
    print(f"{len(pairs)} device pairs on {len(nodes)} nets written to {DECK}")


if __name__ == "__main__":
    main()
