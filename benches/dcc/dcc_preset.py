#!/usr/bin/env python3
"""Short corrector check: mid trim code, verr preset, input duty 35%, duty once the loop has pulled in."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402

INPUT_DUTY = 35.0
RUN_NS = 90.0
F_OUT_HZ = 3.25e9


def main():
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dcc_preset: run through signoff ({', '.join(missing)} unset)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = corrector.schedule(0, [(INPUT_DUTY, RUN_NS)], trim=False)
    waves, statistics = corrector.run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      os.environ["SIGNOFF_DIR"], plan, F_OUT_HZ, vdd, title="corrector from preset",
                                      step_ps=corrector.step_for(os.environ["SIGNOFF_CORNER"]))
    phase = corrector.phase_figures(waves, plan, vdd)["run0"]
    figures = {
        "duty_pct": phase["duty_pct"],
        "input_duty_pct": phase["input_duty_pct"],
        "drift_pct": phase["drift_pct"],
        "verr_v": phase["verr_v"],
        **statistics,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (corrector.BenchError, corrector.measure.MeasureError, corrector.ngspice.SimulationError) as error:
        raise SystemExit(f"dcc_preset: {error}")
