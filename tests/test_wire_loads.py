import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "cells"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wire_loads  # noqa: E402
from environment import BenchError, element, read_subcircuits  # noqa: E402


def library():
    found = {}
    for name in ("bl_sec1", "bl_ota", "bl_swn", "bl_term", "bl_sec2", "bl_sec3"):
        found.update(read_subcircuits(os.path.join(ROOT, "cells", name + ".spice")))
    return found


def write(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return str(path)


# EXTRACTED VALUES

def test_couplings_sum_both_orders_and_units(tmp_path):
    path = write(tmp_path, "* x\nC1 vgp VSS 84.0f\nC2 VSS vgp 0.016p\nC3 vgp vgn 2e-15\nX0 a b c\n")
    pairs = wire_loads.couplings(path)
    assert pairs[("vgp", "vss")] == pytest.approx(100e-15)
    assert pairs[("vgn", "vgp")] == pytest.approx(2e-15)


@pytest.mark.parametrize("text", ["C1 vgp VSS\n", "C1 vgp VSS 1x5f\n", "* nothing\n"])
def test_garbled_or_empty_extraction_fails(tmp_path, text):
    with pytest.raises(BenchError):
        wire_loads.couplings(write(tmp_path, text))


# ROLES

def test_drawn_section_roles():
    found = wire_loads.roles("bl_sec1", library())
    assert found["vgp"][0] == "virtual ground" and found["vgp"][1] == 151 + 28 + 22
    assert found["typ"] == ("top plate", 28, {"vgp", "typ", "txp"})
    assert found["byp"][:2] == ("bottom plate", 28)
    assert found["x1p"][:2] == ("state line", 151 + 120)
    assert found["oap"][:2] == ("state line", 110)


def test_termination_amplifier_roles():
    found = wire_loads.roles("bl_term", library())
    # the amplifier's output carries the load its instance gives, not 110 units per k
    assert found["oap"][:2] == ("state line", 55)
    assert found["tfap"][0] == "top plate"
    assert found["bfap"][0] == "bottom plate"
    assert found["yp"][0] == "state line"
    # every top plate that reaches vgp is one node with it
    assert found["tip"][2] == found["vgp"][2]


def test_ota_load_follows_the_instance():
    cells = library()
    instance = lambda rest: element("xota a b bl_ota " + rest)
    assert wire_loads.ota_load_units(cells, instance("k=2")) == 220
    assert wire_loads.ota_load_units(cells, instance("k=3.5 load=7")) == 7
    assert wire_loads.ota_load_units(cells, instance("")) == 110


# SCALING

def test_one_node_couplings_left_out_and_twins_kept():
    found = {"vgp": ("virtual ground", 4.0, {"vgp", "tp"}), "vgn": ("virtual ground", 4.0, {"vgn", "tn"}),
             "tp": ("top plate", 1.0, {"vgp", "tp"}), "tn": ("top plate", 1.0, {"vgn", "tn"})}
    pairs = {("tp", "vgp"): 5e-15, ("vgn", "vgp"): 3e-15, ("tn", "vgp"): 1e-15, ("vgp", "vss"): 7e-15,
             ("tn", "vgn"): 5e-15, ("vgn", "vss"): 7e-15}
    figures = wire_loads.measured(pairs, found)
    assert figures["vgp"][2] == pytest.approx(7e-15)
    assert figures["vgp"][3] == pytest.approx(4e-15)


def test_square_root_law_known_answer():
    figures = {"ap": ("bottom plate", 16.0, 40e-15, 0.0), "an": ("bottom plate", 4.0, 20e-15, 0.0)}
    for kind in ("virtual ground", "top plate", "state line"):
        figures[kind] = (kind, 1.0, 1e-15, 0.0)
    table = wire_loads.coefficients(figures)
    assert table["bottom plate"][0] == pytest.approx(60e-15 / 6.0)
    lines = wire_loads.wire_lines("x", {"bp": ("bottom plate", 100.0, {"bp"}),
                                        "bn": ("bottom plate", 100.0, {"bn"})}, table)
    assert "Cw_bp bp VSS 100f" in lines
    assert math.isclose(wire_loads.law_check(figures, "bottom plate")["square root"], 1.0)
