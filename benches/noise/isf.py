"""Impulse sensitivity of the ring from small charge kicks in one transient."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "ring"))

import tuning  # noqa: E402
from revel import measure as clock  # noqa: E402
from revel import ngspice  # noqa: E402

# KICKS
# Each kick is a 2 ps triangle of KICK_C into one node of the first stage, well under 1% of the
# charge that a stage node swings. Kicks go to the three node kinds in turn, each at its own
# phase, so one transient holds PHASES kicks for every node. The corners of the PWL source are
# breakpoints that move the edges by about 30 fs even at zero charge, so the plan runs with both
# signs and a kick's shift is half the difference (doc/notes/noise-ring-isf.md).
KICK_NODES = ("xring.n1", "xring.ps1", "xring.ns1")
KICK_C = 0.1e-15
KICK_WIDTH_S = 2e-12
PHASES = 16

# RUN
# A kick every SPACING cycles. The phase after a kick is read from the tap's rising edges from
# SKIP_AFTER_KICK cycles after it, when the amplitude has returned.
SPACING = 4
SKIP_AFTER_KICK = 1.5
SETTLE_S = 3e-9
SERIES = tuple((node, edge) for node in ("xring.n1", "xring.n2", "xring.n3") for edge in ("rise", "fall"))
BIAS_CYCLES = 2  # cycles before the first kick whose node voltages give the bias points
STEPS_PER_CYCLE = 200
SAVED_NODES = ("xring.n1", "xring.n2", "xring.n3", "xring.ps1", "xring.ns1", "vpr", "vnr",
               "band0", "band1", "band2", "xring.xa1", "xring.yb1", "xring.yc1", "xring.xab1",
               "xring.xac1", "xring.zbc1", "xring.xabc1")


class KickError(RuntimeError):
    """A kick run whose phase steps can't be read."""


