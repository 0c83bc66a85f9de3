#!/usr/bin/env python3
"""Whole revel-duty loop on transistors: preset band and control voltage, phase error, lock."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "ring"))
sys.path.insert(0, str(ROOT / "benches" / "cp"))

from revel import measure, ngspice  # noqa: E402
import preset as preset_bench  # noqa: E402
import tuning  # noqa: E402

REFERENCE_HZ = 250e6
LOCK_TOLERANCE_S = 20e-12
LOCK_CYCLES = 10
LEAST_PHASE_ERROR_S = 0.15e-9

# START STATE
# The settling run's feedback lags at the release.
START_PHASE_S = 1.0e-9
BAND_MARGIN_PCT = 3.0
DIVIDER_RATIOS = range(8, 14)

# PRODUCT START
# After the band search the sequencer holds vctrl at the release level, the preset level nearest
# the target in the chosen band, and on one reference edge turns the preset driver off and raises
# cp_en (rtl/band_search.sv finish(), rtl/sequencer.sv). The whole loop from there costs more than
# one CI run may, so the CI run of lock_typical starts TYPICAL_SHARE of the way from the lock
# voltage to that level, with the driver already off, and make loop runs the product's own start.
TYPICAL_SHARE = 0.5
PRESET_LEVELS = {1: "low", 2: "middle", 3: "high"}

# WHOLE-LOOP START
# Only a leading feedback gives the latched detector a known first state: the feedback edges
# before the first reference edge leave dn set, and that edge clears it.
STEP_PHASE_S = -0.2e-9

# A ring still 0.1% fast at the first reference edge acts as a frequency step that the model does
# not see. With the bias, pump and V-to-I started at their operating point (bias_start) and the
# pump held off, the ring in the core at tt was within 0.02% of its 42 ns frequency from 10 ns on.
STEP_ALIGN_AFTER_S = 12e-9

# cp_en stays low while the reference is held, as the sequencer holds it, because a pump that is on
# lets the latched dn drag vctrl down. The sequencer raises it one flip-flop delay after the
# reference edge that ends the preset, and the pump carries its full current from its first pulse.
# The model comparison begins at the first reference edge after the release.
RELEASE_DELAY_S = 50e-12
PUMP_WAKE_S = 0.0
STEP_LONGEST_S = 500e-9

# RUN LENGTH
# The reference is held low until two feedback edges have passed ALIGN_AFTER_S, by which time the
# bias has started. Its first edge is then placed START_PHASE_S before the next feedback edge
# that their spacing predicts. At tt the run stops once lock has held one cycle more than the
# figure needs, and never later than LONGEST_S. At ss and ff it is the first 150 ns.
ALIGN_AFTER_S = 5.0e-9
LONGEST_S = 500e-9
SHORT_RUN_S = 150e-9
WATCH_CYCLES = LOCK_CYCLES + 1
MAX_STEP_S = 3e-12
# At ff the whole loop stopped with 'Timestep too small' within the first 4 ns at 3 ps, with trap,
# with gear and with a 1 ns supply ramp, and ran at 2 ps.
CORNER_MAX_STEP_S = {"ff": 2e-12}
EDGE_S = 20e-12
SUPPLY_START_S = 0.5e-9

STANDIN_DIR = ROOT / "benches" / "loop" / "standins"
SPICE_LEVELS = ["divider", "dcc", "pll_core"]
# The core's single control bits after trim0..4, in port order, as the logic leaves them once the
# corrector runs: gates not swapped, pump on, preset off, error voltage released, corrector on,
# not calibrating, trim comparator clock low.
CONTROL_BITS = {"trim_half": 0, "dcc_swap": 0, "cp_en": 1, "pre0": 0, "pre1": 0, "verr_preset": 0, "dcc_en": 1,
                "dcc_cal": 0, "cmp_clk": 0}
KIT_CELLS = ["TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
SAVED = ["v(refclk)", "v(fbclk)", "v(clkout)", "v(xcore.vctrl)", "v(xcore.tap)", "i(vsupply)"]
STEP_SAVED = SAVED + ["v(xcore.vc1)"]
COST_KEYS = ("accepted_points", "newton_iterations", "cpu_s")

# BIAS START
# Under uic the supply steps from zero at t = 0 and couples through the bias and pump capacitors
# (vbp was kicked to 1.0 V), and from zero the pump's up-source gate slews at about 10 mV/ns for
# 40 ns. The supply and every node of the bias, pump and V-to-I therefore start at the operating
# point of those three blocks alone, at the preset vctrl with the pump disabled and its switches
# open, and the nodes are held there for the first 20 ps by the same sources as in the ring's tuning
# runs. The nodes that other blocks drive are left out.
START_BLOCKS = ("xbias", "xcp", "xvi")
START_NETS = ("vbn", "vbp", "vpr", "vnr")

# Lines that ngspice prints each time a stop condition pauses the run
PAUSE_LINES = re.compile(r"(?im)^.*(condition met: stop|doAnalyses: pause requested|simulation interrupted).*$")


class StartError(RuntimeError):
    """No band holds the target, or the tuning points give no lock voltage."""


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def add_cost(total, part):
    for key in COST_KEYS:
        total[key] = total.get(key, 0) + part[key]
    return total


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


def corner_supply(header):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text())
    if not found:
        raise StartError(f"{header} sets no vdd")
    return float(found[-1])


def signoff_paths(header=None, netlist=None, folder=None):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise StartError("no corner header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST unset)")
    folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    return pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), folder.resolve()


# BAND CHOICE AND LOCK VOLTAGE

def lock_voltage(vctrls, frequencies, target_hz):
    """Control voltage where a band's curve reaches target_hz.

    A quadratic through three points, or the line through two, with the root taken inside
    the span of the points; None when the curve does not reach the target there.
    """
    vctrls = np.asarray(vctrls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctrls.size != frequencies.size or vctrls.size < 2 or not np.all(np.isfinite(frequencies)):
        raise StartError("a lock voltage needs two or more finite tuning points")
    order = np.argsort(vctrls)
    vctrls, frequencies = vctrls[order], frequencies[order]
    if not frequencies.min() <= target_hz <= frequencies.max():
        return None
    degree = 2 if vctrls.size >= 3 else 1
    roots = np.roots(np.polyfit(vctrls, frequencies - target_hz, degree))
    inside = [r.real for r in roots if abs(r.imag) < 1e-9 and vctrls[0] - 1e-6 <= r.real <= vctrls[-1] + 1e-6]
    if not inside:
        return None
    middle = 0.5 * (vctrls[0] + vctrls[-1])
    return float(min(inside, key=lambda root: abs(root - middle)))


def end_margin(f_low, f_high, target_hz):
    """Smaller distance (%) of the target from a band's two end frequencies; negative outside."""
    return 100 * min(target_hz - f_low, f_high - target_hz) / target_hz


