#!/usr/bin/env python3
"""Print the run cost (accepted time points, Newton iterations, CPU seconds) of every bench run,
with each bench's share of the CI budget beside it."""
import pathlib
import re
import sys

FIGURES = ("accepted_points", "newton_iterations", "cpu_s")

# CI BUDGET
# CPU minutes as CI prints them under full load, from the CI budget of the architecture. The
# binding figure is CI's wall time on eight cores.
WALL_MIN = 75
TOTAL_MIN = 450
RUN_CAP_MIN = 30
SHARES = [
    ("loop", ("loop",), 70),
    ("dcc", ("dcc",), 120),
    ("dcc_mismatch", ("dcc_mismatch",), 80),
    ("loop_cycles", ("loop_cycles",), 35),
    ("loop_settle", ("loop_settle",), 45),
    ("noise", ("noise",), 20),
    ("block benches", ("ring", "ring_mismatch", "model", "spur", "spur_mismatch", "pfd", "dcc_preset"), 35),
    ("faults and logic", ("faults", "logic", "reset", "flow"), 45),
]
# Runs with a cap of their own, by bench and corner. The mismatch bench's cpu_s is the sum of its
# seeds, which run side by side as separate ngspice processes, so its cap is the bench's share.
RUN_CAPS = {("loop", "tt"): 30, ("loop", "ss"): 20, ("loop", "ff"): 20, ("dcc", None): 20,
            ("dcc_mismatch", None): 80}


def read_log(path):
    """The last printed value of each cost figure, or None for a figure the run never printed."""
    text = path.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ([0-9.eE+-]+)\s*$", text, re.M)
        figures[name] = float(found[-1]) if found else None
    return figures


def bench_of(run):
    """Bench name and corner of a run folder such as spec/dcc/tt_f_out_2e9 or faults/NAME/spec/..."""
    parts = pathlib.PurePath(run).parts
    if any(part.startswith("fault") for part in parts):
        return "faults", None
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        bench = parts[parts.index("spec") + 1]
        rest = parts[parts.index("spec") + 2:]
        corner = re.match(r"[a-z]*", rest[0]).group(0) or None if rest else None
        return bench, corner
    return parts[0], None


def share_of(bench):
    for group, benches, share in SHARES:
        if bench in benches:
            return group, share
    return None, None


def run_cap(bench, corner):
    return RUN_CAPS.get((bench, corner), RUN_CAPS.get((bench, None), RUN_CAP_MIN))


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: cpu_table.py RUN_FOLDER (build/signoff/revel_duty)")
    spec = pathlib.Path(argv[0])
    logs = sorted(spec.rglob("command.log"))
    if not logs:
        print(f"cpu_table: no command.log under {spec}", file=sys.stderr)
        return 1

    print(f"{'run':52} {'accepted points':>16} {'Newton iterations':>18} {'CPU s':>9} {'CPU min':>8} {'cap':>5}")
    total, incomplete, groups, over = 0.0, [], {}, []
    for log in logs:
        run = str(log.parent.relative_to(spec))
        bench, corner = bench_of(run)
        group, _ = share_of(bench)
        figures = read_log(log)
        if None in figures.values():
            missing = ", ".join(name for name, value in figures.items() if value is None)
            print(f"{run:52} no {missing} printed (the run failed or never reported; see {log})")
            incomplete.append(run)
            continue
        minutes = figures["cpu_s"] / 60
        cap = run_cap(bench, corner)
        total += figures["cpu_s"]
        groups[group] = groups.get(group, 0.0) + minutes
        flag = "  over its cap" if minutes > cap else ""
        if flag:
            over.append(f"run {run}: {minutes:.1f} CPU min against {cap}")
        print(f"{run:52} {figures['accepted_points']:16.0f} {figures['newton_iterations']:18.0f}"
              f" {figures['cpu_s']:9.1f} {minutes:8.1f} {cap:5d}{flag}")

    print()
    print(f"{'bench':20} {'CPU min':>8} {'share':>6}")
    for group, _, share in SHARES:
        used = groups.get(group, 0.0)
        flag = "  over its share" if used > share else ""
        if flag:
            over.append(f"bench {group}: {used:.1f} CPU min against {share}")
        print(f"{group:20} {used:8.1f} {share:6d}{flag}")
    if None in groups:
        print(f"{'without a share':20} {groups[None]:8.1f}")
        over.append("runs of a bench with no share in the CI budget")
    flag = "  over the budget" if total / 60 > TOTAL_MIN else ""
    if flag:
        over.append(f"sum {total / 60:.1f} CPU min against {TOTAL_MIN}")
    print(f"{'sum':20} {total / 60:8.1f} {TOTAL_MIN:6d}{flag}   ({total:.1f} CPU s)")
    if incomplete:
        print(f"runs without a cost: {len(incomplete)} of {len(logs)}")
    for line in over:
        print(f"over the CI budget: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
