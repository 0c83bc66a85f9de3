#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cp"))

import numpy as np  # noqa: E402

import currents  # noqa: E402
import pumpsim  # noqa: E402
from revel import measure as clock  # noqa: E402
from revel import model  # noqa: E402

REFERENCE_HZ = 250e6
FEEDBACK_PULSE_S = 308e-12
OFFSET_S = 1.0e-9
FIRST_EDGE_S = 0.5e-9
EDGE_S = 20e-12
TAIL_S = 0.4e-9
MAX_STEP_S = 5e-12
N_RATIO = 13
BAND = 6
FILTER_C1_F = 11e-12
FILTER_C2_F = 0.35e-12

# Reference edge of each case and the feedback edge against it, negative where the feedback
# leads. The in-phase pair on the first edge clears whatever state the operating point left.
CASES = {"lead": (1, -OFFSET_S), "lag": (2, OFFSET_S), "zero": (3, 0.0)}
SAVED = ["v(up)", "v(dn)", "v(vctrl)", "v(vc1)"]


def window(name):
    """Reference period centred on the case's reference edge, cut short after the last case."""
    period = 1 / REFERENCE_HZ
    edge = FIRST_EDGE_S + CASES[name][0] * period
    last = max(index for index, _ in CASES.values())
    stop = edge + TAIL_S if CASES[name][0] == last else edge + period / 2
    return edge - period / 2, stop


def feedback_pwl(vdd):
    """Corner points of the feedback: one FEEDBACK_PULSE_S pulse for each reference edge."""
    period = 1 / REFERENCE_HZ
    starts = [FIRST_EDGE_S] + [FIRST_EDGE_S + index * period + offset for index, offset in CASES.values()]
    points = ["0 0"]
    for start in sorted(starts):
        points += [f"{start:.6g} 0", f"{start + EDGE_S:.6g} {vdd:.4g}",
                   f"{start + FEEDBACK_PULSE_S:.6g} {vdd:.4g}", f"{start + FEEDBACK_PULSE_S + EDGE_S:.6g} 0"]
    return " ".join(points)


def deck(header, netlist, vdd, code):
    period = 1 / REFERENCE_HZ
    stop = max(window(name)[1] for name in CASES) + 50e-12
    bits = ["hi" if bit else "lo" for bit in currents.bits(code)]
    reference = (f"pulse(0 {{vdd}} {FIRST_EDGE_S:.6g} {EDGE_S:.3g} {EDGE_S:.3g} "
                 f"{period / 2 - EDGE_S:.6g} {period:.6g})")
    lines = [
        *pumpsim.deck_head("PFD with a one-ring-cycle feedback pulse, leading, lagging and in phase",
                           header, netlist),
        *pumpsim.buffered_clocks(reference, f"pwl({feedback_pwl(vdd)})"),
        "* DETECTOR, PUMP AND FILTER",
        *pumpsim.detector_pump(bits),
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("ref", "fb", "up", "upb", "dn", "dnb", "vctrl", "vc1")),
        f".ic v(vctrl)={vdd / 2:.4g} v(vc1)={vdd / 2:.4g}",
        ".option rshunt=1e12",
        *pumpsim.transient_tail(stop, MAX_STEP_S, "lead_sign.dat", SAVED),
    ]
    return "\n".join(lines) + "\n"


# FIGURES

def high_time(time, value, level, start, stop):
    """Time (s) that a trace spends above level between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or not (time[0] <= start < stop <= time[-1]):
        raise clock.MeasureError("the trace does not cover the measured period")
    edges = [(t, 1) for t in clock.crossings(time, value, level, "rise") if start < t < stop]
    edges += [(t, -1) for t in clock.crossings(time, value, level, "fall") if start < t < stop]
    edges.sort()
    high = np.interp(start, time, value) > level
    total, since = 0.0, start
    for moment, direction in edges:
        if high and direction < 0:
            total += moment - since
        if direction > 0:
            since = moment
        high = direction > 0
    if high:
        total += stop - since
    return total


def net_charge(table, cfactor, start, stop):
    """Charge (C) that the pump puts into the filter between start and stop."""
    ends = [start, stop]
    vc1 = np.interp(ends, table["time"], table["v(vc1)"])
    vctrl = np.interp(ends, table["time"], table["v(vctrl)"])
    return cfactor * (FILTER_C1_F * (vc1[1] - vc1[0]) + FILTER_C2_F * (vctrl[1] - vctrl[0]))


def sign_ok(lead_charge, lag_charge):
    """1 when the feedback leading gives a net down charge and lagging a net up charge."""
    return int(lead_charge < 0 < lag_charge)


def figures(table, vdd, cfactor):
    result = {}
    for name in CASES:
        start, stop = window(name)
        result[f"{name}_up_s"] = high_time(table["time"], table["v(up)"], vdd / 2, start, stop)
        result[f"{name}_down_s"] = high_time(table["time"], table["v(dn)"], vdd / 2, start, stop)
        result[f"{name}_charge_c"] = net_charge(table, cfactor, start, stop)
    if result["zero_up_s"] == 0 or result["zero_down_s"] == 0:
        raise clock.MeasureError("no up or down pulse with the inputs in phase")
    result["reset_pulse_s"] = (result["zero_up_s"] + result["zero_down_s"]) / 2
    result["lead_sign_ok"] = sign_ok(result["lead_charge_c"], result["lag_charge_c"])
    return result


def measure(header, netlist, folder):
    conditions = pumpsim.corner(header)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lead_sign.dat").unlink(missing_ok=True)
    code = model.cp_code(N_RATIO, BAND)
    text = deck(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), conditions["vdd"], code)
    _, cost = pumpsim.run(text, folder, "lead_sign")
    table = pumpsim.read_table(folder / "lead_sign.dat", SAVED)
    return {"cp_code": code, **figures(table, conditions["vdd"], conditions["cfactor"]), **cost}


def report(result):
    print(f"cp_code = {result['cp_code']}")
    for name in CASES:
        print(f"{name}_up_ps = {result[f'{name}_up_s'] * 1e12:.6g}")
        print(f"{name}_dn_ps = {result[f'{name}_down_s'] * 1e12:.6g}")
        print(f"{name}_charge_fc = {result[f'{name}_charge_c'] * 1e15:.6g}")
    print(f"reset_pulse_ps = {result['reset_pulse_s'] * 1e12:.6g}")
    print(f"lead_sign_ok = {result['lead_sign_ok']}")
    for key in pumpsim.COST_KEYS:
        print(f"{key} = {result[key]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", help="design run outside signoff at this corner")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "pfd" / "lead_sign"))
    args = parser.parse_args(argv)
    if args.corner:
        folder = pathlib.Path(args.rundir) / args.corner
        header, netlist = pumpsim.stage(args.corner, folder, ["bias", "pfd", "cp", "loop_filter"],
                                        ["TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    else:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
        if not (header and netlist and folder):
            raise SystemExit("lead_sign: give a corner or run through signoff")
    try:
        report(measure(header, netlist, folder))
    except (pumpsim.SimulationError, pumpsim.BenchError, clock.MeasureError) as error:
        raise SystemExit(f"lead_sign: {error}")


if __name__ == "__main__":
    main()
