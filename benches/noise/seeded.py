#!/usr/bin/env python3
"""Period jitter of the ring in one transient with seeded noise currents, against the kick estimate."""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
for bench in ("noise", "ring", "cp", "loop", "model", "spur"):
    sys.path.insert(0, str(ROOT / "benches" / bench))

import device_noise  # noqa: E402
import isf  # noqa: E402
import loop_noise  # noqa: E402
import pumpsim  # noqa: E402
import spur  # noqa: E402
import tuning  # noqa: E402
from revel import measure as clock  # noqa: E402
from revel import ngspice  # noqa: E402

# NOISE SOURCES
# One current source across each core device of every stage (starve and inverter devices), its
# samples drawn from a seeded generator every SAMPLE_S and scaled by the white density of that
# device at the phase the ring has reached, so the noise is cyclostationary as in the estimate.
# Flicker and the band switches are left out of both sides of the comparison.
SEED = 20261223
SAMPLE_S = 2e-12
CYCLES = 200
CORE = ("NPS1_1", "NPI1", "NNI1", "NNS1_1")
CARRIER_HZ = 3.25e9


def stage_nodes(node, stage):
    """Stage-1 local node renamed for stage 1, 2 or 3."""
    if node in ("VDD", "VSS"):
        return {"VDD": "vdd_ring", "VSS": "VSS"}[node]
    return f"xring.{node[:-1]}{stage}"


def noise_lines(devices, phase, white, base_s, period_s, start_s, stop_s, generator):
    """PWL current sources of every core device in every stage."""
    times = np.arange(start_s, stop_s, SAMPLE_S)
    lines = []
    for stage in (1, 2, 3):
        shift = 2 * (stage - 1) / 3
        position = np.mod((times - base_s) / period_s - shift, 1.0)
        for name in CORE:
            drain, _, source, *_rest = devices[name]
            density = np.interp(position, np.append(phase, 1.0), np.append(white[name], white[name][0]))
            values = generator.standard_normal(times.size) * np.sqrt(density / (2 * SAMPLE_S))
            pairs = [f"{t:.6e} {v:.4e}" for t, v in zip(times, values)]
            rows = ["+ " + " ".join(pairs[k:k + 40]) for k in range(0, len(pairs), 40)]
            lines += [f"inoise_{name.lower()}_{stage} {stage_nodes(drain, stage)} {stage_nodes(source, stage)} pwl(0 0",
                      *rows, "+ )"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "noise-seeded"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    import cells
    import header as corner_header

    folder = pathlib.Path(args.rundir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header.header(args.corner))
    netlist = cells.write(folder / "cells.spice", ["bias", "pfd", "cp", "loop_filter", "vctrl_preset", "vi", "ring",
                                                  "div23", "div2", "dcc_alter"],
                          ["TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    vdd = pumpsim.corner(header)["vdd"]
    period = 1 / CARRIER_HZ

    # LOCK POINT AND IMPULSE SENSITIVITY
    gain = spur.ring_gain(header, netlist, folder / "ring", args.corner, 13)
    band, vctrl = gain["band"], gain["vctrl"]
    bias = tuning.bias_points(ngspice.run(tuning.bias_deck(header, netlist, [vctrl]), folder / "bias", "bias"), 1)[0]
    table, steps, kicks, kick_cost = isf.measure(header, netlist, folder / "kick", band, vctrl, vdd, bias, period)
    fits = {node: isf.fourier_fit(p, h, loop_noise.HARMONICS) for node, (p, h) in isf.sensitivity(steps, kicks).items()}
    devices = loop_noise.stage_devices(netlist.read_text())
    devices = {name: devices[name] for name in CORE}
    phase, copies = loop_noise.ring_copies(table, steps, devices, vdd)
    spectra, _ = device_noise.run(header, copies, folder / "ring_noise")
    white = {name: np.array([loop_noise.log_interp(spectra["frequency"], spectra[f"{name.lower()}_{k}"]["white"],
                                                   CARRIER_HZ) for k in range(phase.size)]) for name in CORE}
    rate = 0.0
    for name, (drain, _, source, *_rest) in devices.items():
        h = loop_noise.effective_sensitivity(fits, drain, source, phase)
        rate += loop_noise.STAGES * float(np.mean(h ** 2 * white[name]))
    predicted = math.sqrt(rate * steps["period_s"] / 2)

    # SEEDED TRANSIENT
    start_s = isf.SETTLE_S
    stop_s = start_s + (CYCLES + 2) * period
    generator = np.random.default_rng(SEED)
    extra = ["", "* SEEDED NOISE CURRENTS",
             *noise_lines(devices, phase, white, steps["base_s"], steps["period_s"], start_s, stop_s, generator)]
    vectors = ["v(xring.n1)"]
    control = ["run", "set wr_singlescale", "set wr_vecnames", "wrdata seeded.dat v(xring.n1)"]
    text = tuning.deck(header, netlist, band, vctrl, vdd, bias, stop_s, period / isf.STEPS_PER_CYCLE, extra=extra,
                       saved=vectors,
                       control=control, method="trap")
    log = ngspice.run(text, folder / "seeded", "seeded")
    data = clock.read_wrdata(folder / "seeded" / "seeded.dat", vectors)
    edges = clock.crossings(data["time"], data["v(xring.n1)"], vdd / 2, "rise")
    edges = edges[edges > start_s + period]
    periods = np.diff(edges)
    measured = float(np.std(periods, ddof=1))
    spread = measured / math.sqrt(2 * (periods.size - 1))
    cost = ngspice.statistics(log)

    print(f"# lock point: band {band}, vctrl {vctrl:.4f} V; {periods.size} periods with seeded noise (seed {SEED})")
    print(f"period_jitter_seeded_fs = {measured * 1e15:.6g}")
    print(f"period_jitter_seeded_spread_fs = {spread * 1e15:.6g}")
    print(f"period_jitter_estimate_fs = {predicted * 1e15:.6g}")
    print(f"mean_period_ps = {float(np.mean(periods)) * 1e12:.6g}")
    print(f"cpu_s = {cost['cpu_s'] + kick_cost['cpu_s']:.6g}")


if __name__ == "__main__":
    main()
