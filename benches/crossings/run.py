#!/usr/bin/env python3
import argparse
import concurrent.futures
import importlib.util
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import common  # noqa: E402
import header  # noqa: E402
from revel import measure as clock  # noqa: E402
from revel import ngspice  # noqa: E402

NETLIST = ROOT / "build" / "netlist"
RUNS = ROOT / "build" / "run" / "crossings"
KIT = ("TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")

# CROSSINGS
CROSSINGS = {
    "ss_cold": ("ss", {"vdd": 0.665, "temp": -40, "rfactor": 1.2, "cfactor": 1.2}),
    "ff_hot_low": ("ff", {"vdd": 0.665, "temp": 125, "rfactor": 0.8, "cfactor": 0.8}),
    "ss_fast_passives": ("ss", {"vdd": 0.665, "temp": 125, "rfactor": 0.8, "cfactor": 0.8}),
    "ff_slow_passives": ("ff", {"vdd": 0.735, "temp": -40, "rfactor": 1.2, "cfactor": 1.2}),
    "tt": ("tt", {}),
}

# Top of band 7 at each crossing (GHz), from benches/ring/ring_bench.py at the same conditions on the
# ring with junction fields. The dividers must count the fastest band during band search, not only the
# specified 3.25 GHz.
RING_TOP_GHZ = {"ss_cold": 4.141, "ff_hot_low": 6.540, "ss_fast_passives": 6.299,
                "ff_slow_passives": 4.470, "tt": 5.434}

BIAS_START_NS = 100.0
RESET_PS = (30.0, 60.0)
PRESET_SETTLE_NS = 40.0
# The band search's count window once it opens 16 reference cycles after a preset change (design review
# DR-24). Reported beside the driver's own 40 ns line, which it does not replace.
COUNT_WINDOW_NS = 64.0
PRESET_ERROR_MV = 5.0
PUMP_MISMATCH_PCT = 5.0
TRIM_CLOCK_DUTY_PCT = 0.8
DUTY_PCT = (48.5, 51.5)
CORRECTOR_RUN_NS = 300.0    # duty_settle's 300 ns, against the CI check's 90 ns
BANDWIDTH_MHZ = (5.0, 16.0)
PHASE_MARGIN_DEG = 50.0
COLD_START_US = 4.0
STATISTICS = ("cpu_s", "accepted_points", "newton_iterations")


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class CrossingError(RuntimeError):
    """A block run that gave no figure."""


# RUN FOLDER

def stage(folder, crossing, leaves=(), files=(), combined=None, kit=()):
    """Fresh run folder with the crossing's header and the netlists that make netlist left in build/netlist."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    corner, overrides = CROSSINGS[crossing]
    text = header.header(corner, overrides)
    (folder / "header.spice").write_text(text)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    if combined:
        cells = load("benches/model/cells.py", "model_cells")
        try:
            cells.write(folder / combined, leaves, kit)
        except cells.CellError as error:
            raise CrossingError(str(error)) from None
    else:
        for leaf in leaves:
            source = NETLIST / f"{leaf}.spice"
            if not source.is_file():
                raise CrossingError(f"no netlist {source} (run make netlist)")
            shutil.copy(source, folder / source.name)
    for path in files:
        shutil.copy(ROOT / path, folder / pathlib.Path(path).name)
    return common.supply(text)


def cost(folder):
    """CPU seconds, accepted points and Newton iterations summed over the logs in folder."""
    total = {"cpu_s": 0.0, "accepted_points": 0, "newton_iterations": 0}
    logs = sorted(pathlib.Path(folder).rglob("*.log"))
    if not logs:
        raise CrossingError(f"no ngspice log in {folder}")
    for log in logs:
        text = log.read_text(errors="replace")
        cpu = re.findall(ngspice.STATISTICS["cpu_s"], text)
        if not cpu:
            raise CrossingError(f"{log} has no CPU time")
        total["cpu_s"] += float(cpu[-1])
        points = [int(value) for value in re.findall(ngspice.STATISTICS["accepted_points"], text)]
        total["accepted_points"] += points[-1] if points else 0
        # A deck of DC sweeps only reports its iterations in the total.
        pattern = ngspice.STATISTICS["newton_iterations"] if points and points[-1] else r"Total iterations\s*=\s*(\d+)"
        iterations = re.findall(pattern, text)
        total["newton_iterations"] += int(iterations[-1]) if iterations else 0
    return total


def printed(log, names):
    values = common.measures(log, names)
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise CrossingError(f"the run printed no {', '.join(missing)}")
    return values


def design_deck(path, folder, name, options=()):
    """Run an owner's deck that includes header.spice and cells.spice, with rusage all."""
    text = (ROOT / path).read_text()
    text = re.sub(r"(?m)^rusage time", "rusage all", text)
    text = re.sub(r"(?m)^(\.option method=\S+)$", "\\1\n" + "\n".join(options), text, count=1)
    return common.simulate(folder, name, text)


