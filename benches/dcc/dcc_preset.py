#!/usr/bin/env python3
"""Short corrector check: mid trim code, verr preset, input duty 35%, duty once the loop has pulled in."""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402
import cycle_duty  # noqa: E402

INPUT_DUTY = 35.0
RUN_NS = 90.0
F_OUT_HZ = 3.25e9
SETTLE_BAND_PCT = (50.0, 1.5)


def settle_figures(waves, phase, vdd):
    """Settling of the phase into 50 +-1.5%, timed from the phase's start.

    Every whole output cycle of the phase counts. A phase whose last cycle is still outside the band has
    not settled and gives settled = 0 and no time.
    """
    start = phase.start_ns * 1e-9
    stop = (phase.stop_ns - corrector.GUARD_NS) * 1e-9
    starts, duties = cycle_duty.cycle_duties(*corrector.measure.window(waves["time"], waves["clkout"], start, stop),
                                             vdd / 2)
    target, tolerance = SETTLE_BAND_PCT
    outside = np.abs(duties - target) > tolerance
    figures = {"settled": 0 if outside[-1] else 1, "cycles_outside": int(np.count_nonzero(outside)),
               "duty_first_pct": float(duties[0])}
    if not outside[-1]:
        figures["settle_ns"] = cycle_duty.settle_time(starts, duties, start, target, tolerance) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-ns", type=float, default=RUN_NS, help="length of the run after the preset")
    parser.add_argument("--settle", action="store_true",
                        help="also print the settling into 50 +-1.5%% from the run's start")
    args = parser.parse_args(argv)
    if args.run_ns < 4 * corrector.WINDOW_NS:
        parser.error(f"--run-ns must be at least {4 * corrector.WINDOW_NS:g} ns")

    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dcc_preset: run through signoff ({', '.join(missing)} unset)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = corrector.schedule(0, [(INPUT_DUTY, args.run_ns)], trim=False)
    waves, statistics = corrector.run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      os.environ["SIGNOFF_DIR"], plan, F_OUT_HZ, vdd, title="corrector from preset",
                                      step_ps=corrector.step_for(os.environ["SIGNOFF_CORNER"]))
    phase = corrector.phase_figures(waves, plan, vdd)["run0"]
    figures = {
        "duty_pct": phase["duty_pct"],
        "input_duty_pct": phase["input_duty_pct"],
        "drift_pct": phase["drift_pct"],
        "verr_v": phase["verr_v"],
    }
    if args.settle:
        running = next(item for item in plan.phases if item.name == "run0")
        figures.update(settle_figures(waves, running, vdd))
        figures["run_ns"] = running.stop_ns - running.start_ns
    figures.update(statistics)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (corrector.BenchError, corrector.measure.MeasureError, corrector.ngspice.SimulationError) as error:
        raise SystemExit(f"dcc_preset: {error}")
