import importlib.util
import pathlib

import numpy as np
import pytest

from revel import measure, ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


def square(time, edges_rise, width, vdd=0.7, edge=10e-12):
    value = np.zeros_like(time)
    for start in edges_rise:
        value += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - width) / edge + 0.5, 0, 1)
    return vdd * np.clip(value, 0, 1)


def synthetic_run(stop=200e-9, step=2e-12, lag=None, duty=0.5, frequency=3.25e9):
    time = np.arange(0.0, stop, step)
    reference = np.arange(1e-9, stop - 4e-9, 4e-9)
    lag = 600e-12 * np.exp(-np.arange(reference.size) / 8.0) if lag is None else lag
    feedback = reference + lag
    period = 1 / frequency
    clock = np.arange(0.0, stop - period, period)
    return {
        "time": time,
        "v(refclk)": square(time, reference, 2e-9),
        "v(fbclk)": square(time, feedback, 300e-12),
        "v(clkout)": square(time, clock, duty * period),
        "v(xcore.vctrl)": np.full(time.size, 0.373),
        "i(vsupply)": np.full(time.size, -1e-3),
    }


def test_analyse_locks_on_settling_run():
    figures = loop_bench.analyse(synthetic_run(), 0.7, 13, {"vctrl": 0.338}, 200e-9)
    assert figures["locked"] == 1
    assert figures["freq_ghz"] == pytest.approx(3.25, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["initial_phase_error_ps"] == pytest.approx(600, abs=2)
    assert figures["vctrl_offset_mv"] == pytest.approx(-35, abs=0.1)
    assert figures["core_power_mw"] == pytest.approx(0.7, rel=1e-6)
    assert 60 < figures["lock_time_ns"] < 120


def test_analyse_reports_no_lock_and_duty_in_both_orders():
    steady = synthetic_run(lag=np.full(49, 30e-12), duty=0.47)
    figures = loop_bench.analyse(steady, 0.7, 13, {"vctrl": 0.338}, 200e-9)
    assert figures["locked"] == 0
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.2)
    leading = synthetic_run(lag=np.full(49, -30e-12), duty=0.53)
    figures = loop_bench.analyse(leading, 0.7, 13, {"vctrl": 0.338}, 200e-9)
    assert figures["locked"] == 0
    assert figures["phase_error_ps"] == pytest.approx(-30, abs=1)
    assert figures["duty_pct"] == pytest.approx(53.0, abs=0.2)


def test_analyse_rejects_a_short_run():
    with pytest.raises(ngspice.SimulationError):
        loop_bench.analyse(synthetic_run(stop=150e-9), 0.7, 13, {"vctrl": 0.338}, 200e-9)


def test_drop_subcircuits_keeps_the_rest():
    text = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt b y\nr2 y 0 1\n.ends b\n"
    kept = loop_bench.drop_subcircuits(text, {"a"})
    assert ".subckt a" not in kept and ".subckt b y" in kept and "r2 y 0 1" in kept


def test_statistics_need_rusage():
    log = "Accepted timepoints = 12\nTransient iterations = 40\nTotal analysis time (seconds) = 1.5\n"
    assert ngspice.statistics(log) == {"accepted_points": 12, "newton_iterations": 40, "cpu_s": 1.5}
    with pytest.raises(ngspice.SimulationError):
        ngspice.statistics("Accepted timepoints = 12\n")


def test_garbled_data_fails():
    with pytest.raises(measure.MeasureError):
        loop_bench.analyse({"time": np.array([0.0, 1.0]), "v(refclk)": np.array([0.0, np.nan])},
                           0.7, 13, {"vctrl": 0.3}, 1.0)


# START STATE

def test_lock_voltage_on_a_known_curve():
    vctrls = [0.2, 0.35, 0.5]
    curve = [2.0e9 + 5e9 * (v - 0.2) + 2e9 * (v - 0.2) ** 2 for v in vctrls]
    target = 2.0e9 + 5e9 * 0.12 + 2e9 * 0.12 ** 2
    assert loop_bench.lock_voltage(vctrls, curve, target) == pytest.approx(0.32, abs=1e-6)
    assert loop_bench.lock_voltage(vctrls[::-1], curve[::-1], target) == pytest.approx(0.32, abs=1e-6)
    assert loop_bench.lock_voltage(vctrls, curve, 5e9) is None
    with pytest.raises(loop_bench.StartError):
        loop_bench.lock_voltage([0.2, 0.35], [2e9, np.nan], 2.1e9)


