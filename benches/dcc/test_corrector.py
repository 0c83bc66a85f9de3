import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corrector  # noqa: E402
import dcc  # noqa: E402
import dcc_mismatch  # noqa: E402

NETLIST = """.subckt dcc_ota a b VDD VSS
N1 a b VDD VDD pmos_lvt l=60n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
R1 a VSS 10k
N2 b a VSS VSS nmos_lvt l=60n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08
.ends
.subckt bias vbn vbp VDD VSS
N1 vbn vbn VSS VSS nmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
.ends
"""


def test_mismatch_goes_only_to_the_named_cells():
    text, count = dcc_mismatch.with_mismatch(NETLIST, ["dcc_ota"], 0.015, 3)
    assert count == 2
    marked = [line for line in text.splitlines() if "delvtrand" in line]
    assert [line.split()[0] for line in marked] == ["N1", "N2"]
    assert "delvtrand" not in text.split(".subckt bias")[1]


def test_mismatch_is_fixed_per_seed_and_differs_between_seeds():
    first, _ = dcc_mismatch.with_mismatch(NETLIST, ["dcc_ota"], 0.015, 3)
    again, _ = dcc_mismatch.with_mismatch(NETLIST, ["dcc_ota"], 0.015, 3)
    other, _ = dcc_mismatch.with_mismatch(NETLIST, ["dcc_ota"], 0.015, 4)
    assert first == again
    assert first != other
    values = [float(v) for v in re.findall(r"delvtrand=(\S+)", first)]
    assert all(abs(value) < 0.1 for value in values)


def test_mismatch_needs_a_transistor():
    with pytest.raises(corrector.BenchError):
        dcc_mismatch.with_mismatch(NETLIST, ["dcc_detector"], 0.015, 1)


def test_clock_source_has_the_phase_duty():
    plan = corrector.schedule(0, [(35.0, 20.0), (65.0, 20.0)], trim=False)
    text = corrector.clock_source(plan, 2.0e9, 0.7)
    body = text.split("pwl(", 1)[1].replace("+", " ").replace(")", " ")
    values = [float(item[:-1]) if item.endswith("n") else float(item) for item in body.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[1:][(levels[1:] > 0.35) & (levels[:-1] < 0.35)]
    falls = times[1:][(levels[1:] < 0.35) & (levels[:-1] > 0.35)]
    early = [f - r for r, f in zip(rises, falls) if r < 25]
    late = [f - r for r, f in zip(rises, falls) if r > 32]
    assert np.mean(early) == pytest.approx(0.35 * 0.5, abs=0.001)
    assert np.mean(late) == pytest.approx(0.65 * 0.5, abs=0.001)


def test_input_edges_keep_off_the_reference_grid():
    plan = corrector.schedule(40, [(35.0, 100.0), (50.0, 80.0), (65.0, 80.0)])
    assert corrector.clock_start_ns(plan, 3.25e9) == 0.5
    for f_out in (2.0e9, 3.25e9):
        text = corrector.clock_source(plan, f_out, 0.7)
        times = np.array([float(item[:-1]) for item in text.split() if item.endswith("n")])
        assert np.min(np.abs(times - np.round(times))) > 0.005


def test_schedule_places_the_trim_on_refclk_edges():
    plan = corrector.schedule(40, [(35.0, 100.0), (65.0, 80.0)])
    cycles = corrector.settle_cycles()
    assert (plan.start_ns - 2.0) % corrector.REFCLK_NS == pytest.approx(0.0)
    assert plan.done_ns - plan.start_ns == pytest.approx(8 * (cycles + 1) * corrector.REFCLK_NS)
    names = [phase.name for phase in plan.phases]
    assert names == ["untrimmed", "trim", "run0", "run1"]
    assert [phase.preset for phase in plan.phases] == [True, False, True, False]


def test_unsettled_takes_drift_of_either_sign():
    phases = {"run0": {"drift_pct": 0.05}, "run1": {"drift_pct": -0.4}, "run2": {"drift_pct": 0.3},
              "run3": {"drift_pct": -0.1}}
    assert corrector.unsettled(phases, ["run0", "run1", "run2", "run3"]) == ["run1", "run2"]
    assert corrector.unsettled(phases, ["run3", "run0"]) == []


def test_unsettled_needs_every_phase_and_a_number():
    with pytest.raises(corrector.BenchError):
        corrector.unsettled({"run0": {"drift_pct": 0.0}}, ["run0", "run1"])
    assert corrector.unsettled({"run0": {"drift_pct": float("nan")}}, ["run0"]) == ["run0"]


def test_step_is_smaller_only_at_the_fast_corner():
    assert corrector.step_for("ff") < corrector.MAX_STEP_PS
    assert corrector.step_for("tt") == corrector.MAX_STEP_PS
    assert corrector.step_for("ss") == corrector.MAX_STEP_PS
    with pytest.raises(corrector.BenchError):
        corrector.step_for("")


def test_step_at_ff_follows_f_out():
    assert corrector.step_for("ff", 2.0e9) < corrector.step_for("ff", 3.25e9) == corrector.step_for("ff")
    assert corrector.step_for("tt", 2.0e9) == corrector.MAX_STEP_PS


def test_only_the_slow_corner_at_the_low_f_out_runs_longer():
    base = corrector.schedule(*dcc.lengths("tt", 2.0e9))
    assert dcc.lengths("ss", 3.25e9) == dcc.lengths("ff", 2.0e9) == (dcc.UNTRIMMED_NS, dcc.RUNNING)
    longer = corrector.schedule(*dcc.lengths("ss", 2.0e9))
    assert [phase.input_duty for phase in longer.phases] == [phase.input_duty for phase in base.phases]
    assert all(new.stop_ns - new.start_ns >= old.stop_ns - old.start_ns
               for new, old in zip(longer.phases, base.phases))
    assert longer.stop_ns > base.stop_ns


def test_deck_carries_the_step_it_is_given():
    plan = corrector.schedule(0, [(35.0, 20.0)], trim=False)
    text = corrector.deck("header.spice", "cells.spice", ".", plan, 2.0e9, 0.7, step_ps=3)
    assert re.search(r"^\.tran 1p \S+ 0 3p uic$", text, re.M)
    text = corrector.deck("header.spice", "cells.spice", ".", plan, 2.0e9, 0.7)
    assert re.search(rf"^\.tran 1p \S+ 0 {corrector.MAX_STEP_PS}p uic$", text, re.M)
