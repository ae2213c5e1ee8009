import math
from dataclasses import dataclass, field, replace

import numpy as np

from .mldd import mldd_stability
from .network import CHARGES, GROUPS, Network

AMPLIFIERS = ("term", "sec1", "sec2", "sec3")
INTEGRATORS = {"sec1": 1, "sec2": 2, "sec3": 1}     # phase in which each section integrates
PASS_TONES_HZ = (60e3, 120e3, 240e3)
PASS_LIMIT_DB = 0.5
MISMATCH_SIGMA = 0.002
YIELD_SAMPLES = 2000
YIELD_SEED = 1


class ModelError(Exception):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Amplifier:
    gain: float = math.inf      # open-loop DC gain
    parasitic: float = 0.0      # capacitance at the virtual ground, in the network's unit
    tau: tuple = (0.0, 0.0)     # closed-loop time constant in p1 and p2, seconds


@dataclass(frozen=True)
class Operation:
    amplifiers: dict = field(default_factory=lambda: {name: Amplifier() for name in AMPLIFIERS})
    settle: tuple = (math.inf, math.inf)    # time from each phase's start to the sampling edge, seconds
    hold: float = 0.0                       # the termination amplifier's hold capacitor in p2


IDEAL = Operation()


def amplifier_from_loop_gains(own, inputs, on, off, hold=None):
    """Open-loop gain and virtual-ground capacitance that give the two measured DC loop gains.

    An integrator sees own + inputs + Cp in its active phase and own + Cp while it holds, so that
    T = A own / (sum at the node). The termination amplifier sees Cf + inputs + Cp in p1 and its hold
    capacitor plus Cp in p2.
    """
    if min(own, on, off) <= 0 or inputs <= 0 or not all(map(math.isfinite, (own, inputs, on, off))):
        raise ModelError("loop gains %.4g and %.4g with capacitors %.4g and %.4g do not describe an amplifier"
                         % (on, off, own, inputs))
    if hold is None:
        spread = 1 / on - 1 / off
        gain = inputs / (own * spread) if spread > 0 else math.inf
        parasitic = gain * own / off - own
    else:
        spread = own / on - hold / off
        gain = (own + inputs - hold) / spread if spread > 0 else math.inf
        parasitic = gain * hold / off - hold
    if not (math.isfinite(gain) and gain > 1 and parasitic >= 0):
        raise ModelError("loop gains %.4g and %.4g give an open-loop gain of %.4g and %.4g at the virtual ground"
                         % (on, off, gain, parasitic))
    return gain, parasitic


def closed_loop_tau(crossing_hz):
    if not crossing_hz > 0:
        raise ModelError("no loop crossover to take a time constant from")
    return 1.0 / (2 * math.pi * crossing_hz)


# CHARGE EQUATIONS WITH FINITE GAIN AND SETTLING

def decay(tau, time):
    return math.exp(-time / tau) if tau > 0 else 0.0


def chained(driver_tau, tau, time):
    """Response at the given time of a single-pole stage (tau) to an input step that itself decays with driver_tau."""
    if driver_tau <= 0:
        return 0.0
    if tau <= 0:
        return decay(driver_tau, time)
    if abs(driver_tau - tau) < 1e-6 * tau:
        return time / tau * decay(tau, time)
    return driver_tau / (driver_tau - tau) * (decay(driver_tau, time) - decay(tau, time))


class ErrorNetwork(Network):
    """The network's charge equations with each amplifier's finite gain, virtual-ground capacitance and
    single-pole settling to the sampling edge of its phase.

    At the end of a phase each virtual ground sits at -v/A, and every capacitor on it holds that charge too.
    Within a phase an amplifier approaches its charge-balance value with its closed-loop time constant,
    starting from its held value; the sections that integrate y in p1 chase a y that is still settling.
    """

    states = ("x1", "x2", "x3", "y_hold")
    state_rows = (2, 3, 4, 1)

    def __init__(self, caps, period, operation=IDEAL):
        super().__init__(caps, period)
        if self.phase_b_used():
            raise ModelError("the error model covers a termination amplifier with no input set in p2")
        self.operation = operation
        for name in AMPLIFIERS:
            if name not in operation.amplifiers:
                raise ModelError("no parameters for amplifier %s" % name)

    def amplifier(self, name):
        return self.operation.amplifiers[name]

    def inputs(self, group):
        return sum(self.caps[name] for name in GROUPS[group][1])

    def integrate(self, name, x, charge, y_weight=0.0, y_target=0.0, y_start=0.0, driver_tau=0.0):
        phase = INTEGRATORS[name]
        amp = self.amplifier(name)
        own = self.caps[GROUPS[name][0]]
        leak = 1.0 / amp.gain
        active = own + self.inputs(name) + amp.parasitic
        holding = own + amp.parasitic
        denominator = own + active * leak
        base = (x * (own + holding * leak) + charge) / denominator
        weight = y_weight / denominator
        target = base + weight * y_target
        time = self.operation.settle[phase - 1]
        tau = amp.tau[phase - 1]
        return (target + (x - target) * decay(tau, time)
                + weight * (y_start - y_target) * chained(driver_tau, tau, time))

    def step(self, state, vin_p1, vin_p2, charges=None):
        q = dict.fromkeys(CHARGES, 0.0)
        q.update(charges or {})
        c = self.signed
        x1, x2, x3, y_hold = state

        # P1: Y FORMED AFRESH, X1 AND X3 INTEGRATE IT
        term = self.amplifier("term")
        leak = 1.0 / term.gain
        feedback = self.caps["term_a_f"]
        at_node = feedback + self.inputs("term_a") + term.parasitic
        charge = (c("term_a_in") * vin_p1 + c("term_a_x1") * x1 + c("term_a_x2") * x2 + c("term_a_x3") * x3
                  + q["term_p1"])
        y_target = (charge + term.parasitic * y_hold * leak) / (feedback + at_node * leak)
        y_tau = term.tau[0]
        y_p1 = y_target + (y_hold - y_target) * decay(y_tau, self.operation.settle[0])
        x1_new = self.integrate("sec1", x1, c("sec1_x2") * x2 + q["sec1"], c("sec1_y"), y_target, y_hold, y_tau)
        x3_new = self.integrate("sec3", x3, q["sec3"], c("sec3_y"), y_target, y_hold, y_tau)

        # P2: Y HELD, X2 INTEGRATES X3
        hold = self.operation.hold
        if hold > 0:
            y_p2 = y_p1 * (hold + term.parasitic * leak) / (hold + (hold + term.parasitic) * leak)
        else:
            y_p2 = y_p1
        x2_new = self.integrate("sec2", x2, c("sec2_x3") * x3_new + c("sec2_y") * y_p2 + q["sec2"])

        return np.array([y_p1, y_p2, x1_new, x2_new, x3_new])


