import json
import math
import pathlib

import numpy as np
import pytest

from revel import cp_table, model

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def synthetic(up_a=25e-6, down_a=None, r1=8e3, c1=11e-12, c2=0.35e-12, delay=0.0):
    """A loop with a straight ring curve of 4.8 GHz/V in every band and flat pump currents."""
    vctrl = [0.2, 0.3, 0.4, 0.5]
    down_a = up_a if down_a is None else down_a
    return model.validate({
        "generator": "tests/test_model.py",
        "vdd": 0.7,
        "ring": {"vctrl": vctrl,
                 "freq_hz": {str(b): [1.0e9 * 1.17 ** b + 4.8e9 * (v - 0.2) for v in vctrl] for b in range(8)}},
        "pump": {"vctrl": [0.2, 0.35, 0.5],
                 "up_a": {str(c): [up_a * c / 5] * 3 for c in range(1, 16)},
                 "down_a": {str(c): [down_a * c / 5] * 3 for c in range(1, 16)}},
        "pfd": {"reset_pulse_s": 40e-12},
        "filter": {"r1_ohm": r1, "c1_f": c1, "c2_f": c2},
        "preset": {"levels_v": [0.25, 0.35, 0.45]},
        "divider": {"delay_s": delay if delay else 1e-15},
    })


# LINEAR SAMPLED LOOP

def test_continuous_limit():
    # a 100 kHz loop against a 250 MHz reference, zero a fifth and pole six times the bandwidth away
    loop_filter = {"r1_ohm": 20e3, "c1_f": 0.4e-9, "c2_f": 13.3e-12}
    icp, kvco, n = 0.08e-6, 5e9, 13
    numerator, denominator = model.open_loop(icp, kvco, n, loop_filter)
    sampled = model.margins(numerator, denominator)
    continuous = model.continuous_margins(icp, kvco, n, loop_filter)
    assert continuous[0] == pytest.approx(100e3, rel=0.1)
    assert sampled[0] == pytest.approx(continuous[0], rel=2e-3)
    assert sampled[1] == pytest.approx(continuous[1], abs=0.3)


def test_sampling_costs_margin_as_bandwidth_nears_reference():
    loop_filter = {"r1_ohm": 8e3, "c1_f": 11e-12, "c2_f": 0.35e-12}
    gaps = []
    for icp in (4e-6, 16e-6, 64e-6):
        sampled = model.margins(*model.open_loop(icp, 5e9, 13, loop_filter))
        continuous = model.continuous_margins(icp, 5e9, 13, loop_filter)
        gaps.append(continuous[1] - sampled[1])
    assert gaps[0] < gaps[1] < gaps[2]
    assert gaps[2] > 5


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_bandwidth_follows_pump_current(factor):
    # zero and pole far from the crossing, where the crossing is proportional to Icp
    loop_filter = {"r1_ohm": 10e3, "c1_f": 200e-12, "c2_f": 0.2e-12}
    base = model.margins(*model.open_loop(4e-6, 5e9, 10, loop_filter))[0]
    moved = model.margins(*model.open_loop(4e-6 * factor, 5e9, 10, loop_filter))[0]
    assert moved / base == pytest.approx(factor, rel=0.02)


def test_operating_point_reads_the_band_gain():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    assert point["kvco_hz_per_v"] == pytest.approx(4.8e9, rel=1e-3)
    assert model.ring_frequency(params, 6, point["vctrl"]) == pytest.approx(3.25e9, rel=1e-6)
    assert point["icp_a"] == pytest.approx(25e-6)
    assert model.operating_point(params, 8, 7, 5) is None


def test_step_response_settles():
    numerator, denominator = model.open_loop(25e-6, 5e9, 13, {"r1_ohm": 8e3, "c1_f": 11e-12, "c2_f": 0.35e-12})
    response = model.step_response(numerator, denominator, 400)
    assert response[0] == 0
    assert np.all(np.abs(response[-50:] - 1) < 1e-3)
    assert response.max() < 1.5


# TIME-DOMAIN LOOP

def test_time_domain_loop_follows_the_linear_loop():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    loop = model.SampledLoop(params, 13, 6, 5, point["vctrl"], phase_s=20e-12)
    errors = np.array([loop.step()["phase_error_s"] for _ in range(120)])
    numerator, denominator = model.open_loop(point["icp_a"], point["kvco_hz_per_v"], 13, params["filter"])
    expected = 20e-12 * (1 - model.step_response(numerator, denominator, 120))
    assert np.max(np.abs(errors - expected)) < 1.5e-12
    assert abs(errors[-1]) < 0.5e-12


