import collections
import os
import re
import shutil
import sys
import threading

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
from environment import FAILURE_PATTERNS, BenchError, Library  # noqa: E402


@pytest.fixture(scope="module")
def design():
    return model.design_result()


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


# CAPACITANCE ON Y

def test_capacitance_on_y_follows_the_netlists(tmp_path):
    before = model.y_capacitance(library_of(os.path.join(ROOT, "cells"), tmp_path))
    folder = copy_cells(tmp_path)
    # 100 fF more on sec3's bottom plate of y, which is reset in p2, and 50 fF more on y itself
    path = folder / "bl_sec3.spice"
    path.write_text(path.read_text().replace(".ends bl_sec3", "Cx_byp byp VSS 100f\n.ends bl_sec3"))
    path = folder / "botladder.spice"
    path.write_text(path.read_text().replace(".ends botladder", "Cx_outp outp VSS 0.05p\n.ends botladder"))
    after = model.y_capacitance(library_of(folder, tmp_path))
    assert after["p"]["joined"] - before["p"]["joined"] == pytest.approx(100.0)
    assert after["p"]["held"] - before["p"]["held"] == pytest.approx(50.0)
    assert after["n"] == pytest.approx(before["n"])


def test_capacitance_on_y_known_parts(tmp_path, design):
    found = model.y_capacitance(library_of(os.path.join(ROOT, "cells"), tmp_path))
    design = {row["name"]: row["ff"] for row in design["capacitors"]}
    with open(os.path.join(ROOT, "cells", "bl_term.spice")) as handle:
        placed = next(line for line in handle if line.lower().startswith("xota"))
    units = float(re.search(r"\bload=([0-9.]+)", placed).group(1))
    ota = model.mim_capacitance(2.85, 2.85) * units
    # held: at least the amplifier's own load and the hold capacitor; joined: at least the next stage's
    # 2 pF and the sections' y capacitors
    assert found["p"]["held"] > ota + design["term_b_f"]
    assert found["p"]["joined"] > 1990 + design["sec1_y"] + design["sec3_y"]


def test_the_p1_feedback_capacitor_is_not_on_y(tmp_path, design):
    before = model.y_capacitance(library_of(os.path.join(ROOT, "cells"), tmp_path))
    folder = copy_cells(tmp_path)
    path = folder / "bl_term.spice"
    units = next(row["units"] for row in design["capacitors"] if row["name"] == "term_a_f")
    text = path.read_text()
    assert text.count("m=%d mult=%d" % (units, units)) == 2
    path.write_text(text.replace("m=%d mult=%d" % (units, units), "m=%d mult=%d" % (2 * units, 2 * units)))
    assert model.y_capacitance(library_of(folder, tmp_path)) == before


def test_switched_wiring_follows_the_netlists(tmp_path, design):
    caps = {row["name"]: row["ff"] for row in design["capacitors"]}
    hold = caps.pop("term_b_f")
    before = model.switched_capacitance(library_of(os.path.join(ROOT, "cells"), tmp_path), caps, hold)
    folder = copy_cells(tmp_path)
    # 100 fF on the top plates of y into x3, which meet the virtual ground in p1, and 40 fF on the top plates
    # of the termination's hold capacitor, which meet it in p2
    path = folder / "bl_sec3.spice"
    path.write_text(path.read_text().replace(".ends bl_sec3", "Cx_typ typ VSS 100f\nCx_tyn tyn VSS 100f\n.ends bl_sec3"))
    path = folder / "bl_term.spice"
    path.write_text(path.read_text().replace(".ends bl_term", "Cx_tfbp tfbp VSS 40f\nCx_tfbn tfbn VSS 40f\n.ends bl_term"))
    after = model.switched_capacitance(library_of(folder, tmp_path), caps, hold)
    assert after["sec3"] == pytest.approx((before["sec3"][0] + 100.0, before["sec3"][1]))
    assert after["term"] == pytest.approx((before["term"][0], before["term"][1] + 40.0))
    assert after["sec1"] == before["sec1"] and after["sec2"] == before["sec2"]


@pytest.mark.parametrize("token, value", [("20f", 20e-15), ("0.05p", 50e-15), ("1.5e-13", 1.5e-13),
                                          ("{110*k}", 220.0), ("2meg", 2e6)])
def test_spice_values(token, value):
    assert model.spice_value(token, {"k": 2.0}) == pytest.approx(value)


def test_a_parameter_without_a_value_fails():
    with pytest.raises(BenchError):
        model.spice_value("{110*k}", {})


# MODEL AGAINST TRANSISTORS

