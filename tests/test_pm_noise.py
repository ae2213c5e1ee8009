import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import environment  # noqa: E402
import noise  # noqa: E402
import pm  # noqa: E402
from environment import BenchError  # noqa: E402
from design.network import Network  # noqa: E402

FREQUENCY = np.geomspace(1e3, 10e9, 211)


def two_pole(gain, first, second, f=FREQUENCY):
    return gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def two_pole_margin(gain, first, second):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


# PHASE MARGIN

@pytest.mark.parametrize("second", [20e6, 50e6, 150e6])
def test_two_pole_margin(second):
    margin, crossing = pm.phase_margin(FREQUENCY, two_pole(3000, 15e3, second))
    expected, expected_crossing = two_pole_margin(3000, 15e3, second)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


def test_swapped_sign_fails():
    with pytest.raises(BenchError, match="positive"):
        pm.phase_margin(FREQUENCY, -two_pole(3000, 15e3, 50e6))


def test_no_crossing_fails():
    with pytest.raises(BenchError, match="no unity crossing"):
        pm.phase_margin(FREQUENCY, two_pole(3000, 1e9, 5e9))


def test_loop_gain_under_one_fails():
    with pytest.raises(BenchError):
        pm.phase_margin(FREQUENCY, two_pole(0.5, 15e3, 50e6))


def test_margin_below_zero_is_reported():
    third = two_pole(3000, 15e3, 20e6) / (1 + 1j * FREQUENCY / 20e6)
    margin, _ = pm.phase_margin(FREQUENCY, third)
    assert margin < 0


def test_tian_gives_the_return_ratio_of_a_loaded_loop():
    # a source of gain -a and output impedance zo drives an input impedance zi across the break
    f = FREQUENCY
    a = two_pole(1000, 20e3, 80e6)
    zo = 5e3 / (1 + 1j * f / 40e6)
    zi = 1 / (2j * math.pi * f * 2e-12)
    expected = a * zi / (zi + zo)

    # voltage run: 1 V in series, forward side at vb, return side at va = vb - 1
    vb = 1 / (1 + a + zo / zi)
    va = vb - 1
    # current run: 1 A into the junction; the probe carries the return side's current to the forward side
    v = 1 / (1 / zi + (1 + a) / zo)
    probe = -(1 + a) * v / zo
    loop = pm.tian_loop_gain(va, vb, probe, 1.0)
    assert np.allclose(loop, expected, rtol=1e-9)


# WORST OVER PHASES

@pytest.mark.parametrize("margins", [{"p1": 61.0, "p2": 54.0, "p1end": 70.0}, {"p1": 54.0, "p2": 61.0, "p1end": 70.0},
                                     {"p1": 61.0, "p2": 70.0, "p1end": 54.0}])
def test_worst_margin(margins):
    assert pm.worst(margins) == 54.0


@pytest.mark.parametrize("offsets", [{"p1": 3.0, "p2": -12.0}, {"p1": -12.0, "p2": 3.0},
                                     {"p1": 3.0, "p2": 1.0, "p1end": -12.0}])
def test_worst_offset_keeps_sign(offsets):
    assert pm.worst_offset(offsets) == -12.0


def test_every_configuration_is_judged():
    assert pm.CONFIGURATIONS == ((1, True), (2, True), (1, False))
    assert [environment.configuration(*item) for item in pm.CONFIGURATIONS] == ["p1", "p2", "p1end"]


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        pm.worst({})


# NGSPICE OUTPUT

RAW = """Title: test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(a)\tvoltage
Values:
 0\t1.0e+03,0.0e+00
\t2.0e+00,-1.0e+00

 1\t1.0e+04,0.0e+00
\t1.5e+00,-2.0e+00

"""


def write(tmp_path, text):
    path = tmp_path / "run.raw"
    path.write_text(text)
    return str(path)


def test_raw_reads(tmp_path):
    data = environment.read_raw(write(tmp_path, RAW), plot="AC Analysis", points=2)
    assert data["v(a)"][1] == complex(1.5, -2.0)
    assert np.real(data["frequency"]).tolist() == [1e3, 1e4]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        environment.read_raw(str(tmp_path / "absent.raw"))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("1.5e+00,-2.0e+00", "1.5e+00,nan"),
    lambda text: text.replace("1.5e+00,-2.0e+00", "garbage"),
    lambda text: text[:text.index(" 1\t")],
    lambda text: text.replace("No. Points: 2", "No. Points: x"),
    lambda text: text.replace("Values:", "Valuez:"),
])
def test_garbled_raw_fails(tmp_path, garble):
    with pytest.raises(BenchError):
        environment.read_raw(write(tmp_path, garble(RAW)), plot="AC Analysis", points=2)


