import os
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from environment import (BenchError, Library, bench_lines, check_bias, configuration, corner,  # noqa: E402
                         nodesets, op_vectors, read_raw, run_ngspice)

SWEEP = (30, 1e3, 10e9)     # points per decade, start, stop
VOCM_LIMIT_MV = 50.0
RUNS = ("dm_v", "dm_i", "cm_v", "cm_i")
# p1 and p2 held, and the end of p1, where p1e has fallen and the termination amplifier is closed by its
# feedback capacitor alone until p1 falls
CONFIGURATIONS = ((1, True), (2, True), (1, False))


# LOOP GAIN

def tian_loop_gain(return_v, forward_v, probe_i, injected_i):
    """Middlebrook's double injection at one break.

    return_v and forward_v are the voltages either side of the series source in the voltage run, probe_i the
    current through that source from the return side to the forward side in the current run, and injected_i the
    current forced into the forward side.
    """
    voltage_ratio = -return_v / forward_v
    current_ratio = -probe_i / (probe_i + injected_i)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """Phase margin in degrees at the worst unity crossing, and that crossing's frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if loop.size < 2 or loop.shape != frequency.shape or not np.all(np.isfinite(loop)):
        raise BenchError("loop gain is empty or not finite")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise BenchError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise BenchError("loop gain has a phase of %.0f deg at %.3g Hz: the feedback is positive"
                         % (phase[0], frequency[0]))
    if magnitude[0] <= 1:
        raise BenchError("loop gain is %.3g at %.3g Hz, below one where the sweep starts"
                         % (magnitude[0], frequency[0]))
    level = np.log(magnitude)
    crossings = np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]
    if crossings.size == 0:
        raise BenchError("loop gain has no unity crossing below %.3g Hz" % frequency[-1])
    margins = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        at = np.exp(np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index])))
        margins.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), at))
    return min(margins)


def worst(by_configuration):
    """Smallest margin over the configurations."""
    if not by_configuration:
        raise BenchError("no configuration to judge")
    return min(by_configuration.values())


def worst_offset(by_configuration):
    """Offset of largest size over the configurations, with its sign."""
    if not by_configuration:
        raise BenchError("no configuration to judge")
    return max(by_configuration.values(), key=abs)


# DECK

def probe_vectors(amplifier):
    tag = amplifier.name
    names = ["v(%s)" % net for net in amplifier.pins + amplifier.out + (amplifier.cms, amplifier.cmc)]
    return names + ["i(v%s_%s)" % (tag, probe) for probe in ("dp", "dn", "cm")]


def sources(run, tag):
    return {"dm_v": ["v%s_dp" % tag, "v%s_dn" % tag], "dm_i": ["i%s_dp" % tag, "i%s_dn" % tag],
            "cm_v": ["v%s_cm" % tag], "cm_i": ["i%s_cm" % tag]}[run]


def deck(network, body, phase, start, op_extra=(), early=True):
    tag = configuration(phase, early)
    lines = ["botladder pm: whole filter in %s, switches held, Tian probes at every amplifier" % tag]
    lines += body + start
    op_saved = op_vectors(network) + list(op_extra)
    saved = set(op_saved)
    for amplifier in network.amplifiers.values():
        saved.update(probe_vectors(amplifier))
    lines.append(".save " + " ".join(sorted(saved)))
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              "write %s_op.raw %s" % (tag, " ".join(op_saved))]
    points, first, last = SWEEP
    for amplifier in network.amplifiers.values():
        for run in RUNS:
            lines += ["alter %s acmag=1" % source for source in sources(run, amplifier.name)]
            lines.append("ac dec %d %g %g" % (points, first, last))
            lines.append("write %s_%s_%s.raw %s" % (tag, amplifier.name, run, " ".join(probe_vectors(amplifier))))
            lines += ["alter %s acmag=0" % source for source in sources(run, amplifier.name)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_points():
    points, first, last = SWEEP
    return int(round(points * np.log10(last / first))) + 1


# RESULTS

def loop_gains(data, amplifier):
    tag = amplifier.name
    (oap, oan), (outp, outn) = amplifier.pins, amplifier.out
    dm_v = lambda net: data["dm_v"]["v(%s)" % net]
    dm = tian_loop_gain(dm_v(oap) - dm_v(oan), dm_v(outp) - dm_v(outn),
                        data["dm_i"]["i(v%s_dp)" % tag] - data["dm_i"]["i(v%s_dn)" % tag], 2.0)
    cm = tian_loop_gain(data["cm_v"]["v(%s)" % amplifier.cms], data["cm_v"]["v(%s)" % amplifier.cmc],
                        data["cm_i"]["i(v%s_cm)" % tag], 1.0)
    return dm, cm


def main():
    settings = corner()
    library = Library(settings["SIGNOFF_NETLIST"])
    folder = settings["SIGNOFF_DIR"]

    margins = {}
    offsets = {}
    errors = []
    for phase, early in CONFIGURATIONS:
        tag = configuration(phase, early)
        start = nodesets(settings, library, phase, folder, early)
        network, body = bench_lines(settings, library, phase, early=early)
        run_ngspice(deck(network, body, phase, start, early=early), folder, "pm_" + tag)
        op = read_raw(os.path.join(folder, "%s_op.raw" % tag), plot="Operating Point")
        for name, amplifier in network.amplifiers.items():
            offset = 1e3 * check_bias(op, network, amplifier, settings["vdd"])
            offsets.setdefault(name, {})[tag] = offset
            print("%s in %s: output common mode %+.1f mV from vcmo" % (name, tag, offset))
        for name, amplifier in network.amplifiers.items():
            data = {run: read_raw(os.path.join(folder, "%s_%s_%s.raw" % (tag, name, run)), plot="AC Analysis",
                                  points=sweep_points()) for run in RUNS}
            frequency = np.real(data["dm_v"]["frequency"])
            dm, cm = loop_gains(data, amplifier)
            try:
                dm_margin, dm_crossing = phase_margin(frequency, dm)
                cm_margin, cm_crossing = phase_margin(frequency, cm)
            except BenchError as error:
                errors.append("%s in %s: %s" % (name, tag, error))
                continue
            margins.setdefault((name, "dm"), {})[tag] = dm_margin
            margins.setdefault((name, "cm"), {})[tag] = cm_margin
            print("%s in %s: differential %.1f deg at %.3g MHz, common mode %.1f deg at %.3g MHz" % (
                name, tag, dm_margin, dm_crossing / 1e6, cm_margin, cm_crossing / 1e6))

    railed = ["%s (%+.1f mV)" % (name, worst_offset(by_phase)) for name, by_phase in sorted(offsets.items())
              if abs(worst_offset(by_phase)) > VOCM_LIMIT_MV]
    if railed:
        errors.append("output common mode more than %.0f mV from vcmo: %s" % (VOCM_LIMIT_MV, ", ".join(railed)))
    if errors:
        raise BenchError("; ".join(errors))

    for name in sorted(offsets):
        print("%s_dm_deg = %.2f" % (name, worst(margins[(name, "dm")])))
        print("%s_cm_deg = %.2f" % (name, worst(margins[(name, "cm")])))
        print("%s_vocm_mv = %.2f" % (name, worst_offset(offsets[name])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print("pm: %s" % error, file=sys.stderr)
        sys.exit(1)
