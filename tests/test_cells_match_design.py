import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from design.network import BRANCH  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
PHASES = {"p1": 1, "p1e": 1, "p2": 2, "p2e": 2}

# cell, capacitor instance stem, design name; each stem has a _p and _n side ending in p and n
PLACED = [
    ("bl_term", "xcfa", "term_a_f"),
    ("bl_term", "xcfb", "term_b_f"),
    ("bl_term", "xci", "term_a_in"),
    ("bl_term", "xc1", "term_a_x1"),
    ("bl_term", "xc2", "term_a_x2"),
    ("bl_term", "xc3", "term_a_x3"),
    ("bl_sec1", "xcint", "sec1_int"),
    ("bl_sec1", "xcy", "sec1_y"),
    ("bl_sec1", "xcx", "sec1_x2"),
    ("bl_sec1", "xcl", "sec1_load"),
    ("bl_sec2", "xcint", "sec2_int"),
    ("bl_sec2", "xcx", "sec2_x3"),
    ("bl_sec2", "xcl", "sec2_load"),
    ("bl_sec3", "xcint", "sec3_int"),
    ("bl_sec3", "xcy", "sec3_y"),
    ("bl_sec3", "xcl", "sec3_load"),
]

# cell nets that carry each network signal, positive side
SOURCES = {"inp": "vin", "yp": "y", "x1p": "x1", "x2p": "x2", "x3p": "x3"}


