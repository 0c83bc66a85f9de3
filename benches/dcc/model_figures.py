"""Corrector figures for the loop model: duty per trim DAC step and the settling time after enable.

The DAC step comes from operating points of the detectors, since the balance duty is I_B / (I_A + I_B).
The settling time is an estimate from the linearised loop: OTA transconductance at its balanced point,
a detector gain taken from the running output level (OUTPUT_V), and the duty-alter gain from two short
transients at fixed verr, with the detector's own time constant added. The corrector bench measures
the real settling on transistors.
"""
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
from revel import measure as clock, ngspice  # noqa: E402

CODES = [14, 15, 16, 17, 18]
OUTPUT_V = 0.25   # detector output at 50% duty, tt
COMMON_MODE_V = 0.25
VERR_V = [0.41, 0.43]
F_OUT_HZ = 3.25e9
START_ERROR_PCT = 15.0
BAND_PCT = 1.5
DETECTOR_TAU_S = 10e-9
SLOPE_CODES = [15, 16, 17]
TOP_CODE = 31
RIPPLE_V = 0.03   # detector ripple above its mean at the half-rate trim clock, 2.0 GHz
STACK_PROBES = [
    ("source_vds", "v(xdetector.source_a) - v(xdetector.drain_a)"),
    ("source_vdssat", "@n.xdetector.n19[vdssat]"),
    ("switch_vds", "v(xdetector.drain_a) - v(outa)"),
    ("replica_vds", "v(xdetector.source_r) - v(xdetector.vset)"),
    ("replica_vdssat", "@n.xdetector.n18[vdssat]"),
    ("pair_vds", "v(xdetector.pbias) - v(xdetector.amp_tail)"),
    ("pair_vdssat", "@n.xdetector.n63[vdssat]"),
    ("tail_vds", "v(xdetector.amp_tail)"),
    ("tail_vdssat", "@n.xdetector.n17[vdssat]"),
    ("load_vds", "v(VDD) - v(xdetector.pbias)"),
    ("load_vdssat", "@n.xdetector.n73[vdssat]"),
]


def parameter(header_text, name):
    found = re.search(rf"^\.param {name}=(\S+)", header_text, re.M)
    if not found:
        raise clock.MeasureError(f"header sets no {name}")
    return float(found.group(1))


def miller_capacitance(netlist_text, cfactor):
    """The OTA's dominant capacitor, read from its netlist (comp to comp_sw)."""
    body = re.search(r"(?ms)^\.subckt dcc_ota\b.*?^\.ends", netlist_text)
    if not body:
        raise clock.MeasureError("netlist has no dcc_ota")
    found = re.search(r"(?m)^C\S*\s+comp\s+comp_sw\s+\{(\S+)\*cfactor\}", body.group(0))
    if not found:
        raise clock.MeasureError("dcc_ota has no capacitor from comp to comp_sw")
    value = found.group(1).lower().replace("p", "e-12").replace("f", "e-15")
    return float(value) * cfactor


def header_lines(header, netlist):
    return [f".include {header}", f".include {netlist}", "vsupply VDD 0 {vdd}", "vground VSS 0 0",
            "xbias vbn vbp VDD VSS bias", "cw_vbn vbn 0 {cwire}", "cw_vbp vbp 0 {cwire}"]


