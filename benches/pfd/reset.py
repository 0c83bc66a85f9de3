import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "cp"))

import numpy as np  # noqa: E402

import currents  # noqa: E402
import pumpsim  # noqa: E402
from revel import measure as clock  # noqa: E402

REFERENCE_HZ = 250e6
FIRST_EDGE_S = 0.5e-9
EDGES = 2
CODE = 15
MAX_STEP_S = 4e-12
TAIL_S = 0.4e-9


def deck(header, netlist, vdd):
    period = 1 / REFERENCE_HZ
    stop = FIRST_EDGE_S + (EDGES - 1) * period + TAIL_S
    code = ["hi" if bit else "lo" for bit in currents.bits(CODE)]
    clock = f"pulse(0 {{vdd}} {FIRST_EDGE_S:.4g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})"
    lines = [
        *pumpsim.deck_head("PFD reset pulse with the pump as load", header, netlist),
        *pumpsim.buffered_clocks(clock, clock),
        "* DETECTOR, PUMP AND FILTER",
        *pumpsim.detector_pump(code),
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("ref", "fb", "up", "upb", "dn", "dnb", "vctrl", "vc1")),
        ".option rshunt=1e12",
        f".ic v(vctrl)={vdd / 2:.4g} v(vc1)={vdd / 2:.4g}",
        *pumpsim.transient_tail(stop, MAX_STEP_S, "reset.dat", ["v(up)", "v(dn)"]),
    ]
    return "\n".join(lines) + "\n"


def pulse_widths(time, value, level, after):
    """Widths of the high pulses that start after the given time."""
    rises = clock.crossings(time, value, level, "rise")
    falls = clock.crossings(time, value, level, "fall")
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise clock.MeasureError("no whole pulse after the settling edge")
    return np.asarray(widths)


def widths(table, vdd, after):
    """Mean up and down pulse widths (s) at zero phase offset."""
    up = pulse_widths(table["time"], table["v(up)"], vdd / 2, after)
    down = pulse_widths(table["time"], table["v(dn)"], vdd / 2, after)
    if up.size != down.size:
        raise clock.MeasureError(f"{up.size} up pulses against {down.size} down pulses")
    return float(np.mean(up)), float(np.mean(down))


def measure(header, netlist, folder):
    """Width of the PFD's up and down pulses with both inputs in phase, the pump as load."""
    vdd = pumpsim.corner(header)["vdd"]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset.dat").unlink(missing_ok=True)
    _, cost = pumpsim.run(deck(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), vdd),
                          folder, "reset")
    table = pumpsim.read_table(folder / "reset.dat", ["v(up)", "v(dn)"])
    # The first edge meets a bias that is still settling, so only the later ones count.
    up, down = widths(table, vdd, FIRST_EDGE_S + 0.5 / REFERENCE_HZ)
    return {"reset_pulse_s": (up + down) / 2, "up_pulse_s": up, "down_pulse_s": down, **cost}


def main(argv):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--rundir", default=str(pumpsim.ROOT / "build" / "run" / "pump" / "reset"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.rundir) / args.corner
    header, netlist = pumpsim.stage(args.corner, folder, ["bias", "pfd", "cp", "loop_filter"],
                                    ["TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    for key, value in measure(header, netlist, folder).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