def test_lagging_feedback_raises_vctrl():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    late = model.SampledLoop(params, 13, 6, 5, point["vctrl"], phase_s=100e-12).step()
    early = model.SampledLoop(params, 13, 6, 5, point["vctrl"], phase_s=-100e-12).step()
    assert late["phase_error_s"] == pytest.approx(100e-12, abs=2e-12)
    assert early["phase_error_s"] == pytest.approx(-100e-12, abs=2e-12)
    assert late["vctrl"] > point["vctrl"] + 1e-3 > early["vctrl"] + 2e-3


def test_pump_mismatch_leaves_a_static_offset_of_the_right_sign():
    # up 10% stronger: the feedback edge must settle early so that down pulses make up the charge
    params = synthetic(up_a=27.5e-6, down_a=25e-6)
    point = model.operating_point(params, 13, 6, 5)
    loop = model.SampledLoop(params, 13, 6, 5, point["vctrl"], phase_s=0.0)
    errors = [loop.step()["phase_error_s"] for _ in range(400)]
    expected = -40e-12 * 2.5 / 25
    assert errors[-1] == pytest.approx(expected, rel=0.1)


def test_frequency_step_pulls_in():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    loop = model.SampledLoop(params, 13, 6, 5, point["vctrl"] - 0.03, phase_s=1e-9)
    results = [loop.step() for _ in range(300)]
    assert results[-1]["freq_hz"] == pytest.approx(3.25e9, rel=1e-4)
    assert abs(results[-1]["phase_error_s"]) < 1e-12


# TABLE

def test_cp_table_round_trip(tmp_path):
    codes = [(index * 7) % 16 for index in range(48)]
    path = tmp_path / "cp_table_pkg.sv"
    path.write_text(cp_table.package(codes, "tests/test_model.py"))
    assert model.read_cp_table(path) == codes
    assert model.cp_code(9, 3, table=path) == codes[11]
    assert model.cp_code(13, 7, table=path) == codes[47]


def test_chosen_code_follows_n_over_kvco():
    params = synthetic()
    low = model.choose_code(params, 8, 2, 9e6)
    high = model.choose_code(params, 13, 6, 9e6)
    assert high > low


def test_table_raises_small_codes_to_least(monkeypatch):
    picks = iter([3, 12] + [9] * 46)
    monkeypatch.setattr(model, "choose_code", lambda *args: next(picks))
    codes = cp_table.table(synthetic())
    assert codes[:2] == [cp_table.LEAST_CODE, 12]
    assert min(codes) == cp_table.LEAST_CODE


def test_committed_table_reads():
    codes = model.read_cp_table(model.CP_TABLE)
    assert len(codes) == 48
    assert "Generated by revel/cp_table.py" in model.CP_TABLE.read_text().splitlines()[0]


def test_committed_table_meets_least_code():
    assert min(model.read_cp_table(model.CP_TABLE)) >= cp_table.LEAST_CODE


# PARAMETER FILES

@pytest.mark.parametrize("name", ["params_tt.json", "params_ss.json", "params_ff.json"])
def test_committed_parameters_load(name):
    params = model.load_parameters(CASES / name)
    assert params["generator"] == "benches/model/model_bench.py"
    assert params["corner"] == name[7:9]
    assert model.preset_voltage(params, 1) < model.preset_voltage(params, 2) < model.preset_voltage(params, 3)
    low, high = model.band_window(params, 0)
    assert 0 < low < high


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_file_fails():
    with pytest.raises(model.ParameterError):
        model.load_parameters(CASES / "params_garbled.json")


@pytest.mark.parametrize("damage", ["no_pump", "nan_ring", "short_curve", "no_generator", "falling_presets"])
def test_incomplete_parameters_fail(damage):
    data = json.loads((CASES / "params_tt.json").read_text())
    if damage == "no_pump":
        del data["pump"]
    elif damage == "nan_ring":
        data["ring"]["freq_hz"]["3"][1] = float("nan")
    elif damage == "short_curve":
        data["pump"]["up_a"]["7"] = data["pump"]["up_a"]["7"][:-1]
    elif damage == "no_generator":
        del data["generator"]
    else:
        data["preset"]["levels_v"] = data["preset"]["levels_v"][::-1]
    with pytest.raises(model.ParameterError):
        model.validate(data)


def test_preset_level_out_of_range():
    with pytest.raises(ValueError):
        model.preset_voltage(synthetic(), 0)
    assert math.isclose(model.preset_voltage(synthetic(), 3), 0.45)
