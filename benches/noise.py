import os
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from environment import (KIT_PREFIX, BenchError, Library, assignments, bench_lines, capacitor_table,  # noqa: E402
                         check_bias, corner, design_result, instance_parameters, nodesets, op_vectors,
                         parameter_value, read_raw,
                         run_ngspice)
from design.capacitors import FEMTO  # noqa: E402
from design.network import AMPLIFIER_OF_OUTPUT, BRANCHES, GROUPS, Network  # noqa: E402
from design.noise import NOISE_BAND, charge_target, ktc_sources, output_noise  # noqa: E402

SWEEP = (20, 1e3, 10e9)     # points per decade, start, stop
ROLL_OFF = 0.1              # the density at the top of the sweep must be under this share of its peak
KELVIN = 273.15
PHASES = (1, 2)
OUTPUT_OF = {amplifier: output for output, amplifier in AMPLIFIER_OF_OUTPUT.items()}


# WHERE EACH OTA'S NOISE GOES

def own_groups(amplifier):
    """The amplifier's feedback or integrating capacitor groups, as (group, own capacitor, inputs, phase)."""
    found = []
    for group, (own, inputs) in GROUPS.items():
        branch = next(branch for branch in BRANCHES if branch.name == own)
        if branch.amplifier == amplifier:
            found.append((group, own, inputs, branch.phase))
    if not found:
        raise BenchError("the network has no capacitor group of %s" % amplifier)
    return found


def injections(network, amplifier, phase):
    """What the OTA's noise is read as in one phase, and the charges it leaves in the network.

    Returns the observed node pair (output or virtual ground) and a list of (charge column, weight, delay),
    where weight times the observed voltage is the charge and delay counts whole periods.
    """
    caps = network.caps
    groups = own_groups(amplifier)
    if amplifier == AMPLIFIER_OF_OUTPUT["y"]:
        # y is formed afresh in each phase that has an input set, so its noise at the end of that phase is all
        # that counts; a phase that only holds y passes no sample on
        for group, own, inputs, active in groups:
            if active == phase and any(caps.get(name, 0) > 0 for name in inputs):
                branch = next(branch for branch in BRANCHES if branch.name == own)
                return "out", [(charge_target(branch), caps[own], 0)]
        return None, []
    for group, own, inputs, active in groups:
        if active == phase:
            # the integrating capacitor keeps the charge that noise at the virtual ground draws through the inputs
            return "vg", [(group, sum(caps.get(name, 0) for name in inputs), 0)]
    # holding: the noise reaches only the capacitors that read the output at the end of the phase
    readers = []
    for branch in BRANCHES:
        if branch.source != OUTPUT_OF[amplifier] or caps.get(branch.name, 0) == 0:
            continue
        connected = branch.phase != phase if branch.sampled else branch.phase == phase
        if connected:
            readers.append((charge_target(branch), network.signed(branch.name), 1 if branch.sampled else 0))
    return "out", readers


def cases(network, amplifiers):
    """Every amplifier and phase whose noise the network samples."""
    found = []
    for phase in PHASES:
        for amplifier in amplifiers:
            observed, paths = injections(network, amplifier, phase)
            if paths:
                found.append((amplifier, phase, observed, paths))
    return found


def injected_variance(network, paths, variance, band=NOISE_BAND, points=6001):
    """Variance of y at the end of p1, within the band, from a white sample of the given variance per period."""
    f = np.geomspace(band[0], band[1], points)
    delay = np.exp(-2j * np.pi * f * network.period)
    response = sum(weight * network.transfer(f, source=column) * delay ** periods
                   for column, weight, periods in paths)
    fs = 1.0 / network.period
    return float(variance * np.trapezoid(np.abs(response) ** 2, f) * 2.0 / fs)


# OTA NOISE

