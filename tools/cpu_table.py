#!/usr/bin/env python3
"""Print the run cost (accepted time points, Newton iterations, CPU seconds) of the long benches."""
import pathlib
import re
import sys

FIGURES = ("accepted_points", "newton_iterations", "cpu_s")
BENCHES = {"loop": "tt", "dcc": "tt", "dcc_mismatch": "tt"}
NOT_BUILT = {"dcc", "dcc_mismatch"}


def read_log(path):
    text = path.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ([0-9.eE+-]+)\s*$", text, re.M)
        if not found:
            raise ValueError(f"{path} has no line '{name} = number'")
        figures[name] = float(found[-1])
    return figures


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: cpu_table.py SPEC_FOLDER (build/signoff/revel_duty/spec)")
    spec = pathlib.Path(argv[0])
    print(f"{'bench':14} {'corner':6} {'accepted points':>16} {'Newton iterations':>18} {'CPU s':>9}")
    failed = False
    for bench, corner in BENCHES.items():
        if bench in NOT_BUILT:
            print(f"{bench:14} {corner:6} {'not built yet':>16}")
            continue
        log = spec / bench / corner / "command.log"
        try:
            figures = read_log(log)
        except (OSError, ValueError) as error:
            print(f"{bench:14} {corner:6} missing: {error}")
            failed = True
            continue
        print(f"{bench:14} {corner:6} {figures['accepted_points']:16.0f} {figures['newton_iterations']:18.0f}"
              f" {figures['cpu_s']:9.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
