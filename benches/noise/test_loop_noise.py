import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import isf  # noqa: E402
import loop_noise  # noqa: E402

CARRIER = 3.25e9


# BAND SWITCHES

def test_switch_to_supply_passes_its_capacitor_share():
    capacitors = dict.fromkeys(loop_noise.SWITCH_NODES, 1e-18)
    capacitors["yb1"] = 10e-15
    devices = {"NPB1": ("yb1", "band1", "VDD", "VDD", "pmos_lvt", "")}
    g = 1e-3
    share = loop_noise.switch_transfer(devices, {"NPB1": g}, capacitors, CARRIER)["NPB1"]
    omega_c = 2 * math.pi * CARRIER * 10e-15
    assert share == pytest.approx(omega_c / abs(g + 1j * omega_c), rel=1e-3)


def test_switch_between_floating_band_nodes_passes_nothing():
    capacitors = dict.fromkeys(loop_noise.SWITCH_NODES, 5e-15)
    devices = {"NPBC1": ("zbc1", "band1", "yc1", "VDD", "pmos_lvt", "")}
    share = loop_noise.switch_transfer(devices, {"NPBC1": 1e-3}, capacitors, CARRIER)["NPBC1"]
    assert share < 1e-6


def test_band_capacitors_need_every_band_node():
    text = ".subckt ring vpr vnr band0 band1 band2 out VDD VSS\nC1A n1 xa1 {4.43f*cfactor} m=1\n.ends\n"
    with pytest.raises(loop_noise.LoopNoiseError):
        loop_noise.band_capacitors(text, {"cfactor": 1.0, "rfactor": 1.0})


def test_band_capacitors_take_the_corner_factor():
    lines = [f"C{k} n1 {node} {{2f*cfactor}} m=1" for k, node in enumerate(sorted(loop_noise.SWITCH_NODES))]
    text = ".subckt ring a\n" + "\n".join(lines) + "\n.ends\n"
    found = loop_noise.band_capacitors(text, {"cfactor": 1.2, "rfactor": 1.0})
    assert all(value == pytest.approx(2.4e-15) for value in found.values())


# NOISE CONTRIBUTIONS

def test_grouped_sums_device_totals_and_skips_components():
    raw = {"onoise_spectrum": np.ones(3), "onoise_n.xvi.npd_1": np.full(3, 2.0),
           "onoise_n.xvi.npd_1_id": np.full(3, 1.5), "onoise_n.xvi.npd_1_1overf": np.full(3, 0.5),
           "onoise_r.xvi.rfix": np.full(3, 1.0), "onoise_r.xvi.rfix_thermal": np.full(3, 1.0),
           "onoise_n.xbias.n1_1": np.full(3, 4.0)}
    sums = loop_noise.grouped(raw, {"vi": ["n.xvi.", "r.xvi."], "bias": ["n.xbias."]})
    assert list(sums["vi"]) == [3.0, 3.0, 3.0] and list(sums["bias"]) == [4.0, 4.0, 4.0]
    with pytest.raises(loop_noise.LoopNoiseError):
        loop_noise.grouped(raw, {"pump": ["n.xcp."]})


def test_filter_thermal_noise_falls_to_the_capacitor_divider():
    low = loop_noise.thermal_check(8e3, 11e-12, 0.35e-12, 25.0, np.array([1.0]))[0]
    kt4r = 4 * loop_noise.BOLTZMANN * 298.15 * 8e3
    assert low == pytest.approx(kt4r * (11 / 11.35) ** 2, rel=1e-6)


# KICK READ-OUT

def synthetic_run(shifts, period=307.7e-12):
    """Edges of n1, n2 and n3 in both directions, each moved by the sum of the kicks before it."""
    times, nodes = isf.schedule(period, len(shifts))
    stop = times[-1] + (isf.SPACING + 1) * period
    first = isf.SETTLE_S - 3 * period
    count = int((stop - first) / period) + 2
    table = {"time": None}
    grid = np.arange(first, stop, period / 50)
    table["time"] = grid
    ramp = period / 10
    for node, delay in (("xring.n1", 0.0), ("xring.n2", 2 / 3), ("xring.n3", 1 / 3)):
        rises = first + (np.arange(count) + delay) * period
        rises = rises + np.array([sum(s for t, s in zip(times, shifts) if t < edge) for edge in rises])
        knots, levels = [], []
        for rise in rises:
            knots += [rise - ramp, rise + ramp, rise + period / 2 - ramp, rise + period / 2 + ramp]
            levels += [0.0, 0.7, 0.7, 0.0]
        table[f"v({node})"] = np.interp(grid, knots, levels)
    return table, {"times": times, "nodes": nodes, "charge_c": 1e-16}, period


def test_phase_steps_recover_known_shifts():
    shifts = [0.2e-12, -0.1e-12, 0.05e-12, 0.3e-12, -0.25e-12, 0.0]
    table, kicks, period = synthetic_run(shifts)
    steps = isf.phase_steps(table, 0.35, kicks, period)
    assert np.allclose(steps["shift_s"], shifts, atol=0.02e-12)
    assert steps["period_s"] == pytest.approx(period, rel=1e-3)


def test_fourier_fit_returns_a_smooth_periodic_function():
    phase = np.arange(16) / 16
    value = 1 + 2 * np.cos(2 * np.pi * phase) - 0.5 * np.sin(4 * np.pi * phase)
    coefficients = isf.fourier_fit(phase, value, 6)
    assert isf.fourier_eval(coefficients, np.array([0.1]))[0] == pytest.approx(
        1 + 2 * np.cos(0.2 * np.pi) - 0.5 * np.sin(0.4 * np.pi))
