#!/usr/bin/env python3
"""Design run: the corrector from a verr preset at a fixed trim code, optionally with one mismatch seed."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402
import dcc_mismatch  # noqa: E402
from revel import measure, ngspice  # noqa: E402

SAVED = ["clkin", "clkout", "verr_preset", "xdcc.verr", "xdcc.stage1", "xdcc.mirror", "xdcc.detect_a",
         "xdcc.detect_b"]
KICK_NS = 10.0   # window after the preset release in which verr's dip is read


def parse_phases(text):
    """'35:104,65:96' gives [(35.0, 104.0), (65.0, 96.0)], input duty in percent and length in ns."""
    phases = []
    for item in text.split(","):
        duty, _, length = item.partition(":")
        try:
            phases.append((float(duty), float(length)))
        except ValueError:
            raise corrector.BenchError(f"phase '{item}' is not DUTY:NS") from None
    if not phases or any(not 0 < duty < 100 or length <= 0 for duty, length in phases):
        raise corrector.BenchError(f"no usable phases in '{text}'")
    return phases


def with_saved(deck, names):
    """The corrector deck with its .save and wrdata lines widened to the named nodes."""
    vectors = " ".join(f"v({name})" for name in names) + " i(vsupply)"
    out, replaced = [], 0
    for line in deck.splitlines():
        if line.startswith(".save "):
            line, replaced = f".save {vectors}", replaced + 1
        elif line.startswith("wrdata corrector.dat "):
            line, replaced = f"wrdata corrector.dat {vectors}", replaced + 1
        out.append(line)
    if replaced != 2:
        raise corrector.BenchError("the corrector deck has no single .save and wrdata line")
    return "\n".join(out) + "\n"


def release_kick(time, verr, stage1, release_s):
    """verr's deepest dip below its level at the preset release, and stage1's lowest level, in the next KICK_NS."""
    start = float(np.interp(release_s, time, verr))
    inside = (time >= release_s) & (time <= release_s + KICK_NS * 1e-9)
    if not np.any(inside):
        raise corrector.BenchError("no samples after the preset release")
    return {"verr_at_release_v": start, "verr_dip_v": start - float(np.min(verr[inside])),
            "stage1_low_v": float(np.min(stage1[inside]))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True, help="cells as signoff supplies them for dcc_preset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed of dcc_mismatch, 0 for none")
    parser.add_argument("--sigma", type=float, default=0.015)
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--frequency", type=float, default=3.25e9)
    parser.add_argument("--phases", default="35:104,65:96", help="DUTY:NS list, the first from a preset")
    parser.add_argument("--save", action="append", default=[], help="another node to write, such as xdcc.xota.tail")
    parser.add_argument("--folder", required=True)
    args = parser.parse_args()
    saved = SAVED + [name for name in args.save if name not in SAVED]

    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(args.netlist).read_text()
    if args.seed:
        text, _ = dcc_mismatch.with_mismatch(text, corrector.CORRECTOR_CELLS, args.sigma, args.seed)
    netlist = folder / "cells.spice"
    netlist.write_text(text)

    plan = corrector.schedule(0, parse_phases(args.phases), trim=False)
    deck = corrector.deck(pathlib.Path(args.header).resolve(), netlist, folder, plan, args.frequency, args.vdd,
                          title=f"corrector from preset, seed {args.seed}, code {args.code}",
                          trim_code=args.code, step_ps=corrector.step_for(args.corner))
    log = ngspice.run(with_saved(deck, saved), folder, "corrector")
    statistics = ngspice.statistics(log)
    names = [f"v({name})" for name in saved]
    data = corrector.read_data(folder / "corrector.dat", names)
    waves = {name[2:-1]: data[name] for name in names}
    waves["time"] = data["time"]
    if waves["time"][-1] < 0.999 * plan.stop_ns * 1e-9:
        raise corrector.BenchError(f"run ended at {waves['time'][-1] * 1e9:.1f} ns")

    phases = corrector.phase_figures(waves, plan, args.vdd)
    moving = corrector.unsettled(phases, [phase.name for phase in plan.phases])
    for phase in plan.phases:
        figures = phases[phase.name]
        print(f"{phase.name} at {figures['input_duty_pct']:.2f}% input: duty {figures['duty_pct']:.3f}%, "
              f"drift {figures['drift_pct']:+.3f}%, verr {figures['verr_v']:.4f} V"
              f"{', moving' if phase.name in moving else ''}")
    releases = measure.crossings(waves["time"], waves["verr_preset"], args.vdd / 2, "fall")
    if releases.size == 0:
        raise corrector.BenchError("the verr preset never released")
    kick = release_kick(waves["time"], waves["xdcc.verr"], waves["xdcc.stage1"], releases[0])
    for key, value in {**kick, **statistics}.items():
        print(f"{key} = {value:.6g}")
    if moving:
        raise corrector.BenchError(f"{', '.join(moving)} still moved by more than {corrector.SETTLED_PCT}%")


if __name__ == "__main__":
    try:
        main()
    except (corrector.BenchError, measure.MeasureError, ngspice.SimulationError) as error:
        raise SystemExit(f"preset_check: {error}")
