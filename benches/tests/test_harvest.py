import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import harvest  # noqa: E402
from harvest import (CYCLE, FREQUENCY, STAIRCASE, STARTUP_CODE, Bench, Level, Run, Settled,  # noqa: E402
                     harvest_figures, neighbourhood, offset_code, port_nets, read_measures,
                     read_state, settle_codes)
from measure import MeasureError  # noqa: E402
from staircase import Staircase, from_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "tests" / "cases" / "harvest_cells.spice"


def bench(tmp_path, prf_dbm=-15, rload=100e3):
    return Bench(tmp_path, tmp_path / "header.spice", CELLS, prf_dbm, rload, 1.8)


# staircase timing

def evaluate(expression, values):
    return eval(expression.strip("{}"), {}, dict(values))


def code_at(deck, when, vdd=1.8):
    """Bank code that the bit sources of a deck drive at time when."""
    values = {"vdd": vdd}
    for line in deck.splitlines():
        if line.startswith(".param") and "hold=" in line:
            values.update((key, float(value)) for key, value in
                          (field.split("=") for field in line.split()[1:]))
    code = 0
    for bit in range(4):
        line = next(line for line in deck.splitlines() if line.startswith(f"vbit{bit} "))
        kind, inside = re.search(r"(pulse|pwl)\((.*)\)", line).groups()
        fields = [evaluate(field, values) for field in inside.split()]
        if kind == "pulse":
            low, high, delay, rise, fall, width, period = fields
            phase = (when - delay) % period if when >= delay else -1
            level = high if 0 <= phase < rise + width else low
        else:
            times, levels = fields[0::2], fields[1::2]
            level = float(np.interp(when, times, levels))
        code |= (level > vdd / 2) << bit
    return code


@pytest.mark.parametrize("staircase", [STAIRCASE, Staircase(3e-6, 0.4e-6, 0.1e-6, 5e-9, 1),
                                       Staircase(3e-6, 0.4e-6, 0.1e-6, 5e-9, 3)])
def test_staircase_timing_comes_from_the_deck(tmp_path, staircase):
    deck = bench(tmp_path).staircase_deck("stair", staircase)
    assert from_deck(deck) == staircase
    assert code_at(deck, staircase.start / 2) == STARTUP_CODE
    for sweep in range(staircase.passes):
        for code in range(16):
            end = staircase.start + (16 * sweep + code + 1) * staircase.hold
            assert code_at(deck, end - staircase.window / 2) == code
    last = 16 * (staircase.passes - 1)
    assert staircase.ends()[0] == pytest.approx(staircase.start + (last + 1) * staircase.hold)
    for code, end in enumerate(staircase.ends()):
        assert code_at(deck, end - staircase.window / 2) == code
    states = re.findall(r"\.meas tran st(\d+)_0 avg \S+ from=\{start\+(\d+)\*hold-cycle\} "
                        r"to=\{start\+(\d+)\*hold\}", deck)
    assert [tuple(map(int, state)) for state in states] == [(code, last + code + 1, last + code + 1)
                                                          for code in range(16)]
    assert f".param cycle={CYCLE:.9g}" in deck


def test_staircase_ends_on_whole_cycles():
    for when in [STAIRCASE.start] + STAIRCASE.ends():
        assert when / CYCLE == pytest.approx(round(when / CYCLE), abs=1e-6)
    assert harvest.APPROACH / CYCLE == pytest.approx(round(harvest.APPROACH / CYCLE))


@pytest.mark.parametrize("line", [".param start=2u hold=0.5u window=0.1u edge=5n",
                                  ".param start=2u hold=0.5u window=0.6u edge=5n passes=2",
                                  ".param start=2u hold=0.5x window=0.1u edge=5n passes=2",
                                  ".param start=2u hold=0.5u window=0.1u edge=5n passes=1.5",
                                  ".param start=2u hold=0.5u window=0.1u edge=5n passes=0"])
def test_staircase_parameters_garbled(line):
    with pytest.raises(MeasureError):
        from_deck(f"* deck\n{line}\n")