def integrate_density(frequency, density):
    """Variance of a one-sided amplitude density (V/sqrt(Hz)) over the sweep, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(density)) ** 2
    if frequency.size < 2 or power.shape != frequency.shape:
        raise BenchError("noise density is empty or does not match its frequencies")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(power)) or np.any(frequency <= 0):
        raise BenchError("noise density is unordered or not finite")
    if power[-1] > ROLL_OFF ** 2 * power.max():
        raise BenchError("noise density has not rolled off at %.3g Hz" % frequency[-1])
    return float(np.trapezoid(power * frequency, np.log(frequency)))


def ota_density(data, instances):
    """Output noise density of the devices under one instance (or several), each device summed over its own
    generators. Every instance must have a contribution."""
    if isinstance(instances, str):
        instances = [instances]
    names = [name for name in data if name.startswith("onoise")]
    totals = [name for name in names
              if any(other.startswith(name + ".") or other.startswith(name + "_") for other in names)]
    devices = []
    silent = []
    for instance in instances:
        own = [name for name in totals if (".%s." % instance) in name]
        devices += own
        if not own:
            silent.append(instance)
    if silent:
        raise BenchError("no noise contribution of %s in the .noise output" % ", ".join(silent))
    return np.sqrt(sum(np.abs(data[name]) ** 2 for name in devices))


TRANSISTOR = ("nfet", "pfet")


def multiplier(item, names):
    """A kit device's m, which multiplies it; its mult, which scales the kit's mismatch, must be the same."""
    given = assignments(item.rest)
    count = parameter_value(given.get("m", "1"), names)
    if parameter_value(given.get("mult", "1"), names) != count:
        raise BenchError("%s has m=%s but mult=%s: the kit would draw its mismatch for mult"
                         % (item.name, given.get("m", "1"), given.get("mult", "1")))
    return count


def transistor_widths(elements, name_of, size_of, keys=None):
    """Total width per transistor kind and connection: (model, l, gate, body, drain and source) -> width,
    each transistor counted m times. keys, when given, gets each transistor's own kind and connection by its
    name."""
    widths = {}
    for item in elements:
        device = item.model[len(KIT_PREFIX):] if item.model.startswith(KIT_PREFIX) else ""
        if not device.startswith(TRANSISTOR):
            continue
        if len(item.nodes) != 4:
            raise BenchError("transistor %s has %d nodes" % (item.name, len(item.nodes)))
        drain, gate, source, body = (name_of(node) for node in item.nodes)
        width, length = size_of(item)
        key = (item.model, round(length, 4), gate, body, tuple(sorted((drain, source))))
        widths[key] = widths.get(key, 0.0) + width
        if keys is not None:
            keys[item.name] = key
    return widths


def schematic_widths(library, cell, instance, keys=None):
    """The amplifier's transistors as the schematic has them, in the net names of the cell above it."""
    above = library.schematics[cell]
    placed = next((item for item in above.elements if item.name == instance), None)
    if placed is None or placed.model not in library.schematics:
        raise BenchError("the schematic of %s has no amplifier instance %s" % (cell, instance))
    ota = library.schematics[placed.model]
    given = {name: parameter_value(text, {}) for name, text in assignments(placed.rest).items()}
    names = instance_parameters(ota, given)
    port_net = dict(zip(ota.ports, placed.nodes))

    def name_of(node):
        return port_net.get(node, "%s_%s" % (instance, node))

    def size_of(item):
        given = assignments(item.rest)
        return parameter_value(given["w"], names) * multiplier(item, names), parameter_value(given["l"], names)

    count = sum(1 for item in ota.elements if item.model[len(KIT_PREFIX):].startswith(TRANSISTOR))
    return transistor_widths(ota.elements, name_of, size_of, keys), count


def extracted_widths(items, keys=None):
    """Total width per kind and connection of extracted transistors, merged (m=mult) or finger by finger."""
    def size_of(item):
        given = assignments(item.rest)
        if "w" not in given or "l" not in given:
            raise BenchError("extracted transistor %s has no w or l" % item.name)
        return parameter_value(given["w"], {}) * multiplier(item, {}), parameter_value(given["l"], {})

    return transistor_widths(items, lambda node: node, size_of, keys)


def check_extracted_ota(library, cell, instance, items):
    """The transistors picked out of the extracted cell must be exactly the schematic amplifier's, fingers
    summed: the same kinds, lengths and connections and the same total width on each. Returns the fingers
    (a merged transistor counts m times) and the schematic's transistor count."""
    expected, count = schematic_widths(library, cell, instance)
    found = extracted_widths(items)
    wrong = []
    for key in sorted(set(expected) | set(found), key=str):
        want, have = expected.get(key, 0.0), found.get(key, 0.0)
        if abs(want - have) > 1e-6 * max(want, have):
            model, length, gate, body, (drain, source) = key
            wrong.append("%s l=%g g=%s b=%s d/s=%s,%s: %g um drawn, %g in the schematic"
                         % (model[len(KIT_PREFIX):], length, gate, body, drain, source, have, want))
    if wrong:
        raise BenchError("the transistors on the amplifier's own nets in the extracted %s are not its schematic's: %s"
                         % (cell, "; ".join(wrong)))
    return fingers(items), count


