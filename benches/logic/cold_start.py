"""Cold start from reset release to ready: revel_ctrl in Icarus around the loop model at one corner."""
import argparse
import contextlib
import json
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(ROOT)]
import icarus  # noqa: E402

RATIOS = range(8, 14)


class NoReady(RuntimeError):
    """The logic never raised ready."""


def cold_start_times(params_path, folder, ratios=RATIOS):
    """Microseconds from reset release to ready for each N (None where ready never came)."""
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "cold_start.json"
    if out.exists():
        out.unlink()
    runner = get_runner("icarus")
    runner.build(sources=icarus.sources(folder) + [HERE / "revel_tb.sv"], hdl_toplevel="revel_tb",
                 build_args=["-g2012"], defines={"CP_TABLE_FLAT": 1}, includes=[HERE], build_dir=folder / "sim",
                 timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")
    # Under pytest the runner exits when the case fails, and the missing results file says so below.
    with contextlib.suppress(SystemExit):
        runner.test(test_module="cold_start_cases", hdl_toplevel="revel_tb", build_dir=folder / "sim",
                    test_dir=folder, seed=1, results_xml=str(folder / "results.xml"),
                    log_file=folder / "cold_start.log",
                    extra_env={"COLD_START_PARAMS": str(pathlib.Path(params_path).resolve()),
                               "COLD_START_N": ",".join(str(n) for n in ratios),
                               "COLD_START_OUT": str(out),
                               "COCOTB_REWRITE_ASSERTION_FILES": "cold_start_cases.py"})
    if not out.is_file():
        raise RuntimeError(f"the cold start run wrote no results (see {folder / 'cold_start.log'})")
    return {int(n): value for n, value in json.loads(out.read_text()).items()}


def cold_start_us(params_path, folder, ratios=RATIOS):
    """Worst cold start (us) over N; NoReady when ready never came for some N."""
    times = cold_start_times(params_path, folder, ratios)
    missing = [n for n in ratios if times.get(n) is None]
    if missing:
        raise NoReady(f"no ready at N = {', '.join(map(str, missing))}")
    return max(times[n] for n in ratios)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter JSON of the corner")
    parser.add_argument("--n", type=int, action="append", help="divider ratio (repeatable; default 8 to 13)")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "logic" / "cold_start"))
    args = parser.parse_args(argv)
    ratios = args.n or list(RATIOS)

    times = cold_start_times(args.params, args.rundir, ratios)
    for n in ratios:
        value = times.get(n)
        print(f"cold start at N = {n}: " + ("no ready" if value is None else f"{value:.3f} us"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    if any(times.get(n) is None for n in ratios):
        print("cold start: ready never came", file=sys.stderr)
        return 1
    print(f"cold_start_us = {max(times[n] for n in ratios):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
