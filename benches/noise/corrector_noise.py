"""Timing noise that the corrector's clock path and its error voltage add to clkout."""
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "noise"))

import device_noise  # noqa: E402
from revel import measure as clock  # noqa: E402
from revel import ngspice  # noqa: E402

STATISTICS = ("accepted_points", "newton_iterations", "cpu_s")

# OPERATING POINT
# Run mode at the top frequency. The settled loop holds clkout at 50% duty, so verr is found as
# the level that gives 50% with the input at 50% from the kit inverters.
F_OUT_HZ = 3.25e9
INPUT_DUTY = 0.5
SOURCE_START_S = 100e-12
SOURCE_EDGE_S = 20e-12
VERR_GUESS_V = 0.431
VERR_STEP_V = 3e-3
VERR_WINDOW_V = (0.30, 0.60)
SEARCH_RUNS = 3
SHORT_CYCLES = 12
STEPS_PER_CYCLE = 200

PATH_NODES = ("clkin", "xalter.ratio1", "xalter.stage1", "xalter.ratio2", "altered", "buffer_in",
              "xbuffer.drive1", "xbuffer.drive2", "clkout", "clkout_n", "trim_clk", "cal", "cal_b", "verr")
BLOCKS = {"xalter": "alter", "xmux": "mux", "xbuffer": "buffer"}
EDGES = ("rise", "fall")


class NoiseEstimateError(RuntimeError):
    """A run or an input that can't give the corrector's timing noise."""


# DECK

def period():
    return 1.0 / F_OUT_HZ


def supply(header_text):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text)
    if not found:
        raise NoiseEstimateError("the corner header sets no vdd")
    return float(found[-1])


def path_deck(header, netlist, verr_v, stop_s, extra=(), title="corrector clock path"):
    """Alter, mux and buffer in run mode, driven through kit inverters and loaded as in the corrector.

    verr is an ideal source here, because its own noise is taken from the OTA's .noise. The
    half-rate divider and the detectors are the real cells, since both load the clock nets.
    """
    cycle = period()
    high = INPUT_DUTY * cycle - SOURCE_EDGE_S
    saved = " ".join(f"v({node})" for node in PATH_NODES)
    lines = [
        f"* {title}, verr {verr_v:.5f} V, {F_OUT_HZ / 1e9:.4g} GHz",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND BIAS",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "xbias vbn vbp VDD VSS bias",
        "cw_vbn vbn 0 {cwire}",
        "",
        "* INPUT CLOCK THROUGH KIT INVERTERS",
        f"vsource source 0 pulse(0 {{vdd}} {SOURCE_START_S:.6g} {SOURCE_EDGE_S:.6g} {SOURCE_EDGE_S:.6g}"
        f" {high:.6g} {cycle:.6g})",
        "xsourcea VSS VDD source source_b INVx2_ASAP7_75t_R",
        "xsourceb VSS VDD source_b clkin INVx4_ASAP7_75t_R",
        "cw_source source 0 {cwire}",
        "cw_source_b source_b 0 {cwire}",
        "cw_clkin clkin 0 {cwire}",
        "",
        "* STATIC CONTROLS, RUN MODE AT MID CODE",
        f"vverr verr 0 {verr_v:.6g}",
        "vcal cal 0 0",
        "vswap swap 0 0",
        *(f"vtrim{bit} trim{bit} 0 {'{vdd}' if bit == 4 else 0}" for bit in range(5)),
        "vtrim_half trim_half 0 0",
        "",
        "* CLOCK PATH",
        "xdiv clkin count_clk trim_clk VDD VSS div2",
        "xalter clkin verr altered VDD VSS dcc_alter",
        "xmux altered trim_clk cal buffer_in cal_b VDD VSS dcc_mux",
        "xbuffer buffer_in clkout clkout_n VDD VSS clk_buffer",
        "",
        "* PHY LOAD, DETECTORS AND COUNTER INPUT",
        "cload clkout 0 40f",
        "xdetector clkout clkout_n swap trim0 trim1 trim2 trim3 trim4 trim_half vbn detect_a detect_b VDD VSS"
        " dcc_detector",
        "xcount VSS VDD count_clk count_load INVx2_ASAP7_75t_R",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in
          ("trim_clk", "verr", "altered", "buffer_in", "cal_b", "clkout_n", "detect_a", "detect_b", "count_clk",
           "count_load")),
        *extra,
        "",
        ".option method=trap",
        f".save {saved}",
        f".tran 1p {stop_s:.6g} 0 {cycle / STEPS_PER_CYCLE:.4g} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata path.dat {saved}",
        "rusage all",
        "echo run completed",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_path(header, netlist, folder, verr_v, cycles, extra=(), title="corrector clock path"):
    """Run the path for `cycles` input cycles; returns the saved waveforms and the run statistics."""
    stop_s = SOURCE_START_S + cycles * period()
    folder = pathlib.Path(folder)
    log = ngspice.run(path_deck(header, netlist, verr_v, stop_s, extra, title), folder, "path")
    table = clock.read_wrdata(folder / "path.dat", [f"v({node})" for node in PATH_NODES])
    if table["time"][-1] < 0.999 * stop_s:
        raise NoiseEstimateError(f"{folder}: run ended at {table['time'][-1] * 1e9:.3f} ns")
    return table, ngspice.statistics(log)


def add_statistics(totals, statistics):
    for key in STATISTICS:
        totals[key] = totals.get(key, 0.0) + statistics[key]


# EDGES

def cycle_start(index):
    """Rise of the source pulse that starts input cycle `index`."""
    return SOURCE_START_S + index * period()


