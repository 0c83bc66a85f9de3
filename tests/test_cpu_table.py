import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cpu_table  # noqa: E402


def write(folder, run, cpu_s, points=1000, iterations=3000):
    path = folder / run / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"x = 1\naccepted_points = {points}\nnewton_iterations = {iterations}\ncpu_s = {cpu_s}\n")


def test_bench_and_corner_of_a_run():
    assert cpu_table.bench_of("spec/dcc/ss_f_out_2e9") == ("dcc", "ss")
    assert cpu_table.bench_of("spec/loop/tt") == ("loop", "tt")
    assert cpu_table.bench_of("faults/cp_half_leg/spec/model/ss") == ("faults", None)


def test_shares_add_to_the_budget():
    assert sum(share for _, _, share in cpu_table.SHARES) == cpu_table.TOTAL_MIN


def test_table_flags_a_run_over_its_cap(tmp_path, capsys):
    write(tmp_path, "spec/dcc/tt", 21 * 60)
    write(tmp_path, "spec/loop/ss", 20 * 60)
    write(tmp_path, "spec/loop/tt", 10 * 60)
    write(tmp_path, "spec/pfd/tt", 12)
    assert cpu_table.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "over the CI budget: run spec/dcc/tt: 21.0 CPU min against 20" in out
    assert "spec/loop/ss" in out and "over the CI budget: run spec/loop/ss" not in out
    assert "sum" in out and "51.2" in out


def test_run_over_the_general_cap(tmp_path, capsys):
    write(tmp_path, "spec/loop_settle/ss", 31 * 60)
    cpu_table.main([str(tmp_path)])
    assert "over the CI budget: run spec/loop_settle/ss: 31.0 CPU min against 30" in capsys.readouterr().out


def test_missing_cost_is_reported(tmp_path, capsys):
    path = tmp_path / "spec" / "ring" / "tt" / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("f_low_ghz = 1.2\n")
    cpu_table.main([str(tmp_path)])
    assert "no accepted_points, newton_iterations, cpu_s printed" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path):
    assert cpu_table.main([str(tmp_path)]) == 1


def test_mismatch_bench_capped_by_its_share(tmp_path, capsys):
    write(tmp_path, "spec/dcc_mismatch/tt", 81 * 60)
    cpu_table.main([str(tmp_path)])
    assert "over the CI budget: run spec/dcc_mismatch/tt: 81.0 CPU min against 80" in capsys.readouterr().out
