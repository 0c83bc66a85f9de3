import json

import pytest

from revel import trim


# KNOWN CODES

def test_centred_error_loads_its_code():
    # Balance at DAC code 20.4: both passes keep c = 10, and the load is 10 + 10 + 1.
    result = trim.trim(2.2, 0.5)
    assert (result["first"], result["second"], result["code"]) == (10, 10, 21)
    assert result["residual_pct"] == pytest.approx(-0.3)
    assert not result["fail"] and not result["end_code"]


def test_sign_of_error_moves_code_down():
    result = trim.trim(-2.2, 0.5)
    assert result["code"] == 11
    assert result["residual_pct"] == pytest.approx(0.3)


def test_step_of_twice_the_size_halves_the_code_offset():
    small = trim.trim(4.5, 0.5)["code"] - trim.MID_CODE
    large = trim.trim(4.5, 1.0)["code"] - trim.MID_CODE
    assert (small, large) == (9, 5)


def test_residual_stays_within_one_code():
    for untrimmed in (-4.0, -1.3, 0.0, 0.37, 2.9, 5.1):
        result = trim.trim(untrimmed, 0.55)
        assert abs(result["residual_pct"]) <= 0.55 + 1e-12


# CLOCK ERROR

def test_clock_error_cancels_between_passes():
    # Balance at DAC code 19: the passes find 8 and 10 with the clock error, 9 and 9 without.
    plain = trim.trim(1.5, 0.5)
    shifted = trim.trim(1.5, 0.5, clock_error_pct=0.8)
    assert (shifted["first"], shifted["second"]) == (8, 10)
    assert shifted["code"] == plain["code"] == 19
    assert shifted["residual_pct"] == pytest.approx(0.0)


def test_clock_error_sign_swaps_the_passes():
    plus = trim.trim(1.5, 0.5, clock_error_pct=0.8)
    minus = trim.trim(1.5, 0.5, clock_error_pct=-0.8)
    assert (plus["first"], plus["second"]) == (minus["second"], minus["first"])


# ENDS OF THE RANGE

def test_error_beyond_the_dac_fails():
    high = trim.trim(12.0, 0.5)
    low = trim.trim(-12.0, 0.5)
    assert high["fail"] and high["end_code"] and high["first"] == 15
    assert low["fail"] and low["end_code"] and low["first"] == 0


def test_end_code_inside_the_dac_does_not_fail():
    # Balance at DAC code 30.4 lies inside the last interval, so the end compare asks down.
    result = trim.trim(7.2, 0.5)
    assert result["first"] == 15 and result["end_code"] and not result["fail"]


# MONTE CARLO

def test_monte_carlo_counts_misses_both_ways():
    tight = trim.monte_carlo(0.5, 0.5, 0.0, samples=400, seed=3)
    wide = trim.monte_carlo(0.5, 6.0, 0.0, samples=400, seed=3)
    assert tight["miss_share"] == 0.0
    assert wide["miss_share"] > 0.2
    assert wide["run_of_10_miss_chance"] > wide["miss_share"]
    assert wide["run_of_50_miss_chance"] >= wide["run_of_10_miss_chance"]


def test_monte_carlo_is_fixed_by_its_seed():
    first = trim.monte_carlo(0.55, 0.95, 0.8, samples=200, seed=7)
    again = trim.monte_carlo(0.55, 0.95, 0.8, samples=200, seed=7)
    assert first == again


# BAD INPUT

@pytest.mark.parametrize("step", [0.0, -0.5, float("nan")])
def test_bad_step_fails(step):
    with pytest.raises(trim.TrimError):
        trim.trim(1.0, step)


def test_bad_sigma_fails():
    with pytest.raises(trim.TrimError):
        trim.monte_carlo(0.5, float("nan"), 0.8)
    with pytest.raises(trim.TrimError):
        trim.monte_carlo(0.5, -1.0, 0.8)


def test_parameter_file_without_step_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corner": "tt", "dcc": {"settle_ns": 40.0}}))
    with pytest.raises(trim.TrimError):
        trim.step_from_parameters(path)
    path.write_text("{ not json")
    with pytest.raises(trim.TrimError):
        trim.step_from_parameters(path)
    assert trim.main(["--params", str(path), "--sigma-pct", "1.0"]) == 1