def test_wrong_plot_fails(tmp_path):
    with pytest.raises(BenchError, match="plot"):
        environment.read_raw(write(tmp_path, RAW), plot="Operating Point")


def test_short_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="points"):
        environment.read_raw(write(tmp_path, RAW), plot="AC Analysis", points=211)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Circuit: x'\necho 'Error: unknown subckt: bl_ota'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    with pytest.raises(BenchError, match="unknown subckt"):
        environment.run_ngspice("deck\n.end\n", str(tmp_path), "run")


# OTA NOISE INJECTION

def flat_network(feedback=100.0):
    """y = charge / feedback with no state in the way: a flat unit transfer for a voltage on y."""
    caps = {"term_a_f": feedback, "term_a_in": 10.0, "sec1_int": 1.0, "sec2_int": 1.0, "sec3_int": 1.0}
    return Network(caps, 0.5e-6)


def test_white_variance_through_unit_transfer():
    network = flat_network()
    observed, paths = noise.injections(network, "term", 1)
    assert observed == "out"
    variance = 1e-8
    # a white sample per period spreads its variance evenly from 0 to fs/2 = 1 MHz
    expected = variance * (1e6 - 1e3) / 1e6
    assert noise.injected_variance(network, paths, variance) == pytest.approx(expected, rel=1e-3)


def test_correlated_readers_cancel():
    network = flat_network()
    paths = [("term_p1", 100.0, 0), ("term_p1", -100.0, 0)]
    assert noise.injected_variance(network, paths, 1e-8) == pytest.approx(0.0, abs=1e-20)


def test_integrator_noise_is_the_input_charge():
    caps = {"term_a_f": 100.0, "sec1_int": 80.0, "sec1_y": 20.0, "sec1_x2": 13.0, "sec2_int": 1.0, "sec3_int": 1.0}
    observed, paths = noise.injections(Network(caps, 0.5e-6), "sec1", 1)
    assert observed == "vg"
    assert paths == [("sec1", 33.0, 0)]


def test_holding_section_is_read_by_its_loads():
    caps = {"term_a_f": 100.0, "term_a_x2": 60.0, "sec1_int": 80.0, "sec1_x2": 13.0, "sec2_int": 50.0,
            "sec3_int": 1.0}
    observed, paths = noise.injections(Network(caps, 0.5e-6), "sec2", 1)
    assert observed == "out"
    assert sorted(paths) == [("sec1", 13.0, 0), ("term_p1", -60.0, 0)]


def test_sampled_reader_waits_a_period():
    caps = {"term_a_f": 100.0, "term_a_x1": 40.0, "sec1_int": 80.0, "sec2_int": 1.0, "sec3_int": 1.0}
    observed, paths = noise.injections(Network(caps, 0.5e-6), "sec1", 2)
    assert observed == "out"
    assert paths == [("term_p1", -40.0, 1)]


def test_held_termination_output_is_not_sampled():
    # a p2 hold capacitor with no p2 input set passes no sample on
    caps = {"term_a_f": 100.0, "term_a_in": 10.0, "term_b_f": 4.0, "sec1_int": 1.0, "sec2_int": 1.0,
            "sec3_int": 1.0}
    network = Network(caps, 0.5e-6)
    assert noise.injections(network, "term", 2) == (None, [])
    found = [(amplifier, phase) for amplifier, phase, _, _ in noise.cases(network, ["term", "sec1"])]
    assert ("term", 1) in found and ("term", 2) not in found


def test_white_density_integrates():
    f = np.geomspace(1e3, 1e10, 141)
    density = 1e-8 / np.sqrt(1 + (f / 1e8) ** 2)
    expected = 1e-16 * 1e8 * (math.atan(1e10 / 1e8) - math.atan(1e3 / 1e8))
    assert noise.integrate_density(f, density) == pytest.approx(expected, rel=0.01)


def test_density_not_rolled_off_fails():
    f = np.geomspace(1e3, 1e10, 141)
    with pytest.raises(BenchError, match="rolled off"):
        noise.integrate_density(f, np.full(f.size, 1e-8))


