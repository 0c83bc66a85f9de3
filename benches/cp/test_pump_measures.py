import numpy as np
import pytest

import currents
import preset
import pumpsim
from revel import measure as clock

VCTRLS = [0.2, 0.35, 0.5]


def sweeps(up_scale=1.0, down_scale=1.0, codes=(1, 2)):
    """Sweeps in deck order, from the top of the window down, as the deck writes them."""
    runs = []
    for code in codes:
        runs.append([[v, up_scale * code * 1e-6] for v in VCTRLS][::-1])
        runs.append([[v, -down_scale * code * 1e-6] for v in VCTRLS][::-1])
    runs.append([[v, 2e-9] for v in VCTRLS][::-1])
    runs.append([[v, -3e-9] for v in VCTRLS][::-1])
    return runs


def test_currents_signs_and_order():
    up, down, leak = currents.tabulate(sweeps(), VCTRLS, [1, 2])
    assert up[2] == pytest.approx([2e-6] * 3)
    assert down[1] == pytest.approx([1e-6] * 3)
    assert leak == pytest.approx(3e-9)


def test_mismatch_sign_in_both_orders():
    up, down, _ = currents.tabulate(sweeps(up_scale=1.1), VCTRLS, [1, 2])
    assert currents.mismatch_pct(up, down) == pytest.approx(200 * 0.1 / 2.1)
    up, down, _ = currents.tabulate(sweeps(down_scale=1.1), VCTRLS, [1, 2])
    assert currents.mismatch_pct(up, down) == pytest.approx(-200 * 0.1 / 2.1)


def test_currents_reject_short_or_shifted_sweeps():
    runs = sweeps()
    with pytest.raises(pumpsim.BenchError):
        currents.tabulate(runs[:-1], VCTRLS, [1, 2])
    runs[0] = [[v + 0.01, i] for v, i in runs[0]]
    with pytest.raises(pumpsim.BenchError):
        currents.tabulate(runs, VCTRLS, [1, 2])


def test_mismatch_fails_on_a_dead_code():
    with pytest.raises(pumpsim.BenchError):
        currents.mismatch_pct({1: [0.0]}, {1: [0.0]})


def test_blocks_split_and_reject(tmp_path):
    path = tmp_path / "sweeps.dat"
    path.write_text("0.2 1e-6\n0.3 2e-6\n0.2 3e-6\n0.3 4e-6\n")
    assert pumpsim.blocks(path, 2, 2)[1] == [[0.2, 3e-6], [0.3, 4e-6]]
    with pytest.raises(pumpsim.BenchError):
        pumpsim.blocks(path, 3, 2)
    path.write_text("0.2 1e-6\n0.3 x\n")
    with pytest.raises(pumpsim.BenchError):
        pumpsim.blocks(path, 1, 2)
    with pytest.raises(pumpsim.BenchError):
        pumpsim.blocks(tmp_path / "missing.dat", 1, 2)


