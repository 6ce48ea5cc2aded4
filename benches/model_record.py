"""Model searches over a fine grid of pad capacitance, from the tables of one model bench run.

    python3 benches/model_record.py build/signoff/coorec/spec/model

For each corner folder under the given one that holds model_table.txt, the model searches from
every start code at pad 0.80 to 1.20 pF in 0.02 pF steps, with the comparator offset of the table
and at plus and minus three sigma, and prints the worst clocks and output ratio and every search
that missed 24 clocks or 90% of the best output.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402
from model import CMP_SIGMA_MV, SIGMAS, Model, search_figures  # noqa: E402

PADS = [round(0.80 + 0.02 * step, 2) for step in range(21)]
CLOCKS = 24
RATIO = 90


def table_offset(table):
    for line in Path(table).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["offset_mv"]:
            return float(fields[1])
    raise MeasureError(f"{table}: no offset_mv line")


def record(folder):
    table = folder / "model_table.txt"
    offset = table_offset(table)
    model = Model(folder, table)
    misses = 0
    for label, offsets in (("table offset", [offset]),
                           (f"offset +-{SIGMAS} sigma", [offset + SIGMAS * CMP_SIGMA_MV,
                                                        offset - SIGMAS * CMP_SIGMA_MV])):
        results = model.searches(PADS, offsets)
        clocks, ratio, unlocked = search_figures(results)
        missed = [result for result in results
                  if not result["locked"] or result["clocks"] > CLOCKS
                  or 100 * result["vout"] / result["best_vout"] < RATIO]
        misses += len(missed)
        print(f"{folder.name} {label}: {len(results)} searches, worst {clocks} clocks, worst ratio "
              f"{ratio:.1f}%, {len(unlocked)} not locked, {len(missed)} missed")
        for result in missed:
            print(f"  missed: pad {result['pad_ff'] / 1000:.2f} pF start {result['start']} offset "
                  f"{result['offset_mv']:.2f} mV: held {result['held']} after {result['clocks']} "
                  f"clocks, {result['vout']:.4f} V against {result['best_vout']:.4f} V at code "
                  f"{result['best_code']}")
    return misses


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: model_record.py MODEL_RUN_FOLDER")
    folders = sorted(path.parent for path in Path(sys.argv[1]).glob("*/model_table.txt"))
    if not folders:
        raise SystemExit(f"no model_table.txt under {sys.argv[1]}")
    for folder in folders:
        record(folder)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model record failed: {error}", file=sys.stderr)
        sys.exit(1)