def band_table(ratio=1.12, tuning=0.45, lowest=1.3e9):
    """Bands that step by `ratio` and each tune by `tuning` linearly over 0.2 to 0.5 V."""
    def frequencies(band, vctrls):
        start = lowest * ratio ** band
        return [start * (1 + tuning * (v - 0.2) / 0.3) for v in vctrls]
    return frequencies


def test_band_choice_follows_the_logic():
    frequencies = band_table()
    band, margin = loop_bench.choose_band(frequencies, 13, (0.2, 0.5))
    low, high = frequencies(band, [0.2, 0.5])
    assert low < 3.25e9 < high
    assert margin == pytest.approx(loop_bench.end_margin(low, high, 3.25e9))
    assert margin >= loop_bench.BAND_MARGIN_PCT
    assert loop_bench.choose_band(frequencies, 8, (0.2, 0.5))[0] < band


def test_band_choice_takes_the_neighbour_with_the_larger_margin():
    # The binary search ends on band 4, whose top sits 1% above the target; band 5 holds it well.
    def frequencies(band, vctrls):
        middle = {4: 3.00e9, 5: 3.40e9}.get(band, 1e9 if band < 4 else 9e9)
        return [middle * (1 + 0.25 * (v - 0.35) / 0.15) * (3.2825e9 / 3.75e9 if band == 4 else 1) for v in vctrls]
    band, _ = loop_bench.choose_band(frequencies, 13, (0.2, 0.5))
    assert band == 5


def test_band_choice_fails_when_no_band_holds_the_target():
    with pytest.raises(loop_bench.StartError):
        loop_bench.choose_band(band_table(lowest=0.5e9, ratio=1.05), 13, (0.2, 0.5))


def test_end_margin_is_signed():
    assert loop_bench.end_margin(3.0e9, 3.5e9, 3.25e9) == pytest.approx(100 * 0.25 / 3.25)
    assert loop_bench.end_margin(3.3e9, 3.5e9, 3.25e9) < 0


# CONTROL BLOCK AND LOG

def test_control_block_places_the_reference_against_the_feedback():
    text = "\n".join(loop_bench.control_block(0.7, 1.0e-9, 600e-9, True))
    assert "let reference_start = 2 * first_feedback - earlier_feedback - 1.01e-09" in text
    assert f"while held lt {loop_bench.LOCK_CYCLES + 1}" in text
    assert "if error le 2e-11" in text
    assert "if check gt 6e-07" in text
    leading = "\n".join(loop_bench.align_lines(0.7, -0.6e-9))
    assert "let reference_start = first_feedback + 5.9e-10" in leading
    assert "earlier_feedback" not in leading
    spaced = "\n".join(loop_bench.align_lines(0.7, 0.25e-9, spacing=4e-9))
    assert "let reference_start = first_feedback + 3.74e-09" in spaced


def test_step_start_places_the_reference_after_the_feedback():
    text = "\n".join(loop_bench.step_lines(0.7, -0.3e-9, 30e-9))
    assert "stop when time > 3e-08" in text
    assert "let reference_start = first_feedback + 2.9e-10" in text
    assert text.index("alter @vref") < text.index("echo reference_start")
    with pytest.raises(ValueError):
        loop_bench.step_lines(0.7, 0.3e-9)


def test_release_follows_the_first_reference_edge():
    lines = loop_bench.release_lines(0.7)
    assert lines[0] == "let release = reference_start + 5e-11"
    assert lines[1].startswith("alter @vpump[pulse] = [ 0 0.7 $&release ")
    assert loop_bench.release_lines(0.7, "venable", 1e-10)[1].startswith("alter @venable[pulse]")
    assert lines[-1] == "echo release = $&release"


