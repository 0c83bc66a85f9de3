"""Corrector transient with the logic's own trim module in d_cosim, and the figures read from it."""
import dataclasses
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import cycle_duty  # noqa: E402
from revel import measure, ngspice  # noqa: E402

RTL = [ROOT / "rtl" / "revel_pkg.sv", ROOT / "rtl" / "dcc_trim.sv"]
WRAPPER = ROOT / "benches" / "dcc" / "trim_cosim.sv"
LEVELS = [ROOT / "spice" / "dcc.spice"]
CELLS = ["bias", "div2", "dcc_alter", "dcc_mux", "clk_buffer", "dcc_detector", "dcc_ota", "dcc_comparator",
         "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
CORRECTOR_CELLS = ["div2", "dcc_alter", "dcc_mux", "clk_buffer", "dcc_detector", "dcc_ota", "dcc_comparator"]

REFCLK_NS = 4.0
MAX_STEP_PS = 4
# At ff and -40 C a 4 ps step stops with "Timestep too small" on the first input clock edges, so that
# corner runs with 3 ps. At ff and 2.0 GHz 3 ps also stopped, on a comparator strobe of the trim.
CORNER_STEP_PS = {"ff": 3}
FREQUENCY_STEP_PS = {("ff", 2.0e9): 2}
EDGE_PS = 20
PRESET_NS = 6 * REFCLK_NS
WINDOW_NS = 10.0
GUARD_NS = 2.0
SETTLED_PCT = 0.15      # largest duty change between the last two windows of a judged phase
SAVED = ["clkin", "clkout", "xdcc.verr", "cal", "swap", "trim0", "trim1", "trim2", "trim3", "trim4",
         "verr_preset", "busy", "done", "fail", "first0", "first1", "first2", "first3", "cmp_clk", "cmp_out",
         "xdcc.stage1", "xdcc.mirror"]


class BenchError(RuntimeError):
    """The run did not give a figure that the bench must print."""


# SCHEDULE

def step_for(corner, f_out=None):
    """Largest time step in ps for the named corner, and for its f_out where that needs its own."""
    if not corner:
        raise BenchError("no corner name for the time step")
    for (name, frequency), step in FREQUENCY_STEP_PS.items():
        if name == corner and f_out is not None and abs(f_out - frequency) < 1e6:
            return step
    return CORNER_STEP_PS.get(corner, MAX_STEP_PS)


def settle_cycles():
    text = (ROOT / "rtl" / "revel_pkg.sv").read_text()
    found = re.search(r"TRIM_SETTLE_CYCLES\s*=\s*(\d+)", text)
    if not found:
        raise BenchError("rtl/revel_pkg.sv sets no TRIM_SETTLE_CYCLES")
    return int(found.group(1))


@dataclasses.dataclass
class Phase:
    name: str
    input_duty: float   # percent at the source
    start_ns: float
    stop_ns: float
    preset: bool        # verr preset at its start (by the bench, or by the wrapper after trim)


@dataclasses.dataclass
class Schedule:
    """Input duty against time, with the trim once and the running phases after it."""
    phases: list
    start_ns: float = None   # refclk edge that samples the trim start pulse
    done_ns: float = None    # planned end of the trim, no end-code compares

    @property
    def stop_ns(self):
        return self.phases[-1].stop_ns


def schedule(untrimmed_ns, running, trim=True):
    """Phases: an optional untrimmed one at 50%, the trim, then (duty, length) pairs, the first from a preset.

    Every boundary falls on a refclk edge, so the trim module sees whole cycles.
    """
    phases = []
    time = 0.0
    if untrimmed_ns:
        time = REFCLK_NS * round((untrimmed_ns + 2.0) / REFCLK_NS) + 2.0
        phases.append(Phase("untrimmed", 50.0, 0.0, time, True))
    else:
        time = 10.0
    plan = Schedule(phases)
    if trim:
        plan.start_ns = time
        plan.done_ns = time + 8 * (settle_cycles() + 1) * REFCLK_NS
        phases.append(Phase("trim", running[0][0], time, plan.done_ns, False))
        time = plan.done_ns
    for index, (input_duty, length) in enumerate(running):
        stop = time + REFCLK_NS * round(length / REFCLK_NS)
        phases.append(Phase(f"run{index}", input_duty, time, stop, index == 0))
        time = stop
    return plan


# DECK

def saved_vectors(plan):
    return SAVED if plan.start_ns is not None else ["clkin", "clkout", "xdcc.verr", "verr_preset"]


def compile_trim(folder):
    """Build the trim module and its wrapper into folder for d_cosim; returns the vvp name."""
    name = "trim_cosim"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(pathlib.Path(folder) / name)]
                            + [str(path) for path in RTL + [WRAPPER]], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the trim module:\n{result.stdout}{result.stderr}")
    return name


