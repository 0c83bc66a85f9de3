#!/usr/bin/env python3
"""Random jitter estimate at 3.25 GHz from impulse sensitivity and .noise, shaped by the loop model."""
import argparse
import importlib.util
import json
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
for bench in ("noise", "cp", "ring", "loop", "model", "spur", "pfd"):
    sys.path.insert(0, str(ROOT / "benches" / bench))

import blocks  # noqa: E402
import currents  # noqa: E402
import device_noise  # noqa: E402
import isf  # noqa: E402
import loop_noise  # noqa: E402
import pumpsim  # noqa: E402
import reset  # noqa: E402
import spur  # noqa: E402
import tuning  # noqa: E402
from revel import jitter, model, ngspice  # noqa: E402

N_RATIO = 13
CARRIER_HZ = N_RATIO * model.REFERENCE_HZ
FREQUENCIES = np.logspace(math.log10(jitter.BAND_LOW_HZ), math.log10(jitter.BAND_HIGH_HZ), 97)
PUMP_WHITE_HZ = 1e9  # above the pump's flicker corner
STATISTICS = ("accepted_points", "newton_iterations", "cpu_s")

# Blocks whose own estimate lives in a module of its own, with the side of the loop it enters.
EDGE_BLOCKS = (("divider_noise", "reference"), ("corrector_noise", "output"))


class NoiseBenchError(RuntimeError):
    """A part of the estimate that can't be made."""


def add(total, part):
    for key in STATISTICS:
        total[key] += float(part.get(key, 0.0))
    return total


def log_interp(grid, values, at):
    return loop_noise.log_interp(grid, values, at)


# LOCK POINT

def lock_point(header, netlist, folder, corner, totals):
    """Band, code, lock voltage, Kvco, Icp, detector pulse and divider delay at N = 13."""
    gain = spur.ring_gain(header, netlist, folder / "ring", corner, N_RATIO)
    add(totals, gain)
    code = gain["cp_code"]
    pump = currents.measure(header, netlist, folder / "pump", codes=[code], points=3)
    add(totals, pump)
    up = np.interp(gain["vctrl"], pump["vctrl"], pump["up_a"][code])
    down = np.interp(gain["vctrl"], pump["vctrl"], pump["down_a"][code])
    pulse = reset.measure(header, netlist, folder / "pfd")
    add(totals, pulse)
    divider = blocks.divider(header, netlist, folder)
    add(totals, divider)
    return {"band": gain["band"], "cp_code": code, "vctrl": gain["vctrl"], "kvco_hz_per_v": gain["kvco_hz_per_v"],
            "icp_a": (up + down) / 2, "on_time_s": pulse["reset_pulse_s"], "delay_s": divider["delay_s"],
            "filter": blocks.loop_filter(header, netlist)}


def loop_gain(point):
    numerator, denominator = model.open_loop(point["icp_a"], point["kvco_hz_per_v"], N_RATIO, point["filter"],
                                             model.REFERENCE_HZ)
    bandwidth, margin = model.margins(numerator, denominator, model.REFERENCE_HZ, point["delay_s"])
    gain = model.open_loop_response(numerator, denominator, FREQUENCIES, model.REFERENCE_HZ, point["delay_s"])
    return gain, bandwidth, margin


# RING

def ring(header, netlist, folder, point, vdd, totals):
    """Free-running timing density of each stage device kind (s^2/Hz), and the kick figures."""
    bias_log = ngspice.run(tuning.bias_deck(header, netlist, [point["vctrl"]]), folder / "bias", "bias")
    add(totals, {"cpu_s": ngspice.statistics(bias_log)["cpu_s"]})
    bias = tuning.bias_points(bias_log, 1)[0]
    table, steps, kicks, statistics = isf.measure(header, netlist, folder / "kick", point["band"], point["vctrl"],
                                                  vdd, bias, 1 / CARRIER_HZ)
    add(totals, statistics)
    sensitivity = isf.sensitivity(steps, kicks)
    fits = {node: isf.fourier_fit(phase, h, loop_noise.HARMONICS) for node, (phase, h) in sensitivity.items()}

    devices = loop_noise.stage_devices(pathlib.Path(netlist).read_text())
    phase, copies = loop_noise.ring_copies(table, steps, devices, vdd)
    spectra, noise_log = device_noise.run(header, copies, folder / "ring_noise")
    add(totals, {"cpu_s": ngspice.statistics(noise_log)["cpu_s"]})
    conditions = pumpsim.corner(header)
    parameters = {"cfactor": conditions["cfactor"], "rfactor": conditions["rfactor"]}
    capacitors = loop_noise.band_capacitors(pathlib.Path(netlist).read_text(), parameters)
    rates = loop_noise.ring_rates(fits, devices, phase, spectra, FREQUENCIES, CARRIER_HZ, capacitors,
                                  conditions["temp"])
    densities = {name: jitter.free_running(FREQUENCIES, white + flicker) for name, (white, flicker) in rates.items()}
    peaks = {node: float(np.max(np.abs(h))) for node, (_, h) in sensitivity.items()}
    return densities, rates, {"steps": steps, "peaks": peaks, "bias": bias, "sensitivity": sensitivity}


