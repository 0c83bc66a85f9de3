#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
for bench in ("cp", "ring", "loop", "model"):
    sys.path.insert(0, str(ROOT / "benches" / bench))

import blocks  # noqa: E402
import currents  # noqa: E402
import loop  # noqa: E402
import pumpsim  # noqa: E402
import tuning  # noqa: E402
from revel import measure as clock  # noqa: E402
from revel import views  # noqa: E402

REFERENCE_HZ = 250e6
N_RATIO = 13  # judged at 3.25 GHz
FIRST_EDGE_S = 0.3e-9
SETTLE_EDGES = 1
PROBE_DELAY_S = 25e-12
MAX_STEP_S = 5e-12
KVCO_SPAN_V = 0.04
MISMATCH_CELLS = ("pfd", "cp", "vctrl_preset")


class SpurError(RuntimeError):
    """A spur run that can't give its figure."""


# RING GAIN

def ring_gain(header, netlist, folder, corner=None, n=N_RATIO):
    """Band and pump code that the logic keeps for N, with the lock control voltage and Kvco (Hz/V).

    Band and code come from loop.start_state, which runs the logic's band search on the ring
    and reads the cp_code table. Kvco is the slope of the line through that band run
    KVCO_SPAN_V either side of the lock voltage (moved inward where the lock voltage lies
    nearer a window end), and the lock voltage is where that line reaches the target.
    """
    # One ngspice process at a time, so that the bench keeps to a single worker.
    tuning.JOBS = 1
    state = loop.start_state(corner, n, header, netlist, folder, offset_v=0.0)
    cost = {key: state[key] for key in pumpsim.COST_KEYS}
    band = state["band"]
    low, high = state["window_v"]
    centre = min(max(state["lock_vctrl"], low + KVCO_SPAN_V), high - KVCO_SPAN_V)
    points = [round(centre - KVCO_SPAN_V, 4), round(centre + KVCO_SPAN_V, 4)]
    result = tuning.measure(header, netlist, pathlib.Path(folder) / "kvco", bands=[band], vctrl=points)
    pumpsim.add_cost(cost, result)
    f_low, f_high = result["freq_hz"][band]
    kvco = (f_high - f_low) / (points[1] - points[0])
    if kvco <= 0:
        raise SpurError(f"band {band} does not rise with vctrl")
    target = n * REFERENCE_HZ
    return {"band": band, "cp_code": state["cp_code"], "band_margin_pct": state["band_margin_pct"],
            "window_lock_v": state["lock_vctrl"], "vctrl": points[0] + (target - f_low) / kvco,
            "kvco_hz_per_v": kvco, **cost}


# LOCKED DETECTOR, PUMP AND FILTER

def with_mismatch(netlist_text, seed, sigma, cells=MISMATCH_CELLS):
    """The netlist with a delvtrand drawn for every transistor of the named subcircuits."""
    generator = np.random.default_rng(seed)
    out, inside = [], None
    for line in netlist_text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1] if len(words) > 1 and words[1] in cells else None
        elif head == ".ends":
            inside = None
        elif inside and re.match(r"(?i)^n\S*\s", line):
            line += f" delvtrand={generator.normal(0.0, sigma):.6g}"
        out.append(line)
    return "\n".join(out) + "\n"


def deck(header, netlist, vdd, code, vctrl, offset_s):
    period = 1 / REFERENCE_HZ
    stop = FIRST_EDGE_S + (SETTLE_EDGES + 0.77) * period
    code_bits = ["hi" if bit else "lo" for bit in currents.bits(code)]
    clock = f"20p 20p {period / 2 - 20e-12:.6g} {period:.6g})"
    return "\n".join([
        *pumpsim.deck_head(f"detector, pump and filter in lock, feedback {offset_s * 1e12:.3f} ps late",
                           header, netlist),
        *pumpsim.buffered_clocks(f"pulse(0 {{vdd}} {FIRST_EDGE_S:.6g} {clock}",
                                 f"pulse(0 {{vdd}} {FIRST_EDGE_S + offset_s:.6g} {clock}"),
        "* DETECTOR, PUMP, FILTER, PRESET DRIVER OFF, V-TO-I INPUT",
        *pumpsim.detector_pump(code_bits),
        "xpreset lo lo vctrl vc1 VDD VSS vctrl_preset",
        "xvi vctrl vbn vpr vnr VDD VSS vi",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("ref", "fb", "up", "upb", "dn", "dnb", "vctrl", "vc1",
                                                       "vbn", "vbp", "vpr", "vnr")),
        ".option rshunt=1e12",
        "* Start the detector idle. Its latches hold either state with both inputs low, and an",
        "* output left on by the operating point charges C2 before the first edge, so the R1 C2",
        "* settling would read as ripple.",
        f".ic v(vctrl)={vctrl:.6g} v(vc1)={vctrl:.6g} v(xpfd.upb_int)={vdd:.4g} v(xpfd.dnb_int)={vdd:.4g}",
        *pumpsim.transient_tail(stop, MAX_STEP_S, "lock.dat",
                                ["v(vctrl)", "v(vc1)", "v(ref)", "v(up)", "v(dn)"]),
    ]) + "\n"


