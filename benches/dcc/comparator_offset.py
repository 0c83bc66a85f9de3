#!/usr/bin/env python3
"""Whole trims on transistors with the comparator's input pair shifted by plus and minus two sigma."""
import argparse
import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402
from revel import views  # noqa: E402

F_OUT_HZ = 3.25e9
TRIM_DUTY = 35.0        # input duty during the trim, as in the dcc bench
LEAD_DUTY = 50.0
# The bias starts within 6.1 ns at ss and the deck's own verr preset holds until 24.5 ns, so the
# trim's start pulse is sampled on the next refclk edge, at 26 ns, and never overlaps that preset.
TRIM_START_NS = 26.0
# The run stops one refclk cycle after the planned end of the trim, which leaves the loaded code
# readable 1 ns after done and no running phase after it.
TAIL_NS = corrector.REFCLK_NS
SHIFT_SIGMAS = 2.0
GATES = ("gate_p", "gate_n")    # gate nets of the comparator's input pair
CASES = {"nominal": (0.0, 0.0), "plus": (SHIFT_SIGMAS, -SHIFT_SIGMAS), "minus": (-SHIFT_SIGMAS, SHIFT_SIGMAS)}


# PAIR SHIFT

def input_pair(text, cell="dcc_comparator", gates=GATES):
    """Transistors of cell gated by each of the named nets, a list for each net, in order."""
    inside, found = False, {gate: [] for gate in gates}
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("n") and len(words) > 5 and words[2] in found:
            found[words[2]].append(words[0])
    sizes = {len(names) for names in found.values()}
    if 0 in sizes or len(sizes) != 1:
        raise corrector.BenchError(f"{cell}: expected the same number of transistors gated by each of"
                                   f" {', '.join(gates)}, found {found}")
    return [found[gate] for gate in gates]


def with_pair_shift(text, shifts, cell="dcc_comparator", gates=GATES):
    """Netlist text with the input pair's sides shifted by the given threshold offsets (V).

    A side drawn as n unit devices, each with its own mismatch, has a mean offset of sigma over root n,
    so every unit of that side gets the side's shift over root n. One device a side gets it whole. A line
    that already carries a delvtrand is an error.
    """
    sides = dict(zip(gates, input_pair(text, cell, gates)))
    targets = {}
    for gate, value in shifts.items():
        for name in sides[gate] if value else []:
            targets[name] = value / len(sides[gate]) ** 0.5
    out, inside, done = [], False, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and words and words[0] in targets:
            if "delvtrand" in line.lower():
                raise corrector.BenchError(f"{cell}.{words[0]} already carries a delvtrand")
            line = f"{line} delvtrand={targets[words[0]]:.6g}"
            done.append(words[0])
        out.append(line)
    if sorted(done) != sorted(targets):
        raise corrector.BenchError(f"{cell}: shifted {done}, expected {sorted(targets)}")
    return "\n".join(out) + "\n"


# TRIM-ONLY RUN

def trim_plan(start_ns=TRIM_START_NS):
    """An opening phase at 50% input duty, then the trim at the dcc bench's trim duty up to the run's end."""
    plan = corrector.Schedule([corrector.Phase("untrimmed", LEAD_DUTY, 0.0, start_ns, True)])
    plan.start_ns = start_ns
    plan.done_ns = start_ns + corrector.trim_cycles() * corrector.REFCLK_NS
    plan.phases.append(corrector.Phase("trim", TRIM_DUTY, start_ns, plan.done_ns + TAIL_NS, False))
    return plan


def trim_deck(header, netlist, folder, plan, f_out, step_ps, title):
    """benches/dcc/dcc.sp filled for a trim-only plan, with the trim module compiled into folder.

    The two later input sources get one cycle each after the run's end, so they never switch. The bench's
    en request lasts until the trim module samples start, so en stays high from the opening phase on.
    """
    counts = corrector.clock_cycles(plan, f_out)
    if [name for name, _, _ in counts] != ["untrimmed", "trim"] or any(cycles < 1 for _, _, cycles in counts):
        raise corrector.BenchError(f"a trim-only plan holds an opening phase and the trim, each with whole cycles: {counts}")
    corrector.compile_trim(folder)
    values = {"f_out": f"{f_out:.6g}", "max_step": f"{step_ps:g}p", "stop": f"{plan.stop_ns:.6g}n",
              "clock_start": f"{corrector.clock_start_ns(plan, f_out):.6g}n", "en_off": f"{plan.start_ns:.6g}n",
              "trim_start": f"{plan.start_ns:.6g}n", "preset_on": "0.5n",
              "preset_off": f"{0.5 + corrector.PRESET_NS:.6g}n"}
    for source, (_, duty, cycles) in zip(["untrimmed", "run0"], counts):
        values[f"{source}_duty"] = f"{duty:g}"
        values[f"{source}_cycles"] = str(cycles)
    for source in ("run1", "run2"):
        values[f"{source}_duty"] = f"{TRIM_DUTY:g}"
        values[f"{source}_cycles"] = "1"
    ports = corrector.dcc_ports()
    unknown = [port for port in ports if port not in corrector.BENCH_NETS]
    if unknown:
        raise corrector.BenchError(f"the bench drives no net for corrector port {', '.join(unknown)}")
    placeholders = {"@HEADER@": header, "@NETLIST@": netlist, "@ROOT@": ROOT,
                    "@DCC@": "xdcc " + " ".join(ports) + " dcc"}
    text = corrector.fill(corrector.TEMPLATE.read_text(), values, placeholders)
    return f"* revel-duty {title}\n" + text.split("\n", 1)[1]


