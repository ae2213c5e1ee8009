import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from design.__main__ import NOISE_TARGET, STATE_PEAK, SWING_LIMIT, design, parse
from design.checks import amplifier_loads, swing_check
from design.mldd import mldd_gains, mldd_stability, section_loop_roots
from design.network import (BRANCHES, Branch, Network, find_cycle, fit_ratios, magnitude_error_db,
                            phase_graph, ratio_network)
from design.noise import BOLTZMANN, NoiseSource, output_noise
from design.prototype import Reference, chebyshev_elements

ROOT = Path(__file__).resolve().parents[1]
BAND = np.geomspace(20e3, 1e6, 1500)


@pytest.fixture(scope="module")
def reference():
    return Reference(0.5, 40e3, 2e6)


@pytest.fixture(scope="module")
def result():
    return design(parse([]))


# PROTOTYPE

def test_element_values():
    g = chebyshev_elements(3, 0.5)
    assert np.round(g, 4).tolist() == [1.5963, 1.0967, 1.5963]


def test_reference_attenuation_and_ripple(reference):
    assert -reference.gain_db(10e3) == pytest.approx(38.6, abs=0.1)
    passband = reference.gain_db(np.geomspace(40e3, 1e6, 4000))
    assert passband.max() == pytest.approx(0.0, abs=1e-4)
    assert passband.min() == pytest.approx(-0.5, abs=1e-3)
    assert reference.gain_db(1e6) == pytest.approx(0.0, abs=1e-9)


# NETWORK

def test_poles_on_reference(reference):
    network = ratio_network(fit_ratios(reference), reference)
    placed = sorted(network.poles(), key=lambda p: (p.real, p.imag))
    target = sorted(reference.poles(), key=lambda p: (p.real, p.imag))
    assert np.max(np.abs(np.array(placed) - np.array(target))) < 1e-6


def test_exact_and_rounded_response(result, reference):
    assert result["exact"]["error_db"] <= 0.01
    assert result["rounded"]["error_db"] <= 0.05
    caps = {row["name"]: row["ff"] for row in result["capacitors"]}
    network = Network(caps, reference.period)
    assert np.max(np.abs(magnitude_error_db(network, reference, BAND))) <= 0.05

    # a swapped sign must show
    swapped = [Branch(**{**b.__dict__, "sign": -b.sign}) if b.name == "term_a_x2" else b for b in BRANCHES]
    wrong = Network(caps, reference.period, swapped)
    assert np.max(np.abs(magnitude_error_db(wrong, reference, BAND))) > 1.0


def test_half_period_input_matches_simulation(reference):
    ratios = fit_ratios(reference, y_x2=0.77)
    network = ratio_network(ratios, reference)
    assert np.max(np.abs(magnitude_error_db(network, reference, BAND))) <= 0.01
    f = 60e3
    n = np.arange(6000)
    vin_p1 = np.cos(2 * np.pi * f * n * reference.period)
    vin_p2 = np.cos(2 * np.pi * f * (n + 0.5) * reference.period)
    y = network.simulate(vin_p1, vin_p2)[3000:, 0]
    expected = network.transfer(f)[0]
    predicted = np.real(expected * np.exp(2j * np.pi * f * n[3000:] * reference.period))
    assert np.max(np.abs(y - predicted)) < 1e-9


def test_mldd_rejected_and_network_stable(result, reference):
    gains = mldd_gains(reference.g, 40e3, 2e6)
    assert gains[0] == pytest.approx(9.90, abs=0.01)
    assert gains[1] == pytest.approx(14.41, abs=0.01)
    roots = section_loop_roots(gains[0], gains[1])
    assert np.min(np.real(roots)) == pytest.approx(-144.6, abs=0.1)
    stability = mldd_stability(reference.g, 40e3, 2e6)
    assert min(stability["worst_by_phasing"].values()) > 1.0
    assert max(abs(p) for p in result["rounded"]["poles"]) < 0.99
    assert max(abs(p) for p in result["exact"]["poles"]) < 0.99


