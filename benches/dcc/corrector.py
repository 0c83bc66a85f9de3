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
TEMPLATE = ROOT / "benches" / "dcc" / "dcc.sp"
LEVELS = [ROOT / "spice" / "dcc.spice"]
CELLS = ["bias", "div2", "dcc_alter", "dcc_mux", "clk_buffer", "dcc_detector", "dcc_ota", "dcc_comparator",
         "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
CORRECTOR_CELLS = ["div2", "dcc_alter", "dcc_mux", "clk_buffer", "dcc_detector", "dcc_ota", "dcc_comparator"]

REFCLK_NS = 4.0
MAX_STEP_PS = 4
# At ff and -40 C a 4 ps step stops with "Timestep too small" on the first input clock edges, so that
# corner runs with 3 ps.
CORNER_STEP_PS = {"ff": 3}
EDGE_PS = 20
PRESET_NS = 6 * REFCLK_NS   # the bench's own verr preset
DISABLED_CYCLES = 3         # en low between the untrimmed phase and the trim
WINDOW_NS = 10.0
GUARD_NS = 2.0
SETTLED_PCT = 0.15      # largest duty change between the last two windows of a judged phase
SAVED = ["clkin", "clkout", "xdcc.verr", "xdcc.detect_a", "xdcc.detect_b", "xdcc.stage1", "xdcc.mirror", "cal",
         "swap", "trim0", "trim1", "trim2", "trim3", "trim4", "trim_half", "verr_preset", "en", "cmp_clk",
         "cmp_out", "busy", "done", "fail", "first0", "first1", "first2", "first3"]
CONTROLS = ["cal", "swap", "cmp_clk", "trim0", "trim1", "trim2", "trim3", "trim4", "trim_half", "verr_preset",
            "en"]
PLACEHOLDERS = ["@HEADER@", "@NETLIST@", "@ROOT@", "@DCC@"]
# Nets of benches/dcc/dcc.sp that a corrector port may name
BENCH_NETS = CONTROLS + ["clkin", "vbn", "vbp", "clkout", "count_clk", "cmp_out", "VDD", "VSS"]


class BenchError(RuntimeError):
    """The run did not give a figure that the bench must print."""


# SCHEDULE

def step_for(corner):
    """Largest time step in ps for the named corner."""
    if not corner:
        raise BenchError("no corner name for the time step")
    return CORNER_STEP_PS.get(corner, MAX_STEP_PS)


def package_constant(name):
    text = (ROOT / "rtl" / "revel_pkg.sv").read_text()
    found = re.search(rf"\b{name}\s*=\s*(\d+)", text)
    if not found:
        raise BenchError(f"rtl/revel_pkg.sv sets no {name}")
    return int(found.group(1))


def settle_cycles():
    return package_constant("TRIM_SETTLE_CYCLES")


def preset_cycles():
    """Reference cycles of the sequencer's verr preset after the trim."""
    return package_constant("VERR_PRESET_CYCLES")


# HALF-STEP BIT
# The corrector's trim_half port and the trim module's trim_half output are found here and nowhere else.
# Without the port the bench leaves the net unconnected, and without the output the wrapper holds it low.

def dcc_ports():
    """Ports of the corrector subcircuit in spice/dcc.spice, in order."""
    text = LEVELS[0].read_text()
    found = re.search(r"(?im)^\.subckt\s+dcc\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise BenchError(f"{LEVELS[0]} holds no .subckt dcc")
    return found.group(1).replace("\n+", " ").split()


def half_step_logic():
    """True when rtl/dcc_trim.sv drives a trim_half output."""
    return re.search(r"output\s+logic\s+trim_half\b", RTL[1].read_text()) is not None


def trim_cycles():
    """Reference cycles from the edge that samples start to the edge that raises done, with no end compare.

    The trim module runs alone in Icarus with cmp_out alternating at every strobe, so no pass ends at an
    end code, and the count follows the module and TRIM_SETTLE_CYCLES as they are.
    """
    bench = """`timescale 1ns / 1ps
module trim_length;
  logic clk = 0, rst_n = 0, start = 0, cmp_out = 0;
  logic cmp_clk, dcc_cal, dcc_swap, busy, done, fail;
  logic [4:0] trim;
  integer cycles = 0;
  dcc_trim dut (.clk, .rst_n, .start, .cmp_out, .cmp_clk, .dcc_cal, .dcc_swap, .trim, .busy, .done, .fail);
  always #2 clk = ~clk;
  always @(negedge cmp_clk) cmp_out <= ~cmp_out;
  initial begin
    #5 rst_n = 1;
    @(negedge clk) start = 1;
    @(posedge clk) #0.1 start = 0;
    while (!done && cycles < 1000) begin
      @(posedge clk) #0.1 cycles = cycles + 1;
    end
    $display("trim_cycles = %0d", cycles);
    $finish;
  end
endmodule
"""
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        source = pathlib.Path(folder) / "trim_length.sv"
        source.write_text(bench)
        build = subprocess.run(["iverilog", "-g2012", "-o", str(pathlib.Path(folder) / "trim_length")]
                               + [str(path) for path in RTL] + [str(source)], capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog failed on the trim length bench:\n{build.stdout}{build.stderr}")
        result = subprocess.run(["vvp", "-n", str(pathlib.Path(folder) / "trim_length")], capture_output=True,
                                text=True)
    found = re.search(r"trim_cycles = (\d+)", result.stdout)
    if result.returncode != 0 or not found or int(found.group(1)) >= 1000:
        raise BenchError(f"the trim module did not finish in its length bench:\n{result.stdout}{result.stderr}")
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
    enable_ns: float = None  # refclk edge that raises en and the trim's start, as the sequencer does
    start_ns: float = None   # refclk edge that samples the trim start pulse
    done_ns: float = None    # planned end of the trim, no end-code compares

    @property
    def stop_ns(self):
        return self.phases[-1].stop_ns


def schedule(untrimmed_ns, running, trim=True):
    """Phases: an optional untrimmed one at 50%, en low, the trim, then (duty, length) pairs, the first
    from a preset.

    Every boundary falls on a refclk edge, so the trim module sees whole cycles. The trim phase starts
    on the cycle that raises en, one cycle before the trim module samples start.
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
        plan.enable_ns = time + DISABLED_CYCLES * REFCLK_NS
        plan.start_ns = plan.enable_ns + REFCLK_NS
        plan.done_ns = plan.start_ns + trim_cycles() * REFCLK_NS
        phases.append(Phase("disabled", running[0][0], time, plan.enable_ns, False))
        phases.append(Phase("trim", running[0][0], plan.enable_ns, plan.done_ns, False))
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
    defines = [f"-DVERR_PRESET_CYCLES={preset_cycles()}"] + (["-DTRIM_HALF"] if half_step_logic() else [])
    result = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(pathlib.Path(folder) / name)]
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


def clock_cycles(plan, f_out):
    """Input cycles of each phase, counted as clock_source places them: [(phase name, duty, cycles)]."""
    period = 1e9 / f_out
    time = clock_start_ns(plan, f_out)
    counts = []
    for phase in plan.phases:
        cycles = 0
        while time + period <= phase.stop_ns + 1e-9 or (time < phase.stop_ns and phase is plan.phases[-1]):
            cycles += 1
            time += period
        counts.append((phase.name, phase.input_duty, cycles))
    return counts


def clock_params(plan, f_out):
    """Duty and cycle count of the deck's four input sources: untrimmed, en low and trim with run0, run1
    and run2."""
    counts = clock_cycles(plan, f_out)
    names = [name for name, _, _ in counts]
    if names[:3] != ["untrimmed", "disabled", "trim"] or not 2 <= len(names) - 3 <= 3:
        raise BenchError(f"the deck takes an untrimmed phase, en low, the trim and two or three running phases,"
                         f" not {names}")
    if not counts[1][1] == counts[2][1] == counts[3][1]:
        raise BenchError("en low and the trim must run at the duty of the first running phase")
    sources = [("untrimmed", counts[0][1], counts[0][2]),
               ("run0", counts[3][1], sum(cycles for _, _, cycles in counts[1:4]))]
    sources += [(f"run{index}", duty, cycles) for index, (_, duty, cycles) in enumerate(counts[4:], start=1)]
    if len(sources) == 3:
        # A source with no cycles would run on for ever (ngspice reads np = 0 so), so the unused one gets a
        # single cycle that starts after the run's end.
        sources.append(("run2", sources[-1][1], 1))
    if any(cycles < 1 for _, _, cycles in sources):
        raise BenchError(f"a phase holds no whole input cycle: {sources}")
    return sources


def fill(template, values, placeholders):
    """Template text with every "@NAME@" and every ".param name = value" of values replaced.

    A placeholder or parameter that the template lacks, or a placeholder left over, is an error.
    """
    text = template
    for key, value in placeholders.items():
        if key not in text:
            raise BenchError(f"the deck has no placeholder {key}")
        text = text.replace(key, str(value))
    for name, value in values.items():
        pattern = re.compile(rf"(?m)(^\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)")
        text, count = pattern.subn(lambda found: found.group(1) + str(value), text, count=1)
        if count != 1:
            raise BenchError(f"the deck sets no .param {name}")
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise BenchError(f"placeholders left in the deck: {', '.join(left)}")
    return text


def trim_deck(header, netlist, folder, plan, f_out, step_ps=None):
    """benches/dcc/dcc.sp filled for the plan, with the trim module compiled into folder."""
    if plan.start_ns is None or not plan.phases or plan.phases[0].name != "untrimmed":
        raise BenchError("the trim deck needs an untrimmed phase and the trim")
    compile_trim(folder)
    step_ps = step_ps or MAX_STEP_PS
    values = {"f_out": f"{f_out:.6g}", "max_step": f"{step_ps:g}p", "stop": f"{plan.stop_ns:.6g}n",
              "clock_start": f"{clock_start_ns(plan, f_out):.6g}n", "en_off": f"{plan.phases[0].stop_ns:.6g}n",
              "trim_start": f"{plan.start_ns:.6g}n", "preset_on": "0.5n", "preset_off": f"{0.5 + PRESET_NS:.6g}n"}
    for name, duty, cycles in clock_params(plan, f_out):
        values[f"{name}_duty"] = f"{duty:g}"
        values[f"{name}_cycles"] = str(cycles)
    ports = dcc_ports()
    unknown = [port for port in ports if port not in BENCH_NETS]
    if unknown:
        raise BenchError(f"the bench drives no net for corrector port {', '.join(unknown)}")
    instance = "xdcc " + " ".join(ports) + " dcc"
    placeholders = {"@HEADER@": header, "@NETLIST@": netlist, "@ROOT@": ROOT, "@DCC@": instance}
    return fill(TEMPLATE.read_text(), values, placeholders)


def preset_request(plan, vdd):
    """verr preset pulses that the bench asks for; the wrapper adds its own at the end of the trim."""
    points = ["0 0"]
    for phase in plan.phases:
        if phase.preset and phase.name != "trim" and not (plan.done_ns and phase.start_ns == plan.done_ns):
            start = phase.start_ns
            points.append(f"{start + 0.5:.4f}n 0 {start + 0.52:.4f}n {vdd} {start + 0.5 + PRESET_NS:.4f}n {vdd}"
                          f" {start + 0.52 + PRESET_NS:.4f}n 0")
    return "vpreset_request preset_request 0 pwl(" + " ".join(points) + ")"


def deck(header, netlist, folder, plan, f_out, vdd, extra_lines=(), title="corrector at a fixed code", trim_code=16,
         step_ps=None):
    """Corrector deck at a fixed trim code with the loop closed, for the short checks (no trim module)."""
    if plan.start_ns is not None:
        raise BenchError("a plan with the trim runs on benches/dcc/dcc.sp")
    step_ps = step_ps or MAX_STEP_PS
    levels = {"trim_half": 0, "cal": 0, "swap": 0, "cmp_clk": 0, "en": 1}
    levels.update({f"trim{bit}": (trim_code >> bit) & 1 for bit in range(5)})
    ports = dcc_ports()
    unknown = [port for port in ports if port not in BENCH_NETS]
    if unknown:
        raise BenchError(f"the bench drives no net for corrector port {', '.join(unknown)}")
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
        "* CONTROL BITS THROUGH KIT INVERTERS",
        "* Each source drives its bit inverted, and one kit inverter restores it at the corrector.",
        preset_request(plan, vdd).replace("vpreset_request preset_request", "vverr_preset verr_preset_src"),
        "xverr_preset_b VSS VDD verr_preset_src verr_preset_b INVx2_ASAP7_75t_R",
    ]
    for name in [control for control in CONTROLS if control != "verr_preset"]:
        lines.append(f"v{name}_b {name}_b 0 {'0' if levels[name] else '{vdd}'}")
    for name in CONTROLS:
        lines += [f"x{name} VSS VDD {name}_b {name} INVx2_ASAP7_75t_R", f"cw_{name} {name} 0 {{cwire}}"]
    lines += [
        "",
        "* CORRECTOR, PHY CLOCK-TREE LOAD AND LOGIC INPUTS",
        "xdcc " + " ".join(ports) + " dcc",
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
    if plan.start_ns is not None:
        text = trim_deck(header, netlist, folder, plan, f_out, step_ps)
    else:
        text = deck(header, netlist, folder, plan, f_out, vdd, extra_lines, title, trim_code, step_ps)
    log = ngspice.run(text, folder, "corrector")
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
    """DAC code in whole steps, with the half-step bit as 0.5."""
    code = sum(level(waves, f"trim{bit}", time_s, vdd) << bit for bit in range(5))
    return code + 0.5 * level(waves, "trim_half", time_s, vdd)


def detector_slope(trials):
    """detect_a - detect_b against the trial code in mV a code, a line fitted to each pass and averaged.

    Each value is read 50 ps before its strobe, so the slope reads low by what the detectors have not
    settled within a trial.
    """
    slopes = []
    for swap in (0, 1):
        codes = np.array([trial["code"] for trial in trials if trial["swap"] == swap])
        values = np.array([trial["detect_mv"] for trial in trials if trial["swap"] == swap])
        if np.unique(codes).size >= 2:
            slopes.append(np.polyfit(codes, values, 1)[0])
    if not slopes:
        raise BenchError("no pass tried two codes, so the detector slope is unknown")
    return float(np.mean(slopes))


def trim_figures(waves, plan, vdd):
    """Codes, each trial's decision and detector reading, the loaded code and the trim clock's duty."""
    time = waves["time"]
    strobes = measure.crossings(time, waves["cmp_clk"], vdd / 2, "fall")
    strobes = strobes[strobes > plan.start_ns * 1e-9]
    strobe_rises = measure.crossings(time, waves["cmp_clk"], vdd / 2, "rise")
    # The restoring inverters follow the supply ramp, so edges before the trim's start are no events.
    start = plan.start_ns * 1e-9
    rises = measure.crossings(time, waves["done"], vdd / 2, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise BenchError("the trim module never raised done")
    done = rises[0]
    # done and the last strobe's fall leave on the same refclk edge, in either order
    strobes = strobes[strobes <= done + REFCLK_NS / 2 * 1e-9]
    trials = []
    for strobe in strobes:
        rise = strobe_rises[strobe_rises < strobe][-1]
        index = min(np.searchsorted(time, rise - 50e-12), time.size - 1)
        trials.append({"time_ns": rise * 1e9, "code": code_at(waves, rise - 0.5e-9, vdd),
                       "swap": level(waves, "swap", rise - 0.5e-9, vdd),
                       "cmp_out": level(waves, "cmp_out", strobe - 0.1e-9, vdd),
                       "detect_mv": (waves["xdcc.detect_a"][index] - waves["xdcc.detect_b"][index]) * 1e3})
    after = done + 1e-9
    figures = {
        "trim_done_ns": done * 1e9,
        "trim_steps": len(trials),
        "pass1_code": sum(level(waves, f"first{bit}", after, vdd) << bit for bit in range(4)),
        "trim_code": code_at(waves, after, vdd),
        "trim_fail": level(waves, "fail", after, vdd),
        "detector_slope_mv_per_code": detector_slope(trials),
    }
    if done > (plan.done_ns + 0.5 * REFCLK_NS) * 1e-9:
        raise BenchError(f"the trim ended at {done * 1e9:.1f} ns, after the planned {plan.done_ns:.1f} ns"
                         " (an end-code compare), so the first running phase is short")
    swap_rise = measure.crossings(time, waves["swap"], vdd / 2, "rise")
    swap_rise = swap_rise[swap_rise > start]
    if swap_rise.size == 0:
        raise BenchError("the trim module never swapped the detector gates")
    for name, begin, end in (("trim_clock_duty_pass1_pct", start + 10e-9, swap_rise[0]),
                             ("trim_clock_duty_pass2_pct", swap_rise[0] + 10e-9, done)):
        figures[name] = measure.duty(*measure.window(time, waves["clkout"], begin, end), vdd / 2)
    return figures, trials


def phase_figures(waves, plan, vdd):
    """Duty at the end of every phase, its drift over the last two windows, and the settle time."""
    time = waves["time"]
    figures = {}
    for phase in plan.phases:
        if phase.name in ("disabled", "trim"):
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


def enable_time(waves, plan, vdd):
    """Rise of en on the trim's first cycle, where the sequencer raises dcc_en.

    en must rise exactly once while the corrector is off ahead of the trim, and stay high to the end of
    the first running phase.
    """
    time = waves["time"]
    disabled = next((phase for phase in plan.phases if phase.name == "disabled"), None)
    running = next((phase for phase in plan.phases if phase.name == "run0"), None)
    if disabled is None or running is None or plan.start_ns is None:
        raise BenchError("the plan has no phase with en low ahead of the trim")
    rises = measure.crossings(time, waves["en"], vdd / 2, "rise")
    rises = rises[(rises > disabled.start_ns * 1e-9) & (rises <= plan.start_ns * 1e-9)]
    if rises.size != 1:
        raise BenchError(f"en rose {rises.size} times between {disabled.start_ns:g} and {plan.start_ns:g} ns,"
                         " not once")
    falls = measure.crossings(time, waves["en"], vdd / 2, "fall")
    falls = falls[(falls > rises[0]) & (falls < running.stop_ns * 1e-9)]
    if falls.size:
        raise BenchError(f"en fell at {falls[0] * 1e9:.1f} ns, before the end of the first running phase")
    return rises[0]


def preset_release(waves, done_s, vdd):
    """Fall of the verr preset that follows the trim, which must last VERR_PRESET_CYCLES."""
    time = waves["time"]
    rises = measure.crossings(time, waves["verr_preset"], vdd / 2, "rise")
    falls = measure.crossings(time, waves["verr_preset"], vdd / 2, "fall")
    rises, falls = rises[rises > done_s], falls[falls > done_s]
    if rises.size == 0 or falls.size == 0 or falls[0] < rises[0]:
        raise BenchError("verr preset never set and released after the trim")
    cycles = (falls[0] - rises[0]) / (REFCLK_NS * 1e-9)
    if abs(cycles - preset_cycles()) > 0.25:
        raise BenchError(f"the verr preset after the trim lasted {cycles:.2f} reference cycles, not the"
                         f" {preset_cycles()} of VERR_PRESET_CYCLES")
    return falls[0]


def settle_figures(waves, plan, vdd, done_s):
    """Settling of the first running phase into 50 +-1.5%, timed from the rise of en and from the preset's
    release.

    Every cycle from en's rise counts, the half-rate trim clock among them, and both times end at the start
    of the first cycle after which every cycle of the phase stays within the band.
    """
    enable = enable_time(waves, plan, vdd)
    release = preset_release(waves, done_s, vdd)
    running = next(phase for phase in plan.phases if phase.name == "run0")
    stop = (running.stop_ns - GUARD_NS) * 1e-9
    starts, duties = cycle_duty.cycle_duties(*measure.window(waves["time"], waves["clkout"], enable, stop),
                                             vdd / 2)
    settled = enable + cycle_duty.settle_time(starts, duties, enable, 50.0, 1.5)
    return {"settle_ns": (settled - enable) * 1e9, "settle_from_release_ns": max(settled - release, 0.0) * 1e9}


def power_mw(waves, start_s, stop_s, vdd):
    return -measure.mean(*measure.window(waves["time"], waves["supply"], start_s, stop_s)) * vdd * 1e3
