import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402

FILTER = """.subckt loop_filter vctrl vc1 VSS
R1 vctrl vc1 {8k*rfactor} m=1
C1 vc1 VSS {11p*cfactor} m=1
C2 vctrl VSS {0.35p*cfactor} m=1
.ends
"""


def test_filter_at_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n.param rfactor=1.2\n.param cfactor=0.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER)
    values = blocks.loop_filter(header, netlist)
    assert values["r1_ohm"] == pytest.approx(9.6e3)
    assert values["c1_f"] == pytest.approx(8.8e-12)
    assert values["c2_f"] == pytest.approx(0.28e-12)


def test_filter_missing_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param rfactor=1\n.param cfactor=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER.replace("C2 vctrl VSS {0.35p*cfactor} m=1\n", ""))
    with pytest.raises(blocks.BlockError):
        blocks.loop_filter(header, netlist)
    netlist.write_text("* nothing\n")
    with pytest.raises(blocks.BlockError):
        blocks.loop_filter(header, netlist)


def test_expression_with_unknown_name_fails():
    with pytest.raises(blocks.BlockError):
        blocks._value("{8k*width}", {"rfactor": 1.0})
    assert blocks._value("{2.5meg/rfactor}", {"rfactor": 0.5}) == pytest.approx(5e6)


def test_kit_cell_for_the_osdi_model(tmp_path):
    import cells

    library = tmp_path / "kit.sp"
    library.write_text(".subckt PM_INVx9_X%A vss 1 2\nr1 1 2 10.3 $w=1e-08 $layer=M1\n.ends\n"
                       ".subckt INVx9_X VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071\n"
                       "x_PM_INVx9_X%A vss A Y PM_INVx9_X%A\n.ends\n.subckt OTHER a b\nM1 a b a a nmos_rvt\n.ends\n")
    text = cells.kit_cell("INVx9_X", library)
    assert "N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3" in text
    assert "r1 1 2 10.3\n" in text
    assert "$" not in text and "W=" not in text and "OTHER" not in text
    with pytest.raises(cells.CellError):
        cells.kit_cell("INVx8_X", library)
