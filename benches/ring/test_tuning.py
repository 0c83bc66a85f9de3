import math

import numpy as np
import pytest

import tuning
from revel import measure as clock


def ring_wave(period, stop, vdd=0.7, step=1e-12, first=None):
    """Square wave with 10 ps edges; `first` shortens the first period as a ring's start does."""
    time = np.arange(0.0, stop, step)
    rises = [20e-12]
    if first is not None:
        rises.append(rises[0] + first)
    while rises[-1] + period < stop:
        rises.append(rises[-1] + period)
    widths = np.diff(rises, append=rises[-1] + period) / 2
    value = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        value += np.clip((time - rise) / 10e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 10e-12 + 0.5, 0, 1)
    return time, vdd * np.clip(value, 0, 1)


def write_point(path, time, voltage, current):
    rows = np.column_stack([time, voltage, np.full(time.size, current)])
    with open(path, "w") as handle:
        handle.write(" time v(tap) i(vvdd_ring)\n")
        np.savetxt(handle, rows)


# WHOLE CYCLES

def test_known_period_after_start_edges():
    time, value = ring_wave(400e-12, 3e-9, first=150e-12)
    frequency, (start, stop) = tuning.whole_cycles(time, value, 0.35)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert start > 150e-12


def test_short_start_period_is_skipped():
    # Counting from the first edge would read 2.86 GHz.
    time, value = ring_wave(400e-12, 1.9e-9, first=150e-12)
    frequency, _ = tuning.whole_cycles(time, value, 0.35)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)


def test_too_few_cycles_reports_frequency_seen():
    time, value = ring_wave(400e-12, 1.2e-9)
    with pytest.raises(tuning.ShortRun) as short:
        tuning.whole_cycles(time, value, 0.35)
    assert short.value.seen_hz == pytest.approx(2.5e9, rel=1e-4)


def test_unsettled_periods_fail():
    # A start that ends in a 330 ps period among 400 ps ones is not a settled ring.
    time, value = ring_wave(400e-12, 3e-9, first=330e-12)
    with pytest.raises(clock.MeasureError, match="not settled"):
        tuning.whole_cycles(time, value, 0.35, skip=0)


def test_flat_trace_fails():
    time = np.arange(0.0, 3e-9, 1e-12)
    with pytest.raises(clock.MeasureError):
        tuning.whole_cycles(time, np.full(time.size, 0.7), 0.35)


# DATA FILES

def test_point_reads_frequency_and_current(tmp_path):
    time, value = ring_wave(500e-12, 4e-9, first=200e-12)
    write_point(tmp_path / "point.dat", time, value, -180e-6)
    frequency, current = tuning.point(tmp_path / "point.dat", 0.7)
    assert frequency == pytest.approx(2.0e9, rel=1e-4)
    assert current == pytest.approx(180e-6, rel=1e-6)


def test_missing_point_file_fails(tmp_path):
    with pytest.raises(clock.MeasureError):
        tuning.point(tmp_path / "point.dat", 0.7)