def test_corner_parameters(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 125\n.param vdd=0.665\n.param rfactor=1.2\n.param cfactor=1.2\n")
    assert pumpsim.corner(path) == {"vdd": 0.665, "rfactor": 1.2, "cfactor": 1.2, "temp": 125.0}
    path.write_text(".temp 125\n.param rfactor=1.2\n")
    with pytest.raises(pumpsim.BenchError):
        pumpsim.corner(path)


def test_cost_reads_the_last_statistics():
    log = "Total iterations = 5\nAccepted timepoints = 2\nTotal iterations = 40\nAccepted timepoints = 30\n"
    assert pumpsim.cost(log, 1.5) == {"cpu_s": 1.5, "accepted_points": 30, "newton_iterations": 40}
    with pytest.raises(pumpsim.SimulationError):
        pumpsim.cost("no statistics", 1.0)


def preset_table(values):
    time = np.linspace(0, preset.START_S + 3 * preset.HOLD_S, 2000)
    vc1 = np.select([time < preset.START_S + (k + 1) * preset.HOLD_S for k in range(3)], values, values[-1])
    return {"time": time, "v(vc1)": vc1, "v(vctrl)": vc1 + 0.001}


def test_preset_levels_follow_the_run_order():
    found = preset.levels(preset_table([0.45, 0.25, 0.35]))
    assert found["high"][0] == pytest.approx(0.45)
    assert found["low"][0] == pytest.approx(0.25)
    assert found["middle"][1] == pytest.approx(0.351)


def test_preset_short_run_fails():
    table = preset_table([0.45, 0.25, 0.35])
    keep = table["time"] < 2 * preset.HOLD_S
    with pytest.raises(clock.MeasureError):
        preset.levels({key: value[keep] for key, value in table.items()})


def settling_table(taus, values=(0.44, 0.245, 0.342)):
    """Exponential steps in run order from 0 V, each with its own time constant."""
    time = np.linspace(0, preset.START_S + 3 * preset.HOLD_S, 12001)
    vctrl = np.zeros_like(time)
    previous = 0.0
    for index, (tau, value) in enumerate(zip(taus, values)):
        start = preset.START_S + index * preset.HOLD_S
        inside = (time >= start) & (time < start + preset.HOLD_S + (index == 2))
        vctrl[inside] = value + (previous - value) * np.exp(-(time[inside] - start) / tau)
        previous = value
    return {"time": time, "v(vctrl)": vctrl, "v(vc1)": vctrl}


def test_preset_time_constant_of_each_step():
    for taus in ((4e-9, 7e-9, 5.5e-9), (7e-9, 4e-9, 5.5e-9)):
        found = preset.time_constants(settling_table(taus))
        assert [found[name] for name, _ in preset.ORDER] == pytest.approx(taus, rel=0.03)


def test_preset_measure_gives_the_slowest_step(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        table = settling_table(taus)
        rows = np.column_stack([table["time"], table["v(vctrl)"], table["v(vc1)"]])
        np.savetxt(folder / "preset.dat", rows, header="time v(vctrl) v(vc1)", comments="")
        return "", {"cpu_s": 0.0, "accepted_points": 0, "newton_iterations": 0}

    monkeypatch.setattr(pumpsim, "corner", lambda header: {"vdd": 0.7})
    monkeypatch.setattr(pumpsim, "run", fake_run)
    for taus, slowest in (((4e-9, 7e-9, 5.5e-9), 7e-9), ((8e-9, 4e-9, 5.5e-9), 8e-9)):
        found = preset.measure("header.spice", "cells.spice", tmp_path)
        assert found["tau_s"] == pytest.approx(slowest, rel=0.03)
        assert found["step_tau_s"] == pytest.approx([taus[1], taus[2], taus[0]], rel=0.03)


def test_preset_time_constant_without_a_step_fails():
    flat = settling_table((4e-9, 7e-9, 5.5e-9), values=(0.44, 0.441, 0.342))
    with pytest.raises(clock.MeasureError):
        preset.time_constants(flat)
    table = settling_table((4e-9, 7e-9, 5.5e-9))
    keep = table["time"] < 2 * preset.HOLD_S
    with pytest.raises(clock.MeasureError):
        preset.time_constants({key: value[keep] for key, value in table.items()})


def test_preset_code_waveform():
    assert preset.waveform(1, 0.7).split()[:6] == ["0", "0", "1e-09", "0", "1.02e-09", "0.7"]


def test_read_table_drops_repeated_times(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 0.1\n1e-12 0.2\n1e-12 0.25\n2e-12 0.3\n")
    table = pumpsim.read_table(path, ["v(a)"])
    assert list(table["time"]) == [0, 1e-12, 2e-12]
    assert list(table["v(a)"]) == [0.1, 0.2, 0.3]
    with pytest.raises(pumpsim.BenchError):
        pumpsim.read_table(path, ["v(b)"])
    path.write_text("time v(a)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n")
    with pytest.raises(pumpsim.BenchError):
        pumpsim.read_table(path, ["v(a)"])
    path.write_text("v(a)\n0.1\n")
    with pytest.raises(pumpsim.BenchError):
        pumpsim.read_table(path, ["v(a)"])