def fine_crossings(time, value, level, edge):
    """Crossings from a cubic through the two points either side of each linear crossing.

    A kick's breakpoints move the time points about the edges after it, and the linear crossing
    then moved by up to 10 fs against the cubic, with about 1.5 ps between points.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rough = clock.crossings(time, value, level, edge)
    result = np.empty_like(rough)
    for number, guess in enumerate(rough):
        index = int(np.searchsorted(time, guess)) - 1
        low, high = max(index - 1, 0), min(index + 3, time.size)
        if high - low < 4:
            result[number] = guess
            continue
        origin, scale = time[index], time[index + 1] - time[index]
        coefficients = np.polyfit((time[low:high] - origin) / scale, value[low:high] - level, 3)
        roots = np.roots(coefficients)
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= -1e-9) & (roots.real <= 1 + 1e-9)].real
        if roots.size != 1:
            raise NoiseEstimateError(f"no single cubic crossing near {guess:.6e} s")
        result[number] = origin + roots[0] * scale
    return result


def node_edges(table, node, edge, level):
    return fine_crossings(table["time"], table[f"v({node})"], level, edge)


def edge_phases(table, level, cycles=4):
    """Crossing time of every path node's rise and fall after its cycle's start, from the last cycles."""
    cycle = period()
    last = int((table["time"][-1] - SOURCE_START_S) / cycle) - 1
    begin = cycle_start(last - cycles + 1)
    phases = {}
    for node in PATH_NODES:
        if node in ("verr", "cal", "cal_b", "trim_clk"):
            continue
        for edge in EDGES:
            times = node_edges(table, node, edge, level)
            times = times[(times >= begin) & (times < cycle_start(last + 1))]
            if times.size < cycles - 1:
                raise NoiseEstimateError(f"{node} has {times.size} {edge} edges in the last {cycles} cycles")
            offsets = np.mod(times - SOURCE_START_S, cycle)
            phases[(node, edge)] = float(np.mean(offsets))
    return phases


def output_duty(table, level, cycles=8):
    """High share of clkout over the last whole cycles, rise to rise."""
    rises = node_edges(table, "clkout", "rise", level)
    falls = node_edges(table, "clkout", "fall", level)
    rises = rises[-(cycles + 1):]
    if rises.size < cycles + 1:
        raise NoiseEstimateError("fewer clkout cycles than the duty needs")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise NoiseEstimateError("a clkout cycle without exactly one fall")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


# SETTLED VERR AND ITS SLOPE

def verr_pair(header, netlist, folder, centre_v, vdd, totals):
    """Duty and clkout edge phases at centre_v minus and plus VERR_STEP_V."""
    points = []
    for sign, name in ((-1, "minus"), (1, "plus")):
        verr = centre_v + sign * VERR_STEP_V
        table, statistics = run_path(header, netlist, pathlib.Path(folder) / name, verr, SHORT_CYCLES,
                                     title="corrector clock path at fixed verr")
        add_statistics(totals, statistics)
        phases = edge_phases(table, vdd / 2)
        points.append({"verr_v": verr, "duty": output_duty(table, vdd / 2),
                       **{edge: phases[("clkout", edge)] for edge in EDGES}, "phases": phases})
    return points


def settled_verr(header, netlist, folder, vdd, totals):
    """verr for 50% clkout duty, and the slope of each clkout edge against verr (s/V).

    Each pair of short runs sits at a centre plus and minus VERR_STEP_V. The centre moves to the
    interpolated level until it lies within a third of a step of it, so the slopes are read from
    a pair about the settled level.
    """
    centre = VERR_GUESS_V
    for attempt in range(SEARCH_RUNS):
        low, high = verr_pair(header, netlist, pathlib.Path(folder) / f"pair{attempt}", centre, vdd, totals)
        slope = (high["duty"] - low["duty"]) / (high["verr_v"] - low["verr_v"])
        if not slope < 0:
            raise NoiseEstimateError(f"clkout duty does not fall as verr rises (slope {slope:.3g} /V)")
        settled = centre + (INPUT_DUTY - 0.5 * (low["duty"] + high["duty"])) / slope
        if not VERR_WINDOW_V[0] < settled < VERR_WINDOW_V[1]:
            raise NoiseEstimateError(f"50% duty asks for verr {settled:.3f} V, outside the alter window")
        if abs(settled - centre) <= VERR_STEP_V / 3:
            duty = 0.5 * (low["duty"] + high["duty"]) + slope * (settled - centre)
            phases = {key: 0.5 * (low["phases"][key] + high["phases"][key]) for key in low["phases"]}
            edge_slopes = {edge: (high[edge] - low[edge]) / (high["verr_v"] - low["verr_v"]) for edge in EDGES}
            return {"verr_v": settled, "duty": duty, "duty_per_v": slope, "edge_s_per_v": edge_slopes,
                    "phases": phases, "pairs": attempt + 1}
        centre = settled
    raise NoiseEstimateError(f"no verr within {VERR_STEP_V / 3 * 1e3:.1f} mV of 50% duty after {SEARCH_RUNS} pairs")


# KICKS
# A 2 ps triangle of charge into one path node a kicked cycle, 1% of the supply swing on the
# node's small-signal capacitance (from an AC run of the path held static). The plan runs twice,
# with the charge positive and then negative, and a kick's shift is half the difference. The
# PWL's breakpoints alone moved later edges by up to 70 fs where they fell on a fast clock edge,
# as much as a kick does, and the difference cancels them (doc/notes/noise-kick-breakpoints.md).
# Kicked cycles are SPACING apart, so each kick's edges and the edges of the cycle after it are
# read, and the cycle after that is a reference. With SPACING odd the kicks fall on both halves
# of the half-rate divider's pattern, which moves clkout by about 0.27 ps from cycle to cycle.
KICK_WIDTH_S = 2e-12
KICK_SWING = 0.01
SPACING = 3
SETTLE_CYCLES = 6
NODE_CAPACITANCE_F = {
    "xalter.ratio1": 0.55e-15,
    "xalter.stage1": 0.5e-15,
    "xalter.ratio2": 0.55e-15,
    "altered": 1.6e-15,
    "buffer_in": 1.2e-15,
    "xbuffer.drive1": 1.35e-15,
    "xbuffer.drive2": 3.6e-15,
    "clkout": 42e-15,
}
KICK_NODES = ("xalter.ratio1", "xalter.stage1", "xalter.ratio2", "altered", "buffer_in", "xbuffer.drive1",
              "xbuffer.drive2", "clkout")
KICK_OFFSETS_S = (-10e-12, 0.0, 10e-12)


def kick_plan():
    """Three kicks about each crossing of every kicked node, 48 in all."""
    return [(node, edge, offset) for node in KICK_NODES for edge in EDGES for offset in KICK_OFFSETS_S]


def kick_charge(node, vdd, scale=1.0):
    return scale * KICK_SWING * vdd * NODE_CAPACITANCE_F[node]


def schedule(plan, phases, vdd, scale=1.0):
    """Kick centres, nodes, charges and cycles for a plan of (node, node edge, offset from its crossing)."""
    kicks = {"time": [], "node": [], "charge": [], "cycle": []}
    for index, (node, edge, offset) in enumerate(plan):
        cycle = SETTLE_CYCLES + index * SPACING
        kicks["time"].append(cycle_start(cycle) + phases[(node, edge)] + offset)
        kicks["node"].append(node)
        kicks["charge"].append(kick_charge(node, vdd, scale))
        kicks["cycle"].append(cycle)
    kicks["time"] = np.array(kicks["time"])
    kicks["charge"] = np.array(kicks["charge"])
    kicks["cycle"] = np.array(kicks["cycle"])
    return kicks


def kick_lines(kicks, width_s=KICK_WIDTH_S):
    """One PWL current source a node, a triangle of each kick's charge at its time."""
    lines = ["", "* CHARGE KICKS"]
    for index, node in enumerate(dict.fromkeys(kicks["node"])):
        points = ["0 0"]
        for time, target, charge in zip(kicks["time"], kicks["node"], kicks["charge"]):
            if target == node:
                start = time - width_s / 2
                peak = 2 * charge / width_s
                points += [f"{start:.9e} 0", f"{time:.9e} {peak:.6e}", f"{start + width_s:.9e} 0"]
        lines.append(f"ikick{index} 0 {node} pwl({' '.join(points)})")
    return lines


