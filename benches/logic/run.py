"""Logic bench: revel_ctrl in Icarus under cocotb, around the sampled loop model."""
import argparse
import os
import pathlib
import resource
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(ROOT)]
import icarus  # noqa: E402


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(folder, params_dir, testcase=None, toplevel="revel_tb", module="cases"):
    """Builds the bench and runs the cocotb cases; returns [(name, passed, message)]."""
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=icarus.sources(folder) + [HERE / "revel_tb.sv"], hdl_toplevel=toplevel,
                 build_args=["-g2012"], defines={"CP_TABLE_FLAT": 1}, includes=[HERE], build_dir=folder / "sim",
                 timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=folder / "sim", test_dir=folder,
                testcase=testcase, seed=1, results_xml=str(results), log_file=folder / "cases.log",
                extra_env={"LOGIC_PARAMS_DIR": str(pathlib.Path(params_dir).resolve()),
                           # cocotb rewrites the asserts of every imported module by default,
                           # which makes the scipy import take seconds.
                           "COCOTB_REWRITE_ASSERTION_FILES": f"{module}.py"})
    return read_results(results)


def read_results(path):
    if not pathlib.Path(path).is_file():
        raise RuntimeError(f"cocotb wrote no results ({path})")
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = "" if problem is None else (problem.get("message") or problem.text or "").strip()
        cases.append((case.get("name"), problem is None and case.find("skipped") is None, message))
    if not cases:
        raise RuntimeError(f"{path} lists no cases")
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-dir", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--rundir",
                        default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "run" / "logic" / "bench")))
    args = parser.parse_args(argv)

    cases = run_cases(args.rundir, args.params_dir, testcase=args.case)
    failures = 0
    for name, passed, message in cases:
        print(f"case {name}: {'pass' if passed else 'FAIL ' + message}")
        failures += not passed
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print("accepted_points = 0")
    print("newton_iterations = 0")
    print(f"cpu_s = {child_cpu_s() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
