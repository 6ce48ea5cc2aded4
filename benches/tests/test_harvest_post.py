import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from harvest_post import (available_power, device_pairs, largest_stress, read_stress,  # noqa: E402
                          stress_commands)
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


def test_available_power():
    assert available_power(-15) == pytest.approx(31.62e-6, rel=1e-3)
    assert available_power(-5) == pytest.approx(316.2e-6, rel=1e-3)


def test_stress_commands_cover_every_pair(tmp_path):
    pairs = top_pairs()
    text = stress_commands(pairs, "run.stress")
    assert text.startswith('echo "" > run.stress\n')
    assert "let stress = vecmax(abs(v(p)))" in text
    assert "let stress = vecmax(abs(v(xtop.n1)-v(q)))" not in text
    assert "let stress = vecmax(abs(v(q)-v(xtop.n1)))" in text
    written = re.findall(r'echo "pair (\S+) (\S+) \$&stress"', text)
    assert sorted(tuple(pair) for pair in written) == sorted(pairs)