def clock_start_ns(plan, f_out):
    """First input edge: 0.5 ns, or later within one period where 0.5 ns puts input edges on the 1 ns grid.

    refclk has its edges on whole ns and the trim module's outputs follow them by 1 ns. At 2.0 GHz every
    input edge then met one of those edges exactly, and the ff run stopped with "Timestep too small" on two
    such meetings, so the clock is moved to the start that keeps its edges furthest from the grid.
    """
    period = 1e9 / f_out
    duties = sorted({phase.input_duty for phase in plan.phases})
    cycles = np.arange(int(round(REFCLK_NS * f_out / 1e9)))   # one refclk period holds every edge position

    def clearance(start):
        edges = np.concatenate([start + cycles * period] + [start + (cycles + duty / 100.0) * period
                                                            for duty in duties])
        return np.min(np.abs(edges - np.round(edges)))

    if clearance(0.5) > 1e-3:
        return 0.5
    starts = 0.5 + np.arange(0.0, period, 0.0025)
    return float(starts[np.argmax([clearance(start) for start in starts])])


def clock_source(plan, f_out, vdd):
    """PWL points of the input clock, one pulse a cycle at each phase's duty, with 20 ps edges."""
    period = 1e9 / f_out
    edge = EDGE_PS * 1e-3
    points = ["0 0"]
    time = clock_start_ns(plan, f_out)
    for phase in plan.phases:
        while time + period <= phase.stop_ns + 1e-9 or (time < phase.stop_ns and phase is plan.phases[-1]):
            high = phase.input_duty / 100.0 * period
            points.append(f"{time:.5f}n 0 {time + edge:.5f}n {vdd}")
            points.append(f"{time + high:.5f}n {vdd} {time + high + edge:.5f}n 0")
            time += period
    lines = []
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[index:index + 4]))
    return "vsource source 0 pwl(\n" + "\n".join(lines) + ")"


def preset_request(plan, vdd):
    """verr preset pulses that the bench asks for; the wrapper adds its own at the end of the trim."""
    points = ["0 0"]
    for phase in plan.phases:
        if phase.preset and phase.name != "trim" and not (plan.done_ns and phase.start_ns == plan.done_ns):
            start = phase.start_ns
            points.append(f"{start + 0.5:.4f}n 0 {start + 0.52:.4f}n {vdd} {start + 0.5 + PRESET_NS:.4f}n {vdd}"
                          f" {start + 0.52 + PRESET_NS:.4f}n 0")
    return "vpreset_request preset_request 0 pwl(" + " ".join(points) + ")"


