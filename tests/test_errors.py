import math
import os
import sys
from dataclasses import replace

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from design.errors import (AMPLIFIERS, IDEAL, Amplifier, DelayedTermination, ErrorNetwork, ModelError,  # noqa: E402
                           Operation, amplifier_from_loop_gains, breakdown, chained, closed_loop_tau,
                           deviation_db, dynamic_range_db, mismatch_yield, mldd_growth)
from design.network import Network, fit_ratios, normalised_caps  # noqa: E402
from design.prototype import Reference  # noqa: E402

REFERENCE = Reference(0.5, 40e3, 2e6)
PERIOD = REFERENCE.period
TONES = (60e3, 120e3, 240e3)


@pytest.fixture(scope="module")
def exact_caps():
    return normalised_caps(fit_ratios(REFERENCE), REFERENCE.weights)


def operation(gain=3000.0, parasitic=0.05, tau=(15e-9, 15e-9), settle=(242e-9, 242e-9), hold=0.014):
    return Operation({name: Amplifier(gain, parasitic, tau) for name in AMPLIFIERS}, settle, hold)


# KNOWN ANSWERS

def test_ideal_amplifiers_and_exact_capacitors_give_the_reference(exact_caps):
    band = np.geomspace(20e3, 1e6, 200)
    error = deviation_db(ErrorNetwork(exact_caps, PERIOD, IDEAL), REFERENCE, band)
    assert np.max(np.abs(error)) < 0.005


def test_ideal_error_network_is_the_plain_network(exact_caps):
    f = np.geomspace(1e3, 1e6, 50)
    plain = Network(exact_caps, PERIOD).transfer(f)
    assert np.allclose(ErrorNetwork(exact_caps, PERIOD, IDEAL).transfer(f), plain, rtol=1e-12)


def test_loop_gains_give_back_gain_and_parasitic():
    own, inputs, parasitic, gain = 2.718, 0.9, 0.45, 700.0
    on = gain * own / (own + inputs + parasitic)
    off = gain * own / (own + parasitic)
    assert amplifier_from_loop_gains(own, inputs, on, off) == pytest.approx((gain, parasitic), rel=1e-9)
    hold = 0.072
    on = gain * own / (own + inputs + parasitic)
    off = gain * hold / (hold + parasitic)
    assert amplifier_from_loop_gains(own, inputs, on, off, hold) == pytest.approx((gain, parasitic), rel=1e-9)


def test_integrator_leak_matches_the_charge_equation(exact_caps):
    # One period of sec3 alone: x(C + S_off/A) + q = x_new (C + S_on/A), with y held at zero.
    amp = Amplifier(500.0, 0.3, (0.0, 0.0))
    ops = Operation({name: amp for name in AMPLIFIERS}, (math.inf, math.inf), 0.0)
    network = ErrorNetwork(exact_caps, PERIOD, ops)
    own, inputs = exact_caps["sec3_int"], exact_caps["sec3_y"]
    x_new = network.step([0.0, 0.0, 1.0, 0.0], 0.0, 0.0)[4]
    # x3 also reaches y through the termination, so take y's share out of the expected value
    y = network.step([0.0, 0.0, 1.0, 0.0], 0.0, 0.0)[0]
    expected = ((own + (own + 0.3) / 500) + network.signed("sec3_y") * y) / (own + (own + inputs + 0.3) / 500)
    assert x_new == pytest.approx(expected, rel=1e-12)


def test_chained_settling_limits():
    assert chained(0.0, 10e-9, 100e-9) == 0.0
    assert chained(10e-9, 0.0, 100e-9) == pytest.approx(math.exp(-10))
    assert chained(10e-9, 10e-9, 100e-9) == pytest.approx(10 * math.exp(-10))
    assert chained(10e-9, 10e-9 * (1 + 1e-9), 100e-9) == pytest.approx(10 * math.exp(-10), rel=1e-6)


# DIRECTION OF EACH TERM

def test_a_gain_that_halves_lowers_the_passband(exact_caps):
    full = deviation_db(ErrorNetwork(exact_caps, PERIOD, operation(gain=600.0)), REFERENCE, TONES)
    half = deviation_db(ErrorNetwork(exact_caps, PERIOD, operation(gain=300.0)), REFERENCE, TONES)
    assert np.all(half < full - 0.005)
    # and halves the error to first order
    assert np.all(np.abs(full / half - 0.5) < 0.05)