# BLOCKS

def bias(folder, crossing):
    stage(folder, crossing)
    shutil.copy(NETLIST / "bias.spice", folder / "cells.spice")
    log = design_deck("benches/bias/bias_tb.sp", folder, "bias_tb")
    v = printed(log, ["startup_ns", "slow_end_ns", "in_ua", "ip_ua", "in_ua_02", "ip_ua_02", "bias_ua"])
    ok = v["startup_ns"] <= BIAS_START_NS and v["slow_end_ns"] <= BIAS_START_NS
    slow = v["slow_end_ns"]
    figure = (f"within 1% {v['startup_ns']:.1f} ns from the start of the 1 ns ramp and {abs(slow):.1f} ns "
              f"{'after' if slow > 0 else 'before'} the end of the 1 us ramp, "
              f"unit n/p {v['in_ua']:.2f} / {v['ip_ua']:.2f} uA, own {v['bias_ua']:.1f} uA")
    return figure, f"within 1% in {BIAS_START_NS:.0f} ns", ok, v


def pfd(folder, crossing):
    leaves = ["bias", "pfd", "cp", "loop_filter"]
    stage(folder, crossing, combined="cells.spice", leaves=leaves, kit=KIT[:3])
    reset = load("benches/pfd/reset.py", "pfd_reset")
    try:
        result = reset.measure(folder / "header.spice", folder / "cells.spice", folder)
    except clock.MeasureError as error:
        return f"no pulse ({error})", "30 to 60 ps, no missing pulse", False, {}
    up, down = result["up_pulse_s"] * 1e12, result["down_pulse_s"] * 1e12
    ok = all(RESET_PS[0] <= width <= RESET_PS[1] for width in (up, down))
    return (f"up {up:.1f} ps, down {down:.1f} ps", f"{RESET_PS[0]:.0f} to {RESET_PS[1]:.0f} ps, no missing pulse",
            ok, {"up_ps": up, "down_ps": down})


def pump(folder, crossing):
    stage(folder, crossing, combined="cells.spice", leaves=["bias", "cp"])
    currents = load("benches/cp/currents.py", "cp_currents")
    result = currents.measure(folder / "header.spice", folder / "cells.spice", folder)
    worst = result["mismatch_pct"]
    low, high = result["vctrl"][0], result["vctrl"][-1]
    ok = abs(worst) <= PUMP_MISMATCH_PCT
    unit_mv = result["unit_step_a"] * currents.R1_OHM * CROSSINGS[crossing][1].get("rfactor", 1.0) * 1e3
    return (f"worst up/down {worst:+.2f}% over {low:.2f} to {high:.3f} V, codes 1 to 15, "
            f"unit step {result['unit_step_a'] * 1e6:.3f} uA, unit Icp*R1 {unit_mv:.2f} mV",
            f"within {PUMP_MISMATCH_PCT:.0f}%", ok,
            {"mismatch_pct": worst, "unit_step_ua": result["unit_step_a"] * 1e6, "unit_icp_r1_mv": unit_mv})


