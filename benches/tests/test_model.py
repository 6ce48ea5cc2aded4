import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from model import (CYCLE, HOLD, START, Sweep, interpolate, merged_curve, parse_search, rested_level,
                   search_figures, step_time_constant, write_table)

LINE = ("search start=3 pad_ff=800 offset_mv=0.3 held=5 clocks=4 locked=1 vout=0.61 best_code=5 "
        "best_vout=0.62 extrapolated=0")


def test_rested_level():
    assert rested_level(0.5000, 0.5040) == ""
    assert "moved" in rested_level(0.4800, 0.5000)
    # the floor covers small levels
    assert rested_level(0.0100, 0.0108) == ""
    assert "moved" in rested_level(0.0100, 0.0125)


def test_merged_curve_sorts_and_joins_close_points():
    curve = merged_curve([(700.0, 0.3), (600.0, 0.1), (700.2, 0.5), (650.0, 0.2)])
    assert curve == [(600.0, 0.1), (650.0, 0.2), (pytest.approx(700.1), pytest.approx(0.4))]
    assert interpolate(curve, 625.0) == pytest.approx(0.15)


def test_parse_search_known_answer():
    result = parse_search("warning line\n" + LINE + "\n")
    assert result["held"] == 5 and result["clocks"] == 4 and result["vout"] == pytest.approx(0.61)


@pytest.mark.parametrize("text", ["", LINE.replace(" clocks=4", ""), LINE.replace("held=5", "held=x"),
                                  LINE + "\n" + LINE])
def test_parse_search_rejects_bad_output(text):
    with pytest.raises(MeasureError):
        parse_search(text)


def test_search_figures_take_the_worst_in_either_order():
    good = parse_search(LINE)
    slow = dict(good, clocks=9, vout=0.31, locked=0)
    for results in ([good, slow], [slow, good]):
        clocks, ratio, unlocked = search_figures(results)
        assert clocks == 9
        assert ratio == pytest.approx(100 * 0.31 / 0.62)
        assert unlocked == [slow]


def test_step_time_constant_of_a_first_order_staircase():
    tau = 300e-9
    codes = list(range(4))
    finals = [0.1, 0.3, 0.2, 0.2]
    ends = [START + (index + 1) * HOLD for index in range(len(codes))]
    t = np.arange(0, ends[-1], CYCLE / 8)
    v = np.full_like(t, finals[0])
    for index in range(1, len(codes)):
        edge = ends[index - 1]
        after = t >= edge
        v[after] = finals[index] + (finals[index - 1] - finals[index]) * np.exp(-(t[after] - edge) / tau)
    readings = {code: finals[code] + (finals[code - 1] - finals[code]) * np.exp(-HOLD / tau) if code else finals[0]
                for code in codes}
    sweep = Sweep(codes, ends, dict(zip(codes, finals)), {}, {"t": t, "vout": v}, {}, readings)
    assert step_time_constant(sweep) == pytest.approx(tau, rel=0.05)


def test_write_table_lists_every_code(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, 0.5, 0.01, 300.0, 0.2, 1000.0, {code: 100.0 + code for code in range(16)},
                [(500.0, 0.1), (600.0, 0.4)])
    lines = path.read_text().splitlines()
    assert sum(line.startswith("bank ") for line in lines) == 16
    assert lines[-1] == "curve 600.000 0.400000"


def test_step_time_constant_of_steps_slower_than_their_hold():
    tau = 3 * HOLD
    codes = [0, 1]
    finals = [0.1, 0.3]
    ends = [START + HOLD, START + 2 * HOLD]
    t = np.arange(0, ends[-1], CYCLE / 8)
    v = np.where(t < ends[0], finals[0], finals[1] + (finals[0] - finals[1]) * np.exp(-(t - ends[0]) / tau))
    readings = {0: finals[0], 1: finals[1] + (finals[0] - finals[1]) * np.exp(-HOLD / tau)}
    sweep = Sweep(codes, ends, dict(zip(codes, finals)), {}, {"t": t, "vout": v}, {}, readings)
    assert step_time_constant(sweep) == pytest.approx(tau, rel=0.05)