def cycle(table, vdd, passives):
    """Net charge (C) and vctrl ripple fundamental (complex, V) over the last whole cycle.

    The cycle runs from a quarter period before the last reference edge to a quarter period
    before the next one, which the run never reaches, so it holds exactly one edge. passives
    gives C1 and C2 at the corner (c1_f, c2_f), as blocks.loop_filter reads them.
    """
    time = table["time"]
    edges = clock.crossings(time, table["v(ref)"], vdd / 2, "rise")
    if edges.size < SETTLE_EDGES + 1:
        raise clock.MeasureError(f"{edges.size} reference edges, fewer than {SETTLE_EDGES + 1}")
    period = 1 / REFERENCE_HZ
    start = edges[-1] - period / 4
    stop = start + period
    if time[-1] < stop:
        raise clock.MeasureError("the run ended inside the last cycle")
    ends = np.array([start, stop])
    charge = (passives["c1_f"] * np.diff(np.interp(ends, time, table["v(vc1)"]))[0]
              + passives["c2_f"] * np.diff(np.interp(ends, time, table["v(vctrl)"]))[0])
    return charge, fundamental(time, table["v(vctrl)"], start, stop)


def idle_start(table, vdd):
    """Fail unless both detector outputs start low."""
    for name in ("v(up)", "v(dn)"):
        if table[name][0] >= vdd / 2:
            raise SpurError(f"{name} starts at {table[name][0]:.3f} V, so the detector did not start idle")


def fundamental(time, value, start, stop, points=800):
    """Phasor (V) of the reference-frequency part of a trace over one period, drift removed."""
    grid = np.linspace(start, stop, points, endpoint=False)
    sampled = np.interp(grid, time, value)
    drift = (np.interp(stop, time, value) - sampled[0]) / (stop - start)
    ripple = sampled - drift * (grid - start)
    return complex(2 * np.mean(ripple * np.exp(-2j * np.pi * REFERENCE_HZ * grid)))


def spur_dbc(amplitude_v, kvco_hz_per_v):
    """Reference sideband of a ring swept by a sinusoidal vctrl (narrow-band FM)."""
    beta = kvco_hz_per_v * amplitude_v / REFERENCE_HZ
    return float(20 * np.log10(beta / 2))


def lock_offset(first, second):
    """Feedback delay (s) at zero net charge, by the line through two (delay, charge) runs."""
    (delay_a, charge_a), (delay_b, charge_b) = first, second
    if charge_a == charge_b:
        raise SpurError("two runs gave the same net charge, so the delay at lock is undefined")
    return delay_a - charge_a * (delay_b - delay_a) / (charge_b - charge_a)


def locked(header, netlist_text, folder, conditions, passives, code, vctrl):
    """Static phase offset and vctrl ripple of the loop held where its net charge is zero.

    The first run puts both inputs in phase, the second delays the feedback by PROBE_DELAY_S
    against the sign of the first run's charge. The charge and the ripple phasor both move
    linearly with the delay, so the offset and the ripple at lock come from the line through
    the two runs. A span of 25 ps keeps the offset clear of the few attocoulombs of numerical
    noise in each run's charge, which smaller spans showed.
    """
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    cost = dict.fromkeys(pumpsim.COST_KEYS, 0)
    runs = []
    delay = 0.0
    for index in range(2):
        run_folder = folder / f"run{index}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "lock.dat").unlink(missing_ok=True)
        _, part = pumpsim.run(deck(pathlib.Path(header).resolve(), netlist.resolve(), conditions["vdd"], code,
                                   vctrl, delay), run_folder, "lock")
        pumpsim.add_cost(cost, part)
        table = pumpsim.read_table(run_folder / "lock.dat", ["v(vctrl)", "v(vc1)", "v(ref)", "v(up)", "v(dn)"])
        idle_start(table, conditions["vdd"])
        charge, phasor = cycle(table, conditions["vdd"], passives)
        runs.append((delay, charge, phasor))
        delay = -PROBE_DELAY_S if charge > 0 else PROBE_DELAY_S
    offset = lock_offset(runs[0][:2], runs[1][:2])
    share = (offset - runs[0][0]) / (runs[1][0] - runs[0][0])
    phasor = runs[0][2] + share * (runs[1][2] - runs[0][2])
    return {"static_phase_offset_s": offset, "ripple_v": abs(phasor), "charge_in_phase_c": runs[0][1],
            "charge_probe_c": runs[1][1], **cost}


