import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import leakage  # noqa: E402
from leakage import RUN, STRETCH, read_operating_point, reading, settled_reading  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_run(path, current, vstore=1.8):
    t = np.linspace(0, RUN, 6201)
    values = current(t) if callable(current) else np.full_like(t, current)
    np.savetxt(path, np.column_stack([t, values, t, np.full_like(t, vstore)]))
    return path


@pytest.mark.parametrize("sign", [1, -1])
def test_reading_is_a_magnitude(sign):
    t = np.linspace(0, RUN, 6201)
    magnitude, change = reading(t, sign * 50e-9 + 0 * t)
    assert magnitude == pytest.approx(50e-9)
    assert change == pytest.approx(0, abs=1e-12)


def test_reading_sees_the_last_stretch():
    t = np.linspace(0, RUN, 6201)
    # a tail that halves every 20 us moves by about 30% over the last 10 us
    current = -100e-9 * np.exp(-t * np.log(2) / 20e-6)
    magnitude, change = reading(t, current)
    assert magnitude == pytest.approx(100e-9 * np.exp(-(RUN - 0.5e-6) * np.log(2) / 20e-6), rel=1e-3)
    assert change == pytest.approx(2 ** (STRETCH / 20e-6) - 1, rel=1e-2)


def test_settled_reading_fails_when_still_moving(tmp_path):
    path = write_run(tmp_path / "run.txt", lambda t: -80e-9 * (1 + 0.2 * t / RUN))
    with pytest.raises(MeasureError, match="still changes"):
        settled_reading(path, 1.8, "test")


def test_settled_reading_both_signs_and_the_larger(tmp_path):
    low = settled_reading(write_run(tmp_path / "a.txt", 30e-9), 1.8, "a")
    high = settled_reading(write_run(tmp_path / "b.txt", -90e-9), 1.8, "b")
    assert max(low, high) == pytest.approx(90e-9)
    assert max(high, low) == pytest.approx(90e-9)


def test_settled_reading_checks_the_rail(tmp_path):
    with pytest.raises(MeasureError, match="vstore starts"):
        settled_reading(write_run(tmp_path / "run.txt", -50e-9, vstore=0.79), 1.8, "rail")


def test_settled_reading_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        settled_reading(tmp_path / "none.txt", 1.8, "missing")
    path = tmp_path / "garbled.txt"
    path.write_text("0 1e-9 0 1.8\n1e-6 x 1e-6 1.8\n")
    with pytest.raises(MeasureError):
        settled_reading(path, 1.8, "garbled")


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


def test_half_period_matches_the_source():
    text = (Path(leakage.__file__).parent / "match.spice").read_text()
    assert "800meg" in text
    assert leakage.HALF_PERIOD == pytest.approx(0.5 / 800e6)
