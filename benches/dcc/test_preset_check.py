import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corrector  # noqa: E402
import preset_check  # noqa: E402


def test_phases_parse_in_order():
    assert preset_check.parse_phases("35:104,65:96") == [(35.0, 104.0), (65.0, 96.0)]
    assert preset_check.parse_phases("50:92") == [(50.0, 92.0)]


@pytest.mark.parametrize("text", ["", "35", "35:x", "0:90", "35:-4", "120:90"])
def test_phases_refuse_what_is_not_duty_and_length(text):
    with pytest.raises(corrector.BenchError):
        preset_check.parse_phases(text)


def test_saved_nodes_reach_both_save_and_wrdata():
    plan = corrector.schedule(0, [(35.0, 20.0)], trim=False)
    deck = corrector.deck("header.spice", "cells.spice", ".", plan, 3.25e9, 0.7)
    text = preset_check.with_saved(deck, ["clkout", "xdcc.stage1"])
    assert ".save v(clkout) v(xdcc.stage1) i(vsupply)" in text
    assert "wrdata corrector.dat v(clkout) v(xdcc.stage1) i(vsupply)" in text
    with pytest.raises(corrector.BenchError):
        preset_check.with_saved("* no save line\n", ["clkout"])


def test_release_kick_reads_the_dip_after_the_release_only():
    time = np.linspace(0, 40e-9, 4001)
    verr = np.full_like(time, 0.40)
    verr[(time > 5e-9) & (time < 6e-9)] = 0.10            # before the release, ignored
    verr[(time > 21e-9) & (time < 24e-9)] = 0.22          # the kick
    verr[time > 35e-9] = 0.05                              # after the window, ignored
    stage1 = np.where((time > 21e-9) & (time < 24e-9), 0.02, 0.23)
    kick = preset_check.release_kick(time, verr, stage1, 20e-9)
    assert kick["verr_at_release_v"] == pytest.approx(0.40)
    assert kick["verr_dip_v"] == pytest.approx(0.18)
    assert kick["stage1_low_v"] == pytest.approx(0.02)
