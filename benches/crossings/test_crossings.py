import importlib.util
import pathlib

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("crossings_run", HERE / "run.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOG = """Accepted timepoints = {points}
Transient iterations = {iterations}
Total analysis time (seconds) = {cpu}
"""


@pytest.mark.parametrize("name, models, temp, vdd, passives", [
    ("ss_cold", "7nm_SS.pm", "-40", "0.665", "1.2"),
    ("ff_hot_low", "7nm_FF.pm", "125", "0.665", "0.8"),
    ("ss_fast_passives", "7nm_SS.pm", "125", "0.665", "0.8"),
    ("ff_slow_passives", "7nm_FF.pm", "-40", "0.735", "1.2"),
])
def test_crossing_headers(name, models, temp, vdd, passives):
    corner, overrides = crossings.CROSSINGS[name]
    lines = crossings.header.header(corner, overrides).splitlines()
    assert lines[1].endswith(models)
    assert f".temp {temp}" in lines
    assert f".param vdd={vdd}" in lines
    assert f".param rfactor={passives}" in lines
    assert f".param cfactor={passives}" in lines


def test_cost_sums_every_log(tmp_path):
    (tmp_path / "a.log").write_text(LOG.format(points=100, iterations=300, cpu=1.5))
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "b.log").write_text(LOG.format(points=20, iterations=70, cpu=0.25))
    assert crossings.cost(tmp_path) == {"cpu_s": 1.75, "accepted_points": 120, "newton_iterations": 370}


def test_cost_fails_without_runs(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.cost(tmp_path)
    (tmp_path / "a.log").write_text("Accepted timepoints = 100\n")
    with pytest.raises(crossings.CrossingError):
        crossings.cost(tmp_path)


def test_printed_needs_every_figure():
    assert crossings.printed("duty_pct = 49.5\nverr_v = 0.31\n", ["duty_pct", "verr_v"]) == {
        "duty_pct": 49.5, "verr_v": 0.31}
    with pytest.raises(crossings.CrossingError):
        crossings.printed("duty_pct = 49.5\n", ["duty_pct", "verr_v"])


def test_cost_of_sweeps_counts_total_iterations(tmp_path):
    (tmp_path / "dc.log").write_text("Total iterations = 812\nTransient iterations = 0\n"
                                     "Accepted timepoints = 0\nTotal analysis time (seconds) = 3.0\n")
    assert crossings.cost(tmp_path) == {"cpu_s": 3.0, "accepted_points": 0, "newton_iterations": 812}


# PRESET DRIVER AND COUNT WINDOW

def preset_values(high, low, middle, error_mv=0.0):
    return {"settle_hi_ns": high, "settle_lo_ns": low, "settle_mid_ns": middle, "vctrl_err_mv": error_mv}


@pytest.mark.parametrize("steps", [(43.3, 30.1, 32.6), (30.1, 43.3, 32.6), (32.6, 30.1, 43.3)])
def test_preset_takes_the_slowest_step(steps):
    settle, line, window = crossings.preset_verdict(preset_values(*steps))
    assert settle == 43.3
    assert not line and window


def test_preset_judges_both_lines():
    assert crossings.preset_verdict(preset_values(26.2, 20.5, 18.5))[1:] == (True, True)
    assert crossings.preset_verdict(preset_values(70.0, 20.5, 18.5))[1:] == (False, False)
    assert crossings.preset_verdict(preset_values(64.0, 20.5, 18.5))[1:] == (False, True)
    assert crossings.preset_verdict(preset_values(26.2, 20.5, 18.5, error_mv=-6.0))[1:] == (False, False)


def test_preset_needs_every_step():
    with pytest.raises(KeyError):
        crossings.preset_verdict({"settle_hi_ns": 20.0, "settle_lo_ns": 20.0, "vctrl_err_mv": 0.0})


# CORRECTOR

def corrector_values(**changes):
    values = {"duty_pct": 50.3, "settled": 1, "settle_ns": 120.0, "run_ns": 300.0}
    values.update(changes)
    return values


def test_corrector_passes_when_settled_inside_the_run():
    assert crossings.corrector_verdict(corrector_values(), 300.0)


@pytest.mark.parametrize("changes", [{"settled": 0}, {"duty_pct": 51.6}, {"duty_pct": 48.4},
                                     {"settle_ns": 301.0}])
def test_corrector_misses(changes):
    assert not crossings.corrector_verdict(corrector_values(**changes), 300.0)


@pytest.mark.parametrize("changes", [{"run_ns": 90.0}, {"settled": 0.5}])
def test_corrector_rejects_a_wrong_run(changes):
    with pytest.raises(crossings.CrossingError):
        crossings.corrector_verdict(corrector_values(**changes), 300.0)


def test_corrector_without_settle_time_fails():
    values = corrector_values()
    del values["settle_ns"]
    with pytest.raises(KeyError):
        crossings.corrector_verdict(values, 300.0)


# SETTLING OF THE PRESET CHECK

preset_spec = importlib.util.spec_from_file_location("dcc_preset", HERE.parent / "dcc" / "dcc_preset.py")
dcc_preset = importlib.util.module_from_spec(preset_spec)
preset_spec.loader.exec_module(dcc_preset)

PERIOD_NS = 1 / 3.25
EDGE_NS = 0.02


def clock(duties, start_ns=0.5, vdd=0.7):
    """Clock with one cycle for each listed duty (percent) and 20 ps edges."""
    points = [(0.0, 0.0)]
    time = start_ns
    for duty in duties:
        high = duty / 100 * PERIOD_NS
        points += [(time, 0.0), (time + EDGE_NS, vdd), (time + high, vdd), (time + high + EDGE_NS, 0.0)]
        time += PERIOD_NS
    points.append((time + 1.0, 0.0))
    time, value = np.array(points).T
    return {"time": time * 1e-9, "clkout": value}


def phase(stop_ns):
    return dcc_preset.corrector.Phase("run0", 35.0, 10.0, stop_ns, True)


@pytest.mark.parametrize("early", [35.0, 65.0])
def test_settle_time_of_a_known_step(early):
    # 100 cycles at the early duty from 0.5 ns, then 50%: the band is met from the start of cycle 100.
    waves = clock([early] * 100 + [50.0] * 900)
    figures = dcc_preset.settle_figures(waves, phase(300.0), 0.7)
    assert figures["settled"] == 1
    assert figures["settle_ns"] == pytest.approx(0.5 + 100 * PERIOD_NS - 10.0, abs=0.01)
    assert figures["duty_first_pct"] == pytest.approx(early, abs=0.1)


def test_settle_counts_a_late_excursion():
    waves = clock([35.0] * 100 + [50.0] * 300 + [52.0] + [50.0] * 599)
    figures = dcc_preset.settle_figures(waves, phase(300.0), 0.7)
    assert figures["settle_ns"] == pytest.approx(0.5 + 401 * PERIOD_NS - 10.0, abs=0.01)


def test_unsettled_run_gives_no_time():
    waves = clock([35.0] * 100 + [52.0] * 900)
    figures = dcc_preset.settle_figures(waves, phase(300.0), 0.7)
    assert figures["settled"] == 0 and "settle_ns" not in figures


def test_settle_needs_a_clock():
    flat = {"time": np.array([0.0, 400e-9]), "clkout": np.array([0.7, 0.7])}
    with pytest.raises(dcc_preset.corrector.measure.MeasureError):
        dcc_preset.settle_figures(flat, phase(300.0), 0.7)
    with pytest.raises(KeyError):
        dcc_preset.settle_figures({"time": flat["time"]}, phase(300.0), 0.7)
