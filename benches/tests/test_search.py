import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from search import EDGES, PERIOD, RELEASE, measure_search
from staircase import STAIRCASE, bit_waveform, stage_nodes

VDD = 1.8


def synthetic(codes, done, lock_edge, power_search=8e-6, power_locked=2e-6):
    """Clock, code bits, done and locked as the logic would drive them."""
    t = np.arange(0, RELEASE + (EDGES + 0.2) * PERIOD, 1e-9)
    phase = np.mod(t, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    edges = [RELEASE + 0.3e-6 + k * PERIOD for k in range(EDGES)]
    code = np.zeros_like(t, dtype=int)
    done_v = np.zeros_like(t)
    locked = np.zeros_like(t)
    for k, edge in enumerate(edges):
        code[t > edge] = codes[k]
        if k + 1 < EDGES and done[k + 1]:
            done_v[(t > edge + 0.55e-6) & (t < edge + 1.1e-6)] = VDD
        if lock_edge is not None and k + 1 >= lock_edge:
            locked[t > edges[lock_edge - 1]] = VDD
    table = {"t": t, "v(clk)": clk, "v(vout)": 0.5 + 0 * t, "v(xdut.done)": done_v,
             "v(locked)": locked}
    for bit in range(4):
        table[f"v(code{bit})"] = np.where(code >> bit & 1, VDD, 0.0)
    searching = (t > edges[0]) & (t < edges[lock_edge - 1] if lock_edge else True)
    power = np.where(searching, power_search, power_locked)
    table["v(supply)"] = VDD + 10 * power / VDD
    table["v(vstore)"] = VDD + 0 * t
    return table


def test_search_from_below():
    codes = [8, 9, 7, 8, 8, 8, 8, 8]
    table = synthetic(codes, [1] * EDGES, lock_edge=4)
    figures, errors, read = measure_search(table, 8, VDD)
    assert read == codes
    assert errors == {}
    assert figures["code_error"] == 0
    assert figures["undecided_clocks"] == 0
    assert figures["lock_clock"] == 4
    assert figures["vout"] == pytest.approx(0.5)
    assert figures["p_store_uw"] == pytest.approx(8.0, rel=1e-2)


def test_search_wrong_code_and_missing_done():
    codes = [8, 6, 7, 7, 7, 7, 7, 7]
    done = [1, 0, 0, 1, 1, 1, 1, 1]
    figures, _, _ = measure_search(synthetic(codes, done, lock_edge=3), 8, VDD)
    assert figures["code_error"] == 1
    assert figures["undecided_clocks"] == 2
    figures, _, _ = measure_search(synthetic(codes, done, lock_edge=3), 6, VDD)
    assert figures["code_error"] == 1


def test_search_never_locks():
    codes = [8, 9, 10, 11, 12, 13, 14, 15]
    figures, errors, _ = measure_search(synthetic(codes, [1] * EDGES, lock_edge=None), 8, VDD)
    assert "p_store_uw" not in figures and "locked never rose" in errors["p_store_uw"]
    assert figures["code_error"] == 7
    assert figures["lock_clock"] == 0


def test_search_undecided_code():
    table = synthetic([8] * EDGES, [1] * EDGES, lock_edge=4)
    table["v(code2)"] = table["v(code2)"] * 0 + VDD / 2
    figures, errors, _ = measure_search(table, 8, VDD)
    assert "code_error" not in figures and "undecided" in errors["code_error"]
    assert figures["undecided_clocks"] == 0


def test_search_too_short():
    table = synthetic([8] * EDGES, [1] * EDGES, lock_edge=4)
    cut = table["t"] < RELEASE + 4 * PERIOD
    short = {name: values[cut] for name, values in table.items()}
    with pytest.raises(MeasureError):
        measure_search(short, 8, VDD)


def test_bit_waveform():
    assert [level for _, level in bit_waveform(3)] == [1, 1, 0, 0, 1]
    when = [when for when, _ in bit_waveform(3)]
    assert when[1] == pytest.approx(STAIRCASE.start)
    assert when[3] == pytest.approx(STAIRCASE.start + 8 * STAIRCASE.hold)
    assert len(bit_waveform(0)) == 1 + 2 * 15
    assert [level for _, level in bit_waveform(0, startup_code=1)][:3] == [1, 1, 0]


NETLIST = """* test
.subckt stage a b lo hi
XM1 a b lo lo sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 n1 a hi hi sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends
.subckt rectifier rfp rfn vout vss
XS1 rfp rfn vss mid stage
XS2 rfp rfn mid vout stage
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
"""


def test_stage_nodes():
    nodes = stage_nodes(NETLIST, "rectifier", "xrect")
    assert nodes == ["xrect.mid", "xrect.xs1.n1", "xrect.xs2.n1"]


def test_stage_nodes_missing():
    with pytest.raises(MeasureError):
        stage_nodes(NETLIST, "cap_bank", "xbank")


def test_staircase_from_deck():
    from staircase import from_deck
    deck = "* t\n.param start=2u hold=1u window=0.2u edge=5n\n"
    staircase = from_deck(deck)
    assert staircase.start == pytest.approx(2e-6)
    assert staircase.ends()[0] == pytest.approx(3e-6)
    assert staircase.stop == pytest.approx(18e-6)
    with pytest.raises(MeasureError):
        from_deck("* t\n.param start=2u hold=1u\n")
    with pytest.raises(MeasureError):
        from_deck("* t\n.param start=2x hold=1u window=1u\n")
    with pytest.raises(MeasureError):
        from_deck("* nothing\n")


def test_instance_by_port_name():
    from search import instance
    assert instance("xrect", "rectifier", NETLIST) == "xrect rfp rfn vout 0 rectifier\n"
    extended = NETLIST.replace(".subckt rectifier rfp rfn vout vss", ".subckt rectifier rfp rfn vout vstore vss")
    assert instance("xrect", "rectifier", extended) == "xrect rfp rfn vout vstore 0 rectifier\n"
    with pytest.raises(MeasureError):
        instance("xrect", "rectifier", NETLIST.replace("rfn vout vss", "rfn vout bias vss"))
    with pytest.raises(MeasureError):
        instance("xbank", "cap_bank", NETLIST)