def stop_cycles(kicks):
    return int(kicks["cycle"][-1]) + SPACING + 1


# SHIFTS

def output_edges(table, phases, level):
    """clkout crossings of each direction keyed by input cycle."""
    edges = {}
    for edge in EDGES:
        times = node_edges(table, "clkout", edge, level)
        cycles = np.round((times - SOURCE_START_S - phases[("clkout", edge)]) / period()).astype(int)
        if np.any(np.diff(cycles) != 1):
            raise NoiseEstimateError(f"clkout {edge} edges skip or repeat a cycle")
        edges[edge] = dict(zip(cycles.tolist(), times.tolist()))
    return edges


def reference_fit(edges, kicks):
    """Expected edge times: one period, one intercept and one offset for each half of the divider pattern.

    Fitted over the cycles that neither carry a kick nor follow one. Returns the expected time of
    every cycle and the residual of the reference edges.
    """
    touched = set(kicks["cycle"].tolist()) | set((kicks["cycle"] + 1).tolist())
    first = int(kicks["cycle"][0]) - SETTLE_CYCLES // 2
    cycles = np.array(sorted(edges))
    chosen = np.array([cycle for cycle in cycles if cycle >= first and cycle not in touched])
    if chosen.size < 8 or not {0, 1} <= set((chosen % 2).tolist()):
        raise NoiseEstimateError(f"{chosen.size} reference edges, too few or one half of the pattern only")
    times = np.array([edges[cycle] for cycle in chosen])
    design = np.column_stack([np.ones(chosen.size), chosen - chosen[0], (chosen % 2) - 0.5])
    solution, *_ = np.linalg.lstsq(design, times - times[0], rcond=None)
    residual = times - times[0] - design @ solution

    def expected(cycle):
        return times[0] + solution[0] + solution[1] * (cycle - chosen[0]) + solution[2] * ((cycle % 2) - 0.5)

    return expected, residual


def kick_shifts(table, kicks, phases, level):
    """Shift of each output edge after each kick, the residual of the reference edges, and the floor.

    A kick's samples are the shifts of the clkout rise and fall in its own cycle and the next one
    that come after it, each with its delay tau from the kick to the expected edge. Edges of the
    kicked cycle ahead of the kick are kept apart, since no kick can move them.
    """
    edges = output_edges(table, phases, level)
    samples = {edge: [] for edge in EDGES}
    before = []
    residuals = []
    for edge in EDGES:
        expected, residual = reference_fit(edges[edge], kicks)
        residuals.append(residual)
        for index, (time, cycle) in enumerate(zip(kicks["time"], kicks["cycle"])):
            for later in (0, 1):
                if cycle + later not in edges[edge]:
                    raise NoiseEstimateError(f"no clkout {edge} edge in kicked cycle {cycle + later}")
                shift = edges[edge][cycle + later] - expected(cycle + later)
                tau = expected(cycle + later) - time
                if tau > 0:
                    samples[edge].append((index, tau, shift))
                else:
                    before.append(shift)
    residual = np.concatenate(residuals)
    return {"samples": {edge: np.array(rows) for edge, rows in samples.items()},
            "floor_s": float(np.sqrt(np.mean(residual ** 2))),
            "before_s": float(np.sqrt(np.mean(np.square(before)))) if before else 0.0}


# SENSITIVITY

def clusters(tau, value, gap_s):
    """Runs of samples sorted by tau, split where two neighbours lie more than gap_s apart."""
    order = np.argsort(tau)
    tau, value = np.asarray(tau, dtype=float)[order], np.asarray(value, dtype=float)[order]
    cuts = np.flatnonzero(np.diff(tau) > gap_s) + 1
    return list(zip(np.split(tau, cuts), np.split(value, cuts)))


