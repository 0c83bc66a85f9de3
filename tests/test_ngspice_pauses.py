import subprocess

import pytest

from revel import ngspice

PAUSED = """3 : condition met: stop  when v(tap) < 0.35
run simulation interrupted
 Reference value :  1.4e-09 Reference value :  1.7e-095 : condition met: stop  when v(tap) > 0.35
simulation interrupted
run completed
"""


def fake_ngspice(monkeypatch, log):
    def run(command, cwd, stdout, stderr, env, timeout):
        stdout.write(log)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(ngspice.subprocess, "run", run)


def test_pauses_pass_only_when_asked(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, PAUSED)
    assert "run completed" in ngspice.run("* deck\n", tmp_path, paused=True)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* deck\n", tmp_path)


def test_a_step_failure_beside_a_pause_still_fails(tmp_path, monkeypatch):
    log = PAUSED.replace("1.7e-095", "1.7e-09doAnalyses: TRAN:  Timestep too small; time = 2.6e-09 simulation interrupted")
    fake_ngspice(monkeypatch, log)
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.run("* deck\n", tmp_path, paused=True)
