from dataclasses import dataclass

import numpy as np

from .network import BRANCH, GROUPS, Network, normalised_caps
from .noise import BOLTZMANN, ktc_sources, noise_gain, output_noise

MIM_DENSITY = 2.0       # fF/um^2, sky130_fd_pr__cap_mim_m3_1 at nominal
MIM_EDGE = 0.15         # um added to each drawn side
UNIT_SIDES = (2.85, 3.35, 3.85, 4.35, 4.85)  # um, 18 to 50 fF
GROUP_CHARGE = {"term_a": "term_p1", "term_b": "term_p2", "sec1": "sec1", "sec2": "sec2", "sec3": "sec3"}
FEMTO = 1e-15


def mim_capacitance(w, l):
    return MIM_DENSITY * (w + MIM_EDGE) * (l + MIM_EDGE)


@dataclass(frozen=True)
class Unit:
    w: float
    l: float

    @property
    def ff(self):
        return mim_capacitance(self.w, self.l)


def group_noise_weights(ratios, reference, scaling, temperature, sides=2):
    """Per group: output variance times the group's own capacitor (V^2 F) and area per unit of own capacitor."""
    caps = normalised_caps(ratios, reference.weights, scaling)
    network = Network(caps, reference.period)
    weights = {}
    for group, (own, others) in GROUPS.items():
        openings = sum((1 if BRANCH[name].role == "feedback" else 2) * caps[name]
                       for name in (own,) + others if BRANCH[name].role != "integrating")
        if caps[own] == 0:
            continue
        gain = noise_gain(network, GROUP_CHARGE[group])
        area = sum(caps[name] for name in (own,) + others)
        weights[group] = (sides * BOLTZMANN * temperature * openings * gain, area)
    return caps, weights


def continuous_sizes(weights, target_vrms):
    """Own capacitor of each group (farads) for the least total capacitance at the noise target."""
    total = sum(np.sqrt(noise * area) for noise, area in weights.values())
    return {group: np.sqrt(noise / area) * total / target_vrms ** 2 for group, (noise, area) in weights.items()}


def sensitivities(caps, reference, f):
    """d(gain dB)/d(relative change) of every input capacitor, its own capacitor held."""
    base = 20 * np.log10(np.abs(Network(caps, reference.period).transfer(f)))
    result = {}
    step = 1e-6
    for name, value in caps.items():
        if value == 0 or BRANCH[name].role != "input":
            continue
        moved = dict(caps)
        moved[name] = value * (1 + step)
        result[name] = (20 * np.log10(np.abs(Network(moved, reference.period).transfer(f))) - base) / step
    return result


def round_group(group, caps, own_count):
    own, others = GROUPS[group]
    counts = {own: own_count}
    errors = {}
    for name in others:
        ideal = caps[name] / caps[own] * own_count
        if ideal == 0:
            counts[name] = 0
            continue
        counts[name] = max(1, int(round(ideal)))
        errors[name] = counts[name] / ideal - 1
    return counts, errors


def group_candidates(group, caps, noise_weight, slopes, unit, share, largest):
    """Every unit count of the group's own capacitor whose rounding stays within share: (area, variance, counts)."""
    own, others = GROUPS[group]
    candidates = []
    for own_count in range(1, largest + 1):
        counts, errors = round_group(group, caps, own_count)
        deviation = sum(slopes[name] * error for name, error in errors.items())
        if np.max(np.abs(deviation)) > share:
            continue
        charge = sum((1 if BRANCH[name].role == "feedback" else 2) * counts[name]
                     for name in (own,) + others if BRANCH[name].role != "integrating")
        variance = noise_weight * charge / (own_count ** 2 * unit.ff * FEMTO)
        area = sum(counts.values())
        if not candidates or variance < candidates[-1][1]:
            candidates.append((area, variance, counts))
    return candidates


def cheapest(candidates, price):
    """One candidate per group minimising area + price * variance."""
    return {group: min(options, key=lambda option: option[0] + price * option[1])
            for group, options in candidates.items()}


def size_capacitors(ratios, reference, scaling, unit, target_vrms=230e-6, temperature=398.0,
                    tolerance_db=0.03, band=(20e3, 1e6), sides=2):
    """Integer unit counts per side: noise at or under target, rounding within tolerance, least area."""
    caps = normalised_caps(ratios, reference.weights, scaling)
    normalised = Network(caps, reference.period)
    f = np.geomspace(*band, 300)
    slopes = sensitivities(caps, reference, f)
    _, weights = group_noise_weights(ratios, reference, scaling, temperature, sides)
    sizes = continuous_sizes(weights, target_vrms)
    # Rounding errors of different groups partly cancel, so each group first gets the whole
    # tolerance and the share is tightened only when the combined error is over it.
    for share in tolerance_db * 0.8 ** np.arange(12):
        found = size_with_share(caps, normalised, slopes, sizes, unit, share, target_vrms, temperature, sides)
        if found is None:
            continue
        counts, network, noise = found
        error = 20 * np.log10(np.abs(network.transfer(f))) - reference.gain_db(f)
        if np.max(np.abs(error)) <= tolerance_db:
            return counts, network, noise
    raise ArithmeticError("capacitor sizing did not reach the noise target within the rounding tolerance")


def size_with_share(caps, normalised, slopes, sizes, unit, share, target_vrms, temperature, sides):
    candidates = {}
    for group in sizes:
        noise_weight = sides * BOLTZMANN * temperature * noise_gain(normalised, GROUP_CHARGE[group])
        largest = int(6 * sizes[group] / (unit.ff * FEMTO)) + 400
        candidates[group] = group_candidates(group, caps, noise_weight, slopes, unit, share, largest)
        if not candidates[group]:
            return None

    for goal in target_vrms * np.arange(1.0, 0.8, -0.005):
        low, high = 0.0, 1e20
        if sum(cheapest(candidates, high)[g][1] for g in candidates) > goal ** 2:
            return None
        for _ in range(200):
            price = np.sqrt(low * high) if low > 0 else high / 1e6
            if sum(choice[1] for choice in cheapest(candidates, price).values()) > goal ** 2:
                low = price
            else:
                high = price
            if low > 0 and high / low < 1 + 1e-9:
                break
        counts = {}
        for choice in cheapest(candidates, high).values():
            counts.update(choice[2])
        network = Network({name: n * unit.ff for name, n in counts.items()}, normalised.period)
        noise, _ = output_noise(network, ktc_sources(network, FEMTO), temperature, FEMTO, sides)
        if noise <= target_vrms:
            return counts, network, noise
    return None


def choose_unit(ratios, reference, scaling, **options):
    best = None
    for side in UNIT_SIDES:
        unit = Unit(side, side)
        try:
            counts, network, noise = size_capacitors(ratios, reference, scaling, unit, **options)
        except ArithmeticError:
            continue
        total = sum(counts.values()) * unit.ff
        if best is None or total < best[0] - 1e-9:
            best = (total, unit, counts, network, noise)
    if best is None:
        raise ArithmeticError("no unit capacitor gives a set within the noise target and rounding tolerance")
    return best[1:]