@pytest.mark.parametrize("options", [
    ["--ripple-db", "0"],
    ["--ripple-db", "-0.5"],
    ["--fp", "500e3"],
    ["--fp", "600e3"],
    ["--fstop", "40e3"],
    ["--fstop", "50e3"],
    ["--topology", "mldd"],
])
def test_impossible_specification_exits(options):
    run = subprocess.run([sys.executable, "-m", "design", *options], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and "impossible specification" in lines[0]
    assert run.stdout == ""


# NOISE

def test_single_switched_capacitor_gives_ktc():
    capacitance = 250e-15
    caps = {"term_a_f": 1.0, "term_a_in": 1.0, "sec1_int": 1.0, "sec2_int": 1.0, "sec3_int": 1.0}
    network = Network(caps, 0.5e-6)
    source = NoiseSource("c", capacitance, "term_p1", 1)
    vrms, _ = output_noise(network, [source], temperature=398.0, unit=capacitance, sides=1)
    expected = np.sqrt(BOLTZMANN * 398.0 / capacitance)
    assert vrms == pytest.approx(expected, rel=0.01)

    twice, _ = output_noise(network, [NoiseSource("c", capacitance, "term_p1", 2)], 398.0, capacitance, 1)
    assert twice == pytest.approx(np.sqrt(2) * expected, rel=0.01)
    differential, _ = output_noise(network, [source], 398.0, capacitance, 2)
    assert differential == pytest.approx(np.sqrt(2) * expected, rel=0.01)


def test_noise_within_budget(result):
    assert result["noise_vrms"] <= NOISE_TARGET
    total_share = sum(row["noise_uv2"] for row in result["capacitors"])
    assert np.sqrt(total_share) * 1e-6 == pytest.approx(result["noise_vrms"], rel=1e-9)


# SWING AND LOOPS

def test_swing_flags_a_state_over_the_limit(result, reference):
    caps = {row["name"]: row["ff"] for row in result["capacitors"]}
    network = Network(caps, reference.period)
    rows = {row["output"]: row for row in swing_check(network, 0.3, 0.05, limit=0.5)}
    assert not rows["x1"]["ok"] and not rows["x2"]["ok"] and not rows["x3"]["ok"]
    assert rows["y_p1"]["ok"]
    assert all(row["ok"] for row in swing_check(network, 0.3, 0.05, limit=0.9))
    for state in ("x1", "x2", "x3"):
        assert rows[state]["peak_v"] == pytest.approx(STATE_PEAK, rel=0.01)
    assert all(row["ok"] for row in result["swing"])
    assert max(row["peak_v"] for row in result["swing"]) <= SWING_LIMIT


def test_phase_loops(result, reference):
    caps = {row["name"]: row["ff"] for row in result["capacitors"]}
    network = Network(caps, reference.period)
    for phase in (1, 2):
        assert find_cycle(phase_graph(network, phase)) is None

    # x1 wired straight into the termination amplifier closes term -> sec1 -> term inside p1
    direct = [Branch(**{**b.__dict__, "sampled": False}) if b.name == "term_a_x1" else b for b in BRANCHES]
    cycle = find_cycle(phase_graph(Network(caps, reference.period, direct), 1))
    assert cycle is not None and set(cycle) == {"term", "sec1"}


def test_fixed_loads_land_on_their_own_amplifier(result, reference):
    caps = {row["name"]: row["ff"] for row in result["capacitors"]}
    network = Network(caps, reference.period)
    bare = amplifier_loads(network, unit=1e-15)
    loaded = amplifier_loads(network, unit=1e-15, fixed={"sec2": 1e-12, "term": 3e-12})
    assert len(bare) == len(loaded)
    for before, after in zip(bare, loaded):
        added = {"sec2": 1e-12, "term": 3e-12}.get(before["amplifier"], 0.0)
        assert after["load_f"] - before["load_f"] == pytest.approx(added, abs=1e-18)
        assert after["beta"] == before["beta"]


def test_reported_loads_carry_the_ota_and_section_loads(result):
    ota = result["ota_load"]
    table = {row["name"]: row for row in result["capacitors"]}
    bare = {(row["amplifier"], row["phase"]): row["load_f"] for row in
            amplifier_loads(Network({name: row["ff"] for name, row in table.items()}, 0.5e-6), unit=1e-15)}
    for row in result["loads"]:
        extra = ota["units"][row["amplifier"]] * ota["ff_per_k"] / ota["units_per_k"]
        if row["amplifier"] != "term":
            extra += table[row["amplifier"] + "_load"]["ff"]
        assert row["load_f"] - bare[(row["amplifier"], row["phase"])] == pytest.approx(extra * 1e-15, rel=1e-9)