def worst(spurs, offsets):
    """Highest spur (dBc) and the static phase offset (s) of largest magnitude, with its sign."""
    if not spurs or len(spurs) != len(offsets):
        raise SpurError("no run, or a run without its static phase offset")
    return max(spurs), max(offsets, key=abs)


# BENCH

def environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise SystemExit("spur: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR unset)")
    return pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds; 0 runs the nominal circuit")
    args = parser.parse_args(argv)
    header, netlist, folder = environment()
    conditions = pumpsim.corner(header)
    passives = blocks.loop_filter(header, netlist)
    netlist_text = netlist.read_text()

    gain = ring_gain(header, netlist, folder / "ring", os.environ.get("SIGNOFF_CORNER"))
    code = gain["cp_code"]
    total = pumpsim.add_cost(dict.fromkeys(pumpsim.COST_KEYS, 0), gain)

    pump = currents.measure(header, netlist, folder / "pump", codes=sorted({code, 15}), points=3)
    pumpsim.add_cost(total, pump)
    unit = (pump["up_a"][15][1] + pump["down_a"][15][1]) / 30
    icp = (pump["up_a"][code][1] + pump["down_a"][code][1]) / 2

    print(f"# band search at N = {N_RATIO}: band {gain['band']} ({gain['band_margin_pct']:.2f}% inside its window), "
          f"lock voltage {gain['window_lock_v']:.4f} V from the window's three points")
    print(f"# filter at the corner from the netlist: R1 {passives['r1_ohm'] / 1e3:.4g} kOhm, "
          f"C1 {passives['c1_f'] * 1e12:.4g} pF, C2 {passives['c2_f'] * 1e12:.4g} pF")
    print(f"band = {gain['band']}")
    print(f"cp_code = {code}")
    print(f"kvco_ghz_per_v = {gain['kvco_hz_per_v'] / 1e9:.6g}")
    print(f"vctrl_lock_v = {gain['vctrl']:.6g}")
    print(f"unit_step_ua = {unit * 1e6:.6g}")
    print(f"icp_ua = {icp * 1e6:.6g}")
    print(f"icp_r1_mv = {icp * passives['r1_ohm'] * 1e3:.6g}")
    print(f"unit_icp_r1_mv = {unit * passives['r1_ohm'] * 1e3:.6g}")

    seeds = list(range(1, args.seeds + 1)) or [None]
    # The seeds draw one delvtrand for each unit, so they run on the drawn view of the cells.
    drawn_text = views.drawn(netlist_text, MISMATCH_CELLS) if args.seeds else netlist_text
    spurs, offsets = [], []
    for seed in seeds:
        text = netlist_text if seed is None else with_mismatch(drawn_text, seed, pumpsim.parameter(
            header.read_text(), "vtsigma"))
        name = "nominal" if seed is None else f"seed{seed}"
        result = locked(header, text, folder / name, conditions, passives, code, gain["vctrl"])
        pumpsim.add_cost(total, result)
        spur = spur_dbc(result["ripple_v"], gain["kvco_hz_per_v"])
        spurs.append(spur)
        offsets.append(result["static_phase_offset_s"])
        if seed is not None:
            print(f"# seed {seed}: spur {spur:.2f} dBc, static phase offset "
                  f"{result['static_phase_offset_s'] * 1e12:.2f} ps, ripple {result['ripple_v'] * 1e6:.2f} uV")
        else:
            print(f"ripple_uv = {result['ripple_v'] * 1e6:.6g}")
            print(f"charge_in_phase_fc = {result['charge_in_phase_c'] * 1e15:.6g}")
            print(f"charge_probe_fc = {result['charge_probe_c'] * 1e15:.6g}")

    worst_spur, worst_offset = worst(spurs, offsets)
    print(f"ref_spur_dbc = {worst_spur:.6g}")
    print(f"static_phase_offset_ps = {worst_offset * 1e12:.6g}")
    for key in pumpsim.COST_KEYS:
        print(f"{key} = {total[key]:.6g}")


if __name__ == "__main__":
    main()
