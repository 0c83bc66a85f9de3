#!/usr/bin/env python3
"""Corrector mismatch run: ten fixed seeds at tt, each trimmed and then run at input duty 35 and 65%."""
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402
import model_figures  # noqa: E402

SEEDS = range(1, 11)
FREQUENCIES = [2.0e9, 3.25e9]   # seeds alternate between the two
RUNNING = [(35.0, 104.0), (65.0, 96.0)]
PARALLEL_RUNS = 2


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


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    sigma = float(env["SIGNOFF_VTSIGMA"])
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    netlist_text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    totals = {"accepted_points": 0.0, "newton_iterations": 0.0, "cpu_s": 0.0}

    # DAC step without mismatch, for each seed's ideal code
    step = model_figures.measure(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "dac_step")
    for key in totals:
        totals[key] += step[key]
    print(f"dac_step_pct = {step['dac_step_pct']:.4g}")

    plan = corrector.schedule(0, RUNNING)
    jobs = []
    for index, seed in enumerate(SEEDS):
        f_out = FREQUENCIES[index % len(FREQUENCIES)]
        text, count = with_mismatch(netlist_text, corrector.CORRECTOR_CELLS, sigma, seed)
        seed_folder = folder / f"seed{seed}"
        seed_folder.mkdir(parents=True, exist_ok=True)
        netlist = seed_folder / "cells_mismatch.spice"
        netlist.write_text(text)
        jobs.append((seed, f_out, count, seed_folder, netlist))

    def simulate(job):
        seed, f_out, _, seed_folder, netlist = job
        return corrector.run(env["SIGNOFF_HEADER"], netlist, seed_folder, plan, f_out, vdd,
                             title=f"corrector mismatch seed {seed}",
                             step_ps=corrector.step_for(env["SIGNOFF_CORNER"]))

    # Two seeds run side by side, each ngspice on one thread.
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(simulate, jobs))

    duties, untrimmed = [], []
    failures = 0
    moving = []
    for (seed, f_out, count, _, _), (waves, statistics) in zip(jobs, results):
        for key in totals:
            totals[key] += statistics[key]
        trim, _ = corrector.trim_figures(waves, plan, vdd)
        phases = corrector.phase_figures(waves, plan, vdd)
        after = [phases[name]["duty_pct"] for name in ("run0", "run1")]
        moving += [f"seed {seed} {name}" for name in corrector.unsettled(phases, ["run0", "run1"])]

        # A higher code lowers the output duty by one DAC step, so the residual points at the ideal code.
        residual = float(np.mean(after)) - 50.0
        ideal = trim["final_code"] + residual / step["dac_step_pct"]
        error = (ideal - 16) * step["dac_step_pct"]
        at_end = trim["final_code"] in (1, 31) or bool(trim["trim_fail"])
        failures += int(at_end)
        duties += after
        untrimmed.append(error)
        print(f"seed {seed} at {f_out / 1e9:g} GHz ({count} devices): codes {trim['pass1_code']} + "
              f"{trim['pass2_code']} + 1 = {trim['final_code']}, ideal {ideal:.2f}, duty {after[0]:.3f}% / "
              f"{after[1]:.3f}%, untrimmed error {error:+.2f}%{', at the end of the range' if at_end else ''}")

    figures = {
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "untrimmed_sigma_pct": float(np.std(untrimmed, ddof=1)),
        "untrimmed_worst_pct": max(abs(value) for value in untrimmed),
        "trim_end_failures": failures,
        **totals,
    }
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
