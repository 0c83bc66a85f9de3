#!/usr/bin/env python3
"""Ten reference cycles of the whole core on transistors, started in lock, the feedback lagging then leading."""
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import loop  # noqa: E402
from loop import REFERENCE_HZ  # noqa: E402
from revel import measure, ngspice  # noqa: E402

CYCLES = 10
# The first reference edge comes this long before the next feedback edge that the ring's rate
# predicts, so the feedback lags and the pump must raise the control voltage.
OFFSET_S = 0.25e-9
# LAGGING THEN LEADING
# After LAG_CYCLES lagging cycles the reference is moved later, so that the next feedback edge
# leads it by LEAD_S and the pump must lower the control voltage. Moving the reference leaves the
# loop itself alone, and the move is made while the reference is low, so no pulse is cut short.
# The leading offset is placed from the ring's rate at the turn, so the down path starts from as large an
# error as the up path did. The lagging half comes first so that the start, which places the
# reference ahead of the first predicted feedback edge, stays as before.
LAG_CYCLES = 5
LEAD_S = 0.25e-9
# The run pauses this long after the last lagging reference edge, after the reference has
# fallen and the up pulse has ended, and well before the next feedback edge.
TURN_AFTER_S = 2.4e-9
# Cycles with less phase error than this are not judged for the correction, because near zero
# error the charge that the detector and pump leave with both inputs in phase could outweigh the
# error's own. That charge stays under 0.1 fC in benches/pfd/inphase.py, against about 0.7 fC for
# 50 ps at code 11 and ss. Each sign needs JUDGED_CYCLES judged cycles, so that each path is
# judged on its placed error and on at least one error that the loop itself left.
LEAST_ERROR_S = 50e-12
JUDGED_CYCLES = 2

# START
# The detector latches dn on every feedback edge until a reference edge clears it. A reference
# held low through the start therefore leaves dn asserted, and the pump drags vctrl down (143 mV
# in 30 ns at tt and N = 8). The first feedback edge after FOLLOW_AFTER_S gets a reference pulse
# FOLLOW_LAG_S behind it instead, so the detector is clear before the ten cycles. That edge is the
# divider's first whole output edge (2.1 to 3.8 ns after the start), because the one at the start
# comes from the divider's initial state.
# cp_en is held low as the sequencer holds it during the preset, and rises PUMP_DELAY_S after
# the following pulse. The bias, pump and V-to-I start at their operating point (loop.bias_start).
# The next feedback edge is predicted N ring periods after that edge, with the period taken over
# the RING_CYCLES tap cycles before it, and the ten cycles start OFFSET_S ahead of it.
FOLLOW_AFTER_S = 1e-9
FOLLOW_LAG_S = 50e-12
FOLLOW_WIDTH_S = 1e-9
PUMP_DELAY_S = 0.1e-9
RING_CYCLES = 3
# The logic presets verr while the loop starts, so the corrector and buffer run from the first
# cycles. The preset is released with the first following pulse.
PRESET_RELEASE_S = FOLLOW_AFTER_S
IDLE_CHECK_S = 0.1e-9
# The up source's gate slews at about 10 mV/ns while the bias starts and moves by under
# 0.1 mV/ns once settled.
PUMP_SPAN_S = 4e-9
PUMP_SLEW_LIMIT = 1e6
END_MARGIN_S = 100e-12
SAVED = ["v(refclk)", "v(fbclk)", "v(clkout)", "v(xcore.vctrl)", "v(xcore.vc1)", "v(xcore.tap)", "i(vsupply)",
         "v(xcore.up)", "v(xcore.dn)", "v(xcore.xcp.vnl)", "v(xcore.xcp.vpa)"]


