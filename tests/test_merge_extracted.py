import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge_extracted.py"
sys.path.insert(0, str(ROOT / "layout"))

import merge_extracted  # noqa: E402


def run(source, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)], capture_output=True, text=True,
                          cwd=ROOT)


def devices(path):
    """name -> (nodes, model, settings as numbers) of every X line."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line[:1].lower() != "x":
            continue
        tokens = line.split()
        plain = [token for token in tokens[1:] if "=" not in token]
        settings = dict(token.split("=", 1) for token in tokens if "=" in token)
        found[tokens[0]] = (plain[:-1], plain[-1], {name: float(value) for name, value in settings.items()})
    return found


def junctions(found, net):
    """Drain or source area and perimeter on a net, over all nfet_01v8_lvt of w=10 l=0.5 gated by g, m counted."""
    area = perimeter = 0.0
    for nodes, model, values in found.values():
        if model != "sky130_fd_pr__nfet_01v8_lvt" or nodes[1] != "g" or nodes[3] != "VSS" or values["w"] != 10 \
                or values["l"] != 0.5 or set((nodes[0], nodes[2])) != {"out", "a"}:
            continue
        count = values.get("m", 1.0)
        side = "d" if nodes[0] == net else "s"
        area += count * values["a" + side]
        perimeter += count * values["p" + side]
    return area, perimeter


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    output = tmp_path_factory.mktemp("merge") / "fingers_merged.spice"
    result = run(CASES / "merge_fingers.spice", output)
    assert result.returncode == 0, result.stderr
    return output, result.stdout


# MERGING

def test_every_merged_device_has_mult_equal_to_m(merged):
    output, _ = merged
    found = devices(output)
    counted = [name for name, (_, _, values) in found.items() if "m" in values]
    assert counted, "nothing was merged"
    for name, (_, _, values) in found.items():
        assert values.get("m", 1.0) == values.get("mult", 1.0), name


def test_flipped_fingers_merge_keeping_width_and_junctions(merged):
    output, _ = merged
    before, after = devices(CASES / "merge_fingers.spice"), devices(output)
    nodes, _, values = after["X0"]
    assert nodes == ["out", "g", "a", "VSS"]
    assert values["m"] == 4 and values["w"] == 10
    for net in ("out", "a"):
        assert junctions(after, net) == pytest.approx(junctions(before, net))
    # the fingers' junctions on out, turned to X0's orientation: 2.9, 1.45, 1.45, 2.9
    assert values["ad"] == pytest.approx(8.7 / 4) and values["as"] == pytest.approx(5.8 / 4)
    assert values["pd"] == pytest.approx(61.74 / 4) and values["ps"] == pytest.approx(41.16 / 4)
    assert not {"X1", "X2", "X3"} & set(after)


def test_devices_that_differ_do_not_merge(merged):
    output, _ = merged
    after = devices(output)
    # in w, l, gate, body, model and source net
    for name in ("X4", "X5", "X6", "X7", "X8", "X9"):
        assert name in after and "m" not in after[name][2], name


def test_unit_capacitors_merge_in_either_order_by_size_and_nets(merged):
    output, _ = merged
    after = devices(output)
    assert after["X12"][2]["m"] == 3 and after["X12"][2]["mult"] == 3
    assert "X13" not in after and "X14" not in after
    assert "m" not in after["X15"][2] and "m" not in after["X16"][2]


def test_row_end_dummies_merge_and_parasitics_pass_through(merged):
    output, _ = merged
    assert devices(output)["X10"][2]["m"] == 2
    lines = output.read_text().splitlines()
    for line in (CASES / "merge_fingers.spice").read_text().splitlines():
        if line.startswith("C"):
            assert line in lines


def test_counts_in_and_out_per_kind(merged):
    _, printed = merged
    assert "sky130_fd_pr__nfet_01v8_lvt: 11 in, 7 out" in printed
    assert "sky130_fd_pr__nfet_01v8: 1 in, 1 out" in printed
    assert "sky130_fd_pr__cap_mim_m3_1: 5 in, 3 out" in printed
    assert "parasitic C: 3 in, 3 out" in printed


def test_merged_netlist_merges_to_itself(merged, tmp_path):
    output, _ = merged
    again = tmp_path / "again.spice"
    assert run(output, again).returncode == 0
    assert devices(again) == devices(output)


# FAILURES

def test_garbled_input_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "merge_garbled.spice", output)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not output.exists()


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr


CELL = ".subckt c VSS a b g\n%s\n.ends c\n"


@pytest.mark.parametrize("body, message", [
    ("M0 a g b VSS nmos w=1 l=1", "not understood"),
    ("X0 a g b VSS bl_ota", "not a kit device"),
    ("X0 a g b sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "terminals"),
    ("X0 a g b VSS sky130_fd_pr__nfet_01v8_lvt w=1", "has no l"),
    ("X0 a g b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad", "not a setting"),
    ("X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1.5", "whole count"),
    ("C0 a VSS", "two nodes and a value"),
    ("C0 a VSS 1x", "not a number"),
], ids=["bare MOSFET", "subcircuit", "three terminals", "no l", "setting", "fraction of m", "short C", "C value"])
def test_lines_it_cannot_read_fail(tmp_path, body, message):
    source = tmp_path / "in.spice"
    source.write_text(CELL % body)
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("text", ["", "* only a comment\n", "X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n",
                                  ".subckt c a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"],
                         ids=["empty", "comment", "outside a cell", "no ends"])
def test_netlist_without_a_whole_cell_fails(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    assert run(source, tmp_path / "out.spice").returncode != 0


def test_fingers_with_perimeters_either_side_of_the_width_fail(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(CELL % "X0 a g b VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=12 as=1 ps=12 w=10 l=1\n"
                             "X1 a g b VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=0 as=1 ps=12 w=10 l=1")
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "perimeters" in result.stderr


# THE CHECK ON ITS OWN OUTPUT

def test_output_with_m_unlike_mult_stops_it():
    parts = merge_extracted.read(CELL % "X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2", "in")
    for body in ("X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2",
                 "X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=1"):
        with pytest.raises(merge_extracted.MergeError, match="mult"):
            merge_extracted.check(parts, CELL % body, "out")


def test_output_that_loses_a_finger_stops_it():
    parts = merge_extracted.read(CELL % "X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"
                                        "X1 b a sky130_fd_pr__cap_mim_m3_1 w=2 l=2", "in")
    merge_extracted.check(parts, CELL % "X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2", "out")
    with pytest.raises(merge_extracted.MergeError, match="fingers"):
        merge_extracted.check(parts, CELL % "X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1", "out")


def test_input_with_m_but_no_mult_stops_it(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(CELL % "X0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4")
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "mult" in result.stderr
