import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import (MeasureError, best_code, code_error, crossings, decode,
                     logic_level, read_table, search_power, settled_levels,
                     window_mean)


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_read_table_pairs(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-9 3 1e-9 4\n")
    table = read_table(path, ["a", "b"])
    assert table["t"].tolist() == [0, 1e-9]
    assert table["a"].tolist() == [1, 3]
    assert table["b"].tolist() == [2, 4]


def test_read_table_single_scale_with_header(tmp_path):
    path = write(tmp_path, "time a b\n0 1 2\n1 3 4\n")
    table = read_table(path, ["a", "b"])
    assert table["b"].tolist() == [2, 4]


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1 x 2\n0 1 0 2\n1 x 1 2\n",
                                  "0 1 0 2\n1 3 2 4\n", "1 1 1 1\n0 1 0 1\n"])
def test_read_table_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), ["a", "b"])


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt", ["a"])


def test_window_mean_ramp():
    t = np.linspace(0, 1, 11)
    assert window_mean(t, 2 * t, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5, 0.5)


def test_settled_levels_steps():
    t = np.linspace(0, 4, 4001)
    v = np.floor(t)
    levels = settled_levels(t, v, [1, 2, 3, 4], 0.5)
    assert levels == pytest.approx([0, 1, 2, 3], abs=2e-3)


def test_best_code_middle_both_orders():
    levels = [0.1 * code for code in range(8)] + [0.9, 0.6] + [0.1] * 6
    assert best_code(levels) == (8, pytest.approx(0.6))
    flipped = levels[::-1]
    assert best_code(flipped) == (7, pytest.approx(0.6))


def test_best_code_edges():
    rising = [0.01 * code for code in range(16)]
    assert best_code(rising) == (15, pytest.approx(0.14))
    assert best_code(rising[::-1]) == (0, pytest.approx(0.14))


@pytest.mark.parametrize("levels", [[0.1] * 15, [0.1] * 15 + [float("nan")]])
def test_best_code_bad(levels):
    with pytest.raises(MeasureError):
        best_code(levels)


def test_crossings_edges():
    t = np.array([0, 1, 2, 3, 4.0])
    v = np.array([0, 2, 2, 0, 0.0])
    assert crossings(t, v, 1.0, falling=True) == [2.5]
    assert crossings(t, v, 1.0, falling=False) == [0.5]


def test_decode_and_levels():
    assert decode([1.8, 0, 0, 1.8], 1.8) == 9
    assert decode([0, 1.8, 1.8, 0], 1.8) == 6
    assert logic_level(0.1, 1.8) == 0
    with pytest.raises(MeasureError):
        logic_level(0.9, 1.8)


def test_code_error():
    assert code_error([8, 9, 7, 8], 8) == 1
    assert code_error([8, 5], 8) == 3
    assert code_error([11, 8], 8) == 3
    with pytest.raises(MeasureError):
        code_error([], 8)


def test_search_power_window():
    t = np.linspace(0, 10, 1001)
    power = np.where(t < 5, 8.0, 2.0)
    assert search_power(t, power, 1.0, 4.0) == pytest.approx(8.0)
    assert search_power(t, power, 1.0, 9.0) == pytest.approx((4 * 8 + 4 * 2) / 8, rel=1e-3)
    with pytest.raises(MeasureError):
        search_power(t, power, 1.0, None)
    with pytest.raises(MeasureError):
        search_power(t, power, 4.0, 1.0)
