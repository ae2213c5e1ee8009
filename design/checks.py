import numpy as np

from .network import BRANCHES, GROUPS, OUTPUTS, moving_outputs

SWING_BAND = (1e3, 1e6)


def peak_outputs(network, amplitude, offset, band=SWING_BAND, points=3001):
    """Worst peak of every amplifier output over a tone sweep plus a DC input offset (differential volts)."""
    f = np.geomspace(band[0], band[1], points)
    peaks = {}
    for output in OUTPUTS:
        if output == "y_p2" and not network.phase_b_used():
            continue
        tone = np.abs(network.transfer(f, output=output))
        dc = abs(network.transfer([0.0], output=output)[0])
        worst = int(np.argmax(tone))
        peaks[output] = {"peak": amplitude * tone[worst] + offset * dc, "frequency": f[worst],
                         "tone_gain": tone[worst], "dc_gain": dc}
    return peaks


def equal_peak_scaling(network, amplitude, offset, target):
    """State scale factors that bring every state's peak to target; apply to an unscaled network."""
    peaks = peak_outputs(network, amplitude, offset)
    return tuple(target / peaks[name]["peak"] for name in ("x1", "x2", "x3"))


def swing_check(network, amplitude, offset, limit):
    peaks = peak_outputs(network, amplitude, offset)
    rows = []
    for output, info in peaks.items():
        margin_db = 20 * np.log10(limit / info["peak"])
        rows.append({"output": output, "peak_v": info["peak"], "frequency_hz": info["frequency"],
                     "limit_v": limit, "margin_db": margin_db, "ok": info["peak"] <= limit})
    return rows


def amplifier_loads(network, next_stage=2e-12, unit=1e-15, fixed=None):
    """Feedback factor and load per side of every amplifier in each phase in which it drives.

    fixed holds the capacitance (farads) that sits on each amplifier's output in both phases.
    """
    fixed = fixed or {}
    caps = {name: value * unit for name, value in network.caps.items()}
    output_of = {"term": "y", "sec1": "x1", "sec2": "x2", "sec3": "x3"}
    rows = []
    for amplifier, output in output_of.items():
        for phase in (1, 2):
            if amplifier == "term":
                own = "term_a_f" if phase == 1 else "term_b_f"
                if caps[own] == 0:
                    continue
                inputs = GROUPS["term_a" if phase == 1 else "term_b"][1]
            else:
                own = GROUPS[amplifier][0]
                active = phase == network.branches[own].phase
                inputs = GROUPS[amplifier][1] if active else ()
            summing = sum(caps[name] for name in inputs)
            beta = caps[own] / (caps[own] + summing)

            driven = []
            for branch in BRANCHES:
                if branch.source != output or caps[branch.name] == 0:
                    continue
                connected = branch.phase != phase if branch.sampled else branch.phase == phase
                if connected:
                    driven.append(branch.name)
            load = caps[own] * (1 - beta) + sum(caps[name] for name in driven) + fixed.get(amplifier, 0.0)
            if amplifier == "term" and phase == 1:
                load += next_stage
                driven.append("next stage")
            moving = output in moving_outputs(network, phase)
            if not driven and not moving:
                continue
            rows.append({"amplifier": amplifier, "phase": phase, "moving": moving, "beta": beta,
                         "load_f": load, "driven": driven})
    return rows
