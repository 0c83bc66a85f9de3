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
    assert "let last_cycle = reference_start + 3.8e-08" in text
    assert "let stop_time = reference_start + 4.01e-08" in text
    assert text.index("let placed") < text.index("let reference_start")
    assert text.index("meas tran ring_first") < text.index("let reference_start")
    assert text.index("let last_cycle") < text.index("stop when v(fbclk) > 0.35", text.index("let last_cycle"))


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