def preset(folder, crossing):
    stage(folder, crossing)
    text = "".join((NETLIST / f"{leaf}.spice").read_text() + "\n"
                   for leaf in ("bias", "cp", "vctrl_preset", "loop_filter"))
    (folder / "cells.spice").write_text(text)
    # The deck's operating point fails at -40 C. A 1 TOhm shunt on every node, as in the
    # pump's own newer benches, lets it converge and draws under a picoampere.
    log = design_deck("benches/cp/preset_tb.sp", folder, "preset_tb", [".option rshunt=1e12"])
    v = printed(log, ["level_lo", "level_mid", "level_hi", "settle_hi_ns", "settle_lo_ns", "settle_mid_ns",
                      "vctrl_err_mv"])
    settle, ok, in_window = preset_verdict(v)
    figure = (f"levels {v['level_lo']:.3f} / {v['level_mid']:.3f} / {v['level_hi']:.3f} V, "
              f"within 5 mV after {v['settle_hi_ns']:.1f} / {v['settle_lo_ns']:.1f} / {v['settle_mid_ns']:.1f} ns "
              f"(0 to high, high to low, low to middle), vctrl off vc1 by {v['vctrl_err_mv']:+.2f} mV, "
              f"{'inside' if in_window else 'outside'} the {COUNT_WINDOW_NS:.0f} ns count window")
    return (figure, f"within {PRESET_ERROR_MV:.0f} mV in {PRESET_SETTLE_NS:.0f} ns", ok,
            dict(v, settle_ns=settle, count_window_ok=int(in_window)))


def preset_verdict(values):
    """Slowest of the three steps, whether it meets the 40 ns line, and whether it meets the count window."""
    settle = max(values["settle_hi_ns"], values["settle_lo_ns"], values["settle_mid_ns"])
    held = abs(values["vctrl_err_mv"]) <= PRESET_ERROR_MV
    return settle, settle <= PRESET_SETTLE_NS and held, settle <= COUNT_WINDOW_NS and held


def divider(folder, crossing):
    stage(folder, crossing, leaves=["div23"], files=["spice/divider.spice"])
    bench = load("benches/divider/run.py", "divider_run")
    found, ok = [], True
    for frequency in ("3.25g", f"{RING_TOP_GHZ[crossing]}g"):
        for ratio in (8, 13):
            values = bench.measure(folder, ratio, frequency)
            right = values["ratio"] is not None and abs(values["ratio"] - ratio) < 0.01
            ok &= right
            shown = f"{values['ratio']:.3f}" if values["ratio"] is not None else "no output"
            found.append(f"N={ratio} at {frequency[:-1]} GHz: {shown}")
    return ", ".join(found), "divides by N", ok, {}


def half_rate(folder, crossing):
    vdd = stage(folder, crossing, leaves=["div2"])
    bench = load("benches/div2/run.py", "div2_run")
    found, ok, duties = [], True, {}
    for frequency in ("2.0g", "3.25g", f"{RING_TOP_GHZ[crossing]}g"):
        try:
            values = bench.measure(folder, frequency, vdd)
        except (ValueError, common.SimulationError) as error:
            found.append(f"{frequency[:-1]} GHz: fail ({error})")
            ok = False
            continue
        right = abs(values["ratio"] - 2) < 0.01
        # The duty only matters up to 3.25 GHz, where the trim clock runs.
        if frequency != f"{RING_TOP_GHZ[crossing]}g":
            right &= abs(values["duty_q"] - 50) <= TRIM_CLOCK_DUTY_PCT
        ok &= right
        duties[frequency] = values["duty_q"]
        found.append(f"{frequency[:-1]} GHz: ratio {values['ratio']:.3f}, q duty {values['duty_q']:.2f}%")
    return (", ".join(found), f"divides by 2, q duty within 50 +-{TRIM_CLOCK_DUTY_PCT}% to 3.25 GHz",
            ok, duties)


