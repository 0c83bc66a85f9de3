#!/usr/bin/env python3
"""Design run: closed-loop corrector duty at a fixed trim code against the largest time step."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True, help="a corner header that signoff wrote")
    parser.add_argument("--netlist", required=True, help="the cell netlist that signoff wrote for bench dcc")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--f-out", type=float, default=3.25e9)
    parser.add_argument("--duty", type=float, default=35.0)
    parser.add_argument("--stop", type=float, default=120.0, help="ns")
    parser.add_argument("--step", type=float, required=True, help="largest step, ps")
    parser.add_argument("--folder", default=str(ROOT / "build" / "run" / "dcc" / "step"))
    args = parser.parse_args()

    corrector.MAX_STEP_PS = args.step
    plan = corrector.schedule(0, [(args.duty, args.stop)], trim=False)
    folder = pathlib.Path(args.folder) / f"step_{args.step:g}ps"
    waves, statistics = corrector.run(pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(),
                                      folder, plan, args.f_out, args.vdd, title="time step check")
    phase = corrector.phase_figures(waves, plan, args.vdd)["run0"]
    for key, value in {**phase, **statistics}.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
