import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))
sys.path.insert(0, str(ROOT / "benches" / "divider"))

from revel import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("loop_settle", ROOT / "benches" / "loop" / "loop_settle.py")
loop_settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_settle)

VDD = 0.7
STATE = {"cp_code": 11, "vctrl": 0.371, "phase_s": 1.0e-9}
FIT = (1.5e9, 3.06e9, 2.92e9)


def deck():
    return loop_settle.settle_deck("header.spice", "cells.spice", 13, STATE, FIT, 22e-12, VDD, (0.2, 0.5))


def clock(time, edges, width=2e-9, slope=20e-12):
    """A clock that rises at each edge and falls `width` later, with linear edges."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / slope + 0.5, 0, 1)
                           * np.clip((edge + width - time) / slope + 0.5, 0, 1))
    return VDD * value


def waveforms(release_s, glitch=True, stay_high=True):
    time = np.arange(0, 80e-9, 2e-12)
    reference = 10e-9 + 4e-9 * np.arange(17)
    feedback = reference + 5e-12
    enable = VDD * np.clip((time - release_s) / 20e-12 + 0.5, 0, 1)
    if glitch:
        enable = np.where(time < 4e-12, VDD * 0.8, enable)
    if not stay_high:
        enable = np.where(time > 60e-9, 0.0, enable)
    return {
        "time": time,
        "v(refclk)": clock(time, reference),
        "v(fbclk)": clock(time, feedback),
        "v(vctrl)": np.full_like(time, 0.411),
        "v(phase)": np.zeros_like(time),
        "v(fbfree)": clock(time, feedback),
        "v(cpen)": enable,
    }


# PUMP ENABLE

def test_deck_holds_the_pump_off_until_the_control_block_releases_it():
    text = deck()
    assert " cpen vbn vbp vctrl VDD VSS cp" in text
    assert "venable enablesrc 0 pulse(0 {vdd} 1 " in text
    control = text[text.index(".control"):]
    assert control.index("echo reference_start") < control.index("alter @venable[pulse]") < control.index("let held")


def test_release_follows_the_first_reference_edge():
    figures = loop_settle.analyse(waveforms(10.06e-9), VDD, 13, STATE, 79e-9, 10e-9)
    assert figures["release_delay_ps"] == pytest.approx(60, abs=1)
    assert figures["locked"] == 1


@pytest.mark.parametrize("release_s, stay_high", [(9.0e-9, True), (11.0e-9, True), (1.0, True), (10.06e-9, False)])
def test_a_wrong_release_is_an_error(release_s, stay_high):
    with pytest.raises(measure.MeasureError):
        loop_settle.analyse(waveforms(release_s, stay_high=stay_high), VDD, 13, STATE, 79e-9, 10e-9)


# PRODUCT START

@pytest.mark.parametrize("level, pre0, pre1", [(1, "preset_hold", "lo"), (2, "lo", "preset_hold"),
                                               (3, "preset_hold", "preset_hold")])
def test_deck_holds_the_release_level_until_the_release(level, pre0, pre1):
    state = {**STATE, "held": True, "release_level": level}
    text = loop_settle.settle_deck("header.spice", "cells.spice", 13, state, FIT, 22e-12, VDD, (0.2, 0.5))
    assert f"xpreset {pre0} {pre1} vctrl vc1 VDD VSS vctrl_preset" in text
    assert "vhold holdsrc 0 pulse({vdd} 0 1 " in text
    control = text[text.index(".control"):]
    release = control.index("let release")
    assert release < control.index("alter @venable[pulse]") < control.index("let held")
    assert release < control.index(f"alter @vhold[pulse] = [ {VDD:.6g} 0 $&release") < control.index("let held")


def test_deck_without_a_held_level_keeps_the_driver_off():
    text = deck()
    assert "xpreset lo lo vctrl vc1 VDD VSS vctrl_preset" in text
    assert "vhold" not in text
