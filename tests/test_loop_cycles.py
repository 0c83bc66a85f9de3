import importlib.util
import pathlib
import re

import numpy as np
import pytest

from revel import measure, ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_cycles", ROOT / "benches" / "loop" / "loop_cycles.py")
loop_cycles = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_cycles)


def pulse(time, start, stop, vdd=0.7, edge=10e-12):
    return vdd * (np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - stop) / edge + 0.5, 0, 1))


# DETECTOR STATE AT THE FIRST REFERENCE EDGE

def test_detector_idle_between_pulses():
    time = np.linspace(0.0, 10e-9, 10001)
    up = pulse(time, 6e-9, 6.25e-9)
    dn = pulse(time, 2e-9, 2.05e-9)
    loop_cycles.detector_idle(time, up, dn, 5.9e-9, 0.35)


def test_detector_idle_catches_either_output_held():
    time = np.linspace(0.0, 10e-9, 10001)
    held = pulse(time, 2e-9, 6.05e-9)
    quiet = np.zeros(time.size)
    with pytest.raises(measure.MeasureError, match="dn"):
        loop_cycles.detector_idle(time, quiet, held, 5.9e-9, 0.35)
    with pytest.raises(measure.MeasureError, match="up"):
        loop_cycles.detector_idle(time, held, quiet, 5.9e-9, 0.35)
    loop_cycles.detector_idle(time, held, quiet, 6.2e-9, 0.35)


def test_detector_idle_needs_a_whole_trace():
    time = np.linspace(0.0, 10e-9, 101)
    quiet = np.zeros(time.size)
    with pytest.raises(measure.MeasureError):
        loop_cycles.detector_idle(time, quiet, quiet, 12e-9, 0.35)
    garbled = quiet.copy()
    garbled[50] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_cycles.detector_idle(time, quiet, garbled, 5e-9, 0.35)
    with pytest.raises(measure.MeasureError):
        loop_cycles.detector_idle(time, quiet[:-1], quiet, 5e-9, 0.35)


# RING FREQUENCY AT THE START

def test_start_frequency_over_the_last_n_ring_cycles():
    tap = 1e-9 + np.arange(40) * 0.3e-9
    assert loop_cycles.start_frequency(tap, 10.0e-9, 13) == pytest.approx(1 / 0.3e-9)
    slowing = np.concatenate([np.arange(10) * 0.3e-9, 2.7e-9 + np.arange(1, 20) * 0.5e-9])
    assert loop_cycles.start_frequency(slowing, 9.0e-9, 8) == pytest.approx(2.0e9)
    assert loop_cycles.start_frequency(slowing, 9.0e-9, 13) < 2.0e9 * 1.2


def test_start_frequency_needs_n_edges_in_order():
    with pytest.raises(measure.MeasureError):
        loop_cycles.start_frequency(np.arange(10) * 0.3e-9, 10.0e-9, 13)
    with pytest.raises(measure.MeasureError):
        loop_cycles.start_frequency(np.arange(20)[::-1] * 0.3e-9, 10.0e-9, 13)
    garbled = np.arange(20) * 0.3e-9
    garbled[5] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_cycles.start_frequency(garbled, 10.0e-9, 13)


def test_ring_window_holds_the_cycles_it_was_sized_for():
    tap = 0.1e-9 + np.arange(20) * 0.3e-9
    loop_cycles.ring_window(tap, tap[3], tap[6])
    with pytest.raises(measure.MeasureError, match="holds 4 periods"):
        loop_cycles.ring_window(tap, tap[2], tap[6])
    with pytest.raises(measure.MeasureError, match="holds 2 periods"):
        loop_cycles.ring_window(tap, tap[4], tap[6])


# CONTROL BLOCK

