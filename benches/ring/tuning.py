"""Ring tuning curves with the ring's real loads, for the ring, model, loop and spur benches."""
import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from revel import measure as clock  # noqa: E402
from revel import ngspice  # noqa: E402

# CONTROL-VOLTAGE WINDOW
# The pump keeps its up and down currents matched from 0.20 V to vdd - 0.20 V, and the three
# preset levels sit inside that span, so the ring is specified over exactly this window.
VCTRL_LOW_V = 0.20
VCTRL_HEADROOM_V = 0.20

BANDS = range(8)
DIVIDER_SELECT = 1  # sel0 of N = 13, the divider state in lock at 3.25 GHz
VERR_V = 0.35  # duty-alter gate bias near its settled value
JOBS = 2
LOADS = ["vi", "ring", "bias", "div23", "div2", "dcc_alter"]
# The internal nodes start at their operating point too, because at zero they pull the bias and
# V-to-I through a slow recovery that moves the ring by about 1% a cycle.
BIAS_NETS = ["vbn", "vbp", "vpr", "vnr", "xbias.nr", "xbias.kick", "xvi.vdeg"]

# TIME STEP
# At ff, runs with a 3 ps step stop now and then with 'Timestep too small' on the bias node vbn,
# always at the same time point, with trap and with gear alike. A run that stops so is run again
# with the next, shorter step. Gear at 3 ps gives the periods of trap at 2 ps within 0.1%.
# A band slower than a frequency already measured at the same control voltage runs with a step
# of 1 / (STEPS_PER_CYCLE times that frequency), up to LONGEST_STEP_S, and falls back to the
# steps above when it stops so. At tt, steps of 8 to 11 ps stopped with 'Timestep too small' in
# the slow bands and 6.5 ps ran. About 100 steps a cycle moved the frequency by 0.1% against 3 ps,
# and band overlaps by up to 0.11 points, so a cycle gets about 140.
METHOD = "gear"
MAX_STEPS_S = (3e-12, 2e-12)
STEPS_PER_CYCLE = 120
LONGEST_STEP_S = 6e-12

# RUN LENGTH
# The ring starts from a state of its own cycle, but the bottom plates behind open band switches
# float and start at zero, and with the larger band capacitors the first whole period came up to
# 1.5% long (band 1 at ss and 125 C). Two edges are therefore skipped and LEAST_CYCLES whole cycles
# are measured. The run pauses on every rising edge of the tap and stops on the last edge it
# needs, so its length follows the ring and not a guess. The guess sets only the time limit
# (LIMIT_MARGIN times the length at the guessed frequency) and the largest step. Each control
# voltage runs its bands from the fastest down, each guessed from the band above it divided by
# LEAST_STEP. A run that still ends short is run once more, guessed from the frequency that it
# showed.
SKIP_EDGES = 2
LEAST_CYCLES = 2
SETTLED_SPREAD = 0.01  # largest relative period spread of a settled run
FIRST_GUESS_HZ = 2.0e9  # for the fastest band of each control voltage
LEAST_STEP = 1.2
RUN_MARGIN = 1.1
LIMIT_MARGIN = 2.0

# START CLAMP
# Under uic the device charges move vbn by about 14 mV and pull the bias's source node to zero on
# the first step, and the constant-gm loop then takes several ns to return. Each bias and V-to-I
# node is therefore pulled to its operating point through HOLD_SIEMENS for the first HOLD_S.
HOLD_S = 20e-12
HOLD_SIEMENS = 0.1
FIRST_PAUSE_S = 30e-12


class TuningError(RuntimeError):
    """A tuning point that gave no frequency."""


class ShortRun(clock.MeasureError):
    """A run that ended before it held enough whole cycles."""

    def __init__(self, message, seen_hz):
        super().__init__(message)
        self.seen_hz = seen_hz


def window(vdd):
    """Lowest and highest control voltage of the tuning window at supply vdd."""
    return VCTRL_LOW_V, round(vdd - VCTRL_HEADROOM_V, 4)


def supply(header_text):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text)
    if not found:
        raise TuningError("the corner header sets no vdd")
    return float(found[-1])


def temperature(header_text):
    found = re.findall(r"(?im)^\.temp\s+([0-9.eE+-]+)", header_text)
    if not found:
        raise TuningError("the corner header sets no temperature")
    return float(found[-1])


# DECKS

