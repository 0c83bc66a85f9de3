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
    assert (plan.start_ns - 2.0) % corrector.REFCLK_NS == pytest.approx(0.0)
    assert plan.done_ns - plan.start_ns == pytest.approx(corrector.trim_cycles() * corrector.REFCLK_NS)
    assert plan.start_ns - plan.enable_ns == corrector.REFCLK_NS
    names = [phase.name for phase in plan.phases]
    assert names == ["untrimmed", "disabled", "trim", "run0", "run1"]
    assert [phase.preset for phase in plan.phases] == [True, False, False, True, False]
    disabled = plan.phases[1]
    assert disabled.stop_ns - disabled.start_ns == corrector.DISABLED_CYCLES * corrector.REFCLK_NS
    assert plan.phases[2].start_ns == plan.enable_ns


def test_trim_length_is_whole_trials():
    cycles = corrector.trim_cycles()
    trial = corrector.settle_cycles() + 1
    assert cycles % trial == 0
    assert cycles >= 8 * trial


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


def test_corner_phases_keep_the_duties_and_ss_runs_longest():
    assert dcc.lengths("tt", 3.25e9) == (dcc.UNTRIMMED_NS, dcc.RUNNING)
    assert dcc.lengths("tt", 2.0e9) == (dcc.UNTRIMMED_LOW_F_NS, dcc.RUNNING)
    for f_out in (2.0e9, 3.25e9):
        plans = {corner: corrector.schedule(*dcc.lengths(corner, f_out)) for corner in ("tt", "ss", "ff")}
        duties = {corner: [phase.input_duty for phase in plan.phases] for corner, plan in plans.items()}
        assert duties["ss"] == duties["tt"] == duties["ff"]
        assert all(slow.stop_ns - slow.start_ns >= fast.stop_ns - fast.start_ns
                   for slow, fast in zip(plans["ss"].phases, plans["ff"].phases))
        assert plans["ss"].stop_ns > plans["tt"].stop_ns > plans["ff"].stop_ns


def test_fixed_deck_carries_the_step_it_is_given():
    plan = corrector.schedule(0, [(35.0, 20.0)], trim=False)
    text = corrector.deck("header.spice", "cells.spice", ".", plan, 2.0e9, 0.7, step_ps=3)
    assert re.search(r"^\.tran 1p \S+ 0 3p uic$", text, re.M)
    text = corrector.deck("header.spice", "cells.spice", ".", plan, 2.0e9, 0.7)
    assert re.search(rf"^\.tran 1p \S+ 0 {corrector.MAX_STEP_PS}p uic$", text, re.M)


def test_fixed_deck_drives_every_control_through_a_kit_inverter():
    plan = corrector.schedule(0, [(35.0, 20.0)], trim=False)
    text = corrector.deck("header.spice", "cells.spice", ".", plan, 3.25e9, 0.7, trim_code=21)
    for name in corrector.CONTROLS:
        assert re.search(rf"^x{name} VSS VDD {name}_b {name} INVx2_ASAP7_75t_R$", text, re.M)
        assert not re.search(rf"^v\S* {name} 0", text, re.M)
    # code 21 is 10101, and each source drives its bit inverted
    levels = {bit: re.search(rf"^vtrim{bit}_b trim{bit}_b 0 (\S+)$", text, re.M).group(1) for bit in range(5)}
    assert levels == {0: "0", 1: "{vdd}", 2: "0", 3: "{vdd}", 4: "0"}
    instance = next(line for line in text.splitlines() if line.startswith("xdcc "))
    assert instance.split()[1:-1] == corrector.dcc_ports()


def plan_for_deck():
    return corrector.schedule(40, [(35.0, 60.0), (50.0, 40.0), (65.0, 40.0)])


def test_trim_deck_fills_every_placeholder_and_parameter(tmp_path):
    plan = plan_for_deck()
    text = corrector.trim_deck("/corner/header.spice", "/run/cells.spice", tmp_path, plan, 3.25e9, step_ps=3)
    assert not re.search(r"@[A-Z_]+@", text)
    assert text.splitlines()[0].startswith("* revel-duty corrector")
    assert ".include /corner/header.spice" in text and ".include /run/cells.spice" in text
    assert f".include {corrector.ROOT}/spice/dcc.spice" in text
    assert re.search(r"^\.param max_step = 3p$", text, re.M)
    assert re.search(rf"^\.param stop = {plan.stop_ns:g}n$", text, re.M)
    assert re.search(rf"^\.param trim_start = {plan.start_ns:g}n$", text, re.M)
    assert re.search(r"^\.param run0_duty = 35 run0_cycles = \d+$", text, re.M)
    assert (tmp_path / "trim_cosim").is_file()
    instance = next(line for line in text.splitlines() if line.startswith("xdcc "))
    assert instance.split()[1:-1] == corrector.dcc_ports()