def test_control_block_follows_the_feedback_then_places_the_offset():
    text = "\n".join(loop_cycles.control_lines(0.7, 13))
    assert "stop when time > 1e-09" in text
    assert "let follow_start = last_feedback + 4e-11" in text
    assert "alter @vref[pulse] = [ 0 0.7 $&follow_start 2e-11 2e-11 1e-09 1 ]" in text
    assert "let pump_start = follow_start + 1e-10" in text
    assert "let ring_window = ring_last - 1.07692e-09" in text
    assert "meas tran ring_first when v(xcore.tap)=0.35 rise=1 td=$&ring_window" in text
    assert "let reference_start = last_feedback + 4.33333 * (ring_last - ring_first) - 2.6e-10" in text
    assert "let last_cycle = lead_start + 1.8e-08" in text
    assert "let stop_time = lead_start + 2.01e-08" in text
    assert text.index("let placed") < text.index("let reference_start")
    assert text.index("meas tran ring_first") < text.index("let reference_start")
    assert text.index("let last_cycle") < text.index("stop when v(fbclk) > 0.35", text.index("let last_cycle"))


def test_control_block_turns_the_feedback_to_lead_after_the_lagging_cycles():
    text = "\n".join(loop_cycles.control_lines(0.7, 8))
    assert "let turn = reference_start + 1.84e-08" in text
    assert "let turn_ring_window = turn_ring_last - 1.75e-09" in text
    assert "meas tran turn_ring_first when v(xcore.tap)=0.35 rise=1 td=$&turn_ring_window" in text
    assert "let lead_start = turn_feedback + 2.66667 * (turn_ring_last - turn_ring_first) + 2.4e-10" in text
    assert "alter @vref[pulse] = [ 0 0.7 $&lead_start 2e-11 2e-11 1.98e-09 4e-09 ]" in text
    order = ["let reference_start", "stop when time > $&turn", "meas tran turn_feedback", "let lead_start",
             "echo lead_start", "let last_cycle"]
    assert [text.index(line) for line in order] == sorted(text.index(line) for line in order)


def test_largest_step_is_set_per_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    state = {"band": 5, "cp_code": 11, "vctrl": 0.41, "phase_s": 0.25e-9, "lock_vctrl": 0.41}
    decks = []

    def captured(text, folder, name):
        decks.append(text)
        raise ngspice.SimulationError("deck captured")

    monkeypatch.setattr(loop_cycles.loop, "run_paused", captured)
    monkeypatch.setattr(loop_cycles.loop, "bias_start", lambda *args: ({"vbn": 0.3, "xcp.vpa": 0.45}, {
        "accepted_points": 0, "newton_iterations": 0, "cpu_s": 0.1}))
    for corner in ("tt", "ff"):
        with pytest.raises(ngspice.SimulationError):
            loop_cycles.run_cycles(header, netlist, tmp_path, corner, 13, state=state)
    assert re.search(r"(?m)^\.tran 1p \S+ 0 3e-12 uic$", decks[0])
    assert re.search(r"(?m)^\.tran 1p \S+ 0 2e-12 uic$", decks[1])
    assert decks[0].count("xpumpb VSS VDD pumpb pump_enable") == 1
    assert ".ic v(VDD)=0.7 v(xcore.vbn)=0.3 v(xcore.xcp.vpa)=0.45" in decks[0]
    assert "bhold1 xcore.xcp.vpa 0 i = time < 2e-11 ? 0.1 * (v(xcore.xcp.vpa) - 0.45) : 0" in decks[0]


# PUMP START

def gate_trace(start=12e-9, slew=10e6, level=0.45, stop=60e-9):
    """The up source's gate parked at VDD, slewing down from start and settling at 37 ns."""
    time = np.linspace(0.0, stop, 6001)
    return time, np.maximum(0.7 - slew * np.clip(time - start, 0, None), level)


def test_pump_started_once_the_gate_has_settled():
    time, gate = gate_trace()
    loop_cycles.pump_started(time, gate, 45e-9)
    with pytest.raises(measure.MeasureError, match="still moves by -10.00 mV/ns"):
        loop_cycles.pump_started(time, gate, 30e-9)
    rising = 0.9 - gate
    with pytest.raises(measure.MeasureError, match="still moves by 10.00 mV/ns"):
        loop_cycles.pump_started(time, rising, 30e-9)
    loop_cycles.pump_started(time, rising, 45e-9)


