import math
import os
import sys
from dataclasses import replace

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from design.checks import equal_peak_scaling  # noqa: E402
from design.errors import (AMPLIFIERS, IDEAL, Amplifier, DelayedTermination, ErrorNetwork, ModelError,  # noqa: E402
                           Operation, Settling, amplifier_from_loop_gains, breakdown, chained, charge_shared_start,
                           closed_loop_tau, deviation_db, dynamic_range_db, mismatch_yield, mldd_growth,
                           settling_from_step, swing_limited_vpp)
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


def test_switched_wiring_is_kept_apart_from_the_parasitic():
    # 0.2 joins the node only while the section integrates, 0.05 only while it holds
    own, inputs, parasitic, gain, active, holding = 2.718, 0.9, 0.45, 700.0, 0.2, 0.05
    on = gain * own / (own + inputs + parasitic + active)
    off = gain * own / (own + parasitic + holding)
    found = amplifier_from_loop_gains(own, inputs, on, off, switched=(active, holding))
    assert found == pytest.approx((gain, parasitic), rel=1e-9)
    hold = 0.072
    off = gain * hold / (hold + parasitic + holding)
    found = amplifier_from_loop_gains(own, inputs, on, off, hold, switched=(active, holding))
    assert found == pytest.approx((gain, parasitic), rel=1e-9)


def test_integrator_leak_counts_the_active_phase_wiring(exact_caps):
    # x3 (C + (C + Cp)/A) = x3_new (C + (C + inputs + Cp + switched)/A), with y held at zero by an ideal term
    amplifiers = {name: Amplifier(500.0, 0.3, (0.0, 0.0), (0.2, 0.05)) for name in AMPLIFIERS}
    amplifiers["term"] = Amplifier()
    network = ErrorNetwork(exact_caps, PERIOD, Operation(amplifiers))
    own, inputs = exact_caps["sec3_int"], exact_caps["sec3_y"]
    out = network.step([0.0, 0.0, 1.0, 0.0], 0.0, 0.0)
    expected = ((own + (own + 0.3) / 500) + network.signed("sec3_y") * out[0]) / (own + (own + inputs + 0.5) / 500)
    assert out[4] == pytest.approx(expected, rel=1e-12)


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


def test_closed_loop_tau_of_10_mhz():
    assert closed_loop_tau(10e6) == pytest.approx(15.915e-9, abs=0.001e-9)


def single_amplifiers(gain=math.inf, parasitic=0.0, term_tau=(0.0, 0.0), section_tau=(0.0, 0.0)):
    amplifiers = {name: Amplifier(gain, parasitic, section_tau) for name in AMPLIFIERS}
    amplifiers["term"] = Amplifier(gain, parasitic, term_tau)
    return amplifiers


def test_one_step_with_a_set_time_constant(exact_caps):
    # y starts at 0.4 y_held - 0.1 y_target and keeps exp(-3) of its distance after three time constants
    ops = Operation(single_amplifiers(term_tau=(10e-9, 70e-9)), (30e-9, 90e-9), 0.0, (0.4, -0.1))
    network = ErrorNetwork(exact_caps, PERIOD, ops)
    target = network.signed("term_a_in") / exact_caps["term_a_f"]
    start = 0.4 * 0.2 - 0.1 * target
    y_p1 = network.step([0.0, 0.0, 0.0, 0.2], 1.0, 0.0)[0]
    assert y_p1 == pytest.approx(target + (start - target) * math.exp(-3), rel=1e-12)


def test_charge_shared_start_solves_the_two_nodes():
    held, joined, feedback, at_node = 4.3, 3.7, 5.06, 14.9
    a, b = charge_shared_start(held, joined, feedback, at_node)
    # y and the virtual ground g just after the switches close, from held y = 1 and a target of 2
    y_held, y_target = 1.0, 2.0
    matrix = np.array([[held + joined + feedback, -feedback], [-feedback, feedback + at_node]])
    charge = np.array([held * y_held, -feedback * y_target])
    y, _ = np.linalg.solve(matrix, charge)
    assert a * y_held + b * y_target == pytest.approx(y, rel=1e-12)
    assert (a, b) == pytest.approx((0.3651, -0.1089), abs=1e-4)


