import numpy as np
import pytest

import preset_leak
import pumpsim

VOLTAGES = [0.25, 0.35, 0.45]


def sweep(vc1_current, vctrl_current, tap=0.35):
    """Rows as the deck writes them: vc1 fastest, then the source currents and the three taps."""
    rows = []
    for vctrl in VOLTAGES:
        for vc1 in VOLTAGES:
            rows.append([vc1, vc1_current(vc1, vctrl), vctrl_current(vc1, vctrl), tap, tap + 0.01, tap + 0.02])
    return np.array(rows)


def test_worst_leak_and_its_point():
    rows = sweep(lambda vc1, vctrl: -1e-9 * vc1, lambda vc1, vctrl: 2e-11 * vctrl)
    found = preset_leak.summarize(rows, VOLTAGES)
    assert found["vc1_leak_a"] == pytest.approx(0.45e-9)
    assert found["vc1_leak_at_v"] == pytest.approx([0.45, 0.25])
    assert found["vctrl_leak_a"] == pytest.approx(-0.9e-11)
    assert found["vctrl_leak_at_v"][1] == pytest.approx(0.45)
    assert found["idle_tap_min_v"] == pytest.approx(0.35)
    assert found["idle_tap_max_v"] == pytest.approx(0.37)


def test_short_or_shifted_sweep_fails():
    rows = sweep(lambda vc1, vctrl: 0.0, lambda vc1, vctrl: 0.0)
    with pytest.raises(pumpsim.BenchError):
        preset_leak.summarize(rows[:-1], VOLTAGES)
    rows[:, 0] += 0.01
    with pytest.raises(pumpsim.BenchError):
        preset_leak.summarize(rows, VOLTAGES)


def test_deck_sweeps_both_nodes_to_the_last_point():
    deck = preset_leak.deck("header.spice", "cells.spice", VOLTAGES)
    assert "dc vvc1 0.25 0.475 0.1 vvctrl 0.25 0.475 0.1" in deck
    assert "vpre0 pre0 0 0" in deck and "vpre1 pre1 0 0" in deck