def choose_band(frequencies, n, window):
    """The band that the logic's search keeps, given frequencies(band, vctrls) in Hz.

    A three-step binary search at the middle of the window (which stands for the middle preset
    level) keeps each bit whose band is still too slow, then the band is judged at both ends. A band less than BAND_MARGIN_PCT inside is
    compared with its neighbour on the target's side, and the larger end margin is kept.
    Returns (band, margin_pct); StartError when no band's window holds the target.
    """
    target = n * REFERENCE_HZ
    low, high = window
    middle = round(0.5 * (low + high), 4)
    band = 0
    for bit in (4, 2, 1):
        if frequencies(band | bit, [middle])[0] < target:
            band |= bit

    best, best_margin, checked = None, -math.inf, set()
    while band not in checked:
        checked.add(band)
        f_low, f_high = frequencies(band, [low, high])
        margin = end_margin(f_low, f_high, target)
        if margin > best_margin:
            best, best_margin = band, margin
        if margin >= BAND_MARGIN_PCT:
            break
        toward_high = (f_high - target) < (target - f_low)
        neighbour = band + 1 if toward_high else band - 1
        if not 0 <= neighbour <= 7:
            break
        band = neighbour
    if best_margin < 0:
        raise StartError(f"no band's window holds {target / 1e9:.3f} GHz")
    return best, best_margin


