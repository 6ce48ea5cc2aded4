import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import logic  # noqa: E402
from logic import BenchError, netlist_ports, rtl_ports, summary  # noqa: E402

MARKER = "check failed:"


def log(*lines):
    return "\n".join(lines) + "\n"


def test_known_answer():
    text = log("logic bench: 362 searches in all, 5883 checks",
               "check failed: peak 8: start 7, edge 2: code=0111 locked=1, expected code 9 locked 0",
               "check failed: peak 8: start 7, edge 3: code=0111 locked=1, expected code 7 locked 0",
               "failures = 2",
               "logic_tb.sv:300: $finish called at 4437100000 (1ps)")
    value, reported = summary(text, "failures", MARKER)
    assert value == 2
    assert len(reported) == 2
    assert reported[0].endswith("expected code 9 locked 0")


def test_clean_run():
    text = log("reset test: 69 scenarios, 966 samples", "unknown_outputs = 0")
    assert summary(text, "unknown_outputs", "unknown output:") == (0, [])


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="0 summary lines"):
        summary(log("logic bench: 256 searches over every peak and start"), "failures", MARKER)


def test_repeated_summary_fails():
    with pytest.raises(BenchError, match="2 summary lines"):
        summary(log("failures = 0", "failures = 0"), "failures", MARKER)


@pytest.mark.parametrize("line", ["failures = 0x", "failures = -1", "failures: 0", "failures = ",
                                  "failures = 0 of 12", "failures=0"])
def test_garbled_summary_fails(line):
    with pytest.raises(BenchError, match="unreadable summary line"):
        summary(log("logic bench: 362 searches in all", line), "failures", MARKER)


def test_count_against_reported_lines_fails():
    text = log("check failed: hold: start 7, fire rose 1 times", "failures = 0")
    with pytest.raises(BenchError, match="1 lines start with"):
        summary(text, "failures", MARKER)


@pytest.mark.parametrize("line", ["model error: t1 has no pad_ff line",
                                  "FATAL: model/coorec_model.sv:59: ",
                                  "VVP ERROR: %cmp/u operand width mismatch"])
def test_simulation_error_fails(line):
    with pytest.raises(BenchError, match="simulation error"):
        summary(log(line, "failures = 0"), "failures", MARKER)


RTL_HEADER = """module search_logic (
    input  logic       clk,
    input  logic [3:0] code_init,
    output logic [1:0] code,
    output logic       locked
);
"""


def test_rtl_ports_bit_by_bit():
    assert rtl_ports(RTL_HEADER) == ["clk", "code_init0", "code_init1", "code_init2", "code_init3",
                                     "code0", "code1", "locked"]


def test_netlist_ports_across_continuation_lines():
    text = (".subckt inv_1 A Y\n.ends\n"
            ".subckt search_logic clk code_init0 code_init1\n+ code_init2 code_init3 vstore vss\n"
            "X1 a b inv_1\n.ends search_logic\n")
    assert netlist_ports(text) == ["clk", "code_init0", "code_init1", "code_init2", "code_init3",
                                   "vstore", "vss"]


def test_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit search_logic"):
        netlist_ports(".subckt comparator inp inn clk up done ready vstore vss\n.ends\n")


def test_netlist_ports_out_of_order_fail(tmp_path, monkeypatch):
    rtl = tmp_path / "search_logic.sv"
    rtl.write_text(RTL_HEADER)
    netlist = tmp_path / "search_logic.spice"
    netlist.write_text(".subckt search_logic clk code_init0 code_init1 code_init2 code_init3 "
                       "code1 code0 locked vstore vss\n.ends\n")
    monkeypatch.setattr(logic, "RTL", rtl)
    with pytest.raises(BenchError, match="has ports"):
        logic.check_netlist(netlist)
    netlist.write_text(".subckt search_logic clk code_init0 code_init1 code_init2 code_init3 "
                       "code0 code1 locked vstore vss\n.ends\n")
    logic.check_netlist(netlist)
