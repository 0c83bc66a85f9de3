import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import comparator_offset  # noqa: E402
import corrector  # noqa: E402

JUNCTION = "asej=8.496e-15 adej=7.344e-15 psej=3.8e-07 pdej=2.04e-07"
NETLIST = """.subckt dcc_ota ina inb stage1 VDD VSS
N6 mirror gate_p tail VDD pmos_lvt l=60n nfin=1 asej=8.496e-15 adej=7.344e-15 psej=3.8e-07 pdej=2.04e-07
.ends
.subckt dcc_comparator clk swap inp inn out VDD VSS
N3 tail clkb VDD VDD pmos_lvt l=20n nfin=16 asej=8.496e-15 adej=7.344e-15 psej=3.8e-07 pdej=2.04e-07
N4 dn gate_p tail VDD pmos_slvt l=20n nfin=16 asej=8.496e-15 adej=7.344e-15 psej=3.8e-07 pdej=2.04e-07
N5 dp gate_n tail VDD pmos_slvt l=20n nfin=16 asej=8.496e-15 adej=7.344e-15 psej=3.8e-07 pdej=2.04e-07
N26 inp swap_b gate_p VSS nmos_lvt l=20n nfin=2 asej=8.496e-15 adej=7.344e-15 psej=3.8e-07 pdej=2.04e-07
N30 inp swap gate_n VSS nmos_lvt l=20n nfin=2 asej=8.496e-15 adej=7.344e-15 psej=3.8e-07 pdej=2.04e-07
Cwire3 gate_p 0 {cwire}
.ends
"""


def shifted_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if "delvtrand" in line}


# PAIR SHIFT

def test_only_the_input_pair_gets_delvtrand_with_its_sign():
    text = comparator_offset.with_pair_shift(NETLIST, {"gate_p": 0.03, "gate_n": -0.03})
    lines = shifted_lines(text)
    assert sorted(lines) == ["N4", "N5"]
    assert lines["N4"].endswith("delvtrand=0.03")
    assert lines["N5"].endswith("delvtrand=-0.03")
    assert "delvtrand" not in text.split(".ends")[0]


def test_exchanged_signs_swap_the_devices():
    text = comparator_offset.with_pair_shift(NETLIST, {"gate_p": -0.03, "gate_n": 0.03})
    lines = shifted_lines(text)
    assert lines["N4"].endswith("delvtrand=-0.03")
    assert lines["N5"].endswith("delvtrand=0.03")


def test_shifted_line_keeps_its_device_fields():
    text = comparator_offset.with_pair_shift(NETLIST, {"gate_p": 0.03, "gate_n": -0.03})
    words = shifted_lines(text)["N4"].split()
    assert words[:6] == ["N4", "dn", "gate_p", "tail", "VDD", "pmos_slvt"]
    fields = dict(word.split("=") for word in words[6:])
    assert set(fields) == {"l", "nfin", "asej", "adej", "psej", "pdej", "delvtrand"}
    assert float(fields["asej"]) == pytest.approx(8.496e-15)
    assert float(fields["pdej"]) == pytest.approx(2.04e-07)
    assert float(fields["delvtrand"]) == pytest.approx(0.03)


def test_every_other_line_is_unchanged():
    text = comparator_offset.with_pair_shift(NETLIST, {"gate_p": 0.03, "gate_n": -0.03})
    before, after = NETLIST.splitlines(), text.splitlines()
    assert len(before) == len(after)
    assert [a for a, b in zip(before, after) if a != b] == [line for line in before if line.startswith(("N4 ", "N5 "))]


def test_nominal_case_leaves_the_netlist_as_it_is():
    assert comparator_offset.with_pair_shift(NETLIST, {"gate_p": 0.0, "gate_n": 0.0}) == NETLIST


def test_pair_is_found_by_its_gates():
    assert comparator_offset.input_pair(NETLIST) == [["N4"], ["N5"]]


