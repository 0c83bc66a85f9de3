import importlib.util
import pathlib

import numpy as np
import pytest

from revel import measure as clock
from revel import model

SPEC = importlib.util.spec_from_file_location("spur_bench", pathlib.Path(__file__).with_name("spur.py"))
spur = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spur)

PERIOD = 1 / spur.REFERENCE_HZ
PASSIVES = {"r1_ohm": 8e3, "c1_f": 11e-12, "c2_f": 0.35e-12}


def locked_table(amplitude, drift_v_per_s=0.0, vc1_step=0.0):
    time = np.linspace(0, spur.FIRST_EDGE_S + 1.9 * PERIOD, 20000)
    reference = np.where(((time - spur.FIRST_EDGE_S) % PERIOD) < PERIOD / 2, 0.7, 0.0)
    reference[time < spur.FIRST_EDGE_S] = 0.0
    vctrl = 0.35 + drift_v_per_s * time + amplitude * np.sin(2 * np.pi * spur.REFERENCE_HZ * time)
    vc1 = 0.35 + vc1_step * time / time[-1]
    return {"time": time, "v(vctrl)": vctrl, "v(vc1)": vc1, "v(ref)": reference}


def test_fundamental_of_known_ripple_with_drift():
    time = np.linspace(0, 2 * PERIOD, 4001)
    value = 0.3 + 1e3 * time + 2e-4 * np.cos(2 * np.pi * spur.REFERENCE_HZ * time)
    assert abs(spur.fundamental(time, value, 0, PERIOD)) == pytest.approx(2e-4, rel=0.01)


def test_spur_of_known_modulation():
    # 100 uV at 6 GHz/V sweeps 600 kHz, beta 2.4e-3, sideband -58.4 dBc
    assert spur.spur_dbc(100e-6, 6e9) == pytest.approx(20 * np.log10(2.4e-3 / 2), abs=0.01)
    assert spur.spur_dbc(200e-6, 6e9) - spur.spur_dbc(100e-6, 6e9) == pytest.approx(6.02, abs=0.01)


def test_lock_offset_in_both_orders():
    assert spur.lock_offset((0.0, 1e-16), (-25e-12, -1.5e-16)) == pytest.approx(-10e-12)
    assert spur.lock_offset((0.0, -1e-16), (25e-12, 1.5e-16)) == pytest.approx(10e-12)
    with pytest.raises(spur.SpurError):
        spur.lock_offset((0.0, 1e-16), (25e-12, 1e-16))


def test_worst_in_both_orders():
    assert spur.worst([-80.0, -70.0], [5e-12, -30e-12]) == (-70.0, -30e-12)
    assert spur.worst([-70.0, -80.0], [-30e-12, 5e-12]) == (-70.0, -30e-12)
    assert spur.worst([-75.0], [12e-12]) == (-75.0, 12e-12)
    with pytest.raises(spur.SpurError):
        spur.worst([], [])
    with pytest.raises(spur.SpurError):
        spur.worst([-70.0, -80.0], [1e-12])


def test_cycle_charge_sign_and_ripple():
    charge, phasor = spur.cycle(locked_table(1e-4, vc1_step=1e-3), 0.7, PASSIVES)
    assert charge > 0
    assert abs(phasor) == pytest.approx(1e-4, rel=0.02)
    charge, _ = spur.cycle(locked_table(1e-4, vc1_step=-1e-3), 0.7, PASSIVES)
    assert charge < 0


def test_cycle_charge_takes_the_corner_capacitors():
    table = locked_table(1e-4, vc1_step=1e-3)
    step = 1e-3 * PERIOD / table["time"][-1]
    charge, _ = spur.cycle(table, 0.7, PASSIVES)
    assert charge == pytest.approx(11e-12 * step, rel=0.01)
    scaled, _ = spur.cycle(table, 0.7, {**PASSIVES, "c1_f": 13.2e-12})
    assert scaled == pytest.approx(13.2e-12 * step, rel=0.01)


def test_cycle_needs_a_settling_edge():
    table = locked_table(1e-4)
    keep = table["time"] < spur.FIRST_EDGE_S + 0.9 * PERIOD
    with pytest.raises(clock.MeasureError):
        spur.cycle({key: value[keep] for key, value in table.items()}, 0.7, PASSIVES)


