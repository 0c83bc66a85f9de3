"""Timing noise of the feedback divider and the phase detector, referred to the detector's input."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "noise"))
sys.path.insert(0, str(ROOT / "benches" / "cp"))

import currents  # noqa: E402
import device_noise  # noqa: E402
import pumpsim  # noqa: E402
from revel import model  # noqa: E402
from revel import ngspice  # noqa: E402

# OPERATING POINT
# N = 13 at 3.25 GHz, band 6 and its pump code, as the detector bench takes the lock at that output.
REFERENCE_HZ = 250e6
RATIO = 13
INPUT_HZ = RATIO * REFERENCE_HZ
BAND = 6
EDGE_RATE_HZ = REFERENCE_HZ  # one compared edge a reference cycle
STATISTICS = ("accepted_points", "newton_iterations", "cpu_s")

# KICKS
# A kick is a 2 ps triangle of charge into one node, centred at an offset after the cycle's
# anchor: the source edge of the fin cycle that the divider's output follows, or the reference
# source edge for the detector. Each node's charge is about 1% of its swing times its
# capacitance (gate and junction fins and the wire load). The offsets (ps) cover the node's own
# edge up to the edge that is read, and a node's sensitivity is taken to fall linearly to zero
# PAD_S outside the first and last kick of each of its edges.
KICK_WIDTH_S = 2e-12
PAD_S = 3e-12
GAP_S = 10e-12  # kicks of one node further apart belong to separate edges
GROUP = 10  # kicked cycles between two unkicked ones

# Divider anchor: the output edge follows the fin cycle whose source edge is at
# DIVIDER_FIRST_CYCLE + RATIO * m input periods, fixed by the uic start of the deck.
DIVIDER_FIRST_CYCLE = 8
DIVIDER_SETTLE = 0  # output cycles from uic before the first counted one
DIVIDER_KICKS = {
    "xdiv.xcell1.c3": (1.3e-18, (12, 16, 20)),
    "xdiv.xcell1.c2": (1.3e-18, (18, 22)),
    "xdiv.xcell1.x2": (2.5e-18, (18, 24, 30)),
    "xdiv.xcell1.y2": (2.8e-18, (20, 24, 28)),
    "xdiv.xcell1.d2": (1.3e-18, (28, 32)),
    "xdiv.mod1": (4.2e-18, (26, 30, 34)),
    "xdiv.fbn": (3.9e-18, (34, 38)),
    "fbclk": (4.2e-18, (38, 41)),
}
DIVIDER_STEP_S = 1 / (200 * INPUT_HZ)
DIVIDER_EDGE_S = 15e-12  # source rise and fall, as the divider's delay bench
REFERENCE_LEAD_S = 40e-12  # refclk crossing after the anchor, where fbclk crosses at tt
REFERENCE_EDGE_S = 20e-12

# Detector anchor: the reference source edge, with the feedback source edge at the same time.
# rst and rstb end both pump windows alike (kicks on them moved the window difference by under
# 1 fs against 10 to 50 fs on the other nodes), so they are not kicked.
DETECTOR_FIRST_S = 0.5e-9
DETECTOR_SETTLE = 1
DETECTOR_EDGE_S = 20e-12
DETECTOR_STEP_S = 20e-12  # 1/200 of the reference period; every edge of the deck is on the time grid
DETECTOR_KICKS = {
    "xpfd.msup": (1.5e-18, (17, 56)),
    "xpfd.mhup": (1.0e-18, (56,)),
    "xpfd.upb_int": (2.8e-18, (18, 23, 28, 58, 66)),
    "up": (4.2e-18, (26, 30, 67)),
    "upb": (4.2e-18, (31, 72)),
    "xpfd.msdn": (1.5e-18, (17, 56)),
    "xpfd.mhdn": (1.0e-18, (56,)),
    "xpfd.dnb_int": (2.8e-18, (18, 23, 58, 66)),
    "dn": (4.2e-18, (24, 66)),
    "xpfd.armup": (2.1e-18, (40, 48)),
    "xpfd.armdn": (2.1e-18, (40, 48)),
    "xpfd.psup": (1.5e-18, (56, 64)),
    "xpfd.psdn": (1.5e-18, (56, 64)),
}

# TIME GRID
# Spans of offsets, each (start, stop, step), that get a time point at every step in every cycle.
# They cover the kicks and the edges that are read, and in the detector's deck the falling edges
# too, with room for the edges to move with the wire load: at 0.30 fF the detector's edges left
# the first, narrower spans and the unkicked cycles spread by 134 fs. Device noise is taken on a
# grid of GRID_STEP_S from an unkicked cycle.
DIVIDER_STEPS_S = ((6e-12, 46e-12, 1e-12),)
DETECTOR_STEPS_S = ((0.0, 110e-12, 1e-12), (270e-12, 360e-12, 3e-12), (1970e-12, 2060e-12, 3e-12))
GRID_STEP_S = 1e-12


class KickError(RuntimeError):
    """A kick run whose edge shifts can't be read."""


