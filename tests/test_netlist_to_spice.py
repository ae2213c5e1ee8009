import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "netlist_to_spice.tcl"
SMALL = (CASES / "netlist_small.v").read_text()


def convert(netlist, output):
    return subprocess.run(["yosys", "-q", "-p", f"tcl {SCRIPT} {netlist} {output}"],
                          capture_output=True, text=True, cwd=ROOT)


def body(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


# KNOWN ANSWER

def test_small_netlist_matches_expected(tmp_path):
    output = tmp_path / "small.spice"
    assert convert(CASES / "netlist_small.v", output).returncode == 0
    assert body(output) == body(CASES / "netlist_small.spice")


def test_header_supplies_first_and_generator_named(tmp_path):
    output = tmp_path / "small.spice"
    convert(CASES / "netlist_small.v", output)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated from ") and "netlist_to_spice.tcl" in lines[0]
    assert lines[1] == ".subckt small VDD VSS a b en y_0 y_1 q"
    assert lines[-1] == ".ends"


def test_supply_pins_follow_kit_order(tmp_path):
    output = tmp_path / "small.spice"
    convert(CASES / "netlist_small.v", output)
    inverter = next(line for line in body(output) if line.endswith("sky130_fd_sc_hd__inv_1"))
    assert inverter.split()[1:] == ["stage_0", "VSS", "VSS", "VDD", "VDD", "_0_", "sky130_fd_sc_hd__inv_1"]


# REJECTED INPUT

def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "missing.spice"
    assert convert(tmp_path / "missing.v", output).returncode != 0
    assert not output.exists()


def test_garbled_file_fails(tmp_path):
    output = tmp_path / "garbled.spice"
    run = convert(CASES / "netlist_garbled.v", output)
    assert run.returncode != 0
    assert "ERROR" in run.stdout + run.stderr
    assert not output.exists()


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_9"),
    ("sky130_fd_sc_hd__inv_1", "my_inverter"),
    (".A(stage[0]),", ".A(stage[0]), .Z(a),"),
    (".A(a),\n    .B(1'b1),", ".A(a),"),
    (".Q(stage[1]),", ".Q(stage[1]),\n    .Q_N(),"),
    (".Q(stage[1]),", ".Q(1'b0),"),
    (".B(1'b1)", ".B(1'bx)"),
    (".A(stage[0])", ".A(stage)"),
    (".A(stage[0])", ".A(stage[2])"),
    (".A(stage[0])", ".A(missing)"),
    ("assign q = stage[1];", "assign q = stage[1] & a;"),
    ("assign q = stage[1];", "always @(posedge a) q <= a;"),
    ("assign q = stage[1];", "assign q = 1'b0;"),
    ("assign q = stage[1];", "assign q = stage[1];\n  assign q = a;"),
    ("  wire _0_;", "  wire _0_;\n  wire VDD;\n  assign VDD = a;"),
    ("  wire _0_;", "  wire _0_;\n  wire #"),
    ("endmodule", "  other _6_ (.a(a));\nendmodule\nmodule other(a);\n  input a;\nendmodule"),
    ("endmodule", ""),
])
def test_bad_netlist_fails(tmp_path, old, new):
    assert old in SMALL
    netlist = tmp_path / "bad.v"
    netlist.write_text(SMALL.replace(old, new, 1))
    output = tmp_path / "bad.spice"
    assert convert(netlist, output).returncode != 0
    assert not output.exists()