def deck(header, netlist, folder, plan, f_out, vdd, extra_lines=(), title="corrector with trim", trim_code=16,
         step_ps=None):
    step_ps = step_ps or MAX_STEP_PS
    cosim = compile_trim(folder) if plan.start_ns is not None else None
    edge = EDGE_PS * 1e-12
    lines = [
        f"* revel-duty {title}, {f_out / 1e9:.4g} GHz",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {path}" for path in LEVELS]
    lines += [
        "",
        "* SUPPLY",
        "* The operating point of the corrector does not converge, so the run ramps the supply from uic.",
        "vsupply VDD 0 pwl(0 0 1n {vdd})",
        "vground VSS 0 0",
        "xbias vbn vbp VDD VSS bias",
        "",
        "* INPUT CLOCK THROUGH KIT INVERTERS",
        clock_source(plan, f_out, vdd),
        "xsourcea VSS VDD source source_b INVx2_ASAP7_75t_R",
        "xsourceb VSS VDD source_b clkin INVx4_ASAP7_75t_R",
        "cw_source source 0 {cwire}",
        "cw_source_b source_b 0 {cwire}",
        "cw_clkin clkin 0 {cwire}",
        "",
        "* REFERENCE THROUGH KIT INVERTERS",
        f"vref refsrc 0 pulse(0 {{vdd}} 2n {edge:.3g} {edge:.3g} {REFCLK_NS / 2 * 1e-9 - edge:.6g}"
        f" {REFCLK_NS * 1e-9:.6g})",
        "xrefa VSS VDD refsrc refb INVx2_ASAP7_75t_R",
        "xrefb VSS VDD refb refclk INVx2_ASAP7_75t_R",
        "cw_refsrc refsrc 0 {cwire}",
        "cw_refb refb 0 {cwire}",
        "cw_refclk refclk 0 {cwire}",
        "",
        "* BENCH CONTROLS",
        f"vrst rst_n 0 pwl(0 0 5n 0 {5 + EDGE_PS * 1e-3}n {{vdd}})",
        "ven en 0 {vdd}",
    ]
    if cosim:
        start = plan.start_ns - REFCLK_NS / 2
        lines += [
            f"vstart start 0 pwl(0 0 {start}n 0 {start + 0.02}n {{vdd}} {start + REFCLK_NS}n {{vdd}}"
            f" {start + REFCLK_NS + 0.02}n 0)",
            preset_request(plan, vdd),
            "",
            "* TRIM MODULE (rtl/dcc_trim.sv) IN ICARUS",
            "abridge_in [refclk rst_n start cmp_out preset_request] [d_refclk d_rst_n d_start d_cmp_out d_preset]"
            " bridge_in",
            "atrim [d_refclk d_rst_n d_start d_cmp_out d_preset] [d_cmp_clk d_cal d_swap d_trim0 d_trim1 d_trim2"
            " d_trim3 d_trim4 d_verr_preset d_busy d_done d_fail d_first3 d_first2 d_first1 d_first0] trim_module",
            "abridge_out [d_cmp_clk d_cal d_swap d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_verr_preset d_busy d_done"
            " d_fail d_first3 d_first2 d_first1 d_first0] [cmp_clk cal swap trim0 trim1 trim2 trim3 trim4"
            " verr_preset busy done fail first3 first2 first1 first0] bridge_out",
            f".model bridge_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
            f".model bridge_out dac_bridge out_low=0 out_high={vdd:.4g} t_rise={edge:.3g} t_fall={edge:.3g}",
            f'.model trim_module d_cosim simulation="ivlng" sim_args=["{cosim}"]',
        ]
    else:
        lines += [
            "",
            "* FIXED TRIM CODE AND CONTROLS",
            *(f"vtrim{bit} trim{bit} 0 {{{'vdd' if (trim_code >> bit) & 1 else '0'}}}" for bit in range(5)),
            "vcal cal 0 0",
            "vswap swap 0 0",
            "vcmp_clk cmp_clk 0 0",
            preset_request(plan, vdd).replace("vpreset_request preset_request", "vverr_preset verr_preset"),
        ]
    lines += [
        "",
        "* CORRECTOR, PHY CLOCK-TREE LOAD AND LOGIC INPUTS",
        "xdcc clkin en cal swap verr_preset cmp_clk trim0 trim1 trim2 trim3 trim4 vbn vbp",
        "+ clkout count_clk cmp_out VDD VSS dcc",
        "cload clkout 0 40f",
        "xcount VSS VDD count_clk count_load INVx2_ASAP7_75t_R",
        "cw_count count_clk 0 {cwire}",
        "cw_count_load count_load 0 {cwire}",
        "cw_cmp cmp_out 0 {cwire}",
        "cw_vbn vbn 0 {cwire}",
        "cw_vbp vbp 0 {cwire}",
    ]
    lines += list(extra_lines)
    saved = saved_vectors(plan)
    lines += [
        "",
        ".option method=trap",
        ".save " + " ".join(f"v({name})" for name in saved) + " i(vsupply)",
        f".tran 1p {plan.stop_ns:.6g}n 0 {step_ps:g}p uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata corrector.dat " + " ".join(f"v({name})" for name in saved) + " i(vsupply)",
        "rusage all",
        "echo run completed",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_data(path, names):
    """The wrdata file, keeping the last row of each time point.

    The d_cosim bridges add event rows at an instant that already has one, so time repeats.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: unreadable row ({error})") from None
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing or not header or header[0].lower() != "time":
        raise BenchError(f"{path}: no vector {', '.join(missing) or 'time'}")
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise BenchError(f"{path}: expected {len(header)} columns and two rows or more")
    time = table[:, 0]
    keep = np.append(time[1:] > time[:-1], True)
    table = table[keep]
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time runs backwards")
    data = {"time": table[:, 0]}
    for name in names:
        data[name] = table[:, columns[name.lower()]]
    return data


def run(header, netlist, folder, plan, f_out, vdd, extra_lines=(), title="corrector with trim", trim_code=16,
        step_ps=None):
    """Simulate the plan; returns the waveforms and the run's statistics."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = ngspice.run(deck(header, netlist, folder, plan, f_out, vdd, extra_lines, title, trim_code, step_ps),
                      folder, "corrector")
    statistics = ngspice.statistics(log)
    names = [f"v({name})" for name in saved_vectors(plan)]
    data = read_data(folder / "corrector.dat", names + ["i(vsupply)"])
    waves = {name[2:-1]: data[name] for name in names}
    waves["time"] = data["time"]
    waves["supply"] = data["i(vsupply)"]
    if waves["time"][-1] < 0.999 * plan.stop_ns * 1e-9:
        raise BenchError(f"run ended at {waves['time'][-1] * 1e9:.1f} ns, short of {plan.stop_ns:.0f} ns")
    return waves, statistics


# FIGURES

def level(waves, name, time_s, vdd):
    index = min(np.searchsorted(waves["time"], time_s), waves["time"].size - 1)
    return int(waves[name][index] > vdd / 2)


def code_at(waves, time_s, vdd):
    return sum(level(waves, f"trim{bit}", time_s, vdd) << bit for bit in range(5))


def trim_figures(waves, plan, vdd):
    """Codes of both passes, each trial's decision, the final code and the trim clock's duty."""
    time = waves["time"]
    strobes = measure.crossings(time, waves["cmp_clk"], vdd / 2, "fall")
    strobes = strobes[strobes > plan.start_ns * 1e-9]
    rises = measure.crossings(time, waves["done"], vdd / 2, "rise")
    if rises.size == 0:
        raise BenchError("the trim module never raised done")
    done = rises[0]
    strobes = strobes[strobes <= done + 1e-12]
    trials = []
    for strobe in strobes:
        trials.append({"time_ns": strobe * 1e9, "code": code_at(waves, strobe - 0.5e-9, vdd),
                       "swap": level(waves, "swap", strobe - 0.5e-9, vdd),
                       "cmp_out": level(waves, "cmp_out", strobe - 0.1e-9, vdd)})
    after = done + 1e-9
    final = code_at(waves, after, vdd)
    first = sum(level(waves, f"first{bit}", after, vdd) << bit for bit in range(4))
    figures = {
        "trim_done_ns": done * 1e9,
        "trim_steps": len(trials),
        "pass1_code": first,
        "pass2_code": final - first - 1,   # the module loads the sum of the pass codes plus one
        "final_code": final,
        "trim_fail": level(waves, "fail", after, vdd),
    }
    swap_rise = measure.crossings(time, waves["swap"], vdd / 2, "rise")
    if swap_rise.size == 0:
        raise BenchError("the trim module never swapped the detector gates")
    start = plan.start_ns * 1e-9
    for name, begin, end in (("trim_clock_duty_pass1_pct", start + 10e-9, swap_rise[0]),
                             ("trim_clock_duty_pass2_pct", swap_rise[0] + 10e-9, done)):
        figures[name] = measure.duty(*measure.window(time, waves["clkout"], begin, end), vdd / 2)
    return figures, trials


def phase_figures(waves, plan, vdd):
    """Duty at the end of every phase, its drift over the last two windows, and the settle time."""
    time = waves["time"]
    figures = {}
    for phase in plan.phases:
        if phase.name == "trim":
            continue
        # The input clock may change up to one cycle before the phase's end, so the window stops short.
        stop = (phase.stop_ns - GUARD_NS) * 1e-9
        window = WINDOW_NS * 1e-9
        last = cycle_duty.window_duty(*measure.window(time, waves["clkout"], stop - window, stop), vdd / 2, vdd)
        before = cycle_duty.window_duty(*measure.window(time, waves["clkout"], stop - 2 * window, stop - window),
                                        vdd / 2, vdd)
        source = measure.duty(*measure.window(time, waves["clkin"], stop - window, stop), vdd / 2)
        figures[phase.name] = {"duty_pct": last, "drift_pct": last - before, "input_duty_pct": source,
                               "verr_v": measure.mean(*measure.window(time, waves["xdcc.verr"], stop - window, stop))}
    return figures


def unsettled(phases, names):
    """The named phases whose duty still moved by more than SETTLED_PCT between their last two windows."""
    missing = [name for name in names if name not in phases]
    if missing:
        raise BenchError(f"no figures for phase {', '.join(missing)}")
    return [name for name in names if not abs(phases[name]["drift_pct"]) <= SETTLED_PCT]


def settle_ns(waves, phase, vdd, release_s):
    """Time from release_s until every later cycle of the phase stays within 50 +-1.5%."""
    time = waves["time"]
    stop = (phase.stop_ns - GUARD_NS) * 1e-9
    starts, duties = cycle_duty.cycle_duties(*measure.window(time, waves["clkout"], release_s, stop), vdd / 2)
    return cycle_duty.settle_time(starts, duties, release_s, 50.0, 1.5) * 1e9


def preset_release(waves, after_s, vdd):
    falls = measure.crossings(waves["time"], waves["verr_preset"], vdd / 2, "fall")
    falls = falls[falls > after_s]
    if falls.size == 0:
        raise BenchError("verr preset never released after the trim")
    return falls[0]


def power_mw(waves, start_s, stop_s, vdd):
    return -measure.mean(*measure.window(waves["time"], waves["supply"], start_s, stop_s)) * vdd * 1e3
