#!/usr/bin/env python3
"""Whole revel-duty loop on transistors: preset band and control voltage, phase error, lock."""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from revel import measure, ngspice  # noqa: E402

REFERENCE_HZ = 250e6
LOCK_TOLERANCE_S = 20e-12
LOCK_CYCLES = 10
LEAST_VCTRL_OFFSET_V = 0.030
LEAST_PHASE_ERROR_S = 0.5e-9

# Start state at each N: band, pump code and the preset control voltage, about 32 mV below the
# lock value read off the ring's tuning curves at tt, so that the run shows a frequency pull-in.
# The pump code holds Icp*R1*Kvco/N near a 12 MHz bandwidth.
PRESETS = {
    8: {"band": 2, "cp_code": 4, "vctrl": 0.332},
    9: {"band": 3, "cp_code": 4, "vctrl": 0.312},
    10: {"band": 4, "cp_code": 4, "vctrl": 0.275},
    11: {"band": 4, "cp_code": 5, "vctrl": 0.332},
    12: {"band": 5, "cp_code": 5, "vctrl": 0.315},
    13: {"band": 6, "cp_code": 5, "vctrl": 0.283},
}
REFERENCE_DELAY_S = 1.0e-9
STOP_S = 380e-9
MAX_STEP_S = 2e-12

STANDIN_DIR = ROOT / "benches" / "loop" / "standins"
SPICE_LEVELS = ["divider", "dcc", "pll_core"]
# The core's single control bits after trim0..4, in port order, as the logic leaves them once the
# corrector runs: gates not swapped, pump on, preset off, error voltage released, corrector on,
# not calibrating, trim comparator clock low.
CONTROL_BITS = {"dcc_swap": 0, "cp_en": 1, "pre0": 0, "pre1": 0, "verr_preset": 0, "dcc_en": 1,
                "dcc_cal": 0, "cmp_clk": 0}
KIT_CELLS = ["TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def drop_subcircuits(text, names):
    """Remove the named .subckt blocks from a netlist."""
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] in names:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and head == ".ends":
            skipping = False
    return "\n".join(out) + "\n"


