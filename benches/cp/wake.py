import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import currents  # noqa: E402
import pumpsim  # noqa: E402
from revel import measure as clock  # noqa: E402

CODE = 11
CELLS = ["bias", "cp", "loop_filter", "vi"]
KIT = ["INVx2_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]

# PULSES AND RELEASE
PERIOD_S = 1e-9
PULSE_S = 0.4e-9
UP_DELAY_S = 0.1e-9
DN_DELAY_S = 0.6e-9
EDGE_S = 20e-12
# cp_en rises 50 ps after an up pulse starts, as the sequencer releases the pump just after a
# reference edge.
ENABLE_S = 3.15e-9
AFTER_S = 20e-9
MAX_STEP_S = 5e-12

# JUDGEMENT
TOLERANCE = 0.05
SETTLED = 0.01
FINAL_PULSES = 4
# Each pulse is sampled over its second half, clear of the switch edges and the kit
# inverters' delay.
SAMPLE_FROM = 0.5
SAMPLE_TO = 0.95

# DISABLED LEAKAGE
LEAK_VCTRL_V = (0.25, 0.5)
LEAK_POINTS = 6


# MEASUREMENT

def window_mean(time, value, start, stop):
    """Time average of a trace between start and stop, ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise pumpsim.BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return clock.mean(points, values)


def pulse_samples(time, current, first_s, count):
    """Sample ends and mean currents over the second half of count pulses, one a period."""
    ends, samples = [], []
    for index in range(count):
        start = first_s + index * PERIOD_S
        ends.append(start + SAMPLE_TO * PULSE_S)
        samples.append(window_mean(time, current, start + SAMPLE_FROM * PULSE_S, ends[-1]))
    return np.array(ends), np.array(samples)


def wake_time(ends, samples, enable_s, tolerance=TOLERANCE, settled=SETTLED, final_count=FINAL_PULSES):
    """Time after enable_s from which every sample stays within tolerance of the final value.

    The final value is the mean of the last final_count samples, which must agree within
    settled of it. The answer is the end of the first sample of that run, so it is late by at
    most one period.
    """
    ends = np.asarray(ends, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if ends.ndim != 1 or ends.shape != samples.shape:
        raise pumpsim.BenchError("sample ends and values must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(samples))):
        raise pumpsim.BenchError("samples hold NaN or infinite values")
    if np.any(np.diff(ends) <= 0):
        raise pumpsim.BenchError("sample ends must increase strictly")
    after = ends > enable_s
    if np.count_nonzero(after) < final_count + 1:
        raise pumpsim.BenchError(f"fewer than {final_count + 1} samples after the enable")
    final = float(np.mean(samples[-final_count:]))
    if final <= 0:
        raise pumpsim.BenchError(f"final current {final:.3g} A, so the pump gives no current")
    if np.any(np.abs(samples[-final_count:] - final) > settled * final):
        raise pumpsim.BenchError("the current still moves over the last samples, so the run is too short")
    ends, samples = ends[after], samples[after]
    outside = np.nonzero(np.abs(samples - final) > tolerance * final)[0]
    first = outside[-1] + 1 if outside.size else 0
    return float(ends[first] - enable_s), final


# DECKS

def sources(vdd, enable_s):
    """Up and dn pulses and cp_en, each through two kit inverters."""
    def pulse(delay):
        return (f"pulse(0 {{vdd}} {delay:.6g} {EDGE_S:.4g} {EDGE_S:.4g} {PULSE_S - EDGE_S:.6g}"
                f" {PERIOD_S:.6g})")

    return [
        "* UP, DN AND CP_EN THROUGH KIT INVERTERS",
        f"vupsrc upsrc 0 {pulse(UP_DELAY_S)}",
        f"vdnsrc dnsrc 0 {pulse(DN_DELAY_S)}",
        f"venable enablesrc 0 pwl(0 0 {enable_s:.6g} 0 {enable_s + EDGE_S:.6g} {vdd:.6g})",
        "xupa VSS VDD upsrc upb INVx2_ASAP7_75t_R",
        "xupb VSS VDD upb up INVx2_ASAP7_75t_R",
        "xdna VSS VDD dnsrc dnb INVx2_ASAP7_75t_R",
        "xdnb VSS VDD dnb dn INVx2_ASAP7_75t_R",
        "xenablea VSS VDD enablesrc enableb INVx2_ASAP7_75t_R",
        "xenableb VSS VDD enableb cpen INVx2_ASAP7_75t_R",
        "",
    ]


def deck(header, netlist, vdd, code, vctrl, enable_s, stop_s, extra=()):
    code_bits = ["hi" if bit else "lo" for bit in currents.bits(code)]
    vectors = ["i(vsense)", "v(cpen)", "v(vctrl)", *extra]
    return "\n".join([
        *pumpsim.deck_head(f"pump wake after cp_en, code {code}", header, netlist),
        *sources(vdd, enable_s),
        "* PUMP, FILTER AND V-TO-I",
        "xcp up upb dn dnb " + " ".join(code_bits) + " cpen vbn vbp pin VDD VSS cp",
        "vsense pin vctrl 0",
        "xfilter vctrl vc1 VSS loop_filter",
        "xvi vctrl vbn vpr vnr VDD VSS vi",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb", "cpen", "vbn", "vbp", "vctrl",
                                                       "vc1", "vpr", "vnr")),
        "",
        "* The operating point holds the filter at vctrl with cp_en low, so the bias starts settled.",
        f".ic v(vctrl)={vctrl:.6g} v(vc1)={vctrl:.6g}",
        *pumpsim.transient_tail(stop_s, MAX_STEP_S, "wake.dat", vectors),
    ]) + "\n"


def leak_deck(header, netlist, vdd, vctrls):
    """DC sweeps of the pump's vctrl current and own supply current, cp_en low and high."""
    lines = [
        *pumpsim.deck_head("disabled pump leakage into vctrl and static current", header, netlist, ties=False),
        "* STATIC SWITCH, CODE AND ENABLE LEVELS",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        *(f"vcp{k} cp{k} 0 {{vdd}}" for k in range(4)),
        "ven en 0 0",
        f"vctl vctrl 0 {vctrls[-1]}",
        "* The pump has its own supply, so its current leaves out the bias cell.",
        "vpump VDDP 0 {vdd}",
        "xcp up upb dn dnb cp0 cp1 cp2 cp3 en vbn vbp vctrl VDDP VSS cp",
        "* Shunt and starting guesses as in the currents deck. The shunt draws under a picoampere.",
        ".option rshunt=1e12",
        currents.nodeset_line(vdd, float(f"{vctrls[-1]:.6g}")),
        "",
        ".control",
        "set appendwrite",
        "set wr_singlescale",
    ]
    sweep = currents.sweep_line(vctrls)
    for on, off in (("vup", "vupb"), ("vdn", "vdnb")):
        lines += [f"alter {on} dc = {vdd:.6g}", f"alter {off} dc = 0", sweep, "wrdata leak.dat i(vctl) i(vpump)",
                  f"alter {on} dc = 0", f"alter {off} dc = {vdd:.6g}"]
    lines += [f"alter ven dc = {vdd:.6g}", sweep, "wrdata leak.dat i(vctl) i(vpump)",
              "rusage all", "echo run completed", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def measure(header, netlist, folder, code=CODE, vctrl=None, after_s=AFTER_S, extra=()):
    """Time after cp_en at which the up and down currents come within 5% of their final values."""
    vdd = pumpsim.corner(header)["vdd"]
    vctrl = vdd / 2 if vctrl is None else vctrl
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wake.dat").unlink(missing_ok=True)
    stop = ENABLE_S + after_s
    _, cost = pumpsim.run(deck(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), vdd, code, vctrl,
                               ENABLE_S, stop, extra), folder, "wake")
    table = pumpsim.read_table(folder / "wake.dat", ["i(vsense)", "v(cpen)"])
    if table["time"][-1] < stop * (1 - 1e-6):
        raise pumpsim.BenchError("the run ended before its stop time")
    rises = clock.crossings(table["time"], table["v(cpen)"], vdd / 2, "rise")
    if rises.size != 1:
        raise pumpsim.BenchError(f"cp_en rose {rises.size} times, not once")
    enable = float(rises[0])
    count = int((stop - DN_DELAY_S - PULSE_S) / PERIOD_S) + 1
    result = {"code": code, "vctrl_v": vctrl, "enable_s": enable}
    for name, delay, sign in (("up", UP_DELAY_S, 1), ("dn", DN_DELAY_S, -1)):
        ends, samples = pulse_samples(table["time"], sign * table["i(vsense)"], delay, count)
        result[f"{name}_wake_s"], result[f"{name}_final_a"] = wake_time(ends, samples, enable)
        result[f"{name}_first_pct"] = float(100 * samples[ends > enable][0] / result[f"{name}_final_a"])
        before = samples[ends < enable]
        if not before.size:
            raise pumpsim.BenchError("no pulse comes before cp_en")
        result[f"{name}_disabled_a"] = float(np.max(np.abs(before)))
    return {**result, **cost}


def leakage(header, netlist, folder, points=LEAK_POINTS):
    """Largest vctrl current of the disabled pump at code 15 with up held on and with dn held on,
    and the pump's own supply current disabled and enabled (switches off), over LEAK_VCTRL_V."""
    vdd = pumpsim.corner(header)["vdd"]
    low, high = LEAK_VCTRL_V
    vctrls = [round(low + k * (high - low) / (points - 1), 6) for k in range(points)]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leak.dat").unlink(missing_ok=True)
    _, cost = pumpsim.run(leak_deck(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), vdd, vctrls),
                          folder, "leak")
    runs = pumpsim.blocks(folder / "leak.dat", 3, 3)
    for run in runs:
        if len(run) != len(vctrls) or any(abs(row[0] - v) > 1e-6 for row, v in zip(run[::-1], vctrls)):
            raise pumpsim.BenchError("a sweep does not cover the asked control voltages")
    return {
        "up_leak_a": max(abs(row[1]) for row in runs[0]),
        "dn_leak_a": max(abs(row[1]) for row in runs[1]),
        "disabled_supply_a": max(-row[2] for row in runs[0] + runs[1]),
        "enabled_supply_a": max(-row[2] for row in runs[2]),
        **cost,
    }


