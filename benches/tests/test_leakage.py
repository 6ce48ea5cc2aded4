import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import leakage  # noqa: E402
from leakage import (FIRST, GROWTH, ROUNDS, TAIL, agreement, check_operating_point, larger,  # noqa: E402
                     read_operating_point, reading, relaxation, run_reading, settle)
from measure import MeasureError  # noqa: E402


def write_run(path, current, vstore=1.8, length=1e-3):
    t = np.linspace(0, length, 201)
    values = current(t) if callable(current) else np.full_like(t, current)
    np.savetxt(path, np.column_stack([t, values, t, np.full_like(t, vstore)]))
    return path


def tail(level, size, tau):
    """Step of a relaxation whose current decays from level + size toward level with tau."""
    def step(state, round_):
        elapsed = state + FIRST * GROWTH ** round_
        return level + size * math.exp(-elapsed / tau), elapsed
    return step


# readings

@pytest.mark.parametrize("sign", [1, -1])
def test_reading_is_a_magnitude(sign):
    t = np.linspace(0, 40e-6, 201)
    assert reading(t, sign * 50e-9 + 0 * t) == pytest.approx(50e-9)


def test_reading_is_the_mean_of_the_last_part():
    t = np.linspace(0, 40e-6, 2001)
    current = np.where(t < (1 - 2 * TAIL) * 40e-6, -1e-6, -2e-9 + 1e-9 * np.sin(2 * np.pi * t / 1e-6))
    assert reading(t, current) == pytest.approx(2e-9, rel=1e-3)


def test_run_reading_checks_the_rail(tmp_path):
    assert run_reading(write_run(tmp_path / "run.txt", -5e-9), 1.8) == pytest.approx(5e-9)
    with pytest.raises(MeasureError, match="vstore starts"):
        run_reading(write_run(tmp_path / "low.txt", -5e-9, vstore=1.7), 1.8)


def test_run_reading_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        run_reading(tmp_path / "none.txt", 1.8)
    path = tmp_path / "garbled.txt"
    path.write_text("0 1e-9 0 1.8\n1e-6 x 1e-6 1.8\n")
    with pytest.raises(MeasureError):
        run_reading(path, 1.8)
    path.write_text("0 1e-9 0 1.8\n1e-6 1e-9\n")
    with pytest.raises(MeasureError):
        run_reading(path, 1.8)


def test_run_reading_fails_on_no_current(tmp_path):
    with pytest.raises(MeasureError, match="no current"):
        run_reading(write_run(tmp_path / "run.txt", 0.0), 1.8)


# settling by successive runs

def test_settle_known_answer():
    # 1 nA with a 1.5 nA tail of 200 us: runs end at 10, 50, 210, 850, 3410, 13650 and 54610 us,
    # and the last three agree
    magnitude, elapsed = settle(tail(1e-9, 1.5e-9, 200e-6), 0.0, "test")
    assert magnitude == pytest.approx(1e-9, rel=1e-6)
    assert elapsed == pytest.approx(54610e-6)


def test_settle_already_settled_takes_three_runs():
    magnitude, elapsed = settle(tail(2e-9, 0.0, 1.0), 0.0, "test")
    assert magnitude == pytest.approx(2e-9)
    assert elapsed == pytest.approx(FIRST * (1 + GROWTH + GROWTH ** 2))


def test_settle_goes_past_a_dip():
    values = [7.45e-9, 3.20e-9, 1.38e-9, 0.877e-9, 0.701e-9, 0.708e-9, 0.75e-9, 0.780e-9,
              0.781e-9, 0.781e-9, 0.781e-9]

    def step(state, round_):
        return values[round_], state
    magnitude, elapsed = settle(step, None, "dip")
    assert magnitude == pytest.approx(0.781e-9)
    assert elapsed == pytest.approx(FIRST * sum(GROWTH ** k for k in range(10)))


def test_settle_fails_on_a_slow_tail():
    # a current that halves every run never settles
    def step(state, round_):
        return 100e-9 / 2 ** round_, state
    with pytest.raises(MeasureError, match=f"still differ by 300% after {ROUNDS} runs"):
        settle(step, None, "slow")


def test_settle_stops_at_the_count():
    calls = []

    def step(state, round_):
        calls.append(round_)
        return 1e-9 * (1 + round_), state
    with pytest.raises(MeasureError):
        settle(step, None, "rising", rounds=3)
    assert calls == [0, 1, 2]


def test_settle_passes_the_state_on():
    states = []

    def step(state, round_):
        states.append(state)
        return 1e-9, state + 1
    settle(step, 7, "state")
    assert states == [7, 8, 9]


# the larger phase

def test_larger_both_orders():
    assert larger({"stop": 3e-9, "half": 9e-9}) == ("half", 9e-9)
    assert larger({"half": 9e-9, "stop": 3e-9}) == ("half", 9e-9)
    assert larger({"stop": 9e-9, "half": 3e-9}) == ("stop", 9e-9)
    with pytest.raises(MeasureError):
        larger({})


# operating point

def test_operating_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("op -4.5e-08 1.79999\n")
    assert read_operating_point(path, 1.8) == pytest.approx(45e-9)
    path.write_text("op -4.5e-08 0.79\n")
    with pytest.raises(MeasureError, match="vstore starts"):
        read_operating_point(path, 1.8)
    for text in ("op -4.5e-08\n", "ip 1 1.8\n", "op x 1.8\n"):
        path.write_text(text)
        with pytest.raises(MeasureError, match="expected"):
            read_operating_point(path, 1.8)
    with pytest.raises(MeasureError, match="no such file"):
        read_operating_point(tmp_path / "none.txt", 1.8)


def test_operating_point_by_transient_fails():
    check_operating_point("Reference value :  0.00000e+00\nNo. of Data Rows : 1\n")
    for text in ("Warning: source stepping failed\nNote: Transient op started\n"
                 "Note: Transient op finished successfully\n",
                 "Error: operating point could not be simulated\n",
                 "Warning: singular matrix:  check node xrect.vneg\n"):
        with pytest.raises(MeasureError, match="not converged"):
            check_operating_point(text)


def test_agreement_both_orders():
    assert agreement(1.00e-9, 1.01e-9) == pytest.approx(0.01)
    assert agreement(1.01e-9, 1.00e-9) == pytest.approx(0.01 / 1.01)
    with pytest.raises(MeasureError, match="apart"):
        agreement(1e-9, 1.1e-9)
    with pytest.raises(MeasureError, match="apart"):
        agreement(1.1e-9, 1e-9)


# decks

def test_relaxation_deck():
    deck = relaxation("* quiet\n", ["xrect.vneg", "vbest"], {"xrect.vneg": -0.25, "vbest": 0.5},
                      "leak_stop_03", 160e-6)
    assert ".ic v(xrect.vneg)=-0.25\n" in deck
    assert ".ic v(vbest)=0.5\n" in deck
    assert ".option method=gear" in deck
    assert "set num_threads=1" in deck
    assert f"tran {160e-6 / leakage.POINTS:g} 0.00016 0 {160e-6 / leakage.POINTS:g}" in deck
    assert "meas tran endv avg v(xrect.vneg)" in deck


def test_half_period_matches_the_source():
    text = (Path(leakage.__file__).parent / "match.spice").read_text()
    assert "800meg" in text
    assert leakage.HALF_PERIOD == pytest.approx(0.5 / 800e6)
