import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agreement  # noqa: E402

PERIOD_S = 4e-9
RING_S = 200e-9
DECAY_S = 100e-9


def damped(amplitude, stop_s=600e-9):
    times = np.arange(0, stop_s, PERIOD_S)
    return times, amplitude * np.exp(-times / DECAY_S) * np.cos(2 * math.pi * times / RING_S)


def first_trough():
    w, a = 2 * math.pi / RING_S, 1 / DECAY_S
    time = (math.pi - math.atan(a / w)) / w
    return 100 * math.exp(-a * time) * abs(math.cos(w * time))


@pytest.mark.parametrize("amplitude", [1e-9, -0.3e-9])
def test_damped_ring_features(amplitude):
    result = agreement.features(*damped(amplitude))
    assert result["peak_s"] == pytest.approx(amplitude)
    assert result["zero_crossing_s"] == pytest.approx(RING_S / 4, rel=0.01)
    assert result["overshoot_pct"] == pytest.approx(first_trough(), rel=0.02)
    assert 250e-9 < result["settle_s"] < 310e-9


def test_features_measure_from_the_first_sample():
    times, errors = damped(1e-9)
    result = agreement.features(times + 1e-6, errors)
    assert result["zero_crossing_s"] == pytest.approx(RING_S / 4, rel=0.01)


def test_short_record_has_no_settling():
    assert agreement.features(*damped(1e-9, stop_s=200e-9))["settle_s"] is None


def test_frequency_step_peak_comes_first():
    # error that grows, then swings through zero: the crossing is taken after the peak
    times = np.arange(0, 400e-9, PERIOD_S)
    errors = 1e-9 * np.sin(2 * math.pi * times / 300e-9) * np.exp(-times / 150e-9)
    result = agreement.features(times, errors)
    assert result["peak_time_s"] > 0
    assert result["zero_crossing_s"] == pytest.approx(150e-9, rel=0.01)


def test_differences_and_worst_in_both_orders():
    slow = {"zero_crossing_s": 60e-9, "overshoot_pct": 20.0, "settle_s": 300e-9}
    fast = {"zero_crossing_s": 50e-9, "overshoot_pct": 26.0, "settle_s": None}
    found = agreement.differences(fast, slow)
    assert found == pytest.approx({"zero_crossing": 20.0, "overshoot": 6.0})
    assert agreement.worst({"a": 3.0, "b": 7.0}) == (7.0, "b")
    assert agreement.worst({"a": 7.0, "b": 3.0}) == (7.0, "a")


@pytest.mark.parametrize("damage", ["nan", "short", "unsorted", "no_crossing", "flat"])
def test_unusable_records_fail(damage):
    times, errors = damped(1e-9)
    if damage == "nan":
        errors[5] = math.nan
    elif damage == "short":
        times, errors = times[:3], errors[:3]
    elif damage == "unsorted":
        times[[3, 4]] = times[[4, 3]]
    elif damage == "no_crossing":
        errors = 1e-9 * np.exp(-times / DECAY_S)
    else:
        errors = np.zeros_like(times)
    with pytest.raises(agreement.ResponseError):
        agreement.features(times, errors)
    with pytest.raises(agreement.ResponseError):
        agreement.worst({})
