import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT)]

import icarus  # noqa: E402
import plant  # noqa: E402
import reset  # noqa: E402
import run  # noqa: E402
import trim_timing  # noqa: E402
from revel import model  # noqa: E402


# CP_CODE TABLE THROUGH YOSYS

def test_flat_table_reads_every_entry_in_order(tmp_path):
    assert icarus.flat_table(tmp_path, CASES / "cp_table_ramp.sv") == [i % 16 for i in range(48)]


def test_flat_table_of_the_design_matches_the_model_reader(tmp_path):
    assert icarus.flat_table(tmp_path) == model.read_cp_table(icarus.CP_TABLE)


def test_flat_package_holds_entry_zero_in_the_low_bits(tmp_path):
    text = icarus.flat_package(tmp_path, CASES / "cp_table_ramp.sv").read_text()
    value = int(text.split("192'h")[1].split(";")[0], 16)
    assert value & 0xF == 0 and (value >> 4) & 0xF == 1 and (value >> 188) == 47 % 16


def test_short_or_missing_table_fails(tmp_path):
    with pytest.raises(icarus.BuildError):
        icarus.flat_table(tmp_path, CASES / "cp_table_short.sv")
    with pytest.raises(icarus.BuildError):
        icarus.flat_table(tmp_path, CASES / "no_such_table.sv")


# COCOTB RESULTS

def test_results_list_passes_failures_and_errors():
    cases = run.read_results(CASES / "logic_results.xml")
    assert [(name, passed) for name, passed, _ in cases] == [
        ("every_n_tt_8", True), ("band_gap_fails", False), ("refclk_missing", False)]
    assert cases[1][2] == "fail not asserted within 12 us"


def test_missing_or_empty_results_fail():
    with pytest.raises(RuntimeError):
        run.read_results(CASES / "no_such_results.xml")
    with pytest.raises(RuntimeError):
        run.read_results(CASES / "logic_results_empty.xml")


# RESET LOG

def test_reset_log_gives_unknown_outputs_and_table():
    unknown, entries = reset.parse((CASES / "reset_log_two_unknown.txt").read_text())
    assert unknown == ["cp_code", "band"]
    assert entries == [(5 * i) % 16 for i in range(48)]


def test_garbled_reset_logs_fail():
    for name in ("reset_log_short_table.txt", "reset_log_miscounted.txt"):
        with pytest.raises(ValueError):
            reset.parse((CASES / name).read_text())
    with pytest.raises(ValueError):
        reset.parse("")


def test_reset_test_finds_a_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, rtl)
    top = rtl / "revel_ctrl.sv"
    text = top.read_text()
    assert "if (!ref_rst_n) band <= BAND_RESET;" in text
    top.write_text(text.replace("if (!ref_rst_n) band <= BAND_RESET;", "if (!ref_rst_n) ;"))
    unknown, _ = reset.run(tmp_path / "run", rtl=rtl)
    assert "band" in unknown and "cp_code" in unknown


# PLANT

def strobe(comparator, dac, swap, settle_ns, start_ns=100.0, previous_dac=None):
    """Decision of a strobe settle_ns after the DAC moved to dac (from previous_dac), with the
    one-shot fired by a strobe that fell as the code changed."""
    comparator.observe(0.0, 16.0, 0, 0, 0)
    comparator.observe(start_ns - 50.0, previous_dac if previous_dac is not None else dac, swap, 1, 0)
    comparator.observe(start_ns - 4.0, previous_dac if previous_dac is not None else dac, swap, 1, 1)
    comparator.observe(start_ns, dac, swap, 1, 0)
    return comparator.observe(start_ns + settle_ns, dac, swap, 1, 1)


def test_comparator_follows_the_balance_and_swap():
    # Balance 23 without the swap, 17 with it. The comparator's inputs are exchanged in the swap,
    # so its output there is high below the balance.
    assert strobe(plant.Comparator(imbalance_codes=20.0, clock_error_codes=3.0), 22.5, 0, 40.0)
    assert not strobe(plant.Comparator(imbalance_codes=20.0, clock_error_codes=3.0), 23.5, 0, 40.0)
    assert not strobe(plant.Comparator(imbalance_codes=20.0, clock_error_codes=3.0), 16.5, 1, 40.0)
    assert strobe(plant.Comparator(imbalance_codes=20.0, clock_error_codes=3.0), 17.5, 1, 40.0)