def parse_cell(name, folder=os.path.join(ROOT, "cells")):
    instances = []
    with open(os.path.join(folder, f"{name}.spice")) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if not fields or fields[0].startswith("*") or fields[0].startswith("."):
                continue
            if fields[0][0] in "xX":
                params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                nodes = [field for field in fields[1:] if "=" not in field]
                instances.append({"name": fields[0].lower(), "model": nodes[-1], "nodes": nodes[:-1],
                                  "params": params})
    return instances


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    path = tmp_path_factory.mktemp("design") / "design.json"
    subprocess.run([sys.executable, "-m", "design", "--json", str(path)], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    with open(path) as handle:
        return json.load(handle)


@pytest.fixture(scope="module")
def design(result):
    return {row["name"]: row for row in result["capacitors"]}


def capacitor(cell, instance):
    found = [item for item in parse_cell(cell) if item["name"] == instance]
    assert len(found) == 1, f"{cell}: {instance} not found exactly once"
    assert found[0]["model"] == MIM
    return found[0]


def test_every_capacitor_has_the_design_size(design):
    for cell, stem, name in PLACED:
        for side in "pn":
            item = capacitor(cell, stem + side)
            assert float(item["params"]["w"]) == pytest.approx(design[name]["w_um"], abs=1e-6), (cell, stem, side)
            assert float(item["params"]["l"]) == pytest.approx(design[name]["l_um"], abs=1e-6), (cell, stem, side)
            # mult scales the kit's mismatch to the whole capacitor, since m copies share one draw
            assert int(item["params"]["m"]) == design[name]["units"], (cell, stem, side)
            assert int(item["params"]["mult"]) == design[name]["units"], (cell, stem, side)


def subckt_defaults(name, folder=os.path.join(ROOT, "cells")):
    with open(os.path.join(folder, f"{name}.spice")) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", name]:
                return dict(field.split("=", 1) for field in fields[2:] if "=" in field)
    raise AssertionError(f"{name}: no .subckt line")


def test_ota_output_load_has_the_design_size(result):
    load = result["ota_load"]
    for side in "pn":
        item = capacitor("bl_ota", "xcl" + side)
        assert item["nodes"][:2] == ["VSS", "out" + side]
        assert float(item["params"]["w"]) == pytest.approx(load["w_um"], abs=1e-6)
        assert float(item["params"]["l"]) == pytest.approx(load["l_um"], abs=1e-6)
        assert item["params"]["m"] == item["params"]["mult"] == "{load}"
    # scaled with the amplifier's size parameter, as its devices are, unless the instance gives it
    assert subckt_defaults("bl_ota")["load"] == "{%d*k}" % load["units_per_k"]
    # one unit capacitor for the whole drawn section
    assert (load["w_um"], load["l_um"]) == (result["unit"]["w_um"], result["unit"]["l_um"])


def ota_instances():
    found = {}
    for cell in ("bl_term", "bl_sec1", "bl_sec2", "bl_sec3"):
        items = [item for item in parse_cell(cell) if item["model"] == "bl_ota"]
        assert len(items) == 1, cell
        found[cell[3:]] = items[0]
    return found


def test_ota_sizes_in_the_cells_follow_the_design(result):
    for amplifier, item in ota_instances().items():
        assert float(item["params"]["k"]) == result["ota_load"]["size"][amplifier], amplifier


def test_ota_loads_in_the_cells_follow_the_design(result):
    ota = result["ota_load"]
    for amplifier, item in ota_instances().items():
        if amplifier in ota["given"]:
            assert int(item["params"]["load"]) == ota["units"][amplifier] == ota["given"][amplifier], amplifier
        else:
            assert "load" not in item["params"], amplifier
            assert ota["units"][amplifier] == round(ota["units_per_k"] * ota["size"][amplifier]), amplifier


def test_no_capacitor_beyond_the_design(design):
    placed = {(cell, stem + side) for cell, stem, _ in PLACED for side in "pn"}
    for cell in ("bl_term", "bl_sec1", "bl_sec2", "bl_sec3"):
        for item in parse_cell(cell):
            if item["model"] == MIM:
                assert (cell, item["name"]) in placed, f"{cell}: {item['name']} is not in the design"
    for name, row in design.items():
        if row["units"] == 0:
            assert all(entry[2] != name for entry in PLACED), name


def switches_at(instances, node):
    """(other terminal, phase) of every switch with one terminal on node."""
    found = []
    for item in instances:
        if item["model"] not in ("bl_tg", "bl_swn"):
            continue
        a, b, gate = item["nodes"][:3]
        if node in (a, b):
            found.append((b if a == node else a, PHASES[gate]))
    return found


def branch_as_wired(cell, stem):
    """Source, transfer phase, sampled and sign of an input capacitor, read from the netlist."""
    instances = parse_cell(cell)
    top, bottom = capacitor(cell, stem + "p")["nodes"][:2]
    transfers = [(node, phase) for node, phase in switches_at(instances, top) if node in ("vgp", "vgn")]
    assert len(transfers) == 1, f"{cell} {stem}: top plate reaches the amplifier {len(transfers)} times"
    target, phase = transfers[0]
    sources = [(node, when) for node, when in switches_at(instances, bottom) if node in SOURCES]
    assert len(sources) == 1, f"{cell} {stem}: bottom plate sees {len(sources)} sources"
    net, when = sources[0]
    sampled = when != phase
    sign = 1 if target == "vgp" else -1
    if sampled:
        sign = -sign
    return SOURCES[net], phase, sampled, sign


@pytest.mark.parametrize("cell, stem, name", [entry for entry in PLACED if not entry[2].endswith(("_f", "_int", "_load"))])
def test_wiring_follows_the_branch_table(design, cell, stem, name):
    branch = BRANCH[name]
    assert branch_as_wired(cell, stem) == (branch.source, branch.phase, branch.sampled, branch.sign)


def test_wiring_check_catches_a_crossed_branch(tmp_path, monkeypatch):
    text = open(os.path.join(ROOT, "cells", "bl_term.spice")).read()
    text = text.replace("xt1p t1p vgp p1e", "xt1p t1p vgn p1e")
    (tmp_path / "bl_term.spice").write_text(text)
    original = parse_cell
    monkeypatch.setattr(sys.modules[__name__], "parse_cell",
                        lambda name, folder=str(tmp_path): original(name, folder))
    assert branch_as_wired("bl_term", "xc1")[3] == -BRANCH["term_a_x1"].sign
