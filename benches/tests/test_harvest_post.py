import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from harvest_post import (available_power, device_pairs, figures, largest_stress,  # noqa: E402
                          read_stress, read_timing)
from measure import MeasureError  # noqa: E402

NETLIST = """\
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
Cwire_a a vss 1f
.ends
.subckt top p q vss
x1 p n1 vss leaf
XC1 n1 q sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
"""


def top_pairs():
    return device_pairs(NETLIST, "top", "xtop", {"p": "p", "q": "q", "vss": "0"})


def test_device_pairs_follow_hierarchy():
    assert top_pairs() == {("0", "p"), ("0", "xtop.n1"), ("p", "xtop.n1"), ("q", "xtop.n1")}


def test_device_pairs_unknown_cell():
    with pytest.raises(MeasureError, match="no subcircuit"):
        device_pairs(NETLIST, "other", "x", {})


def stress_text(values):
    return "\n".join(f"pair {a} {b} {value}" for (a, b), value in values.items()) + "\n"


def test_largest_stress_either_order(tmp_path):
    pairs = top_pairs()
    for high in (("0", "p"), ("q", "xtop.n1")):
        values = {pair: 0.5 for pair in pairs}
        values[high] = 1.9
        path = tmp_path / "stress.txt"
        path.write_text(stress_text(values))
        assert largest_stress(read_stress(path), pairs) == pytest.approx(1.9)


def test_largest_stress_names_a_missing_pair(tmp_path):
    pairs = top_pairs()
    values = {pair: 0.5 for pair in pairs if pair != ("q", "xtop.n1")}
    path = tmp_path / "stress.txt"
    path.write_text(stress_text(values))
    with pytest.raises(MeasureError, match="q-xtop.n1"):
        largest_stress(read_stress(path), pairs)


def test_read_stress_garbled(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("pair a b 0.3\npair a c nan(\n")
    with pytest.raises(MeasureError, match=":2:"):
        read_stress(path)
    with pytest.raises(MeasureError, match="no such file"):
        read_stress(tmp_path / "missing.txt")


def test_read_timing_needs_every_entry(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("start 2e-6\nhold 1e-6\n")
    with pytest.raises(MeasureError, match="no window"):
        read_timing(path)


def test_available_power():
    assert available_power(-15) == pytest.approx(31.62e-6, rel=1e-3)
    assert available_power(-5) == pytest.approx(316.2e-6, rel=1e-3)


START, HOLD, WINDOW = 0.2e-6, 0.1e-6, 0.02e-6


def write_run(folder, levels, amplitude=0.4, power=11e-6):
    """Staircase of settled levels, a drive sine and a constant rectifier power."""
    folder.mkdir(exist_ok=True)
    (folder / "timing.txt").write_text(f"start {START}\nhold {HOLD}\nwindow {WINDOW}\n")
    t = np.linspace(0, START + 16 * HOLD, 36001)
    code = np.clip(np.floor((t - START) / HOLD), 0, 15).astype(int)
    vout = np.array(levels)[code]
    vdiff = amplitude * np.sin(2 * np.pi * 800e6 * t)
    prect = np.full_like(t, power)
    rows = np.column_stack([t, vout, t, vdiff, t, prect])
    np.savetxt(folder / "harvest.txt", rows, fmt="%.9e")


def netlists():
    return {
        "rectifier": ".subckt rectifier rfp rfn vout vss\n"
                     "XM1 rfp rfn vout vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n",
        "cap_bank": ".subckt cap_bank rfp rfn b0 b1 b2 b3 vstore vss\n"
                    "XC1 rfp rfn sky130_fd_pr__cap_mim_m3_1 W=4 L=4\n.ends\n",
    }


def write_stress(folder, high=1.2):
    values = {("rect_n", "rect_p"): 0.3, ("0", "rect_p"): 0.2, ("0", "rect_n"): 0.2,
              ("rect_p", "vout"): 0.6, ("rect_n", "vout"): 0.6, ("0", "vout"): high,
              ("rfn", "rfp"): 0.4}
    (folder / "stress.txt").write_text("\n" + stress_text(values))


@pytest.mark.parametrize("low_side", ["left", "right"])
def test_figures_known_answer(tmp_path, low_side):
    levels = [0.1 + 0.01 * code for code in range(16)]
    levels[8] = 0.62
    levels[7] = 0.50 if low_side == "left" else 0.55
    levels[9] = 0.55 if low_side == "left" else 0.50
    write_run(tmp_path, levels)
    write_stress(tmp_path)
    result = figures(tmp_path, netlists(), -15, 100e3)
    assert result["best_code"] == 8
    assert result["vout"] == pytest.approx(0.50, abs=1e-3)
    assert result["pce_pct"] == pytest.approx(100 * 0.25 / 100e3 / 31.62e-6, rel=1e-2)
    assert result["vmax_device"] == pytest.approx(1.2)
    assert result["vdiff_peak"] == pytest.approx(0.4, rel=0.01)
    assert result["prect_uw"] == pytest.approx(11.0, rel=1e-6)


def test_figures_best_code_at_the_end(tmp_path):
    levels = [0.01 * code for code in range(16)]
    write_run(tmp_path, levels)
    write_stress(tmp_path)
    result = figures(tmp_path, netlists(), -5, 10e3)
    assert result["best_code"] == 15
    assert result["vout"] == pytest.approx(0.14, abs=1e-3)


def test_figures_missing_waveform(tmp_path):
    write_run(tmp_path, [0.1] * 16)
    write_stress(tmp_path)
    (tmp_path / "harvest.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        figures(tmp_path, netlists(), -15, 100e3)


def test_figures_truncated_run(tmp_path):
    write_run(tmp_path, [0.1] * 16)
    write_stress(tmp_path)
    path = tmp_path / "harvest.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="outside the run"):
        figures(tmp_path, netlists(), -15, 100e3)