def test_source_frequency_matches_the_match_deck():
    text = (ROOT / "benches" / "match.spice").read_text()
    assert set(re.findall(r"\b\d+meg\b", text)) == {"800meg"}
    assert FREQUENCY == 800e6


# netlist and file readers

def test_port_nets_refuse_an_unknown_port():
    text = CELLS.read_text().replace(".subckt rectifier rfp rfn vout vstore vss",
                                     ".subckt rectifier rfp rfn vout vstore vneg vss")
    with pytest.raises(MeasureError, match="vneg"):
        port_nets(text, "rectifier")
    assert port_nets(CELLS.read_text(), "rectifier")["rfp"] == "rect_p"


def test_bench_reads_every_node(tmp_path):
    nodes = bench(tmp_path).nodes
    assert nodes[-1] == "vout"
    assert {"xrect.s1", "xrect.x1.a", "xrect.x2.g", "xrect.vbias", "xbank.pa0"} <= set(nodes)


def test_read_state(tmp_path):
    path = tmp_path / "run.state"
    path.write_text("\nxrect.s1 0.25\nvout 0.5\n")
    assert read_state(path, ["xrect.s1", "vout"]) == {"xrect.s1": 0.25, "vout": 0.5}
    with pytest.raises(MeasureError, match="xrect.s2"):
        read_state(path, ["xrect.s1", "xrect.s2"])
    path.write_text("xrect.s1 0.2x\n")
    with pytest.raises(MeasureError, match=":1:"):
        read_state(path, ["xrect.s1"])
    with pytest.raises(MeasureError, match="no such file"):
        read_state(tmp_path / "none.state", ["vout"])


def test_read_measures():
    log = "st0_1               =  4.123000e-01\nst12_3 = -2.5e-03 from= 1\nother = 3\n"
    assert read_measures(log, "st") == {"st0_1": 0.4123, "st12_3": -2.5e-3}


# settling of one code, on a first-order model of the rectifier

# the idle samplers and comparator lower every level by this factor
LOAD = 0.997


class Model:
    """Each code settles to its own level with one time constant."""

    def __init__(self, levels, tau):
        self.levels = levels
        self.tau = tau
        self.runs = []
        self.loaded = []

    def fixed(self, code, state, label, length=harvest.APPROACH, idle_load=None):
        start = state["vout"]
        final = self.levels[code] * (LOAD if idle_load else 1.0)
        level = final + (start - final) * math.exp(-length / self.tau)
        self.runs.append((code, label, start, level))
        self.loaded.append(bool(idle_load))
        t = np.linspace(0, length, 2001)
        vout = final + (start - final) * np.exp(-t / self.tau)
        table = {"t": t, "vout": vout, "vdiff": 0.4 * np.sin(2 * np.pi * t / CYCLE),
                 "prect": np.full_like(t, 11e-6)}
        return Run(start, level, {"vout": level, "xrect.s1": level / 3}, table)


def model_bench(tmp_path, monkeypatch, levels, tau, staircase_levels=None, staircase_scale=1.0):
    model = Model(levels, tau)
    test_bench = bench(tmp_path)
    monkeypatch.setattr(test_bench, "fixed", model.fixed)
    shown = staircase_levels if staircase_levels is not None else levels
    states = [{"vout": staircase_scale * level, "xrect.s1": level / 3} for level in shown]
    monkeypatch.setattr(test_bench, "staircase", lambda: (list(shown), states))
    return test_bench, model


def test_settle_known_answer(tmp_path, monkeypatch):
    test_bench, model = model_bench(tmp_path, monkeypatch, [0.47] * 16, 0.1e-6)
    detail = test_bench.settle(8, {"vout": 0.47})
    # the level is the one with the idle load, from a round of its own after the rough approach
    assert detail.level == pytest.approx(0.47 * LOAD, rel=1e-4)
    assert detail.level <= detail.high <= detail.level * 1.01
    assert model.loaded == [False, False, True, True]
    starts = [start for _, _, start, _ in model.runs[2:]]
    assert starts[0] < detail.level < starts[1]


