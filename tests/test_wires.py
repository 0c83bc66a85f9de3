import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wires  # noqa: E402

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { cwire = 0.15e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { cwire = 0.15e-15 }

[[bench]]
name = "ring"
command = "python3 ring.py"

[[bench]]
name = "logic"
command = "python3 logic.py"
no_corners = "no corner bears on it"

[[bench]]
name = "unused"
command = "python3 unused.py"

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 3.25
unit = "GHz"
at = { temp = [-40, 125] }

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "loop.agreement_error_pct"
max = 20

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
"""

BASELINE_VALUES = [
    ("range_high", "tt temp=-40", "5.3318"), ("range_high", "tt temp=125", "5.595"),
    ("range_high", "ss temp=-40", "4.1412"), ("range_high", "ss temp=125", "4.5003"),
    ("logic_bench", "tt", "0.0"),
]
DOUBLED_VALUES = [
    ("range_high", "tt cwire=3e-16 temp=-40", "5.0422"), ("range_high", "tt cwire=3e-16 temp=125", "5.3139"),
    ("range_high", "ss cwire=3e-16 temp=-40", "3.9"), ("range_high", "ss cwire=3e-16 temp=125", "4.3"),
    ("logic_bench", "tt", "0.0"),
]
LOOP_LOG = """# corner header {header}
# start: band 5, pump code 11 ({table}), vctrl at the middle preset level
locked = 1
lock_time_ns = {lock}
worst_phase_error_ps = 18.2
freq_error_pct = 0.02
duty_pct = 49.75
core_power_mw = 0.617
agreement_error_pct = 5.0
"""


def values(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,schematic\n" for r, w, v in rows))


def recorded(folder, status=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").write_text(json.dumps({
        "command": ["true"], "commit": "0123456789abcdef", "dirty": False, "started": "2026-01-01T00:00:00+00:00",
        "wall_s": 60.0, "cpu_s": 120.0, "status": status}))


def header(path, cwire):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* tt\n.temp 25\n.param vdd=0.7\n.param cwire={cwire}\n")
    return path


@pytest.fixture
def case(tmp_path):
    """A configuration, a baseline and every recorded run of make wires, all consistent."""
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text("wires_example  an example row\n")

    baseline = tmp_path / "baseline"
    values(baseline / "spec" / "values.csv", BASELINE_VALUES)
    (baseline / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 1320.6}}, "not_run": []}))
    (baseline / "spec" / "model" / "tt").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "params_tt.json", baseline / "spec" / "model" / "tt" / "params.json")
    (baseline / "netlists").mkdir()
    header(baseline / "spec" / "ring" / "tt_temp_-40" / "header.spice", "1.5e-16")
    (baseline / "netlists" / "ring.schematic.spice").write_text(".subckt ring a b\n.ends\n")

    run = tmp_path / "sim"
    recorded(run)
    values(run / "signoff" / "spec" / "values.csv", DOUBLED_VALUES)
    (run / "signoff" / "netlists").mkdir(parents=True)
    header(run / "signoff" / "spec" / "ring" / "tt_cwire_3e-16_temp_-40" / "header.spice", "3e-16")
    (run / "signoff" / "netlists" / "ring.schematic.spice").write_text(".subckt ring a b\n.ends\n")

    params = tmp_path / "params"
    recorded(params)
    header(params / "run" / "header.spice", "0.30e-15")
    table = tmp_path / "cp_table_pkg.sv"
    text = (ROOT / "rtl" / "cp_table_pkg.sv").read_text()
    table.write_text(text.replace("tests/cases/params_tt.json", "build/wires/params_tt.json").replace("4'd12", "4'd13"))

    for name, cwire, lock, table_name in (("loop", "0.30e-15", 360.0, str(table)),
                                          ("loop-baseline", "0.15e-15", 343.8, "rtl/cp_table_pkg.sv")):
        recorded(tmp_path / name)
        path = header(tmp_path / name / "run" / "header.spice", cwire)
        (tmp_path / name / "output.log").write_text(LOOP_LOG.format(header=path, table=table_name, lock=lock))
    return tmp_path


def arguments(case, out="wires.md"):
    return ["report", "--config", str(case / "config.toml"), "--pending", str(case / "pending"),
            "--baseline", str(case / "baseline"), "--baseline-commit", "d37ed5c", "--run", str(case / "sim"),
            "--params", str(case / "params"), "--table", str(case / "cp_table_pkg.sv"), "--loop", str(case / "loop"),
            "--loop-baseline", str(case / "loop-baseline"), "--out", str(case / out)]


def build(case):
    return wires.Report(wires.configuration(case / "config.toml"), case / "baseline", "d37ed5c", [case / "sim"],
                        case / "loop", case / "loop-baseline", case / "params", case / "cp_table_pkg.sv",
                        wires.pending_keys(case / "pending"))


def entry(report, name, where):
    return next(e for e in report.entries if e["row"]["name"] == name and e["where"] == where)


# BENCHES AND LOAD

def test_benches_are_those_that_spec_rows_read(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    assert wires.spec_benches(wires.configuration(tmp_path / "config.toml")) == ["ring", "logic"]


def test_doubled_load_comes_from_the_corners(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    assert wires.corner_load(wires.configuration(tmp_path / "config.toml")) == pytest.approx(0.15e-15)


def test_where_loses_its_cwire_setting():
    assert wires.split_where("ss cwire=3e-16 temp=-40") == ("ss temp=-40", pytest.approx(3e-16))
    assert wires.split_where("tt n=13") == ("tt n=13", None)


# MARGINS

def test_known_figures_give_the_known_margin_move(case):
    report = build(case)
    found = entry(report, "range_high", "tt temp=-40")
    assert found["margin_before"] == pytest.approx(5.3318 - 3.25)
    assert found["margin_after"] == pytest.approx(5.0422 - 3.25)
    assert found["move"] == pytest.approx(5.0422 - 5.3318)
    assert found["status"] == "met"


def test_margin_of_a_two_sided_and_a_ceiling_row():
    assert wires.margin(49.9, 48.5, 51.5) == pytest.approx(1.4)
    assert wires.margin(51.6, 48.5, 51.5) == pytest.approx(-0.1)
    assert wires.margin(9.6, None, 20) == pytest.approx(10.4)
    assert wires.margin(0.07) is None


def test_loop_figures_take_the_limit_of_their_row(case):
    report = build(case)
    power = entry(report, "loop_product.core_power_mw", wires.LOOP_WHERE)
    assert power["margin_after"] == pytest.approx(20 - 0.617)
    assert entry(report, "loop_product.lock_time_ns", wires.LOOP_WHERE)["status"] == "printed only"


def test_whole_case_passes_but_for_the_rows_without_a_bench(case, capsys):
    assert wires.main(arguments(case)) == 1
    text = (case / "wires.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by tools/wires.py")
    assert "no bench" in text
    report = build(case)
    failed = {e["row"]["name"] for e in report.entries if e["failed"]}
    assert failed == {"lock_typical", "model_agreement", "power"}
    assert report.problems == []


def test_cp_table_differences_are_counted(case):
    document = wires.document(build(case), ["x"])
    assert "(" in document and "of 48 entries" in document
    assert "**13** (12)" in document


# MISSING AND UNREADABLE INPUTS

def test_missing_report_fails_with_one_line(tmp_path, capsys):
    assert wires.main(["check", str(tmp_path / "none")]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "run make signoff or bash .ci/run first" in lines[0]


def test_report_of_a_partial_run_fails(tmp_path):
    values(tmp_path / "spec" / "values.csv", BASELINE_VALUES)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"lock": {}}, "not_run": []}))
    with pytest.raises(wires.WiresError):
        wires.check_baseline(tmp_path)


def test_row_missing_in_the_doubled_run_fails(case):
    values(case / "sim" / "signoff" / "spec" / "values.csv", DOUBLED_VALUES[1:])
    report = build(case)
    found = entry(report, "range_high", "tt temp=-40")
    assert found["status"] == "missing" and found["failed"] and not found["open"]
    assert report.verdict() == "FAIL"


def test_unparsed_figure_fails(case):
    values(case / "sim" / "signoff" / "spec" / "values.csv", [("range_high", "tt cwire=3e-16 temp=-40", "nan")]
           + DOUBLED_VALUES[1:])
    found = entry(build(case), "range_high", "tt temp=-40")
    assert found["status"].startswith("unparsed") and found["failed"]


def test_run_at_the_corner_load_is_a_problem(case):
    values(case / "sim" / "signoff" / "spec" / "values.csv",
           [(r, w.replace("cwire=3e-16", "cwire=1.5e-16"), v) for r, w, v in DOUBLED_VALUES])
    assert any("cwire 1.5e-16" in problem for problem in build(case).problems)


def test_run_folder_with_the_corner_load_in_its_header_is_a_problem(case):
    header(case / "sim" / "signoff" / "spec" / "ring" / "ss_cwire_3e-16_temp_-40" / "header.spice", "1.5e-16")
    assert any("ss_cwire_3e-16_temp_-40 ran with cwire 1.5e-16" in problem for problem in build(case).problems)


def test_loop_at_the_wrong_load_is_a_problem(case):
    header(case / "loop" / "run" / "header.spice", "0.15e-15")
    assert any("not 3e-16" in problem for problem in build(case).problems)


def test_run_that_exited_non_zero_is_a_problem(case):
    recorded(case / "sim", status=1)
    assert any("exited 1" in problem for problem in build(case).problems)


def test_changed_netlist_is_a_problem(case):
    (case / "sim" / "signoff" / "netlists" / "ring.schematic.spice").write_text(".subckt ring a b c\n.ends\n")
    assert any("differs" in problem for problem in build(case).problems)


def test_missed_row_listed_under_a_wires_key_is_open(case):
    values(case / "sim" / "signoff" / "spec" / "values.csv",
           [("range_high", "ss cwire=3e-16 temp=-40", "3.2")] + [v for v in DOUBLED_VALUES if "ss" not in v[1]
                                                                 or "125" in v[1]])
    report = build(case)
    found = entry(report, "range_high", "ss temp=-40")
    assert found["status"] == "missed" and not found["open"]
    (case / "pending").write_text("wires_range_high_ss  3.2 GHz at ss -40 C\n")
    found = entry(build(case), "range_high", "ss temp=-40")
    assert found["open"] and found["pending"] == ["wires_range_high_ss"]


# RECORD

def test_record_keeps_status_output_and_commit(tmp_path):
    assert wires.main(["record", str(tmp_path / "run"), "--", "sh", "-c", "echo x = 1; exit 3"]) == 3
    assert wires.main(["record", "--keep-going", str(tmp_path / "kept"), "--", "sh", "-c", "exit 3"]) == 0
    data = wires.read_record(tmp_path / "run")
    assert data["status"] == 3 and len(data["commit"]) == 40
    assert (tmp_path / "run" / "output.log").read_text() == "x = 1\n"


def test_changed_files_keep_their_first_letter():
    assert wires.changed_files(" M tools/wires.py\nM  Makefile\n") == ["tools/wires.py", "Makefile"]
