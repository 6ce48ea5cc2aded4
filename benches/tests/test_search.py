import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from search import PERIOD, SHARES, edges_for, lock_edge_for, measure_search, search_deck, start_code

VDD = 1.8


def synthetic(codes, done, lock_edge, power_search=8e-6, power_locked=2e-6, vout=None):
    """Clock, code bits, done, locked and rail as the logic and the rail would drive them."""
    edges = len(codes)
    t = np.arange(0, (edges + 0.3) * PERIOD, 1e-9)
    phase = np.mod(t, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    falls = [PERIOD / 2 + k * PERIOD for k in range(edges)]
    code = np.zeros_like(t, dtype=int)
    done_v = np.zeros_like(t)
    locked = np.zeros_like(t)
    for k, edge in enumerate(falls):
        code[t > edge] = codes[k]
        if k + 1 < edges and done[k + 1]:
            done_v[(t > edge + 0.55e-6) & (t < edge + 1.1e-6)] = VDD
    if lock_edge is not None:
        locked[t > falls[lock_edge - 1]] = VDD
    table = {"t": t, "v(clk)": clk, "v(vout)": 0.5 + 0 * t if vout is None else vout(t),
             "v(xdut.done)": done_v, "v(locked)": locked}
    for bit in range(4):
        table[f"v(code{bit})"] = np.where(code >> bit & 1, VDD, 0.0)
    searching = (t > falls[0]) & (t < falls[lock_edge - 1] if lock_edge else True)
    power = np.where(searching, power_search, power_locked)
    table["v(supply)"] = VDD + 10 * power / VDD
    table["v(vstore)"] = VDD + 0 * t
    for index, block in enumerate(SHARES):
        table[f"i(v.xdut.vshare_{block})"] = (index + 1) * 1e-7 + 0 * t
    return table


def test_search_from_below():
    codes = [8, 9, 7, 8, 8]
    figures, errors, read = measure_search(synthetic(codes, [1] * 5, lock_edge=4), 8, VDD)
    assert read == codes
    assert errors == {}
    assert figures["code_error"] == 0
    assert figures["undecided_clocks"] == 0
    assert figures["lock_clock"] == 4
    assert figures["vout"] == pytest.approx(0.5)
    assert figures["p_store_uw"] == pytest.approx(8.0, rel=1e-2)
    assert figures["p_rect_uw"] == pytest.approx(0.18, rel=1e-3)
    assert figures["p_logic_uw"] == pytest.approx(0.9, rel=1e-3)


def test_code_two_away_at_the_fourth_edge():
    # read from the fifth edge this would be 0
    figures, errors, _ = measure_search(synthetic([8, 9, 7, 6, 8], [1] * 5, lock_edge=4), 8, VDD)
    assert figures["code_error"] == 2


def test_wrong_code_and_missing_done():
    codes = [8, 6, 7, 7, 7]
    done = [1, 0, 0, 1, 1]
    figures, _, _ = measure_search(synthetic(codes, done, lock_edge=3), 8, VDD)
    assert figures["code_error"] == 1
    assert figures["undecided_clocks"] == 2
    figures, _, _ = measure_search(synthetic(codes, done, lock_edge=3), 6, VDD)
    assert figures["code_error"] == 1


def test_late_lock_is_not_a_figure():
    figures, errors, _ = measure_search(synthetic([8, 9, 7, 8, 8], [1] * 5, lock_edge=5), 8, VDD)
    assert "code_error" not in figures and "edge 4" in errors["code_error"]


def test_never_locks():
    codes = [8, 9, 10, 11, 12]
    figures, errors, _ = measure_search(synthetic(codes, [1] * 5, lock_edge=None), 8, VDD)
    assert "p_store_uw" not in figures and "locked never rose" in errors["p_store_uw"]
    assert "code_error" not in figures
    assert figures["lock_clock"] == 0


def test_locked_falls_again():
    table = synthetic([8, 9, 7, 8, 8], [1] * 5, lock_edge=4)
    table["v(locked)"][table["t"] > 4.55e-6] = 0.0
    figures, errors, _ = measure_search(table, 8, VDD)
    assert "code_error" not in figures and "fell" in errors["code_error"]


def test_vout_read_at_the_end():
    # a ramp tells which window is read: the last 50 ns before the fifth falling edge
    ramp = synthetic([8, 9, 7, 8, 8], [1] * 5, lock_edge=4, vout=lambda t: 0.1 * t / 1e-6)
    figures, _, _ = measure_search(ramp, 8, VDD)
    assert figures["vout"] == pytest.approx(0.1 * (4.5 - 0.025), rel=1e-3)


def test_undecided_code():
    table = synthetic([8] * 5, [1] * 5, lock_edge=4)
    table["v(code2)"] = table["v(code2)"] * 0 + VDD / 2
    figures, errors, _ = measure_search(table, 8, VDD)
    assert "code_error" not in figures and "undecided" in errors["code_error"]


def test_too_short():
    table = synthetic([8] * 5, [1] * 5, lock_edge=4)
    cut = table["t"] < 4 * PERIOD
    with pytest.raises(MeasureError):
        measure_search({name: values[cut] for name, values in table.items()}, 8, VDD)


def test_supply_off_at_start():
    table = synthetic([8, 9, 7, 8, 8], [1] * 5, lock_edge=4)
    table["v(vstore)"] = table["v(vstore)"] * 0 + 0.79
    with pytest.raises(MeasureError):
        measure_search(table, 8, VDD)


def test_far_start_edges():
    assert edges_for(-1) == 5 and lock_edge_for(-1) == 4
    assert edges_for(3) == 7 and lock_edge_for(-3) == 6
    codes = [6, 7, 8, 9, 7, 8, 8]
    figures, errors, _ = measure_search(synthetic(codes, [1] * 7, lock_edge=6), 8, VDD, offset=-3)
    assert errors == {} and figures["code_error"] == 0


def test_start_code_at_the_range_edges():
    assert start_code(8, -1) == 7
    assert start_code(0, -1) == 1
    assert start_code(15, 3) == 12


def test_deck_stops_one_clock_after_the_lock(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    deck = search_deck("h.spice", "n.spice", 7, {"xrect.s1": 0.2, "vout": 0.4}, edges_for(-1))
    assert ".tran 5e-11 4.65e-06 " in deck
    assert ".ic v(xdut.xrect.s1)=0.2" in deck and ".ic v(vout)=0.4" in deck
    assert "klu" not in deck.lower() and "bypass" not in deck.lower()
    assert "vinit0 init0_source 0 {vdd}" in deck and "vinit3 init3_source 0 {0}" in deck


COMPARATOR = """.subckt comparator inp inn clk up done ready vstore vss
XMinp p1 inp tail vstore sky130_fd_pr__pfet_01v8 L=0.35 W=12 nf=1
+ pd=1
XMinn p2 inn tail vstore sky130_fd_pr__pfet_01v8 L=0.35 W=12 nf=1
.ends
"""


def test_shifted_netlist(tmp_path):
    from search import shifted_netlist
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COMPARATOR)
    text = Path(shifted_netlist(netlist, -12.2, tmp_path)).read_text()
    assert "XMinp p1 inp_shifted tail vstore" in text
    assert "vshift inp_shifted inp -0.0122\n.ends" in text
    assert "XMinn p2 inn tail" in text
    netlist.write_text(COMPARATOR.replace("XMinp p1 inp", "XMinp p1 inn"))
    with pytest.raises(MeasureError):
        shifted_netlist(netlist, 12.2, tmp_path)
    netlist.write_text(COMPARATOR.replace("XMinp", "XMother"))
    with pytest.raises(MeasureError):
        shifted_netlist(netlist, 12.2, tmp_path)
