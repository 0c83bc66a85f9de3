import re

import pytest

import pump_mismatch
import pumpsim

PARTS = ["nominal", "s1"]
CODES = [12, 13]
BLOCKS = {
    "bias": ".subckt bias vbn vbp VDD VSS\nNa vbn vbn VSS VSS nmos_lvt l=60n nfin=1 asej=1 adej=1 psej=1 pdej=1\n.ends",
    "cp": ".subckt cp up vctrl VDD VSS\nNb vctrl up VSS VSS nmos_lvt l=20n nfin=1 asej=1 adej=1 psej=1 pdej=1\n"
          "Nc vctrl up VDD VDD pmos_lvt l=20n nfin=1 asej=1 adej=1 psej=1 pdej=1\n.ends",
}


def sweep_file(path, rows, names=None):
    names = names or ["v-sweep", *pump_mismatch.current_vectors(PARTS)]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return path


def rows():
    # index, up and down of the nominal part, up and down of seed 1, a ramp point between the codes
    return [[0, 10e-6, -11e-6, 12e-6, -13e-6],
            [0.25, 1.0, -1.0, 1.0, -1.0],
            [1, 20e-6, -21e-6, 22e-6, -23e-6]]


# READING THE SWEEP

def test_sweep_signs_and_codes(tmp_path):
    found = pump_mismatch.read_sweep(sweep_file(tmp_path / "codes.dat", rows()), PARTS, CODES)
    assert found[12]["nominal"] == pytest.approx((10e-6, 11e-6))
    assert found[12]["s1"] == pytest.approx((12e-6, 13e-6))
    assert found[13]["s1"] == pytest.approx((22e-6, 23e-6))


def test_sweep_codes_follow_the_given_order(tmp_path):
    found = pump_mismatch.read_sweep(sweep_file(tmp_path / "codes.dat", rows()), PARTS, CODES[::-1])
    assert found[13]["nominal"] == pytest.approx((10e-6, 11e-6))


def test_sweep_rejects_a_swapped_sign(tmp_path):
    table = rows()
    table[0][1], table[0][2] = -table[0][1], -table[0][2]
    with pytest.raises(pumpsim.BenchError):
        pump_mismatch.read_sweep(sweep_file(tmp_path / "codes.dat", table), PARTS, CODES)


def test_sweep_rejects_swapped_columns(tmp_path):
    names = ["v-sweep", "i(vdn_nominal)", "i(vup_nominal)", "i(vup_s1)", "i(vdn_s1)"]
    with pytest.raises(pumpsim.BenchError):
        pump_mismatch.read_sweep(sweep_file(tmp_path / "codes.dat", rows(), names), PARTS, CODES)


@pytest.mark.parametrize("damage", ["missing code", "garbled", "short row", "nan", "no file", "empty"])
def test_sweep_rejects_damage(tmp_path, damage):
    table = rows()
    path = tmp_path / "codes.dat"
    if damage == "missing code":
        sweep_file(path, table[:2])
    elif damage == "garbled":
        table[2][3] = "2.2e-0x5"
        sweep_file(path, table)
    elif damage == "short row":
        table[2] = table[2][:-1]
        sweep_file(path, table)
    elif damage == "nan":
        table[2][4] = "nan"
        sweep_file(path, table)
    elif damage == "empty":
        path.write_text("")
    with pytest.raises(pumpsim.BenchError):
        pump_mismatch.read_sweep(path, PARTS, CODES)


# DECK PARTS

def test_gray_order_flips_one_bit_a_step():
    order = pump_mismatch.sweep_order([15, 8, 9, 10, 11, 12, 13, 14, 9])
    assert sorted(order) == list(range(8, 16))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def test_code_levels_put_each_code_on_its_index():
    levels = pump_mismatch.code_levels([12, 13], 0, 0.7)
    assert levels == "0, 0, 1, 0.7"
    assert pump_mismatch.code_levels([12], 2, 0.7) == "0, 0.7, 1, 0.7"


def test_parts_draw_every_unit_and_keep_the_nominal_clean():
    nominal = pump_mismatch.part_cells(BLOCKS, None, 0.015)
    assert "delvtrand" not in nominal
    assert re.search(r"(?m)^\.subckt bias_nominal ", nominal) and re.search(r"(?m)^\.subckt cp_nominal ", nominal)
    first = pump_mismatch.part_cells(BLOCKS, 1, 0.015)
    draws = [float(value) for value in re.findall(r"delvtrand=(\S+)", first)]
    assert len(draws) == 3 and len(set(draws)) == 3
    assert first == pump_mismatch.part_cells(BLOCKS, 1, 0.015)
    assert first != pump_mismatch.part_cells(BLOCKS, 2, 0.015)
    doubled = [float(value) for value in re.findall(r"delvtrand=(\S+)", pump_mismatch.part_cells(BLOCKS, 1, 0.030))]
    assert doubled == pytest.approx([2 * value for value in draws], rel=1e-4)


def test_deck_runs_both_switch_states_of_one_subcircuit():
    text = pump_mismatch.deck("header.spice", "cells.spice", "s1", [12, 13], 0.7, {"v(vbn_s1)": 0.3})
    assert re.search(r"(?m)^xup_s1 hi lo lo hi .* outup_s1 VDD VSS cp_s1$", text)
    assert re.search(r"(?m)^xdn_s1 lo hi hi lo .* outdn_s1 VDD VSS cp_s1$", text)
    assert "vmid mid 0 0.35" in text
    assert re.search(r"(?m)^dc vindex 0 1\.0125 0\.05$", text)
    assert ".nodeset v(vbn_s1)=0.3" in text
    assert "nodes.dat" not in text
    assert "wrdata nodes.dat v(a) v(b)" in pump_mismatch.deck("h", "c", "s1", [12], 0.7, {}, ["v(a)", "v(b)"])


def test_inner_nodes_leave_out_pins_and_ground():
    assert pump_mismatch.internal_nodes(BLOCKS["bias"]) == []
    block = ".subckt cell a b\nNa a x y 0 nmos_lvt l=20n\nR1 x b 1k\nC1 z 0 1f\n.ends"
    assert pump_mismatch.internal_nodes(block) == ["x", "y", "z"]


def test_guesses_come_from_the_first_point(tmp_path):
    path = tmp_path / "nodes.dat"
    probes = ["v(vbn_nominal)", "v(xup_nominal.vpu)"]
    path.write_text("v-sweep v(vbn_nominal) v(xup_nominal.vpu)\n0 0.31 0.33\n0.02 0.5 0.5\n")
    assert pump_mismatch.read_guesses(path, probes) == pytest.approx({probes[0]: 0.31, probes[1]: 0.33})
    with pytest.raises(pumpsim.BenchError):
        pump_mismatch.read_guesses(path, probes[::-1])
    path.write_text("v-sweep v(vbn_nominal) v(xup_nominal.vpu)\n0.02 0.31 0.33\n")
    with pytest.raises(pumpsim.BenchError):
        pump_mismatch.read_guesses(path, probes)
    path.write_text("v-sweep v(vbn_nominal) v(xup_nominal.vpu)\n0 0.31 x\n")
    with pytest.raises(pumpsim.BenchError):
        pump_mismatch.read_guesses(path, probes)