def test_settle_without_the_idle_load_has_one_phase(tmp_path, monkeypatch):
    test_bench, model = model_bench(tmp_path, monkeypatch, [0.47] * 16, 0.1e-6)
    test_bench.idle_load = False
    detail = test_bench.settle(8, {"vout": 0.47})
    assert detail.level == pytest.approx(0.47, rel=1e-3)
    assert model.loaded == [False, False]


def test_settle_with_the_load_must_settle_in_its_own_rounds(tmp_path, monkeypatch):
    # the rough approach settles fast; with the load a slow tail remains, which must fail
    test_bench, model = model_bench(tmp_path, monkeypatch, [0.47] * 16, 0.1e-6)
    fast = model.fixed

    def slow_with_load(code, state, label, length=harvest.APPROACH, idle_load=None):
        model.tau = 100e-6 if idle_load else 0.1e-6
        return fast(code, state, label, length, idle_load)

    monkeypatch.setattr(test_bench, "fixed", slow_with_load)
    with pytest.raises(MeasureError, match="not settled with the idle load"):
        test_bench.settle(8, {"vout": 0.47})
    assert model.loaded.count(True) == 2 * harvest.ROUNDS


def test_settle_slow_tail_fails(tmp_path, monkeypatch):
    # a true 0.47 V approached from 50% above must not pass
    test_bench, model = model_bench(tmp_path, monkeypatch, [0.47] * 16, 100e-6)
    with pytest.raises(MeasureError, match="not settled"):
        test_bench.settle(8, {"vout": 0.705})
    assert len(model.runs) == 2 * harvest.ROUNDS and not any(model.loaded)


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_settle_from_a_lagging_state_restarts_outside(tmp_path, monkeypatch, scale):
    test_bench, model = model_bench(tmp_path, monkeypatch, [0.47] * 16, 0.1e-6)
    detail = test_bench.settle(8, {"vout": 0.47 * scale})
    assert detail.level == pytest.approx(0.47 * LOAD, rel=2e-3)
    assert len(model.runs) > 2


def test_settle_from_far_below_uses_the_trajectories(tmp_path, monkeypatch):
    test_bench, model = model_bench(tmp_path, monkeypatch, [0.57] * 16, 300e-9)
    detail = test_bench.settle(6, {"vout": 0.09})
    assert detail.level == pytest.approx(0.57, rel=0.01)
    assert detail.level <= 0.57
    assert len(model.runs) <= 8


def test_settle_continues_a_slow_approach(tmp_path, monkeypatch):
    # one run closes about half of a 5% gap, so the second or third round agrees
    tau = harvest.APPROACH / math.log(2)
    test_bench, model = model_bench(tmp_path, monkeypatch, [0.47] * 16, tau)
    detail = test_bench.settle(8, {"vout": 0.47})
    assert detail.level == pytest.approx(0.47, rel=0.01)
    assert detail.level < 0.47
    assert 2 < len(model.runs) <= 2 * harvest.ROUNDS


def peaked(best, width=3.0, top=0.6):
    return [top * math.exp(-((code - best) / width) ** 2) for code in range(16)]


@pytest.mark.parametrize("true_best, shown_best", [(7, 9), (9, 7), (8, 8)])
def test_settle_codes_follow_the_settled_levels(tmp_path, monkeypatch, true_best, shown_best):
    test_bench, _ = model_bench(tmp_path, monkeypatch, peaked(true_best), 0.1e-6,
                                staircase_levels=peaked(shown_best))
    best, details, ranking = settle_codes(test_bench)
    assert best == true_best
    assert set(neighbourhood(true_best)) <= set(details)


def test_settle_codes_give_up_after_the_shifts(tmp_path, monkeypatch):
    test_bench, _ = model_bench(tmp_path, monkeypatch, peaked(15), 0.1e-6,
                                staircase_levels=peaked(3))
    with pytest.raises(MeasureError, match="still moved"):
        settle_codes(test_bench)


def test_settle_codes_extra_start_codes(tmp_path, monkeypatch):
    test_bench, _ = model_bench(tmp_path, monkeypatch, peaked(14), 0.1e-6)
    best, details, _ = settle_codes(test_bench, extra=[-3, 3])
    assert best == 14
    assert {11, 13, 14, 15} == set(details)
    assert offset_code(14, 3) == 11 and offset_code(14, -3) == 11 and offset_code(1, -1) == 0


