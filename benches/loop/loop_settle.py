#!/usr/bin/env python3
"""Settling run: PFD, pump and filter on transistors, oscillator and divider fitted at this corner."""
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "divider"))

import delay as divider  # noqa: E402
import loop  # noqa: E402
from loop import REFERENCE_HZ  # noqa: E402
from revel import measure, ngspice  # noqa: E402

LONGEST_S = 800e-9
# 7 and 10 ps stopped with 'Timestep too small' at the first edge that a kit inverter passes into
# the PFD, and 4 ps at 25 ns of one start state, so the run keeps the steps of the whole loop
# (3 ps, and 2 ps at ff, where 3 ps stopped at 42 ns on the reference's kit inverter).
MAX_STEP_S = 3e-12
# The behavioural divider's steep edges into the kit inverters can still run Newton away at ff (at
# 26 to 42 ns with 1, 2 and 3 ps steps on the four-times ring), so a run that stops so is run again.
RETRY_STEPS_S = (1.5e-12, 2.5e-12)
# Feedback phase at t = 0, in feedback cycles: low at the start, first rising edge at 1.8 ns
START_PHASE_CYCLES = 0.55
# The product releases the pump long after its bias has settled. The bias, pump and V-to-I start
# at their operating point (loop.bias_start), where from zero the pump's up current took 21 to
# 41 ns (ff to ss) to settle, so the reference waits only a few feedback cycles.
ALIGN_AFTER_S = 10e-9
# Slope of the feedback edges, in units of the largest slope of the cosine that shapes them,
# about 20 ps at 250 MHz
EDGE_GAIN = 32
SAVED = ["v(refclk)", "v(fbclk)", "v(fbfree)", "v(vctrl)", "v(phase)", "v(cpen)"]


# OSCILLATOR FIT

