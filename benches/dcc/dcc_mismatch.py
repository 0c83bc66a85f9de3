#!/usr/bin/env python3
"""Corrector mismatch run: fixed seeds at tt, each trimmed and then run at input duty 35 and 65%."""
import argparse
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402
import dcc  # noqa: E402
from revel import views  # noqa: E402

SEEDS = 4
FREQUENCIES = [2.0e9, 3.25e9]   # seeds alternate between the two
# The 65% phase starts from the 35% one, a step twice that of the dcc bench, so it is longer.
RUNNING = [(35.0, dcc.RUNNING[0][1]), (65.0, 56.0)]


def with_mismatch(text, cells, sigma, seed):
    """Netlist text with a delvtrand on every transistor of the named subcircuits, drawn for this seed."""
    generator = np.random.default_rng(seed)
    out, inside, count = [], False, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1] in cells
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("n") and "delvtrand" not in line.lower():
            line = f"{line} delvtrand={generator.normal(0.0, sigma):.6g}"
            count += 1
        out.append(line)
    if count == 0:
        raise corrector.BenchError("no corrector transistor found in the netlist")
    return "\n".join(out) + "\n", count


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_VTSIGMA"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dcc_mismatch: run through signoff ({', '.join(missing)} unset)")
    return {name: os.environ[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to N")
    parser.add_argument("--parallel", type=int, default=0, help="ngspice runs side by side, 0 for one a seed")
    args = parser.parse_args(argv)
    if args.seeds < 2:
        raise SystemExit("dcc_mismatch: two seeds or more, one at each f_out")

    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    sigma = float(env["SIGNOFF_VTSIGMA"])
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    # One delvtrand for each unit, so the seeds run on the drawn view of the corrector's cells.
    netlist_text = views.drawn(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), corrector.CORRECTOR_CELLS)
    totals = {"accepted_points": 0.0, "newton_iterations": 0.0, "cpu_s": 0.0}

    jobs = []
    for index, seed in enumerate(range(1, args.seeds + 1)):
        f_out = FREQUENCIES[index % len(FREQUENCIES)]
        text, count = with_mismatch(netlist_text, corrector.CORRECTOR_CELLS, sigma, seed)
        seed_folder = folder / f"seed{seed}"
        seed_folder.mkdir(parents=True, exist_ok=True)
        netlist = seed_folder / "cells_mismatch.spice"
        netlist.write_text(text)
        plan = corrector.schedule(dcc.lengths(env["SIGNOFF_CORNER"], f_out)[0], RUNNING)
        jobs.append((seed, f_out, count, seed_folder, netlist, plan))

    def simulate(job):
        seed, f_out, _, seed_folder, netlist, plan = job
        return corrector.run(env["SIGNOFF_HEADER"], netlist.resolve(), seed_folder, plan, f_out, vdd,
                             step_ps=corrector.step_for(env["SIGNOFF_CORNER"]))

    # Every seed is its own ngspice process with one thread and its own folder, all side by side.
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel or len(jobs)) as pool:
        results = list(pool.map(simulate, jobs))

    duties, untrimmed = [], []
    failures = 0
    moving, unsettled_before = [], []
    for (seed, f_out, count, _, _, plan), (waves, statistics) in zip(jobs, results):
        for key in totals:
            totals[key] += statistics[key]
        trim, _ = corrector.trim_figures(waves, plan, vdd)
        phases = corrector.phase_figures(waves, plan, vdd)
        after = [phases[name]["duty_pct"] for name in ("run0", "run1")]
        moving += [f"seed {seed} {name}" for name in corrector.unsettled(phases, ["run0", "run1"])]
        before = phases["untrimmed"]["duty_pct"]
        at_end = trim["trim_code"] in (0, 31) or bool(trim["trim_fail"])
        failures += int(at_end)
        duties += after

        # The untrimmed phase is planned for a balanced part, and a seed far from 50% may still be
        # moving at its end. Its duty before trim is then no figure, while the trim and the phases
        # after it are judged as usual.
        if corrector.unsettled(phases, ["untrimmed"]):
            unsettled_before.append(seed)
            note = f"duty before trim still moving at {before:.3f}%"
        else:
            untrimmed.append(before - 50.0)
            note = f"duty before trim {before:.3f}%"
        print(f"seed {seed} at {f_out / 1e9:g} GHz ({count} devices): pass 1 code {trim['pass1_code']},"
              f" loaded {trim['trim_code']:g}, slope {trim['detector_slope_mv_per_code']:.2f} mV a code,"
              f" {note}, after {after[0]:.3f}% / {after[1]:.3f}%"
              f" (input 35 / 65%), {statistics['cpu_s']:.0f} CPU s{', at the end of the range' if at_end else ''}")

    figures = {
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "untrimmed_seeds": len(untrimmed),
        "trim_end_failures": failures,
        "seeds": len(jobs),
        **totals,
    }
    if len(untrimmed) >= 2:
        figures["untrimmed_sigma_pct"] = float(np.std(untrimmed, ddof=1))
    if untrimmed:
        figures["untrimmed_worst_pct"] = max(abs(value) for value in untrimmed)
    if unsettled_before:
        print(f"duty before trim not measured for seed {', '.join(map(str, unsettled_before))}: the untrimmed phase"
              f" still moved by more than {corrector.SETTLED_PCT}% over its last {corrector.WINDOW_NS:g} ns")

    # A duty read from a phase that is still moving is no result.
    if moving:
        del figures["duty_min_pct"], figures["duty_max_pct"]
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if failures:
        raise corrector.BenchError(f"{failures} seeds ended at an end of the trim range, which counts as a failure")
    if moving:
        raise corrector.BenchError(f"{', '.join(moving)} still moved by more than {corrector.SETTLED_PCT}%")


if __name__ == "__main__":
    try:
        main()
    except (corrector.BenchError, corrector.measure.MeasureError, corrector.ngspice.SimulationError) as error:
        raise SystemExit(f"dcc_mismatch: {error}")