class DelayedTermination(Network):
    """The same capacitors with a conventional delayed source termination: y is formed from the held states in
    p2, and the sections integrate it in the next p1, half a period late."""

    states = ("x1", "x2", "x3", "y_last")
    state_rows = (2, 3, 4, 1)

    def step(self, state, vin_p1, vin_p2, charges=None):
        q = dict.fromkeys(CHARGES, 0.0)
        q.update(charges or {})
        c = self.signed
        x1, x2, x3, y_last = state

        # P1: X1 AND X3 INTEGRATE LAST PERIOD'S Y
        x1_new = x1 + (c("sec1_y") * y_last + c("sec1_x2") * x2 + q["sec1"]) / self.caps["sec1_int"]
        x3_new = x3 + (c("sec3_y") * y_last + q["sec3"]) / self.caps["sec3_int"]

        # P2: Y FROM THE HELD STATES, X2 INTEGRATES X3
        y = (c("term_a_in") * vin_p2 + c("term_a_x1") * x1_new + c("term_a_x2") * x2 + c("term_a_x3") * x3_new
             + q["term_p1"]) / self.caps["term_a_f"]
        x2_new = x2 + (c("sec2_x3") * x3_new + q["sec2"]) / self.caps["sec2_int"]
        return np.array([y, y, x1_new, x2_new, x3_new])


# FIGURES

def deviation_db(network, reference, tones=PASS_TONES_HZ):
    tones = np.asarray(tones, dtype=float)
    return 20 * np.log10(np.abs(network.transfer(tones))) - reference.gain_db(tones)


def breakdown(caps, period, operation, reference, tones=PASS_TONES_HZ):
    """Deviation from the reference at each tone as the model's terms are added one at a time."""
    ideal = {name: Amplifier() for name in AMPLIFIERS}
    gain_only = {name: replace(amp, tau=(0.0, 0.0)) for name, amp in operation.amplifiers.items()}
    steps = (
        ("capacitor ratios as built", Operation(ideal)),
        ("finite gain and virtual-ground capacitance", Operation(gain_only, operation.settle, operation.hold)),
        ("settling to the sampling edge", operation),
    )
    rows = []
    before = np.zeros(len(tones))
    for label, step_operation in steps:
        total = deviation_db(ErrorNetwork(caps, period, step_operation), reference, tones)
        rows.append((label, total - before, total))
        before = total
    return rows


def mismatch_yield(caps, period, operation, reference, sigma=MISMATCH_SIGMA, samples=YIELD_SAMPLES,
                   seed=YIELD_SEED, tones=PASS_TONES_HZ, limit_db=PASS_LIMIT_DB):
    """Share of mismatch samples whose differential gain stays within the limit of the reference at every tone.

    Every capacitor of each side is drawn on its own. The differential output is taken as the mean of the two
    sides' responses, which holds to first order in the mismatch.
    """
    if samples < 1:
        raise ModelError("no samples")
    generator = np.random.default_rng(seed)
    names = sorted(name for name, value in caps.items() if value > 0)
    tones = np.asarray(tones, dtype=float)
    target = reference.gain_db(tones)
    hold = operation.hold
    passed = 0
    worst = 0.0
    for _ in range(samples):
        sides = []
        for _ in range(2):
            draw = 1 + sigma * generator.standard_normal(len(names) + 1)
            moved = dict(caps)
            moved.update({name: caps[name] * scale for name, scale in zip(names, draw)})
            side = replace(operation, hold=hold * draw[-1])
            sides.append(ErrorNetwork(moved, period, side).transfer(tones))
        error = 20 * np.log10(np.abs(0.5 * (sides[0] + sides[1]))) - target
        worst = max(worst, float(np.max(np.abs(error))))
        passed += bool(np.all(np.abs(error) <= limit_db))
    return 100.0 * passed / samples, worst


def dynamic_range_db(full_scale_vpp, noise_vrms):
    if not (full_scale_vpp > 0 and noise_vrms > 0):
        raise ModelError("dynamic range needs a full scale and a noise above zero")
    return 20 * math.log10(full_scale_vpp / (2 * math.sqrt(2)) / noise_vrms)


def mldd_growth(reference):
    """The MLDD ladder's largest pole radius with its best termination phasing, and its growth in dB per period."""
    best = min(mldd_stability(reference.g, reference.fp, reference.fs)["worst_by_phasing"].values())
    return best, 20 * math.log10(best)
