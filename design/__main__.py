import argparse
import json
import os
import sys

import numpy as np

from .capacitors import FEMTO, choose_unit, sensitivities, size_capacitors, Unit
from .checks import amplifier_loads, equal_peak_scaling, peak_outputs, swing_check
from .mldd import mldd_stability
from .network import (BRANCHES, FIT_BAND, GROUPS, RATIO_NAMES, find_cycle, fit_ratios, magnitude_error_db,
                      normalised_caps, phase_graph, ratio_network)
from .noise import ktc_sources, output_noise
from .prototype import Reference

POLE_LIMIT = 0.99
EXACT_TOLERANCE_DB = 0.01
ROUNDED_TOLERANCE_DB = 0.05
FULL_SCALE = 0.3        # V peak differential
OFFSET = 0.05           # V differential
# bl_ota keeps at least 46 dB of incremental gain up to 0.60 V differential at ss, 1.62 V, 125 C with the
# passives low, where the constant-gm bias runs 73% above its typical current.
SWING_LIMIT = 0.60      # V peak differential
STATE_PEAK = 0.58       # V peak differential, every state after scaling; 0.3 dB under the limit for rounding
NOISE_TARGET = 170e-6
TEMPERATURE = 398.0
HOLD_UNITS = 4          # term_b_f, the p2 hold capacitor, when nothing reads y in p2
# Output loads of the sections beyond the OTA's own. They hold the output node's noise bandwidth while the
# OTA holds (x2 is read in p1 by the largest input capacitors, so its section carries the most).
SECTION_LOAD_FF = {"sec1": 2160.0, "sec2": 3600.0, "sec3": 2160.0}
OTA_LOAD_UNITS = 110    # per k, inside bl_ota on each output
OTA_LOAD_SIDE_UM = 2.85
OTA_SIZE = {"term": 3.5, "sec1": 1, "sec2": 1, "sec3": 1}
# The termination amplifier's settling sets the gain, so its own load is only what narrows its output noise:
# behind their switches the network capacitors leave the output node bare above about 100 MHz, where its
# cascodes' noise would set y's.
OTA_LOAD_GIVEN = {"term": 55}


def ota_load_units(amplifier):
    """Output load units on each side of an amplifier."""
    return OTA_LOAD_GIVEN.get(amplifier, int(round(OTA_LOAD_UNITS * OTA_SIZE[amplifier])))


class SpecificationError(Exception):
    pass


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m design")
    parser.add_argument("--order", type=int, default=3)
    parser.add_argument("--ripple-db", type=float, default=0.5)
    parser.add_argument("--fp", type=float, default=40e3)
    parser.add_argument("--fs", type=float, default=2e6)
    parser.add_argument("--fstop", type=float, default=10e3)
    parser.add_argument("--topology", choices=("lossless", "mldd"), default="lossless")
    parser.add_argument("--state-peak", type=float, default=STATE_PEAK,
                        help="peak of every integrator output after scaling, V differential")
    parser.add_argument("--y-into-x2", type=float, default=None,
                        help="hold the y/2-into-x2 ratio instead of fitting it")
    parser.add_argument("--json", metavar="FILE")
    return parser.parse_args(argv)


def validate(args):
    if args.order != 3:
        raise SpecificationError("order %d: only the third-order ladder is implemented" % args.order)
    if args.ripple_db <= 0:
        raise SpecificationError("ripple %.3g dB: the passband ripple must be above 0 dB" % args.ripple_db)
    if args.fs <= 0 or args.fp <= 0 or args.fstop <= 0:
        raise SpecificationError("frequencies must be positive")
    if args.fp >= args.fs / 4:
        raise SpecificationError("passband edge %.4g Hz is at or above fs/4 = %.4g Hz" % (args.fp, args.fs / 4))
    if args.fstop >= args.fp:
        raise SpecificationError("stopband frequency %.4g Hz is not below the passband edge %.4g Hz"
                                 % (args.fstop, args.fp))