class NoiseInputError(ValueError):
    """Sensitivities or spectra that can't give a timing noise."""


# DECK PARTS

def flatten(table, scale=1.0):
    """Kicks of a table as (node, offset in s, charge in C), in table order."""
    return tuple((node, offset * 1e-12, charge * scale) for node, (charge, offsets) in table.items()
                 for offset in offsets)


def kick_lines(times, nodes, charges, width_s=KICK_WIDTH_S):
    """One PWL current source a node, a triangle of its charge at each of its kick times."""
    lines = []
    for index, node in enumerate(dict.fromkeys(nodes)):
        points = ["0 0"]
        for time, target, charge in sorted(zip(times, nodes, charges)):
            if target == node:
                start = time - width_s / 2
                peak = 2 * charge / width_s
                points += [f"{start:.9e} 0", f"{time:.9e} {peak:.6e}", f"{start + width_s:.9e} 0"]
        lines.append(f"ikick{index} 0 {node} pwl({' '.join(points)})")
    return lines


def grid_line(anchors, offsets):
    """A source of zero volts with a corner at every offset of every cycle.

    Its corners are time points of the transient, so every counted cycle is solved on the same
    steps around its edges whether it is kicked or not, and the kicks' corners fall on them.
    """
    times = sorted({f"{anchor + offset:.9e}" for anchor in anchors for offset in offsets}, key=float)
    return "vgrid grid 0 pwl(0 0 " + " ".join(f"{time} 0" for time in times) + ")"


def grid_offsets(kicks, spans, width_s=KICK_WIDTH_S):
    """Offsets of the time grid: evenly across each (start, stop, step) span, and every kick's corners."""
    offsets = set()
    for start, stop, step in spans:
        offsets |= set(np.round(np.arange(start, stop + step / 2, step), 15))
    for _, offset, _ in kicks:
        offsets |= {round(offset + shift, 15) for shift in (-width_s / 2, 0.0, width_s / 2)}
    return sorted(offsets)


def schedule(kicks, anchors, settle, group=GROUP):
    """Kick of each counted cycle (None where unkicked), with the anchors of those cycles.

    One unkicked cycle leads, and one follows every `group` kicked cycles and the last.
    """
    cycles = [None]
    for start in range(0, len(kicks), group):
        cycles += list(range(start, min(start + group, len(kicks)))) + [None]
    if len(anchors) < settle + len(cycles):
        raise KickError(f"{len(anchors)} cycles for {settle + len(cycles)} in the schedule")
    return cycles, np.asarray(anchors[settle:settle + len(cycles)], dtype=float)


def kicked(kicks, cycles, anchors):
    """Times, nodes and charges of the kicks as the schedule places them."""
    chosen = [(anchor, kicks[k]) for k, anchor in zip(cycles, anchors) if k is not None]
    return ([anchor + kick[1] for anchor, kick in chosen], [kick[0] for _, kick in chosen],
            [kick[2] for _, kick in chosen])


def control(data_file, vectors):
    return [".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data_file} {' '.join(vectors)}", "rusage all", "echo run completed", "quit", ".endc",
            ".end"]


# DIVIDER RUN

DIVIDER_SAVED = ("fin", "fbclk", "xdiv.mod1", "xdiv.mod2", "xdiv.fbn", "xdiv.xcell1.y2", "xdiv.xcell1.c2",
                 "xdiv.xcell1.c3", "xdiv.xcell1.d2", "xdiv.xcell1.x2", "xdiv.xcell1.a3", "xdiv.xcell1.sb")


