import math

import pytest

import ring_bench


def test_target_band_takes_larger_margin_in_both_orders():
    result = {"vctrl": [0.2, 0.5], "freq_hz": {4: [2.0e9, 3.4e9], 5: [2.3e9, 3.8e9]}}
    ends = {4: (2.0e9, 3.4e9), 5: (2.3e9, 3.8e9)}
    band, gain = ring_bench.target_band(result, ends, 3.25e9)
    assert band == 5
    assert gain == pytest.approx(5e9)
    swapped = {5: (2.0e9, 3.4e9), 4: (2.3e9, 3.8e9)}
    result["freq_hz"] = {5: [2.0e9, 3.4e9], 4: [2.3e9, 3.8e9]}
    assert ring_bench.target_band(result, swapped, 3.25e9)[0] == 4


def test_target_band_none_when_no_band_holds_it():
    result = {"vctrl": [0.2, 0.5], "freq_hz": {0: [1.0e9, 1.5e9]}}
    band, gain = ring_bench.target_band(result, {0: (1.0e9, 1.5e9)}, 3.25e9)
    assert band is None
    assert math.isnan(gain)