def pump_code(n, band):
    """The reset code that the logic loads for N and band, from the model's CP_TABLE."""
    from revel import model
    return model.cp_code(n, band)


def table_name():
    from revel import model
    return os.path.relpath(model.CP_TABLE, ROOT)


def start_state(corner, n, header=None, netlist=None, folder=None, offset_v=0.0,
                phase_s=START_PHASE_S, points=None):
    """Band, pump code, preset control voltage and starting phase error for N at this corner.

    The ring is run through benches/ring/tuning.py at the corner's header (its real loads on
    the tap), the band is the one the logic's search keeps, and the preset lies offset_v from
    the voltage where that band reaches N times the reference (below it when negative). Also returns the lock voltage,
    the tuning points and their cost. Tuning points already measured at this corner can be given
    as points, a dict of frequencies keyed by (band, vctrl); only the missing ones are run.
    """
    # One ngspice run at a time, so that a loop bench holds a single worker of the pool.
    tuning.JOBS = 1
    header, netlist, folder = signoff_paths(header, netlist, folder)
    vdd = corner_supply(header)
    window = tuning.window(vdd)
    if n not in DIVIDER_RATIOS:
        raise StartError(f"N = {n} is outside 8 to 13")
    target = n * REFERENCE_HZ
    points = {(band, round(v, 4)): f for (band, v), f in (points or {}).items()}
    cost = {}

    def frequencies(band, vctrls):
        wanted = [round(v, 4) for v in vctrls if (band, round(v, 4)) not in points]
        if wanted:
            result = tuning.measure(header, netlist, folder / "tuning" / f"band{band}", bands=[band],
                                    vctrl=wanted)
            add_cost(cost, result)
            points.update({(band, v): f for v, f in zip(wanted, result["freq_hz"][band])})
        return [points[band, round(v, 4)] for v in vctrls]

    band, margin = choose_band(frequencies, n, window)
    middle = round(0.5 * (window[0] + window[1]), 4)
    vctrls = [window[0], middle, window[1]]
    lock = lock_voltage(vctrls, frequencies(band, vctrls), target)
    if lock is None:
        raise StartError(f"band {band} does not reach {target / 1e9:.3f} GHz inside its window")
    code = pump_code(n, band)
    return {
        "corner": corner,
        "n": n,
        "band": band,
        "cp_code": code,
        "vctrl": round(lock + offset_v, 4),
        "phase_s": phase_s,
        "lock_vctrl": lock,
        "band_margin_pct": margin,
        "window_v": list(window),
        "band_curve": dict(zip(vctrls, frequencies(band, vctrls))),
        "tuning_points": {f"band{b}_v{v:.3f}": f for (b, v), f in sorted(points.items())},
        **{key: cost.get(key, 0) for key in COST_KEYS},
    }


def release_level(f_low, f_high, target_hz):
    """pre[1:0] that the band search releases from, given the chosen band's frequencies at the low
    and high preset levels: low in the bottom quarter of their span, high in the top quarter."""
    quarter = (f_high - f_low) / 4
    if not quarter > 0:
        raise StartError("the band's frequency does not rise from the low to the high preset level")
    if target_hz < f_low + quarter:
        return 1
    if target_hz + quarter > f_high:
        return 3
    return 2


def preset_levels(header, netlist, folder):
    """The preset driver's three levels on the filter at this corner (V), and the run's cost."""
    result = preset_bench.measure(header, netlist, pathlib.Path(folder) / "preset")
    return list(result["levels_v"]), {key: result[key] for key in COST_KEYS}


