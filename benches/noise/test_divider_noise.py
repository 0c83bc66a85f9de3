import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import divider_noise  # noqa: E402


# WHITE NOISE

def test_flat_noise_gives_the_known_sigma():
    h = 2e4
    white = 1e-23
    points = 10
    step = 1e-12
    effective = np.full((1, points), h)
    sigma = divider_noise.white_sigma(effective, np.full((1, points), white), step)
    assert sigma == pytest.approx(np.sqrt(h ** 2 * white / 2 * points * step))


def test_devices_add_in_power():
    effective = np.array([[1e4, 1e4], [2e4, 0.0]])
    white = np.full((2, 2), 4e-24)
    sigma = divider_noise.white_sigma(effective, white, 1e-12)
    assert sigma ** 2 == pytest.approx((2 * 1e8 + 4e8) * 4e-24 / 2 * 1e-12)


def test_white_psd_is_flat_at_twice_the_variance_over_the_edge_rate():
    frequencies = np.array([1e4, 1e6, 125e6])
    psd = divider_noise.white_psd(50e-15, 250e6, frequencies)
    assert np.allclose(psd, 2 * (50e-15) ** 2 / 250e6)
    with pytest.raises(divider_noise.NoiseInputError):
        divider_noise.white_psd(50e-15, 250e6, np.array([200e6]))


# FLICKER NOISE

def test_flicker_gives_the_known_timing_psd():
    h = 3e4
    points = 8
    step = 1e-12
    frequencies = np.array([1e4, 1e5, 1e6])
    spectrum = 1e-13 / frequencies  # A^2/Hz
    flicker = np.broadcast_to(spectrum, (1, points, 3))
    psd = divider_noise.flicker_psd(np.full((1, points), h), flicker, step)
    assert np.allclose(psd, (h * np.sqrt(spectrum) * points * step) ** 2)


def test_flicker_of_opposite_sensitivities_cancels():
    flicker = np.full((1, 2, 1), 1e-18)
    psd = divider_noise.flicker_psd(np.array([[1e4, -1e4]]), flicker, 1e-12)
    assert psd[0] == pytest.approx(0.0, abs=1e-60)


# BAD INPUTS

@pytest.mark.parametrize("effective, white", [
    (np.array([[np.nan, 1.0]]), np.ones((1, 2))),
    (np.ones((1, 2)), np.array([[1.0, np.inf]])),
    (np.ones((1, 2)), np.array([[1.0, -1.0]])),
    (np.ones((1, 2)), np.ones((1, 3))),
    (np.ones((0, 2)), np.ones((0, 2))),
])
def test_white_rejects_bad_inputs(effective, white):
    with pytest.raises(divider_noise.NoiseInputError):
        divider_noise.white_sigma(effective, white, 1e-12)


def test_flicker_rejects_bad_inputs():
    with pytest.raises(divider_noise.NoiseInputError):
        divider_noise.flicker_psd(np.ones((1, 2)), np.ones((1, 3, 4)), 1e-12)
    with pytest.raises(divider_noise.NoiseInputError):
        divider_noise.flicker_psd(np.ones((1, 2)), np.full((1, 2, 4), np.nan), 1e-12)


def test_sensitivity_needs_finite_kicks():
    with pytest.raises(divider_noise.NoiseInputError):
        divider_noise.sensitivity_on(np.arange(5) * 1e-12, np.array([]), np.array([]))
    with pytest.raises(divider_noise.NoiseInputError):
        divider_noise.sensitivity_on(np.arange(5) * 1e-12, np.array([1e-12]), np.array([np.nan]))


def test_integrated_rms_of_a_flat_psd():
    frequencies = np.linspace(1e4, 125e6, 11)
    rms = divider_noise.integrated_rms(frequencies, np.full(11, 1e-36), 1e4, 125e6)
    assert rms == pytest.approx(np.sqrt(1e-36 * (125e6 - 1e4)))
    with pytest.raises(divider_noise.NoiseInputError):
        divider_noise.integrated_rms(frequencies, np.full(11, np.nan), 1e4, 125e6)


# KICK RUNS

def test_shifts_against_the_unkicked_cycles():
    cycles = [None, 0, 1, None, 2, None]
    values = np.array([10.0, 12.0, 9.0, 10.2, 13.0, 9.8]) * 1e-12
    shift, floor, reference = divider_noise.shifts(values, cycles)
    assert reference == pytest.approx(10e-12)
    assert np.allclose(shift, np.array([2.0, -1.0, 3.0]) * 1e-12)
    assert floor == pytest.approx(0.2e-12)
    with pytest.raises(divider_noise.KickError):
        divider_noise.shifts(values[:3], cycles[:3])


def test_sensitivity_is_linear_between_kicks_and_padded_to_zero():
    grid = np.arange(0, 13) * 1e-12
    values = divider_noise.sensitivity_on(grid, np.array([4e-12, 8e-12]), np.array([2.0, 4.0]), step=2e-12)
    assert values[4] == pytest.approx(2.0) and values[6] == pytest.approx(3.0)
    assert values[3] == pytest.approx(1.0) and values[2] == pytest.approx(0.0)
    assert values[10] == pytest.approx(0.0) and values[12] == 0.0


def test_schedule_leads_and_closes_each_group_with_an_unkicked_cycle():
    kicks = divider_noise.flatten({"a": (1e-18, (1, 2, 3))})
    cycles, anchors = divider_noise.schedule(kicks, list(range(10)), 1, group=2)
    assert cycles == [None, 0, 1, None, 2, None]
    assert list(anchors) == [1, 2, 3, 4, 5, 6]
    assert divider_noise.counted_cycles(kicks, group=2) == len(cycles)


def test_kick_carries_its_charge():
    line = divider_noise.kick_lines([10e-12], ["n1"], [3e-18])[0]
    points = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(3e-18)


def test_cubic_crossing_of_a_coarse_edge():
    time = np.arange(0, 40) * 1.5e-12
    value = 0.35 * (1 + np.tanh((time - 20.3e-12) / 4e-12))
    crossing = divider_noise.crossings(time, value, 0.35, "rise")
    assert crossing.size == 1
    assert crossing[0] == pytest.approx(20.3e-12, abs=5e-15)


def test_sensitivity_of_separate_edges_does_not_bridge_the_gap():
    grid = np.arange(0, 61) * 1e-12
    values = divider_noise.sensitivity_on(grid, np.array([10e-12, 50e-12]), np.array([1.0, 2.0]),
                                          step=2e-12, gap=10e-12)
    assert values[10] == pytest.approx(1.0) and values[50] == pytest.approx(2.0)
    assert values[30] == 0.0
