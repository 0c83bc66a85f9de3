import importlib.util
import pathlib

import numpy as np
import pytest

from revel import measure as clock

# Loaded by path, like the reset bench, so that the module name stays unique.
SPEC = importlib.util.spec_from_file_location("pfd_lead_sign", pathlib.Path(__file__).with_name("lead_sign.py"))
lead_sign = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lead_sign)

VDD = 0.7


def square(time, pulses):
    value = np.zeros_like(time)
    for start, width in pulses:
        value[(time >= start) & (time < start + width)] = VDD
    return value


def test_high_time_of_known_pulses():
    time = np.linspace(0, 10e-9, 100001)
    value = square(time, [(1e-9, 40e-12), (3e-9, 1e-9)])
    assert lead_sign.high_time(time, value, VDD / 2, 0.5e-9, 5e-9) == pytest.approx(1.04e-9, abs=0.3e-12)
    assert lead_sign.high_time(time, value, VDD / 2, 0.5e-9, 2e-9) == pytest.approx(40e-12, abs=0.3e-12)


def test_high_time_cuts_pulses_at_the_window_ends():
    time = np.linspace(0, 10e-9, 100001)
    value = square(time, [(1e-9, 2e-9)])
    assert lead_sign.high_time(time, value, VDD / 2, 2e-9, 5e-9) == pytest.approx(1e-9, abs=0.3e-12)
    assert lead_sign.high_time(time, value, VDD / 2, 0.5e-9, 1.5e-9) == pytest.approx(0.5e-9, abs=0.3e-12)


def test_high_time_outside_the_trace_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(clock.MeasureError):
        lead_sign.high_time(time, np.zeros_like(time), VDD / 2, 0.5e-9, 2e-9)


def test_net_charge_of_known_steps():
    table = {"time": np.array([0.0, 4e-9]), "v(vc1)": np.array([0.35, 0.351]), "v(vctrl)": np.array([0.35, 0.353])}
    expected = 1.1 * (11e-12 * 1e-3 + 0.35e-12 * 3e-3)
    assert lead_sign.net_charge(table, 1.1, 0.0, 4e-9) == pytest.approx(expected, rel=1e-6)
    table["v(vc1)"] = table["v(vc1)"][::-1]
    table["v(vctrl)"] = table["v(vctrl)"][::-1]
    assert lead_sign.net_charge(table, 1.1, 0.0, 4e-9) == pytest.approx(-expected, rel=1e-6)


def test_sign_needs_down_when_leading_and_up_when_lagging():
    assert lead_sign.sign_ok(-16e-15, 16e-15) == 1
    assert lead_sign.sign_ok(16e-15, -16e-15) == 0
    assert lead_sign.sign_ok(27e-15, 17e-15) == 0
    assert lead_sign.sign_ok(-17e-15, -27e-15) == 0
    assert lead_sign.sign_ok(0.0, 16e-15) == 0


def test_each_window_holds_its_own_edges_only():
    period = 1 / lead_sign.REFERENCE_HZ
    edges = {name: lead_sign.FIRST_EDGE_S + index * period for name, (index, _) in lead_sign.CASES.items()}
    for name, (index, offset) in lead_sign.CASES.items():
        start, stop = lead_sign.window(name)
        feedback = edges[name] + offset
        assert start < min(edges[name], feedback) and max(edges[name], feedback) + 0.1e-9 < stop
        for other, edge in edges.items():
            if other != name:
                assert not start < edge < stop
                assert not start < edge + lead_sign.CASES[other][1] < stop
    assert lead_sign.window("lead")[0] > lead_sign.FIRST_EDGE_S + lead_sign.FEEDBACK_PULSE_S


def figure_table(lead_up, lead_down, zero_pulse=40e-12):
    time = np.linspace(0, 13e-9, 130001)
    period = 1 / lead_sign.REFERENCE_HZ
    up, down = [(0.5e-9, zero_pulse)], [(0.5e-9, zero_pulse)]
    edge = lead_sign.FIRST_EDGE_S + period
    up.append((edge, lead_up))
    down.append((edge - lead_sign.OFFSET_S, lead_down))
    edge += period
    up.append((edge, 1.04e-9))
    down.append((edge + lead_sign.OFFSET_S, 40e-12))
    edge += period
    up.append((edge, zero_pulse))
    down.append((edge, zero_pulse))
    charge = np.cumsum(20e-6 * (square(time, up) - square(time, down)) / VDD) * (time[1] - time[0])
    vctrl = 0.35 + charge / (11.35e-12)
    return {"time": time, "v(up)": square(time, up), "v(dn)": square(time, down),
            "v(vctrl)": vctrl, "v(vc1)": vctrl}


def test_figures_of_a_working_detector():
    result = lead_sign.figures(figure_table(40e-12, 1.04e-9), VDD, 1.0)
    assert result["lead_down_s"] == pytest.approx(1.04e-9, abs=0.3e-12)
    assert result["lead_up_s"] == pytest.approx(40e-12, abs=0.3e-12)
    assert result["reset_pulse_s"] == pytest.approx(40e-12, abs=0.3e-12)
    assert result["lead_charge_c"] < 0 < result["lag_charge_c"]
    assert result["lead_sign_ok"] == 1


def test_figures_of_a_detector_that_drops_down_early():
    result = lead_sign.figures(figure_table(1.96e-9, 308e-12), VDD, 1.0)
    assert result["lead_charge_c"] > 0
    assert result["lead_sign_ok"] == 0


def test_missing_pulse_in_phase_fails():
    table = figure_table(40e-12, 1.04e-9, zero_pulse=0.0)
    with pytest.raises(clock.MeasureError):
        lead_sign.figures(table, VDD, 1.0)


def test_feedback_has_one_pulse_for_each_reference_edge():
    points = [float(word) for word in lead_sign.feedback_pwl(VDD).split()]
    times = points[0::2]
    assert all(later > earlier for earlier, later in zip(times[1:], times[2:]))
    assert sum(1 for value in points[1::2] if value == pytest.approx(VDD)) == 2 * (len(lead_sign.CASES) + 1)
