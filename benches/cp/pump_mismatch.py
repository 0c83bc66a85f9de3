#!/usr/bin/env python3
"""Up and down pump currents at mid control voltage under device mismatch, over fixed seeds."""
import argparse
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches" / "spur"))

import currents  # noqa: E402
import pumpsim  # noqa: E402
from revel import model, views  # noqa: E402
from spur import with_mismatch  # noqa: E402

SEEDS = range(1, 31)
MISMATCH_CELLS = ("bias", "cp")
NOMINAL = "nominal"
# Pin order of the cp subcircuit up to its code bits, for the two switch states.
UP_ON = "hi lo lo hi"
DOWN_ON = "lo hi hi lo"
# Codes are swept through one DC analysis in twentieths of a code step, so every point starts from the
# last. A fresh operating point, or a step of a quarter code, fell back to gmin stepping (about 450
# iterations) at most codes, where a twentieth takes two or three iterations and seldom falls back.
INDEX_STEP = 0.05


def table_codes(table=None):
    """The distinct pump codes that the cp_code table loads, in rising order."""
    return sorted(set(model.read_cp_table(table or model.CP_TABLE)))


def sweep_order(codes):
    """The codes in Gray order, so that one code bit ramps between neighbours."""
    gray = [index ^ (index >> 1) for index in range(16)]
    return sorted(set(codes), key=gray.index)


def code_levels(codes, bit, vdd):
    """pwl breakpoints of one code bit over the sweep index, each code at its own whole index."""
    points = [(index, vdd * currents.bits(code)[bit]) for index, code in enumerate(codes)]
    if len(points) == 1:
        points.append((1, points[0][1]))
    return ", ".join(f"{index}, {level:.6g}" for index, level in points)


def part_name(seed):
    return NOMINAL if seed is None else f"s{seed}"


def renamed(block, cell, part):
    """One .subckt block of the drawn view under the part's own name."""
    head = re.compile(rf"(?im)^(\.subckt\s+){cell}(\s)")
    if not head.search(block):
        raise pumpsim.BenchError(f"the drawn block holds no .subckt {cell}")
    return head.sub(rf"\g<1>{cell}_{part}\g<2>", block, count=1)


def part_cells(drawn_blocks, seed, sigma):
    """The bias and pump of one part, each unit with its own delvtrand (none for the nominal part)."""
    part = part_name(seed)
    text = "\n".join(renamed(drawn_blocks[cell], cell, part) for cell in MISMATCH_CELLS) + "\n"
    if seed is None:
        return text
    return with_mismatch(text, seed, sigma, tuple(f"{cell}_{part}" for cell in MISMATCH_CELLS))


def drawn_blocks(netlist_text):
    """The drawn .subckt blocks of the bias and the pump, from the cell netlist of the run."""
    blocks = views.subcircuits(views.drawn(netlist_text, MISMATCH_CELLS))
    return {cell: blocks[cell] for cell in MISMATCH_CELLS}


def current_vectors(parts):
    return [f"i(v{state}_{part})" for part in parts for state in ("up", "dn")]


def internal_nodes(block):
    """Nodes of a .subckt block other than its pins and ground, in order of first use."""
    lines = [line.split() for line in block.splitlines() if line.strip() and not line.startswith("*")]
    pins = {pin.lower() for pin in lines[0][2:]}
    found = []
    for words in lines[1:]:
        kind = words[0][0].lower()
        count = {"n": 4, "r": 2, "c": 2}.get(kind, 0)
        for node in words[1:1 + count]:
            if node.lower() not in pins and node != "0" and node not in found:
                found.append(node)
    return found


def node_vectors(part, nodes):
    """Voltage vectors of the part's bias and both its pumps; nodes maps each cell to its inner nodes."""
    vectors = [f"v(vbn_{part})", f"v(vbp_{part})"]
    vectors += [f"v(xbias_{part}.{node})" for node in nodes["bias"]]
    vectors += [f"v(x{state}_{part}.{node})" for state in ("up", "dn") for node in nodes["cp"]]
    return vectors


def default_guesses(part, vdd):
    """Starting guesses of the pump's current bench, for a part with no solved neighbour."""
    guesses = {f"v(vbn_{part})": 0.43 * vdd, f"v(vbp_{part})": 0.54 * vdd}
    for state in ("up", "dn"):
        guesses.update({f"v(x{state}_{part}.{node})": share * vdd for node, share in currents.NODESET.items()})
        guesses[f"v(x{state}_{part}.rep)"] = vdd / 2
    return guesses