def control_lines(vdd, n):
    """A reference pulse that follows the first feedback edge, the pump enable, then the ten cycles."""
    half = vdd / 2
    period = 1 / REFERENCE_HZ
    edge = loop.EDGE_S
    return [
        ".control",
        f"stop when time > {FOLLOW_AFTER_S:.6g}",
        "run",
        "delete all",
        f"stop when v(fbclk) < {half:.6g}",
        "resume",
        "delete all",
        f"stop when v(fbclk) > {half:.6g}",
        "resume",
        f"meas tran last_feedback when v(fbclk)={half:.6g} rise=last",
        # The source edge is placed half its rise early, so that its crossing lands on the wanted time.
        f"let follow_start = last_feedback + {FOLLOW_LAG_S - edge / 2:.6g}",
        f"alter @vref[pulse] = [ 0 {vdd:.6g} $&follow_start {edge:.4g} {edge:.4g} {FOLLOW_WIDTH_S:.6g} 1 ]",
        f"let pump_start = follow_start + {PUMP_DELAY_S:.6g}",
        f"alter @vpump[pulse] = [ 0 {vdd:.6g} $&pump_start {edge:.4g} {edge:.4g} 1 2 ]",
        *ring_rate_lines(half, n, "ring_"),
        # The ten cycles are placed once the following pulse has cleared dn and fallen.
        f"let placed = last_feedback + {FOLLOW_LAG_S + FOLLOW_WIDTH_S + 0.3e-9:.6g}",
        "delete all",
        "stop when time > $&placed",
        "resume",
        *place_reference_lines(vdd, n, "reference_start", "last_feedback", "ring_", -OFFSET_S),
        "echo pump_start = $&pump_start",
        "echo ring_first = $&ring_first",
        "echo ring_last = $&ring_last",
        *turn_lines(vdd, n),
        # The tenth cycle ends on the first feedback edge after half a period before the eleventh
        # reference edge, and the run stops just past that edge and the reference edge.
        f"let last_cycle = lead_start + {(CYCLES - LAG_CYCLES - 0.5) * period:.6g}",
        "delete all",
        "stop when time > $&last_cycle",
        "resume",
        "delete all",
        f"stop when v(fbclk) < {half:.6g}",
        "resume",
        "delete all",
        f"stop when v(fbclk) > {half:.6g}",
        "resume",
        f"let stop_time = lead_start + {(CYCLES - LAG_CYCLES) * period + END_MARGIN_S:.6g}",
        "let points = length(time)",
        "let now = time[points - 1]",
        "if now gt stop_time",
        f"  let stop_time = now + {END_MARGIN_S:.6g}",
        "end",
        "echo stop_time = $&stop_time",
        "delete all",
        "stop when time > $&stop_time",
        "resume",
        *loop.output_lines("cycles.dat", SAVED),
        ".endc",
    ]


def ring_rate_lines(half, n, prefix):
    """Control lines that measure the last RING_CYCLES tap periods into PREFIXfirst and PREFIXlast.

    The window opens half a nominal ring period before the RING_CYCLES-th last tap edge, so it
    holds exactly RING_CYCLES periods of a ring within 15% of N times the reference.
    """
    return [
        f"meas tran {prefix}last when v(xcore.tap)={half:.6g} rise=last",
        f"let {prefix}window = {prefix}last - {(RING_CYCLES + 0.5) / (n * REFERENCE_HZ):.6g}",
        f"meas tran {prefix}first when v(xcore.tap)={half:.6g} rise=1 td=$&{prefix}window",
    ]


def place_reference_lines(vdd, n, name, feedback, prefix, shift_s):
    """Control lines that start the reference at `name`, shift_s after the feedback edge predicted N
    ring periods after `feedback`, with the period from ring_rate_lines() under prefix."""
    period = 1 / REFERENCE_HZ
    edge = loop.EDGE_S
    # The source edge is placed half its rise early, so that its crossing lands on the wanted time.
    offset = shift_s - edge / 2
    return [
        f"let {name} = {feedback} + {n / RING_CYCLES:.6g} * ({prefix}last - {prefix}first)"
        f" {'+' if offset >= 0 else '-'} {abs(offset):.6g}",
        f"alter @vref[pulse] = [ 0 {vdd:.6g} $&{name} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g} ]",
        f"echo {name} = $&{name}",
    ]


