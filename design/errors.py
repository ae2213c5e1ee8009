import math
from dataclasses import dataclass, field, replace

import numpy as np

from .checks import peak_outputs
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
    switched: tuple = (0.0, 0.0)    # more at the virtual ground in p1 and in p2 only: top-plate wiring


@dataclass(frozen=True)
class Settling:
    """Share of a step's error still left at each time after the step, from a block simulation."""
    time: tuple
    remaining: tuple

    def __post_init__(self):
        time = np.asarray(self.time, dtype=float)
        remaining = np.asarray(self.remaining, dtype=float)
        if time.ndim != 1 or time.size < 2 or time.shape != remaining.shape:
            raise ModelError("a settling curve needs at least two times, each with a value")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(remaining))):
            raise ModelError("the settling curve is not finite")
        if time[0] != 0 or np.any(np.diff(time) <= 0):
            raise ModelError("the settling curve must start at the step and rise in time")

    def at(self, time):
        if not 0 <= time <= self.time[-1]:
            raise ModelError("the settling curve ends at %.1f ns, the phase at %.1f ns"
                             % (1e9 * self.time[-1], 1e9 * time))
        return float(np.interp(time, self.time, self.remaining))

    def through_pole(self, tau, time, points=4001):
        """What a single-pole stage (tau) still lacks at the given time when its input's error follows this curve."""
        if tau <= 0:
            return self.at(time)
        grid = np.linspace(0.0, time, points)
        kernel = np.exp(-(time - grid) / tau) / tau
        values = np.interp(grid, self.time, self.remaining) * kernel
        return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


@dataclass(frozen=True)
class Operation:
    amplifiers: dict = field(default_factory=lambda: {name: Amplifier() for name in AMPLIFIERS})
    settle: tuple = (math.inf, math.inf)    # time from each phase's start to the sampling edge, seconds
    hold: float = 0.0                       # the termination amplifier's hold capacitor in p2
    start: tuple = (1.0, 0.0)               # y at the start of p1 per volt of held y and of its target
    y_settling: Settling = None             # y's p1 settling; one pole at term's p1 tau when None


IDEAL = Operation()


def amplifier_from_loop_gains(own, inputs, on, off, hold=None, switched=(0.0, 0.0)):
    """Open-loop gain and virtual-ground capacitance that give the two measured DC loop gains.

    An integrator sees own + inputs + Cp in its active phase and own + Cp while it holds, so that
    T = A own / (sum at the node). The termination amplifier sees Cf + inputs + Cp in p1 and its hold
    capacitor plus Cp in p2. switched is the capacitance that joins the node only in the active and only in
    the holding phase, read from the netlist, so that Cp is what stays on the node in both.
    """
    inputs += switched[0] - switched[1]
    if min(own, on, off) <= 0 or inputs <= 0 or not all(map(math.isfinite, (own, inputs, on, off))):
        raise ModelError("loop gains %.4g and %.4g with capacitors %.4g and %.4g do not describe an amplifier"
                         % (on, off, own, inputs))
    if hold is None:
        spread = 1 / on - 1 / off
        gain = inputs / (own * spread) if spread > 0 else math.inf
        parasitic = gain * own / off - own - switched[1]
    else:
        spread = own / on - hold / off
        gain = (own + inputs - hold) / spread if spread > 0 else math.inf
        parasitic = gain * hold / off - hold - switched[1]
    if not (math.isfinite(gain) and gain > 1 and parasitic >= 0):
        raise ModelError("loop gains %.4g and %.4g give an open-loop gain of %.4g and %.4g at the virtual ground"
                         % (on, off, gain, parasitic))
    return gain, parasitic


def closed_loop_tau(crossing_hz):
    if not crossing_hz > 0:
        raise ModelError("no loop crossover to take a time constant from")
    return 1.0 / (2 * math.pi * crossing_hz)


def charge_shared_start(held, joined, feedback, at_node):
    """y just after the p1 switches close, as weights of the held y and of y's p1 target.

    held stays on y from p2; joined was reset in p2 and meets y as p1 starts. The feedback capacitor, also
    reset, joins between y and the virtual ground, which carries the input capacitors and the amplifier's own
    capacitance (at_node), and the input charge reaches y through it before the amplifier can answer.
    """
    if not (held > 0 and joined >= 0 and feedback > 0 and at_node > 0):
        raise ModelError("charge sharing at y needs positive capacitances (held %.4g, joined %.4g, feedback %.4g, "
                         "virtual ground %.4g)" % (held, joined, feedback, at_node))
    total = held + joined + feedback * at_node / (feedback + at_node)
    return held / total, -feedback ** 2 / (feedback + at_node) / total


