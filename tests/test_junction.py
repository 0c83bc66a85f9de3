import pathlib
import re
import subprocess
import sys

import pytest

from revel import junction

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import netlist  # noqa: E402

# HAND VALUES
# 27 nm a fin, 25 nm of unshared end diffusion, 34 nm shared between gates (54 nm pitch less the
# 20 nm gate). Areas in um^2 * 1e-3 (1e-15 m^2), perimeters in nm.
HAND = [
    # nfin, fingers, asej, adej, psej, pdej
    (1, 1, 0.675, 0.675, 77, 77),            # 27 x 25, 27 + 2 x 25
    (2, 1, 1.350, 1.350, 104, 104),          # 54 x 25, 54 + 50
    (2, 2, 1.350, 0.918, 154, 68),           # two ends of 27 x 25, one drain of 27 x 34
    (8, 1, 5.400, 5.400, 266, 266),          # 216 x 25, 216 + 50
    (8, 2, 5.400, 3.672, 316, 68),           # two ends of 108 x 25, one drain of 108 x 34
    (8, 3, 4.248, 4.248, 190, 190),          # 72 nm fingers: end plus shared on each side
]


@pytest.mark.parametrize("nfin, fingers, asej, adej, psej, pdej", HAND)
def test_areas_against_hand_values(nfin, fingers, asej, adej, psej, pdej):
    got = junction.areas(nfin, fingers)
    assert got["asej"] == pytest.approx(asej * 1e-15, rel=1e-9)
    assert got["adej"] == pytest.approx(adej * 1e-15, rel=1e-9)
    assert got["psej"] == pytest.approx(psej * 1e-9, rel=1e-9)
    assert got["pdej"] == pytest.approx(pdej * 1e-9, rel=1e-9)


def test_default_fingers_follow_the_kit_cells():
    assert junction.fingers_for(1) == 1
    assert junction.fingers_for(3) == 1
    assert junction.fingers_for(6) == 2
    assert junction.areas(8) == junction.areas(8, 3)


def test_drain_area_falls_when_fingers_double():
    assert junction.areas(8, 2)["adej"] < junction.areas(8, 1)["adej"]
    assert junction.areas(8, 2)["asej"] == pytest.approx(junction.areas(8, 1)["asej"])


def test_annotate_adds_fields_and_takes_fingers_off():
    line = junction.annotate("N1 d g s b nmos_lvt l=20n nfin=8 fingers=2")
    assert "fingers" not in line
    assert line.startswith("N1 d g s b nmos_lvt l=20n nfin=8 ")
    assert "asej=5.4e-15" in line and "adej=3.672e-15" in line
    assert "psej=3.16e-07" in line and "pdej=6.8e-08" in line


@pytest.mark.parametrize("line", [
    "N1 d g s b nmos_lvt l=20n",                        # no nfin
    "N1 d g s b nmos_lvt l=20n nfin=2.5",               # not whole
    "N1 d g s nmos_lvt l=20n nfin=2",                   # a node short
    "N1 d g s b nmos_lvt l=20n nfin=2 fingers=x",       # garbled fingers
    "N1 d g s b nmos_lvt l=20n nfin=2 fingers=3",       # more fingers than fins
    "N1 d g s b nmos_lvt l=20n nfin=2 asej=1e-15",      # set twice
])
def test_garbled_device_lines_fail(line):
    with pytest.raises(ValueError):
        junction.annotate(line)


def test_netlister_stops_on_a_garbled_device():
    with pytest.raises(SystemExit):
        netlist.add_junctions("* cell\nN1 d g s b nmos_lvt l=20n\n", "case")


def test_netlister_annotates_every_device():
    text = netlist.add_junctions(".subckt c a b VDD VSS\nN1 a b VSS VSS nmos_lvt l=20n nfin=1\n"
                                 "R1 a b 1k\n.ends\n", "case")
    assert "N1 a b VSS VSS nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=7.7e-08 pdej=7.7e-08" in text
    assert "R1 a b 1k" in text


# COMMITTED DECKS
DEVICE = re.compile(r"^\s*[nN]\w*\s+(\S+\s+){4}[np]mos_\w+", re.M)


def test_every_committed_transistor_carries_junctions():
    files = subprocess.run(["git", "ls-files", "*.sp", "*.spice", "*.py", "*.cir", "*.post"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split()
    bare = []
    for name in files:
        for line in (ROOT / name).read_text(errors="replace").splitlines():
            if DEVICE.match(line) and not all(f"{key}=" in line for key in ("asej", "adej", "psej", "pdej")):
                bare.append(f"{name}: {line.strip()}")
    assert not bare, "\n".join(bare)
