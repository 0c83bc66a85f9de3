import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT)]

import cold_start  # noqa: E402


def test_cold_start_at_tt_lies_between_the_fixed_sequence_and_the_budget(tmp_path):
    # Bias wait, five counts, preset, four lock windows, trim and corrector settling take
    # about 2.3 us at N = 8, and 0.5 us more where the lock count restarts once. The start-up
    # budget sums to 3.3 us.
    time_us = cold_start.cold_start_us(ROOT / "tests" / "cases" / "params_tt.json", tmp_path, ratios=[8])
    assert 1.8 < time_us < 3.3


def test_unreadable_parameters_fail(tmp_path):
    with pytest.raises(RuntimeError):
        cold_start.cold_start_us(ROOT / "tests" / "cases" / "params_garbled.json", tmp_path, ratios=[8])
