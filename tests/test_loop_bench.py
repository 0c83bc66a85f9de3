import importlib.util
import pathlib

import numpy as np
import pytest

from revel import measure, ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


def square(time, edges_rise, width, vdd=0.7, edge=10e-12):
    value = np.zeros_like(time)
    for start in edges_rise:
        value += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - width) / edge + 0.5, 0, 1)
    return vdd * np.clip(value, 0, 1)


def synthetic_run(stop=200e-9, step=2e-12, lag=None, duty=0.5, frequency=3.25e9):
    time = np.arange(0.0, stop, step)
    reference = np.arange(loop_bench.REFERENCE_DELAY_S, stop - 4e-9, 4e-9)
    lag = 600e-12 * np.exp(-np.arange(reference.size) / 8.0) if lag is None else lag
    feedback = reference + lag
    period = 1 / frequency
    clock = np.arange(0.0, stop - period, period)
    return {
        "time": time,
        "v(refclk)": square(time, reference, 2e-9),
        "v(fbclk)": square(time, feedback, 300e-12),
        "v(clkout)": square(time, clock, duty * period),
        "v(xcore.vctrl)": np.full(time.size, 0.373),
        "i(vsupply)": np.full(time.size, -1e-3),
    }


def test_analyse_locks_on_settling_run():
    figures = loop_bench.analyse(synthetic_run(), 0.7, 13, {"vctrl": 0.338}, 200e-9)
    assert figures["locked"] == 1
    assert figures["freq_ghz"] == pytest.approx(3.25, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["initial_phase_error_ps"] == pytest.approx(600, abs=2)
    assert figures["vctrl_offset_mv"] == pytest.approx(-35, abs=0.1)
    assert figures["core_power_mw"] == pytest.approx(0.7, rel=1e-6)
    assert 60 < figures["lock_time_ns"] < 120


def test_analyse_reports_no_lock_and_duty_in_both_orders():
    steady = synthetic_run(lag=np.full(49, 30e-12), duty=0.47)
    figures = loop_bench.analyse(steady, 0.7, 13, {"vctrl": 0.338}, 200e-9)
    assert figures["locked"] == 0
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.2)
    leading = synthetic_run(lag=np.full(49, -30e-12), duty=0.53)
    figures = loop_bench.analyse(leading, 0.7, 13, {"vctrl": 0.338}, 200e-9)
    assert figures["locked"] == 0
    assert figures["phase_error_ps"] == pytest.approx(-30, abs=1)
    assert figures["duty_pct"] == pytest.approx(53.0, abs=0.2)


def test_analyse_rejects_a_short_run():
    with pytest.raises(ngspice.SimulationError):
        loop_bench.analyse(synthetic_run(stop=150e-9), 0.7, 13, {"vctrl": 0.338}, 200e-9)


def test_drop_subcircuits_keeps_the_rest():
    text = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt b y\nr2 y 0 1\n.ends b\n"
    kept = loop_bench.drop_subcircuits(text, {"a"})
    assert ".subckt a" not in kept and ".subckt b y" in kept and "r2 y 0 1" in kept


def test_statistics_need_rusage():
    log = "Accepted timepoints = 12\nTransient iterations = 40\nTotal analysis time (seconds) = 1.5\n"
    assert ngspice.statistics(log) == {"accepted_points": 12, "newton_iterations": 40, "cpu_s": 1.5}
    with pytest.raises(ngspice.SimulationError):
        ngspice.statistics("Accepted timepoints = 12\n")


def test_garbled_data_fails():
    with pytest.raises(measure.MeasureError):
        loop_bench.analyse({"time": np.array([0.0, 1.0]), "v(refclk)": np.array([0.0, np.nan])},
                           0.7, 13, {"vctrl": 0.3}, 1.0)
