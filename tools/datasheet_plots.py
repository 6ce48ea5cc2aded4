"""Datasheet plots from the run folders of one `signoff run signoff/coorec.toml`.

    python3 tools/datasheet_plots.py build/signoff/coorec doc

Writes doc/datasheet_harvest.png, doc/datasheet_code.png and doc/datasheet_search.png. Every
figure is read from the run's own logs and tables; a missing run leaves its curve out and says so
on stderr, and a run folder with nothing to plot fails.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import read_table  # noqa: E402
from search import SHARES  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
PAD_LINE = re.compile(r"^pad ([0-9.]+) pF vout by code: (.*)$", re.MULTILINE)


def figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        return {}
    return {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}


def corner_of(folder):
    return next((corner for corner in CORNERS if folder.name.startswith(corner)), None)


def harvest_plot(run, out):
    points = {corner: [] for corner in CORNERS}
    for folder in sorted((run / "spec" / "harvest").glob("*")):
        match = re.search(r"prf_dbm[=_](-?[0-9.]+)", folder.name)
        load = re.search(r"rload[=_]([0-9.]+)", folder.name)
        corner = corner_of(folder)
        values = figures(folder)
        if not (match and load and corner):
            continue
        if "vout" not in values:
            print(f"no harvest figure in {folder}", file=sys.stderr)
            continue
        points[corner].append((float(match.group(1)), float(load.group(1)), values["vout"],
                               values.get("pce_pct")))
    if not any(points.values()):
        raise SystemExit(f"no harvest figures under {run}")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, rows in points.items():
        rows.sort()
        for load, marker in ((100e3, "o"), (10e3, "s")):
            chosen = [row for row in rows if row[1] == load]
            if chosen:
                left.plot([row[0] for row in chosen], [row[2] for row in chosen], marker + "-",
                          color=COLOURS[corner], label=f"{corner}, {load / 1e3:g} kohm")
                right.plot([row[0] for row in chosen], [row[3] for row in chosen], marker + "-",
                           color=COLOURS[corner], label=f"{corner}, {load / 1e3:g} kohm")
    left.set_xlabel("input power (dBm)")
    left.set_ylabel("settled vout (V)")
    right.set_xlabel("input power (dBm)")
    right.set_ylabel("efficiency (%)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.grid(alpha=0.3)
    figure.suptitle("harvest bench, extracted rectifier and bank", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_harvest.png", dpi=90)


def code_plot(run, out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    found = False
    for axis, corner in zip(axes, CORNERS):
        log = run / "spec" / "model" / corner / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        for pad, levels in PAD_LINE.findall(text):
            values = [float(item.rstrip("*")) for item in levels.split()]
            moving = [index for index, item in enumerate(levels.split()) if item.endswith("*")]
            axis.plot(range(16), values, "o-", markersize=3, label=f"pad {pad} pF")
            axis.plot(moving, [values[index] for index in moving], "x", color="black", markersize=6)
            found = True
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("code")
        axis.grid(alpha=0.3)
    if not found:
        raise SystemExit(f"no model staircase under {run}")
    axes[0].set_ylabel("settled vout (V)")
    axes[0].legend(fontsize=7)
    figure.suptitle("model bench staircases, extracted rectifier and bank, -15 dBm into 100 kohm "
                    "(x: not settled)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_code.png", dpi=90)


def search_plot(run, out):
    for corner in CORNERS:
        path = run / "spec" / "search" / corner / "search.txt"
        if not path.is_file():
            print(f"no search run at {corner}", file=sys.stderr)
            continue
        names = (["v(vout)", "v(clk)", "v(vstore)", "v(supply)", "v(xdut.done)", "v(locked)"]
                 + [f"v(code{bit})" for bit in range(4)] + [f"i(v.xdut.vshare_{block})" for block in SHARES])
        table = read_table(path, names)
        t = table["t"] * 1e6
        vdd = float(np.max(table["v(clk)"]))
        code = sum((table[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
        top.plot(t, table["v(vout)"], color="tab:blue")
        top.set_ylabel("vout (V)")
        bottom.step(t, code, where="post", color="tab:red", label="code")
        bottom.plot(t, 15 * (table["v(locked)"] > vdd / 2), color="tab:gray", label="locked (15)")
        bottom.set_ylabel("code")
        bottom.set_xlabel("time (us)")
        bottom.legend(fontsize=7)
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
        figure.suptitle(f"search bench at {corner}: whole circuit, extracted rectifier and bank",
                        fontsize=9)
        figure.tight_layout()
        figure.savefig(out / "datasheet_search.png", dpi=90)
        return
    raise SystemExit(f"no search run under {run}")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    if not (run / "spec").is_dir():
        raise SystemExit(f"{run} holds no spec runs")
    harvest_plot(run, out)
    code_plot(run, out)
    search_plot(run, out)


if __name__ == "__main__":
    main()