def design(args):
    validate(args)
    reference = Reference(args.ripple_db, args.fp, args.fs, args.order)
    mldd = mldd_stability(reference.g, args.fp, args.fs)
    best_phasing = min(mldd["worst_by_phasing"].values())
    if args.topology == "mldd":
        if best_phasing > 1:
            raise SpecificationError(
                "mldd ladder is unstable at fs/fp = %.3g: K = P1 P2 = %.4g, best termination phasing "
                "leaves a pole at |z| = %.4g" % (args.fs / args.fp, mldd["k"], best_phasing))
        raise SpecificationError("mldd ladder is stable here but only the lossless network is built")

    ratios = fit_ratios(reference, args.y_into_x2)
    band = np.geomspace(*FIT_BAND, 2000)
    exact = ratio_network(ratios, reference)
    exact_error = magnitude_error_db(exact, reference, band)
    scaling = equal_peak_scaling(exact, FULL_SCALE, OFFSET, args.state_peak)

    unit, counts, network, noise = choose_unit(ratios, reference, scaling, target_vrms=NOISE_TARGET,
                                               temperature=TEMPERATURE)
    rounded_error = magnitude_error_db(network, reference, band)
    ideal_caps = normalised_caps(ratios, reference.weights, scaling)
    slopes = sensitivities(ideal_caps, reference, np.geomspace(*FIT_BAND, 300))
    _, shares = output_noise(network, ktc_sources(network, FEMTO), TEMPERATURE, FEMTO)

    table = []
    for branch in BRANCHES:
        group = next(name for name, (own, others) in GROUPS.items() if branch.name in (own,) + others)
        own = GROUPS[group][0]
        n = counts.get(branch.name, 0)
        if branch.name == "term_b_f" and not n:
            # With no input set in p2 the amplifier holds y on this capacitor, or it would run open loop.
            n = HOLD_UNITS
        ideal = ideal_caps[branch.name] / ideal_caps[own] if ideal_caps[own] else 0.0
        realised = n / counts[own] if counts.get(own) else 0.0
        error = realised / ideal - 1 if ideal else 0.0
        effect = float(np.max(np.abs(slopes[branch.name] * error))) if branch.name in slopes else 0.0
        table.append({
            "name": branch.name, "units": n, "w_um": unit.w if n else 0.0, "l_um": unit.l if n else 0.0,
            "ff": n * unit.ff, "sign": branch.sign if branch.role == "input" else 0, "role": branch.role,
            "source": branch.source, "amplifier": branch.amplifier, "phase": branch.phase,
            "sampled": branch.sampled, "ratio": ideal, "ratio_rounded": realised,
            "ratio_error_pct": 100 * error, "effect_db": effect,
            "noise_uv2": shares.get(branch.name, 0.0) * 1e12,
        })

    for amplifier, target_ff in SECTION_LOAD_FF.items():
        n = max(1, int(round(target_ff / unit.ff)))
        table.append({
            "name": amplifier + "_load", "units": n, "w_um": unit.w, "l_um": unit.l,
            "ff": n * unit.ff, "sign": 0, "role": "load", "source": None, "amplifier": amplifier,
            "phase": 0, "sampled": False, "ratio": 0.0, "ratio_rounded": 0.0, "ratio_error_pct": 0.0,
            "effect_db": 0.0, "noise_uv2": 0.0,
        })

    ota_unit = Unit(OTA_LOAD_SIDE_UM, OTA_LOAD_SIDE_UM)
    fixed_loads = {amplifier: ota_load_units(amplifier) * ota_unit.ff * FEMTO for amplifier in OTA_SIZE}
    for row in table:
        if row["role"] == "load":
            fixed_loads[row["amplifier"]] += row["ff"] * FEMTO

    loops = {phase: phase_graph(network, phase) for phase in (1, 2)}
    result = {
        "specification": {"order": args.order, "ripple_db": args.ripple_db, "fp": args.fp, "fs": args.fs,
                          "fstop": args.fstop, "topology": args.topology, "state_peak_v": args.state_peak},
        "prototype": {
            "g": reference.g.tolist(), "omega_p": reference.omega_p, "l1": reference.l1, "c2": reference.c2,
            "l3": reference.l3, "weights": reference.weights.tolist(),
            "poles": [complex(p) for p in reference.poles()],
            "attenuation_fstop_db": float(-reference.gain_db(args.fstop)),
            "ripple_max_db": float(np.max(reference.gain_db(band))),
        },
        "ratios": dict(zip(RATIO_NAMES, map(float, ratios))),
        "scaling": dict(zip(("x1", "x2", "x3"), map(float, scaling))),
        "exact": {"poles": [complex(p) for p in exact.poles()], "error_db": float(np.max(np.abs(exact_error)))},
        "unit": {"w_um": unit.w, "l_um": unit.l, "ff": unit.ff},
        "capacitors": table,
        "ota_load": {"units_per_k": OTA_LOAD_UNITS, "w_um": OTA_LOAD_SIDE_UM, "l_um": OTA_LOAD_SIDE_UM,
                     "ff_per_k": OTA_LOAD_UNITS * ota_unit.ff, "size": OTA_SIZE,
                     "units": {amplifier: ota_load_units(amplifier) for amplifier in OTA_SIZE},
                     "given": OTA_LOAD_GIVEN},
        "total_pf_per_side": (sum(row["ff"] for row in table)
                              + sum(ota_load_units(amplifier) for amplifier in OTA_SIZE) * ota_unit.ff) / 1000,
        "rounded": {"poles": [complex(p) for p in network.poles()],
                    "error_db": float(np.max(np.abs(rounded_error))),
                    "attenuation_fstop_db": float(-20 * np.log10(abs(network.transfer(args.fstop)[0])))},
        "swing": swing_check(network, FULL_SCALE, OFFSET, SWING_LIMIT),
        "loads": amplifier_loads(network, unit=FEMTO, fixed=fixed_loads),
        "loops": {phase: {"edges": edges, "cycle": find_cycle(edges)} for phase, edges in loops.items()},
        "noise_vrms": noise,
        "mldd": mldd,
    }
    result["failures"] = failures(result)
    return result