# figures

def settled_codes(levels, best):
    details = {}
    for code, level in levels.items():
        t = np.linspace(0, 100 * CYCLE, 4001)
        table = {"t": t, "vout": np.full_like(t, level),
                 "vdiff": 0.4 * np.sin(2 * np.pi * t / CYCLE) * (1 + (t > 80 * CYCLE)),
                 "prect": np.where(t > 80 * CYCLE, 11e-6, 30e-6)}
        run = Run(level, level, {"vout": level}, table)
        details[code] = Level(code, level, level, level * 1.005, {"vout": level}, run)
    return Settled(best, {code: detail.level for code, detail in details.items()},
                   {}, neighbourhood(best), details)


@pytest.mark.parametrize("left, right", [(0.50, 0.55), (0.55, 0.50)])
def test_harvest_figures_known_answer(tmp_path, left, right):
    test_bench = bench(tmp_path)
    test_bench.stress = {pair: 0.5 for pair in test_bench.pairs}
    high = sorted(test_bench.pairs)[3]
    test_bench.stress[high] = 1.9
    figures = harvest_figures(settled_codes({7: left, 8: 0.62, 9: right}, 8), test_bench)
    assert figures["vout"] == pytest.approx(0.50)
    assert figures["best_code"] == 8
    assert figures["pce_pct"] == pytest.approx(100 * 0.25 / 100e3 / 31.62e-6, rel=1e-3)
    assert figures["vmax_device"] == pytest.approx(1.9)
    assert figures["vdiff_peak"] == pytest.approx(0.8, rel=0.01)
    assert figures["prect_uw"] == pytest.approx(11.0, rel=1e-3)


def test_harvest_figures_range_edge(tmp_path):
    test_bench = bench(tmp_path, prf_dbm=-5, rload=10e3)
    test_bench.stress = {pair: 1.2 for pair in test_bench.pairs}
    figures = harvest_figures(settled_codes({14: 0.9, 15: 1.1}, 15), test_bench)
    assert figures["vout"] == pytest.approx(0.9)
    assert figures["best_code"] == 15


def test_harvest_figures_missing_stress(tmp_path):
    test_bench = bench(tmp_path)
    test_bench.stress = {pair: 0.5 for pair in sorted(test_bench.pairs)[1:]}
    with pytest.raises(MeasureError, match="not measured"):
        harvest_figures(settled_codes({7: 0.5, 8: 0.6, 9: 0.5}, 8), test_bench)


# the storage rail check inside a run

def fake_fixed_runs(monkeypatch, test_bench, vstore, stress):
    """ngspice replaced by files of a 40-cycle run with vout at 0.5 V and vstore at vstore."""

    def fake_run(text, name, folder, stops=False):
        t = np.linspace(0, 40 * CYCLE, 801)
        rows = np.column_stack([t, 0.5 + 0 * t, t, vstore + 0 * t, t, 0 * t, t, 0 * t])
        np.savetxt(Path(folder) / f"{name}.txt", rows)
        (Path(folder) / f"{name}.stress").write_text(f"pair 0 vout {stress}\n")
        (Path(folder) / f"{name}.state").write_text(
            "".join(f"{node} 0.1\n" for node in test_bench.nodes))
        return ""

    monkeypatch.setattr(harvest, "run_deck", fake_run)


def test_fixed_run_fails_when_vstore_starts_low(tmp_path, monkeypatch):
    test_bench = bench(tmp_path)
    fake_fixed_runs(monkeypatch, test_bench, vstore=0.79, stress=0.5)
    with pytest.raises(MeasureError, match="vstore starts"):
        test_bench.fixed(8, {node: 0.1 for node in test_bench.nodes}, "low")