def curve(tau, value, grid, gap_s):
    """Piecewise-linear h on grid through the samples, falling to zero one spacing beyond each run.

    A run of one sample is a triangle of half-width gap_s / 2. Between runs h is zero.
    """
    tau = np.asarray(tau, dtype=float)
    value = np.asarray(value, dtype=float)
    if tau.size == 0 or tau.shape != value.shape or not (np.all(np.isfinite(tau)) and np.all(np.isfinite(value))):
        raise NoiseEstimateError("sensitivity samples must be finite, paired and not empty")
    result = np.zeros_like(np.asarray(grid, dtype=float))
    for run_tau, run_value in clusters(tau, value, gap_s):
        spacing = float(np.mean(np.diff(run_tau))) if run_tau.size > 1 else gap_s / 2
        points = np.concatenate([[run_tau[0] - spacing], run_tau, [run_tau[-1] + spacing]])
        values = np.concatenate([[0.0], run_value, [0.0]])
        inside = (grid > points[0]) & (grid < points[-1])
        result[inside] += np.interp(grid[inside], points, values)
    return result


# ARITHMETIC

def _checked(name, array, shape=None):
    array = np.asarray(array, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseEstimateError(f"{name} is empty or not finite")
    if shape is not None and array.shape != shape:
        raise NoiseEstimateError(f"{name} has shape {array.shape}, not {shape}")
    return array


def white_variance(tau, h_effective, s_white):
    """Variance (s^2) of one edge from white drain noise: integral of h^2 S / 2 over tau.

    h_effective is h(source) - h(drain) in s/C and s_white the one-sided noise in A^2/Hz, both
    on tau.
    """
    tau = _checked("tau", tau)
    if tau.ndim != 1 or tau.size < 2 or np.any(np.diff(tau) <= 0):
        raise NoiseEstimateError("tau must rise strictly and hold two points or more")
    h_effective = _checked("h", h_effective, tau.shape)
    s_white = _checked("white noise", s_white, tau.shape)
    if np.any(s_white < 0):
        raise NoiseEstimateError("white noise below zero")
    return float(np.trapezoid(h_effective ** 2 * s_white / 2, tau))


def flicker_psd(tau, h_effective, s_flicker):
    """One-sided timing PSD (s^2/Hz) from flicker noise that moves every edge alike.

    s_flicker holds the one-sided drain noise (A^2/Hz) at each tau (rows) and offset frequency
    (columns). The result is (integral of h sqrt(S) over tau)^2 at each frequency.
    """
    tau = _checked("tau", tau)
    if tau.ndim != 1 or tau.size < 2 or np.any(np.diff(tau) <= 0):
        raise NoiseEstimateError("tau must rise strictly and hold two points or more")
    h_effective = _checked("h", h_effective, tau.shape)
    s_flicker = _checked("flicker noise", s_flicker)
    if s_flicker.ndim != 2 or s_flicker.shape[0] != tau.size:
        raise NoiseEstimateError("flicker noise needs one row for each tau")
    if np.any(s_flicker < 0):
        raise NoiseEstimateError("flicker noise below zero")
    amplitude = np.trapezoid(h_effective[:, None] * np.sqrt(s_flicker), tau, axis=0)
    return amplitude ** 2


def white_psd(variance, edge_rate_hz, frequencies_hz):
    """Flat one-sided timing PSD 2 sigma^2 / f_e of an edge train, up to half the edge rate."""
    frequencies_hz = _checked("frequencies", frequencies_hz)
    if not variance >= 0 or not edge_rate_hz > 0:
        raise NoiseEstimateError("variance and edge rate must be finite, the rate above zero")
    if np.any(frequencies_hz > edge_rate_hz / 2):
        raise NoiseEstimateError("offsets above half the edge rate")
    return np.full(frequencies_hz.shape, 2 * variance / edge_rate_hz)


def integrated_rms(frequencies_hz, psd):
    """rms (s) of a one-sided PSD over the frequency grid, trapezoids in log frequency."""
    frequencies_hz = _checked("frequencies", frequencies_hz)
    psd = _checked("PSD", psd, frequencies_hz.shape)
    if np.any(np.diff(frequencies_hz) <= 0) or np.any(frequencies_hz <= 0) or np.any(psd < 0):
        raise NoiseEstimateError("frequencies must rise above zero and the PSD must not be negative")
    return float(math.sqrt(np.trapezoid(psd * frequencies_hz, np.log(frequencies_hz))))


# DEVICES AT THEIR BIAS POINTS

PATH_INSTANCES = {
    "xalter": ("dcc_alter", ("clkin", "verr", "altered", "VDD", "VSS")),
    "xmux": ("dcc_mux", ("altered", "trim_clk", "cal", "buffer_in", "cal_b", "VDD", "VSS")),
    "xbuffer": ("clk_buffer", ("buffer_in", "clkout", "clkout_n", "VDD", "VSS")),
}
# Reasons for the transistors that no kicked node touches
LEFT_OUT = {"xalter": "no kicked node", "xmux": "select inverter, static in run mode",
            "xbuffer": "clkout_n inverter, whose node moved clkout by under 0.1 fs a kick"}
BIAS_STEP_S = 2.5e-12
BIAS_MARGIN_S = 12.5e-12  # beyond the ramp of the outermost kick


def subcircuit_ports(netlist_text, name):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", netlist_text)
    if not found:
        raise NoiseEstimateError(f"the netlist has no subcircuit {name}")
    return found.group(1).replace("\n+", " ").split()


def path_devices(netlist_text, kicked):
    """Transistors of the path cells whose drain or source is a kicked node, terminals as top-level nets.

    Returns the kept devices and the names of those left out.
    """
    kept, left = [], []
    for instance, (cell, nets) in PATH_INSTANCES.items():
        ports = subcircuit_ports(netlist_text, cell)
        if len(ports) != len(nets):
            raise NoiseEstimateError(f"{cell} has {len(ports)} ports, the bench wires {len(nets)}")
        mapping = dict(zip(ports, nets))
        for name, (drain, gate, source, bulk, model, parameters) in \
                device_noise.subcircuit_devices(netlist_text, cell).items():
            terminals = {key: mapping.get(net, net if net in ("VDD", "VSS") else f"{instance}.{net}")
                         for key, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk))}
            device = {"label": f"{BLOCKS[instance]}_{name.lower()}", "block": BLOCKS[instance],
                      "terminals": terminals, "model": model, "parameters": parameters}
            if terminals["d"] in kicked or terminals["s"] in kicked:
                kept.append(device)
            else:
                left.append(f"{instance}.{name}")
    return kept, left


