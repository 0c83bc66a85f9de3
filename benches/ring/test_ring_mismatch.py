import pytest

import ring_mismatch

NETLIST = """.subckt bias vbn vbp VDD VSS
N1_1 vbn vbn VSS VSS nmos_lvt l=60n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
.ends
.subckt div2 in out VDD VSS
Nd out in VSS VSS nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07
.ends
.subckt ring vpr vnr out VDD VSS
NPS1_1 ps1 vpr VDD VDD pmos_lvt l=40n nfin=6 asej=4.05e-15 adej=2.754e-15 psej=2.62e-07 pdej=6.8e-08
.ends
"""


def test_vtsigma_from_header_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VTSIGMA", raising=False)
    assert ring_mismatch.vtsigma(".param vdd=0.7\n.param vtsigma=0.015\n") == pytest.approx(0.015)


def test_vtsigma_environment_first(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VTSIGMA", "0.02")
    assert ring_mismatch.vtsigma(".param vtsigma=0.015\n") == pytest.approx(0.02)


def test_vtsigma_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VTSIGMA", raising=False)
    with pytest.raises(ring_mismatch.MismatchError):
        ring_mismatch.vtsigma(".param vdd=0.7\n")


def test_mismatch_only_on_bias_vi_and_ring():
    text = ring_mismatch.with_mismatch(NETLIST, 1, 0.015, ring_mismatch.MISMATCH_CELLS)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("N")}
    assert "delvtrand=" in lines["N1_1"]
    assert "delvtrand=" in lines["NPS1_1"]
    assert "delvtrand=" not in lines["Nd"]


def test_each_corner_runs_its_tight_end():
    assert ring_mismatch.ENDS_AT["ss"] == ("high",)
    assert ring_mismatch.ENDS_AT["ff"] == ("low",)