def divider_anchors(count):
    period = 1 / INPUT_HZ
    return [DIVIDER_EDGE_S / 2 + (DIVIDER_FIRST_CYCLE + RATIO * m) * period for m in range(count)]


def counted_cycles(kicks, group=GROUP):
    """Counted cycles of a schedule: the kicks and the unkicked cycles around their groups."""
    return len(kicks) + 1 + -(-len(kicks) // group)


def divider_deck(header, netlist, kicks, settle=DIVIDER_SETTLE, group=GROUP):
    """The divider at N = 13 from kit inverters, loaded by the detector with its reference running."""
    anchors = divider_anchors(settle + counted_cycles(kicks, group))
    cycles, counted = schedule(kicks, anchors, settle, group)
    times, nodes, charges = kicked(kicks, cycles, counted)
    period = 1 / INPUT_HZ
    code = RATIO - 8
    select = [(code >> k) & 1 for k in range(3)]
    reference_start = anchors[0] + REFERENCE_LEAD_S - REFERENCE_EDGE_S / 2
    stop = anchors[-1] + 60e-12
    vectors = [f"v({node})" for node in DIVIDER_SAVED]
    lines = [
        f"* divider kicks, N = {RATIO}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'divider.spice'}",
        "",
        "* SUPPLIES AND SELECT",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        *(f"vsel{k} sel{k} 0 {'{vdd}' if bit else 0}" for k, bit in enumerate(select)),
        "",
        "* OSCILLATOR EDGES THROUGH KIT INVERTERS",
        f"vclk src 0 pulse(0 {{vdd}} 0 {DIVIDER_EDGE_S:.4g} {DIVIDER_EDGE_S:.4g} "
        f"{period / 2 - DIVIDER_EDGE_S:.9g} {period:.9g})",
        "xdrva VSS VDD src srcb INVx2_ASAP7_75t_R",
        "xdrvb VSS VDD srcb fin INVx4_ASAP7_75t_R",
        "",
        "* DIVIDER INTO THE DETECTOR",
        "xdiv fin sel0 sel1 sel2 fbclk VDD VSS divider",
        "xpfd refclk fbclk up upb dn dnb VDD VSS pfd",
        f"vref refclk 0 pulse(0 {{vdd}} {reference_start:.9g} {REFERENCE_EDGE_S:.3g} {REFERENCE_EDGE_S:.3g} "
        f"{0.5 / REFERENCE_HZ - REFERENCE_EDGE_S:.9g} {1 / REFERENCE_HZ:.9g})",
        "cw_fin fin 0 {cwire}",
        "cw_fbclk fbclk 0 {cwire}",
        "",
        "* CHARGE KICKS",
        *kick_lines(times, nodes, charges),
        grid_line(anchors, grid_offsets(kicks, DIVIDER_STEPS_S)),
        "",
        ".option method=trap",
        ".save " + " ".join(vectors),
        f".tran 1p {stop:.9g} 0 {DIVIDER_STEP_S:.4g} uic",
        *control("kick.dat", vectors),
    ]
    return "\n".join(lines) + "\n", cycles, counted


# DETECTOR RUN

DETECTOR_SAVED = ("ref", "fb", "up", "upb", "dn", "dnb", *(f"xpfd.{node}" for node in (
    "upb_int", "dnb_int", "msup", "msdn", "psup", "psdn", "armup", "armdn", "armupb", "armdnb", "rst", "rstb",
    "paup", "padn", "naup", "nadn", "mhup", "mhdn", "nr")))


def detector_anchors(count):
    return [DETECTOR_FIRST_S + DETECTOR_EDGE_S / 2 + m / REFERENCE_HZ for m in range(count)]


def feedback_pwl(anchors, vdd):
    """Feedback source: one input period high from each anchor, as fbclk is in lock."""
    points = ["0 0"]
    for anchor in anchors:
        start = anchor - DETECTOR_EDGE_S / 2
        points += [f"{start:.9g} 0", f"{start + DETECTOR_EDGE_S:.9g} {vdd:.4g}",
                   f"{start + 1 / INPUT_HZ:.9g} {vdd:.4g}", f"{start + 1 / INPUT_HZ + DETECTOR_EDGE_S:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"


def detector_deck(header, netlist, vdd, kicks, settle=DETECTOR_SETTLE, group=GROUP):
    """Detector with both inputs in phase at 250 MHz, the pump at its code and the filter as load."""
    anchors = detector_anchors(settle + counted_cycles(kicks, group))
    cycles, counted = schedule(kicks, anchors, settle, group)
    times, nodes, charges = kicked(kicks, cycles, counted)
    period = 1 / REFERENCE_HZ
    reference = (f"pulse(0 {{vdd}} {DETECTOR_FIRST_S:.6g} {DETECTOR_EDGE_S:.3g} {DETECTOR_EDGE_S:.3g} "
                 f"{period / 2 - DETECTOR_EDGE_S:.9g} {period:.9g})")
    bits = ["hi" if bit else "lo" for bit in currents.bits(model.cp_code(RATIO, BAND))]
    vectors = [f"v({node})" for node in DETECTOR_SAVED]
    lines = [
        *pumpsim.deck_head("detector kicks, inputs in phase, pump as load", header, netlist),
        *pumpsim.buffered_clocks(reference, feedback_pwl(anchors, vdd)),
        "* DETECTOR, PUMP AND FILTER",
        *pumpsim.detector_pump(bits),
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("ref", "fb", "up", "upb", "dn", "dnb", "vctrl", "vc1")),
        f".ic v(vctrl)={vdd / 2:.4g} v(vc1)={vdd / 2:.4g}",
        ".option rshunt=1e12",
        "",
        "* CHARGE KICKS",
        *kick_lines(times, nodes, charges),
        grid_line(anchors, grid_offsets(kicks, DETECTOR_STEPS_S)),
        "",
        ".option method=trap",
        ".save " + " ".join(vectors),
        f".tran 1p {anchors[-1] + 120e-12:.9g} 0 {DETECTOR_STEP_S:.4g}",
        *control("kick.dat", vectors),
    ]
    return "\n".join(lines) + "\n", cycles, counted


# EDGES

def read_table(path, names):
    """Columns of a wrdata file with the first row of each repeated time kept."""
    table = pumpsim.read_table(path, [f"v({name})" for name in names])
    return {"time": table["time"], **{name: table[f"v({name})"] for name in names}}


def crossings(time, value, level, edge):
    """Times where a trace crosses level, from a cubic through the four samples around each."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    above = value >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    index = index[rising] if edge == "rise" else index[~rising]
    result = []
    for i in index:
        lo, hi = time[i], time[i + 1]
        guess = lo - value[i] * (hi - lo) / (value[i + 1] - value[i])
        if 1 <= i and i + 2 < time.size:
            span = slice(i - 1, i + 3)
            scale = hi - lo
            coefficients = np.polyfit((time[span] - lo) / scale, value[span], 3)
            roots = np.roots(coefficients)
            roots = roots[np.isreal(roots)].real
            roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
            if roots.size == 1:
                guess = lo + roots[0] * scale
        result.append(guess)
    return np.asarray(result)


def first_after(edges, starts, within):
    """First edge after each start and within `within` of it."""
    result = []
    for start in starts:
        chosen = edges[(edges > start) & (edges < start + within)]
        if chosen.size == 0:
            raise KickError(f"no edge within {within * 1e12:.0f} ps after {start * 1e9:.4f} ns")
        result.append(chosen[0])
    return np.asarray(result)


def divider_delays(table, anchors, vdd):
    """Delay of each counted cycle's fbclk rise after its anchor."""
    edges = crossings(table["time"], table["fbclk"], vdd / 2, "rise")
    delays = first_after(edges, anchors, 0.5 / INPUT_HZ) - anchors
    period = np.diff(edges[edges > anchors[0] - 1e-12])
    if np.any(np.abs(period * INPUT_HZ - RATIO) > 0.01):
        raise KickError(f"fbclk does not rise every {RATIO} input cycles in the counted cycles")
    return delays


def detector_offsets(table, anchors, vdd):
    """Up window minus down window of each cycle, less the feedback edge's lag behind the reference.

    The pump's up switch is driven by upb and its down switch by dn, so the windows are read there.
    """
    level = vdd / 2
    time = table["time"]
    within = 0.25 / REFERENCE_HZ
    starts = anchors - 15e-12
    ref = first_after(crossings(time, table["ref"], level, "rise"), starts, within)
    fb = first_after(crossings(time, table["fb"], level, "rise"), starts, within)
    up_on = first_after(crossings(time, table["upb"], level, "fall"), starts, within)
    up_off = first_after(crossings(time, table["upb"], level, "rise"), up_on, within)
    down_on = first_after(crossings(time, table["dn"], level, "rise"), starts, within)
    down_off = first_after(crossings(time, table["dn"], level, "fall"), down_on, within)
    return (up_off - up_on) - (down_off - down_on) - (fb - ref)


def shifts(values, cycles):
    """Shift of each kicked cycle against the mean of the unkicked ones, and the unkicked spread."""
    values = np.asarray(values, dtype=float)
    quiet = np.array([k is None for k in cycles])
    if np.count_nonzero(quiet) < 3:
        raise KickError("fewer than three unkicked cycles")
    reference = values[quiet].mean()
    floor = float(np.std(values[quiet] - reference, ddof=1))
    return values[~quiet] - reference, floor, reference


def sensitivities(kicks, cycles, shift):
    """Impulse sensitivity (s/C) of each kicked node, as (offsets, values) sorted by offset."""
    order = [k for k in cycles if k is not None]
    result = {}
    for position, k in enumerate(order):
        node, offset, charge = kicks[k]
        result.setdefault(node, []).append((offset, shift[position] / charge))
    return {node: tuple(np.array(column) for column in zip(*sorted(pairs))) for node, pairs in result.items()}


def sensitivity_on(grid, offsets, values, step=PAD_S, gap=GAP_S):
    """A node's sensitivity on the bias grid.

    Kicks closer than `gap` belong to one edge of the node, linear between them and falling to zero
    `step` outside the first and last. Edges are added.
    """
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.size == 0 or offsets.size != values.size or not np.all(np.isfinite(values)):
        raise NoiseInputError("a sensitivity needs finite values at its kick offsets")
    result = np.zeros(np.shape(grid))
    for part in np.split(np.arange(offsets.size), np.flatnonzero(np.diff(offsets) > gap) + 1):
        points = np.concatenate([[offsets[part[0]] - step], offsets[part], [offsets[part[-1]] + step]])
        samples = np.concatenate([[0.0], values[part], [0.0]])
        result += np.interp(grid, points, samples, left=0.0, right=0.0)
    return result


# DEVICES

def path_devices(netlist_text, subcircuit, instance, ports, kicked_nodes):
    """Transistors of one instance with a drain or source on a kicked node, terminals named globally.

    ports maps the subcircuit's port names to the nets they meet. Supplies keep their names.
    """
    devices = {}
    for name, (drain, gate, source, bulk, model_name, parameters) in \
            device_noise.subcircuit_devices(netlist_text, subcircuit).items():
        nets = [net if net in ("VDD", "VSS") else ports.get(net, f"{instance}.{net}")
                for net in (drain, gate, source, bulk)]
        if nets[0] in kicked_nodes or nets[2] in kicked_nodes:
            devices[f"{instance.replace('.', '_')}_{name}".lower()] = (*nets, model_name, parameters)
    return devices


def divider_devices(netlist_text, kicked_nodes):
    """Noise devices of the first cell and the output buffer, the path of the compared edge."""
    cell_ports = {"fin": "fin", "modin": "xdiv.mod2", "p": "sel0", "fout": "xdiv.clk2", "modout": "xdiv.mod1"}
    chain_ports = {"fin": "fin", "fbclk": "fbclk", "sel0": "sel0", "sel1": "sel1", "sel2": "sel2"}
    chain = (ROOT / "spice" / "divider.spice").read_text()
    return {**path_devices(netlist_text, "div23", "xdiv.xcell1", cell_ports, kicked_nodes),
            **path_devices(chain, "divider", "xdiv", chain_ports, kicked_nodes)}


def detector_devices(netlist_text, kicked_nodes):
    ports = {net: net for net in ("ref", "fb", "up", "upb", "dn", "dnb")}
    return path_devices(netlist_text, "pfd", "xpfd", ports, kicked_nodes)


def voltage(table, net, times, vdd):
    if net == "VDD":
        return np.full(len(times), vdd)
    if net == "VSS":
        return np.zeros(len(times))
    if net not in table:
        raise KickError(f"node {net} was not saved")
    return np.interp(times, table["time"], table[net])


def copies(devices, table, times, vdd, active):
    """A noise copy of each device at each grid time where it is active, at its terminal voltages."""
    result = []
    for row, (name, (drain, gate, source, bulk, model_name, parameters)) in enumerate(devices.items()):
        levels = [voltage(table, net, times, vdd) for net in (drain, gate, source, bulk)]
        for index in np.flatnonzero(active[row]):
            result.append({"label": f"{name}_{index}", "model": model_name, "parameters": parameters,
                           "voltages": dict(zip("dgsb", (float(level[index]) for level in levels)))})
    return result


def noise_run(header, copies_list, folder):
    """device_noise's run over the copies, with its run statistics."""
    spectra, log = device_noise.run(header, copies_list, folder)
    return spectra, ngspice.statistics(log)


# ARITHMETIC

def white_sigma(effective, white, step):
    """Edge rms (s) from white noise: the sum over devices of the integral of h^2 S / 2.

    effective is (devices, grid) of h_source - h_drain in s/C, white the one-sided drain current
    noise (A^2/Hz) on the same grid, step the grid spacing (s).
    """
    effective, white = _checked(effective, white)
    return float(np.sqrt(np.sum(effective ** 2 * white / 2) * step))


def flicker_psd(effective, flicker, step):
    """One-sided timing PSD (s^2/Hz) from flicker noise, summed over devices.

    flicker is (devices, grid, frequencies) in A^2/Hz. A slow current moves every edge alike, so
    each device gives the square of the integral of h sqrt(S) over the cycle.
    """
    effective = np.asarray(effective, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim != 3 or flicker.shape[:2] != effective.shape:
        raise NoiseInputError("flicker spectra must be (devices, grid, frequencies) over the sensitivities")
    if not (np.all(np.isfinite(effective)) and np.all(np.isfinite(flicker))) or np.any(flicker < 0):
        raise NoiseInputError("sensitivities and flicker spectra must be finite, spectra not negative")
    amplitude = np.sum(effective[:, :, None] * np.sqrt(flicker), axis=1) * step
    return np.sum(amplitude ** 2, axis=0)


def white_psd(sigma, edge_rate_hz, frequencies_hz):
    """Flat one-sided timing PSD of edges with white jitter sigma at edge_rate_hz."""
    if not (np.isfinite(sigma) and sigma >= 0 and edge_rate_hz > 0):
        raise NoiseInputError("white jitter needs a finite sigma and a positive edge rate")
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if np.any(frequencies_hz > edge_rate_hz / 2):
        raise NoiseInputError("offsets above half the edge rate")
    return np.full(frequencies_hz.shape, 2 * sigma ** 2 / edge_rate_hz)


def _checked(effective, white):
    effective = np.asarray(effective, dtype=float)
    white = np.asarray(white, dtype=float)
    if effective.ndim != 2 or effective.shape != white.shape or effective.size == 0:
        raise NoiseInputError("sensitivities and spectra must be non-empty and of one shape")
    if not (np.all(np.isfinite(effective)) and np.all(np.isfinite(white))) or np.any(white < 0):
        raise NoiseInputError("sensitivities and spectra must be finite, spectra not negative")
    return effective, white


def spectrum_at(frequency, values, frequencies_hz):
    """Log-log interpolation of a positive spectrum onto frequencies_hz."""
    values = np.clip(np.asarray(values, dtype=float), 1e-300, None)
    return np.exp(np.interp(np.log(frequencies_hz), np.log(frequency), np.log(values)))


def integrated_rms(frequencies_hz, psd, low_hz, high_hz):
    """rms (s) of a one-sided timing PSD between two offsets, trapezoids on the given points."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    chosen = (frequencies_hz >= low_hz) & (frequencies_hz <= high_hz)
    if np.count_nonzero(chosen) < 2 or not np.all(np.isfinite(psd[chosen])):
        raise NoiseInputError("the band holds fewer than two finite points")
    f, s = frequencies_hz[chosen], psd[chosen]
    return float(np.sqrt(np.sum(np.diff(f) * (s[1:] + s[:-1]) / 2)))


# ESTIMATE

FLOOR_SHARE = 0.1  # largest unkicked spread against the rms shift of the kicks
LOW_HZ, HIGH_HZ = 10e3, 125e6


def add_statistics(total, part):
    for key in STATISTICS:
        total[key] = total.get(key, 0.0) + float(part[key])
    return total


def kick_run(text, cycles, anchors, kicks, folder, saved, read):
    """Run one kick deck and return its shifts, sensitivities, floor and data."""
    folder = pathlib.Path(folder)
    (folder / "kick.dat").unlink(missing_ok=True)
    log = ngspice.run(text, folder, "kick")
    data = read_table(folder / "kick.dat", saved)
    shift, floor, reference = shifts(read(data, anchors), cycles)
    scale = float(np.sqrt(np.mean(shift ** 2)))
    if not floor < FLOOR_SHARE * scale:
        raise KickError(f"unkicked spread {floor * 1e15:.3g} fs against an rms shift of {scale * 1e15:.3g} fs")
    return {"kicks": kicks, "cycles": cycles, "shift_s": shift, "floor_s": floor, "rms_shift_s": scale,
            "h": sensitivities(kicks, cycles, shift), "data": data,
            "quiet_anchor_s": float(anchors[cycles.index(None)]), "statistics": ngspice.statistics(log)}


def group_noise(header, folder, devices, run, vdd, frequencies_hz):
    """Edge sigma (white) and one-sided timing PSD of one group from its kick run and .noise."""
    offsets = np.concatenate([values[0] for values in run["h"].values()])
    grid = np.arange(offsets.min() - PAD_S, offsets.max() + PAD_S + GRID_STEP_S / 2, GRID_STEP_S)
    node_h = {node: sensitivity_on(grid, *values) for node, values in run["h"].items()}
    zero = np.zeros(grid.size)
    effective = np.array([node_h.get(source, zero) - node_h.get(drain, zero)
                          for drain, _, source, *_ in devices.values()])
    active = effective != 0
    copies_list = copies(devices, run["data"], run["quiet_anchor_s"] + grid, vdd, active)
    spectra, statistics = noise_run(header, copies_list, folder)
    frequency = spectra["frequency"]
    white = np.zeros(effective.shape)
    flicker = np.zeros((*effective.shape, frequencies_hz.size))
    for row, name in enumerate(devices):
        for index in np.flatnonzero(active[row]):
            spectrum = spectra[f"{name}_{index}"]
            white[row, index] = spectrum_at(frequency, spectrum["white"], [INPUT_HZ])[0]
            flicker[row, index] = spectrum_at(frequency, spectrum["flicker"], frequencies_hz)
    sigma = white_sigma(effective, white, GRID_STEP_S)
    psd = white_psd(sigma, EDGE_RATE_HZ, frequencies_hz) + flicker_psd(effective, flicker, GRID_STEP_S)
    return {"sigma_s": sigma, "psd": psd, "copies": len(copies_list), "statistics": statistics}


def estimate(header, netlist, folder, frequencies_hz):
    """Timing noise of the divider and the detector at the detector's input, one-sided in s^2/Hz.

    An estimate from impulse sensitivity (charge kicks in one transient a block) and device noise
    from .noise at the bias points of an unkicked cycle.
    """
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if frequencies_hz.ndim != 1 or frequencies_hz.size < 2 or not np.all(np.isfinite(frequencies_hz)) \
            or np.any(frequencies_hz <= 0):
        raise NoiseInputError("frequencies_hz must be finite, positive offsets")
    header = pathlib.Path(header).resolve()
    netlist = pathlib.Path(netlist).resolve()
    folder = pathlib.Path(folder)
    vdd = pumpsim.corner(header)["vdd"]
    netlist_text = netlist.read_text()
    totals = {}

    kicks = flatten(DIVIDER_KICKS)
    text, cycles, anchors = divider_deck(header, netlist, kicks)
    divider = kick_run(text, cycles, anchors, kicks, folder / "divider", DIVIDER_SAVED,
                       lambda data, times: divider_delays(data, times, vdd))
    add_statistics(totals, divider["statistics"])

    kicks = flatten(DETECTOR_KICKS)
    text, cycles, anchors = detector_deck(header, netlist, vdd, kicks)
    detector = kick_run(text, cycles, anchors, kicks, folder / "pfd", DETECTOR_SAVED,
                        lambda data, times: detector_offsets(data, times, vdd))
    add_statistics(totals, detector["statistics"])

    groups = {
        "divider": (divider, divider_devices(netlist_text, set(DIVIDER_KICKS))),
        "pfd": (detector, detector_devices(netlist_text, set(DETECTOR_KICKS))),
    }
    sources, sigmas, notes = {}, {}, []
    for name, (run, devices) in groups.items():
        result = group_noise(header, folder / f"{name}_noise", devices, run, vdd, frequencies_hz)
        add_statistics(totals, result["statistics"])
        sources[name] = result["psd"]
        sigmas[name] = result["sigma_s"]
        notes.append(f"{name}: {len(run['kicks'])} kicks, rms shift {run['rms_shift_s'] * 1e15:.3g} fs, "
                     f"unkicked spread {run['floor_s'] * 1e15:.3g} fs; {len(devices)} devices in "
                     f"{result['copies']} noise copies; white sigma {result['sigma_s'] * 1e15:.3g} fs an edge")
    notes += [
        "Estimate from impulse sensitivity (charge kicks in one transient a block) and .noise at the bias "
        "points of an unkicked cycle, schematic. White noise is taken at the carrier.",
        f"Divider: N = {RATIO} at {INPUT_HZ / 1e9:g} GHz from kit inverters, the detector as load with its "
        f"reference running, trap, step {DIVIDER_STEP_S * 1e12:.3g} ps. Detector: both inputs in phase at "
        f"{REFERENCE_HZ / 1e6:g} MHz through kit inverters, pump code {model.cp_code(RATIO, BAND)} and filter as "
        f"load, trap, step {DETECTOR_STEP_S * 1e12:g} ps. Both with a 1 ps time grid over the edges.",
        "Left out: cells 2 and 3 of the divider, whose output the first cell retimes, and the noise on the "
        "modulus and select lines that gate its path; the benches' own clock drivers; the detector's rst and "
        "rstb, which end both pump windows alike; and unkicked nodes beside kicked ones (a3, paup, naup, "
        "armupb and their down-side mirrors), whose sensitivity is taken as zero.",
    ]
    return {"sources": sources, "edge_rms_s": sigmas, **totals, "notes": notes}


# COMMAND LINE

def main(argv=None):
    import argparse

    sys.path.insert(0, str(ROOT / "tools"))
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import cells
    import header as corner_header
    import model_bench

    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "noise" / "divider"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.rundir).resolve() / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header.header(args.corner))
    netlist = cells.write(folder / "cells.spice", model_bench.LEAVES, model_bench.KIT_CELLS)
    frequencies = np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), 41)
    result = estimate(header, netlist, folder, frequencies)
    for name, psd in result["sources"].items():
        print(f"{name}_edge_rms_fs = {result['edge_rms_s'][name] * 1e15:.4g}")
        for offset in (1e4, 1e5, 1e6, 1e7, 1e8):
            print(f"{name}_psd_{offset:.0e}_hz = {np.interp(offset, frequencies, psd):.4g}")
        print(f"{name}_integrated_fs = {integrated_rms(frequencies, psd, LOW_HZ, HIGH_HZ) * 1e15:.4g}")
    total = sum(result["sources"].values())
    print(f"together_integrated_fs = {integrated_rms(frequencies, total, LOW_HZ, HIGH_HZ) * 1e15:.4g}")
    for key in STATISTICS:
        print(f"{key} = {result[key]:.6g}")
    for line in result["notes"]:
        print(f"# {line}")


if __name__ == "__main__":
    main()
