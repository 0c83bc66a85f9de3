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

def test_comparator_follows_the_balance_and_swap():
    comparator = plant.Comparator(imbalance_codes=20.0, clock_error_codes=3.0)
    assert comparator.decide(22, swap=0) and not comparator.decide(24, swap=0)
    assert comparator.decide(16, swap=1) and not comparator.decide(18, swap=1)


def test_comparator_breaks_ties_both_ways_and_holds_its_rails():
    assert plant.Comparator(imbalance_codes=16.0, clock_error_codes=0.0, tie_up=True).decide(16, 0)
    assert not plant.Comparator(imbalance_codes=16.0, clock_error_codes=0.0, tie_up=False).decide(16, 0)
    railed = plant.Comparator(imbalance_codes=40.0, clock_error_codes=0.0, offset_v=0.2, rails_v=(0.0, 0.7))
    assert railed.decide(0, 0) and railed.decide(31, 0)
    beyond = plant.Comparator(imbalance_codes=40.0, clock_error_codes=0.0, offset_v=0.4, rails_v=(0.0, 0.7))
    assert not beyond.decide(31, 0)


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