def test_unit_devices_share_the_side_shift_over_root_n():
    units = NETLIST.replace(f"N5 dp gate_n tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\n",
                            f"N5 dp gate_n tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\n"
                            f"N7 dn gate_p tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\n"
                            f"N8 dn gate_p tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\n"
                            f"N9 dn gate_p tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\n"
                            f"N10 dp gate_n tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\n"
                            f"N11 dp gate_n tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\n"
                            f"N12 dp gate_n tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\n")
    assert comparator_offset.input_pair(units) == [["N4", "N7", "N8", "N9"], ["N5", "N10", "N11", "N12"]]
    lines = shifted_lines(comparator_offset.with_pair_shift(units, {"gate_p": 0.03, "gate_n": -0.03}))
    assert sorted(lines) == sorted(["N4", "N7", "N8", "N9", "N5", "N10", "N11", "N12"])
    assert all(lines[name].endswith("delvtrand=0.015") for name in ("N4", "N7", "N8", "N9"))
    assert all(lines[name].endswith("delvtrand=-0.015") for name in ("N5", "N10", "N11", "N12"))


def test_unequal_sides_fail():
    extra = NETLIST.replace("Cwire3", f"N40 dn gate_p tail VDD pmos_slvt l=20n nfin=16 {JUNCTION}\nCwire3")
    with pytest.raises(corrector.BenchError):
        comparator_offset.input_pair(extra)


def test_missing_pair_device_fails():
    with pytest.raises(corrector.BenchError):
        comparator_offset.with_pair_shift(NETLIST.replace("N5 dp gate_n", "N5 dp inn"), {"gate_p": 0.03})


def test_missing_comparator_fails():
    with pytest.raises(corrector.BenchError):
        comparator_offset.input_pair(NETLIST.replace(".subckt dcc_comparator", ".subckt other"))


def test_existing_delvtrand_fails():
    marked = NETLIST.replace("N4 dn gate_p tail VDD pmos_slvt l=20n nfin=16",
                             "N4 dn gate_p tail VDD pmos_slvt l=20n nfin=16 delvtrand=0.01")
    with pytest.raises(corrector.BenchError):
        comparator_offset.with_pair_shift(marked, {"gate_p": 0.03, "gate_n": -0.03})


# CODE SHIFT

def test_code_shift_takes_the_worst_case_in_either_order():
    assert comparator_offset.code_shift({"nominal": 16, "plus": 17, "minus": 15.5}) == 1
    assert comparator_offset.code_shift({"nominal": 16, "plus": 15.5, "minus": 17}) == 1
    assert comparator_offset.code_shift({"nominal": 16, "plus": 16, "minus": 16}) == 0


def test_code_shift_needs_the_nominal_case_and_a_shifted_one():
    with pytest.raises(corrector.BenchError):
        comparator_offset.code_shift({"plus": 16, "minus": 17})
    with pytest.raises(corrector.BenchError):
        comparator_offset.code_shift({"nominal": 16})


def test_pass2_code_from_the_load_sum():
    assert comparator_offset.pass2_code({"pass1_code": 7, "trim_code": 16}) == 8
    assert comparator_offset.pass2_code({"pass1_code": 0, "trim_code": 3}) is None


# PLAN

def test_plan_ends_one_refclk_cycle_after_the_trim():
    plan = comparator_offset.trim_plan()
    assert [phase.name for phase in plan.phases] == ["untrimmed", "trim"]
    assert plan.done_ns - plan.start_ns == corrector.trim_cycles() * corrector.REFCLK_NS
    assert plan.stop_ns == pytest.approx(plan.done_ns + corrector.REFCLK_NS)
    assert (plan.start_ns - 2.0) % corrector.REFCLK_NS == 0
    assert plan.start_ns > 0.5 + corrector.PRESET_NS


def test_deck_holds_the_trim_source_to_the_end(tmp_path):
    plan = comparator_offset.trim_plan()
    text = comparator_offset.trim_deck("header.spice", "cells.spice", tmp_path, plan, 3.25e9, 4, "trim case")
    assert text.splitlines()[0] == "* revel-duty trim case"
    params = dict(re.findall(r"\b(\w+) = (\S+)", "\n".join(line for line in text.splitlines()
                                                          if line.startswith(".param"))))
    period_ns = 1e9 / 3.25e9
    run0_at = float(params["clock_start"].rstrip("n")) + int(params["untrimmed_cycles"]) * period_ns
    assert params["trim_start"] == "26n" and params["stop"] == f"{plan.stop_ns:g}n"
    assert params["run0_duty"] == "35" and params["untrimmed_duty"] == "50"
    assert run0_at <= plan.start_ns
    assert run0_at + int(params["run0_cycles"]) * period_ns >= plan.stop_ns
    assert (tmp_path / "trim_cosim").is_file()