def fingers(items):
    return int(round(sum(multiplier(item, {}) for item in items)))


def ota_devices(library, path):
    """Where the amplifier's own devices sit, as paths that .noise names them by, with their count and the
    schematic's.

    In a schematic that is the amplifier's instance. An extracted cell is flat and renumbers its devices, so
    there the amplifier's devices are the transistors with a terminal on one of its own inner nets, which
    keep the schematic's path joined by underscores (xota_tail). They are checked against the schematic.
    """
    owner, inner = path.split(".", 1)
    cell = library.top_instances[owner]
    if cell not in library.netlist:
        return [path], None
    # a schematic given through the sign-off netlist keeps the amplifier's instance
    if any(item.name == inner.split(".")[0] for item in library.used[cell].elements):
        return [path], None
    if "." in inner:
        raise BenchError("%s: only an amplifier placed directly in the extracted cell can be picked out" % path)
    marker = inner + "_"
    items = [item for item in library.used[cell].elements if item.model[len(KIT_PREFIX):].startswith(TRANSISTOR)
             and any(node.startswith(marker) for node in item.nodes)]
    # row-end dummies have every terminal on one net, carry no current and are not in the schematic
    active = [item for item in items if len(set(item.nodes)) > 1]
    if not active:
        raise BenchError("no transistor of %s on a net named %s* in the extracted %s" % (path, marker, cell))
    counts = check_extracted_ota(library, cell, inner, active) + (fingers(items) - fingers(active),)
    return ["%s.%s" % (owner, item.name) for item in active], counts


# CAPACITORS AT THE CORNER
# kT/C takes each network capacitor at the corner's own cap_mim_m3_1 capacitance, which is 15.0 fF for the
# 2.85 um unit with the passives low and 21.4 fF with them high, against the design's 18.0 fF.

MIM = KIT_PREFIX + "cap_mim_m3_1"
PROBE_HZ = 1e6


