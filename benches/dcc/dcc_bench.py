#!/usr/bin/env python3
"""Corrector bench: one enable transient of spice/dcc.spice at a given frequency and input duty."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from revel import measure, ngspice  # noqa: E402

OWN_CELLS = ["dcc_alter", "dcc_mux", "clk_buffer", "dcc_detector", "dcc_ota"]
OTHER_CELLS = ["div2", "dcc_comparator"]
VECTORS = ["clkin", "clkout", "xdcc.verr", "xdcc.detect_a", "xdcc.detect_b", "xdcc.stage1", "xdcc.mirror",
           "count_clk", "cmp_out", "cmp_clk"]


def includes():
    lines = []
    for cell in OWN_CELLS:
        lines.append(f".include {ROOT / 'build' / 'netlist' / (cell + '.spice')}")
    missing = [cell for cell in OTHER_CELLS if not (ROOT / "build" / "netlist" / f"{cell}.spice").exists()]
    for cell in OTHER_CELLS:
        if cell not in missing:
            lines.append(f".include {ROOT / 'build' / 'netlist' / (cell + '.spice')}")
    if missing:
        lines.append(f".include {ROOT / 'benches' / 'dcc' / 'standins.spice'}")
    lines.append(f".include {ROOT / 'spice' / 'dcc.spice'}")
    return "\n".join(lines), missing


def trim_steps(args):
    """Trim codes against time in ns, from "code" or "code@ns,code@ns,..."."""
    steps = []
    for item in str(args.trim).split(","):
        code, _, start = item.partition("@")
        steps.append((float(start or 0), int(code)))
    if steps[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(steps, steps[1:])):
        raise SystemExit("trim steps must start at 0 and increase")
    if any(not 0 <= code <= 31 for _, code in steps):
        raise SystemExit("trim codes run from 0 to 31")
    return steps


def level(name, value):
    return f"v{name} {name} 0 {{{'vdd' if value else '0'}}}"


def deck(args, header):
    period = 1.0 / (args.freq * 1e9)
    edge = 15e-12
    # The source pulse is inverted twice on its way in, so its high time is the wanted one.
    high = args.duty / 100.0 * period - edge
    include_text, missing = includes()
    controls = [level("cal", args.cal), level("swap", args.swap)]
    steps = trim_steps(args)
    for bit in range(5):
        points = []
        for index, (start, code) in enumerate(steps):
            value = "{vdd}" if (code >> bit) & 1 else "0"
            if index:
                points.append(f"{start}n {points[-1].split()[-1]} {start + 0.05}n {value}")
            else:
                points.append(f"0 {value}")
        controls.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    if args.preset_until > 0:
        controls.append(f"vverr_preset verr_preset 0 pwl(0 {{vdd}} {args.preset_until}n {{vdd}} "
                        f"{args.preset_until + 0.02}n 0)")
    else:
        controls.append(level("verr_preset", 0))
    controls.append(f"ven en 0 pwl(0 0 {args.enable}n 0 {args.enable + 0.02}n {{vdd}})")
    if args.cmp_period > 0:
        # One short strobe near the end of every step, so the OTA has settled at the trial code.
        controls.append(f"vcmp_clk cmp_clk 0 pulse(0 {{vdd}} {args.cmp_period - 5}n 20p 20p 2n {args.cmp_period}n)")
    else:
        controls.append(level("cmp_clk", 0))
    saves = " ".join(f"v({name})" for name in VECTORS) + " i(vdd_dcc)"
    text = f"""dcc bench {args.freq} GHz input duty {args.duty}%
{header}
{include_text}
.option method=trap

* SUPPLIES
vdd VDD 0 {{vdd}}
vdd_dcc VDD_DCC 0 {{vdd}}
vss VSS 0 0

* INPUT CLOCK THROUGH KIT INVERTERS
vsrc src 0 pulse(0 {{vdd}} 0.2n {edge} {edge} {high} {period})
Nsrc1 src_b src VDD VDD pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=1.31e-07 pdej=1.31e-07
Nsrc2 src_b src VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
Nsrc3 clkin src_b VDD VDD pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=2.754e-15 psej=2.62e-07 pdej=6.8e-08
Nsrc4 clkin src_b VSS VSS nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
cw_clkin clkin 0 {{cwire}}

* BIAS
ibp vbp 0 5u
Nbp vbp vbp VDD VDD pmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
ibn VDD vbn 5u
Nbn vbn vbn VSS VSS nmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08

* CONTROLS
{chr(10).join(controls)}

* CORRECTOR AND LOAD
xdcc clkin en cal swap verr_preset cmp_clk trim0 trim1 trim2 trim3 trim4 vbn vbp
+ clkout count_clk cmp_out VDD_DCC VSS dcc
cload clkout 0 40f
cw_count count_clk 0 {{cwire}}
cw_cmp cmp_out 0 {{cwire}}
.save {saves}