def test_deck_drives_the_pump_enable_from_its_source():
    state = {"band": 5, "cp_code": 11, "vctrl": 0.41, "phase_s": -0.3e-9}
    text = loop_bench.deck("h.spice", "c.spice", 13, state, 0.7, 2e-7, True, control=[".control", ".endc"],
                           driven={"cp_en": "pump_enable"}, sources=loop_bench.pump_enable_lines(30e-9))
    core = next(line for line in text.splitlines() if line.startswith("xcore "))
    ports = core.split()[1:-5]
    assert ports[list(loop_bench.CONTROL_BITS).index("cp_en") + 16] == "pump_enable"
    assert "xpumpb VSS VDD pumpb pump_enable INVx2_ASAP7_75t_R" in text
    assert "vpump pumpsrc 0 pulse(0 {vdd} 3e-08 " in text
    assert text.index("vpump pumpsrc") < text.index("xcore ")
    plain = loop_bench.deck("h.spice", "c.spice", 13, state, 0.7, 2e-7, True, control=[".control", ".endc"])
    assert "vpump" not in plain


def test_start_frequency_from_the_feedback_before_the_reference():
    feedback = 2e-9 + np.arange(10) * 4.02e-9
    assert loop_bench.start_frequency(feedback, 30e-9, 13) == pytest.approx(13 / 4.02e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.start_frequency(feedback, 5e-9, 13)


def test_pause_lines_do_not_hide_errors():
    log = ("1 : condition met: stop  when time > 2e-09\ndoAnalyses: pause requested\nsimulation interrupted\n"
           "run simulation interrupted\n")
    assert not ngspice.FATAL.search(loop_bench.PAUSE_LINES.sub("", log))
    failed = log + "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n"
    assert ngspice.FATAL.search(loop_bench.PAUSE_LINES.sub("", failed))


def test_printed_value_must_be_in_the_log():
    assert loop_bench.printed("reference_start = 3.11E-09\n", "reference_start") == pytest.approx(3.11e-9)
    with pytest.raises(ngspice.SimulationError):
        loop_bench.printed("watch_held = 4\n", "reference_start")


# TEN-CYCLE AND SETTLING MEASUREMENTS

def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "loop" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_cycles = load("loop_cycles")
loop_settle = load("loop_settle")


def ring_and_divider(ratio, cycles_per_step=None, stop=50e-9, delay=22e-12, drift_s=0.0):
    """Ring edges and the feedback edges that a divide-by-`ratio` makes from every ratio-th one.

    drift_s moves the ring phase linearly over the run, as a loop that corrects a phase error does.
    """
    period = 4e-9 / ratio
    count = int((stop + 3e-9) / period)
    tap = -3e-9 + period * np.arange(count) + drift_s * np.arange(count) / count
    feedback = tap[ratio::ratio] + delay
    return tap, feedback


def test_cycle_counts_in_lock_and_through_a_phase_move():
    reference = 1e-9 + 4e-9 * np.arange(11)
    tap, feedback = ring_and_divider(13)
    assert list(loop_cycles.cycle_counts(reference, feedback, tap)) == [13] * 10
    tap, feedback = ring_and_divider(13, drift_s=-0.5e-9)
    assert loop_cycles.count_error(loop_cycles.cycle_counts(reference, feedback, tap), 13) == 0
    tap, feedback = ring_and_divider(8)
    assert loop_cycles.count_error(loop_cycles.cycle_counts(reference, feedback, tap), 13) == 5


def test_cycle_counts_catch_a_wrong_division_and_a_slip():
    reference = 1e-9 + 4e-9 * np.arange(11)
    tap, _ = ring_and_divider(13)
    wrong = tap[12::12] + 22e-12
    assert loop_cycles.count_error(loop_cycles.cycle_counts(reference, wrong, tap), 13) != 0
    tap, feedback = ring_and_divider(13)
    slipped = np.delete(feedback, 4)
    counts = loop_cycles.cycle_counts(reference, slipped, tap)
    assert 26 in counts or 0 in counts
    doubled = np.sort(np.append(feedback, feedback[5] + 2e-9))
    assert loop_cycles.count_error(loop_cycles.cycle_counts(reference, doubled, tap), 13) != 0


def test_count_error_picks_the_worst_in_both_orders():
    assert loop_cycles.count_error([13, 14, 13, 11], 13) == 2
    assert loop_cycles.count_error([11, 13, 14, 13][::-1], 13) == 2
    assert loop_cycles.count_error([13, 15, 12], 13) == 2
    assert loop_cycles.count_error([13, 0, 26], 13) == 13
    assert loop_cycles.count_error([13] * 10, 13) == 0
    with pytest.raises(measure.MeasureError):
        loop_cycles.count_error([], 13)


def test_cycle_counts_need_cover():
    reference = 1e-9 + 4e-9 * np.arange(11)
    tap, feedback = ring_and_divider(13, stop=20e-9)
    with pytest.raises(measure.MeasureError):
        loop_cycles.cycle_counts(reference, feedback, tap)
    with pytest.raises(measure.MeasureError):
        loop_cycles.cycle_counts(reference, np.array([2e-9, 1e-9, 3e-9]), tap)


def test_filter_capacitors_from_the_cell():
    text = (".subckt loop_filter vctrl vc1 VSS\nR1 vctrl vc1 {8k*rfactor} m=1\n"
            "C1 vc1 VSS {11p*cfactor} m=1\nC2 vctrl VSS {350f*cfactor} m=1\n.ends\n")
    assert loop_cycles.filter_capacitors(text) == pytest.approx((11e-12, 0.35e-12))
    with pytest.raises(measure.MeasureError):
        loop_cycles.filter_capacitors(text.replace("C2 vctrl", "C3 vctrl"))
    with pytest.raises(measure.MeasureError):
        loop_cycles.filter_capacitors(".subckt cp a b\n.ends\n")


def test_oscillator_fit_reproduces_the_points():
    vctrls = [0.2, 0.35, 0.5]
    frequencies = [2.3e9, 2.98e9, 3.70e9]
    c0, c1, c2 = loop_settle.oscillator_fit(vctrls, frequencies)
    assert c0 + c1 * 0.35 + c2 * 0.35 ** 2 == pytest.approx(2.98e9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        loop_settle.oscillator_fit(vctrls, frequencies[::-1])
    with pytest.raises(measure.MeasureError):
        loop_settle.oscillator_fit(vctrls[:2], frequencies[:2])


# BIAS START

def test_bias_nodes_keep_the_three_blocks_and_their_nets():
    log = "\n".join(["dn = 0.000000e+00", "vbn = 3.031119e-01", "vbp = 3.746523e-01", "vctrl = 3.9e-01",
                     "vnr = 3.307043e-01", "vpr = 3.396225e-01", "vdd = 7.0e-01", "xbias.nr = 1.146283e-01",
                     "xcp.vpa = 4.519751e-01", "xvi.vdeg = 1.413782e-01", "n.xbias.n1_1#t = 3.0e-01",
                     "vsupply#branch = -1.0e-05"])
    nodes = loop_bench.bias_nodes(log)
    assert nodes == {"vbn": 0.3031119, "vbp": 0.3746523, "vnr": 0.3307043, "vpr": 0.3396225,
                     "xbias.nr": 0.1146283, "xcp.vpa": 0.4519751, "xvi.vdeg": 0.1413782}
    with pytest.raises(ngspice.SimulationError):
        loop_bench.bias_nodes(log.replace("xcp.vpa", "xcp.vpx"))


def test_bias_deck_holds_the_pump_off_at_its_code():
    text = loop_bench.bias_deck("h.spice", "c.spice", 0.39, 11)
    assert "xcp VSS VDD VSS VDD VDD VDD VSS VDD VSS vbn vbp vctrl VDD VSS cp" in text
    assert "vctl vctrl 0 0.39" in text
    assert "\nop\n" in text and "rusage all" in text


def test_start_lines_set_the_supply_and_hold_the_nodes():
    lines = loop_bench.start_lines({"vbn": 0.3, "xcp.vpa": 0.45}, 0.7, "xcore.")
    assert lines[0] == ".ic v(VDD)=0.7 v(xcore.vbn)=0.3 v(xcore.xcp.vpa)=0.45"
    assert lines[1] == "bhold0 xcore.vbn 0 i = time < 2e-11 ? 0.1 * (v(xcore.vbn) - 0.3) : 0"
    state = {"band": 5, "cp_code": 11, "vctrl": 0.41, "phase_s": -0.3e-9}
    text = loop_bench.deck("h.spice", "c.spice", 13, state, 0.7, 2e-7, True, control=[".control", ".endc"],
                           bias={"vbn": 0.3})
    assert ".ic v(VDD)=0.7 v(xcore.vbn)=0.3" in text
    assert "bhold" not in loop_bench.deck("h.spice", "c.spice", 13, state, 0.7, 2e-7, True,
                                          control=[".control", ".endc"])


# PRODUCT START

@pytest.mark.parametrize("target, level", [(3.10e9, 1), (3.20e9, 2), (3.25e9, 2), (3.40e9, 2), (3.50e9, 3)])
def test_release_level_takes_the_quarter_that_holds_the_target(target, level):
    # low and high preset levels at 3.0 and 3.6 GHz: quarters end at 3.15 and 3.45 GHz
    assert loop_bench.release_level(3.0e9, 3.6e9, target) == level


def test_release_level_needs_a_rising_band():
    with pytest.raises(loop_bench.StartError):
        loop_bench.release_level(3.6e9, 3.0e9, 3.25e9)


@pytest.mark.parametrize("level, bits", [(1, ("preset_hold", "lo")), (2, ("lo", "preset_hold")),
                                         (3, ("preset_hold", "preset_hold"))])
def test_held_bits_follow_the_level_code(level, bits):
    assert loop_bench.held_bits(level) == {"pre0": bits[0], "pre1": bits[1]}
    with pytest.raises(loop_bench.StartError):
        loop_bench.held_bits(0)


def searched_state(*args, **kwargs):
    # band curve 2.9 GHz at 0.2 V to 3.7 GHz at 0.5 V, straight; 3.25 GHz at 0.33125 V
    curve = {0.2: 2.9e9, 0.35: 3.3e9, 0.5: 3.7e9}
    return {"band": 5, "cp_code": 11, "vctrl": 0.33125, "phase_s": kwargs["phase_s"], "lock_vctrl": 0.33125,
            "band_curve": curve, "accepted_points": 10, "newton_iterations": 20, "cpu_s": 1.0}


@pytest.mark.parametrize("share, vctrl, held", [(1.0, 0.44, True), (0.5, 0.3856, False)])
def test_product_state_starts_at_or_towards_the_release_level(monkeypatch, tmp_path, share, vctrl, held):
    monkeypatch.setattr(loop_bench, "start_state", searched_state)
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    # levels at 0.244 and 0.44 V give 3.02 and 3.54 GHz, so 3.25 GHz lies in the middle half
    state = loop_bench.product_state("tt", 13, header, netlist, tmp_path, phase_s=-0.2e-9, share=share,
                                     levels=[0.244, 0.342, 0.44])
    assert state["release_level"] == 2 and state["preset_v"] == pytest.approx(0.342)
    low_levels = loop_bench.product_state("tt", 13, header, netlist, tmp_path, phase_s=-0.2e-9, share=1.0,
                                          levels=[0.30, 0.44, 0.48])
    assert low_levels["release_level"] == 1 and low_levels["vctrl"] == pytest.approx(0.30)
    state = loop_bench.product_state("tt", 13, header, netlist, tmp_path, phase_s=-0.2e-9, share=share,
                                     levels=[0.30, 0.40, 0.44])
    assert state["held"] is held
    assert state["vctrl"] == pytest.approx(0.33125 + share * (0.30 - 0.33125), abs=1e-4)


@pytest.mark.parametrize("share, levels", [(0.0, [0.2, 0.3, 0.4]), (1.2, [0.2, 0.3, 0.4]), (1.0, [0.3, 0.2, 0.4]),
                                           (1.0, [0.2, 0.3])])
def test_product_state_rejects_a_bad_share_or_levels(monkeypatch, tmp_path, share, levels):
    monkeypatch.setattr(loop_bench, "start_state", searched_state)
    with pytest.raises(loop_bench.StartError):
        loop_bench.product_state("tt", 13, tmp_path / "h", tmp_path / "n", tmp_path, share=share, levels=levels)
