#!/usr/bin/env python3
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cp"))

import numpy as np  # noqa: E402

import currents  # noqa: E402
import pumpsim  # noqa: E402

REFERENCE_HZ = 250e6
FIRST_EDGE_S = 0.5e-9
EDGES = 3
EDGE_S = 20e-12
MAX_STEP_S = 4e-12
CODE = 11
VCTRLS = (0.25, 0.35, 0.40, 0.45)


def deck(header, netlist, vctrls, code, probes):
    period = 1 / REFERENCE_HZ
    stop = FIRST_EDGE_S + (EDGES - 1) * period + period / 2
    bits = " ".join("hi" if bit else "lo" for bit in currents.bits(code))
    clock = f"pulse(0 {{vdd}} {FIRST_EDGE_S:.6g} {EDGE_S:.3g} {EDGE_S:.3g} {period / 2 - EDGE_S:.6g} {period:.6g})"
    lines = [*pumpsim.deck_head("PFD and pump charge with both inputs in phase, vctrl held", header, netlist),
             f"vclock clock 0 {clock}", ""]
    saved = []

    # ONE DETECTOR AND PUMP FOR EACH CONTROL VOLTAGE
    for index, vctrl in enumerate(vctrls):
        lines += [
            f"xra{index} VSS VDD clock rb{index} INVx2_ASAP7_75t_R",
            f"xrb{index} VSS VDD rb{index} ref{index} INVx2_ASAP7_75t_R",
            f"xfa{index} VSS VDD clock fbb{index} INVx2_ASAP7_75t_R",
            f"xfb{index} VSS VDD fbb{index} fb{index} INVx2_ASAP7_75t_R",
            f"xpfd{index} ref{index} fb{index} up{index} upb{index} dn{index} dnb{index} VDD VSS pfd",
            f"xcp{index} up{index} upb{index} dn{index} dnb{index} {bits} hi vbn vbp vc{index} VDD VSS cp",
            *(f"cw{net}{index} {net}{index} 0 {{cwire}}" for net in ("ref", "fb", "up", "upb", "dn", "dnb")),
            f"vhold{index} vc{index} 0 {vctrl}", "",
        ]
        saved += [f"i(vhold{index})", f"v(up{index})", f"v(dn{index})"]
        saved += [f"v(xcp{index}.{node})" for node in probes]
    lines += [".option rshunt=1e12", *pumpsim.transient_tail(stop, MAX_STEP_S, "inphase.dat", saved)]
    return "\n".join(lines) + "\n", saved


def charges(table, count):
    """Charge (C) into vctrl over each reference period after the first, for every copy."""
    period = 1 / REFERENCE_HZ
    time = table["time"]
    result = []
    for index in range(count):
        # The held source takes what the pump puts into vctrl, so its current enters at +.
        current = table[f"i(vhold{index})"]
        cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
        per_edge = []
        for edge in range(1, EDGES):
            centre = FIRST_EDGE_S + edge * period
            ends = np.interp([centre - period / 2, centre + period / 2], time, cumulative)
            per_edge.append(ends[1] - ends[0])
        result.append(per_edge)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("--vctrl", type=float, nargs="+", default=list(VCTRLS))
    parser.add_argument("--probe", nargs="*", default=["dump", "pout", "nout"])
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "pfd" / "inphase"))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.rundir) / args.corner
    header, netlist = pumpsim.stage(args.corner, folder, ["bias", "pfd", "cp"],
                                    ["TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    (folder / "inphase.dat").unlink(missing_ok=True)
    text, saved = deck(header.resolve(), netlist.resolve(), args.vctrl, args.code, args.probe)
    _, cost = pumpsim.run(text, folder, "inphase")
    table = pumpsim.read_table(folder / "inphase.dat", saved)
    print(f"corner = {args.corner}, code = {args.code}")
    for vctrl, per_edge in zip(args.vctrl, charges(table, len(args.vctrl))):
        print(f"vctrl {vctrl:.3f} V: " + ", ".join(f"{charge * 1e15:+.4f} fC" for charge in per_edge))
    for key in pumpsim.COST_KEYS:
        print(f"{key} = {cost[key]:.6g}")


if __name__ == "__main__":
    main()
