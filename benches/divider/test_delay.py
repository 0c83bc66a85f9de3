import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import delay  # noqa: E402
from revel import measure  # noqa: E402

INPUT_HZ = 3.25e9
STEP_S = 1e-12


def square(period, high, start, stop, rise_s=10e-12):
    """Trapezoid train from 0 to 1 with the given period, high time and first rising edge."""
    time = np.arange(0, stop, STEP_S)
    phase = np.mod(time - start, period)
    value = np.clip(phase / rise_s, 0, 1) * (phase < high) + np.clip(1 - (phase - high) / rise_s, 0, 1) * (phase >= high)
    value[time < start] = 0
    return time, value


@pytest.mark.parametrize("lag_s", [30e-12, 95e-12])
def test_known_delay(lag_s):
    ratio, period = 8, 1 / INPUT_HZ
    time, fin = square(period, period / 2, 0.0, 40e-9)
    _, fbclk = square(ratio * period, 4 * period, lag_s, 40e-9)
    found = delay.edge_delay(time, fin, fbclk, 0.5, ratio, INPUT_HZ, skipped=1)
    assert found == pytest.approx(lag_s, abs=1.5e-12)


def test_wrong_ratio_fails():
    period = 1 / INPUT_HZ
    time, fin = square(period, period / 2, 0.0, 40e-9)
    _, fbclk = square(9 * period, 4 * period, 30e-12, 40e-9)
    with pytest.raises(measure.MeasureError):
        delay.edge_delay(time, fin, fbclk, 0.5, 8, INPUT_HZ, skipped=1)


def test_missing_feedback_fails():
    period = 1 / INPUT_HZ
    time, fin = square(period, period / 2, 0.0, 40e-9)
    with pytest.raises(measure.MeasureError):
        delay.edge_delay(time, fin, np.zeros_like(fin), 0.5, 8, INPUT_HZ, skipped=1)


def test_header_without_supply_fails():
    with pytest.raises(measure.MeasureError):
        delay.supply("* tt\n.temp 25\n")
    assert delay.supply(".param vdd=0.665\n") == 0.665