def test_pump_started_needs_the_span():
    time, gate = gate_trace()
    with pytest.raises(measure.MeasureError):
        loop_cycles.pump_started(time, gate, 2e-9)
    with pytest.raises(measure.MeasureError):
        loop_cycles.pump_started(time, gate, 70e-9)
    garbled = gate.copy()
    garbled[10] = np.inf
    with pytest.raises(measure.MeasureError):
        loop_cycles.pump_started(time, garbled, 45e-9)


# CORRECTION SIGN

FILTER = (11e-12, 0.35e-12)
PERIOD = 4e-9


def filter_nodes(reference, errors, current=16e-6, r1=8e3):
    """vc1 and vctrl of the R1-C1 || C2 filter after an up (positive error) or down pulse at each
    reference edge, the pulse's charge landing on C2 and reaching C1 through R1."""
    c1, c2 = FILTER
    time = np.linspace(0.0, reference[-1] + 4e-9, 40001)
    step = time[1] - time[0]
    vc1 = np.empty(time.size)
    vctrl = np.empty(time.size)
    node1 = node2 = 0.4
    for k, now in enumerate(time):
        pump = sum(current * np.sign(e) for edge, e in zip(reference, errors) if edge <= now < edge + abs(e))
        flow = (node2 - node1) / r1
        node2 += (pump - flow) * step / c2
        node1 += flow * step / c1
        vc1[k], vctrl[k] = node1, node2
    return time, vc1, vctrl


def turned_run(lag=250e-12, lead=250e-12, turn_delay=0.4e-9):
    """Reference edges of ten cycles whose sixth comes turn_delay late, and errors that decay from
    a lag over the first five cycles and from a lead over the last five."""
    reference = 3e-9 + PERIOD * np.arange(10)
    reference[loop_cycles.LAG_CYCLES:] += turn_delay
    decay = np.exp(-np.arange(5) / 3.0)
    errors = np.concatenate([lag * decay, -lead * decay])
    return reference, errors


def test_corrections_follow_the_pump_charge_on_both_signs():
    reference, errors = turned_run()
    time, vc1, vctrl = filter_nodes(reference, errors)
    changes = loop_cycles.corrections(reference, time, vc1, vctrl, FILTER)
    step = 16e-6 * 250e-12 / sum(FILTER)
    assert changes[0] == pytest.approx(step, rel=0.02)
    assert changes[5] == pytest.approx(-step, rel=0.02)
    assert np.all(changes[:5] > 0) and np.all(changes[5:] < 0)


def test_correction_ok_needs_the_right_sign_on_each_side():
    reference, errors = turned_run()
    time, vc1, vctrl = filter_nodes(reference, errors)
    changes = loop_cycles.corrections(reference, time, vc1, vctrl, FILTER)
    assert loop_cycles.sign_tally(errors, changes) == {"lag_judged": 5, "lag_wrong": 0, "lead_judged": 5,
                                                       "lead_wrong": 0}
    assert loop_cycles.correction_ok(errors, changes) == 1
    assert loop_cycles.correction_ok(errors, -changes) == 0


def test_correction_ok_fails_a_wrong_sign_on_either_side_alone():
    reference, errors = turned_run()
    time, vc1, vctrl = filter_nodes(reference, errors)
    changes = loop_cycles.corrections(reference, time, vc1, vctrl, FILTER)
    for cycle in (0, 2, 5, 7):
        wrong = changes.copy()
        wrong[cycle] = -wrong[cycle]
        tally = loop_cycles.sign_tally(errors, wrong)
        assert tally["lag_wrong" if cycle < 5 else "lead_wrong"] == 1
        assert tally["lead_wrong" if cycle < 5 else "lag_wrong"] == 0
        assert loop_cycles.correction_ok(errors, wrong) == 0
    stuck = changes.copy()
    stuck[5] = 0.0
    assert loop_cycles.correction_ok(errors, stuck) == 0