def detector_deck(header, netlist, vdd, output_v=OUTPUT_V, codes=CODES, half=False, probes=()):
    """Operating points of both detectors with their outputs held at the running level.

    Each source current is the held output's current with the detector steering in, less that with
    it dumping, so the RC's own resistor drops out. With half set, each code is also run with
    trim_half high (names ending in _h). Probes are printed in the steering state of detector A.
    """
    lines = ["* detector currents against trim code"] + header_lines(header, netlist) + [
        "vinp inp 0 0", "vinn inn 0 0", "vswap swap 0 0",
        *(f"vtrim{bit} trim{bit} 0 0" for bit in range(5)), "vtrim_half trim_half 0 0",
        f"vouta outa 0 {output_v}", f"voutb outb 0 {output_v}",
        "xdetector inp inn swap trim0 trim1 trim2 trim3 trim4 trim_half vbn outa outb VDD VSS dcc_detector",
        ".control",
    ]
    for code in codes:
        for suffix in ("", "_h") if half else ("",):
            name = f"{code}{suffix}"
            lines += [f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
            lines += [f"alter vtrim_half dc = {vdd if suffix else 0}"]
            lines += [f"alter vinp dc = {vdd}", "alter vinn dc = 0", "op",
                      f"echo \"a_on_{name} = $&i(vouta)\"", f"echo \"b_off_{name} = $&i(voutb)\""]
            for probe, expression in probes:
                lines += [f"let {probe} = {expression}", f"echo \"{probe}_{name} = $&{probe}\""]
            lines += ["alter vinp dc = 0", f"alter vinn dc = {vdd}", "op",
                      f"echo \"a_off_{name} = $&i(vouta)\"", f"echo \"b_on_{name} = $&i(voutb)\""]
    lines += ["rusage all", "echo run completed", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_currents(log, code):
    """Source currents of detectors A and B at a trim code (or code_h), from a detector_deck log."""
    current_a = echoed(log, f"a_on_{code}") - echoed(log, f"a_off_{code}")
    current_b = echoed(log, f"b_on_{code}") - echoed(log, f"b_off_{code}")
    if current_a <= 0 or current_b <= 0:
        raise clock.MeasureError(f"detector currents at code {code} are not positive")
    return current_a, current_b


def element_value(netlist_text, cell, name, header_text):
    """A passive's value in a cell netlist, with the corner's rfactor and cfactor applied."""
    body = re.search(rf"(?ms)^\.subckt {cell}\b.*?^\.ends", netlist_text)
    found = body and re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+\{{(\S+)\}}", body.group(0))
    if not found:
        raise clock.MeasureError(f"{cell} has no {name}")
    scale = {"meg": 1e6, "k": 1e3, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    expression = re.sub(r"(\d+(?:\.\d+)?)(meg|k|f|p|n|u)\b",
                        lambda m: f"({m.group(1)}*{scale[m.group(2)]})", found.group(1).lower())
    factors = {key: parameter(header_text, key) for key in ("rfactor", "cfactor")}
    if not re.fullmatch(r"[\d.e*/()+\-a-z]*", expression) or set(re.findall(r"[a-z]+", expression)) - {"e", *factors}:
        raise clock.MeasureError(f"{cell} {name} has an unreadable value {found.group(1)}")
    return float(eval(expression, {"__builtins__": {}}, factors))


def detector_figures(header, netlist, folder):
    """Detector slope in mV of detect_a - detect_b a code, the half step and the stack's headroom.

    Each detector output is held at its running level at 50% duty, half its source current times R5.
    The stack is probed at the top code with the output held at that code's level plus the ripple.
    """
    folder = pathlib.Path(folder)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    header_text, netlist_text = header.read_text(), netlist.read_text()
    vdd = parameter(header_text, "vdd")
    resistance = element_value(netlist_text, "dcc_detector", "R5", header_text)
    capacitance = element_value(netlist_text, "dcc_detector", "C2", header_text)
    totals = {"accepted_points": 0.0, "newton_iterations": 0.0, "cpu_s": 0.0}

    # running level
    log = ngspice.run(detector_deck(header, netlist, vdd, OUTPUT_V, [16]), folder / "level", "detector")
    add_operating_point(totals, log)
    output_v = 0.5 * resistance * detector_currents(log, 16)[0]
    log = ngspice.run(detector_deck(header, netlist, vdd, output_v, [16]), folder / "level", "detector")
    add_operating_point(totals, log)
    output_v = 0.5 * resistance * detector_currents(log, 16)[0]

    # slope and half step
    log = ngspice.run(detector_deck(header, netlist, vdd, output_v, SLOPE_CODES, half=True), folder / "slope",
                      "detector")
    add_operating_point(totals, log)
    current = {name: detector_currents(log, name)[0] for name in ("15", "16", "17", "16_h")}
    step = (current["17"] - current["15"]) / 2

    # headroom at the top code
    top_v = 0.5 * resistance * (current["16"] + (TOP_CODE - 16) * step) + RIPPLE_V
    log = ngspice.run(detector_deck(header, netlist, vdd, top_v, [TOP_CODE], probes=STACK_PROBES),
                      folder / "headroom", "detector")
    add_operating_point(totals, log)
    # The steering switch is driven fully on, so it sits in its linear region and only its drop is kept.
    margins = {"switch_drop_mv": 1e3 * echoed(log, f"switch_vds_{TOP_CODE}")}
    for device in ("source", "replica", "pair", "tail", "load"):
        vds = echoed(log, f"{device}_vds_{TOP_CODE}")
        margins[f"{device}_margin_mv"] = 1e3 * (abs(vds) - echoed(log, f"{device}_vdssat_{TOP_CODE}"))
    return {
        "detector_slope_mv_per_code": 1e3 * 0.5 * resistance * step,
        "half_step_lsb": (current["16_h"] - current["16"]) / step,
        "detector_output_v": output_v,
        "detector_top_v": top_v,
        "detector_current_ua": 1e6 * current["16"],
        "detector_tau_ns": 1e9 * resistance * capacitance,
        **margins,
        **totals,
    }


def ota_deck(header, netlist, vdd, differential):
    """OTA with stage1 held at its mirror gate; the held current over the input step is gm."""
    lines = ["* OTA transconductance at balance"] + header_lines(header, netlist) + [
        f"vina ina 0 {COMMON_MODE_V}", f"vinb inb 0 {COMMON_MODE_V}",
        "ven en 0 {vdd}", "vcal cal 0 0", "vcalb calb 0 {vdd}", "vpreset preset 0 0", "vstrobe strobe 0 0",
        "xota ina inb en cal calb preset strobe vbp verr stage1 mirror VDD VSS dcc_ota",
        "* the held stage1 follows the mirror gate, so the output current is the pair's difference",
        "ehold stage1 0 mirror 0 1",
        ".control",
        f"alter vinb dc = {COMMON_MODE_V + differential / 2}", f"alter vina dc = {COMMON_MODE_V - differential / 2}",
        "op", "echo \"held_plus = $&i(ehold)\"",
        f"alter vinb dc = {COMMON_MODE_V - differential / 2}", f"alter vina dc = {COMMON_MODE_V + differential / 2}",
        "op", "echo \"held_minus = $&i(ehold)\"",
        "rusage all", "echo run completed", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def alter_deck(header, netlist, verr):
    """Duty-alter, mux and buffer at a fixed verr, driven at 50% through kit inverters."""
    period = 1.0 / F_OUT_HZ
    lines = [f"* duty-alter gain at verr {verr} V"] + header_lines(header, netlist) + [
        f"vsource source 0 pulse(0 {{vdd}} 0.1n 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
        "xsourcea VSS VDD source source_b INVx2_ASAP7_75t_R",
        "xsourceb VSS VDD source_b clkin INVx4_ASAP7_75t_R",
        "cw_source source 0 {cwire}", "cw_source_b source_b 0 {cwire}", "cw_clkin clkin 0 {cwire}",
        f"vverr verr 0 {verr}", "vcal cal 0 0",
        "xalter clkin verr altered VDD VSS dcc_alter",
        "xmux altered trim_clk cal buffer_in cal_b VDD VSS dcc_mux",
        "vtrim_clk trim_clk 0 0",
        "xbuffer buffer_in clkout clkout_n VDD VSS clk_buffer",
        "cload clkout 0 40f",
        "cw_altered altered 0 {cwire}", "cw_buffer_in buffer_in 0 {cwire}", "cw_cal_b cal_b 0 {cwire}",
        "cw_clkout_n clkout_n 0 {cwire}",
        ".option method=trap",
        ".save v(clkout)",
        f".tran 1p {0.1e-9 + 14 * period:.6g} 0 4p uic",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata alter.dat v(clkout)",
        "rusage all", "echo run completed", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def echoed(log, name):
    found = re.search(rf"^{name} = (\S+)", log, re.M)
    if not found:
        raise clock.MeasureError(f"run printed no {name}")
    return float(found.group(1))


def add(totals, log):
    for key, value in ngspice.statistics(log).items():
        totals[key] += value


def add_operating_point(totals, log):
    """Totals for a deck of operating points only, whose Newton iterations are not transient ones."""
    add(totals, log)
    found = re.findall(r"Total iterations\s*=\s*(\d+)", log)
    if not found:
        raise clock.MeasureError("run printed no iteration count (rusage all missing?)")
    totals["newton_iterations"] += float(found[-1])


def measure_figures(header, netlist, folder):
    folder = pathlib.Path(folder)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    header_text = header.read_text()
    vdd = parameter(header_text, "vdd")
    totals = {"accepted_points": 0.0, "newton_iterations": 0.0, "cpu_s": 0.0}

    log = ngspice.run(detector_deck(header, netlist, vdd), folder, "detector")
    add(totals, log)
    balance = {}
    for code in CODES:
        current_a, current_b = detector_currents(log, code)
        balance[code] = current_b / (current_a + current_b)
    steps = [100.0 * (balance[a] - balance[b]) for a, b in zip(CODES, CODES[1:])]
    dac_step = sum(steps) / len(steps)
    detector_gain = 4 * OUTPUT_V   # differential volts for 100% of duty, both outputs at OUTPUT_V at 50%

    differential = 2e-3
    log = ngspice.run(ota_deck(header, netlist, vdd, differential), folder, "ota")
    add(totals, log)
    gm = abs(echoed(log, "held_plus") - echoed(log, "held_minus")) / (2 * differential)

    duties = []
    for index, verr in enumerate(VERR_V):
        log = ngspice.run(alter_deck(header, netlist, verr), folder / f"alter{index}", "alter")
        add(totals, log)
        data = clock.read_wrdata(folder / f"alter{index}" / "alter.dat", ["v(clkout)"])
        start = data["time"][-1] - 10 / F_OUT_HZ
        duties.append(clock.duty(*clock.window(data["time"], data["v(clkout)"], start), vdd / 2) / 100.0)
    alter_gain = abs(duties[1] - duties[0]) / (VERR_V[1] - VERR_V[0])

    capacitance = miller_capacitance(pathlib.Path(netlist).read_text(), parameter(header_text, "cfactor"))
    tau = capacitance / (gm * detector_gain * alter_gain)
    settle = DETECTOR_TAU_S + tau * math.log(START_ERROR_PCT / BAND_PCT)
    return {
        "dac_step_pct": dac_step,
        "settle_ns": settle * 1e9,
        "loop_tau_ns": tau * 1e9,
        "ota_gm_us": gm * 1e6,
        "detector_gain_v": detector_gain,
        "alter_gain_per_v": alter_gain,
        **totals,
    }


def measure(header, netlist, folder):
    """Model figures of the corrector at the header's corner."""
    return measure_figures(header, netlist, folder)


def main():
    """Detector figures at one corner from the cell netlists in build/netlist."""
    import argparse
    sys.path.insert(0, str(ROOT / "tools"))
    import header as corner_header
    parser = argparse.ArgumentParser(description="detector slope, half step and stack headroom at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="header override, name=value")
    parser.add_argument("--folder", required=True)
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = dict(item.split("=", 1) for item in args.set)
    (folder / "header.spice").write_text(corner_header.header(args.corner, overrides))
    cells = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("bias", "dcc_detector")]
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    figures = detector_figures(folder / "header.spice", folder / "cells.spice", folder)
    print(f"corner {args.corner} {' '.join(args.set)}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