# CAPACITORS AT THE CORNER

def test_capacitance_from_its_source_current():
    # 15 fF at 1 MHz draws j*2*pi*1e6*15e-15 A out of the source's positive end
    current = -1j * 2 * math.pi * 1e6 * 15e-15
    assert noise.capacitance(current, 1e6) == pytest.approx(15e-15, rel=1e-9)
    assert noise.capacitance(current, 2e6) == pytest.approx(7.5e-15, rel=1e-9)


@pytest.mark.parametrize("current", [1j * 1e-10, 1e-10 - 1e-10j, complex("nan"), 0j])
def test_capacitance_of_a_wrong_probe_fails(current):
    with pytest.raises(BenchError):
        noise.capacitance(current, 1e6)


def test_corner_capacitors_scale_each_row_by_its_own_unit(tmp_path, monkeypatch):
    table = {"a": {"units": 10, "w_um": 2.85, "l_um": 2.85}, "b": {"units": 3, "w_um": 4.35, "l_um": 4.35}}
    raw = ["Title: x", "Date: x", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3", "No. Points: 1",
           "Variables:", "\t0\tfrequency\tfrequency", "\t1\ti(vmim0)\tcurrent", "\t2\ti(vmim1)\tcurrent",
           "Values:", " 0\t1.0e+06,0.0e+00", "\t0.0e+00,%r" % (-2 * math.pi * 1e6 * 15e-15),
           "\t0.0e+00,%r" % (-2 * math.pi * 1e6 * 40e-15), ""]
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        (tmp_path / "mim.raw").write_text("\n".join(raw))

    monkeypatch.setattr(noise, "run_ngspice", fake_run)
    caps, units = noise.corner_capacitors(table, "header.spice", str(tmp_path))
    assert units == {(2.85, 2.85): pytest.approx(15.0), (4.35, 4.35): pytest.approx(40.0)}
    assert caps == {"a": pytest.approx(150.0), "b": pytest.approx(120.0)}
    assert "w=2.85 l=2.85" in decks[0] and "w=4.35 l=4.35" in decks[0]


def test_corner_capacitors_without_a_probe_fail(tmp_path, monkeypatch):
    table = {"a": {"units": 10, "w_um": 2.85, "l_um": 2.85}}
    raw = ["Title: x", "Date: x", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2", "No. Points: 1",
           "Variables:", "\t0\tfrequency\tfrequency", "\t1\tv(top0)\tvoltage", "Values:",
           " 0\t1.0e+06,0.0e+00", "\t1.0e+00,0.0e+00", ""]
    monkeypatch.setattr(noise, "run_ngspice",
                        lambda text, folder, name: (tmp_path / "mim.raw").write_text("\n".join(raw)))
    with pytest.raises(BenchError, match="lacks"):
        noise.corner_capacitors(table, "header.spice", str(tmp_path))


@pytest.mark.parametrize("separator", [".", "_"])
def test_ota_density_sums_only_its_own_devices(separator):
    ones = np.ones(3)
    data = {
        "onoise.m.xsec1.xota.xinp.msky130": 3 * ones,
        "onoise.m.xsec1.xota.xinp.msky130%sid" % separator: 3 * ones,
        "onoise.m.xsec1.xota.xinn.msky130": 4 * ones,
        "onoise.m.xsec1.xota.xinn.msky130%sid" % separator: 4 * ones,
        "onoise.m.xsec10.xota.xinp.msky130": 100 * ones,
        "onoise.m.xsec10.xota.xinp.msky130%sid" % separator: 100 * ones,
        "onoise_spectrum": 1000 * ones,
    }
    assert noise.ota_density(data, "xsec1.xota") == pytest.approx(5 * ones)


def test_ota_density_of_an_absent_instance_fails():
    with pytest.raises(BenchError, match="no noise contribution"):
        noise.ota_density({"onoise.m.xterm.xota.x1.m": np.ones(2), "onoise.m.xterm.xota.x1.m.id": np.ones(2)},
                          "xsec2.xota")


# SPICE TEXT

def test_logical_lines_join_and_strip():
    text = "* title comment\nR1 a b 1k $ inline\n+ tc=0\n\n* note\nc1 a 0 1p ; other\n"
    assert environment.logical_lines(text) == ["R1 a b 1k tc=0", "c1 a 0 1p"]