def turn_lines(vdd, n):
    """Control lines that move the reference after LAG_CYCLES cycles so that the feedback leads by LEAD_S.

    As at the start, the next feedback edge is predicted N ring periods after the last one, with
    the period taken over the RING_CYCLES tap cycles before the pause.
    """
    half = vdd / 2
    period = 1 / REFERENCE_HZ
    return [
        f"let turn = reference_start + {(LAG_CYCLES - 1) * period + TURN_AFTER_S:.6g}",
        "delete all",
        "stop when time > $&turn",
        "resume",
        f"meas tran turn_feedback when v(fbclk)={half:.6g} rise=last",
        *ring_rate_lines(half, n, "turn_ring_"),
        *place_reference_lines(vdd, n, "lead_start", "turn_feedback", "turn_ring_", LEAD_S),
        "echo turn_ring_first = $&turn_ring_first",
        "echo turn_ring_last = $&turn_ring_last",
    ]


# MEASUREMENTS

def cycle_counts(reference, feedback, tap):
    """Ring rising edges in each reference cycle, counted between feedback edges.

    Cycle k runs from the first feedback edge at or after half a period before reference edge k
    to the same edge of cycle k + 1, both moved half a ring period early. The divider retimes
    every feedback edge on a ring edge, so the boundaries sit between ring edges however the
    phase moves, and a cycle without its own feedback edge, or with two, counts 0 or 2N.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    tap = np.asarray(tap, dtype=float)
    if reference.size < 2 or feedback.size < 2 or tap.size < 2:
        raise measure.MeasureError("need two reference, feedback and ring edges")
    for edges in (reference, feedback, tap):
        if np.any(np.diff(edges) <= 0):
            raise measure.MeasureError("edges must increase strictly")
    half_period = 0.5 * float(np.median(np.diff(reference)))
    position = np.searchsorted(feedback, reference - half_period)
    if position[-1] >= feedback.size:
        raise measure.MeasureError("the last reference cycle has no feedback edge")
    bounds = feedback[position] - 0.5 * float(np.median(np.diff(tap)))
    if tap[0] > bounds[0] or tap[-1] < bounds[-1]:
        raise measure.MeasureError("the ring edges do not cover every reference cycle")
    return np.diff(np.searchsorted(tap, bounds))


def count_error(counts, n):
    """Largest distance of the ring cycles in one reference cycle from N, 0 when every cycle holds N.

    The row bounds it from above only, so it is the size of the error, without its sign.
    """
    counts = np.asarray(counts)
    if counts.size == 0:
        raise measure.MeasureError("no reference cycle to count")
    value, _ = measure.worst(counts - n, against=0)
    return int(abs(value))


def filter_capacitors(netlist_text):
    """C1 and C2 of the loop filter cell, in farads before cfactor, from the cell netlist."""
    body = re.search(r"(?ims)^\.subckt\s+loop_filter\b(.*?)^\.ends", netlist_text)
    if not body:
        raise measure.MeasureError("the netlist has no loop_filter cell")
    values = {}
    for name, nodes in (("C1", r"vc1\s+VSS"), ("C2", r"vctrl\s+VSS")):
        found = re.search(rf"(?im)^{name}\s+{nodes}\s+\{{\s*([0-9.]+)([fp])\s*\*\s*cfactor\s*\}}", body.group(1))
        if not found:
            raise measure.MeasureError(f"the loop_filter cell has no readable {name}")
        values[name] = float(found.group(1)) * {"f": 1e-15, "p": 1e-12}[found.group(2)]
    return values["C1"], values["C2"]


def corrections(reference, time, vc1, vctrl, capacitors):
    """Change of the filter's charge-weighted voltage over each reference cycle.

    The voltage (C1 vc1 + C2 vctrl) / (C1 + C2) moves only with the pump's charge, so charge
    that a pulse of the previous cycle left on C2 and that reaches C1 later does not count again.
    Each cycle runs from half a period before its reference edge to half a period after.
    """
    c1, c2 = capacitors
    reference = np.asarray(reference, dtype=float)
    time, vc1 = measure.window(time, vc1)
    _, vctrl = measure.window(time, vctrl)
    if reference.size < 2:
        raise measure.MeasureError("need two reference edges")
    period = float(np.median(np.diff(reference)))
    if reference[0] - period / 2 < time[0] or reference[-1] + period / 2 > time[-1]:
        raise measure.MeasureError("the trace does not span every reference cycle")
    settled = (c1 * vc1 + c2 * vctrl) / (c1 + c2)
    return np.interp(reference + period / 2, time, settled) - np.interp(reference - period / 2, time, settled)


def sign_tally(errors, changes, least=LEAST_ERROR_S):
    """Judged cycles of each sign and how many of them move the control voltage the wrong way.

    A cycle is judged when its phase error is finite and at least `least` in size. A lagging
    feedback edge (positive error) must raise the filter voltage and a leading one lower it, and
    a change of exactly zero is wrong on either side.
    """
    errors = np.asarray(errors, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or errors.shape != changes.shape or not np.all(np.isfinite(changes)):
        raise measure.MeasureError("need one finite change for each phase error")
    size = np.abs(np.nan_to_num(errors, nan=0.0))
    lagging = np.isfinite(errors) & (size >= least) & (errors > 0)
    leading = np.isfinite(errors) & (size >= least) & (errors < 0)
    return {
        "lag_judged": int(np.count_nonzero(lagging)),
        "lag_wrong": int(np.count_nonzero(lagging & ~(changes > 0))),
        "lead_judged": int(np.count_nonzero(leading)),
        "lead_wrong": int(np.count_nonzero(leading & ~(changes < 0))),
    }


def correction_ok(errors, changes, least=LEAST_ERROR_S, needed=JUDGED_CYCLES):
    """1 when at least `needed` lagging and `needed` leading cycles are judged and every judged
    cycle moves the control voltage against its error, else 0."""
    tally = sign_tally(errors, changes, least)
    enough = tally["lag_judged"] >= needed and tally["lead_judged"] >= needed
    return int(enough and tally["lag_wrong"] == 0 and tally["lead_wrong"] == 0)


def placed_errors(errors, least=LEAST_ERROR_S, lag_cycles=LAG_CYCLES):
    """Raise MeasureError unless the first cycle lags and the first cycle after the turn leads by `least` or more.

    Both errors are set by where the reference edges were placed, not by the loop, so a miss means
    that the placement went wrong and the run can't judge either sign.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size <= lag_cycles:
        raise measure.MeasureError(f"need more than {lag_cycles} phase errors")
    if not errors[0] >= least:
        raise measure.MeasureError(f"the first cycle does not lag by {least * 1e12:.0f} ps or more")
    if not errors[lag_cycles] <= -least:
        raise measure.MeasureError(f"cycle {lag_cycles + 1} does not lead by {least * 1e12:.0f} ps or more")