def settling_from_step(time, y, before, final):
    """y's settling curve from a step of its input with the clocks held in p1, taken relative to the largest
    share of the step that y lacks after it.

    A step whose charge reaches y at once throws y past its start (through the feedback capacitor, as the
    second weight of charge_shared_start); one through the source resistance arrives over some ns and does not.
    """
    time = np.asarray(time, dtype=float)
    y = np.asarray(y, dtype=float)
    step = final - before
    if not (math.isfinite(step) and abs(step) > 1e-9):
        raise ModelError("the held step moved y by %.3g V" % step)
    if time.size < 2 or time.shape != y.shape or time[0] > 0 or np.any(np.diff(time) <= 0):
        raise ModelError("the held step's record does not run on from the step")
    after = np.concatenate(([0.0], time[time > 0]))
    lacking = (final - np.interp(after, time, y)) / step
    if not 0.9 < lacking.max() < 2:
        raise ModelError("y lacks at most %.3g of the held step after it" % lacking.max())
    return Settling(tuple(after), tuple(lacking / lacking.max()))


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
    Within a phase a section approaches its charge-balance value with its closed-loop time constant, starting
    from its held value. y starts each p1 from the charge that its held value shares with the capacitors
    joining it, and settles along the measured curve (or one pole); x1 and x3 chase that y.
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

    def y_remaining(self):
        time = self.operation.settle[0]
        if self.operation.y_settling is not None:
            return self.operation.y_settling.at(time)
        return decay(self.amplifier("term").tau[0], time)

    def y_through(self, tau):
        time = self.operation.settle[0]
        if self.operation.y_settling is not None:
            return self.operation.y_settling.through_pole(tau, time)
        return chained(self.amplifier("term").tau[0], tau, time)

    def integrate(self, name, x, charge, y_weight=0.0, y_target=0.0, y_start=0.0):
        phase = INTEGRATORS[name]
        amp = self.amplifier(name)
        own = self.caps[GROUPS[name][0]]
        leak = 1.0 / amp.gain
        active = own + self.inputs(name) + amp.parasitic + amp.switched[phase - 1]
        holding = own + amp.parasitic
        denominator = own + active * leak
        base = (x * (own + holding * leak) + charge) / denominator
        weight = y_weight / denominator
        target = base + weight * y_target
        time = self.operation.settle[phase - 1]
        tau = amp.tau[phase - 1]
        chase = self.y_through(tau) if y_weight else 0.0
        return target + (x - target) * decay(tau, time) + weight * (y_start - y_target) * chase

    def y_in_p1(self, state, vin_p1, charge=0.0):
        """y's target in p1 and its value as the p1 switches close."""
        c = self.signed
        x1, x2, x3, y_hold = state
        term = self.amplifier("term")
        leak = 1.0 / term.gain
        feedback = self.caps["term_a_f"]
        at_node = feedback + self.inputs("term_a") + term.parasitic + term.switched[0]
        charge += c("term_a_in") * vin_p1 + c("term_a_x1") * x1 + c("term_a_x2") * x2 + c("term_a_x3") * x3
        y_target = (charge + term.parasitic * y_hold * leak) / (feedback + at_node * leak)
        held, joined = self.operation.start
        return y_target, held * y_hold + joined * y_target

    def step(self, state, vin_p1, vin_p2, charges=None):
        q = dict.fromkeys(CHARGES, 0.0)
        q.update(charges or {})
        c = self.signed
        x1, x2, x3, y_hold = state

        # P1: Y FORMED AFRESH, X1 AND X3 INTEGRATE IT
        term = self.amplifier("term")
        leak = 1.0 / term.gain
        y_target, y_start = self.y_in_p1(state, vin_p1, q["term_p1"])
        y_p1 = y_target + (y_start - y_target) * self.y_remaining()
        x1_new = self.integrate("sec1", x1, c("sec1_x2") * x2 + q["sec1"], c("sec1_y"), y_target, y_start)
        x3_new = self.integrate("sec3", x3, q["sec3"], c("sec3_y"), y_target, y_start)

        # P2: Y HELD, X2 INTEGRATES X3
        hold = self.operation.hold
        if hold > 0:
            y_p2 = y_p1 * (hold + term.parasitic * leak) / (hold + (hold + term.parasitic + term.switched[1]) * leak)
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
    sections = dict(operation.amplifiers, term=gain_only["term"])
    steps = (
        ("capacitor ratios as built", Operation(ideal)),
        ("finite gain and virtual-ground capacitance", Operation(gain_only, operation.settle, operation.hold)),
        ("sections' settling", Operation(sections, operation.settle, operation.hold)),
        ("y's settling from its charge-shared start", operation),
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


def swing_limited_vpp(network, limit, offset, tone=1.0):
    """Largest input tone, in V peak to peak differential, that keeps every amplifier output within the swing
    limit on top of the DC offset, and the output that sets it."""
    peaks = peak_outputs(network, tone, offset)
    headroom = {}
    for output, info in peaks.items():
        if info["tone_gain"] == 0 and info["dc_gain"] == 0:
            continue
        room = limit - offset * info["dc_gain"]
        if not (room > 0 and info["tone_gain"] > 0):
            raise ModelError("%s leaves no room for a tone under the %.3f V swing limit" % (output, limit))
        headroom[output] = room / info["tone_gain"]
    limiting = min(headroom, key=headroom.get)
    return 2 * headroom[limiting], limiting


def dynamic_range_db(full_scale_vpp, noise_vrms):
    if not (full_scale_vpp > 0 and noise_vrms > 0):
        raise ModelError("dynamic range needs a full scale and a noise above zero")
    return 20 * math.log10(full_scale_vpp / (2 * math.sqrt(2)) / noise_vrms)


def mldd_growth(reference):
    """The MLDD ladder's largest pole radius with its best termination phasing, and its growth in dB per period."""
    best = min(mldd_stability(reference.g, reference.fp, reference.fs)["worst_by_phasing"].values())
    return best, 20 * math.log10(best)
