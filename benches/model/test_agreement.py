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


def test_overdamped_response_has_peak_and_recovery_but_no_crossing():
    times = np.arange(0, 200e-9, PERIOD_S)
    errors = -1e-9 * (np.exp(-times / 60e-9) - np.exp(-times / 10e-9))
    result = agreement.features(times, errors)
    peak_time = math.log(6) * 60e-9 * 10e-9 / 50e-9
    assert result["peak_time_s"] == pytest.approx(peak_time, abs=PERIOD_S)
    assert result["peak_s"] < 0
    assert result["zero_crossing_s"] is None and result["overshoot_pct"] is None
    # exp(-t/60) - exp(-t/10) peaks at 0.58 near 21.5 ns and falls to half that near 74 ns
    assert result["recovery_s"] == pytest.approx(74.0e-9, rel=0.01)


def test_phase_step_recovers_at_half_its_first_error():
    times = np.arange(0, 400e-9, PERIOD_S)
    result = agreement.features(times, 0.2e-9 * np.exp(-times / 50e-9))
    assert result["peak_time_s"] == 0
    assert result["recovery_s"] == pytest.approx(50e-9 * math.log(2), rel=0.03)


def record(peak, recovery, crossing, overshoot, settle, end=400e-9):
    return {"peak_s": peak, "recovery_s": recovery, "zero_crossing_s": crossing, "overshoot_pct": overshoot,
            "settle_s": settle, "end_s": end}


def test_differences_and_worst_in_both_orders():
    slow = record(1.0e-9, 30e-9, 60e-9, 20.0, 300e-9)
    fast = record(0.8e-9, 33e-9, 50e-9, 26.0, None)
    found = agreement.differences(fast, slow)
    assert found == pytest.approx({"peak": 25.0, "recovery": 100 * 3 / 33, "zero_crossing": 20.0,
                                   "overshoot": 6.0, "settle": 25.0})
    found = agreement.differences(slow, fast)
    assert found == pytest.approx({"peak": 20.0, "recovery": 10.0, "zero_crossing": 100 / 6,
                                   "overshoot": 6.0, "settle": 100 / 3})
    assert agreement.worst({"a": 3.0, "b": 7.0}) == (7.0, "b")
    assert agreement.worst({"a": 7.0, "b": 3.0}) == (7.0, "a")


def test_peak_of_the_wrong_sign_differs_by_over_100_percent():
    found = agreement.differences(record(1e-9, None, None, None, None), record(-0.5e-9, None, None, None, None))
    assert found == pytest.approx({"peak": 150.0})


def test_a_crossing_in_one_record_only_is_a_lower_bound():
    crossing = record(1e-9, 30e-9, 60e-9, 10.0, None, end=150e-9)
    none = record(1e-9, 30e-9, None, None, None, end=150e-9)
    assert agreement.differences(crossing, none)["zero_crossing"] == pytest.approx(150.0)
    assert agreement.differences(none, crossing)["zero_crossing"] == pytest.approx(60.0)
    assert "overshoot" not in agreement.differences(crossing, none)


@pytest.mark.parametrize("damage", ["nan", "short", "unsorted", "flat"])
def test_unusable_records_fail(damage):
    times, errors = damped(1e-9)
    if damage == "nan":
        errors[5] = math.nan
    elif damage == "short":
        times, errors = times[:3], errors[:3]
    elif damage == "unsorted":
        times[[3, 4]] = times[[4, 3]]
    else:
        errors = np.zeros_like(times)
    with pytest.raises(agreement.ResponseError):
        agreement.features(times, errors)
    with pytest.raises(agreement.ResponseError):
        agreement.worst({})