def test_trim_deck_template_is_unchanged_outside_its_fills(tmp_path):
    template = corrector.TEMPLATE.read_text()
    text = corrector.trim_deck("h.spice", "n.spice", tmp_path, plan_for_deck(), 2.0e9)
    kept = [line for line in template.splitlines() if "@" not in line and not line.startswith(".param")]
    assert kept == [line for line in text.splitlines() if line in set(kept)]
    assert len(text.splitlines()) == len(template.splitlines())


def test_fill_fails_on_a_missing_placeholder_or_parameter():
    template = ".include @HEADER@\n.param f_out = 1e9\n"
    assert corrector.fill(template, {"f_out": "2e9"}, {"@HEADER@": "h"}) == ".include h\n.param f_out = 2e9\n"
    with pytest.raises(corrector.BenchError):
        corrector.fill(template, {"stop": "1n"}, {"@HEADER@": "h"})
    with pytest.raises(corrector.BenchError):
        corrector.fill(template, {}, {"@NETLIST@": "n"})
    with pytest.raises(corrector.BenchError):
        corrector.fill(template + "@DCC@\n", {}, {"@HEADER@": "h"})


def test_clock_params_cover_the_run_with_whole_cycles():
    plan = plan_for_deck()
    for f_out in (2.0e9, 3.25e9):
        sources = corrector.clock_params(plan, f_out)
        assert [(name, duty) for name, duty, _ in sources] == [("untrimmed", 50.0), ("run0", 35.0),
                                                               ("run1", 50.0), ("run2", 65.0)]
        period = 1e9 / f_out
        covered = corrector.clock_start_ns(plan, f_out) + sum(cycles for _, _, cycles in sources) * period
        assert plan.stop_ns <= covered < plan.stop_ns + period


def test_clock_params_park_an_unused_source_after_the_end():
    plan = corrector.schedule(40, [(35.0, 60.0), (65.0, 40.0)])
    sources = corrector.clock_params(plan, 3.25e9)
    assert sources[-1] == ("run2", 65.0, 1)
    period = 1e9 / 3.25e9
    start_of_spare = corrector.clock_start_ns(plan, 3.25e9) + sum(cycles for _, _, cycles in sources[:-1]) * period
    assert start_of_spare >= plan.stop_ns


def test_detector_slope_from_trials():
    trials = [{"swap": swap, "code": code, "detect_mv": 7.0 * (code - 16) + offset}
              for swap, offset in ((0, 1.0), (1, -2.0)) for code in (16, 8, 12, 14)]
    assert corrector.detector_slope(trials) == pytest.approx(7.0)
    with pytest.raises(corrector.BenchError):
        corrector.detector_slope([{"swap": 0, "code": 16, "detect_mv": 0.0}])


def square(period, duties, points=2000):
    """Clock whose n-th cycle is high for duties[n] percent, as waves with time in s."""
    time = np.linspace(0, period * len(duties), points * len(duties) + 1)
    value = np.zeros_like(time)
    for index, duty in enumerate(duties):
        begin = index * period + 0.05 * period
        value[(time >= begin) & (time < begin + duty / 100 * period)] = 0.7
    return time, value


@pytest.mark.parametrize("duty", [35.0, 65.0])
def test_phase_duty_of_a_known_train_in_both_polarities(duty):
    period = 1e-9 / 3.25
    plan = corrector.schedule(0, [(duty, 60.0)], trim=False)
    time, value = square(period, [duty] * int(plan.stop_ns * 1e-9 / period + 1))
    for clock, expected in ((value, duty), (0.7 - value, 100.0 - duty)):
        waves = {"time": time, "clkout": clock, "clkin": value, "xdcc.verr": np.full_like(time, 0.3)}
        figures = corrector.phase_figures(waves, plan, 0.7)["run0"]
        assert figures["duty_pct"] == pytest.approx(expected, abs=0.3)
        assert figures["drift_pct"] == pytest.approx(0.0, abs=0.05)


def test_read_data_fails_on_garbled_or_missing_files(tmp_path):
    cases = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases"
    data = corrector.read_data(cases / "wrdata_good.txt", ["v(ref)", "v(fb)"])
    assert data["time"].size >= 2
    for name in ("wrdata_garbled.txt", "wrdata_noheader.txt", "wrdata_absent.txt"):
        with pytest.raises(corrector.BenchError):
            corrector.read_data(cases / name, ["v(ref)", "v(fb)"])
    with pytest.raises(corrector.BenchError):
        corrector.read_data(cases / "wrdata_good.txt", ["v(clkout)"])


def test_mismatch_plan_fits_the_deck(tmp_path):
    for f_out in dcc_mismatch.FREQUENCIES:
        plan = corrector.schedule(dcc.lengths("tt", f_out)[0], dcc_mismatch.RUNNING)
        assert [phase.input_duty for phase in plan.phases if phase.name.startswith("run")] == [35.0, 65.0]
        text = corrector.trim_deck("h.spice", "n.spice", tmp_path, plan, f_out)
        assert re.search(r"^\.param run2_duty = 65 run2_cycles = 1$", text, re.M)


def test_mismatch_needs_two_seeds():
    with pytest.raises(SystemExit):
        dcc_mismatch.main(["--seeds", "1"])