@pytest.mark.parametrize("idle_load, counted", [(None, True), (True, True), (False, False)])
def test_stress_counts_only_runs_with_the_idle_load(tmp_path, monkeypatch, idle_load, counted):
    test_bench = bench(tmp_path)
    fake_fixed_runs(monkeypatch, test_bench, vstore=1.8, stress=1.5)
    test_bench.fixed(8, {node: 0.1 for node in test_bench.nodes}, "run", idle_load=idle_load)
    assert (test_bench.stress == {("0", "vout"): 1.5}) == counted
    assert counted or test_bench.stress == {}


# warm start of the staircase

@pytest.mark.parametrize("prf_dbm, rload, level", [(-15, 100e3, 0.7953), (-5, 10e3, 0.7953),
                                                   (-20, 100e3, 0.4472)])
def test_staircase_starts_warm(tmp_path, prf_dbm, rload, level):
    test_bench = bench(tmp_path, prf_dbm, rload)
    warm = test_bench.warm_state()
    assert warm["vout"] == pytest.approx(level, rel=1e-3)
    deck = test_bench.staircase_deck("stair")
    ic = dict(re.findall(r"^\.ic v\(([\w.]+)\)=(\S+)$", deck, re.MULTILINE))
    assert float(ic["vout"]) == pytest.approx(level, rel=1e-3)
    stages = sorted(node for node in ic if re.fullmatch(r"xrect\.s\d", node))
    assert stages, "no stage output is started warm"
    values = [float(ic[node]) for node in stages]
    assert values == sorted(values) and 0 < values[0] and values[-1] < float(ic["vout"])
    assert ("xrect.vneg" in ic) == ("xrect.vneg" in test_bench.rectifier_nodes)
    assert all(float(value) < 0 for node, value in ic.items() if node == "xrect.vneg")
    assert " uic" not in deck


@pytest.mark.parametrize("step", [25e-12, 50e-12])
def test_runs_at_the_bench_step(tmp_path, monkeypatch, step):
    test_bench = Bench(tmp_path, tmp_path / "header.spice", CELLS, -15, 100e3, 1.8, step)
    line = next(line for line in test_bench.staircase_deck("stair").splitlines() if line.startswith("tran "))
    fields = line.split()
    assert float(fields[1]) == float(fields[4]) == step
    decks = []
    monkeypatch.setattr(harvest, "run_deck", lambda text, name, folder, stops=False: decks.append(text))
    with pytest.raises(MeasureError):
        test_bench.fixed(8, {"vout": 0.4}, "fixed")
    fields = next(line for line in decks[0].splitlines() if line.startswith("tran ")).split()
    assert float(fields[1]) == float(fields[4]) == step


def test_settle_codes_fail_when_no_code_started(tmp_path, monkeypatch):
    test_bench, model = model_bench(tmp_path, monkeypatch, [0.2] * 16, 0.1e-6,
                                    staircase_levels=[0.01] * 8 + [0.04] + [0.02] * 7)
    with pytest.raises(MeasureError, match="no code started"):
        settle_codes(test_bench)
    assert model.runs == []


# start-up and step timing

class TimedModel:
    """Start-up as one time constant from 0 V; steps that settle after a fixed time."""

    def __init__(self, tau, settle=200e-9):
        self.tau = tau
        self.settle = settle
        self.startups = []

    def startup_trace(self, code, level):
        """The run as ngspice leaves it: cut where vout passes the bench's stop level."""
        self.startups.append(code)
        t = np.linspace(0, harvest.STARTUP_LIMIT, 20001)
        vout = 0.5 * (1 - np.exp(-t / self.tau))
        passed = np.nonzero(vout > harvest.STARTUP_FRACTION * level + harvest.STARTUP_MARGIN)[0]
        end = passed[0] + 1 if len(passed) else len(t)
        return code, {"t": t[:end], "vout": vout[:end]}

    def step(self, first, second, state, target):
        return self.settle


def timed_bench(tmp_path, monkeypatch, model):
    test_bench = bench(tmp_path)
    monkeypatch.setattr(test_bench, "startup_trace", model.startup_trace)
    monkeypatch.setattr(test_bench, "step", model.step)
    levels = {7: 0.48, 8: 0.5, 9: 0.49}
    details = {code: Level(code, level, level, level, {"vout": level}, None) for code, level in levels.items()}
    settled = Settled(best=8, levels=levels, states={}, codes=[7, 8, 9], details=details)
    return test_bench, settled


