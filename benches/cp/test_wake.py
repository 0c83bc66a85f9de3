import numpy as np
import pytest

import pumpsim
import wake

ENABLE_S = 2.5e-9


def samples(level):
    """Sample ends one period apart and the current that level(t) gives at each."""
    ends = 0.9e-9 + np.arange(30) * wake.PERIOD_S
    return ends, np.array([level(t) for t in ends])


def test_wake_time_of_an_exponential_start():
    # Within 5% from three time constants after the enable, at the first sample end after that.
    tau = 1e-9
    ends, values = samples(lambda t: 0.0 if t < ENABLE_S else 16e-6 * (1 - np.exp(-(t - ENABLE_S) / tau)))
    time, final = wake.wake_time(ends, values, ENABLE_S)
    expected = ends[ends >= ENABLE_S + 3 * tau][0] - ENABLE_S
    assert time == pytest.approx(expected)
    assert final == pytest.approx(16e-6, rel=1e-6)


def test_half_current_is_not_awake():
    ends, values = samples(lambda t: 8e-6 if t < 12e-9 else 16e-6)
    time, _ = wake.wake_time(ends, values, ENABLE_S)
    assert time == pytest.approx(ends[ends > 12e-9][0] - ENABLE_S)
    assert time > 9e-9


def test_current_awake_at_once():
    ends, values = samples(lambda t: 0.0 if t < ENABLE_S else 16e-6)
    time, _ = wake.wake_time(ends, values, ENABLE_S)
    assert time == pytest.approx(ends[ends > ENABLE_S][0] - ENABLE_S)


def test_doubling_at_the_end_fails():
    ends, values = samples(lambda t: 8e-6 if t < 27e-9 else 16e-6)
    with pytest.raises(pumpsim.BenchError):
        wake.wake_time(ends, values, ENABLE_S)


def test_garbled_samples_fail():
    ends, values = samples(lambda t: 16e-6)
    with pytest.raises(pumpsim.BenchError):
        wake.wake_time(ends, values[:-1], ENABLE_S)
    broken = values.copy()
    broken[5] = np.nan
    with pytest.raises(pumpsim.BenchError):
        wake.wake_time(ends, broken, ENABLE_S)
    with pytest.raises(pumpsim.BenchError):
        wake.wake_time(ends[::-1], values, ENABLE_S)
    with pytest.raises(pumpsim.BenchError):
        wake.wake_time(ends, -values, ENABLE_S)
    with pytest.raises(pumpsim.BenchError):
        wake.wake_time(ends, values, ends[-3])


def test_pulse_samples_take_the_second_half_of_each_pulse():
    # A current of 10 uA over the first 40% of each pulse and 20 uA after it.
    time = np.linspace(0, 5e-9, 5001)
    phase = (time - wake.UP_DELAY_S) % wake.PERIOD_S
    current = np.where(phase < 0.4 * wake.PULSE_S, 10e-6, 20e-6)
    ends, values = wake.pulse_samples(time, current, wake.UP_DELAY_S, 4)
    assert values == pytest.approx([20e-6] * 4, rel=1e-3)
    assert ends[1] - ends[0] == pytest.approx(wake.PERIOD_S)
    with pytest.raises(pumpsim.BenchError):
        wake.pulse_samples(time, current, wake.UP_DELAY_S, 6)


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    assert wake.window_mean(time, 2 * time, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(pumpsim.BenchError):
        wake.window_mean(time, time, 1.5, 2.5)
