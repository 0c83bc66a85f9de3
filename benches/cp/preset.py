import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

import pumpsim  # noqa: E402
from revel import measure as clock  # noqa: E402

START_S = 1e-9
HOLD_S = 40e-9
EDGE_S = 20e-12
MAX_STEP_S = 100e-12
# pre[1:0] for the low, middle and high levels, in the order the run takes them: high from
# 0 V first, as the largest step, then low and middle.
ORDER = [("high", 3), ("low", 1), ("middle", 2)]
# A step must be four times this to be fitted. The fit runs on a uniform grid, so that the
# simulator's steps carry no weight.
FIT_FLOOR_V = 5e-3
FIT_GRID_S = 0.1e-9


def waveform(bit, vdd):
    """PWL points of one pre bit over the sequence in ORDER."""
    points = [(0.0, 0.0)]
    level = 0
    for index, (_, code) in enumerate(ORDER):
        value = (code >> bit) & 1
        start = START_S + index * HOLD_S
        if value != level:
            points += [(start, level * vdd), (start + EDGE_S, value * vdd)]
            level = value
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def deck(header, netlist, vdd):
    stop = START_S + len(ORDER) * HOLD_S
    lines = [
        "* vctrl preset levels on the loop filter",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "",
        "* PRESET CODE THROUGH KIT INVERTERS",
        f"vpre0 pre0src 0 pwl({waveform(0, vdd)})",
        f"vpre1 pre1src 0 pwl({waveform(1, vdd)})",
        "xpre0a VSS VDD pre0src pre0b INVx2_ASAP7_75t_R",
        "xpre0b VSS VDD pre0b pre0 INVx2_ASAP7_75t_R",
        "xpre1a VSS VDD pre1src pre1b INVx2_ASAP7_75t_R",
        "xpre1b VSS VDD pre1b pre1 INVx2_ASAP7_75t_R",
        "",
        "* DRIVER AND FILTER",
        "* The disabled pump is left out, because it leaks under 11 nA against the ladder's 0.7 mA and",
        "* its units cost most of the run's time.",
        "xpreset pre0 pre1 vctrl vc1 VDD VSS vctrl_preset",
        "xfilter vctrl vc1 VSS loop_filter",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("pre0", "pre1", "vctrl", "vc1")),
        "* At ff the step from the low to the middle level stopped with a time step too small in the",
        "* input inverters, first without a shunt on every node and later after any small change to the",
        "* driver, even 0.01 ohm in one resistor. The tighter relative tolerance got every variant tried",
        "* through and moved no level by 1 uV.",
        ".option rshunt=1e12 reltol=1e-4",
        ".ic v(vctrl)=0 v(vc1)=0",
        ".option method=trap",
        ".save v(vctrl) v(vc1)",
        ".control",
        f"tran 10p {stop:.6g} 0 {MAX_STEP_S:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata preset.dat v(vctrl) v(vc1)",
        "rusage all",
        "echo run completed",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def levels(table):
    """vc1 and vctrl (V) at the end of each hold, keyed by level name."""
    time = table["time"]
    if time[-1] < START_S + len(ORDER) * HOLD_S * 0.999:
        raise clock.MeasureError("the run ended before the last hold")
    found = {}
    for index, (name, _) in enumerate(ORDER):
        end = START_S + (index + 1) * HOLD_S - 2 * EDGE_S
        found[name] = (float(np.interp(end, time, table["v(vc1)"])), float(np.interp(end, time, table["v(vctrl)"])))
    return found


def step_time_constant(time, value, start, stop):
    """Time constant (s) of one step from start, fitted to an exponential with a free end value
    from half the step to the end of the hold."""
    grid = np.arange(start, stop - 2 * EDGE_S, FIT_GRID_S)
    trace = np.interp(grid, time, value)
    size = abs(trace[0] - trace[-1])
    if size < 4 * FIT_FLOOR_V:
        raise clock.MeasureError(f"the step at {start * 1e9:.1f} ns is only {size * 1e3:.1f} mV")
    first = np.nonzero(np.abs(trace - trace[-1]) < 0.5 * size)[0][0]
    settled = np.nonzero(np.abs(trace - trace[-1]) < FIT_FLOOR_V)[0][0]
    if settled - first < 10:
        raise clock.MeasureError(f"the step at {start * 1e9:.1f} ns settles too fast to fit")
    elapsed = grid[first:] - start
    # First guess from the log of the distance to the hold's end value, then the end value free.
    slope = np.polyfit(elapsed[:settled - first], np.log(np.abs(trace[first:settled] - trace[-1])), 1)[0]
    if slope >= 0:
        raise clock.MeasureError(f"the step at {start * 1e9:.1f} ns does not settle")

    def curve(t, final, amplitude, tau):
        return final + amplitude * np.exp(-t / tau)

    guess = (trace[-1], trace[first] - trace[-1], -1.0 / slope)
    try:
        (final, _, tau), _ = optimize.curve_fit(curve, elapsed, trace[first:], p0=guess)
    except RuntimeError as error:
        raise clock.MeasureError(f"the step at {start * 1e9:.1f} ns fits no exponential ({error})") from None
    if not 0 < tau < stop - start or abs(final - trace[-1]) > FIT_FLOOR_V:
        raise clock.MeasureError(f"the step at {start * 1e9:.1f} ns does not settle within its hold")
    return float(tau)


def time_constants(table):
    """Settling time constant (s) of vctrl after each code change, keyed by level name."""
    time = table["time"]
    if time[-1] < START_S + len(ORDER) * HOLD_S * 0.999:
        raise clock.MeasureError("the run ended before the last hold")
    return {name: step_time_constant(time, table["v(vctrl)"], START_S + index * HOLD_S,
                                     START_S + (index + 1) * HOLD_S)
            for index, (name, _) in enumerate(ORDER)}


def measure(header, netlist, folder):
    """The three preset levels on the filter 40 ns after each code change, and the driver's
    settling time constant, the largest of the three steps'."""
    vdd = pumpsim.corner(header)["vdd"]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "preset.dat").unlink(missing_ok=True)
    _, cost = pumpsim.run(deck(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), vdd),
                          folder, "preset")
    table = pumpsim.read_table(folder / "preset.dat", ["v(vctrl)", "v(vc1)"])
    found = levels(table)
    settling = time_constants(table)
    return {
        "levels_v": [found[name][0] for name in ("low", "middle", "high")],
        "vctrl_levels_v": [found[name][1] for name in ("low", "middle", "high")],
        "hold_s": HOLD_S,
        "tau_s": float(max(settling.values())),
        "step_tau_s": [float(settling[name]) for name in ("low", "middle", "high")],
        **cost,
    }


def main(argv):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--rundir", default=str(pumpsim.ROOT / "build" / "run" / "pump" / "preset"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.rundir) / args.corner
    header, netlist = pumpsim.stage(args.corner, folder, ["loop_filter", "vctrl_preset"], ["INVx2_ASAP7_75t_R"])
    for key, value in measure(header, netlist, folder).items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