.control
tran {args.step}p {args.stop}n 0 {args.step}p{' uic' if args.uic else ''}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dcc.dat {saves.replace('v(', '').replace(')', '').replace('i(vdd_dcc', 'vdd_dcc#branch')}
rusage all
echo run completed
.endc
.end
"""
    return text, missing


def cycle_duty(time, value, vdd):
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    start, stop = rises[:-1], rises[1:]
    position = np.searchsorted(falls, start)
    keep = position < falls.size
    start, stop, fall = start[keep], stop[keep], falls[position[keep]]
    keep = fall < stop
    return start[keep], 100.0 * (fall[keep] - start[keep]) / (stop[keep] - start[keep])


def mean_duty(time, value, vdd, start, stop):
    t, v = measure.window(time, value, start, stop)
    return measure.duty(t, v, vdd / 2)


def trim_report(args, time, data, vdd, stats):
    """clkout duty on the trim clock and the comparator decision for every trim step."""
    steps = trim_steps(args)
    ends = [start for start, _ in steps[1:]] + [args.stop]
    edges = measure.crossings(time, data["cmp_clk"], vdd / 2, "rise") if args.cmp_period > 0 else []
    figures = {}
    for (start, code), end in zip(steps, ends):
        duty = mean_duty(time, data["clkout"], vdd, (end - 25) * 1e-9, (end - 5) * 1e-9)
        strobe = [edge for edge in edges if start * 1e-9 < edge <= end * 1e-9]
        line = f"trim step {start:g} ns: code {code}, swap {args.swap}, clkout duty {duty:.3f}%"
        if strobe:
            before = np.searchsorted(time, strobe[-1] - 50e-12)
            after = min(np.searchsorted(time, strobe[-1] + 3e-9), time.size - 1)
            difference = (data["xdcc.stage1"][before] - data["xdcc.mirror"][before]) * 1e3
            decision = int(data["cmp_out"][after] > vdd / 2)
            line += f", stage1 - mirror {difference:+.1f} mV, cmp_out {decision}"
            figures[f"cmp_out_{code}"] = decision
        print(line)
        figures[f"trim_duty_{code}"] = duty
    print(f"cpu_s = {stats['cpu_s']:.4g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--freq", type=float, default=3.25, help="GHz")
    parser.add_argument("--duty", type=float, default=50.0, help="input duty, percent")
    parser.add_argument("--enable", type=float, default=20.0, help="enable time, ns")
    parser.add_argument("--stop", type=float, default=320.0, help="ns")
    parser.add_argument("--step", type=float, default=2.0, help="largest step, ps")
    parser.add_argument("--trim", default="16", help='code, or steps such as "16@0,4@60"')
    parser.add_argument("--cal", type=int, default=0)
    parser.add_argument("--swap", type=int, default=0)
    parser.add_argument("--preset-until", type=float, default=0.0, help="ns, 0 for no preset")
    parser.add_argument("--cmp-period", type=float, default=0.0, help="ns, 0 holds cmp_clk low")
    parser.add_argument("--name", default=None)
    parser.add_argument("--uic", action="store_true", help="skip the operating point (it fails at ff, -40 C)")
    parser.add_argument("--reuse", action="store_true", help="measure the last run's data again")
    parser.add_argument("--at", action="append", default=[], help="header override name=value")
    args = parser.parse_args(argv)

    name = args.name or f"{args.corner}_{args.freq:g}g_{args.duty:g}"
    folder = ROOT / "build" / "run" / "dcc" / name
    header = subprocess.run([sys.executable, str(ROOT / "tools" / "header.py"), args.corner] + args.at,
                            check=True, capture_output=True, text=True).stdout
    vdd = float([line.split("=")[1] for line in header.splitlines() if line.startswith(".param vdd=")][0])
    text, missing = deck(args, header)
    if args.reuse:
        log = (folder / "dcc.log").read_text()
    else:
        log = ngspice.run(text, folder, name="dcc")
    stats = ngspice.statistics(log)
    data = measure.read_wrdata(folder / "dcc.dat", VECTORS + ["vdd_dcc#branch"])
    time = data["time"]
    enable = args.enable * 1e-9
    stop = args.stop * 1e-9

    if args.cal:
        return trim_report(args, time, data, vdd, stats)

    duty_in = mean_duty(time, data["clkin"], vdd, enable - 10e-9, enable)
    duty_before = mean_duty(time, data["clkout"], vdd, enable - 10e-9, enable)
    duty_after = mean_duty(time, data["clkout"], vdd, stop - 20e-9, stop)
    starts, duties = cycle_duty(time, data["clkout"], vdd)
    after = starts > enable
    outside = np.nonzero(after & (np.abs(duties - 50.0) > 1.5))[0]
    if outside.size and outside[-1] == duties.size - 1:
        settle = float("nan")
    else:
        settle = ((starts[outside[-1] + 1] if outside.size else starts[after][0]) - enable) * 1e9
    t, current = measure.window(time, -data["vdd_dcc#branch"], stop - 20e-9, stop)
    power = measure.mean(t, current) * vdd * 1e3
    t, verr = measure.window(time, data["xdcc.verr"], stop - 20e-9, stop)

    figures = {
        "duty_in_pct": duty_in,
        "duty_before_pct": duty_before,
        "duty_pct": duty_after,
        "settle_ns": settle,
        "verr_v": measure.mean(t, verr),
        "verr_ripple_mv": float(np.ptp(verr) * 1e3),
        "power_mw": power,
        "cpu_s": stats["cpu_s"],
        "points": stats["accepted_points"],
    }
    if missing:
        print(f"stand-ins used for: {', '.join(missing)}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return figures


if __name__ == "__main__":
    main()
