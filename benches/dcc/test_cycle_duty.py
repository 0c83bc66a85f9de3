import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cycle_duty  # noqa: E402
from revel.measure import MeasureError  # noqa: E402


def train(period, highs, points=200, start=0.1e-9):
    """Square wave whose n-th cycle is high for highs[n] of its period, sampled finely."""
    time = np.linspace(0, start + period * len(highs), points * len(highs) + 1)
    value = np.zeros_like(time)
    for index, high in enumerate(highs):
        begin = start + index * period
        value[(time >= begin) & (time < begin + high * period)] = 1.0
    return time, value


def test_cycle_duties_known_answer():
    time, value = train(1e-9, [0.3, 0.3, 0.7, 0.7, 0.5])
    starts, duties = cycle_duty.cycle_duties(time, value, 0.5)
    assert duties == pytest.approx([30, 30, 70, 70], abs=0.6)
    assert starts[1] - starts[0] == pytest.approx(1e-9, rel=0.01)


def test_cycle_duties_inverted_train():
    time, value = train(1e-9, [0.3, 0.3, 0.3, 0.3])
    starts, duties = cycle_duty.cycle_duties(time, 1.0 - value, 0.5)
    assert duties == pytest.approx([70, 70, 70], abs=0.6)


def test_cycle_duties_needs_a_cycle():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        cycle_duty.cycle_duties(time, np.zeros_like(time), 0.5)


def test_settle_time_known_answer():
    starts = np.arange(10) * 1e-9
    duties = [60, 55, 52, 49, 51.2, 50.5, 50.1, 49.9, 50.0, 50.0]
    assert cycle_duty.settle_time(starts, duties, 0.0, 50.0, 1.5) == pytest.approx(3e-9)
    assert cycle_duty.settle_time(starts, duties, 0.5e-9, 50.0, 1.5) == pytest.approx(2.5e-9)


def test_settle_time_takes_the_last_excursion_in_either_direction():
    starts = np.arange(6) * 1e-9
    assert cycle_duty.settle_time(starts, [50, 50, 52, 50, 50, 50], 0.0, 50.0, 1.5) == pytest.approx(3e-9)
    assert cycle_duty.settle_time(starts, [50, 50, 48, 50, 50, 50], 0.0, 50.0, 1.5) == pytest.approx(3e-9)
    assert cycle_duty.settle_time(starts, [52, 50, 50, 48, 50, 50], 0.0, 50.0, 1.5) == pytest.approx(4e-9)


def test_settle_time_unsettled_or_garbled_fails():
    starts = np.arange(4) * 1e-9
    with pytest.raises(MeasureError):
        cycle_duty.settle_time(starts, [50, 50, 50, 53], 0.0, 50.0, 1.5)
    with pytest.raises(MeasureError):
        cycle_duty.settle_time(starts, [50, 50], 0.0, 50.0, 1.5)
    with pytest.raises(MeasureError):
        cycle_duty.settle_time([], [], 0.0, 50.0, 1.5)


def test_window_duty_running_and_held_clocks():
    time, value = train(1e-9, [0.3] * 6)
    assert cycle_duty.window_duty(time, value, 0.5, 1.0) == pytest.approx(30, abs=0.6)
    flat = np.linspace(0, 5e-9, 50)
    assert cycle_duty.window_duty(flat, np.full(50, 0.98), 0.5, 1.0) == 100.0
    assert cycle_duty.window_duty(flat, np.full(50, 0.01), 0.5, 1.0) == 0.0
    with pytest.raises(MeasureError):
        cycle_duty.window_duty(flat, np.full(50, 0.5), 0.5, 1.0)
