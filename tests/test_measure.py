import math
import pathlib

import numpy as np
import pytest

from revel import measure

CASES = pathlib.Path(__file__).parent / "cases"


def pulse_train(period, duty, cycles, edge=5e-12, delay=0.0, step=1e-12, high=0.7, invert=False):
    """Trapezoidal clock with 50%-level duty exactly `duty` (a fraction)."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    width = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - width + edge / 2) / edge, 0, 1)
    shape = np.where(phase < period - edge / 2, rise - fall, (phase - period + edge / 2) / edge)
    value = high * np.clip(shape, 0, 1)
    return time, (high - value) if invert else value


# CROSSINGS AND FREQUENCY

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])
    assert measure.crossings(time, value, 0.25, "both") == pytest.approx([0.25, 2.75])


def test_mean_weights_samples_by_time():
    # 1 V for 99 ms in dense samples, a 1 ms ramp to 0 V, then one long 0 V step to 1 s: the
    # time average is 0.0995 V, while a plain mean of the samples would give 0.98 V.
    time = np.concatenate([np.linspace(0.0, 0.1, 101), [1.0]])
    value = np.concatenate([np.ones(100), [0.0, 0.0]])
    assert measure.mean(time, value) == pytest.approx(0.0995, rel=1e-9)
    time, value = pulse_train(1e-9, 0.3, 10, edge=1e-12)
    assert measure.mean(time, value) == pytest.approx(0.3 * 0.7, rel=1e-3)


def test_mean_rejects_bad_traces():
    with pytest.raises(measure.MeasureError):
        measure.mean([1.0, 1.0], [0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.mean([0.0, 1.0], [0.0, float("nan")])


def test_frequency_of_known_clock():
    time, value = pulse_train(1 / 3.25e9, 0.5, 40)
    assert measure.frequency(time, value, 0.35) == pytest.approx(3.25e9, rel=1e-4)
    time, value = pulse_train(1 / 1.625e9, 0.5, 20)
    assert measure.frequency(time, value, 0.35) == pytest.approx(1.625e9, rel=1e-4)


# DUTY

@pytest.mark.parametrize("duty", [0.35, 0.5, 0.65])
def test_duty_of_known_train(duty):
    time, value = pulse_train(1 / 3.25e9, duty, 30, delay=20e-12)
    assert measure.duty(time, value, 0.35) == pytest.approx(100 * duty, abs=0.05)
    assert measure.duty(time, value, 0.35, polarity="low") == pytest.approx(100 * (1 - duty), abs=0.05)


@pytest.mark.parametrize("duty", [0.35, 0.65])
def test_duty_of_inverted_train(duty):
    time, value = pulse_train(1 / 2.0e9, duty, 30, delay=40e-12, invert=True)
    assert measure.duty(time, value, 0.35) == pytest.approx(100 * (1 - duty), abs=0.05)
    assert measure.duty(time, value, 0.35, polarity="low") == pytest.approx(100 * duty, abs=0.05)


def test_duty_needs_a_whole_cycle():
    time, value = pulse_train(1e-9, 0.5, 1)
    with pytest.raises(measure.MeasureError):
        measure.duty(time, value, 0.35)


def test_duty_rejects_flat_trace():
    with pytest.raises(measure.MeasureError):
        measure.duty(np.linspace(0, 1e-9, 50), np.zeros(50), 0.35)


# PHASE AND LOCK

def test_phase_error_sign_and_size():
    reference = np.arange(10) * 4e-9 + 1e-9
    assert measure.phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert measure.phase_errors(reference, reference - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_lock_on_settling_error():
    reference = np.arange(40) * 4e-9
    error = 500e-12 * np.exp(-np.arange(40) / 4.0)
    result = measure.lock(reference, reference + error)
    assert result["locked"]
    first = int(np.argmax(np.abs(error) <= 20e-12))
    assert result["lock_time"] == pytest.approx(reference[first])
    assert result["held_cycles"] == 40 - first


def test_no_lock_with_steady_error():
    reference = np.arange(30) * 4e-9
    result = measure.lock(reference, reference + 25e-12)
    assert not result["locked"] and result["lock_time"] is None


def test_slipped_cycle_breaks_lock():
    reference = np.arange(30) * 4e-9
    feedback = np.delete(reference + 5e-12, 25)
    assert measure.slips(reference, feedback)[25]
    assert not measure.lock(reference, feedback)["locked"]
    extra = np.sort(np.append(reference + 5e-12, reference[26] + 1.5e-9))
    assert not measure.lock(reference, extra)["locked"]


def test_lock_counts_held_cycles():
    reference = np.arange(30) * 4e-9
    feedback = reference.copy()
    feedback[21] += 50e-12
    result = measure.lock(reference, feedback)
    assert result["held_cycles"] == 8 and not result["locked"]


# WORST CASES

def test_worst_in_both_orders():
    assert measure.worst([48.9, 51.3]) == (51.3, 1)
    assert measure.worst([51.3, 48.9]) == (51.3, 0)
    assert measure.worst([48.2, 51.3], against=50) == (48.2, 0)
    assert measure.worst([51.3, 48.2], against=50) == (48.2, 1)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([50.0, math.nan])


# BAD INPUT

def test_bad_traces_raise():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, math.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, edge="up")


def test_read_wrdata():
    data = measure.read_wrdata(CASES / "wrdata_good.txt", ["v(ref)", "v(fb)"])
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert data["v(ref)"] == pytest.approx([0, 0.7, 0])
    assert data["v(fb)"] == pytest.approx([0.7, 0, 0.7])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_noheader.txt", "wrdata_absent.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["v(ref)", "v(fb)"])


def test_read_wrdata_rejects_missing_vector():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_good.txt", ["v(ref)", "v(clkout)"])
