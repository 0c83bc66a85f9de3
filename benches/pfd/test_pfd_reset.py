import importlib.util
import pathlib

import numpy as np
import pytest

from revel import measure as clock

# Loaded by path, because another bench folder has a module of the same name.
SPEC = importlib.util.spec_from_file_location("pfd_reset", pathlib.Path(__file__).with_name("reset.py"))
reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset)


def pulses(width_up, width_down, delay_down=0.0):
    time = np.linspace(0, 9e-9, 90001)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for start in (0.5e-9, 4.5e-9):
        up[(time >= start) & (time < start + width_up)] = 0.7
        down[(time >= start + delay_down) & (time < start + delay_down + width_down)] = 0.7
    return {"time": time, "v(up)": up, "v(dn)": down}


def test_widths_of_known_pulses_in_both_orders():
    up, down = reset.widths(pulses(50e-12, 40e-12), 0.7, 2e-9)
    assert up == pytest.approx(50e-12, abs=0.2e-12)
    assert down == pytest.approx(40e-12, abs=0.2e-12)
    up, down = reset.widths(pulses(40e-12, 50e-12, delay_down=10e-12), 0.7, 2e-9)
    assert up == pytest.approx(40e-12, abs=0.2e-12)
    assert down == pytest.approx(50e-12, abs=0.2e-12)


def test_only_pulses_after_settling_count():
    table = pulses(50e-12, 50e-12)
    table["v(up)"][(table["time"] > 0.5e-9) & (table["time"] < 1.5e-9)] = 0.7
    up, _ = reset.widths(table, 0.7, 2e-9)
    assert up == pytest.approx(50e-12, abs=0.2e-12)


def test_missing_pulse_fails():
    table = pulses(50e-12, 50e-12)
    table["v(dn)"][:] = 0.0
    with pytest.raises(clock.MeasureError):
        reset.widths(table, 0.7, 2e-9)
