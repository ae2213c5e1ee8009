import argparse
import math
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from environment import BenchError, assignments, instance_parameters, parameter_value, read_subcircuits  # noqa: E402

DRAWN = "bl_sec1"
TARGETS = ("bl_term", "bl_sec2", "bl_sec3")
MIM = "sky130_fd_pr__cap_mim_m3_1"
SWITCH = "bl_swn"
OTA = "bl_ota"
CLASSES = ("virtual ground", "top plate", "bottom plate", "state line")
MARKER = "* WIRE LOADS"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# EXTRACTION

def couplings(path):
    """Parasitic capacitance between each pair of nets, farads, summed over the extracted C elements."""
    pairs = {}
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if not tokens or tokens[0][0] not in "Cc":
                continue
            if len(tokens) < 4:
                raise BenchError("%s: capacitor without a value: %r" % (path, line.strip()))
            match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", tokens[3])
            if not match:
                raise BenchError("%s: value not understood: %r" % (path, line.strip()))
            value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
            a, b = tokens[1].lower(), tokens[2].lower()
            if a != b:
                key = tuple(sorted((a, b)))
                pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise BenchError("%s: no parasitic capacitance" % path)
    return pairs


# NET ROLES

def twin(net):
    if net[-1:] == "p":
        return net[:-1] + "n"
    if net[-1:] == "n":
        return net[:-1] + "p"
    return None


def ota_load_units(library, instance):
    """Units of the amplifier's own output capacitor, from bl_ota's m expression, its parameter defaults and
    the instance's parameters."""
    given = {name: parameter_value(text, {}) for name, text in assignments(instance.rest).items()}
    values = instance_parameters(library[OTA], given)
    for item in library[OTA].elements:
        if item.model == MIM and item.nodes[0] == "vss":
            return parameter_value(assignments(item.rest)["m"], values)
    raise BenchError("%s has no output capacitor" % OTA)


def roles(cell, library):
    """Each net with a wire load: its class, its units of capacitor and the nets that are one node with it
    in the phase in which it works."""
    subckt = library[cell]
    ota = [item for item in subckt.elements if item.model == OTA]
    if len(ota) != 1:
        raise BenchError("%s holds %d amplifiers" % (cell, len(ota)))
    ports = dict(zip(library[OTA].ports, ota[0].nodes))
    grounds = {ports["inp"], ports["inn"]}
    outputs = {ports["outp"], ports["outn"]}

    units = {}
    tops, bottoms = set(), set()
    for item in subckt.elements:
        if item.model != MIM:
            continue
        count = float(dict(token.split("=", 1) for token in item.rest if "=" in token).get("m", 1))
        top, bottom = item.nodes[:2]
        for net in (top, bottom):
            if net != "vss":
                units[net] = units.get(net, 0.0) + count
        if top not in grounds and top != "vss":
            tops.add(top)
        if bottom not in subckt.ports and bottom != "vss":
            bottoms.add(bottom)
    for net in outputs:
        units[net] = units.get(net, 0.0) + ota_load_units(library, ota[0])

    joined = {}
    for item in subckt.elements:
        if item.model == SWITCH:
            a, b = item.nodes[:2]
            for plate, other in ((a, b), (b, a)):
                if plate in tops and other in grounds:
                    joined.setdefault(other, set()).add(plate)
    # the state line is the cell's output port that the level above joins to the amplifier's output
    states = {}
    for port in subckt.ports:
        if port in units and port not in outputs and port not in bottoms and port not in grounds:
            for output in outputs:
                if output[-1] == port[-1] and units.get(port):
                    states[port] = output

    found = {}
    for ground in grounds:
        node = {ground} | joined.get(ground, set())
        found[ground] = ("virtual ground", sum(units.get(net, 0.0) for net in node), node)
    for plate in tops:
        ground = [g for g, plates in joined.items() if plate in plates]
        if len(ground) != 1:
            raise BenchError("%s: top plate %s reaches %d virtual grounds" % (cell, plate, len(ground)))
        node = {ground[0]} | joined[ground[0]]
        found[plate] = ("top plate", units[plate], node)
    for plate in bottoms:
        found[plate] = ("bottom plate", units[plate], {plate})
    for port, output in states.items():
        node = {port, output}
        found[port] = ("state line", units[port], node)
        found[output] = ("state line", units[output], node)
    for net in found:
        if twin(net) not in found:
            raise BenchError("%s: %s has no twin" % (cell, net))
    return found


# SCALING
# A net's units are spread over the common-centroid array, and the wiring that reaches them grows with the side
# of the region they span rather than with their count. Within the drawn section the square-root and the
# linear law fit about alike (both misfits are printed); the linear law would put about 10 pF of wiring on
# bl_term's virtual ground in p1, half its network capacitance, which no floorplan of that array needs.