def test_termination_output_follows_its_charge_equation(exact_caps):
    # y (Cf + (Cf + inputs + Cp)/A) = Q + Cp y_hold / A, with Q the ideal charge; more Cp, less y
    outputs = []
    for parasitic in (0.05, 0.5):
        amp = Amplifier(300.0, parasitic, (0.0, 0.0))
        network = ErrorNetwork(exact_caps, PERIOD, Operation({name: amp for name in AMPLIFIERS}))
        y = network.step([0.0, 0.0, 0.0, 0.2], 1.0, 0.0)[0]
        feedback = exact_caps["term_a_f"]
        inputs = sum(exact_caps[name] for name in ("term_a_in", "term_a_x1", "term_a_x2", "term_a_x3"))
        charge = network.signed("term_a_in") + parasitic * 0.2 / 300
        assert y == pytest.approx(charge / (feedback + (feedback + inputs + parasitic) / 300), rel=1e-12)
        outputs.append(y)
    assert outputs[1] < outputs[0]


def test_settling_error_vanishes_with_time_and_grows_with_tau(exact_caps):
    settled = deviation_db(ErrorNetwork(exact_caps, PERIOD, operation(settle=(1.0, 1.0))), REFERENCE, TONES)
    gain_only = deviation_db(ErrorNetwork(exact_caps, PERIOD, operation(tau=(0.0, 0.0))), REFERENCE, TONES)
    assert np.allclose(settled, gain_only, atol=1e-9)
    slow = deviation_db(ErrorNetwork(exact_caps, PERIOD, operation(tau=(60e-9, 60e-9))), REFERENCE, TONES)
    fast = deviation_db(ErrorNetwork(exact_caps, PERIOD, operation(tau=(15e-9, 15e-9))), REFERENCE, TONES)
    assert np.max(np.abs(slow - gain_only)) > 10 * np.max(np.abs(fast - gain_only))


def test_breakdown_adds_up_to_the_whole_model(exact_caps):
    rows = breakdown(exact_caps, PERIOD, operation(gain=600.0), REFERENCE)
    whole = deviation_db(ErrorNetwork(exact_caps, PERIOD, operation(gain=600.0)), REFERENCE, TONES)
    assert np.allclose(sum(step for _, step, _ in rows), whole, atol=1e-12)
    assert np.allclose(rows[-1][2], whole, atol=1e-12)


def test_delayed_termination_strays_where_ours_does_not(exact_caps):
    ours = deviation_db(Network(exact_caps, PERIOD), REFERENCE, TONES)
    delayed = deviation_db(DelayedTermination(exact_caps, PERIOD), REFERENCE, TONES)
    assert np.max(np.abs(ours)) < 0.005
    assert abs(delayed[0]) > 0.5


def test_mldd_ladder_grows_at_this_clock_ratio():
    radius, growth = mldd_growth(REFERENCE)
    assert radius > 1 and growth > 0


def test_dynamic_range_known_answer():
    # 0.6 Vpp is 212.1 mVrms, 212.1 uVrms below it is 60 dB
    assert dynamic_range_db(0.6, 0.6 / (2 * math.sqrt(2)) * 1e-3) == pytest.approx(60.0)


# YIELD

def test_yield_is_repeatable_and_falls_with_mismatch(exact_caps):
    ops = operation()
    first = mismatch_yield(exact_caps, PERIOD, ops, REFERENCE, samples=60, seed=3)
    again = mismatch_yield(exact_caps, PERIOD, ops, REFERENCE, samples=60, seed=3)
    assert first == again
    assert mismatch_yield(exact_caps, PERIOD, ops, REFERENCE, sigma=0.0, samples=5)[0] == 100.0
    assert mismatch_yield(exact_caps, PERIOD, ops, REFERENCE, sigma=0.2, samples=60, seed=3)[0] < 100.0


# MISSING OR GARBLED BLOCK RESULTS

@pytest.mark.parametrize("on, off", [(float("nan"), 300.0), (-5.0, 300.0), (300.0, 0.0), (300.0, float("inf"))])
def test_garbled_loop_gains_fail(on, off):
    with pytest.raises(ModelError):
        amplifier_from_loop_gains(2.7, 0.9, on, off)


def test_loop_gains_that_fit_no_amplifier_fail():
    # more loop gain with more capacitance on the node is no amplifier
    with pytest.raises(ModelError):
        amplifier_from_loop_gains(2.7, 0.9, 400.0, 300.0)


def test_a_missing_amplifier_fails(exact_caps):
    partial = Operation({name: Amplifier() for name in AMPLIFIERS if name != "sec2"})
    with pytest.raises(ModelError):
        ErrorNetwork(exact_caps, PERIOD, partial)


def test_no_crossover_fails():
    with pytest.raises(ModelError):
        closed_loop_tau(0.0)
    with pytest.raises(ModelError):
        closed_loop_tau(float("nan"))


def test_a_p2_input_set_is_outside_the_model(exact_caps):
    caps = dict(exact_caps, term_b_f=1.0, term_b_in=0.5)
    with pytest.raises(ModelError):
        ErrorNetwork(caps, PERIOD, replace(IDEAL))