def node_voltage(table, node, times, vdd):
    if node == "VDD":
        return np.full(np.shape(times), vdd)
    if node in ("VSS", "0"):
        return np.zeros(np.shape(times))
    key = f"v({node})"
    if key not in table:
        raise NoiseEstimateError(f"the run saved no voltage of {node}")
    return np.interp(times, table["time"], table[key])


def bias_phases(kick_phases):
    """Phases (s from the cycle's start) on a BIAS_STEP_S grid over the kicks' span and a margin."""
    kick_phases = np.sort(np.mod(np.asarray(kick_phases, dtype=float), period()))
    points = []
    for start, stop in _spans(kick_phases):
        points.append(np.arange(start - BIAS_MARGIN_S, stop + BIAS_MARGIN_S + BIAS_STEP_S / 2, BIAS_STEP_S))
    return np.unique(np.mod(np.concatenate(points), period()))


def _spans(phases, gap_s=3 * BIAS_MARGIN_S):
    cuts = np.flatnonzero(np.diff(phases) > gap_s) + 1
    return [(run[0], run[-1]) for run in np.split(phases, cuts)]


def copies_at(devices, table, reference_cycle, node_phases, vdd):
    """device_noise copies of each device at the phases of its kicked drain and source nodes."""
    copies, where = [], []
    for device in devices:
        nodes = [device["terminals"][key] for key in ("d", "s") if device["terminals"][key] in node_phases]
        phases = bias_phases(np.concatenate([node_phases[node] for node in nodes]))
        times = cycle_start(reference_cycle) + phases
        voltages = {key: node_voltage(table, net, times, vdd) for key, net in device["terminals"].items()}
        for index, phase in enumerate(phases):
            copies.append({"label": f"{device['label']}_{index}", "model": device["model"],
                           "parameters": device["parameters"],
                           "voltages": {key: float(values[index]) for key, values in voltages.items()}})
        where.append(phases)
    return copies, where


# TIMING NOISE OF THE PATH

TAU_STEP_S = 0.25e-12
GAP_S = 12e-12


def spectra_at(spectra, labels, frequencies_hz):
    """White noise at the carrier and flicker noise on frequencies_hz for each copy label.

    Returns arrays with one row a copy: white (A^2/Hz) and flicker (A^2/Hz, one column an offset).
    """
    grid = np.log10(spectra["frequency"])
    if not (grid[0] <= math.log10(frequencies_hz[0]) and grid[-1] >= math.log10(F_OUT_HZ)):
        raise NoiseEstimateError("the noise run does not span the offsets and the carrier")
    white = np.array([np.interp(math.log10(F_OUT_HZ), grid, spectra[label]["white"]) for label in labels])
    flicker = np.array([np.interp(np.log10(frequencies_hz), grid, spectra[label]["flicker"]) for label in labels])
    return white, flicker


def edge_noise(node_samples, devices, phases_by_device, spectra, edge_phase_s, frequencies_hz):
    """White variance and flicker timing PSD of one output edge, for each device.

    node_samples maps each kicked node to its (tau, h) samples for this edge. A device's noise at
    delay tau before the edge is its noise at cycle phase edge_phase_s - tau, interpolated
    around the cycle.
    """
    tau = np.arange(0.0, 2 * period(), TAU_STEP_S)
    sensitivity = {node: curve(rows[:, 0], rows[:, 1], tau, GAP_S)
                   for node, rows in ((node, np.asarray(rows, dtype=float)) for node, rows in node_samples.items())}
    phase = np.mod(edge_phase_s - tau, period())
    result = {}
    for device, bias in zip(devices, phases_by_device):
        terminals = device["terminals"]
        h_effective = (sensitivity.get(terminals["s"], np.zeros_like(tau))
                       - sensitivity.get(terminals["d"], np.zeros_like(tau)))
        labels = [f"{device['label']}_{index}" for index in range(bias.size)]
        white, flicker = spectra_at(spectra, labels, frequencies_hz)
        order = np.argsort(bias)
        white_tau = np.interp(phase, bias[order], white[order], period=period())
        flicker_tau = np.column_stack([np.interp(phase, bias[order], flicker[order, column], period=period())
                                       for column in range(frequencies_hz.size)])
        result[device["label"]] = {"block": device["block"],
                                   "variance_s2": white_variance(tau, h_effective, white_tau),
                                   "flicker_s2_per_hz": flicker_psd(tau, h_effective, flicker_tau)}
    return result


# ERROR VOLTAGE NOISE
# The OTA, both detectors and the bias cell in one .noise run, with the duty loop open. The
# detector outputs are held at their settled level and verr at its settled value, each through
# HOLD_HENRY, which is a short for the operating point and open at every offset. The open
# loop's operating point did not converge with verr free. The detectors steer as in one half of
# the clock cycle, and the two halves are run in turn and averaged.
HOLD_HENRY = 1e9
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e9
NOISE_POINTS_PER_DECADE = 20
MID_CODE = 16