def vi_and_bias(header, netlist, folder, point, vdd, bias, totals):
    """Timing densities of the V-to-I and the bias through the ring's two mirror gates."""
    kp, kn, f_gate, cost = loop_noise.gate_slopes(header, netlist, folder / "gates", point["band"], vdd, bias,
                                                  1 / CARRIER_HZ)
    add(totals, cost)
    grid, sums, probe_gain, log = loop_noise.vi_noise(header, netlist, folder / "vi", point["band"], point["vctrl"],
                                                      vdd, kp, kn)
    add(totals, {"cpu_s": ngspice.statistics(log)["cpu_s"]})
    densities = {name: jitter.frequency_noise_timing(FREQUENCIES, log_interp(grid, values, FREQUENCIES), CARRIER_HZ)
                 for name, values in sums.items()}
    return densities, {"kp_hz_per_v": kp, "kn_hz_per_v": kn, "gate_hz": f_gate, "probe_gain_hz_per_v": probe_gain}


def loop_filter(header, netlist, folder, point, totals):
    grid, density, log = loop_noise.filter_noise(header, netlist, folder / "filter")
    add(totals, {"cpu_s": ngspice.statistics(log)["cpu_s"]})
    voltage = log_interp(grid, density, FREQUENCIES)
    return jitter.frequency_noise_timing(FREQUENCIES, point["kvco_hz_per_v"] ** 2 * voltage, CARRIER_HZ), voltage


def pump(header, netlist, folder, point, vdd, totals):
    grid, parts, log = loop_noise.pump_noise(header, netlist, folder / "pump_noise", point["cp_code"],
                                             point["vctrl"], vdd)
    add(totals, {"cpu_s": ngspice.statistics(log)["cpu_s"]})
    densities = {}
    for name, part in parts.items():
        white = float(log_interp(grid, part["white"], PUMP_WHITE_HZ))
        flicker = log_interp(grid, part["flicker"], FREQUENCIES)
        densities[name] = jitter.pump_timing(white, flicker, point["on_time_s"], model.REFERENCE_HZ, point["icp_a"])
    return densities


def edge_blocks(header, netlist, folder, totals):
    """Estimates of the blocks that carry edges, or the names of those whose module is missing."""
    found, missing, notes, bounds = {}, [], [], {}
    for name, side in EDGE_BLOCKS:
        path = ROOT / "benches" / "noise" / f"{name}.py"
        if not path.is_file():
            missing.append(name)
            continue
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        result = module.estimate(header, netlist, folder / name, FREQUENCIES)
        add(totals, result)
        notes += list(result.get("notes", []))
        sources = dict(result["sources"])
        if name == "corrector_noise":
            # The duty loop runs closed in the product, so verr enters through it. The open-loop
            # figure stays printed as the bound it is.
            edge = result["edges"][result["worse_edge"]]
            bounds["verr_open_loop"] = np.asarray(sources.pop("verr"), dtype=float)
            sources["verr"] = edge["verr_closed_loop"]
        for group, density in sources.items():
            found[group] = (side, np.asarray(density, dtype=float), result.get("edge_rms_s", {}).get(group))
    return found, missing, notes, bounds


# BENCH