def detector_idle(time, up, dn, at, level):
    """Raise MeasureError unless up and dn are both below level at time `at`.

    A dn still latched by an earlier feedback edge when the first reference edge comes makes the
    detector read every following cycle as a feedback edge that leads by a period less the offset.
    """
    time, up = measure.window(time, up)
    _, dn = measure.window(time, dn)
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError("the detector outputs do not reach the first reference edge")
    for name, value in (("up", up), ("dn", dn)):
        if np.interp(at, time, value) >= level:
            raise measure.MeasureError(f"{name} is asserted before the first reference edge")


def pump_started(time, gate, at, span=PUMP_SPAN_S, limit=PUMP_SLEW_LIMIT):
    """Raise MeasureError when the up source's gate still moves faster than limit (V/s) over the
    span before `at`, because the up current is then still building up."""
    time, gate = measure.window(time, gate)
    if not time[0] <= at - span or at > time[-1]:
        raise measure.MeasureError("the up source's gate does not cover the span before the first reference edge")
    slope = (np.interp(at, time, gate) - np.interp(at - span, time, gate)) / span
    if abs(slope) > limit:
        raise measure.MeasureError(f"the up source's gate still moves by {slope * 1e-6:.2f} mV/ns "
                                   "before the first reference edge")


def start_frequency(tap, reference_start, n):
    """Ring frequency over the last N ring cycles before the first reference edge, one feedback period."""
    tap = np.asarray(tap, dtype=float)
    if not np.all(np.isfinite(tap)) or np.any(np.diff(tap) <= 0):
        raise measure.MeasureError("ring edges must be finite and increase strictly")
    before = tap[tap < reference_start]
    if before.size < n + 1:
        raise measure.MeasureError(f"need {n + 1} ring edges before the first reference edge")
    return n / (before[-1] - before[-1 - n])


