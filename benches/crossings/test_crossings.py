import importlib.util
import pathlib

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