def test_mismatch_reaches_only_the_named_cells():
    text = ".subckt cp a b\nN1 a b VSS VSS nmos_lvt l=20n nfin=1\nR1 a b 1k\n.ends\n" \
           ".subckt ring a b\nN2 a b VSS VSS nmos_lvt l=20n nfin=1\n.ends\n"
    first = spur.with_mismatch(text, 1, 0.015)
    assert first.count("delvtrand=") == 1
    assert "N1 a b VSS VSS nmos_lvt l=20n nfin=1 delvtrand=" in first
    assert spur.with_mismatch(text, 1, 0.015) == first
    assert spur.with_mismatch(text, 2, 0.015) != first


def fake_ring(monkeypatch, start_hz, ratio=1.15, slope=2.0, kvco_flat=False):
    """Bands as straight lines, f = start * ratio**band * (1 + slope * (v - 0.2)); returns the runs made."""
    runs = []

    def measure(header, netlist, folder, bands, vctrl):
        band = bands[0]
        runs.append((pathlib.Path(folder).name, band, list(vctrl)))
        flat = kvco_flat and pathlib.Path(folder).name == "kvco"
        return {"freq_hz": {band: [start_hz * ratio ** band * (1 + (0 if flat else slope) * (v - 0.2))
                                   for v in vctrl]},
                "cpu_s": 1.0, "accepted_points": 10, "newton_iterations": 20}
    monkeypatch.setattr(spur.tuning, "measure", measure)
    return runs


def corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n.param rfactor=1\n.param cfactor=1\n")
    return header


def test_ring_gain_keeps_the_band_of_the_search(monkeypatch, tmp_path):
    # Band 2 holds 3.25 GHz at 0.32 V, but the search keeps band 1, which is slow at mid-window
    # and holds the target 12% inside its window, at 0.413 V.
    start = 3.25e9 / 1.15 ** 2 / (1 + 2.0 * 0.12)
    runs = fake_ring(monkeypatch, start)
    gain = spur.ring_gain(corner_header(tmp_path), tmp_path / "cells.spice", tmp_path, "tt")
    assert gain["band"] == 1
    assert gain["cp_code"] == model.cp_code(13, 1)
    assert gain["vctrl"] == pytest.approx(0.2 + (1.15 * 1.24 - 1) / 2.0, abs=1e-6)
    assert gain["kvco_hz_per_v"] == pytest.approx(start * 1.15 * 2.0, rel=1e-6)
    assert runs[-1] == ("kvco", 1, [0.373, 0.453])
    assert gain["cpu_s"] == pytest.approx(len(runs))


def test_ring_gain_keeps_the_line_inside_the_window(monkeypatch, tmp_path):
    # Band 7 reaches the target at 0.48 V, 20 mV under the window's top.
    start = 3.25e9 / 1.15 ** 7 / (1 + 2.0 * 0.28)
    runs = fake_ring(monkeypatch, start)
    gain = spur.ring_gain(corner_header(tmp_path), tmp_path / "cells.spice", tmp_path, "tt")
    assert gain["band"] == 7
    assert runs[-1] == ("kvco", 7, [0.42, 0.5])
    assert gain["vctrl"] == pytest.approx(0.48, abs=1e-6)


def test_ring_gain_fails_when_no_band_reaches(monkeypatch, tmp_path):
    fake_ring(monkeypatch, 1e9, ratio=1.01)
    with pytest.raises(spur.loop.StartError):
        spur.ring_gain(corner_header(tmp_path), tmp_path / "cells.spice", tmp_path, "tt")


def test_ring_gain_fails_on_a_flat_band(monkeypatch, tmp_path):
    fake_ring(monkeypatch, 3.25e9 / 1.15 ** 2 / (1 + 2.0 * 0.12), kvco_flat=True)
    with pytest.raises(spur.SpurError):
        spur.ring_gain(corner_header(tmp_path), tmp_path / "cells.spice", tmp_path, "tt")


def test_idle_start_passes_with_both_outputs_low():
    time = np.array([0.0, 1e-12])
    spur.idle_start({"time": time, "v(up)": np.array([0.001, 0.5]), "v(dn)": np.array([0.0, 0.0])}, 0.7)


@pytest.mark.parametrize("name", ["v(up)", "v(dn)"])
def test_idle_start_fails_with_either_output_on(name):
    table = {"time": np.array([0.0, 1e-12]), "v(up)": np.zeros(2), "v(dn)": np.zeros(2)}
    table[name][0] = 0.65
    with pytest.raises(spur.SpurError):
        spur.idle_start(table, 0.7)
