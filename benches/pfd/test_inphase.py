import importlib.util
import pathlib

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("pfd_inphase", pathlib.Path(__file__).with_name("inphase.py"))
inphase = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(inphase)


def test_charge_of_known_current_pulses():
    period = 1 / inphase.REFERENCE_HZ
    time = np.linspace(0, inphase.FIRST_EDGE_S + inphase.EDGES * period, 400001)
    current = np.zeros_like(time)
    for edge in range(inphase.EDGES):
        start = inphase.FIRST_EDGE_S + edge * period
        current[(time >= start) & (time < start + 50e-12)] = -2e-6 * (edge + 1)
    table = {"time": time, "i(vhold0)": current, "i(vhold1)": -current}
    first, second = inphase.charges(table, 2)
    assert first == pytest.approx([-0.2e-15, -0.3e-15], rel=1e-3)
    assert second == pytest.approx([0.2e-15, 0.3e-15], rel=1e-3)


def test_deck_holds_each_control_voltage():
    text, saved = inphase.deck("header.spice", "cells.spice", [0.25, 0.45], 11, ["dump"])
    assert "vhold0 vc0 0 0.25" in text and "vhold1 vc1 0 0.45" in text
    assert "hi hi lo hi hi vbn vbp vc1" in text
    assert saved[-1] == "v(xcp1.dump)"