def test_model_minus_transistors_sign():
    assert model.model_minus_transistors({60e3: -0.01, 120e3: -0.05}, {60e3: -0.03, 120e3: -0.02}) == \
        pytest.approx({60e3: 0.02, 120e3: -0.03})


def test_explained_share_known_answer():
    assert model.explained_share(-0.05, -0.0625) == pytest.approx(0.8)
    assert model.explained_share(0.02, -0.04) == pytest.approx(-0.5)


@pytest.mark.parametrize("deviation", [0.0, 0.004, -0.009, float("nan")])
def test_a_tiny_transistor_deviation_fails_the_share(deviation):
    with pytest.raises(BenchError):
        model.explained_share(-0.05, deviation)


def test_full_scale_of_the_design_network(design):
    result = design
    caps = {row["name"]: row["ff"] for row in result["capacitors"] if row["name"] != "term_b_f"}
    network = model.ErrorNetwork(caps, 1 / result["specification"]["fs"])
    full_scale, limiting = model.swing_limited_vpp(network, model.SWING_LIMIT, model.OFFSET)
    assert full_scale == pytest.approx(0.621, abs=0.0005)
    assert limiting in ("x1", "x2", "x3")


def test_operation_takes_start_and_curve_from_the_netlists_and_the_step(design):
    caps = {row["name"]: row["ff"] for row in design["capacitors"]}
    hold = caps.pop("term_b_f")
    gain, parasitic = 700.0, 500.0
    measured = {}
    for name, (own, inputs) in model.GROUPS.items():
        if name == "term_b":
            continue
        name = "term" if name == "term_a" else name
        inputs = sum(caps[branch] for branch in inputs)
        on = gain * caps[own] / (caps[own] + inputs + parasitic)
        off = gain * (hold if name == "term" else caps[own]) / ((hold if name == "term" else caps[own]) + parasitic)
        active = model.INTEGRATORS.get(name, 1)
        measured[(name, active)] = {"dc": on, "crossing_hz": 5e6}
        measured[(name, 3 - active)] = {"dc": off, "crossing_hz": 5e6}
    time = np.linspace(-50e-9, 3e-6, 30501)
    final, before, tau = 0.044, 0.0, 45e-9
    y_load = {"held": 4300.0, "joined": 3700.0}
    inputs = sum(caps[branch] for branch in model.GROUPS["term_a"][1])
    start = model.charge_shared_start(4300.0, 3700.0, caps["term_a_f"], inputs + parasitic)
    y = np.where(time < 0, before, final - (1 - start[1]) * (final - before) * np.exp(-np.clip(time, 0, None) / tau))
    step = {"time": time, "y": y, "before": before, "final": final, "unsettled": 0.0}
    ops = model.operation_from(measured, caps, hold, (238e-9, 240e-9), y_load, step)
    assert ops.amplifiers["term"].parasitic == pytest.approx(parasitic, rel=1e-9)
    assert ops.start == pytest.approx(start, rel=1e-9)
    assert ops.y_settling.at(90e-9) == pytest.approx(np.exp(-2), rel=1e-4)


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


# SIMULATIONS SIDE BY SIDE

def test_jobs_run_side_by_side_and_return_in_order():
    released = threading.Event()

    def first():
        # returns only once the second job has run, so the two must overlap
        return "first" if released.wait(timeout=60) else "alone"

    def second(value):
        released.set()
        return value

    assert model.side_by_side([(first,), (second, 2)], workers=2) == ["first", 2]


def test_a_failing_job_raises_its_own_error():
    def fail():
        raise BenchError("ngspice loop_p2 failed (exit 1)")

    with pytest.raises(BenchError, match=r"^ngspice loop_p2 failed \(exit 1\)$"):
        model.side_by_side([(abs, -1), (fail,), (abs, -2)])


def test_a_failing_simulation_stops_the_bench_with_its_message(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cell from sign-off\n")
    environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))

    def fail(settings, library, folder):
        raise BenchError("ngspice seed_p2 failed (exit 1)")

    monkeypatch.setattr(model, "transient_deck", lambda settings, library: "* deck\n")
    monkeypatch.setattr(model, "run_ngspice", lambda *arguments: "")
    monkeypatch.setattr(model, "loop_measurements", fail)
    monkeypatch.setattr(model, "held_step", lambda *arguments: {})
    monkeypatch.setattr(model.noise, "estimate", lambda *arguments: (0.0, 0.0, {}))
    monkeypatch.setattr(model.noise, "unit_capacitances",
                        lambda sizes, header, folder: collections.defaultdict(lambda: 18.0))
    assert model.run() == 1
    assert capsys.readouterr().err == "model: ngspice seed_p2 failed (exit 1)\n"