def test_continuation_without_a_line_fails():
    with pytest.raises(BenchError, match="continuation"):
        environment.logical_lines("+ r1 a b 1k\n")


def test_instance_keeps_its_parameters():
    item = environment.element("Xota VDD VSS inp inn bl_ota k=2 w={300*k}")
    assert (item.name, item.nodes, item.model, item.rest) == (
        "xota", ["vdd", "vss", "inp", "inn"], "bl_ota", ["k=2", "w={300*k}"])
    assert item.line(["a", "b", "c", "d"]) == "xota a b c d bl_ota k=2 w={300*k}"


def test_unknown_element_fails():
    with pytest.raises(BenchError, match="not understood"):
        environment.element("q1 c b e npn")


def test_subcircuit_first_definition_wins():
    text = ".subckt cell a b k=1\nr1 a b 1k\n.ends\n.subckt cell a b\nr1 a b 5k\n.ends\n"
    cells = environment.subcircuits(text, "test")
    assert cells["cell"].ports == ["a", "b"]
    assert cells["cell"].elements[0].rest == ["1k"]


@pytest.mark.parametrize("text", [".subckt cell a\nr1 a 0 1\n", ".subckt a x\n.subckt b y\n.ends\n.ends\n",
                                  ".ends\n"])
def test_broken_subcircuit_fails(text):
    with pytest.raises(BenchError):
        environment.subcircuits(text, "test")


# STATIC PHASES

def test_phase_levels():
    one = environment.phase_levels(1)
    assert (one["p1"], one["p1b"], one["p1e"], one["p1eb"]) == ("vdd", "0", "vdd", "0")
    assert (one["p2"], one["p2b"], one["p2e"], one["p2eb"]) == ("0", "vdd", "0", "vdd")
    two = environment.phase_levels(2)
    assert all(two["p1" + suffix] == one["p2" + suffix] for suffix in ("", "b", "e", "eb"))
    with pytest.raises(BenchError):
        environment.phase_levels(3)


def test_end_of_p1_differs_only_in_the_early_line():
    end = environment.phase_levels(1, early=False)
    assert (end["p1"], end["p1b"], end["p1e"], end["p1eb"]) == ("vdd", "0", "0", "vdd")
    assert (end["p2"], end["p2b"], end["p2e"], end["p2eb"]) == ("0", "vdd", "0", "vdd")
    one = environment.phase_levels(1)
    assert {net for net in one if one[net] != end[net]} == {"p1e", "p1eb"}


# CONNECTIVITY