def verr_deck(header, netlist, vdd, level_v, verr_v, steering):
    """.noise of verr with the detectors held in one steering state ("a" or "b")."""
    high_a = steering == "a"
    lines = [
        f"* error voltage noise, detector {steering.upper()} steering",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND BIAS",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "xbias vbn vbp VDD VSS bias",
        "cw_vbn vbn 0 {cwire}",
        "cw_vbp vbp 0 {cwire}",
        "",
        "* DETECTORS AT MID CODE, ONE STEERING",
        f"vinp clkout 0 {vdd if high_a else 0:g}",
        f"vinn clkout_n 0 {0 if high_a else vdd:g}",
        "vswap swap 0 0",
        *(f"vtrim{bit} trim{bit} 0 {vdd if (MID_CODE >> bit) & 1 else 0:g}" for bit in range(5)),
        "vtrim_half trim_half 0 0",
        "xdetector clkout clkout_n swap trim0 trim1 trim2 trim3 trim4 trim_half vbn detect_a detect_b VDD VSS"
        " dcc_detector",
        "cw_detect_a detect_a 0 {cwire}",
        "cw_detect_b detect_b 0 {cwire}",
        "",
        "* SETTLED LEVELS, HELD FOR THE OPERATING POINT ONLY",
        f"lhold_a detect_a level_a {HOLD_HENRY:g}",
        f"lhold_b detect_b level_b {HOLD_HENRY:g}",
        f"vlevel_a level_a 0 {level_v:.6g}",
        f"vlevel_b level_b 0 {level_v:.6g} ac 1",
        f"lhold_verr verr settled {HOLD_HENRY:g}",
        f"vsettled settled 0 {verr_v:.6g}",
        "",
        "* ERROR AMPLIFIER IN RUN MODE",
        "ven en 0 {vdd}",
        "vcal cal 0 0",
        "vcal_b cal_b 0 {vdd}",
        "vpreset verr_preset 0 0",
        "vstrobe cmp_clk 0 0",
        "* The ac source in series with input B gives the amplifier's gain for the closed-loop figure.",
        "vinject inb detect_a dc 0 ac 1",
        "xota detect_b inb en cal cal_b verr_preset cmp_clk vbp verr stage1 mirror VDD VSS dcc_ota",
        "xcomparator cmp_clk swap stage1 mirror cmp_out VDD VSS dcc_comparator",
        "cw_stage1 stage1 0 {cwire}",
        "cw_mirror mirror 0 {cwire}",
        "cw_cmp_out cmp_out 0 {cwire}",
        "",
        "* VERR LOAD",
        "* The alter's gates, with its clock held low, stand for the running stage.",
        "vclock clkin 0 0",
        "xalter clkin verr altered VDD VSS dcc_alter",
        "cw_verr verr 0 {cwire}",
        "cw_altered altered 0 {cwire}",
        "",
        ".option sparse",
        ".control",
        "op",
        "echo \"verr_op = $&v(verr)\"",
        "set sqrnoise",
        f"noise v(verr) vlevel_b dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata verr_noise.dat onoise_spectrum",
        f"ac dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "let gain_real = real(v(verr))",
        "let gain_imag = imag(v(verr))",
        "wrdata verr_gain.dat gain_real gain_imag",
        "rusage all",
        "echo run completed",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def echoed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    if not found:
        raise NoiseEstimateError(f"the run printed no {name}")
    return float(found[-1])


def detector_figures(header, netlist, folder, vdd, totals):
    """Settled detector output at 50% duty and mid code (half the steered current times R5), and R5 C2."""
    sys.path.insert(0, str(ROOT / "benches" / "dcc"))
    import model_figures

    header_text, netlist_text = pathlib.Path(header).read_text(), pathlib.Path(netlist).read_text()
    resistance = model_figures.element_value(netlist_text, "dcc_detector", "R5", header_text)
    capacitance = model_figures.element_value(netlist_text, "dcc_detector", "C2", header_text)
    level = model_figures.OUTPUT_V
    for _ in range(2):
        log = ngspice.run(model_figures.detector_deck(header, netlist, vdd, level, [MID_CODE]), folder, "detector")
        model_figures.add_operating_point(totals, log)
        level = 0.5 * resistance * model_figures.detector_currents(log, MID_CODE)[0]
    return level, resistance * capacitance


def verr_noise(header, netlist, folder, vdd, verr_v, frequencies_hz, totals):
    """Open-loop noise of verr (V^2/Hz) and the amplifier's gain on frequencies_hz, each the mean of
    the two steering halves, with the detector level and time constant."""
    folder = pathlib.Path(folder)
    level, time_constant = detector_figures(header, netlist, folder / "level", vdd, totals)
    halves = []
    for steering in ("a", "b"):
        log = ngspice.run(verr_deck(header, netlist, vdd, level, verr_v, steering), folder / steering, "verr")
        add_statistics(totals, ngspice.statistics(log))
        totals["newton_iterations"] += operating_iterations(log)
        held = echoed(log, "verr_op")
        if abs(held - verr_v) > 1e-4:
            raise NoiseEstimateError(f"verr sat at {held:.4f} V in the noise run, not at {verr_v:.4f} V")
        frequency, noise = _table(folder / steering / "verr_noise.dat", ["onoise_spectrum"])
        gain_frequency, real, imaginary = _table(folder / steering / "verr_gain.dat", ["gain_real", "gain_imag"])
        if not np.allclose(frequency, gain_frequency):
            raise NoiseEstimateError("the noise and the gain ran on different frequencies")
        if not np.all(noise > 0):
            raise NoiseEstimateError("verr noise that is not above zero")
        halves.append((frequency, noise, real + 1j * imaginary))
    frequency = halves[0][0]
    if not np.allclose(frequency, halves[1][0]):
        raise NoiseEstimateError("the two steering halves ran on different frequencies")
    if frequency[0] > frequencies_hz[0] * 1.0001 or frequency[-1] < frequencies_hz[-1] * 0.9999:
        raise NoiseEstimateError("the verr noise run does not span the offsets")
    spectrum = 0.5 * (halves[0][1] + halves[1][1])
    gain = 0.5 * (halves[0][2] + halves[1][2])
    position = np.log(frequencies_hz)
    grid = np.log(frequency)
    return {"psd": np.exp(np.interp(position, grid, np.log(spectrum))),
            "gain": np.interp(position, grid, gain.real) + 1j * np.interp(position, grid, gain.imag),
            "level_v": level, "time_constant_s": time_constant}


def closed_loop_factor(frequencies_hz, gain, level_v, time_constant_s, duty_per_v):
    """|1 / (1 - T)|^2 of the duty loop, T = amplifier gain x detector gain x alter gain.

    The detectors give 4 x level volts of difference per unit of duty (each output is I R x duty
    or I R x (1 - duty) about level = I R / 2), behind their own RC pole.
    """
    frequencies_hz = _checked("frequencies", frequencies_hz)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequencies_hz.shape or not np.all(np.isfinite(gain)):
        raise NoiseEstimateError("amplifier gain must be finite, one value a frequency")
    if not (level_v > 0 and time_constant_s > 0 and duty_per_v < 0):
        raise NoiseEstimateError("the loop needs a positive level and time constant and a falling duty")
    detector = 4 * level_v / (1 + 2j * np.pi * frequencies_hz * time_constant_s)
    loop = gain * detector * duty_per_v
    if not loop[0].real < 0:
        raise NoiseEstimateError("the duty loop's gain at the lowest offset is not negative feedback")
    return 1.0 / np.abs(1 - loop) ** 2


def operating_iterations(log):
    """Newton iterations of the operating point, which 'rusage all' gives as its total."""
    found = re.findall(r"Total iterations\s*=\s*(\d+)", log)
    if not found:
        raise NoiseEstimateError("the log has no iteration count (rusage all missing?)")
    return float(found[-1])


def _table(path, names):
    """Scale and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseEstimateError(f"no data file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseEstimateError(f"{path}: unreadable row ({error})") from None
    if header != ["frequency", *names] or data.shape[0] < 2 or data.shape[1] != len(header):
        raise NoiseEstimateError(f"{path}: expected frequency and {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise NoiseEstimateError(f"{path}: values that are not finite")
    return (data[:, 0], *(data[:, 1 + index] for index in range(len(names))))


# ESTIMATE

def paired_sensitivity(plus, minus, kicks):
    """h samples (s/C) for each output edge and kicked node from the runs with opposite charges.

    Returns the samples, the largest shift of each edge and the breakpoint shift, the mean of the
    two runs' shifts, which the difference removes.
    """
    samples = {edge: {} for edge in EDGES}
    largest = {edge: 0.0 for edge in EDGES}
    common = []
    for edge in EDGES:
        first, second = plus["samples"][edge], minus["samples"][edge]
        if first.shape != second.shape or not np.array_equal(first[:, 0], second[:, 0]):
            raise NoiseEstimateError(f"the two kick runs read different {edge} edges")
        for row, other in zip(first, second):
            index = int(row[0])
            charge = abs(kicks["charge"][index])
            tau = 0.5 * (row[1] + other[1])
            shift = 0.5 * (row[2] - other[2])
            samples[edge].setdefault(kicks["node"][index], []).append((tau, shift / charge))
            largest[edge] = max(largest[edge], abs(shift))
            common.append(0.5 * (row[2] + other[2]))
    return samples, largest, float(np.sqrt(np.mean(np.square(common))))


def _by_instance(names):
    grouped = {}
    for name in names:
        grouped.setdefault(name.split(".")[0], []).append(name)
    return grouped


def estimate(header, netlist, folder, frequencies_hz):
    """Timing noise that the corrector's clock path and verr add to clkout at F_OUT_HZ.

    Returns the one-sided timing PSD (s^2/Hz) of each group on frequencies_hz for the worse
    output edge, the white sigma of each group per edge, the run statistics and notes. The
    figures of both edges are under "edges".
    """
    frequencies_hz = _checked("frequencies", frequencies_hz)
    if frequencies_hz.ndim != 1 or np.any(np.diff(frequencies_hz) <= 0) or frequencies_hz[0] <= 0:
        raise NoiseEstimateError("frequencies must be a rising 1-D list above zero")
    folder = pathlib.Path(folder).resolve()
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    vdd = supply(header.read_text())
    netlist_text = netlist.read_text()
    totals = {key: 0.0 for key in STATISTICS}

    # settled verr and the edges' slopes against it
    settled = settled_verr(header, netlist, folder / "verr_slope", vdd, totals)

    # kicks with both signs
    plan = kick_plan()
    runs = {}
    for sign, name in ((1.0, "plus"), (-1.0, "minus")):
        kicks = schedule(plan, settled["phases"], vdd, sign)
        table, statistics = run_path(header, netlist, folder / f"kick_{name}", settled["verr_v"],
                                     stop_cycles(kicks), kick_lines(kicks), title="corrector clock path, kicked")
        add_statistics(totals, statistics)
        runs[name] = (table, kick_shifts(table, kicks, settled["phases"], vdd / 2))
    kicks = schedule(plan, settled["phases"], vdd)
    samples, largest, breakpoint_rms = paired_sensitivity(runs["plus"][1], runs["minus"][1], kicks)
    floor = max(runs[name][1]["floor_s"] for name in runs)
    if not floor < 0.1 * min(largest.values()):
        raise NoiseEstimateError(f"unkicked edges spread by {floor:.3g} s, not under a tenth of the shifts")

    # device noise at the bias points of an unkicked cycle
    devices, left = path_devices(netlist_text, set(KICK_NODES))
    kick_phases = np.mod(kicks["time"] - SOURCE_START_S, period())
    nodes = np.array(kicks["node"])
    node_phases = {node: kick_phases[nodes == node] for node in KICK_NODES}
    reference = int(kicks["cycle"][-1]) + 2
    copies, phases_by_device = copies_at(devices, runs["plus"][0], reference, node_phases, vdd)
    spectra, noise_log = device_noise.run(header, copies, folder / "device_noise")
    add_statistics(totals, ngspice.statistics(noise_log))

    # error voltage noise
    verr = verr_noise(header, netlist, folder / "verr_noise", vdd, settled["verr_v"], frequencies_hz, totals)
    suppression = closed_loop_factor(frequencies_hz, verr["gain"], verr["level_v"], verr["time_constant_s"],
                                     settled["duty_per_v"])

    # per edge
    edges = {}
    for edge in EDGES:
        devices_noise = edge_noise(samples[edge], devices, phases_by_device, spectra,
                                   settled["phases"][("clkout", edge)], frequencies_hz)
        blocks = {}
        for figures in devices_noise.values():
            blocks[figures["block"]] = blocks.get(figures["block"], 0.0) + figures["variance_s2"]
        variance = sum(blocks.values())
        flicker = sum(figures["flicker_s2_per_hz"] for figures in devices_noise.values())
        path_psd = white_psd(variance, F_OUT_HZ, frequencies_hz) + flicker
        slope = settled["edge_s_per_v"][edge]
        sources = {"corrector_path": path_psd, "verr": slope ** 2 * verr["psd"]}
        closed = slope ** 2 * verr["psd"] * suppression
        edges[edge] = {
            "sources": sources,
            "edge_rms_s": {"corrector_path": math.sqrt(variance),
                           "verr": integrated_rms(frequencies_hz, sources["verr"])},
            "block_rms_s": {block: math.sqrt(value) for block, value in blocks.items()},
            "device_rms_s": {label: math.sqrt(figures["variance_s2"]) for label, figures in devices_noise.items()},
            "integrated_rms_s": {name: integrated_rms(frequencies_hz, psd) for name, psd in sources.items()},
            "verr_slope_s_per_v": slope,
            "verr_closed_loop": closed,
        }
        edges[edge]["integrated_rms_s"]["total"] = integrated_rms(frequencies_hz, sum(sources.values()))
        edges[edge]["integrated_rms_s"]["verr_closed_loop"] = integrated_rms(frequencies_hz, closed)
    worse = max(EDGES, key=lambda edge: edges[edge]["integrated_rms_s"]["total"])

    notes = [
        f"{F_OUT_HZ / 1e9:.4g} GHz, input 50% from kit inverters, verr {settled['verr_v']:.4f} V for 50% clkout"
        f" duty ({settled['pairs']} pair(s) of short runs), detectors at mid code loading clkout",
        f"impulse sensitivity from {len(plan)} kicks at -10, 0 and +10 ps about the crossings of"
        f" {len(KICK_NODES)} nodes, run with both signs; reference spread {floor:.2g} s, breakpoint shift"
        f" {breakpoint_rms:.2g} s rms removed by the pair",
        f"device noise of {len(devices)} transistors at {len(copies)} bias points (.noise); left out: "
        + "; ".join(f"{', '.join(names)} ({LEFT_OUT[instance]})" for instance, names in _by_instance(left).items())
        + "; the clock source's inverters and the supplies",
        f"verr: OTA, detectors and bias in one .noise with the duty loop open, an upper bound because the"
        f" loop's suppression below its bandwidth is ignored; detectors held at {verr['level_v']:.4f} V and"
        " averaged over both steering halves (white noise as in the cycle average, the flicker of the steered"
        " sources and of their common replica over-counted); times the edge's slope against verr from short"
        f" runs at +-{VERR_STEP_V * 1e3:g} mV",
        "verr_closed_loop (under edges, not in sources): the same noise through 1 / |1 - T|^2, with T from"
        " the amplifier's ac gain, 4 x level V of detector difference per unit duty behind R5 C2, and the"
        f" measured {settled['duty_per_v']:.3g} duty per V; {worse} edge"
        f" {edges[worse]['integrated_rms_s']['verr_closed_loop'] * 1e12:.3g} ps rms",
        f"worse edge: clkout {worse} ({edges[worse]['integrated_rms_s']['total'] * 1e12:.3g} ps rms from"
        f" {frequencies_hz[0]:.3g} to {frequencies_hz[-1]:.3g} Hz), an estimate from impulse sensitivity and"
        " .noise on the schematic; edge_rms_s of verr is its rms over these offsets, since it is not white",
    ]
    return {
        "sources": edges[worse]["sources"],
        "edge_rms_s": edges[worse]["edge_rms_s"],
        "worse_edge": worse,
        "edges": edges,
        "verr_v": settled["verr_v"],
        **totals,
        "notes": notes,
    }


# COMMAND LINE

CELLS = ["bias", "div2", "dcc_alter", "dcc_mux", "clk_buffer", "dcc_detector", "dcc_ota", "dcc_comparator"]
KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
REPORT_OFFSETS_HZ = {"10khz": 1e4, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8}


def main():
    """The estimate at one corner from the cell netlists in build/netlist, printed as name = value."""
    import argparse

    sys.path.insert(0, str(ROOT / "tools"))
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import cells
    import header as corner_header

    parser = argparse.ArgumentParser(description="timing noise of the corrector's clock path and verr")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", required=True)
    args = parser.parse_args()
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner_header.header(args.corner))
    netlist = cells.write(folder / "cells.spice", CELLS, KIT_CELLS)
    frequencies = np.logspace(4, math.log10(125e6), 61)
    result = estimate(folder / "header.spice", netlist, folder, frequencies)

    print(f"corner = {args.corner}")
    print(f"verr_v = {result['verr_v']:.5f}")
    for edge, figures in result["edges"].items():
        print(f"{edge}_path_sigma_fs = {figures['edge_rms_s']['corrector_path'] * 1e15:.4g}")
        for block, value in figures["block_rms_s"].items():
            print(f"{edge}_{block}_sigma_fs = {value * 1e15:.4g}")
        print(f"{edge}_verr_slope_ps_per_mv = {figures['verr_slope_s_per_v'] * 1e9:.4g}")
        for name, value in figures["integrated_rms_s"].items():
            print(f"{edge}_{name}_integrated_fs = {value * 1e15:.4g}")
        psds = {**figures["sources"], "verr_closed_loop": figures["verr_closed_loop"]}
        for name, psd in psds.items():
            for label, offset in REPORT_OFFSETS_HZ.items():
                value = np.exp(np.interp(math.log(offset), np.log(frequencies), np.log(psd)))
                print(f"{edge}_{name}_psd_{label}_s2_per_hz = {value:.4g}")
    print(f"worse_edge = {result['worse_edge']}")
    for key in STATISTICS:
        print(f"{key} = {result[key]:.6g}")
    for line in result["notes"]:
        print(f"note: {line}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseEstimateError, clock.MeasureError, ngspice.SimulationError, device_noise.NoiseError) as error:
        raise SystemExit(f"corrector_noise: {error}")
