import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corrector  # noqa: E402

VDD = 0.7
PERIOD_NS = 0.5
BRIDGE_NS = 1.0   # d_cosim outputs follow their refclk edge


def plan():
    return corrector.schedule(40, [(35.0, 100.0), (50.0, 40.0)])


def step(time, edges, start_high=False):
    """Logic level in V that toggles at each edge (ns)."""
    level = np.full(time.shape, start_high, dtype=bool)
    for edge in edges:
        level ^= time >= edge * 1e-9
    return np.where(level, VDD, 0.0)


def waves(plan, en_edges=None, preset_cycles=None, low_until_ns=None):
    """Synthetic run: clkout at 50% except 44% from en's fall up to low_until_ns, en and the verr preset."""
    disabled = plan.phases[1]
    run0 = plan.phases[3]
    preset_cycles = preset_cycles or corrector.preset_cycles()
    preset_on = plan.done_ns + corrector.REFCLK_NS + BRIDGE_NS
    release = preset_on + preset_cycles * corrector.REFCLK_NS
    low_until_ns = low_until_ns or release + 20.0
    cycles = int(run0.stop_ns / PERIOD_NS) + 2
    time = np.linspace(0, cycles * PERIOD_NS * 1e-9, cycles * 100 + 1)
    clock = np.zeros_like(time)
    for index in range(cycles):
        begin = 0.1 + index * PERIOD_NS
        duty = 44.0 if disabled.start_ns <= begin < low_until_ns else 50.0
        clock[(time >= begin * 1e-9) & (time < (begin + duty / 100 * PERIOD_NS) * 1e-9)] = VDD
    if en_edges is None:
        en_edges = [disabled.start_ns + BRIDGE_NS, plan.enable_ns + BRIDGE_NS]
    return {"time": time, "clkout": clock, "en": step(time, en_edges, start_high=True),
            "verr_preset": step(time, [preset_on, release])}, release


def first_cycle_from(time_ns):
    """Start of the first synthetic cycle at or after time_ns."""
    return 0.1 + PERIOD_NS * np.ceil((time_ns - 0.1) / PERIOD_NS - 1e-9)


def test_settling_runs_from_the_rise_of_en():
    schedule = plan()
    data, release = waves(schedule)
    figures = corrector.settle_figures(data, schedule, VDD, (schedule.done_ns + BRIDGE_NS) * 1e-9)
    settled = first_cycle_from(release + 20.0)
    enable = schedule.enable_ns + BRIDGE_NS
    assert figures["settle_ns"] == pytest.approx(settled - enable, abs=0.02)
    assert figures["settle_from_release_ns"] == pytest.approx(settled - release, abs=0.02)

    # neither the release nor en's fall may stand in for its rise
    assert figures["settle_ns"] - figures["settle_from_release_ns"] == pytest.approx(release - enable, abs=0.02)
    assert abs(figures["settle_ns"] - (settled - schedule.phases[1].start_ns - BRIDGE_NS)) > 10.0


def test_trim_clock_and_preset_cycles_count_toward_settling():
    schedule = plan()
    data, _ = waves(schedule, low_until_ns=schedule.start_ns + 20.0)
    figures = corrector.settle_figures(data, schedule, VDD, (schedule.done_ns + BRIDGE_NS) * 1e-9)
    enable = schedule.enable_ns + BRIDGE_NS
    assert figures["settle_ns"] == pytest.approx(first_cycle_from(schedule.start_ns + 20.0) - enable, abs=0.02)
    assert figures["settle_from_release_ns"] == 0.0


@pytest.mark.parametrize("edges", [[], [30.0], [30.0, 200.0]])
def test_a_missing_or_misplaced_en_edge_fails(edges):
    schedule = plan()
    data, _ = waves(schedule, en_edges=edges)
    with pytest.raises(corrector.BenchError):
        corrector.settle_figures(data, schedule, VDD, (schedule.done_ns + BRIDGE_NS) * 1e-9)


def test_en_falling_after_the_trim_fails():
    schedule = plan()
    edges = [schedule.phases[1].start_ns + BRIDGE_NS, schedule.enable_ns + BRIDGE_NS, schedule.done_ns + 30.0]
    data, _ = waves(schedule, en_edges=edges)
    with pytest.raises(corrector.BenchError):
        corrector.settle_figures(data, schedule, VDD, (schedule.done_ns + BRIDGE_NS) * 1e-9)


def test_a_preset_of_another_length_fails():
    schedule = plan()
    data, _ = waves(schedule, preset_cycles=6)
    with pytest.raises(corrector.BenchError):
        corrector.settle_figures(data, schedule, VDD, (schedule.done_ns + BRIDGE_NS) * 1e-9)


def test_wrapper_takes_the_preset_length_from_the_package(tmp_path):
    corrector.compile_trim(tmp_path)
    sources = [str(path) for path in corrector.RTL + [corrector.WRAPPER]]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bare")] + sources, capture_output=True,
                            text=True)
    assert result.returncode != 0
