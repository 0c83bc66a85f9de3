import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def dry_make(*arguments):
    # -n prints the recipes instead of running them, so that a check that lets a value through
    # starts no simulation here.
    return subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True,
                          text=True)


@pytest.mark.parametrize("arguments, message", [
    (["loop", "N=14"], "N must be 8, 9, 10, 11, 12 or 13, not '14'"),
    (["loop", "N=7"], "N must be 8, 9, 10, 11, 12 or 13, not '7'"),
    (["loop", "N=13.0"], "N must be 8, 9, 10, 11, 12 or 13, not '13.0'"),
    (["loop", "CORNER=xx"], "CORNER must be tt, ss or ff, not 'xx'"),
    (["benches", "CORNER=xx"], "CORNER must be tt, ss or ff, not 'xx'"),
    (["model", "CORNER=TT"], "CORNER must be tt, ss or ff, not 'TT'"),
    (["settle", "CORNER=sf"], "CORNER must be tt, ss or ff, not 'sf'"),
    (["cycles", "CORNER=fs"], "CORNER must be tt, ss or ff, not 'fs'"),
    (["dcc", "CORNER="], "CORNER must be tt, ss or ff, not ''"),
    (["trim-mc", "CORNER=ss_cold"], "CORNER must be tt, ss or ff, not 'ss_cold'"),
    (["build/params_xx.json"], "build/params_CORNER.json takes CORNER tt, ss or ff, not 'xx'"),
    (["dcc-mismatch", "SEEDS=0"], "SEEDS must be a positive whole number, not '0'"),
    (["dcc-mismatch", "SEEDS=-4"], "SEEDS must be a positive whole number, not '-4'"),
    (["dcc-mismatch", "SEEDS=2.5"], "SEEDS must be a positive whole number, not '2.5'"),
    (["dcc-mismatch", "SEEDS=four"], "SEEDS must be a positive whole number, not 'four'"),
])
def test_wrong_argument_stops_make_with_one_line(arguments, message):
    result = dry_make(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


@pytest.mark.parametrize("arguments, command", [
    (["loop", "N=8", "CORNER=ss"], "SIGNOFF_N=8 python3 benches/model/model_bench.py --corner ss --loop"),
    (["loop", "N=13"], "SIGNOFF_N=13 python3 benches/model/model_bench.py --corner tt --loop"),
    (["benches", "CORNER=ff"], "--corner ff --write build/params_ff.json"),
    (["dcc-mismatch", "SEEDS=4"], "dcc_mismatch --corner tt"),
    (["dcc-mismatch", "SEEDS=12"], "-D seeds=12"),
    (["logic", "CORNER=xx", "N=99"], "signoff sim signoff/revel_duty.toml logic reset"),
    (["loop", "CWIRE=0.30e-15", "CP_TABLE=build/wires/cp_table_pkg.sv"],
     "REVEL_CP_TABLE=build/wires/cp_table_pkg.sv SIGNOFF_N=13 python3 benches/model/model_bench.py --corner tt "
     "--set cwire=0.30e-15 --loop"),
    (["benches", "CWIRE=0.30e-15"], "--corner tt --set cwire=0.30e-15 --write build/params_tt.json"),
])
def test_allowed_arguments_pass(arguments, command):
    result = dry_make(*arguments)
    assert result.returncode == 0, result.stderr
    assert command in result.stdout