def main(argv):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--rundir", default=str(pumpsim.ROOT / "build" / "run" / "pump" / "wake"))
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("--vctrl", type=float, help="filter voltage at the start (default vdd/2)")
    parser.add_argument("--after", type=float, default=AFTER_S * 1e9, help="run length after cp_en (ns)")
    parser.add_argument("--save", nargs="*", default=[], help="further vectors to write, e.g. v(xcp.vpa)")
    parser.add_argument("--leak", action="store_true", help="DC leakage and static current instead")
    args = parser.parse_args(argv)
    if args.leak:
        folder = pathlib.Path(args.rundir) / f"{args.corner}_leak"
        header, netlist = pumpsim.stage(args.corner, folder, ["bias", "cp"])
        for key, value in leakage(header, netlist, folder).items():
            print(f"{key} = {value:.6g}")
        return
    folder = pathlib.Path(args.rundir) / f"{args.corner}_code{args.code}"
    header, netlist = pumpsim.stage(args.corner, folder, CELLS, KIT)
    result = measure(header, netlist, folder, args.code, args.vctrl, args.after * 1e-9, args.save)
    for key, value in result.items():
        if key in pumpsim.COST_KEYS or key in ("code", "vctrl_v") or key.endswith("_pct"):
            print(f"{key} = {value:.6g}")
        elif key.endswith("_s"):
            print(f"{key[:-2]}_ns = {value * 1e9:.6g}")
        else:
            print(f"{key[:-2]}_ua = {value * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
