#!/usr/bin/env python3
"""Print the run cost (accepted time points, Newton iterations, CPU seconds) of every bench run."""
import pathlib
import re
import sys

FIGURES = ("accepted_points", "newton_iterations", "cpu_s")


def read_log(path):
    """The last printed value of each cost figure, or None for a figure the run never printed."""
    text = path.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ([0-9.eE+-]+)\s*$", text, re.M)
        figures[name] = float(found[-1]) if found else None
    return figures


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: cpu_table.py RUN_FOLDER (build/signoff/revel_duty)")
    spec = pathlib.Path(argv[0])
    logs = sorted(spec.rglob("command.log"))
    if not logs:
        print(f"cpu_table: no command.log under {spec}", file=sys.stderr)
        return 1

    print(f"{'run':44} {'accepted points':>16} {'Newton iterations':>18} {'CPU s':>9}")
    total, incomplete = 0.0, []
    for log in logs:
        run = str(log.parent.relative_to(spec))
        figures = read_log(log)
        if None in figures.values():
            missing = ", ".join(name for name, value in figures.items() if value is None)
            print(f"{run:44} no {missing} printed (the run failed or never reported; see {log})")
            incomplete.append(run)
            continue
        total += figures["cpu_s"]
        print(f"{run:44} {figures['accepted_points']:16.0f} {figures['newton_iterations']:18.0f}"
              f" {figures['cpu_s']:9.1f}")

    print(f"{'sum of printed CPU seconds':44} {'':16} {'':18} {total:9.1f} ({total / 60:.1f} CPU min)")
    if incomplete:
        print(f"runs without a cost: {len(incomplete)} of {len(logs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