def ring_window(tap, first, last, cycles=RING_CYCLES):
    """Raise MeasureError unless the window that predicted the next feedback edge held `cycles` ring periods."""
    tap = np.asarray(tap, dtype=float)
    inside = tap[(tap >= first - 1e-13) & (tap <= last + 1e-13)]
    if inside.size != cycles + 1:
        raise measure.MeasureError(f"the ring window from {first * 1e9:.3f} to {last * 1e9:.3f} ns holds "
                                   f"{inside.size - 1} periods, not {cycles}")


def analyse(data, vdd, n, reference_start, capacitors, ring_spans=()):
    time = data["time"]
    level = vdd / 2
    reference = loop.reference_edges(time, data["v(refclk)"], level, reference_start - 50e-12)
    if reference.size < CYCLES + 1:
        raise measure.MeasureError(f"{reference.size} reference edges, fewer than {CYCLES + 1}")
    reference = reference[:CYCLES + 1]
    feedback = measure.crossings(time, data["v(fbclk)"], level, "rise")
    detector_idle(time, data["v(xcore.up)"], data["v(xcore.dn)"], reference[0] - IDLE_CHECK_S, level)
    pump_started(time, data["v(xcore.xcp.vpa)"], reference[0])
    tap = measure.crossings(time, data["v(xcore.tap)"], level, "rise")
    for span in ring_spans:
        ring_window(tap, *span)
    errors = measure.phase_errors(reference, feedback)[:CYCLES]
    placed_errors(errors)
    counts = cycle_counts(reference, feedback, tap)
    changes = corrections(reference[:CYCLES], time, data["v(xcore.vc1)"], data["v(xcore.vctrl)"], capacitors)
    tally = sign_tally(errors, changes)

    span_time, supply = measure.window(time, data["i(vsupply)"], reference[0], reference[-1])
    clock_time, clkout = measure.window(time, data["v(clkout)"], reference[0], reference[-1])
    if measure.crossings(clock_time, clkout, level, "rise").size < CYCLES:
        raise measure.MeasureError("clkout does not toggle over the ten cycles, so the power lacks the buffer")
    return {
        # count_error is the largest difference from N, either way, among the ten counts of ring
        # rising edges from one reference cycle's feedback edge to the next cycle's, so it sees a
        # wrong division and a cycle with no feedback edge or two, but not the phase error.
        "count_error": count_error(counts, n),
        "correction_ok": correction_ok(errors, changes),
        "power_mw": -measure.mean(span_time, supply) * vdd * 1e3,
        "freq_ghz": measure.frequency(*measure.window(time, data["v(xcore.tap)"], reference[0], reference[-1]),
                                      level) / 1e9,
        "duty_pct": measure.duty(clock_time, clkout, level),
        "start_freq_error_pct": 100 * (start_frequency(tap, reference[0], n) / (n * REFERENCE_HZ) - 1),
        "lag_cycles_judged": tally["lag_judged"],
        "lag_cycles_wrong": tally["lag_wrong"],
        "lead_cycles_judged": tally["lead_judged"],
        "lead_cycles_wrong": tally["lead_wrong"],
        "first_phase_error_ps": errors[0] * 1e12,
        "turn_phase_error_ps": errors[LAG_CYCLES] * 1e12,
        "last_phase_error_ps": errors[CYCLES - 1] * 1e12,
        "first_change_mv": changes[0] * 1e3,
        "turn_change_mv": changes[LAG_CYCLES] * 1e3,
        "lag_change_mv": float(np.sum(changes[:LAG_CYCLES])) * 1e3,
        "lead_change_mv": float(np.sum(changes[LAG_CYCLES:])) * 1e3,
        "counts": counts,
        "errors_s": errors,
        "changes_v": changes,
    }


