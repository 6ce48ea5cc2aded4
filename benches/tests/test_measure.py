import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import (MeasureError, best_code, check_supply, code_error, crossings,
                     cycle_means, decode, end_level, final_estimate, logic_level, read_table, rise_time,
                     search_power, settle_time, settled_level, settled_levels, window_mean)

CYCLE = 1.25e-9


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


def test_check_supply_within_one_percent():
    t = np.array([0.0, 1e-9])
    assert check_supply(t, np.array([1.795, 0.2]), 1.8) == pytest.approx(1.795)
    for start in (0.79, 1.8 * 0.985, 1.8 * 1.015):
        with pytest.raises(MeasureError, match="vstore starts"):
            check_supply(t, np.array([start, 1.8]), 1.8)


def test_check_supply_empty_or_not_a_number():
    with pytest.raises(MeasureError):
        check_supply(np.array([]), np.array([]), 1.8)
    with pytest.raises(MeasureError):
        check_supply(np.array([0.0]), np.array([np.nan]), 1.8)


def sine_on(level, amplitude=0.05, cycles=40, points=50):
    t = np.linspace(0, cycles * CYCLE, cycles * points + 1)
    return t, level(t) + amplitude * np.sin(2 * np.pi * t / CYCLE + 0.3)


def test_cycle_means_remove_the_carrier():
    t, v = sine_on(lambda t: 0.4 + 0 * t)
    ends, means = cycle_means(t, v, CYCLE)
    assert len(ends) == 40 and ends[-1] == pytest.approx(40 * CYCLE)
    assert means == pytest.approx(np.full(40, 0.4), abs=1e-5)


def test_cycle_means_of_a_ramp():
    t, v = sine_on(lambda t: t / CYCLE * 1e-3)
    ends, means = cycle_means(t, v, CYCLE)
    assert means == pytest.approx((np.arange(40) + 0.5) * 1e-3, abs=1e-5)


def test_cycle_means_too_short():
    with pytest.raises(MeasureError):
        cycle_means(np.array([0, 0.5 * CYCLE]), np.array([0, 1]), CYCLE)


def test_end_level_reads_the_end():
    t, v = sine_on(lambda t: 0.3 + 0.1 * (t > 20 * CYCLE))
    assert end_level(t, v, CYCLE, 16) == pytest.approx(0.4, abs=1e-5)
    assert end_level(t, v, CYCLE, 40) == pytest.approx(0.35, abs=1e-4)


def test_settled_level_known_answer_both_orders():
    assert settled_level((0.45, 0.468), (0.49, 0.471)) == (0.468, "")
    assert settled_level((0.45, 0.471), (0.49, 0.468)) == (0.468, "")


def slow_tail(start, true=0.47, tau=100e-6, length=1e-6):
    """End level of a first-order approach to true from start."""
    return true + (start - true) * np.exp(-length / tau)


def test_settled_level_slow_tail_fails():
    # a true 0.47 V approached from 50% above and from below with a 100 us time constant
    above = (0.705, slow_tail(0.705))
    below = (0.4465, slow_tail(0.4465))
    level, reason = settled_level(below, above)
    assert level is None and "approaches end" in reason
    # fast enough, and both ends agree
    level, _ = settled_level((0.4465, slow_tail(0.4465, tau=0.1e-6)), (0.705, slow_tail(0.705, tau=0.1e-6)))
    assert level == pytest.approx(0.47, abs=1e-4)


def test_settled_level_needs_a_bracket():
    # both started below: the upper one rose, so it was not an approach from above
    level, reason = settled_level((0.40, 0.465), (0.44, 0.468))
    assert level is None and "above rose" in reason
    level, reason = settled_level((0.50, 0.471), (0.52, 0.470))
    assert level is None and "below fell" in reason


def test_settled_level_ripple_dead_band():
    assert settled_level((0.4700, 0.4696), (0.4730, 0.4733))[0] == pytest.approx(0.4696)
    assert settled_level((0.4700, 0.4690), (0.4730, 0.4720))[0] is None
    assert settled_level((0.4700, 0.4710), (0.4730, 0.4740))[0] is None


def test_settled_level_one_percent():
    assert settled_level((0.4, 0.500), (0.6, 0.5049))[0] == pytest.approx(0.5)
    assert settled_level((0.4, 0.500), (0.6, 0.5051))[0] is None
    assert settled_level((0.4, 0.5051), (0.6, 0.500))[0] is None


@pytest.mark.parametrize("garbled", [(np.nan, 0.5), (0.4, np.inf)])
def test_settled_level_not_a_number(garbled):
    assert settled_level(garbled, (0.6, 0.5))[0] is None
    assert settled_level((0.4, 0.5), garbled)[0] is None


def exponential_step(first, second, tau, step=100 * CYCLE, cycles=600):
    t, v = sine_on(lambda t: second + (first - second) * np.exp(-np.maximum(t - step, 0) / tau),
                   amplitude=0.02, cycles=cycles, points=20)
    return t, v, step


@pytest.mark.parametrize("first, second", [(0.40, 0.43), (0.43, 0.40)])
def test_settle_time_known_answer(first, second):
    tau = 50e-9
    t, v, step = exponential_step(first, second, tau)
    expected = tau * np.log(0.03 / 2e-3)
    found = settle_time(t, v, CYCLE, step, second, second, 2e-3)
    assert found == pytest.approx(expected, abs=2 * CYCLE)


def test_settle_time_band_around_a_bracket():
    tau = 50e-9
    t, v, step = exponential_step(0.40, 0.43, tau)
    # a target of 0.428 to 0.432 is reached 2 mV earlier than 0.43 alone
    found = settle_time(t, v, CYCLE, step, 0.428, 0.432, 2e-3)
    assert found == pytest.approx(tau * np.log(0.03 / 4e-3), abs=2 * CYCLE)


def test_settle_time_not_settled():
    t, v, step = exponential_step(0.40, 0.43, 500e-9, cycles=300)
    assert settle_time(t, v, CYCLE, step, 0.43, 0.43, 2e-3) is None


def test_settle_time_step_after_the_run():
    t, v, _ = exponential_step(0.40, 0.43, 50e-9, cycles=50)
    with pytest.raises(MeasureError):
        settle_time(t, v, CYCLE, 60 * CYCLE, 0.43, 0.43, 2e-3)


def test_rise_time_known_answer():
    tau = 2e-6
    t = np.linspace(0, 10e-6, 200001)
    v = 0.5 * (1 - np.exp(-t / tau)) + 0.01 * np.sin(2 * np.pi * t / CYCLE)
    assert rise_time(t, v, CYCLE, 0.45) == pytest.approx(tau * np.log(10), abs=2 * CYCLE)
    assert rise_time(t, v, CYCLE, 0.51) is None


def test_final_estimate_of_an_exponential():
    t = np.linspace(0, 600e-9, 12001)
    for start, final in ((0.1, 0.57), (0.9, 0.57)):
        v = final + (start - final) * np.exp(-t / 300e-9) + 0.01 * np.sin(2 * np.pi * t / CYCLE)
        assert final_estimate(t, v, CYCLE, 16, 80e-9) == pytest.approx(final, rel=2e-3)


def test_final_estimate_refuses_a_ramp_or_a_turn():
    t = np.linspace(0, 600e-9, 12001)
    assert final_estimate(t, 0.1 + t * 1e6, CYCLE, 16, 80e-9) is None
    assert final_estimate(t, 0.5 - 1e12 * (t - 400e-9) ** 2, CYCLE, 16, 80e-9) is None
    assert final_estimate(t[:200], t[:200], CYCLE, 16, 0) is None