def failures(result):
    found = []
    if max(abs(p) for p in result["rounded"]["poles"]) > POLE_LIMIT:
        found.append("a pole of the rounded network is beyond |z| = %.2f" % POLE_LIMIT)
    if result["exact"]["error_db"] > EXACT_TOLERANCE_DB:
        found.append("exact-ratio network is %.4f dB off the reference" % result["exact"]["error_db"])
    if result["rounded"]["error_db"] > ROUNDED_TOLERANCE_DB:
        found.append("rounded network is %.4f dB off the reference" % result["rounded"]["error_db"])
    for row in result["swing"]:
        if not row["ok"]:
            found.append("%s peaks at %.3f V, limit %.3f V" % (row["output"], row["peak_v"], row["limit_v"]))
    for phase, loop in result["loops"].items():
        if loop["cycle"]:
            found.append("amplifier loop inside p%d: %s" % (phase, " -> ".join(loop["cycle"])))
    if result["noise_vrms"] > NOISE_TARGET:
        found.append("kT/C noise %.1f uVrms is above %.0f uVrms" % (result["noise_vrms"] * 1e6, NOISE_TARGET * 1e6))
    return found


def polar(p):
    return "%.6f %+.6fj (|z| = %.6f)" % (p.real, p.imag, abs(p))