def product_state(corner, n, header=None, netlist=None, folder=None, phase_s=STEP_PHASE_S, share=1.0,
                  points=None, levels=None):
    """Start state after the band search: the search's band, its pump code, and vctrl at the release
    level (share 1, the preset driver holding it until the release) or share of the way there from
    the lock voltage (driver off). levels are the driver's low, middle and high levels at this
    corner; the preset run is made when they are not given.
    """
    if not 0 < share <= 1:
        raise StartError(f"the start lies between the lock voltage and the release level, not at share {share}")
    header, netlist, folder = signoff_paths(header, netlist, folder)
    state = start_state(corner, n, header, netlist, folder, offset_v=0.0, phase_s=phase_s, points=points)
    if levels is None:
        levels, cost = preset_levels(header, netlist, folder)
        add_cost(state, cost)
    if len(levels) != 3 or not levels[0] < levels[1] < levels[2]:
        raise StartError(f"the preset levels {levels} are not three rising voltages")
    vctrls, frequencies = zip(*sorted(state["band_curve"].items()))
    fit = np.polyfit(vctrls, frequencies, 2)
    f_low, f_high = np.polyval(fit, levels[0]), np.polyval(fit, levels[2])
    level = release_level(f_low, f_high, n * REFERENCE_HZ)
    level_v = levels[level - 1]
    state.update({
        "release_level": level,
        "preset_v": level_v,
        "vctrl": round(state["lock_vctrl"] + share * (level_v - state["lock_vctrl"]), 4),
        "held": share == 1,
        "share": share,
        "preset_levels_v": list(levels),
    })
    return state


def describe_start(state):
    """One comment line that says where a run started."""
    level = state.get("release_level")
    where = (f"the {PRESET_LEVELS[level]} preset level {state['preset_v']:.4f} V, held until the release"
             if state.get("held") else
             f"{state['vctrl']:.4f} V, {state['share']:g} of the way to the {PRESET_LEVELS[level]} preset level "
             f"{state['preset_v']:.4f} V, driver off" if level else f"{state['vctrl']:.4f} V, driver off")
    return (f"# start: band {state['band']}, pump code {state['cp_code']} ({table_name()}), vctrl at {where}; "
            f"lock voltage from the ring run {state['lock_vctrl']:.4f} V")


# BIAS START

