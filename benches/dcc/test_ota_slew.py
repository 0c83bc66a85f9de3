import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ota_slew  # noqa: E402
from model_figures import clock  # noqa: E402


def test_slew_signs_follow_the_holding_sources():
    figures = ota_slew.slew_figures(-4e-6, 8e-6, 0.75e-12)
    assert figures["sink_ua"] == pytest.approx(4.0)
    assert figures["source_ua"] == pytest.approx(8.0)
    assert figures["source_over_sink"] == pytest.approx(2.0)


def test_rise_is_held_by_the_smaller_current():
    weak_source = ota_slew.slew_figures(-4e-6, 2e-6, 1e-12)
    assert weak_source["rise_mv_ns"] == pytest.approx(2.0)
    assert weak_source["fall_mv_ns"] == pytest.approx(4.0)
    strong_source = ota_slew.slew_figures(-4e-6, 8e-6, 1e-12)
    assert strong_source["rise_mv_ns"] == pytest.approx(4.0)


def test_slew_needs_currents_of_the_right_sign():
    with pytest.raises(clock.MeasureError):
        ota_slew.slew_figures(4e-6, 8e-6, 1e-12)
    with pytest.raises(clock.MeasureError):
        ota_slew.slew_figures(-4e-6, -8e-6, 1e-12)


def test_deck_holds_stage1_and_verr_and_turns_stage1_off():
    text = ota_slew.ota_deck("header.spice", "cells.spice", 0.7)
    assert re.search(rf"^vstage1 stage1 0 {ota_slew.STAGE1_V}$", text, re.M)
    assert re.search(rf"^vverr verr 0 {ota_slew.VERR_V}$", text, re.M)
    assert text.index("echo \"sink") < text.index("alter vstage1 dc = 0") < text.index("echo \"source")