def _common(header, netlist, temp):
    lines = [f".include {header}", f".include {netlist}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines


def bias_deck(header, netlist, vctrls, temp=None):
    """Operating point of the bias and V-to-I alone at each control voltage."""
    lines = ["* ring tuning, bias points", *_common(header, netlist, temp), "",
             "vring vdd_ring 0 {vdd}",
             "vsupply VDD 0 {vdd}",
             "vground VSS 0 0",
             f"vctl vctrl 0 {vctrls[0]}",
             "xbias vbn vbp VDD VSS bias",
             "xvi vctrl vbn vpr vnr vdd_ring VSS vi",
             ".control"]
    for vctrl in vctrls:
        lines += [f"alter vctl dc = {vctrl}", "op", "print " + " ".join(f"v({net})" for net in BIAS_NETS)]
    lines += ["rusage all", "echo run completed", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_points(log, count):
    """The printed bias voltages of each operating point, in order."""
    values = {net: [float(v) for v in re.findall(rf"(?im)^v\({re.escape(net)}\)\s*=\s*(\S+)", log)]
              for net in BIAS_NETS}
    if any(len(found) != count for found in values.values()):
        raise TuningError(f"expected {count} bias points in the log")
    return [{net: values[net][k] for net in BIAS_NETS} for k in range(count)]


def stop_time(frequency_hz):
    """Transient length that holds the skipped edges and LEAST_CYCLES cycles at frequency_hz."""
    return RUN_MARGIN * (SKIP_EDGES + LEAST_CYCLES + 1) / frequency_hz


def edge_lines(vdd, rises, limit_s):
    """Control lines that run the transient until the tap has risen `rises` times, or to limit_s.

    The first pause comes after the start clamp, when the vectors hold several points. Each
    later pause lands on the first time point past a crossing, so the data hold every crossing. A
    run that reaches its limit, or that went back in time because it aborted and resume started a
    new transient, is not resumed.
    """
    half = vdd / 2
    lines = [
        "let rises = 0",
        "let last = 0",
        f"stop when time > {FIRST_PAUSE_S:.4g}",
        "run",
        f"while rises lt {rises}",
        "  let points = length(time)",
        "  let now = time[points - 1]",
        f"  if now ge {limit_s * (1 - 1e-6):.6g}",
        "    break",
        "  end",
        "  if now lt last",
        "    break",
        "  end",
        "  let last = now",
        "  delete all",
        f"  if v(tap)[points - 1] lt {half:.6g}",
        f"    stop when v(tap) > {half:.6g}",
        "    let rises = rises + 1",
        "  else",
        f"    stop when v(tap) < {half:.6g}",
        "  end",
        "  resume",
        "end",
        "echo tap_rises = $&rises",
    ]
    return lines


def hold_lines(nodes, prefix=""):
    """Sources that pull each node under prefix to its start value for the first HOLD_S."""
    return [f"bhold{k} {prefix}{net} 0 i = time < {HOLD_S:.4g} ? {HOLD_SIEMENS:g} * (v({prefix}{net}) - {value:.6g}) : 0"
            for k, (net, value) in enumerate(nodes.items())]


def deck(header, netlist, band, vctrl, vdd, bias, stop_s, step_s, temp=None, rises=SKIP_EDGES + LEAST_CYCLES + 1,
         extra=(), saved=("v(tap)", "i(vvdd_ring)"), control=None, method=METHOD):
    """One tuning point: the ring at one band and control voltage, its tap carrying its loads.

    The run ends on the tap's rising edge number `rises`, or at stop_s. A caller with its own
    stimulus passes its element lines as extra, its vectors as saved and its own control lines,
    which then replace the edge pauses and the data file.
    """
    if control is None:
        control = [*edge_lines(vdd, rises, stop_s), "set wr_singlescale", "set wr_vecnames",
                   "wrdata point.dat v(tap) i(vvdd_ring)"]
    bits = [(band >> k) & 1 for k in range(3)]
    sources = {"vdd_ring": vdd, "VDD": vdd, "vctrl": vctrl, "verr": VERR_V,
               **{f"band{k}": bit * vdd for k, bit in enumerate(bits)},
               "sel0": DIVIDER_SELECT * vdd}
    ring = {"xring.n1": 0.0, "xring.n2": vdd, "xring.n3": 0.0}
    start = {**{net: bias[net] for net in BIAS_NETS}, **sources, **ring}
    lines = [
        f"* ring tuning, band {band}, vctrl {vctrl} V",
        *_common(header, netlist, temp),
        "",
        "* SUPPLIES, CONTROL AND BAND",
        "* The V-to-I and ring have their own supply, so their current is read alone.",
        *(f"v{net.lower()} {net} 0 {value:.6g}" for net, value in sources.items()),
        "vground VSS 0 0",
        "",
        "* OSCILLATOR",
        "xbias vbn vbp VDD VSS bias",
        "xvi vctrl vbn vpr vnr vdd_ring VSS vi",
        "xring vpr vnr band0 band1 band2 tap vdd_ring VSS ring",
        "",
        "* TAP LOADS",
        "* The first two cells of the divider chain, wired as in the divider. The second cell's modin is",
        "* held high as the last cell's is, because the cells beyond it do not load the tap.",
        "xcell1 tap mod2 sel0 clk2 mod1 VDD VSS div23",
        "xcell2 clk2 VDD VSS clk3 mod2 VDD VSS div23",
        "xhalf tap count_clk trim_clk VDD VSS div2",
        "xalter tap verr altered VDD VSS dcc_alter",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in
          ("vbn", "vbp", "vpr", "vnr", "tap", "mod1", "mod2", "clk2", "clk3", "count_clk", "trim_clk",
           "altered")),
        "",
        "* START",
        "* The dynamic divider nodes give the operating point no unique solution, so the run starts",
        "* from uic. Every source node is given its value too, because uic would otherwise start it",
        "* at zero and its step would couple through the gate and bias capacitors. The ring starts",
        "* with one edge in flight, since all-low nodes launch several edges that take cycles to merge.",
        ".ic " + " ".join(f"v({net})={value:.6g}" for net, value in start.items()),
        *hold_lines({net: bias[net] for net in BIAS_NETS}),
        *extra,
        f".option method={method}",
        ".save " + " ".join(saved),
        f".tran 1p {stop_s:.4g} 0 {step_s:.4g} uic",
        ".control",
        *control,
        "rusage all",
        "echo run completed",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def whole_cycles(time, value, level, skip=None, least=LEAST_CYCLES, spread=SETTLED_SPREAD):
    """Frequency over the whole cycles after the first `skip` rising crossings, with their span.

    Fewer than `least` cycles raise ShortRun, carrying the frequency seen so far (or None);
    periods that differ by more than `spread` raise MeasureError.
    """
    rises = clock.crossings(time, value, level, "rise")
    measured = rises[SKIP_EDGES if skip is None else skip:]
    if measured.size < least + 1:
        seen = (rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 2 else None
        raise ShortRun(f"{max(measured.size - 1, 0)} whole cycles after the start-up edges, fewer than {least}",
                       seen)
    periods = np.diff(measured)
    if periods.max() > periods.min() * (1 + spread):
        raise clock.MeasureError(f"periods from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps: "
                                 "the ring has not settled")
    return (measured.size - 1) / (measured[-1] - measured[0]), (measured[0], measured[-1])


def point(path, vdd):
    """Frequency (Hz) and mean ring supply current (A) of one wrdata file."""
    table = clock.read_wrdata(path, ["v(tap)", "i(vvdd_ring)"])
    frequency, (start, stop) = whole_cycles(table["time"], table["v(tap)"], vdd / 2)
    time, current = clock.window(table["time"], -table["i(vvdd_ring)"], start, stop)
    return frequency, clock.mean(time, current)


def largest_steps(bound_hz=None):
    """Largest steps to try in turn, for a ring known to run no faster than bound_hz."""
    if bound_hz is None:
        return MAX_STEPS_S
    step_s = round(min(LONGEST_STEP_S, 1 / (STEPS_PER_CYCLE * bound_hz)), 15)
    if step_s <= MAX_STEPS_S[0]:
        return MAX_STEPS_S
    return (step_s, *MAX_STEPS_S)


def simulate(text_for_step, folder, name, totals, steps=MAX_STEPS_S):
    """Run the deck at the first time step that completes; add its statistics to totals."""
    for index, step_s in enumerate(steps):
        try:
            log = ngspice.run(text_for_step(step_s), folder, f"{name}_{index}", paused=True)
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or index == len(steps) - 1:
                raise
            totals["retries"] += 1
            stopped = (pathlib.Path(folder) / f"{name}_{index}.log").read_text(errors="replace")
            for key, pattern in ngspice.STATISTICS.items():
                found = re.findall(pattern, stopped)
                totals[key] += float(found[-1]) if found else 0.0
            continue
        for key, value in ngspice.statistics(log).items():
            totals[key] += value
        return log
    raise AssertionError("unreachable")


def run_point(header, netlist, folder, band, vctrl, vdd, bias, temp, guess_hz, bound_hz=None):
    """Frequency, current and run statistics of one point, run once more if it ended short.

    bound_hz, a frequency that the ring does not exceed here, sets the largest step.
    """
    folder = pathlib.Path(folder) / f"band{band}_v{round(vctrl * 1000)}"
    folder.mkdir(parents=True, exist_ok=True)
    totals = {"accepted_points": 0.0, "newton_iterations": 0.0, "cpu_s": 0.0, "retries": 0}
    for attempt in range(2):
        (folder / "point.dat").unlink(missing_ok=True)
        stop_s = LIMIT_MARGIN * stop_time(guess_hz)
        simulate(lambda step_s: deck(header, netlist, band, vctrl, vdd, bias, stop_s, step_s, temp),
                 folder, f"tuning{attempt}", totals, largest_steps(bound_hz))
        try:
            return point(folder / "point.dat", vdd), totals
        except ShortRun as short:
            if attempt or short.seen_hz is None:
                raise
            guess_hz = min(short.seen_hz, guess_hz) / RUN_MARGIN
    raise AssertionError("unreachable")


def run_chain(header, netlist, folder, bands, vctrl, vdd, bias, temp):
    """Every band at one control voltage, fastest first, each run sized from the band above it."""
    results = {}
    guess_hz = FIRST_GUESS_HZ
    previous = None
    for band in sorted(bands, reverse=True):
        bound_hz = None
        if previous is not None:
            bound_hz = results[previous][0][0]
            guess_hz = bound_hz / LEAST_STEP ** (previous - band)
        results[band] = run_point(header, netlist, folder, band, vctrl, vdd, bias, temp, guess_hz, bound_hz)
        previous = band
    return results


def measure(header, netlist, folder, bands=BANDS, vctrl=None, temp=None):
    """Ring frequency for every band and control voltage, with the tap carrying its real loads.

    header and netlist are the corner header and the cell netlists (as signoff supplies them),
    folder the run folder. vctrl defaults to the two window ends, and temp (C) overrides the
    header's temperature. The result holds vctrl, freq_hz and current_a (each {band: [one value
    per vctrl]}), vdd, temp, window_v, and the run totals accepted_points, newton_iterations,
    cpu_s and retries (runs repeated at the shorter step).
    """
    header = pathlib.Path(header).resolve()
    netlist = pathlib.Path(netlist).resolve()
    folder = pathlib.Path(folder)
    header_text = header.read_text()
    vdd = supply(header_text)
    temp_c = temperature(header_text) if temp is None else float(temp)
    bands = sorted(set(bands))
    vctrls = [float(v) for v in (window(vdd) if vctrl is None else vctrl)]
    if not bands or not vctrls:
        raise TuningError("no band or no control voltage to run")

    # BIAS POINTS
    bias_log = ngspice.run(bias_deck(header, netlist, vctrls, temp), folder / "bias", "bias")
    biases = bias_points(bias_log, len(vctrls))

    # TUNING POINTS
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(run_chain, header, netlist, folder, bands, v, vdd, biases[k], temp)
                for k, v in enumerate(vctrls)]
        chains = [job.result() for job in jobs]

    result = {
        "vctrl": vctrls,
        "freq_hz": {band: [chain[band][0][0] for chain in chains] for band in bands},
        "current_a": {band: [chain[band][0][1] for chain in chains] for band in bands},
        "vdd": vdd,
        "temp": temp_c,
        "window_v": window(vdd),
        "accepted_points": 0,
        "newton_iterations": 0,
        "cpu_s": 0.0,
        "retries": 0,
    }
    result["cpu_s"] += ngspice.statistics(bias_log)["cpu_s"]
    for chain in chains:
        for _, statistics in chain.values():
            for key in ("accepted_points", "newton_iterations", "cpu_s", "retries"):
                result[key] += statistics[key]
    return result


# FIGURES

def band_ends(result):
    """Each band's frequency at the lowest and highest control voltage of the result."""
    order = np.argsort(result["vctrl"])
    return {band: (curve[order[0]], curve[order[-1]]) for band, curve in result["freq_hz"].items()}


def steps(ends):
    """For each adjacent pair: low band, ratio of the low ends, and overlap (%) of the windows."""
    bands = sorted(ends)
    rows = []
    for low, high in zip(bands, bands[1:]):
        if high != low + 1:
            raise TuningError(f"bands {low} and {high} are not adjacent")
        ratio = ends[high][0] / ends[low][0]
        overlap = (ends[low][1] / ends[high][0] - 1) * 100
        rows.append((low, ratio, overlap))
    return rows


def kvco(vctrls, frequencies, target_hz):
    """Slope (Hz/V) of one band's curve where it crosses target_hz, from the bracketing points."""
    vctrls = np.asarray(vctrls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(vctrls)
    vctrls, frequencies = vctrls[order], frequencies[order]
    for k in range(vctrls.size - 1):
        f_a, f_b = frequencies[k], frequencies[k + 1]
        if min(f_a, f_b) <= target_hz <= max(f_a, f_b) and f_a != f_b:
            return (f_b - f_a) / (vctrls[k + 1] - vctrls[k])
    return math.nan