def test_startup_runs_at_the_best_code(tmp_path, monkeypatch):
    model = TimedModel(1e-6)
    test_bench, settled = timed_bench(tmp_path, monkeypatch, model)
    figures = harvest.timed_figures(settled, test_bench)
    assert model.startups == [8]
    assert figures["startup_us"] == pytest.approx(np.log(10), abs=0.01)
    assert figures["settle_ns"] == pytest.approx(200)


def test_startup_slower_than_the_run_is_not_measured(tmp_path, monkeypatch):
    model = TimedModel(harvest.STARTUP_LIMIT)
    test_bench, settled = timed_bench(tmp_path, monkeypatch, model)
    figures = harvest.timed_figures(settled, test_bench)
    assert figures["startup_us"] is None


def test_bench_runs_stay_methods(tmp_path):
    # the bench's time step is data and must not hide its step run
    test_bench = bench(tmp_path)
    assert callable(test_bench.step) and callable(test_bench.startup_trace) and callable(test_bench.fixed)
    assert test_bench.max_step == harvest.STEP


# the idle load on vout

def test_idle_load_only_where_the_bench_reads_levels(tmp_path):
    harvest_bench = bench(tmp_path)
    search_bench = Bench(tmp_path, tmp_path / "header.spice", CELLS, -15, 100e3, 1.8, idle_load=False)
    load = ("xhold_best vout", "xhold_now vout", "xcmp vnow vbest")
    fixed = harvest_bench.circuit("fixed")
    assert all(line in fixed for line in load)
    assert not any(line in harvest_bench.staircase_deck("stair") for line in load)
    assert not any(line in search_bench.circuit("fixed") for line in load)
    assert "rload vout 0 100000" in search_bench.circuit("fixed")


# ngspice runs

def fake_ngspice(tmp_path, monkeypatch, body):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_run_deck_records_processor_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Note: Simulation executed from .control section"\n')
    harvest.run_deck("* deck\n.end\n", "first", tmp_path)
    harvest.run_deck("* deck\n.end\n", "second", tmp_path)
    lines = (tmp_path / harvest.CPU_RECORD).read_text().splitlines()
    assert [line.split()[0] for line in lines] == ["first", "second"]
    assert all(float(line.split()[1]) >= 0 for line in lines)


@pytest.mark.parametrize("body", ['echo "Error: unknown subckt"\n', "exit 1\n",
                                  'echo "tran simulation interrupted"\n'])
def test_run_deck_fails_on_a_failed_run(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(MeasureError):
        harvest.run_deck("* deck\n.end\n", "bad", tmp_path)


def test_run_deck_allows_a_stop_only_where_asked(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "3 : condition met: stop  when v(vout) > 0.5"\n'
                                        'echo "tran simulation interrupted"\n')
    assert "interrupted" in harvest.run_deck("* deck\n.end\n", "stopped", tmp_path, stops=True)


def test_run_deck_fails_an_interruption_without_its_stop_condition(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "tran simulation interrupted"\n')
    with pytest.raises(MeasureError, match="interrupted"):
        harvest.run_deck("* deck\n.end\n", "stopped", tmp_path, stops=True)


def test_startup_run_stops_past_its_level(tmp_path, monkeypatch):
    test_bench = bench(tmp_path)
    calls = []

    def fake_run(text, name, folder, stops=False):
        calls.append((text, stops))
        t = np.linspace(0, 40 * CYCLE, 801)
        np.savetxt(Path(folder) / f"{name}.txt", np.column_stack([t, 0.5 * t / t[-1], t, 1.8 + 0 * t]))
        return ""

    monkeypatch.setattr(harvest, "run_deck", fake_run)
    test_bench.startup_trace(8, 0.5)
    (text, stops), = calls
    stop = float(re.search(r"^stop when v\(vout\) > (\S+)$", text, re.MULTILINE).group(1))
    assert stop == pytest.approx(harvest.STARTUP_FRACTION * 0.5 + harvest.STARTUP_MARGIN)
    assert stops and text.index("stop when") < text.index("\ntran ")
