#!/usr/bin/env python3
"""Plot the lock transient of a loop bench run (vctrl, phase error and output duty against time)."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loop  # noqa: E402
from figure import finish as figure_finish  # noqa: E402
from revel import measure  # noqa: E402


def duty_per_reference_cycle(time, clock, level, reference):
    centres, duties = [], []
    for start, stop in zip(reference[:-1], reference[1:]):
        try:
            window_time, window_value = measure.window(time, clock, start, stop)
            duties.append(measure.duty(window_time, window_value, level))
            centres.append(0.5 * (start + stop))
        except measure.MeasureError:
            continue
    return np.array(centres), np.array(duties)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="loop.dat written by benches/loop/loop.py")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--label", required=True, help="the run that made the data, printed on the plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lock_transient_tt.png"))
    args = parser.parse_args()

    data = measure.read_wrdata(args.data, ["v(refclk)", "v(fbclk)", "v(clkout)", "v(xcore.vctrl)"])
    time = data["time"]
    level = args.vdd / 2
    reference = loop.reference_edges(time, data["v(refclk)"], level)
    feedback = measure.crossings(time, data["v(fbclk)"], level, "rise")
    error = measure.phase_errors(reference, feedback)
    centres, duties = duty_per_reference_cycle(time, data["v(clkout)"], level, reference)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    axes[0].plot(time * 1e9, data["v(xcore.vctrl)"], linewidth=0.6)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(reference * 1e9, error * 1e12, ".-", markersize=3, linewidth=0.6)
    axes[1].axhspan(-20, 20, color="0.85")
    axes[1].set_ylabel("phase error (ps)")
    axes[2].plot(centres * 1e9, duties, ".-", markersize=3, linewidth=0.6)
    axes[2].set_ylabel("clkout duty (%)")
    axes[2].set_xlabel("time (ns)")
    figure_finish(figure, axes, "Lock transient, N = 13, typical corner (schematic)", args.label,
                  "tools/plot_lock.py", args.out)


if __name__ == "__main__":
    main()