def measured(pairs, found):
    """Per net of the drawn cell: capacitance to the rest of the cell, and to its twin's node."""
    result = {}
    for net, (kind, units, node) in found.items():
        other = found[twin(net)][2]
        rest = pairs_total = 0.0
        for (a, b), value in pairs.items():
            if net not in (a, b):
                continue
            far = b if a == net else a
            if far in node:
                continue
            if far in other:
                pairs_total += value
            else:
                rest += value
        result[net] = (kind, units, rest, pairs_total)
    return result


def coefficients(figures):
    """Wiring per square root of units, to ground and to the twin, for each class of net."""
    table = {}
    for kind in CLASSES:
        rows = [row for row in figures.values() if row[0] == kind]
        if not rows:
            raise BenchError("the drawn cell has no %s" % kind)
        root = sum(math.sqrt(units) for _, units, _, _ in rows)
        table[kind] = (sum(rest for _, _, rest, _ in rows) / root, sum(twin for _, _, _, twin in rows) / root)
    return table


def law_check(figures, kind):
    """Largest ratio of measured to predicted wiring over a class, for the square-root and the linear law."""
    rows = [row for row in figures.values() if row[0] == kind]
    spread = {}
    for name, law in (("square root", math.sqrt), ("linear", lambda units: units)):
        per = sum(rest for _, _, rest, _ in rows) / sum(law(units) for _, units, _, _ in rows)
        spread[name] = max(max(rest / (per * law(units)), per * law(units) / rest) for _, units, rest, _ in rows)
    return spread


def wire_lines(cell, found, table):
    lines = [MARKER,
             "* Generated by cells/wire_loads.py from the extraction of the drawn %s (make wire-loads); not edited"
             % DRAWN,
             "* by hand. Each class of net carries the drawn cell's wiring per square root of units, to ground and",
             "* to its twin."]
    done = set()
    for net in sorted(found, key=lambda net: (CLASSES.index(found[net][0]), net)):
        kind, units, _ = found[net]
        to_ground, to_twin = table[kind]
        root = math.sqrt(units)
        lines.append("Cw_%s %s VSS %.0ff" % (net, net, to_ground * root * 1e15))
        pair = tuple(sorted((net, twin(net))))
        if pair not in done:
            done.add(pair)
            mean = 0.5 * (root + math.sqrt(found[twin(net)][1]))
            lines.append("Cw_%s_%s %s %s %.0ff" % (pair[0], pair[1], pair[0], pair[1], to_twin * mean * 1e15))
    return lines


def rewrite(path, cell, lines):
    with open(path) as handle:
        text = handle.read().splitlines()
    start = [index for index, line in enumerate(text) if line.strip() == MARKER]
    end = [index for index, line in enumerate(text) if line.lower().startswith(".ends")]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise BenchError("%s: needs one %r section ahead of .ends" % (path, MARKER))
    with open(path, "w") as handle:
        handle.write("\n".join(text[:start[0]] + lines + text[end[0]:]) + "\n")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"))
    options = parser.parse_args(argv)

    library = {}
    for name in (DRAWN, OTA, SWITCH) + TARGETS:
        library.update(read_subcircuits(os.path.join(options.cells, name + ".spice")))
    pairs = couplings(options.extracted)
    drawn = roles(DRAWN, library)
    missing = sorted(net for net in drawn if not any(net in pair for pair in pairs))
    if missing:
        raise BenchError("%s: no wiring on %s" % (options.extracted, ", ".join(missing)))
    figures = measured(pairs, drawn)
    table = coefficients(figures)

    print("%s as drawn: net, class, units, to ground and to twin (fF)" % DRAWN)
    for net in sorted(figures):
        kind, units, rest, to_twin = figures[net]
        print("  %-5s %-14s %5.0f %8.1f %8.1f" % (net, kind, units, rest * 1e15, to_twin * 1e15))
    for kind in CLASSES:
        spread = law_check(figures, kind)
        print("%s: %.2f fF to ground and %.2f fF to the twin per square root of units; worst misfit "
              "%.2f (square root), %.2f (linear)" % (kind, table[kind][0] * 1e15, table[kind][1] * 1e15,
                                                    spread["square root"], spread["linear"]))
    for cell in TARGETS:
        lines = wire_lines(cell, roles(cell, library), table)
        rewrite(os.path.join(options.cells, cell + ".spice"), cell, lines)
        print("%s: %d wire loads" % (cell, len(lines) - 4))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, OSError) as error:
        print("wire_loads: %s" % error, file=sys.stderr)
        sys.exit(1)
