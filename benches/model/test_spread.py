import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import spread  # noqa: E402
from revel import model  # noqa: E402
from test_model import synthetic  # noqa: E402

NOMINAL = {8: (10e-6, 10e-6), 12: (20e-6, 20e-6)}


def seeds():
    # 0.9, 1.0 and 1.1 of nominal have a mean of 1 and a sample sigma of exactly 0.1
    base = np.array([0.9, 1.0, 1.1])
    return {code: (base * up, base * down) for code, (up, down) in NOMINAL.items()}


# SPREAD

def test_spread_known_answer():
    found = spread.code_spread(NOMINAL, seeds())
    assert found[8]["up"] == pytest.approx((1.0, 0.1))
    assert found[12]["down"] == pytest.approx((1.0, 0.1))
    assert spread.current_factors(found)[8] == pytest.approx((0.7, 1.3))


def test_spread_is_relative_to_the_nominal():
    nominal = {code: (2 * up, 2 * down) for code, (up, down) in NOMINAL.items()}
    found = spread.code_spread(nominal, seeds())
    assert found[8]["up"] == pytest.approx((0.5, 0.05))
    assert spread.current_factors(found)[8] == pytest.approx((0.35, 0.65))


@pytest.mark.parametrize("wide", ["up", "down"])
def test_widest_side_in_both_orders(wide):
    seeded = seeds()
    up, down = seeded[12]
    # spread one side of code 12 twice as wide about the same mean
    widened = (up - up.mean()) * 2 + up.mean() if wide == "up" else (down - down.mean()) * 2 + down.mean()
    seeded[12] = (widened, down) if wide == "up" else (up, widened)
    found = spread.code_spread(NOMINAL, seeded)
    assert spread.worst_sigma(found) == pytest.approx((0.2, 12, wide))
    assert spread.current_factors(found)[12] == pytest.approx((0.4, 1.6))
    assert spread.current_factors(found)[8] == pytest.approx((0.7, 1.3))


@pytest.mark.parametrize("up_scale, down_scale", [(0.8, 1.2), (1.2, 0.8)])
def test_factors_take_the_lower_and_higher_side(up_scale, down_scale):
    seeded = seeds()
    up, down = seeded[8]
    seeded[8] = (up * up_scale, down * down_scale)
    factors = spread.current_factors(spread.code_spread(NOMINAL, seeded))
    assert factors[8] == pytest.approx((0.8 * 0.7, 1.2 * 1.3))


@pytest.mark.parametrize("damage", ["missing code", "one seed", "nan", "zero nominal", "negative", "no down"])
def test_spread_rejects_damage(damage):
    nominal, seeded = dict(NOMINAL), seeds()
    if damage == "missing code":
        del seeded[12]
    elif damage == "one seed":
        seeded[8] = (seeded[8][0][:1], seeded[8][1][:1])
    elif damage == "nan":
        seeded[8][0][1] = math.nan
    elif damage == "zero nominal":
        nominal[8] = (0.0, 10e-6)
    elif damage == "negative":
        seeded[8][1][0] = -9e-6
    elif damage == "no down":
        nominal[8] = (10e-6,)
    with pytest.raises(spread.SpreadError):
        spread.code_spread(nominal, seeded)


def test_a_spread_past_zero_fails():
    found = {8: {"up": (1.0, 0.4), "down": (1.0, 0.1)}}
    with pytest.raises(spread.SpreadError):
        spread.current_factors(found)


# BANDWIDTH AT THE ENDS

def nominal_points(params, codes=(8, 12)):
    points = []
    for code, (n, band) in zip(codes, [(13, 7), (8, 0)]):
        point = model.operating_point(params, n, band, code)
        assert point is not None
        points.append(point)
    return points


def test_ends_equal_a_pump_of_scaled_current():
    params = synthetic()
    points = nominal_points(params)
    ends = spread.end_points(params, points, {8: (0.5, 2.0), 12: (1.0, 1.0)})
    half = model.operating_point(synthetic(up_a=12.5e-6), 13, 7, 8)
    double = model.operating_point(synthetic(up_a=50e-6), 13, 7, 8)
    assert ends["low"][0]["bandwidth_hz"] == pytest.approx(half["bandwidth_hz"], rel=1e-9)
    assert ends["high"][0]["bandwidth_hz"] == pytest.approx(double["bandwidth_hz"], rel=1e-9)
    assert ends["low"][1]["bandwidth_hz"] == pytest.approx(points[1]["bandwidth_hz"], rel=1e-9)
    assert ends["low"][0]["bandwidth_hz"] < points[0]["bandwidth_hz"] < ends["high"][0]["bandwidth_hz"]
    # the nominal parameters are left as they were
    assert params["pump"]["up_a"][8] == synthetic()["pump"]["up_a"][8]


def test_figures_pick_the_least_low_end_and_greatest_high_end():
    params = synthetic()
    points = nominal_points(params)
    found = spread.code_spread(NOMINAL, seeds())
    # nominal bandwidths are 17.9 MHz (N = 13, code 8) and 40.0 MHz (N = 8, code 12)
    for factors, slow, fast in (({8: (0.5, 1.1), 12: (1.0, 1.0)}, 13, 8), ({8: (1.0, 3.0), 12: (0.3, 1.0)}, 8, 13)):
        ends = spread.end_points(params, points, factors)
        figures, _ = spread.figures(found, ends)
        assert figures["bw_min_minus3sigma_n"] == slow
        assert figures["bw_max_plus3sigma_n"] == fast
        assert figures["bw_min_minus3sigma_mhz"] == pytest.approx(
            min(p["bandwidth_hz"] for p in ends["low"]) / 1e6)
        assert figures["bw_max_plus3sigma_mhz"] == pytest.approx(
            max(p["bandwidth_hz"] for p in ends["high"]) / 1e6)
    assert figures["pump_sigma_pct"] == pytest.approx(10.0)


def test_ends_need_every_code_of_the_points():
    params = synthetic()
    with pytest.raises(spread.SpreadError):
        spread.end_points(params, nominal_points(params), {8: (0.7, 1.3)})