def deck(header, cells, n, preset, standins, stop_s):
    tie = {1: "hi", 0: "lo"}
    band = bits(preset["band"], 3)
    code = bits(preset["cp_code"], 4)
    select = bits(n - 8, 3)
    trim = bits(16, 5)
    tied = band + code + select + trim + list(CONTROL_BITS.values())
    lines = [
        f"* revel-duty whole loop, N = {n}",
        f".include {header}",
        f".include {cells}",
    ]
    for level in SPICE_LEVELS:
        if level not in standins:
            lines.append(f".include {ROOT / 'spice' / (level + '.spice')}")
    for name in standins:
        lines.append(f".include {STANDIN_DIR / (name + '.spice')}")
    lines += [
        f".param nratio={n}",
        "",
        "* SUPPLY",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "",
        "* REFERENCE THROUGH KIT INVERTERS",
        f"vref refsrc 0 pulse(0 {{vdd}} {REFERENCE_DELAY_S:.4g} 20p 20p {0.5 / REFERENCE_HZ - 20e-12:.6g}"
        f" {1 / REFERENCE_HZ:.6g})",
        "xrefa VSS VDD refsrc refb INVx2_ASAP7_75t_R",
        "xrefb VSS VDD refb refclk INVx4_ASAP7_75t_R",
        "",
        "* CONTROL BITS THROUGH TIE CELLS",
        "xtiehi VSS VDD hi TIEHIx1_ASAP7_75t_R",
        "xtielo VSS VDD lo TIELOx1_ASAP7_75t_R",
        "",
        "* CORE AND PHY CLOCK-TREE LOAD",
        "xcore refclk " + " ".join(tie[b] for b in tied) + " fbclk count_clk cmp_out clkout VDD VSS pll_core",
        "cload clkout 0 40f",
        "",
        f".ic v(xcore.vctrl)={preset['vctrl']} v(xcore.vc1)={preset['vctrl']} v(xcore.xring.n1)=0",
        ".option method=trap",
        ".save v(refclk) v(fbclk) v(clkout) v(xcore.vctrl) v(xcore.tap) i(vsupply)",
        f".tran 1p {stop_s:.6g} 0 {MAX_STEP_S:.4g} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.dat v(refclk) v(fbclk) v(clkout) v(xcore.vctrl) v(xcore.tap) i(vsupply)",
        "echo run completed",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_edges(time, refclk, level):
    """Rising reference edges, without the crossings that the supply start makes before the first."""
    edges = measure.crossings(time, refclk, level, "rise")
    return edges[edges > REFERENCE_DELAY_S - 50e-12]


def analyse(data, vdd, n, preset, stop_s):
    time = data["time"]
    if time[-1] < 0.999 * stop_s:
        raise ngspice.SimulationError(f"run ended at {time[-1] * 1e9:.1f} ns, short of {stop_s * 1e9:.0f} ns")
    level = vdd / 2
    reference = reference_edges(time, data["v(refclk)"], level)
    feedback = measure.crossings(time, data["v(fbclk)"], level, "rise")
    errors = measure.phase_errors(reference, feedback)
    first = np.nonzero(np.isfinite(errors))[0]
    if first.size == 0:
        raise measure.MeasureError("no reference edge has a feedback edge within half a period")
    initial_error = errors[first[0]]
    result = measure.lock(reference, feedback, LOCK_TOLERANCE_S, LOCK_CYCLES)

    tail_start = reference[-LOCK_CYCLES - 1]
    window_time, clkout = measure.window(time, data["v(clkout)"], start=tail_start)
    frequency = measure.frequency(window_time, clkout, level)
    duty = measure.duty(window_time, clkout, level)
    vctrl_final = measure.mean(*measure.window(time, data["v(xcore.vctrl)"], start=tail_start))
    power_mw = -measure.mean(*measure.window(time, data["i(vsupply)"], start=tail_start)) * vdd * 1e3

    figures = {
        "locked": int(result["locked"]),
        "lock_time_ns": result["lock_time"] * 1e9 if result["locked"] else stop_s * 1e9,
        "freq_ghz": frequency / 1e9,
        "freq_error_pct": 100 * (frequency / (n * REFERENCE_HZ) - 1),
        "phase_error_ps": result["phase_error"] * 1e12,
        "worst_phase_error_ps": result["worst_error"] * 1e12,
        "duty_pct": duty,
        "vctrl_final_v": vctrl_final,
        "vctrl_offset_mv": (preset["vctrl"] - vctrl_final) * 1e3,
        "initial_phase_error_ps": initial_error * 1e12,
        "core_power_mw": power_mw,
    }
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-ns", type=float, default=STOP_S * 1e9)
    parser.add_argument("--standins", default=os.environ.get("LOOP_STANDINS", ""),
                        help="comma-separated blocks replaced by benches/loop/standins (design runs only)")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not (corner and header and netlist):
        raise SystemExit("loop: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER unset)")
    if corner != "tt":
        raise SystemExit(f"loop: at corner {corner} the model comparison and its short transistor run are "
                         "not built; only the typical corner runs the whole loop")
    n = int(float(os.environ.get("SIGNOFF_N", "13")))
    if n not in PRESETS:
        raise SystemExit(f"loop: no preset for N = {n} (have {sorted(PRESETS)})")
    preset = PRESETS[n]
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop_s = args.stop_ns * 1e-9
    standins = [name for name in args.standins.split(",") if name]

    cells_text = pathlib.Path(netlist).read_text()
    missing = [cell for cell in KIT_CELLS if not re.search(rf"(?im)^\.subckt {cell}\b", cells_text)]
    if missing:
        raise SystemExit(f"loop: the bench's netlist lacks {', '.join(missing)}")
    cells = folder / "loop_cells.spice"
    cells.write_text(drop_subcircuits(cells_text, set(standins)))

    log = ngspice.run(deck(header, cells, n, preset, standins, stop_s), folder, "loop")
    statistics = ngspice.statistics(log)
    data = measure.read_wrdata(folder / "loop.dat",
                               ["v(refclk)", "v(fbclk)", "v(clkout)", "v(xcore.vctrl)", "i(vsupply)"])
    figures = analyse(data, vdd, n, preset, stop_s)
    figures.update(statistics)
    if standins:
        print(f"# stand-ins in this run: {', '.join(standins)} (not a transistor result)")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if abs(figures["vctrl_offset_mv"]) < LEAST_VCTRL_OFFSET_V * 1e3:
        raise SystemExit("loop: the preset control voltage was within 30 mV of the lock value")
    if abs(figures["initial_phase_error_ps"]) < LEAST_PHASE_ERROR_S * 1e12:
        raise SystemExit("loop: the first reference edge had less than 0.5 ns of phase error")


if __name__ == "__main__":
    main()