def report(result):
    lines = []
    add = lines.append
    spec, proto = result["specification"], result["prototype"]
    add("botladder design: order %d, %.3g dB ripple, fp %.4g Hz, fs %.4g Hz, %s network"
        % (spec["order"], spec["ripple_db"], spec["fp"], spec["fs"], spec["topology"]))
    add("")
    add("PROTOTYPE")
    add("  g = " + ", ".join("%.4f" % g for g in proto["g"]) + "  (Rs = RL = 1)")
    add("  Omega_p = %.6g rad/s, L1 = %.6g H, C2 = %.6g F, L3 = %.6g H" %
        (proto["omega_p"], proto["l1"], proto["c2"], proto["l3"]))
    add("  integrator weights T/L1, T/C2, T/L3 = " + ", ".join("%.5f" % a for a in proto["weights"]))
    add("  reference poles: " + "; ".join(polar(p) for p in proto["poles"]))
    add("  reference attenuation at %.4g Hz: %.2f dB, ripple maximum %.4f dB" %
        (spec["fstop"], proto["attenuation_fstop_db"], proto["ripple_max_db"]))
    add("")
    add("RATIOS (multiplier on the direct element mapping)")
    for name, value in result["ratios"].items():
        add("  %-6s %.5f" % (name, value))
    add("  exact-ratio poles: " + "; ".join(polar(p) for p in result["exact"]["poles"]))
    add("  exact-ratio error against the reference, 20 kHz to 1 MHz: %.2e dB" % result["exact"]["error_db"])
    add("")
    add("STATE SCALING (stored state = k x)")
    add("  " + ", ".join("k_%s = %.4f" % item for item in result["scaling"].items())
        + "  (every state peaks at %.2f V differential)" % spec["state_peak_v"])
    add("")
    unit = result["unit"]
    add("CAPACITORS per side, unit %.2f x %.2f um = %.2f fF (sky130_fd_pr__cap_mim_m3_1)" %
        (unit["w_um"], unit["l_um"], unit["ff"]))
    add("  %-10s %5s %8s %6s %8s %4s %9s %9s %8s %9s" %
        ("name", "units", "w um", "l um", "fF", "sign", "ratio", "rounded", "err %", "effect dB"))
    for row in result["capacitors"]:
        sign = {1: "+", -1: "-", 0: ""}[row["sign"]]
        if row["units"] == 0:
            add("  %-10s %5d  not placed" % (row["name"], 0))
            continue
        add("  %-10s %5d %8.2f %6.2f %8.1f %4s %9.5f %9.5f %8.3f %9.4f" %
            (row["name"], row["units"], row["w_um"], row["l_um"], row["ff"], sign, row["ratio"],
             row["ratio_rounded"], row["ratio_error_pct"], row["effect_db"]))
    add("  ratios are to the amplifier's own feedback or integrating capacitor")
    add("  total %.3f pF per side, with the OTAs' own output capacitors" % result["total_pf_per_side"])
    add("  rounded set against the reference, 20 kHz to 1 MHz: %.4f dB; attenuation at %.4g Hz: %.2f dB" %
        (result["rounded"]["error_db"], spec["fstop"], result["rounded"]["attenuation_fstop_db"]))
    add("  rounded poles: " + "; ".join(polar(p) for p in result["rounded"]["poles"]))
    add("")
    add("SWING (%.2f V peak tone, 1 kHz to 1 MHz, plus %.0f mV DC, differential)" % (FULL_SCALE, OFFSET * 1e3))
    for row in result["swing"]:
        add("  %-5s peak %.3f V at %8.4g Hz, limit %.2f V, margin %5.2f dB %s" %
            (row["output"], row["peak_v"], row["frequency_hz"], row["limit_v"], row["margin_db"],
             "ok" if row["ok"] else "FAIL"))
    add("")
    ota = result["ota_load"]
    add("AMPLIFIER LOADS per side (capacitors only, no parasitics; bl_ota carries %d units of %.2f x %.2f um = "
        "%.2f pF per k on each output unless its load is given)" % (ota["units_per_k"], ota["w_um"], ota["l_um"],
                                                                   ota["ff_per_k"] / 1000))
    add("  own loads: " + ", ".join("%s k=%g, %d unit%s" % (name, ota["size"][name], ota["units"][name],
                                                          "" if ota["units"][name] == 1 else "s")
                                   for name in ota["size"]))
    for row in result["loads"]:
        add("  %-5s p%d %-8s beta %.3f  load %.3f pF  (%s)" %
            (row["amplifier"], row["phase"], "moving" if row["moving"] else "holding", row["beta"],
             row["load_f"] * 1e12, ", ".join(row["driven"]) or "feedback only"))
    add("  loads include the OTA's own output capacitor and the section load (secN_load above)")
    add("")
    add("PHASE LOOPS (amplifier -> amplifier through a direct branch from a moving output)")
    for phase, loop in result["loops"].items():
        edges = ", ".join("%s->%s (%s)" % edge for edge in loop["edges"]) or "none"
        add("  p%d: %s; %s" % (phase, edges, "cycle " + "->".join(loop["cycle"]) if loop["cycle"] else "acyclic"))
    add("")
    add("KT/C NOISE at %.0f K, y at the end of p1, 1 kHz to 1 MHz, differential" % TEMPERATURE)
    for row in result["capacitors"]:
        if row["noise_uv2"] > 0:
            add("  %-10s %7.1f uV^2" % (row["name"], row["noise_uv2"]))
    add("  total %.1f uVrms (target %.0f)" % (result["noise_vrms"] * 1e6, NOISE_TARGET * 1e6))
    add("")
    mldd = result["mldd"]
    add("MLDD LADDER for comparison: P = " + ", ".join("%.3f" % p for p in mldd["gains"])
        + ", K = P1 P2 = %.4g, section-loop root %.4g" % (mldd["k"], min(np.real(mldd["loop_roots"]))))
    for name, worst in mldd["worst_by_phasing"].items():
        add("  %s: worst pole |z| = %.4g" % (name, worst))
    add("")
    add("RESULT: " + ("pass" if not result["failures"] else "FAIL: " + "; ".join(result["failures"])))
    return "\n".join(lines)


def to_json(value):
    if isinstance(value, complex):
        return [value.real, value.imag]
    if isinstance(value, np.ndarray):
        return [to_json(item) for item in value.tolist()]
    if isinstance(value, (np.floating, np.integer, np.bool_)):
        return value.item()
    if isinstance(value, dict):
        return {str(key): to_json(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [to_json(item) for item in value]
    return value


def main(argv=None):
    args = parse(argv)
    try:
        result = design(args)
    except SpecificationError as error:
        print("design: impossible specification: %s" % error, file=sys.stderr)
        return 2
    except ArithmeticError as error:
        print("design: failed: %s" % error, file=sys.stderr)
        return 1
    print(report(result))
    if args.json:
        os.makedirs(os.path.dirname(os.path.abspath(args.json)), exist_ok=True)
        with open(args.json, "w") as handle:
            json.dump(to_json(result), handle, indent=1)
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
