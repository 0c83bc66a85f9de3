import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corrector_noise as noise  # noqa: E402

TAU = np.linspace(0.0, 20e-12, 2001)


# WHITE NOISE

def test_flat_noise_on_a_flat_sensitivity():
    h = np.full(TAU.shape, 2e4)
    s_white = np.full(TAU.shape, 1e-22)
    variance = noise.white_variance(TAU, h, s_white)
    assert variance == pytest.approx(2e4 ** 2 * 1e-22 / 2 * 20e-12, rel=1e-9)


def test_white_psd_carries_the_variance_up_to_half_the_edge_rate():
    frequencies = np.linspace(1e3, 1.625e9, 4001)
    psd = noise.white_psd(1e-26, 3.25e9, frequencies)
    assert psd[0] == pytest.approx(2e-26 / 3.25e9)
    assert np.trapezoid(psd, frequencies) == pytest.approx(1e-26, rel=1e-5)


def test_white_psd_refuses_offsets_above_half_the_rate():
    with pytest.raises(noise.NoiseEstimateError):
        noise.white_psd(1e-26, 3.25e9, np.array([1e6, 2e9]))


def test_integrated_rms_of_a_flat_psd():
    frequencies = np.logspace(4, math.log10(125e6), 4001)
    rms = noise.integrated_rms(frequencies, np.full(frequencies.shape, 4e-35))
    assert rms == pytest.approx(math.sqrt(4e-35 * (125e6 - 1e4)), rel=1e-4)


# FLICKER NOISE

def test_flicker_moves_every_edge_alike():
    frequencies = np.array([1e4, 1e5, 1e6])
    h = np.full(TAU.shape, -3e4)
    s_flicker = np.outer(np.full(TAU.shape, 1e-16), 1 / frequencies)
    psd = noise.flicker_psd(TAU, h, s_flicker)
    expected = (3e4 * 20e-12) ** 2 * 1e-16 / frequencies
    assert psd == pytest.approx(expected, rel=1e-9)


def test_flicker_of_opposite_sensitivities_cancels():
    h = np.where(TAU < 10e-12, 1e4, -1e4)
    s_flicker = np.full((TAU.size, 1), 1e-20)
    assert noise.flicker_psd(TAU, h, s_flicker)[0] < 1e-6 * (1e4 * 20e-12) ** 2 * 1e-20


# INPUT CHECKS

@pytest.mark.parametrize("bad", ["nan", "short", "negative"])
def test_bad_white_input_raises(bad):
    h = np.full(TAU.shape, 1e4)
    s_white = np.full(TAU.shape, 1e-22)
    if bad == "nan":
        h[7] = np.nan
    elif bad == "short":
        s_white = s_white[:-1]
    else:
        s_white[3] = -1e-22
    with pytest.raises(noise.NoiseEstimateError):
        noise.white_variance(TAU, h, s_white)


def test_bad_flicker_input_raises():
    h = np.full(TAU.shape, 1e4)
    with pytest.raises(noise.NoiseEstimateError):
        noise.flicker_psd(TAU, h, np.full((TAU.size - 1, 2), 1e-20))
    with pytest.raises(noise.NoiseEstimateError):
        noise.flicker_psd(TAU, h, np.full((TAU.size, 2), np.inf))
    with pytest.raises(noise.NoiseEstimateError):
        noise.flicker_psd(TAU, h, np.empty((0, 2)))


def test_tau_must_rise():
    with pytest.raises(noise.NoiseEstimateError):
        noise.white_variance(TAU[::-1], np.ones(TAU.shape), np.ones(TAU.shape))


# SENSITIVITY CURVE

def test_curve_interpolates_and_falls_to_zero_beyond_each_run():
    grid = np.arange(0.0, 100e-12, 1e-12)
    tau = np.array([20e-12, 30e-12, 40e-12])
    h = np.array([1.0, 3.0, 2.0])
    result = noise.curve(tau, h, grid, 12e-12)
    assert result[25] == pytest.approx(2.0)
    assert result[15] == pytest.approx(0.5)
    assert result[45] == pytest.approx(1.0)
    assert result[5] == 0.0 and result[60] == 0.0


def test_curve_refuses_missing_samples():
    with pytest.raises(noise.NoiseEstimateError):
        noise.curve(np.array([]), np.array([]), TAU, 12e-12)
    with pytest.raises(noise.NoiseEstimateError):
        noise.curve(np.array([1e-12, np.nan]), np.array([1.0, 2.0]), TAU, 12e-12)


# KICKS

def test_paired_runs_remove_the_common_shift():
    kicks = {"charge": np.array([2e-18, 3e-18]), "node": ["a", "b"]}
    common = np.array([40e-15, -25e-15])
    true = np.array([100e-15, -60e-15])

    def run(sign):
        rows = np.column_stack([[0, 1], [30e-12, 50e-12], common + sign * true])
        return {"samples": {edge: rows for edge in noise.EDGES}}

    samples, largest, common_rms = noise.paired_sensitivity(run(1.0), run(-1.0), kicks)
    assert samples["rise"]["a"][0][1] == pytest.approx(100e-15 / 2e-18)
    assert samples["fall"]["b"][0][1] == pytest.approx(-60e-15 / 3e-18)
    assert largest["rise"] == pytest.approx(100e-15)
    assert common_rms == pytest.approx(math.sqrt((40e-15 ** 2 + 25e-15 ** 2) / 2))


def test_kick_source_carries_the_charge():
    kicks = {"time": np.array([1e-9, 2e-9]), "node": ["n1", "n1"], "charge": np.array([4e-18, -4e-18])}
    lines = noise.kick_lines(kicks)
    source = [line for line in lines if line.startswith("ikick")]
    assert len(source) == 1
    numbers = [float(word) for word in source[0].split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.trapezoid(np.clip(currents, 0, None), times) == pytest.approx(4e-18, rel=1e-6)


def test_cubic_crossing_between_coarse_points():
    time = np.arange(0.0, 20e-12, 1.5e-12)
    value = 0.35 + 0.05e12 * (time - 7.3e-12) + 1e33 * (time - 7.3e-12) ** 3
    crossing = noise.fine_crossings(time, value, 0.35, "rise")
    assert crossing == pytest.approx([7.3e-12], abs=1e-18)


# DUTY LOOP

def test_closed_loop_factor_at_low_offsets():
    frequencies = np.array([1e3, 1e4])
    gain = np.full(frequencies.shape, 1000.0 + 0j)
    factor = noise.closed_loop_factor(frequencies, gain, 0.25, 1e-15, -1.6)
    assert factor[0] == pytest.approx(1 / (1 + 1000 * 1.0 * 1.6) ** 2, rel=1e-6)


def test_closed_loop_factor_refuses_positive_feedback():
    frequencies = np.array([1e3, 1e4])
    with pytest.raises(noise.NoiseEstimateError):
        noise.closed_loop_factor(frequencies, np.full(2, -1000.0 + 0j), 0.25, 2e-9, -1.6)
    with pytest.raises(noise.NoiseEstimateError):
        noise.closed_loop_factor(frequencies, np.array([1000.0, np.nan]), 0.25, 2e-9, -1.6)