def small_library(tmp_path, body):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "botladder.spice").write_text(".subckt botladder VDD VSS a\n" + body + ".ends\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("")
    return environment.Library(str(netlist), str(cells), str(fixture))


def test_floating_nets_follow_the_switches(tmp_path):
    body = ("xn1 a p1 b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
            "xn2 b p2 c VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
            "xp1 c p1 d VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n"
            "xc1 d e sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
            "r1 a VSS 1k\n")
    library = small_library(tmp_path, body)
    top = library.schematics["botladder"]
    for levels, floating in (({"p1": "vdd", "p2": "0"}, [["c"], ["d"], ["e"]]),
                             ({"p1": "0", "p2": "vdd"}, [["b", "c", "d"], ["e"]])):
        rename = dict(levels, vss="0")
        elements = [environment.Element(item.name, [rename.get(node, node) for node in item.nodes], item.model,
                                         item.rest) for item in top.elements]
        flat = environment.Flat(library, elements)
        assert sorted(sorted(group) for group in flat.floating()) == floating


def test_device_without_a_rule_fails(tmp_path):
    library = small_library(tmp_path, "xd a VSS sky130_fd_pr__diode_pw2nd_05v5 area=1\n")
    with pytest.raises(BenchError, match="no DC rule"):
        environment.Flat(library, library.schematics["botladder"].elements)


# WHOLE FILTER FROM THE CELLS

CELLS = os.path.join(os.path.dirname(__file__), "..", "cells")


def netlist_of(tmp_path, cells, extra=""):
    path = tmp_path / "netlist.spice"
    path.write_text("".join(open(os.path.join(CELLS, cell + ".spice")).read() for cell in cells) + extra)
    return str(path)


@pytest.fixture
def library(tmp_path):
    return environment.Library(netlist_of(tmp_path, ["bl_ota", "bl_tg", "bl_swn"]))


@pytest.mark.parametrize("phase, early", [(1, True), (2, True), (1, False)])
def test_every_amplifier_gets_its_probes_and_paths(library, phase, early):
    network = environment.Filter(library, phase, early=early)
    assert sorted(network.amplifiers) == ["sec1", "sec2", "sec3", "term"]
    text = "\n".join(network.lines)
    for name, amplifier in network.amplifiers.items():
        assert amplifier.inputs == ("%s.vgp" % amplifier.instance, "%s.vgn" % amplifier.instance)
        assert amplifier.ota == amplifier.instance + ".xota"
        assert "v%s_dp %s_oap %s dc 0 ac 0" % (name, name, amplifier.out[0]) in text
        assert "r%s_gp %s.vgp" % (name, amplifier.instance) in text
        assert "r%s_cmref %s_cms" % (name, name) in text
    assert network.amplifiers["sec1"].out == ("x1p", "x1n")
    assert network.amplifiers["term"].out == ("outp", "outn")
    # no clock generator or divider, and the next stage is on y
    assert "bl_clkgen" not in text and "bl_clkdiv" not in text
    assert any(line.startswith("xnext vdd outp outn") for line in network.lines)


def test_shorted_input_plates_float_only_in_p2(library):
    assert environment.Filter(library, 1).floating == []
    assert environment.Filter(library, 2).floating == [["xterm.bin", "xterm.bip"]]


def test_end_of_p1_leaves_the_input_top_plates_open(library):
    network = environment.Filter(library, 1, early=False)
    floating = sorted(group[0] for group in network.floating)
    for plate in ("xterm.tip", "xterm.tin", "xterm.t1p", "xterm.t2n", "xterm.t3p"):
        assert plate in floating
    # the feedback capacitor stays across the amplifier until p1 falls
    assert "xterm.tfap" not in floating
    # p1 p1b p2 p2b p1e p2e
    xterm = next(line for line in network.lines if line.startswith("xterm "))
    assert xterm.split()[-7:] == ["vdd", "0", "0", "vdd", "0", "0", "bl_term"]


def test_cells_come_from_the_netlist_first(library):
    assert library.used["bl_ota"].origin == library.netlist_path
    assert library.used["bl_sec1"].origin.endswith("bl_sec1.spice")
    assert ".include %s" % os.path.join(library.cells_folder, "bl_ota.spice") not in library.includes
    assert ".include %s" % os.path.join(library.cells_folder, "bl_sec2.spice") in library.includes


def flat_section():
    ports = open(os.path.join(CELLS, "bl_sec1.spice")).readline().split()[2:]
    return (".subckt bl_sec1 %s\nxota_x1 xota_tail vgp vgn VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n"
            "r1 vgp VSS 1\n.ends bl_sec1\n" % " ".join(ports))


def test_extracted_section_is_reached_by_flat_names(tmp_path):
    library = environment.Library(netlist_of(tmp_path, ["bl_ota", "bl_tg", "bl_swn"], flat_section()))
    environment.Filter(library, 1)
    assert library.used["bl_sec1"].origin == library.netlist_path
    assert library.reach("xsec1.vgp") == "xsec1.vgp"
    assert library.reach("xsec1.xota.tail") == "xsec1.xota_tail"
    assert library.reach("xterm.xota.tail") == "xterm.xota.tail"
    with pytest.raises(BenchError, match="not in bl_sec1"):
        library.reach("xsec1.xota.foldp")


def test_extracted_section_with_other_ports_fails(tmp_path):
    text = flat_section().replace("yp yn", "yn yp", 1)
    with pytest.raises(BenchError, match="ports"):
        environment.Library(netlist_of(tmp_path, ["bl_ota"], text))


def test_missing_cell_fails(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in os.listdir(CELLS):
        if name.endswith(".spice") and name != "bl_sec2.spice":
            (cells / name).write_text(open(os.path.join(CELLS, name)).read())
    with pytest.raises(BenchError, match="bl_sec2"):
        environment.Library(netlist_of(tmp_path, ["bl_ota"]), str(cells))


# OPERATING POINT CHECK

def operating_point(network, amplifier, oap=0.91, oan=0.91, vgp=0.56, vgn=0.56, cms=0.66):
    op = {"v(vbn)": [0.65], "v(vcmo)": [0.90], "v(vcmi)": [0.56]}
    op["v(%s)" % amplifier.pins[0]] = [oap]
    op["v(%s)" % amplifier.pins[1]] = [oan]
    op["v(%s)" % amplifier.inputs[0]] = [vgp]
    op["v(%s)" % amplifier.inputs[1]] = [vgn]
    op["v(%s)" % amplifier.cms] = [cms]
    return {name: np.array(value) for name, value in op.items()}


@pytest.mark.parametrize("common, expected", [(0.91, 0.01), (0.87, -0.03)])
def test_output_offset_keeps_its_sign(library, common, expected):
    network = environment.Filter(library, 1)
    amplifier = network.amplifiers["sec1"]
    op = operating_point(network, amplifier, oap=common, oan=common, cms=0.65 + expected)
    assert environment.check_bias(op, network, amplifier, 1.8) == pytest.approx(expected)


@pytest.mark.parametrize("change", [dict(oap=0.92, oan=0.90), dict(vgp=0.58, vgn=0.58), dict(cms=0.70)])
def test_false_operating_point_fails(library, change):
    network = environment.Filter(library, 1)
    amplifier = network.amplifiers["term"]
    with pytest.raises(environment.OperatingPointError):
        environment.check_bias(operating_point(network, amplifier, **change), network, amplifier, 1.8)


def test_dead_bias_fails(library):
    network = environment.Filter(library, 2)
    amplifier = network.amplifiers["sec2"]
    op = operating_point(network, amplifier)
    op["v(vbn)"] = np.array([0.01])
    with pytest.raises(BenchError, match="did not start"):
        environment.check_bias(op, network, amplifier, 1.8)


class _Cell:
    def __init__(self, lines):
        self.elements = [environment.element(line) for line in lines]


class _Library:
    def __init__(self, extracted):
        self.top_instances = {"xsec1": "bl_sec1", "xterm": "bl_term"}
        flat = _Cell(["X0 vgp x1n sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85",
                      "X6 vcmo p2 byp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15",
                      "X7 xota_foldn vgp xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5",
                      "X8 x1p vbnc xota_foldp VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1"])
        self.netlist = {"bl_sec1": flat} if extracted else {}
        self.used = {"bl_sec1": flat}


def test_ota_devices_in_a_schematic_cell():
    assert noise.ota_devices(_Library(False), "xsec1.xota") == (["xsec1.xota"], None)
    assert noise.ota_devices(_Library(True), "xterm.xota") == (["xterm.xota"], None)


def test_ota_density_needs_every_device():
    data = {"onoise.m.xsec1.x7.msky130_fd_pr__pfet_01v8_lvt": np.ones(2),
            "onoise.m.xsec1.x7.msky130_fd_pr__pfet_01v8_lvt.id": np.ones(2),
            "onoise.m.xsec1.x6.msky130_fd_pr__nfet_01v8_lvt": 3 * np.ones(2),
            "onoise.m.xsec1.x6.msky130_fd_pr__nfet_01v8_lvt.id": 3 * np.ones(2)}
    assert noise.ota_density(data, ["xsec1.x7"]) == pytest.approx(np.ones(2))
    with pytest.raises(BenchError, match="xsec1.x8"):
        noise.ota_density(data, ["xsec1.x7", "xsec1.x8"])


def test_ota_devices_in_a_schematic_given_as_the_sign_off_netlist():
    library = _Library(True)
    library.netlist["bl_sec1"] = library.used["bl_sec1"] = _Cell(
        ["xota VDD VSS vgp vgn x1p x1n vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc bl_ota k=1"])
    assert noise.ota_devices(library, "xsec1.xota") == (["xsec1.xota"], None)


def test_ota_devices_missing_in_an_extracted_cell_fails():
    library = _Library(True)
    library.used["bl_sec1"] = _Cell(["X6 vcmo p2 byp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15"])
    with pytest.raises(environment.BenchError):
        noise.ota_devices(library, "xsec1.xota")


# AMPLIFIER PICKED OUT OF A FLAT SECTION

def fingered_section(fingers=2, change=None):
    """bl_sec1 as an extraction gives it: the schematic amplifier's transistors cut into fingers, every other
    one with drain and source swapped, a row-end dummy on the tail and a switch of the section itself."""
    schematics = environment.read_subcircuits(os.path.join(CELLS, "bl_sec1.spice"))
    schematics.update(environment.read_subcircuits(os.path.join(CELLS, "bl_ota.spice")))
    section, ota = schematics["bl_sec1"], schematics["bl_ota"]
    placed = next(item for item in section.elements if item.name == "xota")
    port_net = dict(zip(ota.ports, placed.nodes))
    names = environment.instance_parameters(ota, {})
    lines = []
    for item in ota.elements:
        if "fet" not in item.model:
            continue
        nodes = [port_net.get(node, "xota_" + node) for node in item.nodes]
        given = environment.assignments(item.rest)
        width = environment.parameter_value(given["w"], names)
        length = environment.parameter_value(given["l"], names)
        for finger in range(fingers):
            drain, gate, source, body = nodes
            if finger % 2:
                drain, source = source, drain
            lines.append("X%d %s %s %s %s %s ad=1 pd=1 as=1 ps=1 w=%g l=%g" % (
                len(lines), drain, gate, source, body, item.model, width / fingers, length))
    count = len(lines)
    lines += ["X%d xota_tail xota_tail xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5" % count,
              "X%d vcmo p2 byp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15" % (count + 1)]
    if change:
        lines = change(lines)
    text = ".subckt bl_sec1 %s\n%s\n.ends\n" % (" ".join(section.ports), "\n".join(lines))
    return text, sum(1 for item in ota.elements if "fet" in item.model)


def flat_library(tmp_path, text):
    library = environment.Library(netlist_of(tmp_path, ["bl_ota", "bl_tg", "bl_swn"], text))
    library.top_instances = {"xsec1": "bl_sec1", "xterm": "bl_term"}
    return library


def test_flat_section_yields_exactly_the_amplifier(tmp_path):
    text, count = fingered_section(fingers=4)
    devices, counts = noise.ota_devices(flat_library(tmp_path, text), "xsec1.xota")
    assert counts == (4 * count, count, 1)
    assert devices == ["xsec1.x%d" % index for index in range(4 * count)]


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: [lines[0].replace("w=", "w=1")] + lines[1:],
    lambda lines: [line[:-1] + "1" if line.endswith(" l=2") else line for line in lines],
    lambda lines: [line.replace(" vbpc ", " vbp ") for line in lines],
    lambda lines: lines + ["X999 xota_foldp vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4"],
], ids=["finger missing", "wider", "shorter", "wrong gate", "extra device"])
def test_flat_section_unlike_the_schematic_fails(tmp_path, change):
    text, _ = fingered_section(change=change)
    with pytest.raises(BenchError, match="not its schematic"):
        noise.ota_devices(flat_library(tmp_path, text), "xsec1.xota")


