import math

import numpy as np
import pytest

from revel import jitter

CARRIER = 3.25e9
GRID = np.logspace(3, 9, 61)


# INTEGRAL

def test_flat_phase_noise_gives_its_closed_form():
    level = -100.0
    expected = math.sqrt(2 * 1e-10 * (125e6 - 10e3)) / (2 * math.pi * CARRIER)
    got = jitter.phase_noise_jitter_s(GRID, np.full(GRID.size, level), CARRIER)
    assert got == pytest.approx(expected, rel=1e-9)


def test_twenty_decibel_slope_gives_its_closed_form():
    level, corner = -90.0, 1e6
    phase_noise = level - 20 * np.log10(GRID / corner)
    variance = 2 * 10 ** (level / 10) * corner ** 2 * (1 / 10e3 - 1 / 125e6)
    expected = math.sqrt(variance) / (2 * math.pi * CARRIER)
    assert jitter.phase_noise_jitter_s(GRID, phase_noise, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_points_follow_the_power_law():
    density = 1e-30 * (1e6 / GRID) ** 3
    low, high = 12.3e3, 97.1e6
    expected = 1e-30 * 1e18 / 2 * (low ** -2 - high ** -2)
    assert jitter.integrate(GRID, density, low, high) == pytest.approx(expected, rel=1e-9)


def test_jitter_scales_with_the_carrier_period():
    phase_noise = np.full(GRID.size, -110.0)
    fast = jitter.phase_noise_jitter_s(GRID, phase_noise, CARRIER)
    slow = jitter.phase_noise_jitter_s(GRID, phase_noise, CARRIER / 2)
    assert slow == pytest.approx(2 * fast, rel=1e-12)


def test_a_factor_of_two_in_frequency_is_caught():
    phase_noise = -90.0 - 20 * np.log10(GRID / 1e6)
    right = jitter.phase_noise_jitter_s(GRID, phase_noise, CARRIER)
    wrong = jitter.phase_noise_jitter_s(GRID * 2, phase_noise, CARRIER, 20e3, 250e6)
    assert abs(wrong / right - 1) > 0.4


def test_a_swapped_sign_is_caught():
    assert jitter.phase_noise_jitter_s(GRID, np.full(GRID.size, -130.0), CARRIER) < 1e-12
    assert jitter.phase_noise_jitter_s(GRID, np.full(GRID.size, 130.0), CARRIER) > 1.0


def test_phase_noise_and_timing_density_round_trip():
    timing = jitter.timing_density(np.array([-80.0, -120.0]), CARRIER)
    assert jitter.phase_noise_dbc(timing, CARRIER) == pytest.approx([-80.0, -120.0])


# BAD INPUT

@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e9], [1e-30]),
    ([1e9, 1e3], [1e-30, 1e-30]),
    ([1e3, 1e9], [1e-30, float("nan")]),
    ([1e3, 1e9], [1e-30, -1e-30]),
    ([0.0, 1e9], [1e-30, 1e-30]),
    ([1e3], [1e-30]),
    ([1e3, "x"], [1e-30, 1e-30]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequency, density, 2e3, 1e8)


def test_band_outside_the_data_fails():
    with pytest.raises(jitter.JitterError):
        jitter.integrate(np.logspace(5, 9, 9), np.ones(9), 10e3, 125e6)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(GRID, np.ones(GRID.size), 1e6, 1e5)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("# f  L\n1e3 -80\n1e4 minus-ninety\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e3 -80 3\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(short)
    good = tmp_path / "good.txt"
    good.write_text("# offset, density\n1e3, 2e-30\n1e4 1e-31\n")
    frequency, density = jitter.read_spectrum(good)
    assert list(frequency) == [1e3, 1e4] and list(density) == [2e-30, 1e-31]


# OSCILLATOR AND LOOP

def test_oscillator_rates_of_a_constant_sensitivity():
    h, white, flicker = 2e3, 1e-22, 4e-20
    white_rate, flicker_rate = jitter.oscillator_rates(
        np.full((1, 8), h), np.full((1, 8), white), np.full((1, 8, 3), flicker))
    assert white_rate[0] == pytest.approx(h ** 2 * white)
    assert flicker_rate[0] == pytest.approx(np.full(3, h ** 2 * flicker))


def test_sensitivity_with_no_mean_passes_no_flicker():
    phase = np.arange(16) / 16
    h = np.sin(2 * np.pi * phase)[None, :]
    _, flicker_rate = jitter.oscillator_rates(h, np.ones_like(h), np.ones((1, 16, 2)))
    assert np.all(flicker_rate < 1e-30)


def test_free_running_white_rate_gives_twenty_decibels_a_decade():
    density = jitter.free_running(np.array([1e5, 1e6]), 1e-15)
    assert 10 * math.log10(density[0] / density[1]) == pytest.approx(20.0)


def test_loop_shaping_passes_reference_noise_in_band_and_ring_noise_out_of_band():
    closed, error = jitter.loop_shaping(np.array([1e4, 1e-4]))
    assert closed[0] == pytest.approx(1, abs=1e-3) and error[0] < 1e-7
    assert closed[1] < 1e-7 and error[1] == pytest.approx(1, abs=1e-3)


def test_pump_timing_scales_white_by_duty_and_slow_noise_by_its_square():
    white = jitter.pump_timing(1e-22, 0.0, 100e-12, 250e6, 20e-6)
    slow = jitter.pump_timing(0.0, 1e-22, 100e-12, 250e6, 20e-6)
    duty = 100e-12 * 250e6
    assert white == pytest.approx(duty * 1e-22 / (250e6 * 20e-6) ** 2)
    assert slow == pytest.approx(duty * white)
    with pytest.raises(jitter.JitterError):
        jitter.pump_timing(1e-22, 0.0, 5e-9, 250e6, 20e-6)


def test_shares_add_up():
    parts = {"a": np.full(GRID.size, 1e-30), "b": np.full(GRID.size, 3e-30)}
    each, total, share = jitter.shares(parts, GRID)
    assert total == pytest.approx(math.sqrt(each["a"] ** 2 + each["b"] ** 2))
    assert share["a"] + share["b"] == pytest.approx(1.0)
    assert share["b"] == pytest.approx(0.75)
