import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import model_bench  # noqa: E402
from revel import model  # noqa: E402
from test_model import synthetic  # noqa: E402

START_PHASE_S = -1.0e-9


def record(params, state, vctrl, cycles=60):
    """Reference and feedback edges of the model itself, as a transistor run returns them."""
    loop = model.SampledLoop(params, 13, state["band"], state["cp_code"], vctrl, phase_s=START_PHASE_S)
    steps = [loop.step() for _ in range(cycles)]
    reference = np.array([step["reference_edge_s"] for step in steps]) + 50e-9
    feedback = np.array([edge for step in steps for edge in step["feedback_edges_s"]]) + 50e-9
    # The model's own filter state at the end of every period, where a later comparison samples it.
    ends = np.concatenate([[reference[0] - 2e-9], reference + 2e-9])
    trace = {"time_s": ends, "vctrl_v": np.array([vctrl] + [step["vctrl"] for step in steps]),
             "vc1_v": np.array([vctrl] + [step["vc1"] for step in steps])}
    state = {**state, "lock_vctrl": model.lock_vctrl(params, state["band"], 13 * 250e6)}
    return {"reference_edges_s": reference, "feedback_edges_s": feedback, "vctrl_trace": trace, "state": state,
            "pump_start_s": reference[0] - 1e-9, "reference_start_s": reference[0] - 4e-9,
            "start_freq_hz": model.ring_frequency(params, state["band"], vctrl)}


def test_model_against_itself_agrees():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    state = {"band": 6, "cp_code": 5}
    figures = model_bench.compare(params, 13, record(params, state, point["vctrl"] + 0.004))
    assert figures["agreement_error_pct"] < 1.0


def test_stronger_pump_shows_as_disagreement():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    state = {"band": 6, "cp_code": 5}
    transistor = record(synthetic(up_a=50e-6), state, point["vctrl"] + 0.004)
    figures = model_bench.compare(params, 13, transistor)
    assert figures["agreement_error_pct"] > 20
    assert figures["zero_crossing_ns_transistor"] < figures["zero_crossing_ns_model"]


def test_slipping_transistor_run_fails():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    state = {"band": 6, "cp_code": 5}
    transistor = record(params, state, point["vctrl"] + 0.004)
    transistor["feedback_edges_s"] = np.delete(transistor["feedback_edges_s"], 10)
    with pytest.raises(SystemExit):
        model_bench.compare(params, 13, transistor)


def test_edges_before_the_pump_start_are_not_compared():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    state = {"band": 6, "cp_code": 5}
    transistor = record(params, state, point["vctrl"] + 0.004)
    # An idle first cycle, as the transistor run has before its pump is enabled.
    idle = transistor["reference_edges_s"][0] - 4e-9
    transistor["reference_edges_s"] = np.insert(transistor["reference_edges_s"], 0, idle)
    transistor["feedback_edges_s"] = np.insert(transistor["feedback_edges_s"], 0, idle - 0.6e-9)
    transistor["pump_start_s"] = idle + 1e-9
    assert model_bench.compare(params, 13, transistor)["agreement_error_pct"] < 1.0


def test_start_frequency_sets_the_model_start():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    state = {"band": 6, "cp_code": 5}
    transistor = record(params, state, point["vctrl"] + 0.004)
    transistor["start_freq_hz"] *= 0.997
    assert model_bench.compare(params, 13, transistor)["agreement_error_pct"] > 5
    transistor["start_freq_hz"] = 1e12
    with pytest.raises(SystemExit):
        model_bench.compare(params, 13, transistor)


def test_ring_points_follow_the_block_run():
    params = {"ring": {"vctrl": [0.2, 0.35, 0.5], "freq_hz": {"0": [1e9, 2e9, 3e9], "7": [4e9, 5e9, 6e9]}}}
    points = model_bench.ring_points(params)
    assert points[(7, 0.35)] == 5e9 and points[(0, 0.5)] == 3e9 and len(points) == 6


def test_comparison_starts_after_the_wake():
    params = synthetic()
    point = model.operating_point(params, 13, 6, 5)
    transistor = record(params, {"band": 6, "cp_code": 5}, point["vctrl"] + 0.004)
    figures = model_bench.compare(params, 13, transistor, wake_s=10e-9)
    assert figures["compared_from_ns"] == pytest.approx((transistor["reference_edges_s"][3]) * 1e9)


@pytest.mark.parametrize("share", ["0", "1.5", "-0.5"])
def test_start_share_outside_the_span_fails_before_any_run(tmp_path, monkeypatch, share):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    def measured(*args):
        raise AssertionError("blocks were simulated")

    monkeypatch.setattr(model_bench, "measure_blocks", measured)
    with pytest.raises(SystemExit, match="--share must lie"):
        model_bench.main(["--corner", "ss", "--rundir", str(tmp_path), "--loop", "--share", share])