def test_comparator_offset_takes_opposite_signs_in_the_two_passes():
    # 40 mV is about a sixth of a code after 30 ns of integration. It lowers the unswapped
    # balance and raises the swapped one.
    for offset, first, second in ((0.0, True, True), (0.04, False, False)):
        assert strobe(plant.Comparator(imbalance_codes=16.1, clock_error_codes=0.0, offset_v=offset),
                      16.0, 0, 40.0) == first
        assert strobe(plant.Comparator(imbalance_codes=15.9, clock_error_codes=0.0, offset_v=offset),
                      16.0, 1, 40.0) == second


def test_comparator_strobed_during_the_reset_sees_a_tie():
    assert strobe(plant.Comparator(imbalance_codes=2.0, clock_error_codes=0.0, tie_up=True), 16.5, 0, 4.0)
    assert not strobe(plant.Comparator(imbalance_codes=30.0, clock_error_codes=0.0, tie_up=False), 16.5, 0, 4.0)


def test_comparator_strobed_before_the_detectors_settle_follows_the_old_code(monkeypatch):
    # Eight codes down from a trial that asked up, with the balance 0.3 code under the new trial.
    # Detectors of 5 ns still carry the step when the one-shot ends, which those of 2 ns do not.
    monkeypatch.setattr(plant, "DETECTOR_TAU_NS", 5.0)
    settled = plant.Comparator(imbalance_codes=16.2, clock_error_codes=0.0)
    assert not strobe(settled, 16.5, 0, 40.0, previous_dac=8.5)
    hasty = plant.Comparator(imbalance_codes=16.2, clock_error_codes=0.0)
    assert strobe(hasty, 16.5, 0, 14.0, previous_dac=8.5)


def test_first_trial_without_a_reset_carries_the_kick():
    # cal rises with no strobe before the first decision: a balance 0.1 code above the trial
    # still reads down 20 ns later, and up 44 ns later once the kick has recovered.
    def first(settle_ns):
        comparator = plant.Comparator(imbalance_codes=16.6, clock_error_codes=0.0)
        comparator.observe(0.0, 16.0, 0, 0, 0)
        comparator.observe(100.0, 16.5, 0, 1, 0)
        return comparator.observe(100.0 + settle_ns, 16.5, 0, 1, 1)
    assert not first(20.0)
    assert first(44.0)


def test_trim_in_time_loads_the_nearest_code_and_fails_when_strobed_early():
    settled = trim_timing.run_trim(plant.Comparator(imbalance_codes=17.0, clock_error_codes=0.9), 10)
    assert (settled["code"], settled["fail"], settled["compares"]) == (17, False, 9)
    early = trim_timing.run_trim(plant.Comparator(imbalance_codes=17.0, clock_error_codes=0.9), 1)
    assert early["fail"] or early["code"] != 17


def test_preset_follows_the_time_constant_of_the_corner():
    for corner, tau in (("tt", 5.48e-9), ("ss", 8.13e-9), ("ff", 3.25e-9)):
        params = model.load_parameters(CASES / f"params_{corner}.json")
        assert model.preset_tau_s(params) == pytest.approx(tau, rel=1e-3)
        assert plant.Plant(None, params)._decay == pytest.approx(math.exp(-4e-9 / tau), rel=1e-3)


def test_parameters_without_a_preset_time_constant_fail():
    data = json.loads((CASES / "params_tt.json").read_text())
    del data["preset"]["tau_s"]
    with pytest.raises(model.ParameterError):
        plant.Plant(None, model.validate(data))
    for garbled in (-5e-9, "8 ns", None):
        data["preset"]["tau_s"] = garbled
        with pytest.raises(model.ParameterError):
            model.validate(data)


def test_pump_compliance_ends_each_current_at_its_rail():
    params = model.load_parameters(CASES / "params_tt.json")
    bounded = plant.with_pump_compliance(params)
    low, high = params["ring"]["vctrl"][0], params["ring"]["vctrl"][-1]
    grid = bounded["pump"]["vctrl"]
    for code in bounded["pump"]["up_a"]:
        up, down = bounded["pump"]["up_a"][code], bounded["pump"]["down_a"][code]
        assert up[-1] == 0 and down[0] == 0
        assert up[-2] > 0 and down[1] > 0
    assert grid[0] < low and grid[-1] > high and grid[1] == low and grid[-2] == high


def test_windows_place_each_band():
    params = model.load_parameters(CASES / "params_tt.json")
    windows = plant.geometric_windows(1.97e9, 1.15, 1.21)
    shaped = plant.with_windows(params, windows)
    for band, (low, high) in enumerate(windows):
        assert model.band_window(shaped, band) == pytest.approx((low, high), rel=1e-12)
    assert windows[1][0] == pytest.approx(1.97e9 * 1.15)