def merged_section(text):
    """The fingered section as layout/merge_extracted.py writes it: parallel fingers as one instance, m=mult."""
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
    import merge_extracted
    lines, _ = merge_extracted.merge(merge_extracted.read(text, "fingered"))
    return "\n".join(lines) + "\n"


def test_merged_flat_section_yields_the_amplifier_with_its_fingers_counted(tmp_path):
    text, count = fingered_section(fingers=4)
    merged = merged_section(text)
    assert " m=4 mult=4" in merged
    devices, counts = noise.ota_devices(flat_library(tmp_path, merged), "xsec1.xota")
    assert counts == (4 * count, count, 1)
    assert len(devices) < 4 * count


def test_merged_transistor_whose_mult_is_not_m_fails(tmp_path):
    merged = merged_section(fingered_section(fingers=4)[0]).replace(" mult=4", "", 1)
    with pytest.raises(BenchError, match="mult"):
        noise.ota_devices(flat_library(tmp_path, merged), "xsec1.xota")


def test_parameter_values():
    assert environment.parameter_value("{192*k}", {"k": 2.0}) == 384.0
    assert environment.parameter_value("0.5", {}) == 0.5
    for text in ("{__import__('os')}", "{m*2}", "{'a'}"):
        with pytest.raises(BenchError):
            environment.parameter_value(text, {"k": 1.0})
    assert environment.assignments(["w={40*k}", "l=0.5"]) == {"w": "{40*k}", "l": "0.5"}
    cells = environment.subcircuits(".subckt cell a b params: k=1\nr1 a b 1k\n.ends\n", "test")
    assert cells["cell"].params == {"k": "1"}
