import pytest

from revel import views

UNIT = "N{name} d g s VSS nmos_lvt l=60n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=1.04e-07 pdej=1.04e-07"


def block(*lines):
    return "\n".join([".subckt cell d g s VDD VSS", *lines, "Cwire0 d 0 {cwire}", ".ends"]) + "\n"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("N")]


def fields(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_units_merge_with_summed_junctions():
    merged = devices(views.merge(block(UNIT.format(name=1), UNIT.format(name=2), UNIT.format(name=3))))
    assert len(merged) == 1
    assert merged[0].split()[:6] == ["N1", "d", "g", "s", "VSS", "nmos_lvt"]
    got = fields(merged[0])
    assert got["nf"] == "3" and got["nfin"] == "2" and got["l"] == "60n"
    assert float(got["asej"]) == pytest.approx(3 * 1.35e-15)
    assert float(got["pdej"]) == pytest.approx(3 * 1.04e-07)


def test_fingers_of_units_add():
    first = UNIT.format(name=1).replace("nfin=2", "nfin=2 nf=2")
    second = UNIT.format(name=2).replace("nfin=2", "nfin=2 nf=3")
    assert fields(devices(views.merge(block(first, second)))[0])["nf"] == "5"


@pytest.mark.parametrize("other", [
    UNIT.format(name=2).replace(" d g ", " x g "),          # drain
    UNIT.format(name=2).replace(" g s ", " y s "),          # gate
    UNIT.format(name=2).replace(" s VSS ", " z VSS "),      # source
    UNIT.format(name=2).replace("VSS nmos", "VDD nmos"),    # bulk
    UNIT.format(name=2).replace("l=60n", "l=20n"),
    UNIT.format(name=2).replace("nfin=2", "nfin=3"),
    UNIT.format(name=2).replace("nmos_lvt", "nmos_slvt"),
])
def test_devices_that_differ_stay_apart(other):
    merged = devices(views.merge(block(UNIT.format(name=1), other)))
    assert merged == [UNIT.format(name=1), other]


def test_order_and_other_lines_are_kept():
    text = block(UNIT.format(name=1), "R1 d s {1k*rfactor}", UNIT.format(name=2),
                 UNIT.format(name=3).replace("l=60n", "l=20n"))
    lines = views.merge(text).splitlines()
    assert [line.split()[0] for line in lines[1:-1]] == ["N1", "R1", "N3", "Cwire0"]


@pytest.mark.parametrize("line", [
    UNIT.format(name=1).replace("nfin=2", "nfin 2"),
    UNIT.format(name=1).replace(" asej=1.35e-15", ""),
    UNIT.format(name=1) + " asej=1e-15",
    UNIT.format(name=1) + " delvtrand=0.01",
    "N1 d g s nmos_lvt l=60n nfin=2",
])
def test_garbled_device_fails(line):
    with pytest.raises(views.ViewError):
        views.merge(block(UNIT.format(name=2), line))


def test_unclosed_subcircuit_fails():
    with pytest.raises(views.ViewError):
        views.merge(".subckt cell a b\n" + UNIT.format(name=1) + "\n")


def test_drawn_view_replaces_the_named_cells(tmp_path):
    drawn = block(UNIT.format(name=1), UNIT.format(name=2))
    (tmp_path / "cell.spice").write_text("* cell, as drawn\n" + drawn)
    other = ".subckt other a b\nR1 a b 1k\n.ends\n"
    signoff_text = "* The cells of a bench\n" + views.merge(drawn) + other
    text = views.drawn(signoff_text, ["cell"], tmp_path)
    assert devices(text) == [UNIT.format(name=1), UNIT.format(name=2)]
    assert other in text


def test_drawn_view_missing_fails(tmp_path):
    with pytest.raises(views.ViewError):
        views.drawn(block(UNIT.format(name=1)), ["cell"], tmp_path)
    with pytest.raises(views.ViewError):
        views.drawn(".subckt other a\n.ends\n", ["cell"], tmp_path)
