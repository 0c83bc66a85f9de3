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
    trace = {"time_s": np.array([0.0, 1e-6]), "vctrl_v": np.array([vctrl, vctrl])}
    state = {**state, "lock_vctrl": model.lock_vctrl(params, state["band"], 13 * 250e6)}
    return {"reference_edges_s": reference, "feedback_edges_s": feedback, "vctrl_trace": trace, "state": state}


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