def comparator(folder, crossing):
    vdd = stage(folder, crossing, leaves=["dcc_comparator"])
    bench = load("benches/comparator/run.py", "comparator_run")
    right, total, slowest = 0, 0, 0.0
    for cm in ("0.2", "0.35", "0.5"):
        rows, _ = bench.measure(folder, cm, "2m", vdd)
        for row in rows:
            total += 1
            right += bool(row["ok"])
            if row["latch_delay"] is not None:
                slowest = max(slowest, row["latch_delay"] * 1e12)
    return (f"{right} of {total} decisions right on +-2 mV differential at 0.2, 0.35 and 0.5 V common mode, "
            f"slowest latch {slowest:.1f} ps",
            "every decision right", right == total, {"right": right, "total": total, "latch_ps": slowest})


def corrector(folder, crossing, run_ns=CORRECTOR_RUN_NS):
    vdd = stage(folder, crossing, combined="cells.spice",
                leaves=["bias", "div2", "dcc_alter", "dcc_mux", "clk_buffer", "dcc_detector", "dcc_ota",
                        "dcc_comparator"], kit=KIT[2:])
    environment = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{vdd}", "SIGNOFF_CORNER": CROSSINGS[crossing][0]}
    arguments = ["--run-ns", f"{run_ns:g}", "--settle"]
    output = bench_command("benches/dcc/dcc_preset.py", folder, environment, arguments)
    v = printed(output, ["duty_pct", "input_duty_pct", "drift_pct", "verr_v", "settled", "run_ns", *STATISTICS])
    if v["settled"]:
        v.update(printed(output, ["settle_ns"]))
    ok = corrector_verdict(v, run_ns)
    settling = (f"settled {v['settle_ns']:.1f} ns after the start" if v["settled"]
                else f"not settled, {v['drift_pct']:+.2f}% over the last 10 ns window")
    return (f"duty {v['duty_pct']:.2f}% after {v['run_ns']:g} ns from input {v['input_duty_pct']:.2f}% at 3.25 GHz, "
            f"trim 16, {settling}, verr {v['verr_v']:.3f} V",
            f"50 +-1.5% within {run_ns:g} ns", ok, v)


def corrector_verdict(values, run_ns):
    """Settled into 50 +-1.5% within run_ns of the start, and still inside at the end."""
    if abs(values["run_ns"] - run_ns) > 1.0:
        raise CrossingError(f"the corrector ran {values['run_ns']:g} ns, not {run_ns:g}")
    inside = DUTY_PCT[0] <= values["duty_pct"] <= DUTY_PCT[1]
    if values["settled"] not in (0, 1):
        raise CrossingError(f"settled = {values['settled']:g}, not 0 or 1")
    return bool(values["settled"]) and values["settle_ns"] <= run_ns and inside


def model(folder, crossing):
    leaves = ["bias", "pfd", "cp", "loop_filter", "vctrl_preset", "vi", "ring", "div23", "div2",
              "dcc_alter", "dcc_mux", "clk_buffer", "dcc_detector", "dcc_ota", "dcc_comparator"]
    stage(folder, crossing, combined="cells.spice", leaves=leaves, kit=KIT)
    corner, _ = CROSSINGS[crossing]
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder)}
    output = bench_command("benches/model/model_bench.py", folder, environment)
    v = printed(output, ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "cold_start_us", *STATISTICS])
    ok = (BANDWIDTH_MHZ[0] <= v["bw_min_mhz"] and v["bw_max_mhz"] <= BANDWIDTH_MHZ[1]
          and v["pm_min_deg"] >= PHASE_MARGIN_DEG and v["cold_start_us"] <= COLD_START_US)
    return (f"bandwidth {v['bw_min_mhz']:.2f} to {v['bw_max_mhz']:.2f} MHz, margin {v['pm_min_deg']:.1f} deg, "
            f"cold start {v['cold_start_us']:.2f} us",
            f"{BANDWIDTH_MHZ[0]:.0f} to {BANDWIDTH_MHZ[1]:.0f} MHz, {PHASE_MARGIN_DEG:.0f} deg, {COLD_START_US:.0f} us",
            ok, v)


