import json

import pytest

from revel import trim


STEP = 0.5


def untrimmed_for(balance_code, step=STEP):
    """Untrimmed error (%) of a part whose detectors balance at DAC value balance_code."""
    return step * (balance_code - trim.MID_CODE)


# NEAREST CODE

@pytest.mark.parametrize("half_codes", range(0, 63))
def test_balance_on_every_code_and_half_code_loads_the_nearest_code(half_codes):
    balance = half_codes / 2
    result = trim.trim(untrimmed_for(balance), STEP)
    # A balance on code 0 ties the end compare at DAC 0, which may go either way, and so may a
    # tie on a half code.
    assert balance == 0 or not result["fail"]
    assert abs(result["code"] - balance) <= 0.5
    assert abs(result["residual_pct"]) <= 0.5 * STEP + 1e-12


def test_balanced_part_loads_mid_code_and_its_neighbours_their_own():
    # Design review DR-20: a part balanced at 16.0 must load 16, and at 17.0 load 17.
    assert [trim.trim(untrimmed_for(b), STEP)["code"] for b in (15.0, 16.0, 17.0, 18.0)] == [15, 16, 17, 18]


def test_passes_use_grids_one_code_apart():
    # Balance at 16.0: pass 1 keeps 7 (thresholds up to 14.5), pass 2 keeps 8 (up to 15.5).
    result = trim.trim(untrimmed_for(16.0), STEP)
    assert (result["first"], result["second"], result["code"]) == (7, 8, 16)
    assert trim.trial_dac(8, swapped=False) == 16.5 and trim.trial_dac(8, swapped=True) == 15.5


def test_sign_of_error_moves_code_down():
    assert trim.trim(2.2, STEP)["code"] == 20
    assert trim.trim(-2.2, STEP)["code"] == 12


def test_step_of_twice_the_size_halves_the_code_offset():
    small = trim.trim(4.5, 0.5)["code"] - trim.MID_CODE
    large = trim.trim(4.5, 1.0)["code"] - trim.MID_CODE
    assert (small, large) == (9, 4)


def test_residual_stays_within_one_code():
    for untrimmed in (-4.0, -1.3, 0.0, 0.37, 2.9, 5.1):
        for clock_error in (-0.7, 0.0, 0.45):
            result = trim.trim(untrimmed, 0.55, clock_error_pct=clock_error)
            assert abs(result["residual_pct"]) < 0.55


# CLOCK ERROR AND COMPARATOR OFFSET

@pytest.mark.parametrize("clock_error", [-0.7, -0.3, 0.2, 0.65])
@pytest.mark.parametrize("offset", [-0.35, 0.0, 0.4])
def test_clock_error_and_offset_cancel_on_every_code(clock_error, offset):
    # Both errors move the passes' balances by up to 2.1 codes, so codes 3 to 28 keep both
    # passes within the DAC's reach.
    for code in range(3, 29):
        result = trim.trim(untrimmed_for(code), STEP, clock_error_pct=clock_error, offset_pct=offset)
        assert result["code"] == code and not result["fail"]
        half = trim.trim(untrimmed_for(code + 0.5), STEP, clock_error_pct=clock_error, offset_pct=offset)
        assert half["code"] in (code, code + 1)


def test_offset_moves_the_passes_apart_and_cancels_in_the_load():
    plain = trim.trim(untrimmed_for(19.0), STEP)
    plus = trim.trim(untrimmed_for(19.0), STEP, offset_pct=0.8)
    minus = trim.trim(untrimmed_for(19.0), STEP, offset_pct=-0.8)
    assert (plus["first"], plus["second"]) != (plain["first"], plain["second"])
    assert (plus["first"], minus["first"]) != (plain["first"], plain["first"])
    assert plus["code"] == minus["code"] == plain["code"] == 19


def test_clock_error_sign_swaps_the_pass_balances():
    plus = trim.trim(untrimmed_for(19.0), STEP, clock_error_pct=0.8)
    minus = trim.trim(untrimmed_for(19.0), STEP, clock_error_pct=-0.8)
    # pass 2 tries one code lower than pass 1, so the swapped passes differ by one code
    assert plus["first"] - minus["second"] in (0, 1) and minus["first"] - plus["second"] in (0, 1)
    assert plus["code"] == minus["code"] == 19


# ENDS OF THE RANGE

def test_error_beyond_the_dac_fails():
    high = trim.trim(untrimmed_for(36.0), STEP)
    low = trim.trim(untrimmed_for(-4.0), STEP)
    assert high["fail"] and high["end_code"] and high["first"] == 15 and high["code"] == 31
    assert low["fail"] and low["end_code"] and low["first"] == 0 and low["code"] == 0


def test_end_compare_sits_at_the_reach_of_the_dac():
    # The top compare is at DAC 31.5, half a code above code 31, and the bottom one at DAC 0.
    assert not trim.trim(untrimmed_for(31.4), STEP)["fail"]
    assert trim.trim(untrimmed_for(31.6), STEP)["fail"]
    assert not trim.trim(untrimmed_for(0.1), STEP)["fail"]
    assert trim.trim(untrimmed_for(-0.1), STEP)["fail"]


def test_end_code_inside_the_dac_does_not_fail():
    # Balance at 29.8 with the clock error: pass 1 sees 30.7, ends on 15 and its compare at
    # 31.5 finds the balance inside.
    result = trim.trim(untrimmed_for(29.8), STEP, clock_error_pct=-0.45)
    assert result["first"] == 15 and result["end_code"] and not result["fail"]
    assert result["code"] == 30


def test_bottom_threshold_of_pass_one_loads_code_one_and_zero():
    one = trim.trim(untrimmed_for(0.8), STEP)
    zero = trim.trim(untrimmed_for(0.2), STEP)
    assert (one["first"], one["code"], one["fail"]) == (0, 1, False)
    assert (zero["first"], zero["code"], zero["fail"]) == (0, 0, False)
    assert zero["compares"] == one["compares"] + 1


def test_compares_of_a_trim_in_the_middle():
    # the discarded strobe and two passes of four
    assert trim.trim(untrimmed_for(16.0), STEP)["compares"] == 9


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
