#!/usr/bin/env python3
"""Plot the ring's tuning curves (frequency against vctrl for every band) from a ring bench table."""
import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from figure import finish as figure_finish  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {"tt": "typical", "ss": "slow", "ff": "fast"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="CSV with columns band, vctrl_v, f_ghz")
    parser.add_argument("--label", required=True, help="the run that made the table, printed on the plot")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", help="default doc/ring_tuning_CORNER.png")
    args = parser.parse_args()
    out = args.out or str(ROOT / "doc" / f"ring_tuning_{args.corner}.png")

    curves = {}
    with open(args.table, newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"plot_tuning: {args.table} holds no rows")

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for band in sorted(curves):
        points = sorted(curves[band])
        axis.plot([p[0] for p in points], [p[1] for p in points], label=f"band {band}")
    for target in (2.0, 3.25):
        axis.axhline(target, color="0.5", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=7, ncol=2)
    figure_finish(figure, [axis], f"Ring tuning curves, {CORNERS[args.corner]} corner (schematic)", args.label,
                  "tools/plot_tuning.py", out)


if __name__ == "__main__":
    main()
