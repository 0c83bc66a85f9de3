"""Reset test: revel_ctrl in Icarus with no unknown output, and the cp_code table's reset values."""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(ROOT)]
import icarus  # noqa: E402
from revel import model  # noqa: E402


def parse(log):
    """Unknown output names, the table as read back, and the unknown_outputs figure."""
    unknown = re.findall(r"^unknown (\w+) = ", log, re.M)
    entries = {int(index): int(value) for index, value in re.findall(r"^cp_entry (\d+) = (\d+)$", log, re.M)}
    figure = re.search(r"^unknown_outputs = (\d+)$", log, re.M)
    if figure is None:
        raise ValueError("the reset test printed no unknown_outputs line")
    if sorted(entries) != list(range(icarus.ENTRIES)):
        raise ValueError(f"the reset test read back {len(entries)} table entries, not {icarus.ENTRIES}")
    if int(figure.group(1)) != len(unknown):
        raise ValueError("the unknown_outputs figure disagrees with the listed outputs")
    return unknown, [entries[i] for i in range(icarus.ENTRIES)]


def run(folder, table=icarus.CP_TABLE, rtl=icarus.RTL):
    image = icarus.compile_bench(folder, "reset_tb", [HERE / "reset_tb.sv"], image="reset.vvp", table=table,
                                 rtl=rtl)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (pathlib.Path(folder) / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}")
    return parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir",
                        default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "run" / "logic" / "reset")))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.rundir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    unknown, entries = run(folder)
    expected = [model.cp_code(8 + index // 8, index % 8) for index in range(icarus.ENTRIES)]
    mismatches = [index for index in range(icarus.ENTRIES) if entries[index] != expected[index]]
    for name in unknown:
        print(f"unknown output: {name}")
    for index in mismatches:
        print(f"cp_code table entry {index} (N = {8 + index // 8}, band {index % 8}) resets to {entries[index]}, "
              f"{os.path.relpath(model.CP_TABLE, ROOT)} gives {expected[index]}")
    print(f"table_mismatches = {len(mismatches)}")
    print(f"unknown_outputs = {len(unknown)}")
    print("accepted_points = 0")
    print("newton_iterations = 0")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