def exponential_step(tau, feedthrough, before=0.1, final=0.5):
    time = np.concatenate((np.linspace(-50e-9, 0, 11)[:-1], np.linspace(0, 3e-6, 30001)))
    y = np.where(time < 0, before, final - (1 - feedthrough) * (final - before) * np.exp(-np.clip(time, 0, None) / tau))
    return time, y


def test_settling_from_a_step_known_answer():
    time, y = exponential_step(40e-9, -0.11)
    curve = settling_from_step(time, y, 0.1, 0.5)
    assert curve.at(0.0) == pytest.approx(1.0, rel=1e-9)
    assert curve.at(120e-9) == pytest.approx(math.exp(-3), rel=1e-6)
    # a step that reaches y through the source resistance lacks all of itself at first, and no more
    slow = np.where(time < 0, 0.1, 0.5 - 0.4 * (np.exp(-np.clip(time, 0, None) / 40e-9) * 1.25
                                                 - 0.25 * np.exp(-np.clip(time, 0, None) / 8e-9)))
    curve = settling_from_step(time, slow, 0.1, 0.5)
    assert max(curve.remaining) == pytest.approx(1.0)
    assert curve.at(120e-9) == pytest.approx(1.25 * math.exp(-3) - 0.25 * math.exp(-15), rel=1e-4)


def test_a_measured_curve_that_is_one_pole_gives_the_one_pole_model(exact_caps):
    time, y = exponential_step(40e-9, 0.0)
    curve = settling_from_step(time, y, 0.1, 0.5)
    amplifiers = single_amplifiers(500.0, 0.3, (40e-9, 40e-9), (15e-9, 12e-9))
    plain = Operation(amplifiers, (230e-9, 240e-9), 0.07, (0.36, -0.11))
    measured = replace(plain, y_settling=curve)
    f = np.array(TONES)
    assert np.allclose(ErrorNetwork(exact_caps, PERIOD, measured).transfer(f),
                       ErrorNetwork(exact_caps, PERIOD, plain).transfer(f), rtol=1e-7)


def section_by_ode(x0, base, weight, y_target, y_start, y_tau, tau, window, points=200001):
    # dx/dt = (base + weight y(t) - x) / tau with y(t) = y_target + (y_start - y_target) exp(-t / y_tau)
    time = np.linspace(0.0, window, points)
    y = y_target + (y_start - y_target) * np.exp(-time / y_tau)
    drive = (base + weight * y) / tau
    # exact for a drive that is linear between samples
    x = x0
    step = time[1] - time[0]
    keep = math.exp(-step / tau)
    for index in range(points - 1):
        d0, d1 = drive[index] * tau, drive[index + 1] * tau
        slope = (d1 - d0) / step
        x = d1 - slope * tau + (x - d0 + slope * tau) * keep
    return x


def test_x3_chases_a_settling_y_known_answer(exact_caps):
    # ideal gain, so x3 heads for x3 + C_y y / C_int while y settles from its charge-shared start
    y_tau, tau, window = 30e-9, 20e-9, 90e-9
    amplifiers = single_amplifiers(term_tau=(y_tau, 7e-9), section_tau=(tau, 5e-9))
    ops = Operation(amplifiers, (window, 170e-9), 0.0, (0.4, -0.1))
    network = ErrorNetwork(exact_caps, PERIOD, ops)
    state = [0.0, 0.0, 0.3, 0.2]
    target = (network.signed("term_a_in") + network.signed("term_a_x3") * 0.3) / exact_caps["term_a_f"]
    start = 0.4 * 0.2 - 0.1 * target
    weight = exact_caps["sec3_y"] / exact_caps["sec3_int"]
    expected = section_by_ode(0.3, 0.3, weight, target, start, y_tau, tau, window)
    x3 = network.step(state, 1.0, 0.0)[4]
    assert x3 == pytest.approx(expected, rel=1e-7)
    # the same through the measured-curve path
    time, y = exponential_step(y_tau, 0.0)
    curve = replace(ops, y_settling=settling_from_step(time, y, 0.1, 0.5))
    assert ErrorNetwork(exact_caps, PERIOD, curve).step(state, 1.0, 0.0)[4] == pytest.approx(expected, rel=1e-5)


