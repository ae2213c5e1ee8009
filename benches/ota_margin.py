import os
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from environment import (KIT_PREFIX, BenchError, Library, bench_lines, check_bias, corner, nodesets,  # noqa: E402
                         op_vectors, read_raw, run_ngspice)
from noise import extracted_widths, ota_devices, schematic_widths  # noqa: E402

PHASES = (1, 2)
GROUPS = (                  # name, schematic devices of bl_ota
    ("tail", ("xtail",)),
    ("tail_cascode", ("xtailc",)),
    ("pair", ("xinp", "xinn")),
    ("pmos_load", ("xpsp", "xpsn")),
    ("pmos_cascode", ("xpcp", "xpcn")),
    ("nmos_cascode", ("xncp", "xncn")),
    ("sink", ("xsinkp", "xsinkn")),
    ("cmfb_sink", ("xcmp", "xcmn")),
)
QUANTITIES = ("vds", "vdsat", "id")


# DEVICES

def device_paths(library, amplifier):
    """Each schematic device of the amplifier with the path of one transistor that stands for it.

    In an extracted section that is one finger (or one merged instance of fingers, m=mult) with the schematic
    device's kind and connections; every finger of a device shares its nets, so any one gives the device's
    margin, and the current, which ngspice gives m times over, is scaled by the width that counts m.
    """
    owner, inner = amplifier.ota.split(".", 1)
    devices, counts = ota_devices(library, amplifier.ota)
    wanted = [name for _, names in GROUPS for name in names]
    if counts is None:
        return {name: ("%s.%s" % (amplifier.ota, name), 1.0) for name in wanted}
    cell = library.top_instances[owner]
    schematic_keys = {}
    expected, _ = schematic_widths(library, cell, inner, schematic_keys)
    fingers = {item.name: item for item in library.used[cell].elements}
    finger_keys = {}
    extracted_widths([fingers[path.split(".", 1)[1]] for path in devices], finger_keys)
    found = {}
    for name in wanted:
        key = schematic_keys.get(name)
        finger = next((finger for finger, other in sorted(finger_keys.items()) if other == key), None)
        if key is None or finger is None:
            raise BenchError("%s: no transistor stands for %s" % (amplifier.ota, name))
        width = extracted_widths([fingers[finger]])[key]
        found[name] = ("%s.%s" % (owner, finger), expected[key] / width)
    return found


def vector(path, model, quantity):
    return "@m.%s.m%s[%s]" % (path, model, quantity)


def value_of(op, name):
    """A device quantity from the operating point, which the raw file lists as v(...) or i(...)."""
    for key in (name, "v(%s)" % name, "i(%s)" % name):
        if key.lower() in op:
            return float(np.real(op[key.lower()][0]))
    raise BenchError("operating point lacks %s" % name)


def models(library, amplifier, paths):
    """The kit model under each device path."""
    owner, inner = amplifier.ota.split(".", 1)
    cell = library.top_instances[owner]
    found = {}
    for name, (path, _) in paths.items():
        if path.startswith(amplifier.ota + "."):
            ota = library.schematics[next(item.model for item in library.schematics[cell].elements
                                          if item.name == inner)]
            item = next(item for item in ota.elements if item.name == name)
        else:
            item = next(item for item in library.used[cell].elements if item.name == path.split(".", 1)[1])
        if not item.model.startswith(KIT_PREFIX):
            raise BenchError("%s is not a kit transistor" % path)
        found[name] = item.model
    return found


# DECK

def deck(network, body, phase, start, saved):
    lines = ["botladder ota margin: whole filter in p%d, switches held" % phase]
    lines += body + start
    lines.append(".save " + " ".join(sorted(saved)))
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              "write p%d_margin.raw %s" % (phase, " ".join(sorted(saved))), ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    settings = corner()
    library = Library(settings["SIGNOFF_NETLIST"])
    folder = settings["SIGNOFF_DIR"]

    margins = {}            # (amplifier, group) -> worst Vds - Vdsat in mV over sides and phases
    tail_current = {}
    for phase in PHASES:
        start = nodesets(settings, library, phase, folder)
        network, body = bench_lines(settings, library, phase)
        saved = set(op_vectors(network))
        devices = {}
        for name, amplifier in network.amplifiers.items():
            paths = device_paths(library, amplifier)
            kinds = models(library, amplifier, paths)
            devices[name] = {device: (path, scale, kinds[device]) for device, (path, scale) in paths.items()}
            saved.update(vector(path, kinds[device], quantity) for device, (path, _) in paths.items()
                         for quantity in QUANTITIES)
        run_ngspice(deck(network, body, phase, start, saved), folder, "margin_p%d" % phase)
        op = read_raw(os.path.join(folder, "p%d_margin.raw" % phase), plot="Operating Point")
        for name, amplifier in network.amplifiers.items():
            check_bias(op, network, amplifier, settings["vdd"])
            for group, members in GROUPS:
                for device in members:
                    path, scale, model = devices[name][device]
                    value = {quantity: abs(value_of(op, vector(path, model, quantity))) for quantity in QUANTITIES}
                    margin = 1e3 * (value["vds"] - value["vdsat"])
                    print("%s in p%d: %s Vds %.3f V, Vdsat %.3f V, margin %.1f mV, %.1f uA"
                          % (name, phase, device, value["vds"], value["vdsat"], margin, 1e6 * scale * value["id"]))
                    key = (name, group)
                    margins[key] = min(margins.get(key, margin), margin)
                    if device == "xtail":
                        tail_current.setdefault(name, []).append(1e6 * scale * value["id"])

    for group, _ in GROUPS:
        worst = min(margins[(name, group)] for name in network.amplifiers)
        print("%s_margin_mv = %.1f" % (group, worst))
    for name in sorted(tail_current):
        print("%s_tail_ua = %.1f" % (name, float(np.mean(tail_current[name]))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print("ota_margin: %s" % error, file=sys.stderr)
        sys.exit(1)