def bias_deck(header, cells, vctrl, cp_code):
    """Operating point of the bias, pump and V-to-I alone, pump disabled, at control voltage vctrl."""
    code = " ".join("VDD" if bit else "VSS" for bit in bits(cp_code, 4))
    lines = [
        "* revel-duty bias, pump and V-to-I operating point",
        f".include {header}",
        f".include {cells}",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        f"vctl vctrl 0 {vctrl}",
        "xbias vbn vbp VDD VSS bias",
        f"xcp VSS VDD VSS VDD {code} VSS vbn vbp vctrl VDD VSS cp",
        "xvi vctrl vbn vpr vnr VDD VSS vi",
        ".control",
        "op",
        "print all",
        "rusage all",
        "echo run completed",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_nodes(log):
    """Node voltages of the bias operating point that a whole-loop deck starts from."""
    nodes = {}
    for name, value in re.findall(r"(?im)^([a-z][\w.]*)\s*=\s*([-+0-9.e]+)\s*$", log):
        name = name.lower()
        if name in START_NETS or name.split(".")[0] in START_BLOCKS:
            nodes[name] = float(value)
    missing = [net for net in (*START_NETS, "xcp.vpa") if net not in nodes]
    if missing:
        raise ngspice.SimulationError(f"the bias operating point lacks {', '.join(missing)}")
    return nodes


def bias_start(header, cells, folder, vctrl, cp_code):
    """Bias, pump and V-to-I node voltages at their operating point, and the run's cost."""
    log = ngspice.run(bias_deck(header, cells, vctrl, cp_code), pathlib.Path(folder) / "bias_start", "bias")
    return bias_nodes(log), ngspice.statistics(log)


def start_lines(nodes, vdd, prefix=""):
    """.ic of the supply and of the given nodes under prefix, and the sources that hold the nodes."""
    return [
        f".ic v(VDD)={vdd:.6g} " + " ".join(f"v({prefix}{net})={value:.6g}" for net, value in nodes.items()),
        *tuning.hold_lines(nodes, prefix),
    ]


# WHOLE-LOOP DECK

def align_lines(vdd, phase_s, align_after=ALIGN_AFTER_S, spacing=None, feedback="v(fbclk)"):
    """Control lines that start the reference with a phase error of phase_s.

    The run pauses on the rising feedback edges after align_after. A positive phase_s (feedback
    lagging) places the first reference edge that long before the next feedback edge, expected
    `spacing` after the last one, or as far after it as the two last edges were apart when
    spacing is None. A negative phase_s places it that long after the last feedback edge.
    """
    half = vdd / 2
    period = 1 / REFERENCE_HZ
    names = ["first_feedback"] if spacing or phase_s <= 0 else ["earlier_feedback", "first_feedback"]
    lines = [f"stop when time > {align_after:.6g}", "run"]
    for name in names:
        lines += [
            "delete all",
            f"stop when {feedback} < {half:.6g}",
            "resume",
            "delete all",
            f"stop when {feedback} > {half:.6g}",
            "resume",
            f"meas tran {name} when {feedback}={half:.6g} rise=last",
        ]
    # The source edge is placed half its rise early, so that its crossing lands on the wanted time.
    if phase_s <= 0:
        lines.append(f"let reference_start = first_feedback + {-phase_s - EDGE_S / 2:.6g}")
    elif spacing:
        lines.append(f"let reference_start = first_feedback + {spacing - phase_s - EDGE_S / 2:.6g}")
    else:
        lines.append(f"let reference_start = 2 * first_feedback - earlier_feedback - {phase_s + EDGE_S / 2:.6g}")
    lines += [
        "delete all",
        f"alter @vref[pulse] = [ 0 {vdd:.6g} $&reference_start {EDGE_S:.4g} {EDGE_S:.4g}"
        f" {period / 2 - EDGE_S:.6g} {period:.6g} ]",
        "echo reference_start = $&reference_start",
    ]
    return lines


def step_lines(vdd, phase_s, align_after=STEP_ALIGN_AFTER_S):
    """Control lines of the phase-step start: the reference lagging the feedback by -phase_s.

    The run pauses on the first rising feedback edge after align_after and places the first
    reference edge -phase_s after it.
    """
    if phase_s >= 0:
        raise ValueError("the phase-step start needs the feedback leading (phase_s < 0)")
    return align_lines(vdd, phase_s, align_after)


def pump_enable_lines(start_s):
    """cp_en from a source that rises at start_s, through two kit inverters."""
    return [
        "* PUMP ENABLE THROUGH KIT INVERTERS",
        f"vpump pumpsrc 0 pulse(0 {{vdd}} {start_s:.6g} {EDGE_S:.4g} {EDGE_S:.4g} 1 2)",
        "xpumpa VSS VDD pumpsrc pumpb INVx2_ASAP7_75t_R",
        "xpumpb VSS VDD pumpb pump_enable INVx2_ASAP7_75t_R",
        "",
    ]


def preset_hold_lines():
    """A hold source, high until the release, through two kit inverters to the net preset_hold."""
    return [
        "* PRESET HOLD THROUGH KIT INVERTERS",
        "* High while the sequencer holds the release level, low from the release on.",
        f"vhold holdsrc 0 pulse({{vdd}} 0 1 {EDGE_S:.4g} {EDGE_S:.4g} 1 2)",
        "xholda VSS VDD holdsrc holdb INVx2_ASAP7_75t_R",
        "xholdb VSS VDD holdb preset_hold INVx2_ASAP7_75t_R",
        "",
    ]


def held_bits(level, low="lo"):
    """pre0 and pre1 nets for a release level held until the release: preset_hold where a bit is set."""
    if level not in PRESET_LEVELS:
        raise StartError(f"no preset level {level!r}")
    return {f"pre{bit}": "preset_hold" if (level >> bit) & 1 else low for bit in (0, 1)}


def release_lines(vdd, source="vpump", delay_s=RELEASE_DELAY_S, hold=None):
    """Control lines that raise the enable source delay_s after the first reference edge, and lower
    the hold source at the same time when one is given."""
    lines = [
        f"let release = reference_start + {delay_s:.4g}",
        f"alter @{source}[pulse] = [ 0 {vdd:.6g} $&release {EDGE_S:.4g} {EDGE_S:.4g} 1 2 ]",
    ]
    if hold:
        lines.append(f"alter @{hold}[pulse] = [ {vdd:.6g} 0 $&release {EDGE_S:.4g} {EDGE_S:.4g} 1 2 ]")
    return lines + ["echo release = $&release"]


def watch_lines(vdd, stop_s, feedback="v(fbclk)"):
    """Control lines that end the run once lock has held WATCH_CYCLES cycles, or at stop_s.

    The run pauses half a period after every reference edge from reference_start on and counts
    the cycles whose last feedback edge lies within the lock tolerance of the last reference
    edge. The bench judges lock from the data afterwards, so this only chooses where to stop.
    A transient that aborts makes resume start a new one from zero, so the watch ends as soon
    as a pause lands well short of its check time. The stop command receives the check time
    rounded to six digits, so a pause may land up to a few picoseconds before it.
    """
    half = vdd / 2
    period = 1 / REFERENCE_HZ
    return [
        "let held = 0",
        "let stalled = 0",
        f"let check = reference_start + {period / 2:.6g}",
        f"while held lt {WATCH_CYCLES}",
        f"  if check gt {stop_s:.6g}",
        "    break",
        "  end",
        "  delete all",
        "  stop when time > $&check",
        "  resume",
        "  let points = length(time)",
        "  let now = time[points - 1]",
        "  let floor = check - 1e-9",
        "  if now lt floor",
        "    let stalled = 1",
        "    break",
        "  end",
        f"  meas tran last_reference when v(refclk)={half:.6g} rise=last",
        f"  meas tran last_feedback when {feedback}={half:.6g} rise=last",
        "  let error = abs(last_feedback - last_reference)",
        f"  if error le {LOCK_TOLERANCE_S:.6g}",
        "    let held = held + 1",
        "  else",
        "    let held = 0",
        "  end",
        f"  let check = check + {period:.6g}",
        "end",
        "echo watch_held = $&held",
        "echo watch_stalled = $&stalled",
        "if stalled eq 0",
        f"  if held lt {WATCH_CYCLES}",
        "    delete all",
        "    resume",
        "  end",
        "end",
    ]


def output_lines(data_file, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {data_file} " + " ".join(vectors),
            "echo run completed", "rusage all"]


def control_block(vdd, phase_s, stop_s, watch):
    """Reference alignment, then the lock watch or a run to stop_s, then the data file."""
    lines = [".control", *align_lines(vdd, phase_s)]
    lines += watch_lines(vdd, stop_s) if watch else ["resume"]
    return lines + output_lines("loop.dat", SAVED) + [".endc"]


def deck(header, cells, n, state, vdd, stop_s, watch, standins=(), control=None, saved=SAVED, driven=None,
         sources=(), max_step_s=None, bias=None):
    tie = {1: "hi", 0: "lo"}
    tied = [tie[b] for b in bits(state["band"], 3) + bits(state["cp_code"], 4) + bits(n - 8, 3) + bits(16, 5)]
    tied += [(driven or {}).get(name, tie[value]) for name, value in CONTROL_BITS.items()]
    period = 1 / REFERENCE_HZ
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
        "* Held low until the control block places its first edge after the first feedback edge.",
        f"vref refsrc 0 pulse(0 {{vdd}} 1 {EDGE_S:.4g} {EDGE_S:.4g} {period / 2 - EDGE_S:.6g} {period:.6g})",
        "xrefa VSS VDD refsrc refb INVx2_ASAP7_75t_R",
        "xrefb VSS VDD refb refclk INVx4_ASAP7_75t_R",
        "",
        *sources,
        "* CONTROL BITS THROUGH TIE CELLS",
        "xtiehi VSS VDD hi TIEHIx1_ASAP7_75t_R",
        "xtielo VSS VDD lo TIELOx1_ASAP7_75t_R",
        "",
        "* CORE AND PHY CLOCK-TREE LOAD",
        "xcore refclk " + " ".join(tied) + " fbclk count_clk cmp_out clkout VDD VSS pll_core",
        "cload clkout 0 40f",
        "",
        "* START",
        "* The whole loop has no operating point, so it starts from uic with the filter at the preset",
        "* and the bias, pump and V-to-I at their own operating point when given. The ring starts with",
        "* one edge in flight, because with every stage node low it ran in its three-edge mode for up",
        "* to 1 ns at ff.",
        f".ic v(xcore.vctrl)={state['vctrl']} v(xcore.vc1)={state['vctrl']} v(xcore.xring.n1)=0 "
        f"v(xcore.xring.n2)={vdd:.6g} v(xcore.xring.n3)=0",
        *(start_lines(bias, vdd, "xcore.") if bias else []),
        ".option method=trap",
        ".save " + " ".join(saved),
        f".tran 1p {stop_s:.6g} 0 {max_step_s or MAX_STEP_S:.4g} uic",
        *(control or control_block(vdd, state["phase_s"], stop_s, watch)),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_paused(deck_text, folder, name):
    """Run a deck whose control block pauses and resumes the transient; returns the log.

    ngspice reports each pause as an interrupted simulation, so those lines are set aside
    before the log is searched for errors. The other checks are those of revel/ngspice.py.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    (folder / f"{name}.sp").write_text(deck_text)
    log_path = folder / f"{name}.log"
    with log_path.open("w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise ngspice.SimulationError(f"ngspice exited {result.returncode}; see {log_path}")
    fatal = ngspice.FATAL.search(PAUSE_LINES.sub("", text))
    if fatal:
        raise ngspice.SimulationError(f"ngspice reported '{fatal.group(0).strip()}'; see {log_path}")
    if "run completed" not in text:
        raise ngspice.SimulationError(f"ngspice did not report 'run completed'; see {log_path}")
    return text


def printed(log, name):
    found = re.findall(rf"(?im)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise ngspice.SimulationError(f"the log has no {name}")
    return float(found[-1])


# ANALYSIS

def reference_edges(time, refclk, level, start=SUPPLY_START_S):
    """Rising reference edges, without the crossings that the supply start makes before `start`."""
    edges = measure.crossings(time, refclk, level, "rise")
    return edges[edges > start]


def analyse(data, vdd, n, preset, stop_s, reference_start=SUPPLY_START_S):
    time = data["time"]
    if time[-1] < 0.999 * stop_s:
        raise ngspice.SimulationError(f"run ended at {time[-1] * 1e9:.1f} ns, short of {stop_s * 1e9:.0f} ns")
    level = vdd / 2
    reference = reference_edges(time, data["v(refclk)"], level, reference_start - 50e-12)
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


def edges_and_trace(data, vdd, reference_start):
    level = vdd / 2
    time = data["time"]
    return {
        "reference_edges_s": reference_edges(time, data["v(refclk)"], level, reference_start - 50e-12),
        "feedback_edges_s": measure.crossings(time, data["v(fbclk)"], level, "rise"),
        "vctrl_trace": {"time_s": time, "vctrl_v": data["v(xcore.vctrl)"], **(
            {"vc1_v": data["v(xcore.vc1)"]} if "v(xcore.vc1)" in data else {})},
    }


# TRANSISTOR RUN

PRINTED = ["locked", "lock_time_ns", "freq_ghz", "freq_error_pct", "phase_error_ps", "worst_phase_error_ps",
           "duty_pct", "vctrl_final_v", "vctrl_offset_mv", "initial_phase_error_ps", "start_freq_error_pct",
           "core_power_mw", "run_ns"]


def check_start(result):
    """A start whose first reference edge came too close to its feedback edge is no phase step."""
    if abs(result["initial_phase_error_ps"]) < LEAST_PHASE_ERROR_S * 1e12:
        raise SystemExit(f"loop: the first reference edge had less than {LEAST_PHASE_ERROR_S * 1e12:.0f} ps "
                         "of phase error")


def start_frequency(feedback, reference_start, n):
    """Ring frequency from the last two feedback edges before the first reference edge."""
    before = np.asarray(feedback)[np.asarray(feedback) < reference_start]
    if before.size < 2:
        raise measure.MeasureError("fewer than two feedback edges before the first reference edge")
    return n / (before[-1] - before[-2])


def run_transistor(header, netlist, folder, corner, n, stop_s=None, state=None, standins=(), watch=True,
                   share=TYPICAL_SHARE):
    """The whole loop on transistors at this corner, from state or from product_state() at share.

    With stop_s None the run lasts STEP_LONGEST_S from the first reference edge at tt and
    SHORT_RUN_S at ss and ff; with watch it ends earlier, once lock has held. A given stop_s is
    the absolute stop time. Returns the printed figures, the start state, the reference and
    feedback edge times, the vctrl trace, the time the pump was enabled, the ring frequency at
    the start and the summed cost of every ngspice run made here (tuning included).
    """
    header, netlist, folder = signoff_paths(header, netlist, folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_supply(header)
    state = state or product_state(corner, n, header, netlist, folder, phase_s=STEP_PHASE_S, share=share)
    cost = {key: state.get(key, 0) for key in COST_KEYS}
    if stop_s is None:
        stop_s = STEP_ALIGN_AFTER_S + 1 / REFERENCE_HZ + (STEP_LONGEST_S if corner == "tt" else SHORT_RUN_S)

    cells_text = netlist.read_text()
    missing = [cell for cell in KIT_CELLS if not re.search(rf"(?im)^\.subckt {cell}\b", cells_text)]
    if missing:
        raise StartError(f"the bench's netlist lacks {', '.join(missing)}")
    cells = folder / "loop_cells.spice"
    cells.write_text(drop_subcircuits(cells_text, set(standins)))

    bias, bias_cost = bias_start(header, cells, folder, state["vctrl"], state["cp_code"])
    add_cost(cost, bias_cost)
    driven, sources = {"cp_en": "pump_enable"}, pump_enable_lines(1)
    held = state.get("held", False)
    if held:
        driven.update(held_bits(state["release_level"]))
        sources += preset_hold_lines()
    control = [".control", *step_lines(vdd, state["phase_s"]), *release_lines(vdd, hold="vhold" if held else None)]
    control += watch_lines(vdd, stop_s) if watch else ["resume"]
    control += output_lines("loop.dat", STEP_SAVED) + [".endc"]
    text = deck(header, cells, n, state, vdd, stop_s, watch, standins, control=control, saved=STEP_SAVED,
                driven=driven, sources=sources, max_step_s=CORNER_MAX_STEP_S.get(corner, MAX_STEP_S), bias=bias)
    log = run_paused(text, folder, "loop")
    add_cost(cost, ngspice.statistics(log))
    reference_start = printed(log, "reference_start")
    pump_start = printed(log, "release")
    if watch and printed(log, "watch_stalled"):
        raise ngspice.SimulationError(f"the transient stopped short of a lock check; see {folder / 'loop.log'}")
    data = measure.read_wrdata(folder / "loop.dat", STEP_SAVED)
    if watch and printed(log, "watch_held") >= WATCH_CYCLES:
        stop_s = data["time"][-1]
    figures = analyse(data, vdd, n, state, stop_s, reference_start)
    figures["run_ns"] = data["time"][-1] * 1e9
    edges = edges_and_trace(data, vdd, reference_start)
    start_hz = start_frequency(edges["feedback_edges_s"], reference_start, n)
    figures["start_freq_error_pct"] = 100 * (start_hz / (n * REFERENCE_HZ) - 1)
    return {**figures, **cost, **edges, "state": state, "stop_s": stop_s, "pump_start_s": pump_start,
            "reference_start_s": reference_start, "start_freq_hz": start_hz}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-ns", type=float, help="absolute stop time (default: lock watch, see run_transistor)")
    parser.add_argument("--standins", default=os.environ.get("LOOP_STANDINS", ""),
                        help="comma-separated blocks replaced by benches/loop/standins (design runs only)")
    parser.add_argument("--share", type=float, default=TYPICAL_SHARE,
                        help="start this share of the way from the lock voltage to the release level "
                             "(1: the product's own start)")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER")
    if not (corner and os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
        raise SystemExit("loop: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER unset)")
    n = int(float(os.environ.get("SIGNOFF_N", "13")))
    stop_s = args.stop_ns * 1e-9 if args.stop_ns else None
    standins = [name for name in args.standins.split(",") if name]

    result = run_transistor(None, None, None, corner, n, stop_s, standins=standins, share=args.share)
    if standins:
        print(f"# stand-ins in this run: {', '.join(standins)} (not a transistor result)")
    print(describe_start(result["state"]))
    for key in [*PRINTED, *COST_KEYS]:
        print(f"{key} = {result[key]:.6g}")
    check_start(result)


if __name__ == "__main__":
    main()