def run_cycles(header, netlist, folder, corner, n, state=None):
    header, netlist, folder = loop.signoff_paths(header, netlist, folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = loop.corner_supply(header)
    state = state or loop.start_state(corner, n, header, netlist, folder, offset_v=0.0, phase_s=OFFSET_S)
    cost = {key: state.get(key, 0) for key in loop.COST_KEYS}
    bias, bias_cost = loop.bias_start(header, netlist, folder, state["vctrl"], state["cp_code"])
    loop.add_cost(cost, bias_cost)

    # The ten cycles start about two feedback periods after FOLLOW_AFTER_S, so this end leaves room
    # for a ring 20% slow.
    longest = FOLLOW_AFTER_S + (CYCLES + 5) / REFERENCE_HZ
    edge = loop.EDGE_S
    preset = [
        "* VERR PRESET DURING THE START, THROUGH KIT INVERTERS",
        f"vpreset presetsrc 0 pulse({{vdd}} 0 {PRESET_RELEASE_S:.4g} {edge:.4g} {edge:.4g} 1 2)",
        "xpreseta VSS VDD presetsrc presetb INVx2_ASAP7_75t_R",
        "xpresetb VSS VDD presetb preset INVx2_ASAP7_75t_R",
        "",
    ]
    # The pump enable is held low until the control block sets its edge.
    text = loop.deck(header, netlist, n, state, vdd, longest, False, control=control_lines(vdd, n), saved=SAVED,
                     driven={"verr_preset": "preset", "cp_en": "pump_enable"},
                     sources=preset + loop.pump_enable_lines(1), max_step_s=loop.CORNER_MAX_STEP_S.get(corner),
                     bias=bias)
    log = loop.run_paused(text, folder, "cycles")
    loop.add_cost(cost, ngspice.statistics(log))
    reference_start = loop.printed(log, "reference_start")
    lead_start = loop.printed(log, "lead_start")
    pump_start = loop.printed(log, "pump_start")
    data = measure.read_wrdata(folder / "cycles.dat", SAVED)
    stop_s = lead_start + (CYCLES - LAG_CYCLES) / REFERENCE_HZ
    if data["time"][-1] < stop_s or data["time"][-1] < 0.999 * loop.printed(log, "stop_time"):
        raise ngspice.SimulationError(f"run ended at {data['time'][-1] * 1e9:.1f} ns, short of ten cycles "
                                      f"at {stop_s * 1e9:.1f} ns")
    ring_spans = [(loop.printed(log, "ring_first"), loop.printed(log, "ring_last")),
                  (loop.printed(log, "turn_ring_first"), loop.printed(log, "turn_ring_last"))]
    figures = analyse(data, vdd, n, reference_start, filter_capacitors(netlist.read_text()), ring_spans)
    return {**figures, **cost, "state": state, "pump_start_s": pump_start, "reference_start_s": reference_start,
            "lead_start_s": lead_start}


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (corner and os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
        raise SystemExit("loop_cycles: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER unset)")
    n = int(float(os.environ.get("SIGNOFF_N", "13")))
    result = run_cycles(None, None, None, corner, n)
    state = result["state"]
    print(f"# start: band {state['band']}, pump code {state['cp_code']} ({loop.table_name()}), "
          f"vctrl {state['vctrl']:.4f} V from the ring run, pump enabled at {result['pump_start_s'] * 1e9:.2f} ns, "
          f"reference {OFFSET_S * 1e9:.2f} ns early from {result['reference_start_s'] * 1e9:.2f} ns, "
          f"{LEAD_S * 1e9:.2f} ns late from {result['lead_start_s'] * 1e9:.2f} ns")
    print("# counts per reference cycle: " + " ".join(str(int(c)) for c in result["counts"]))
    print("# phase error (ps): " + " ".join(f"{e * 1e12:.0f}" for e in result["errors_s"]))
    print("# filter voltage change (mV): " + " ".join(f"{c * 1e3:.3f}" for c in result["changes_v"]))
    for key in ["count_error", "correction_ok", "lag_cycles_judged", "lag_cycles_wrong", "lead_cycles_judged",
                "lead_cycles_wrong", "power_mw", "freq_ghz", "start_freq_error_pct", "duty_pct",
                "first_phase_error_ps", "turn_phase_error_ps", "last_phase_error_ps", "first_change_mv",
                "turn_change_mv", "lag_change_mv", "lead_change_mv", *loop.COST_KEYS]:
        print(f"{key} = {result[key]:.6g}")


if __name__ == "__main__":
    main()