def environment(args):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR") or args.rundir
    if not (header and netlist and folder):
        raise SystemExit("noise: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR unset)")
    return pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), pathlib.Path(folder).resolve()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rundir", help="run folder outside signoff")
    parser.add_argument("--table", help="densities by source (JSON), by default noise_table.json in the run folder")
    args = parser.parse_args(argv)
    header, netlist, folder = environment(args)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = pumpsim.corner(header)["vdd"]
    totals = dict.fromkeys(STATISTICS, 0.0)

    point = lock_point(header, netlist, folder, corner, totals)
    gain, bandwidth, margin = loop_gain(point)
    closed, error = jitter.loop_shaping(gain)

    ring_densities, rates, kick = ring(header, netlist, folder, point, vdd, totals)
    vi_densities, gates = vi_and_bias(header, netlist, folder, point, vdd, kick["bias"], totals)
    filter_density, _ = loop_filter(header, netlist, folder, point, totals)
    pump_densities = pump(header, netlist, folder, point, vdd, totals)
    edges, missing, notes, bounds = edge_blocks(header, netlist, folder, totals)

    # SHAPING
    parts = {
        "ring": error * sum(ring_densities.values()),
        "vi": error * vi_densities["vi"],
        "bias_vi": error * vi_densities["bias"],
        "filter": error * filter_density,
        "pump": closed * pump_densities["pump"],
        "bias_pump": closed * pump_densities["bias"],
    }
    for group, (side, density, _) in edges.items():
        parts[group] = (closed if side == "reference" else 1.0) * density
    each, total, share = jitter.shares(parts, FREQUENCIES)

    # REPORT
    steps = kick["steps"]
    print(f"# lock point at N = {N_RATIO}: band {point['band']}, pump code {point['cp_code']}, "
          f"vctrl {point['vctrl']:.4f} V, Kvco {point['kvco_hz_per_v'] / 1e9:.3f} GHz/V, "
          f"Icp {point['icp_a'] * 1e6:.2f} uA, detector pulse {point['on_time_s'] * 1e12:.1f} ps")
    print(f"# loop model: bandwidth {bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
    print(f"# kicks: {len(steps['shift_s'])} of {isf.KICK_C * 1e15:.2f} fC, ring period {steps['period_s'] * 1e12:.2f} ps, "
          f"edge fit residual {steps['residual_rms_s'] * 1e15:.1f} fs, breakpoint shift {steps['breakpoint_rms_s'] * 1e15:.1f} fs "
          "removed by the sign pair, largest |h| "
          + ", ".join(f"{node} {value * 1e-3:.2f} ps/fC" for node, value in kick["peaks"].items()))
    print(f"# mirror-gate slopes: {gates['kp_hz_per_v'] / 1e9:.3f} GHz/V (vpr), {gates['kn_hz_per_v'] / 1e9:.3f} GHz/V "
          f"(vnr); through the V-to-I {gates['probe_gain_hz_per_v'] / 1e9:.3f} GHz/V against Kvco "
          f"{point['kvco_hz_per_v'] / 1e9:.3f} GHz/V")
    for line in notes:
        print(f"# {line}")
    print("# estimate from impulse sensitivity and .noise (schematic, loop model), 10 kHz to 125 MHz:")
    for name in parts:
        print(f"#   {name:<16} {each[name] * 1e12:7.3f} ps  {share[name] * 100:5.1f}%")
    for name, density in bounds.items():
        bound = jitter.rms_jitter_s(FREQUENCIES, density)
        print(f"#   {name:<16} {bound * 1e12:7.3f} ps  (duty loop open, a bound outside the total)")
        print(f"jitter_{name}_bound_ps = {bound * 1e12:.6g}")
    for name in parts:
        print(f"jitter_{name}_ps = {each[name] * 1e12:.6g}")
        print(f"share_{name}_pct = {share[name] * 100:.6g}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.6g}")
    if not missing:
        print(f"jitter_rms_ps = {total * 1e12:.6g}")
    for key in STATISTICS:
        print(f"{key} = {totals[key]:.6g}")

    table = {"note": "Densities written by benches/noise/noise.py (estimate from impulse sensitivity and .noise)",
             "carrier_hz": CARRIER_HZ, "frequency_hz": FREQUENCIES.tolist(),
             "timing_s2_per_hz": {name: np.asarray(value).tolist() for name, value in parts.items()},
             "jitter_ps": {name: value * 1e12 for name, value in each.items()}, "total_ps": total * 1e12}
    pathlib.Path(args.table or folder / "noise_table.json").write_text(json.dumps(table, indent=1))

    if missing:
        raise NoiseBenchError(f"no estimate for {', '.join(missing)}: its module is missing, so the figure above "
                              "leaves it out")


if __name__ == "__main__":
    main()