def oscillator_fit(vctrls, frequencies):
    """Quadratic f(vctrl) through the tuning points, as coefficients (c0, c1, c2) in Hz."""
    vctrls = np.asarray(vctrls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctrls.size < 3 or vctrls.size != frequencies.size or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("the oscillator fit needs three or more finite tuning points")
    c2, c1, c0 = np.polyfit(vctrls, frequencies, 2)
    slopes = c1 + 2 * c2 * vctrls
    if np.any(slopes <= 0):
        raise measure.MeasureError("the fitted tuning curve does not rise over the window")
    return float(c0), float(c1), float(c2)


def settle_deck(header, cells, n, state, fit, delay_s, vdd, window, bias=None, max_step_s=MAX_STEP_S):
    c0, c1, c2 = fit
    low, high = window
    period = 1 / REFERENCE_HZ
    tie = {1: "hi", 0: "lo"}
    code = loop.bits(state["cp_code"], 4)
    held = state.get("held", False)
    pre = loop.held_bits(state["release_level"]) if held else {"pre0": "lo", "pre1": "lo"}
    # The divider delay becomes a phase lag of the behavioural feedback clock, which is high for
    # one oscillator cycle in N as the divider's own output is.
    lag = delay_s * REFERENCE_HZ
    width = np.pi / n
    gain = EDGE_GAIN / np.sin(width)
    clamp = f"min(max(v(vctrl),{low - 0.1:.4g}),{high + 0.1:.4g})"
    pulse = (f"{vdd:.6g}/2*(1+tanh({gain:.6g}*(cos(6.283185307*({REFERENCE_HZ:.6g}*time+v(phase)"
             f"+{START_PHASE_CYCLES - lag:.6g})-{width:.6g})-{np.cos(width):.6g})))")
    lines = [
        f"* revel-duty settling run, N = {n}",
        f".include {header}",
        f".include {cells}",
        "",
        "* SUPPLY",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "",
        "* REFERENCE THROUGH KIT INVERTERS",
        f"vref refsrc 0 pulse(0 {{vdd}} 1 {loop.EDGE_S:.4g} {loop.EDGE_S:.4g} {period / 2 - loop.EDGE_S:.6g}"
        f" {period:.6g})",
        "xrefa VSS VDD refsrc refb INVx2_ASAP7_75t_R",
        "xrefb VSS VDD refb refclk INVx4_ASAP7_75t_R",
        "",
        "* CONTROL BITS THROUGH TIE CELLS",
        "xtiehi VSS VDD hi TIEHIx1_ASAP7_75t_R",
        "xtielo VSS VDD lo TIELOx1_ASAP7_75t_R",
        "",
        "* PUMP ENABLE",
        "* cp_en stays low until the control block releases it just after the first reference edge.",
        f"venable enablesrc 0 pulse(0 {{vdd}} 1 {loop.EDGE_S:.4g} {loop.EDGE_S:.4g} 1 2)",
        "xenablea VSS VDD enablesrc enableb INVx2_ASAP7_75t_R",
        "xenableb VSS VDD enableb cpen INVx2_ASAP7_75t_R",
        "",
        *(loop.preset_hold_lines() if held else []),
        "* BIAS, PHASE DETECTOR, PUMP, FILTER, PRESET DRIVER",
        "xbias vbn vbp VDD VSS bias",
        "xpfd refclk fbclk up upb dn dnb VDD VSS pfd",
        "xcp up upb dn dnb " + " ".join(tie[b] for b in code) + " cpen vbn vbp vctrl VDD VSS cp",
        "xfilter vctrl vc1 VSS loop_filter",
        f"xpreset {pre['pre0']} {pre['pre1']} vctrl vc1 VDD VSS vctrl_preset",
        "",
        "* V-TO-I AS THE LOAD ON VCTRL",
        "xvi vctrl vbn vpr vnr VDD VSS vi",
        "",
        "* BEHAVIOURAL OSCILLATOR AND DIVIDER",
        "* phase holds the feedback phase against the reference, in feedback cycles.",
        f"bphase 0 phase i={{1e-9*(({c0:.8g}+({c1:.8g})*{clamp}+({c2:.8g})*{clamp}*{clamp})/{n}"
        f"-{REFERENCE_HZ:.6g})}}",
        "cphase phase 0 1e-9",
        "* Feedback edges are held back until the release. A lone feedback edge would latch dn and pair",
        "* each later feedback edge with the next reference edge, which a slow feedback clock does not do.",
        f"bdivider fbraw 0 v={{{pulse}*min(max(v(enablesrc)/{vdd:.6g},0),1)}}",
        "xfba VSS VDD fbraw fbb INVx2_ASAP7_75t_R",
        "xfbb VSS VDD fbb fbclk INVx4_ASAP7_75t_R",
        "",
        "* FREE-RUNNING COPY FOR THE REFERENCE ALIGNMENT",
        f"bfree freeraw 0 v={{{pulse}}}",
        "xfreea VSS VDD freeraw freeb INVx2_ASAP7_75t_R",
        "xfreeb VSS VDD freeb fbfree INVx4_ASAP7_75t_R",
        "",
        "* WIRE LOAD OF THE NETS BETWEEN BLOCKS",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in
          ("up", "upb", "dn", "dnb", "vbn", "vbp", "vctrl", "vc1", "vpr", "vnr", "fbclk", "fbfree", "cpen",
           *(["preset_hold"] if held else []))),
        "",
        "* START",
        f".ic v(vctrl)={state['vctrl']} v(vc1)={state['vctrl']} v(phase)=0",
        *(loop.start_lines(bias, vdd) if bias else []),
        ".option method=trap",
        ".save " + " ".join(SAVED),
        f".tran 1p {LONGEST_S:.6g} 0 {max_step_s:.4g} uic",
        ".control",
        *loop.align_lines(vdd, state["phase_s"], ALIGN_AFTER_S, feedback="v(fbfree)"),
        *loop.release_lines(vdd, source="venable", hold="vhold" if held else None),
        *loop.watch_lines(vdd, LONGEST_S),
        *loop.output_lines("settle.dat", SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(data, vdd, n, state, stop_s, reference_start):
    time = data["time"]
    if time[-1] < 0.999 * stop_s:
        raise ngspice.SimulationError(f"run ended at {time[-1] * 1e9:.1f} ns, short of {stop_s * 1e9:.0f} ns")
    level = vdd / 2
    reference = loop.reference_edges(time, data["v(refclk)"], level, reference_start - 50e-12)
    release = loop.reference_edges(time, data["v(cpen)"], level)
    if (release.size != 1 or reference.size == 0 or not reference[0] < release[0] < reference[0] + 0.5e-9
            or data["v(cpen)"][-1] < level):
        raise measure.MeasureError("cp_en did not rise once, just after the first reference edge, and stay high")
    feedback = measure.crossings(time, data["v(fbclk)"], level, "rise")
    errors = measure.phase_errors(reference, feedback)
    first = np.nonzero(np.isfinite(errors))[0]
    if first.size == 0:
        raise measure.MeasureError("no reference edge has a feedback edge within half a period")
    result = measure.lock(reference, feedback, loop.LOCK_TOLERANCE_S, loop.LOCK_CYCLES)
    tail_start = reference[-loop.LOCK_CYCLES - 1]
    vctrl_final = measure.mean(*measure.window(time, data["v(vctrl)"], start=tail_start))
    return {
        "locked": int(result["locked"]),
        "lock_time_ns": result["lock_time"] * 1e9 if result["locked"] else stop_s * 1e9,
        "phase_error_ps": result["phase_error"] * 1e12,
        "worst_phase_error_ps": result["worst_error"] * 1e12,
        "vctrl_final_v": vctrl_final,
        "vctrl_offset_mv": (state["vctrl"] - vctrl_final) * 1e3,
        "initial_phase_error_ps": errors[first[0]] * 1e12,
        "release_delay_ps": (release[0] - reference[0]) * 1e12,
    }


def run_settle(header, netlist, folder, corner, n, state=None):
    header, netlist, folder = loop.signoff_paths(header, netlist, folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = loop.corner_supply(header)
    state = state or loop.product_state(corner, n, header, netlist, folder, phase_s=loop.START_PHASE_S)
    cost = {key: state.get(key, 0) for key in loop.COST_KEYS}

    # OSCILLATOR AND DIVIDER FITS
    window = (min(state["window_v"]), max(state["window_v"]))
    vctrls, frequencies = zip(*sorted(state["band_curve"].items()))
    fit = oscillator_fit(vctrls, frequencies)
    divider_run = divider.measure(header, netlist, folder / "divider", ratio=n, input_hz=n * REFERENCE_HZ)
    loop.add_cost(cost, divider_run)
    delay = divider_run["delay_s"]

    # SETTLING RUN
    bias, bias_cost = loop.bias_start(header, netlist, folder, state["vctrl"], state["cp_code"])
    loop.add_cost(cost, bias_cost)
    steps = (loop.CORNER_MAX_STEP_S.get(corner, MAX_STEP_S), *RETRY_STEPS_S)
    for index, step in enumerate(steps):
        try:
            log = loop.run_paused(settle_deck(header, netlist, n, state, fit, delay, vdd, window, bias, step),
                                  folder, "settle")
            break
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or index == len(steps) - 1:
                raise
            stopped = (pathlib.Path(folder) / "settle.log").read_text(errors="replace")
            loop.add_cost(cost, {key: float(found[-1]) if (found := re.findall(pattern, stopped)) else 0.0
                                 for key, pattern in ngspice.STATISTICS.items()})
            print(f"# settling run repeated at {steps[index + 1] * 1e12:g} ps: Newton ran away at the "
                  f"{step * 1e12:g} ps step")
    loop.add_cost(cost, ngspice.statistics(log))
    reference_start = loop.printed(log, "reference_start")
    if loop.printed(log, "watch_stalled"):
        raise ngspice.SimulationError(f"the transient stopped short of a lock check; see {folder / 'settle.log'}")
    data = measure.read_wrdata(folder / "settle.dat", SAVED)
    stop_s = data["time"][-1] if loop.printed(log, "watch_held") >= loop.WATCH_CYCLES else LONGEST_S
    figures = analyse(data, vdd, n, state, stop_s, reference_start)
    kvco = fit[1] + 2 * fit[2] * state["lock_vctrl"]
    figures.update({"kvco_ghz_per_v": kvco / 1e9, "divider_delay_ps": delay * 1e12,
                    "run_ns": data["time"][-1] * 1e9})
    return {**figures, **cost, "state": state}


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (corner and os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
        raise SystemExit("loop_settle: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER unset)")
    n = int(float(os.environ.get("SIGNOFF_N", "13")))
    result = run_settle(None, None, None, corner, n)
    state = result["state"]
    print(f"# behavioural oscillator and divider fitted at {corner}; PFD, pump, filter, bias and V-to-I on transistors")
    print(loop.describe_start(state))
    for key in ["locked", "lock_time_ns", "phase_error_ps", "worst_phase_error_ps", "vctrl_final_v",
                "vctrl_offset_mv", "initial_phase_error_ps", "release_delay_ps", "kvco_ghz_per_v",
                "divider_delay_ps", "run_ns", *loop.COST_KEYS]:
        print(f"{key} = {result[key]:.6g}")


if __name__ == "__main__":
    main()
