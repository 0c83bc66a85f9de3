#!/usr/bin/env python3
"""Plot the estimated phase noise at 3.25 GHz by source from the noise bench's noise_table.json."""
import argparse
import json
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from figure import finish as figure_finish  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from revel import jitter  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="noise_table.json from benches/noise/noise.py")
    parser.add_argument("--label", required=True, help="the run that made the table, printed on the plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise_tt.png"))
    args = parser.parse_args()

    table = json.loads(pathlib.Path(args.table).read_text())
    frequency = np.asarray(table["frequency_hz"])
    carrier = table["carrier_hz"]
    parts = {name: np.asarray(value) for name, value in table["timing_s2_per_hz"].items()}
    if not parts:
        raise SystemExit(f"plot_noise: {args.table} holds no source")

    print(f"{'source':<16} {'jitter (ps rms)':>16} {'share (%)':>10}")
    for name in parts:
        value = table["jitter_ps"][name]
        print(f"{name:<16} {value:16.3f} {100 * value ** 2 / table['total_ps'] ** 2:10.1f}")
    print(f"{'total':<16} {table['total_ps']:16.3f} {100.0:10.1f}")
    print(f"(estimate from impulse sensitivity and .noise, 10 kHz to 125 MHz at {carrier / 1e9:.2f} GHz; {args.label})")

    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for name, density in parts.items():
        shown = np.where(density > 0, density, np.nan)
        axis.semilogx(frequency, jitter.phase_noise_dbc(np.nan_to_num(shown, nan=1e-60), carrier),
                      linewidth=0.9, label=f"{name} ({table['jitter_ps'][name]:.2f} ps)")
    total = sum(parts.values())
    axis.semilogx(frequency, jitter.phase_noise_dbc(total, carrier), color="k", linewidth=1.6,
                  label=f"total ({table['total_ps']:.2f} ps rms)")
    axis.set_ylim(max(-180, np.nanmin(jitter.phase_noise_dbc(total, carrier)) - 50),
                  np.nanmax(jitter.phase_noise_dbc(total, carrier)) + 10)
    axis.set_xlabel("offset from 3.25 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.legend(fontsize=6.5, ncol=2)
    figure_finish(figure, [axis], "Phase noise by source, typical corner, N = 13 "
                  "(estimate from impulse sensitivity and .noise)", args.label, "tools/plot_noise.py", args.out)


if __name__ == "__main__":
    main()