def bench_command(path, folder, environment, arguments=()):
    """Run a signoff command bench on the crossing's files; returns its output."""
    result = subprocess.run([sys.executable, str(ROOT / path), *arguments], cwd=ROOT,
                            env=dict(os.environ, **environment), capture_output=True, text=True)
    (folder / f"{pathlib.Path(path).stem}.out").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise CrossingError(f"{path} exited {result.returncode}: {result.stderr.strip()[-300:]}")
    return result.stdout


BLOCKS = {"bias": bias, "pfd": pfd, "pump": pump, "preset": preset, "divider": divider,
          "div2": half_rate, "comparator": comparator, "corrector": corrector, "model": model}


# TABLE

def one(crossing, block, rundir, corrector_ns=CORRECTOR_RUN_NS):
    folder = pathlib.Path(rundir) / crossing / block
    row = {"block": block, "crossing": crossing, "folder": str(folder),
           "command": f"python3 benches/crossings/run.py --crossing {crossing} --block {block}"}
    try:
        if block == "corrector":
            figure, target, ok, values = corrector(folder, crossing, corrector_ns)
        else:
            figure, target, ok, values = BLOCKS[block](folder, crossing)
        row.update(figure=figure, target=target, result="pass" if ok else "fail", values=values)
    except (CrossingError, common.SimulationError, clock.MeasureError, OSError, ValueError) as error:
        row.update(figure=f"error: {error}", target="", result="error", values={})
    try:
        # A command bench prints its own totals, and some of its logs come from other tools.
        if all(key in row["values"] for key in STATISTICS):
            row.update({key: row["values"][key] for key in STATISTICS})
        else:
            row.update(cost(folder))
    except CrossingError as error:
        row.update(cpu_s=None, accepted_points=None, newton_iterations=None)
        if row["result"] != "error":
            row.update(result="error", figure=f"{row['figure']} ({error})")
    return row


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--block", action="append", choices=list(BLOCKS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--rundir", default=str(RUNS))
    parser.add_argument("--corrector-ns", type=float, default=CORRECTOR_RUN_NS,
                        help="length of the corrector run, over which its settling is judged")
    parser.add_argument("--json", help="write the rows to this file")
    args = parser.parse_args(argv)
    crossings = args.crossing or [name for name in CROSSINGS if name != "tt"]
    blocks = args.block or list(BLOCKS)

    rows = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rundir = str(pathlib.Path(args.rundir).resolve())
        futures = [pool.submit(one, crossing, block, rundir, args.corrector_ns)
                   for block in blocks for crossing in crossings]
        for future in concurrent.futures.as_completed(futures):
            row = future.result()
            rows.append(row)
            cpu = f"{row['cpu_s']:.1f}" if row["cpu_s"] is not None else "none"
            print(f"{row['block']:<10} {row['crossing']:<16} {row['result']:<5} {cpu:>7} s  {row['figure']}",
                  flush=True)

    order = {(block, crossing): index for index, (block, crossing)
             in enumerate((b, c) for b in blocks for c in crossings)}
    rows.sort(key=lambda row: order[(row["block"], row["crossing"])])
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(rows, indent=1))
    failed = [row for row in rows if row["result"] != "pass"]
    print(f"rows = {len(rows)}")
    print(f"failures = {len(failed)}")
    for key in ("accepted_points", "newton_iterations"):
        print(f"{key} = {sum(row[key] or 0 for row in rows)}")
    print(f"cpu_s = {sum(row['cpu_s'] or 0 for row in rows):.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
