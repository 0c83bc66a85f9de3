import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import pumpsim  # noqa: E402

POINTS = 7
CODES = range(1, 16)
VCTRL_LOW_V = 0.20
VCTRL_HEADROOM_V = 0.20
R1_OHM = 8e3


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


# Starting guesses for the pump's loops, as shares of vdd.
NODESET = {"vpu": 0.47, "bout": 0.53, "vset": 0.25, "vnl": 0.47, "vpa": 0.62, "dump": 0.43,
           "bmirror": 0.47, "btail": 0.71, "amirror": 0.64, "atail": 0.14}


def nodeset_line(vdd, vctrl):
    """Starting guesses for the pump's inner nodes and the bias, with rep at vctrl."""
    return (".nodeset " + " ".join(f"v(xcp.{node})={share * vdd:.4g}" for node, share in NODESET.items())
            + f" v(xcp.rep)={vctrl} v(vbn)={0.43 * vdd:.4g} v(vbp)={0.54 * vdd:.4g}")


def sweep_line(vctrls):
    """DC sweep of vctl from the top of the window down to its bottom."""
    # The sweep ends a quarter step past the last point, so rounding can't drop it.
    step = (vctrls[-1] - vctrls[0]) / (len(vctrls) - 1)
    return f"dc vctl {vctrls[-1]:.10g} {vctrls[0] - step / 4:.10g} {-step:.10g}"


def deck(header, netlist, vctrls, codes, vdd):
    # Each sweep runs from the top of the window down, because an operating point at 0.2 V
    # fell back to gmin stepping and cost ten times the rest of the sweep. Sources change
    # with alter, because a reset would reparse the pump for every sweep.
    def level(bit):
        return f"{vdd * bit:.6g}"

    lines = [
        *pumpsim.deck_head("charge pump currents over vctrl", header, netlist, ties=False),
        "* STATIC SWITCH, CODE AND ENABLE LEVELS",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        *(f"vcp{k} cp{k} 0 {{vdd}}" for k in range(4)),
        "ven en 0 {vdd}",
        f"vctl vctrl 0 {vctrls[-1]}",
        "xcp up upb dn dnb cp0 cp1 cp2 cp3 en vbn vbp vctrl VDD VSS cp",
        "* A 1 TOhm shunt on every node lets the fast cold corner's operating points converge, where the",
        "* bias otherwise failed at some codes. It draws under a picoampere.",
        ".option rshunt=1e12",
        nodeset_line(vdd, vctrls[-1]),
        "",
        ".control",
        "set appendwrite",
        "set wr_singlescale",
    ]
    sweep = sweep_line(vctrls)

    def state(upon):
        return [f"alter vup dc = {level(upon)}", f"alter vupb dc = {level(1 - upon)}",
                f"alter vdn dc = {level(1 - upon)}", f"alter vdnb dc = {level(upon)}"]

    for code in codes:
        lines += [f"alter vcp{k} dc = {level(bit)}" for k, bit in enumerate(bits(code))]
        for upon in (1, 0):
            lines += [*state(upon), sweep, "wrdata currents.dat i(vctl)"]
    lines += ["alter ven dc = 0"]
    for upon in (1, 0):
        lines += [*state(upon), sweep, "wrdata currents.dat i(vctl)"]
    lines += ["rusage all", "echo run completed", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tabulate(runs, vctrls, codes):
    """Up and down currents (A) of each code, and the largest disabled leak, from the sweeps.

    Each run is a list of (vctrl, i(vctl)) rows in deck order, from the highest control
    voltage down. ngspice counts a source's current from its positive node through the
    source, so current that the pump pushes into vctrl is positive.
    """
    codes = list(codes)
    if len(runs) != 2 * len(codes) + 2:
        raise pumpsim.BenchError(f"{len(runs)} sweeps where {2 * len(codes) + 2} were run")
    runs = [run[::-1] for run in runs]
    for run in runs:
        if len(run) != len(vctrls) or any(abs(row[0] - v) > 1e-6 for row, v in zip(run, vctrls)):
            raise pumpsim.BenchError("a sweep does not cover the asked control voltages")
    up = {code: [row[1] for row in runs[2 * k]] for k, code in enumerate(codes)}
    down = {code: [-row[1] for row in runs[2 * k + 1]] for k, code in enumerate(codes)}
    leak = max(abs(row[1]) for run in runs[-2:] for row in run)
    return up, down, leak


def mismatch_pct(up, down):
    """Worst signed up/down difference as a share of their mean."""
    worst = 0.0
    for code in up:
        for a, b in zip(up[code], down[code]):
            if a + b <= 0:
                raise pumpsim.BenchError(f"code {code} gives no pump current")
            value = 200 * (a - b) / (a + b)
            if abs(value) > abs(worst):
                worst = value
    return worst


def measure(header, netlist, folder, codes=CODES, points=POINTS):
    """Up and down pump currents of every code over the control window, at DC."""
    conditions = pumpsim.corner(header)
    vdd = conditions["vdd"]
    high = vdd - VCTRL_HEADROOM_V
    vctrls = [round(VCTRL_LOW_V + k * (high - VCTRL_LOW_V) / (points - 1), 6) for k in range(points)]
    codes = list(codes)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "currents.dat").unlink(missing_ok=True)
    _, cost = pumpsim.run(deck(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), vctrls, codes, vdd),
                          folder, "currents")
    runs = pumpsim.blocks(folder / "currents.dat", 2 * len(codes) + 2, 2)
    up, down, leak = tabulate(runs, vctrls, codes)
    middle = len(vctrls) // 2
    step = [(up[code][middle] + down[code][middle]) / 2 / code for code in codes]
    unit = sum(step) / len(step)
    return {
        "vctrl": vctrls,
        "up_a": up,
        "down_a": down,
        "unit_step_a": unit,
        "icp_r1_v": {code: (up[code][middle] + down[code][middle]) / 2 * R1_OHM * conditions["rfactor"]
                     for code in codes},
        "mismatch_pct": mismatch_pct(up, down),
        "disabled_leak_a": leak,
        "vdd": vdd,
        **cost,
    }


def main(argv):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--rundir", default=str(pumpsim.ROOT / "build" / "run" / "pump" / "currents"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.rundir) / args.corner
    header, netlist = pumpsim.stage(args.corner, folder, ["bias", "cp"])
    result = measure(header, netlist, folder)
    print("code " + " ".join(f"{v:>13.3f}" for v in result["vctrl"]))
    for code in result["up_a"]:
        pairs = (f"{u * 1e6:6.2f}/{d * 1e6:6.2f}" for u, d in zip(result["up_a"][code], result["down_a"][code]))
        print(f"{code:4d} " + " ".join(pairs))
    for key in ("unit_step_a", "mismatch_pct", "disabled_leak_a", "cpu_s", "accepted_points", "newton_iterations"):
        print(f"{key} = {result[key]:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