def test_garbled_point_file_fails(tmp_path):
    time, value = ring_wave(500e-12, 4e-9)
    write_point(tmp_path / "point.dat", time, value, -180e-6)
    lines = (tmp_path / "point.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "?", 1)
    (tmp_path / "point.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(clock.MeasureError):
        tuning.point(tmp_path / "point.dat", 0.7)


def test_point_file_without_tap_fails(tmp_path):
    (tmp_path / "point.dat").write_text(" time v(out)\n0 0\n1e-12 0.7\n")
    with pytest.raises(clock.MeasureError):
        tuning.point(tmp_path / "point.dat", 0.7)


# BIAS POINTS AND HEADER

def test_bias_points_in_order():
    log = "".join(f"v({net}) = {0.1 * k + index * 0.01:e}\n"
                  for k in range(2) for index, net in enumerate(tuning.BIAS_NETS))
    points = tuning.bias_points(log, 2)
    assert points[0]["vbn"] == pytest.approx(0.0)
    assert points[1]["vnr"] == pytest.approx(0.13)


def test_bias_points_missing_fails():
    log = "v(vbn) = 3e-01\nv(vbp) = 3e-01\n"
    with pytest.raises(tuning.TuningError):
        tuning.bias_points(log, 1)


def test_header_supply_and_temperature():
    text = "* ss\n.temp 125\n.param vdd=0.665\n.param rfactor=1.2\n"
    assert tuning.supply(text) == pytest.approx(0.665)
    assert tuning.temperature(text) == pytest.approx(125)
    assert tuning.window(0.665) == (0.20, 0.465)
    with pytest.raises(tuning.TuningError):
        tuning.supply("* no supply\n.temp 25\n")


# BAND FIGURES

def test_steps_ratio_and_overlap():
    ends = {0: (2.0e9, 3.0e9), 1: (2.5e9, 3.6e9)}
    (low, ratio, overlap), = tuning.steps(ends)
    assert low == 0
    assert ratio == pytest.approx(1.25)
    assert overlap == pytest.approx(20.0)


def test_steps_negative_overlap_is_a_gap():
    ends = {3: (2.0e9, 2.4e9), 4: (2.6e9, 3.5e9)}
    (_, _, overlap), = tuning.steps(ends)
    assert overlap == pytest.approx((2.4 / 2.6 - 1) * 100)
    assert overlap < 0


def test_steps_need_adjacent_bands():
    with pytest.raises(tuning.TuningError):
        tuning.steps({0: (2e9, 3e9), 2: (2.5e9, 3.5e9)})


def test_band_ends_follow_vctrl_order():
    result = {"vctrl": [0.5, 0.2], "freq_hz": {0: [3.0e9, 2.0e9]}}
    assert tuning.band_ends(result) == {0: (2.0e9, 3.0e9)}


def test_kvco_of_known_slope():
    assert tuning.kvco([0.2, 0.35, 0.5], [2.0e9, 2.75e9, 3.5e9], 3.25e9) == pytest.approx(5e9)
    assert tuning.kvco([0.5, 0.35, 0.2], [3.5e9, 2.9e9, 2.0e9], 2.5e9) == pytest.approx(6e9)
    assert math.isnan(tuning.kvco([0.2, 0.5], [2.0e9, 3.0e9], 3.25e9))


def test_stop_time_covers_start_and_cycles():
    edges = tuning.SKIP_EDGES + tuning.LEAST_CYCLES + 1
    assert tuning.stop_time(2e9) == pytest.approx(tuning.RUN_MARGIN * edges / 2e9)
    assert tuning.stop_time(1e9) == pytest.approx(2 * tuning.stop_time(2e9))


def test_run_stops_on_the_last_needed_rising_edge():
    text = "\n".join(tuning.edge_lines(0.7, 5, 5.5e-9))
    assert "while rises lt 5" in text
    assert "stop when v(tap) > 0.35" in text and "stop when v(tap) < 0.35" in text
    assert "if now ge 5.49999e-09" in text
    assert text.index("if now ge") < text.index("resume")
    deck = tuning.deck("h.spice", "c.spice", 3, 0.35, 0.7, dict.fromkeys(tuning.BIAS_NETS, 0.3), 5.5e-9, 3e-12)
    assert ".tran 1p 5.5e-09 0 3e-12 uic" in deck
    assert deck.index(".tran") < deck.index(".control") < deck.index("while rises lt 5") < deck.index("wrdata")


def test_slow_bands_take_a_longer_step_with_fallbacks():
    assert tuning.largest_steps() == tuning.MAX_STEPS_S
    assert tuning.largest_steps(5e9) == tuning.MAX_STEPS_S
    assert tuning.largest_steps(2e9) == (round(1 / 240e9, 15), *tuning.MAX_STEPS_S)
    assert tuning.largest_steps(0.5e9)[0] == tuning.LONGEST_STEP_S == 6e-12