def test_x2_settles_in_p2_with_its_own_window_and_tau(exact_caps):
    amplifiers = single_amplifiers(section_tau=(7e-9, 25e-9))
    ops = Operation(amplifiers, (30e-9, 50e-9), 0.0)
    network = ErrorNetwork(exact_caps, PERIOD, ops)
    state = [0.0, 0.2, 0.1, 0.0]
    out = network.step(state, 0.0, 0.0)
    target = 0.2 + network.signed("sec2_x3") * out[4] / exact_caps["sec2_int"]
    assert out[3] == pytest.approx(target + (0.2 - target) * math.exp(-2), rel=1e-12)


def test_hold_droop_known_answer(exact_caps):
    # y (hold + Cp/A) = y_p2 (hold + (hold + Cp)/A) as the hold capacitor goes across the amplifier
    ops = Operation(single_amplifiers(100.0, 0.5), (math.inf, math.inf), 0.1)
    out = ErrorNetwork(exact_caps, PERIOD, ops).step([0.0, 0.0, 0.0, 0.0], 1.0, 0.0)
    assert out[1] / out[0] == pytest.approx((0.1 + 0.005) / (0.1 + 0.006), rel=1e-12)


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


def test_doubling_a_state_lowers_the_range_by_6_db():
    ratios = fit_ratios(REFERENCE)
    unscaled = Network(normalised_caps(ratios, REFERENCE.weights), PERIOD)
    scaling = equal_peak_scaling(unscaled, 0.3, 0.0, 0.58)
    ranges = []
    for factor in (1.0, 2.0):
        moved = (scaling[0], scaling[1] * factor, scaling[2])
        network = ErrorNetwork(normalised_caps(ratios, REFERENCE.weights, moved), PERIOD)
        full_scale, limiting = swing_limited_vpp(network, 0.6, 0.0)
        ranges.append(dynamic_range_db(full_scale, 200e-6))
    assert limiting == "x2"
    assert ranges[0] - ranges[1] == pytest.approx(6.02, abs=0.005)


# YIELD

def test_yield_is_repeatable_and_falls_with_mismatch(exact_caps):
    ops = operation()
    first = mismatch_yield(exact_caps, PERIOD, ops, REFERENCE, samples=60, seed=3)
    again = mismatch_yield(exact_caps, PERIOD, ops, REFERENCE, samples=60, seed=3)
    assert first == again
    assert mismatch_yield(exact_caps, PERIOD, ops, REFERENCE, sigma=0.0, samples=5)[0] == 100.0
    assert mismatch_yield(exact_caps, PERIOD, ops, REFERENCE, sigma=0.2, samples=60, seed=3)[0] < 100.0


def test_one_tone_yield_at_a_one_sigma_limit_is_68_percent(exact_caps):
    # Each side's gain moves by S.e for relative draws e; the differential gain is the mean of two sides, so
    # its sigma is sigma |S| / sqrt(2). A limit at that sigma keeps 68.3% of the samples.
    tone, sigma = (120e3,), 0.002
    names = sorted(name for name, value in exact_caps.items() if value > 0)
    base = deviation_db(ErrorNetwork(exact_caps, PERIOD, IDEAL), REFERENCE, tone)[0]
    slopes = []
    for name in names:
        moved = dict(exact_caps, **{name: exact_caps[name] * 1.001})
        slopes.append((deviation_db(ErrorNetwork(moved, PERIOD, IDEAL), REFERENCE, tone)[0] - base) / 1e-3)
    spread = sigma * np.linalg.norm(slopes) / math.sqrt(2)
    assert abs(base) < 0.1 * spread
    share, worst = mismatch_yield(exact_caps, PERIOD, IDEAL, REFERENCE, sigma=sigma, samples=2000, seed=5,
                                  tones=tone, limit_db=spread)
    assert 65.5 < share < 71.0
    assert spread < worst < 5 * spread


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
