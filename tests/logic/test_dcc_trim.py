import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def test_trim_against_reference(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "dcc_trim_tb.vvp"
    sources = [ROOT / "rtl/revel_pkg.sv", ROOT / "rtl/dcc_trim.sv", ROOT / "tests/logic/dcc_trim_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)

    cases = re.search(r"^cases = (\d+)$", run.stdout, re.M)
    errors = re.search(r"^errors = (\d+)$", run.stdout, re.M)
    assert cases and errors, run.stdout
    assert int(cases.group(1)) == 1932
    assert int(errors.group(1)) == 0, run.stdout