def mim_deck(header, sizes):
    lines = ["botladder noise: one cap_mim_m3_1 unit of each size at the corner", ".include %s" % header]
    for index, (w, l) in enumerate(sizes):
        lines += ["vmim%d top%d 0 dc 0 ac 1" % (index, index),
                  "xmim%d top%d 0 %s w=%g l=%g" % (index, index, MIM, w, l)]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "ac lin 1 %g %g" % (PROBE_HZ, PROBE_HZ),
              "write mim.raw %s" % " ".join("i(vmim%d)" % index for index in range(len(sizes))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance(current, frequency):
    """Capacitance in farads of a capacitor driven by 1 V AC, from the current into its source (the source's
    current is minus the capacitor's, jwC)."""
    current = complex(current)
    if not (np.isfinite(current.real) and np.isfinite(current.imag)) or frequency <= 0:
        raise BenchError("capacitor probe current or frequency is not usable")
    value = -current.imag / (2 * np.pi * frequency)
    if value <= 0 or abs(current.real) > 1e-3 * abs(current.imag):
        raise BenchError("capacitor probe reads %r A at %g Hz, not a capacitor" % (current, frequency))
    return value


def unit_capacitances(sizes, header, folder):
    """The kit's capacitance in fF at the corner of one cap_mim_m3_1 of each (w, l) in um."""
    sizes = sorted(set(sizes))
    run_ngspice(mim_deck(header, sizes), folder, "mim")
    data = read_raw(os.path.join(folder, "mim.raw"), plot="AC Analysis", points=1)
    units = {}
    for index, size in enumerate(sizes):
        key = "i(vmim%d)" % index
        if key not in data:
            raise BenchError("mim.raw lacks %s" % key)
        units[size] = capacitance(data[key][0], float(np.real(data["frequency"][0]))) / FEMTO
    return units


def corner_capacitors(table, header, folder):
    """The network's capacitors in fF at the corner, each its units times the kit's unit of its size, and each
    unit size's capacitance in fF."""
    units = unit_capacitances([(row["w_um"], row["l_um"]) for row in table.values()], header, folder)
    caps = {name: row["units"] * units[(row["w_um"], row["l_um"])] for name, row in table.items()}
    return caps, units


# DECK

def observed_nets(network, amplifier, observed):
    if observed == "out":
        return amplifier.out
    return tuple(network.library.reach(net) for net in amplifier.inputs)


def deck(network, body, phase, runs, start):
    points, first, last = SWEEP
    lines = ["botladder noise: whole filter in p%d, switches held" % phase]
    lines += body + start
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              "write p%d_op.raw %s" % (phase, " ".join(op_vectors(network)))]
    for name, observed in runs:
        plus, minus = observed_nets(network, network.amplifiers[name], observed)
        # the last argument keeps every device's contribution
        lines += ["noise v(%s,%s) v%s_dp dec %d %g %g 1" % (plus, minus, name, points, first, last),
                  "setplot previous",
                  "write p%d_%s_noise.raw all" % (phase, name)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_points():
    points, first, last = SWEEP
    return int(round(points * np.log10(last / first))) + 1


def estimate(settings, library, network, folder, report=print):
    """kT/C and OTA noise at y in Vrms for a network of capacitors in fF, reporting each amplifier's share."""
    kelvin = settings["temp_c"] + KELVIN
    ktc, ktc_shares = output_noise(network, ktc_sources(network, FEMTO), kelvin, FEMTO)

    ota_variance = 0.0
    for phase in PHASES:
        filter_network, body = bench_lines(settings, library, phase)
        sampled_here = [case for case in cases(network, filter_network.amplifiers) if case[1] == phase]
        if not sampled_here:
            continue
        start = nodesets(settings, library, phase, folder)
        runs = [(name, observed) for name, _, observed, _ in sampled_here]
        run_ngspice(deck(filter_network, body, phase, runs, start), folder, "noise_p%d" % phase)
        op = read_raw(os.path.join(folder, "p%d_op.raw" % phase), plot="Operating Point")
        for amplifier in filter_network.amplifiers.values():
            check_bias(op, filter_network, amplifier, settings["vdd"])
        for name, _, observed, paths in sampled_here:
            amplifier = filter_network.amplifiers[name]
            path = os.path.join(folder, "p%d_%s_noise.raw" % (phase, name))
            data = read_raw(path, plot="Noise Spectral Density Curves", points=sweep_points())
            # every device's contribution makes the file about 13 MB, and only this sum is kept
            os.remove(path)
            frequency = np.real(data["frequency"])
            devices, counts = ota_devices(library, amplifier.ota)
            if counts:
                report("%s in p%d: %d extracted transistors (fingers) stand for the schematic amplifier's %d, with "
                       "equal width on every kind and connection; %d dummies left out" % ((name, phase) + counts))
            sampled = integrate_density(frequency, ota_density(data, devices))
            at_output = injected_variance(network, paths, sampled)
            ota_variance += at_output
            report("%s in p%d: %.1f uVrms at the %s from its OTA, %.1f uVrms at y"
                   % (name, phase, 1e6 * np.sqrt(sampled), {"out": "output", "vg": "virtual ground"}[observed],
                      1e6 * np.sqrt(at_output)))
    return ktc, float(np.sqrt(ota_variance)), ktc_shares


def main():
    settings = corner()
    result = design_result()
    table = capacitor_table(result)
    caps, units = corner_capacitors(table, settings["SIGNOFF_HEADER"], settings["SIGNOFF_DIR"])
    network = Network(caps, 1.0 / result["specification"]["fs"])
    library = Library(settings["SIGNOFF_NETLIST"])
    ktc, ota, ktc_shares = estimate(settings, library, network, settings["SIGNOFF_DIR"])

    for (w, l), value in units.items():
        print("cap_mim_m3_1 unit %g x %g um: %.2f fF at this corner" % (w, l, value))
    for name, variance in ktc_shares.items():
        print("kT/C of %s: %.1f uVrms at y" % (name, 1e6 * np.sqrt(variance)))
    print("estimate, not a measurement: kT/C of the switched capacitors at this corner's capacitance through the "
          "network plus each OTA's .noise in the whole filter, sampled at the end of each phase, %.0f to %.0f Hz at "
          "%.1f C"
          % (NOISE_BAND[0], NOISE_BAND[1], settings["temp_c"]))
    print("vn_ktc_uvrms = %.1f" % (1e6 * ktc))
    print("vn_ota_uvrms = %.1f" % (1e6 * ota))
    print("vn_uvrms = %.1f" % (1e6 * np.sqrt(ktc ** 2 + ota ** 2)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print("noise: %s" % error, file=sys.stderr)
        sys.exit(1)