def schedule(period_s, kicks=PHASES * len(KICK_NODES)):
    """Kick centre times and nodes: node kinds in turn, phases stepping by 1 / PHASES."""
    times, nodes = [], []
    for index in range(kicks):
        node = KICK_NODES[index % len(KICK_NODES)]
        phase = (index // len(KICK_NODES)) / PHASES
        times.append(SETTLE_S + (index * SPACING + phase) * period_s)
        nodes.append(node)
    return np.array(times), nodes


def kick_lines(times, nodes, charge_c=KICK_C, width_s=KICK_WIDTH_S):
    """One PWL current source a node, a triangle of charge_c at each of its kick times."""
    peak = 2 * charge_c / width_s
    lines = []
    for index, node in enumerate(dict.fromkeys(nodes)):
        points = ["0 0"]
        for time, target in zip(times, nodes):
            if target == node:
                start = time - width_s / 2
                points += [f"{start:.6e} 0", f"{time:.6e} {peak:.6e}", f"{start + width_s:.6e} 0"]
        lines.append(f"ikick{index} 0 {node} pwl({' '.join(points)})")
    return lines


def run(header, netlist, folder, band, vctrl, vdd, bias, period_s, charge_c=KICK_C, kicks=None, temp=None):
    """Run the kicked ring and return its data table and run statistics."""
    kicks = PHASES * len(KICK_NODES) if kicks is None else kicks
    times, nodes = schedule(period_s, kicks)
    stop_s = times[-1] + (SPACING + 1) * period_s if kicks else SETTLE_S + 60 * period_s
    step_s = period_s / STEPS_PER_CYCLE
    vectors = ["v(tap)", *(f"v({node})" for node in SAVED_NODES)]
    control = ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata kick.dat {' '.join(vectors)}"]
    extra = ["", "* CHARGE KICKS", *kick_lines(times, nodes, charge_c)] if kicks else []
    text = tuning.deck(header, netlist, band, vctrl, vdd, bias, stop_s, step_s, temp, extra=extra,
                       saved=vectors, control=control, method="trap")
    folder = pathlib.Path(folder)
    log = ngspice.run(text, folder, "kick")
    table = clock.read_wrdata(folder / "kick.dat", vectors)
    return table, {"times": times, "nodes": nodes, "charge_c": charge_c}, ngspice.statistics(log)


def measure(header, netlist, folder, band, vctrl, vdd, bias, period_s, charge_c=KICK_C, temp=None):
    """Phase steps of the kick plan run with both signs, the positive run's table and the statistics."""
    folder = pathlib.Path(folder)
    runs, totals = {}, dict.fromkeys(("accepted_points", "newton_iterations", "cpu_s"), 0.0)
    for name, sign in (("plus", 1.0), ("minus", -1.0)):
        table, kicks, statistics = run(header, netlist, folder / name, band, vctrl, vdd, bias, period_s,
                                       sign * charge_c, temp=temp)
        for key in totals:
            totals[key] += statistics[key]
        runs[name] = (table, phase_steps(table, vdd / 2, kicks, period_s))
    table, steps = runs["plus"]
    minus = runs["minus"][1]["shift_s"]
    steps = dict(steps, shift_s=(steps["shift_s"] - minus) / 2,
                 breakpoint_rms_s=float(np.sqrt(np.mean(((steps["shift_s"] + minus) / 2) ** 2))))
    kicks = {"times": schedule(period_s)[0], "nodes": schedule(period_s)[1], "charge_c": charge_c}
    return table, steps, kicks, totals


# PHASE STEPS

def phase_steps(table, level, kicks, period_guess_s, series=SERIES):
    """Time shift (s) of the ring's edges across each kick, and the kick's phase (0 to 1).

    The edges of every series (ring node and direction) between kicks are fitted by one common
    period, one intercept for each stretch between kicks and one fixed offset for each series, and
    a kick's shift is the change of intercept across it. The phase is the kick's time after the
    last rise of the first series expected before it, in periods. The tap is not used, because the
    divider's state moves its edges by about 0.1 ps from cycle to cycle.
    """
    kick_times = np.asarray(kicks["times"])
    first = SETTLE_S - BIAS_CYCLES * period_guess_s
    bounds = np.concatenate([[first - 0.5 * period_guess_s], kick_times, [np.inf]])
    rows = []
    for number, (node, edge) in enumerate(series):
        edges = clock.crossings(table["time"], table[f"v({node})"], level, edge)
        for k in range(bounds.size - 1):
            low = bounds[k] + (SKIP_AFTER_KICK * period_guess_s if k else 0.0)
            chosen = np.flatnonzero((edges > low) & (edges < bounds[k + 1] - 0.02 * period_guess_s))
            if chosen.size < 2:
                raise KickError(f"stretch {k} holds {chosen.size} settled edges of {node} ({edge})")
            rows += [(number, k, index, edges[index]) for index in chosen]
    rows = np.array(rows)
    base = rows[(rows[:, 0] == 0), 3].min()
    base_index = rows[(rows[:, 0] == 0), 2].min()
    stretches = bounds.size - 1
    design = np.zeros((rows.shape[0], 1 + stretches + len(series) - 1))
    design[:, 0] = rows[:, 2] - base_index
    design[np.arange(rows.shape[0]), 1 + rows[:, 1].astype(int)] = 1.0
    for number in range(1, len(series)):
        design[rows[:, 0] == number, stretches + number] = 1.0
    target = rows[:, 3] - base
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    period = solution[0]
    intercepts = solution[1:1 + stretches]
    residual = target - design @ solution
    shifts = np.diff(intercepts)
    phases = np.mod((kick_times - base - intercepts[:-1]) / period, 1.0)
    return {"period_s": period, "shift_s": shifts, "phase": phases,
            "residual_rms_s": float(np.sqrt(np.mean(residual ** 2))), "base_s": base + intercepts[0]}


def sensitivity(steps, kicks):
    """Impulse sensitivity h (s/C) of each kicked node at its kick phases, sorted by phase."""
    result = {}
    nodes = np.array(kicks["nodes"])
    for node in dict.fromkeys(kicks["nodes"]):
        chosen = nodes == node
        order = np.argsort(steps["phase"][chosen])
        result[node] = (steps["phase"][chosen][order], steps["shift_s"][chosen][order] / kicks["charge_c"])
    return result


def fourier_fit(phase, value, harmonics):
    """Coefficients of a periodic fit a0 + sum(a_k cos + b_k sin) through the samples."""
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phase), np.sin(2 * np.pi * k * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return coefficients


def fourier_eval(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * k - 1] * np.cos(2 * np.pi * k * phase)
        value += coefficients[2 * k] * np.sin(2 * np.pi * k * phase)
    return value