def run_trim(header, netlist, folder, plan, f_out, vdd, step_ps, title):
    """Simulate one trim; returns its figures, trials and run statistics."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = corrector.ngspice.run(trim_deck(header, netlist, folder, plan, f_out, step_ps, title), folder, "corrector")
    statistics = corrector.ngspice.statistics(log)
    names = [f"v({name})" for name in corrector.SAVED]
    data = corrector.read_data(folder / "corrector.dat", names + ["i(vsupply)"])
    waves = {name[2:-1]: data[name] for name in names}
    waves["time"] = data["time"]
    if waves["time"][-1] < 0.999 * plan.stop_ns * 1e-9:
        raise corrector.BenchError(f"{folder.name}: run ended at {waves['time'][-1] * 1e9:.1f} ns,"
                                   f" short of {plan.stop_ns:.0f} ns")
    figures, trials = corrector.trim_figures(waves, plan, vdd)
    return figures, trials, statistics


def pass2_code(figures):
    """Pass 2's code from the load sum, which adds pass 1's half step whenever pass 1 ended above code 0."""
    if figures["pass1_code"] == 0:
        return None
    return figures["trim_code"] - figures["pass1_code"] - 1


def code_shift(codes):
    """Largest loaded-code difference of a shifted case from the case without a shift."""
    if "nominal" not in codes or len(codes) < 2:
        raise corrector.BenchError(f"no nominal case or no shifted case among {sorted(codes)}")
    return max(abs(code - codes["nominal"]) for case, code in codes.items() if case != "nominal")


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_VTSIGMA"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"comparator_offset: run through signoff ({', '.join(missing)} unset)")
    return {name: os.environ[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f-out", type=float, default=float(os.environ.get("SIGNOFF_F_OUT") or F_OUT_HZ))
    args = parser.parse_args(argv)

    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    sigma = float(env["SIGNOFF_VTSIGMA"])
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    # The shift goes on every unit of the pair, so the case runs on the drawn view of the comparator.
    netlist_text = views.drawn(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), ["dcc_comparator"])
    step_ps = corrector.step_for(env["SIGNOFF_CORNER"])
    plan = trim_plan()
    pair = input_pair(netlist_text)
    print(f"input pair {' '.join(pair[0])} ({GATES[0]}) and {' '.join(pair[1])} ({GATES[1]}),"
          f" vtsigma {sigma * 1e3:g} mV a device,"
          f" f_out {args.f_out / 1e9:g} GHz, trim {plan.start_ns:g} to {plan.done_ns:g} ns, stop {plan.stop_ns:g} ns")

    jobs = []
    for case, (first, second) in CASES.items():
        case_folder = folder / case
        case_folder.mkdir(parents=True, exist_ok=True)
        netlist = case_folder / "cells_shifted.spice"
        netlist.write_text(with_pair_shift(netlist_text, {GATES[0]: first * sigma, GATES[1]: second * sigma}))
        title = (f"corrector trim, comparator pair sides {GATES[0]} {first * sigma * 1e3:+g} mV and"
                 f" {GATES[1]} {second * sigma * 1e3:+g} mV, {args.f_out / 1e9:g} GHz")
        jobs.append((case, case_folder, netlist, title))

    def simulate(job):
        case, case_folder, netlist, title = job
        return run_trim(env["SIGNOFF_HEADER"], netlist.resolve(), case_folder, plan, args.f_out, vdd, step_ps, title)

    # Every case is its own ngspice process with one thread and its own folder, all side by side.
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(simulate, jobs))

    totals = {"accepted_points": 0.0, "newton_iterations": 0.0, "cpu_s": 0.0}
    codes, failed = {}, []
    for (case, _, _, _), (figures, trials, statistics) in zip(jobs, results):
        for trial in trials:
            print(f"{case} trial at {trial['time_ns']:.1f} ns: swap {trial['swap']}, code {trial['code']:g},"
                  f" detect_a - detect_b {trial['detect_mv']:+.2f} mV, cmp_out {trial['cmp_out']}")
        second = pass2_code(figures)
        print(f"{case}: pass 1 code {figures['pass1_code']}, pass 2 code"
              f" {'unknown (pass 1 on code 0)' if second is None else f'{second:g}'}, loaded {figures['trim_code']:g},"
              f" fail {figures['trim_fail']}, trim clock {figures['trim_clock_duty_pass1_pct']:.3f}% /"
              f" {figures['trim_clock_duty_pass2_pct']:.3f}%, {statistics['cpu_s']:.0f} CPU s")
        codes[case] = figures["trim_code"]
        if figures["trim_fail"]:
            failed.append(case)
        for key in ("pass1_code", "trim_code", "trim_fail"):
            print(f"{case}_{key} = {figures[key]:.6g}")
        for key in totals:
            print(f"{case}_{key} = {statistics[key]:.6g}")
            totals[key] += statistics[key]

    print(f"offset_code_shift = {code_shift(codes):.6g}")
    for key, value in totals.items():
        print(f"{key} = {value:.6g}")
    if failed:
        raise corrector.BenchError(f"the trim asserted fail in case {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (corrector.BenchError, corrector.measure.MeasureError, corrector.ngspice.SimulationError) as error:
        raise SystemExit(f"comparator_offset: {error}")