def test_correction_ok_fails_a_pump_whose_sink_never_conducts():
    """Down pulses take no charge, and the up half of each reset pulse still adds some."""
    reference, errors = turned_run()
    time, vc1, vctrl = filter_nodes(reference, np.where(errors > 0, errors, 5e-12))
    changes = loop_cycles.corrections(reference, time, vc1, vctrl, FILTER)
    tally = loop_cycles.sign_tally(errors, changes)
    assert tally["lag_wrong"] == 0 and tally["lead_wrong"] == tally["lead_judged"] == 5
    assert loop_cycles.correction_ok(errors, changes) == 0


def test_correction_ok_needs_enough_cycles_of_each_sign():
    reference, errors = turned_run()
    time, vc1, vctrl = filter_nodes(reference, errors)
    changes = loop_cycles.corrections(reference, time, vc1, vctrl, FILTER)
    lag_only = np.where(errors > 0, errors, -30e-12)
    assert loop_cycles.sign_tally(lag_only, changes)["lead_judged"] == 0
    assert loop_cycles.correction_ok(lag_only, changes) == 0
    lead_only = np.where(errors < 0, errors, 30e-12)
    assert loop_cycles.correction_ok(lead_only, changes) == 0
    one_lead = errors.copy()
    one_lead[6:] = -30e-12
    assert loop_cycles.sign_tally(one_lead, changes)["lead_judged"] == 1
    assert loop_cycles.correction_ok(one_lead, changes) == 0
    assert loop_cycles.correction_ok(one_lead, changes, needed=1) == 1
    slipped = errors.copy()
    slipped[5:] = np.nan
    assert loop_cycles.correction_ok(slipped, changes) == 0


def test_correction_needs_whole_inputs():
    reference, errors = turned_run()
    changes = np.where(errors > 0, 1e-4, -1e-4)
    with pytest.raises(measure.MeasureError):
        loop_cycles.correction_ok(errors, changes[:-1])
    with pytest.raises(measure.MeasureError):
        loop_cycles.correction_ok(errors[:-1], changes)
    with pytest.raises(measure.MeasureError):
        loop_cycles.correction_ok([], [])
    garbled = changes.copy()
    garbled[7] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_cycles.correction_ok(errors, garbled)
    time, vc1, vctrl = filter_nodes(reference[:3], errors[:3])
    with pytest.raises(measure.MeasureError):
        loop_cycles.corrections(reference, time, vc1, vctrl, FILTER)


def test_placed_errors_need_a_lag_then_a_lead():
    _, errors = turned_run()
    loop_cycles.placed_errors(errors)
    with pytest.raises(measure.MeasureError, match="first cycle"):
        loop_cycles.placed_errors(-errors)
    with pytest.raises(measure.MeasureError, match="first cycle"):
        loop_cycles.placed_errors(np.concatenate([[30e-12], errors[1:]]))
    with pytest.raises(measure.MeasureError, match="cycle 6"):
        loop_cycles.placed_errors(np.abs(errors))
    missing = errors.copy()
    missing[5] = np.nan
    with pytest.raises(measure.MeasureError, match="cycle 6"):
        loop_cycles.placed_errors(missing)
    with pytest.raises(measure.MeasureError):
        loop_cycles.placed_errors(errors[:5])


def test_sign_tally_judges_from_the_least_error_on():
    errors = np.array([60e-12, 50e-12, 49e-12, -49e-12, -50e-12, -60e-12])
    wrong = -np.sign(errors) * 1e-4
    assert loop_cycles.sign_tally(errors, wrong) == {"lag_judged": 2, "lag_wrong": 2, "lead_judged": 2,
                                                     "lead_wrong": 2}
    assert loop_cycles.sign_tally(errors[::-1], wrong[::-1]) == {"lag_judged": 2, "lag_wrong": 2,
                                                                 "lead_judged": 2, "lead_wrong": 2}
    right = np.sign(errors) * 1e-4
    right[2], right[3] = -1e-4, 1e-4
    assert loop_cycles.correction_ok(errors, right) == 1
