import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
from environment import FAILURE_PATTERNS, BenchError, Library  # noqa: E402


def library_of(folder, tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cell from sign-off: every cell comes from the folder\n")
    return Library(str(netlist), cells_folder=str(folder))


# CAPACITORS AS WIRED

def test_capacitors_read_from_the_cells_are_the_design(tmp_path):
    sides = model.network_capacitors(library_of(os.path.join(ROOT, "cells"), tmp_path), model.design_result())
    design = {row["name"]: row["ff"] for row in model.design_result()["capacitors"]
              if row["units"] > 0 and row["role"] != "load"}
    design["hold"] = design.pop("term_b_f")
    for side in ("p", "n"):
        assert sides[side].keys() == design.keys()
        for name, value in design.items():
            assert sides[side][name] == pytest.approx(value, rel=1e-9), (side, name)


def copy_cells(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(os.path.join(ROOT, "cells"), folder)
    return folder


def test_a_direct_branch_wired_as_sampled_fails(tmp_path):
    folder = copy_cells(tmp_path)
    path = folder / "bl_sec1.spice"
    text = path.read_text()
    # the bottom plate of y into x1 now takes y in p2 and returns in p1
    text = text.replace("xsyp yp byp p1 p1b", "xsyp yp byp p2 p2b").replace("xsypr vcmo byp p2 p2b",
                                                                           "xsypr vcmo byp p1 p1b")
    path.write_text(text)
    with pytest.raises(BenchError, match="sec1_y"):
        model.network_capacitors(library_of(folder, tmp_path), model.design_result())


def test_a_missing_capacitor_fails(tmp_path):
    folder = copy_cells(tmp_path)
    path = folder / "bl_sec3.spice"
    lines = [line for line in path.read_text().splitlines() if not line.lower().startswith("xcyn ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="side n"):
        model.network_capacitors(library_of(folder, tmp_path), model.design_result())


# CLOCK WINDOWS AND THE TRANSIENT

def clocks(width_p1, width_p2, lead=4e-9, periods=30, step=0.1e-9):
    time = np.arange(0, periods * 500e-9, step)
    phase = np.mod(time, 500e-9)
    def pulse(start, width):
        return np.where((phase > start) & (phase < start + width), 1.8, 0.0)
    return {"time": time, "v(p1)": pulse(10e-9, width_p1 + lead), "v(p1e)": pulse(10e-9, width_p1),
            "v(p2)": pulse(260e-9, width_p2 + lead), "v(p2e)": pulse(260e-9, width_p2)}


def test_settle_windows_known_answer():
    p1, p2 = model.settle_windows(clocks(230e-9, 200e-9), 1.8)
    assert p1 == pytest.approx(230e-9, abs=0.3e-9)
    assert p2 == pytest.approx(200e-9, abs=0.3e-9)


def test_a_dead_clock_fails():
    waves = clocks(230e-9, 200e-9)
    waves["v(p2e)"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        model.settle_windows(waves, 1.8)


def test_a_missing_transient_fails(tmp_path):
    with pytest.raises(BenchError):
        model.transistor_gains(str(tmp_path), 1.8)


def test_a_garbled_transient_fails(tmp_path):
    (tmp_path / "model_tran.txt").write_text("time v(srcp)\n0 0.9\n1e-9 abc\n")
    with pytest.raises(BenchError):
        model.transistor_gains(str(tmp_path), 1.8)


def test_a_co_simulator_that_did_not_start_fails():
    # what ngspice prints, and runs on, when d_cosim can't open its compiled file
    assert FAILURE_PATTERNS.search("/tmp/x/bl_clkdiv.vvp: Unable to open input file.")
    assert FAILURE_PATTERNS.search("Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.")
