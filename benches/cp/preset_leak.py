import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import pumpsim  # noqa: E402

# vc1 and vctrl over the loop's working window, each swept against the other.
NODE_VOLTAGES = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
TAPS = ("tap_lo", "tap_mid", "tap_hi")


def deck(header, netlist, voltages):
    step = voltages[1] - voltages[0]
    # The sweeps end a quarter step past the last point, so rounding can't drop it.
    sweep = f"{voltages[0]:.6g} {voltages[-1] + step / 4:.6g} {step:.6g}"
    lines = [
        "* preset driver leakage into the filter nodes in code 00",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND IDLE CODE",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "vpre0 pre0 0 0",
        "vpre1 pre1 0 0",
        "",
        "* FILTER NODES",
        f"vvc1 vc1 0 {voltages[0]}",
        f"vvctrl vctrl 0 {voltages[0]}",
        "xpreset pre0 pre1 vctrl vc1 VDD VSS vctrl_preset",
        "",
        ".control",
        "set wr_singlescale",
        f"dc vvc1 {sweep} vvctrl {sweep}",
        "wrdata leak.dat i(vvc1) i(vvctrl) " + " ".join(f"v(xpreset.{tap})" for tap in TAPS),
        "rusage all",
        "echo run completed",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def summarize(rows, voltages):
    """Worst leakage out of vc1 and out of vctrl (A, signed) and the idle tap range (V).

    Rows come in sweep order, vc1 fastest. ngspice counts a source's current from its positive
    node through the source, so current that the driver draws from a filter node is negative
    and is reported as a positive leak.
    """
    rows = np.asarray(rows, dtype=float)
    count = len(voltages)
    if rows.ndim != 2 or rows.shape != (count * count, 3 + len(TAPS)):
        raise pumpsim.BenchError(f"leak sweep has shape {rows.shape}, expected {count * count} rows of "
                                 f"{3 + len(TAPS)} columns")
    grid = np.array([[vc1, vctrl] for vctrl in voltages for vc1 in voltages])
    if np.max(np.abs(rows[:, 0] - grid[:, 0])) > 1e-6:
        raise pumpsim.BenchError("the sweep does not cover the asked node voltages")
    found = {}
    for name, column in (("vc1", 1), ("vctrl", 2)):
        leak = -rows[:, column]
        worst = int(np.argmax(np.abs(leak)))
        found[f"{name}_leak_a"] = float(leak[worst])
        found[f"{name}_leak_at_v"] = [float(value) for value in grid[worst]]
    taps = rows[:, 3:]
    found["idle_tap_min_v"] = float(np.min(taps))
    found["idle_tap_max_v"] = float(np.max(taps))
    return found


def measure(header, netlist, folder, voltages=NODE_VOLTAGES):
    """Largest current that the idle driver draws from vc1 and from vctrl over the window."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leak.dat").unlink(missing_ok=True)
    _, cost = pumpsim.run(deck(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), voltages),
                          folder, "leak")
    path = folder / "leak.dat"
    if not path.is_file():
        raise pumpsim.BenchError("leak.dat was not written")
    rows = np.loadtxt(path, ndmin=2)
    return {**summarize(rows, voltages), **cost}


def main(argv):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="ss")
    parser.add_argument("--rundir", default=str(pumpsim.ROOT / "build" / "run" / "pump" / "preset_leak"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.rundir) / args.corner
    header, netlist = pumpsim.stage(args.corner, folder, ["vctrl_preset"])
    for key, value in measure(header, netlist, folder).items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