def deck(header, cells, part, codes, vdd, guesses, probes=()):
    """Deck of one part: its bias feeding two pumps, one with up on and one with down on.

    The two pumps are instances of the same subcircuit, so they carry the same draws. vctrl is held
    at vdd / 2, and codes are taken in the given order, one for each whole index. guesses maps
    voltage vectors to their starting values, and probes are written at every point to nodes.dat.
    """
    middle = vdd / 2
    lines = [f"* pump currents under mismatch, part {part}", f".include {header}", f".include {cells}", "",
             "* SUPPLY, SWITCH LEVELS, CODE AND ENABLE",
             "vsupply VDD 0 {vdd}", "vground VSS 0 0", "vhigh hi 0 {vdd}", "vlow lo 0 0",
             "vindex index 0 0",
             *(f"bcp{k} cp{k} 0 v = pwl(v(index), {code_levels(codes, k, vdd)})" for k in range(4)),
             "ven en 0 {vdd}",
             f"vmid mid 0 {middle:.6g}", "",
             f"* PART {part.upper()}",
             f"xbias_{part} vbn_{part} vbp_{part} VDD VSS bias_{part}"]
    for state, switches in (("up", UP_ON), ("dn", DOWN_ON)):
        lines += [f"x{state}_{part} {switches} cp0 cp1 cp2 cp3 en vbn_{part} vbp_{part} out{state}_{part} VDD VSS "
                  f"cp_{part}",
                  f"v{state}_{part} out{state}_{part} mid 0"]
    nodeset = [f"{vector}={value:.6g}" for vector, value in guesses.items()]
    lines += ["", "* A 1 TOhm shunt on every node, as the pump's own current bench has, for the fast cold corner.",
              ".option rshunt=1e12",
              *(".nodeset " + " ".join(nodeset[k:k + 8]) for k in range(0, len(nodeset), 8)),
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vindex 0 {len(codes) - 1 + INDEX_STEP / 4:.6g} {INDEX_STEP:.6g}",
              f"wrdata codes.dat {' '.join(current_vectors([part]))}"]
    if probes:
        lines.append(f"wrdata nodes.dat {' '.join(probes)}")
    lines += ["rusage all", "echo run completed", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_guesses(path, probes):
    """The probed voltages at the sweep's first point, by vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise pumpsim.BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise pumpsim.BenchError(f"{path.name} holds no point")
    names, first = lines[0], lines[1]
    if [name.lower() for name in names[1:]] != [probe.lower() for probe in probes] or len(first) != len(names):
        raise pumpsim.BenchError(f"{path.name}: the columns are not the probed nodes")
    try:
        values = [float(value) for value in first[1:]]
    except ValueError:
        raise pumpsim.BenchError(f"{path.name}: unreadable row {' '.join(first)!r}") from None
    if abs(float(first[0])) > 1e-9 or not all(np.isfinite(values)):
        raise pumpsim.BenchError(f"{path.name}: the first row is not a finite point at the first code")
    return dict(zip(probes, values))


def read_sweep(path, parts, codes):
    """{code: {part: (up, down)}} in amperes from the sweep's file, at each code's whole index.

    Current that a pump pushes into its output is up, and current that it draws is down.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise pumpsim.BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise pumpsim.BenchError(f"{path.name} is empty")
    names, rows = lines[0], lines[1:]
    expected = current_vectors(parts)
    if [name.lower() for name in names[1:]] != [name.lower() for name in expected]:
        raise pumpsim.BenchError(f"{path.name}: the columns are not {', '.join(expected)}")
    table = []
    for row in rows:
        if len(row) != len(names):
            raise pumpsim.BenchError(f"{path.name}: {len(row)} values under {len(names)} names")
        try:
            table.append([float(value) for value in row])
        except ValueError:
            raise pumpsim.BenchError(f"{path.name}: unreadable row {' '.join(row)!r}") from None
    found = {}
    for index, code in enumerate(codes):
        at = [row for row in table if abs(row[0] - index) < 1e-6]
        if len(at) != 1:
            raise pumpsim.BenchError(f"{path.name}: {len(at)} rows at the index of code {code}, where one was written")
        numbers = at[0][1:]
        if not all(np.isfinite(numbers)):
            raise pumpsim.BenchError(f"{path.name}: a current of code {code} is not finite")
        found[code] = {}
        for number, part in enumerate(parts):
            up, down = numbers[2 * number], -numbers[2 * number + 1]
            if up <= 0 or down <= 0:
                raise pumpsim.BenchError(f"{path.name}: part {part} gives no pump current at code {code} "
                                         f"(up {up:.3g}, down {down:.3g} A)")
            found[code][part] = (up, down)
    return found


def measure(header, netlist, folder, seeds=SEEDS, codes=None):
    """Nominal and seeded up and down currents (A) of each code at vctrl = vdd / 2, with the run's cost.

    Returns {"nominal": {code: (up, down)}, "seeds": {code: (ups, downs)}, ...} with the codes rising.
    """
    header = pathlib.Path(header).resolve()
    header_text = header.read_text()
    vdd = pumpsim.parameter(header_text, "vdd")
    sigma = pumpsim.parameter(header_text, "vtsigma")
    codes = sweep_order(codes or table_codes())
    seeds = list(seeds)
    if len(seeds) < 2:
        raise pumpsim.BenchError("a spread needs two seeds or more")
    blocks = drawn_blocks(pathlib.Path(netlist).read_text())
    nodes = {cell: internal_nodes(block) for cell, block in blocks.items()}
    found, total, solved = {}, dict.fromkeys(pumpsim.COST_KEYS, 0), None
    # Each part runs alone, because a joint deck pays every part's gmin stepping on every part's
    # devices. The seeds start from the nominal part's first point.
    for seed in [None, *seeds]:
        part = part_name(seed)
        folder_part = pathlib.Path(folder) / part
        folder_part.mkdir(parents=True, exist_ok=True)
        cells = folder_part / "cells.spice"
        cells.write_text(part_cells(blocks, seed, sigma))
        for name in ("codes.dat", "nodes.dat"):
            (folder_part / name).unlink(missing_ok=True)
        if solved is None:
            probes = node_vectors(part, nodes)
            text = deck(header, cells.resolve(), part, codes, vdd, default_guesses(part, vdd), probes)
        else:
            text = deck(header, cells.resolve(), part, codes, vdd, dict(zip(node_vectors(part, nodes), solved)))
        _, cost = pumpsim.run(text, folder_part, "pump_mismatch")
        pumpsim.add_cost(total, cost)
        if solved is None:
            solved = list(read_guesses(folder_part / "nodes.dat", probes).values())
        for code, point in read_sweep(folder_part / "codes.dat", [part], codes).items():
            found.setdefault(code, {}).update(point)
    parts = [part_name(seed) for seed in seeds]
    nominal = {code: found[code][NOMINAL] for code in sorted(codes)}
    spread = {code: (np.array([found[code][part][0] for part in parts]),
                     np.array([found[code][part][1] for part in parts])) for code in sorted(codes)}
    return {"nominal": nominal, "seeds": spread, "sigma_v": sigma, "vctrl": vdd / 2, "seed_count": len(seeds),
            **total}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "pump_mismatch"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.rundir) / args.corner
    header, netlist = pumpsim.stage(args.corner, folder, list(MISMATCH_CELLS))
    result = measure(header, netlist, folder, range(1, args.seeds + 1))
    print(f"# {result['seed_count']} seeds, vtsigma {result['sigma_v'] * 1e3:g} mV on every unit of bias and cp, "
          f"vctrl {result['vctrl']:.3f} V")
    print(f"{'code':>4} {'up_ua':>7} {'down_ua':>7} {'up_sigma_pct':>12} {'down_sigma_pct':>14} "
          f"{'up_min_ua':>9} {'up_max_ua':>9}")
    for code, (up, down) in result["nominal"].items():
        ups, downs = result["seeds"][code]
        print(f"{code:>4} {up * 1e6:>7.3f} {down * 1e6:>7.3f} {100 * np.std(ups, ddof=1) / up:>12.2f} "
              f"{100 * np.std(downs, ddof=1) / down:>14.2f} {ups.min() * 1e6:>9.3f} {ups.max() * 1e6:>9.3f}")
    for key in pumpsim.COST_KEYS:
        print(f"{key} = {result[key]:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
