"""Icarus builds of the control logic, with the cp_code table flattened through Yosys."""
import json
import pathlib
import shutil
import subprocess

from revel import model

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
RTL = ROOT / "rtl"
CP_TABLE = model.CP_TABLE
ENTRIES = 48

# Compile order: packages first, top last.
RTL_FILES = [
    "revel_pkg.sv", "reset_sync.sv", "gray_counter.sv", "gray_sync.sv", "refclk_watchdog.sv",
    "band_search.sv", "lock_detect.sv", "reg_block.sv", "dcc_trim.sv", "sequencer.sv", "revel_ctrl.sv",
]

FLATTEN = """
module cp_table_flat (output logic [191:0] flat);
  for (genvar i = 0; i < 48; i++) begin : entry
    assign flat[4*i +: 4] = cp_table_pkg::CP_CODE_RESET[i];
  end
endmodule
"""


class BuildError(RuntimeError):
    """A tool that is missing or a source that does not build."""


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not installed")


def flat_table(folder, table=CP_TABLE):
    """The 48 reset codes as Yosys (slang) reads them from a cp_table_pkg.sv."""
    require("yosys")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = pathlib.Path(table)
    if not table.is_file():
        raise BuildError(f"{table} is missing")
    wrapper = folder / "cp_table_flat.sv"
    wrapper.write_text(FLATTEN)
    netlist = folder / "cp_table_flat.json"
    run = subprocess.run(
        ["yosys", "-q", "-p", f"read_slang {table} {wrapper}; hierarchy -top cp_table_flat; proc; opt; "
                              f"write_json {netlist}"],
        capture_output=True, text=True)
    if run.returncode != 0:
        raise BuildError(f"yosys could not read {table}:\n{run.stdout}{run.stderr}")
    bits = json.loads(netlist.read_text())["modules"]["cp_table_flat"]["ports"]["flat"]["bits"]
    if len(bits) != 4 * ENTRIES or any(bit not in ("0", "1") for bit in bits):
        raise BuildError(f"{table} does not reduce to 48 constant 4-bit codes")
    return [sum(int(bits[4 * i + k]) << k for k in range(4)) for i in range(ENTRIES)]


def flat_package(folder, table=CP_TABLE):
    """Icarus copy of cp_table_pkg with the table as one vector, because Icarus has no array parameters."""
    codes = flat_table(folder, table)
    value = sum(code << (4 * i) for i, code in enumerate(codes))
    table = pathlib.Path(table)
    path = pathlib.Path(folder) / "cp_table_pkg_flat.sv"
    path.write_text(
        f"// Flattened for Icarus from {table.name} by benches/logic/icarus.py.\n"
        "`timescale 1ns / 1ps\n"
        "package cp_table_pkg;\n"
        f"  localparam logic [191:0] CP_CODE_RESET_FLAT = 192'h{value:048x};\n"
        "endpackage\n")
    return path


def sources(folder, table=CP_TABLE, rtl=RTL):
    """RTL files in compile order, with the flattened table package."""
    rtl = pathlib.Path(rtl)
    return [rtl / "revel_pkg.sv", flat_package(folder, table)] + [rtl / name for name in RTL_FILES[1:]]


def compile_bench(folder, top, bench_files, image="bench.vvp", table=CP_TABLE, rtl=RTL):
    """Compile the RTL and bench files with iverilog; returns the image path."""
    require("iverilog", "vvp")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / image
    command = ["iverilog", "-g2012", "-DCP_TABLE_FLAT", "-I", str(HERE), "-s", top, "-o", str(output),
               *map(str, sources(folder, table, rtl)), *map(str, bench_files)]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise BuildError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return output
