import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

OWN_CELLS = ("bl_bias", "bl_tg", "bl_swn")
OTA_SIZE = {"term": 2, "sec1": 1, "sec2": 1, "sec3": 1}
ACTIVE_PHASE = {"term": 1, "sec1": 1, "sec2": 2, "sec3": 1}
OWN_CAPACITOR = {"term": "term_a_f", "sec1": "sec1_int", "sec2": "sec2_int", "sec3": "sec3_int"}
CHARGE = {"term": "term_p1", "sec1": "sec1", "sec2": "sec2", "sec3": "sec3"}
CONFIGURATIONS = (("term", 1), ("term", 2), ("sec1", 1), ("sec1", 2),
                  ("sec2", 2), ("sec2", 1), ("sec3", 1), ("sec3", 2))

DC_PATH_OHM = 1e9         # nodes outside the loops
LOOP_PATH_OHM = 1e6
SOURCE_OHM = 1e3          # filter input source, per side
NEXT_STAGE_SIDE_UM = 31.47  # 2 pF per side
OUTPUT_WIRE_F = 20e-15


class BenchError(Exception):
    pass


class OperatingPointError(BenchError):
    pass


# CAPACITOR SET

def design_result():
    from design.__main__ import design, parse
    result = design(parse([]))
    if result["failures"]:
        raise BenchError("design script fails: " + "; ".join(result["failures"]))
    return result


def capacitor_table(result):
    return {row["name"]: row for row in result["capacitors"] if row["units"] > 0}


# CORNER

def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[name]):
            raise BenchError("%s: no such file %s" % (name, settings[name]))
    os.makedirs(settings["SIGNOFF_DIR"], exist_ok=True)
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    settings["temp_c"] = float(settings["SIGNOFF_TEMP"])
    return settings


def includes(settings):
    with open(settings["SIGNOFF_NETLIST"]) as handle:
        defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), flags=re.I | re.M))
    if "bl_ota" not in defined:
        raise BenchError("bl_ota is not in %s" % settings["SIGNOFF_NETLIST"])
    lines = [".include %s" % settings["SIGNOFF_HEADER"], ".include %s" % settings["SIGNOFF_NETLIST"]]
    for cell in OWN_CELLS:
        if cell not in defined:
            path = os.path.join(ROOT, "cells", cell + ".spice")
            if not os.path.isfile(path):
                raise BenchError("no netlist for %s" % cell)
            lines.append(".include %s" % path)
    return lines


# ENVIRONMENT

def phase_levels(phase):
    """Clock nets held in one phase: on is VDD, off is ground."""
    on = {"p1": phase == 1, "p2": phase == 2}
    levels = {}
    for name in ("p1", "p2"):
        levels[name] = "VDD" if on[name] else "0"
        levels[name + "b"] = "0" if on[name] else "VDD"
        levels[name + "e"] = levels[name]
    return levels


class Environment:
    """One OTA with its switched-capacitor surroundings, switches held in one phase."""

    def __init__(self, amplifier, phase, table):
        self.amplifier = amplifier
        self.phase = phase
        self.table = table
        self.tag = "%s_p%d" % (amplifier, phase)
        self.clock = phase_levels(phase)
        self.lines = []

    def node(self, name):
        if name in ("VDD", "0"):
            return name
        return "%s_%s" % (self.tag, name)

    def add(self, text):
        self.lines.append(text)

    def device(self, kind, name, nodes, rest):
        self.add("%s%s_%s %s %s" % (kind, self.tag, name, " ".join(self.node(n) for n in nodes), rest))

    def clocked(self, phase_net):
        return self.clock[phase_net]

    # CELLS

    def tg(self, name, a, b, phase):
        gate = self.clocked("p%d" % phase)
        gate_bar = self.clocked("p%db" % phase)
        self.add("x%s_%s %s %s %s %s VDD 0 bl_tg" % (self.tag, name, self.node(a), self.node(b), gate, gate_bar))

    def swn(self, name, a, b, phase):
        self.add("x%s_%s %s %s %s 0 bl_swn" % (self.tag, name, self.node(a), self.node(b),
                                                self.clocked("p%de" % phase)))

    def mim(self, name, top, bottom, capacitor, wire=True):
        row = self.table[capacitor]
        self.add("x%s_%s %s %s sky130_fd_pr__cap_mim_m3_1 w=%.2f l=%.2f m=%d mf=%d" % (
            self.tag, name, self.node(top), self.node(bottom), row["w_um"], row["l_um"], row["units"], row["units"]))
        if wire:
            # bottom plate to substrate, 2% plus routing, as in the cells
            self.wire(bottom, 0.02 * row["ff"] * 1e-15 + 5e-15)
            self.wire(top, 2e-15)

    def wire(self, net, farads):
        self.add("c%s_w%d %s 0 %.4g" % (self.tag, len(self.lines), self.node(net), farads))

    def branch(self, name, capacitor, source, top, sample, transfer):
        """Input capacitor of a cell: bottom plate to source in phase sample, else vcmo; top plate to top in the
        early phase transfer, else vcmi."""
        other = 3 - sample
        other_transfer = 3 - transfer
        for side in ("p", "n"):
            bottom, plate = "b%s%s" % (name, side), "t%s%s" % (name, side)
            self.tg("s%s%s" % (name, side), source + side, bottom, sample)
            self.tg("s%s%sr" % (name, side), "vcmo", bottom, other)
            self.mim("c%s%s" % (name, side), plate, bottom, capacitor)
            self.swn("t%s%s" % (name, side), plate, top + (side if top != "vgx" else ""), transfer)
            self.swn("t%s%sr" % (name, side), plate, "vcmi", other_transfer)

    # COMMON PARTS

    def common(self):
        self.add("* %s IN P%d" % (self.amplifier.upper(), self.phase))
        self.add("x%s_bias VDD 0 VDD %s bl_bias" % (
            self.tag, " ".join(self.node(n) for n in ("vbp", "vbpc", "vbnc", "vbn", "vcmi", "vcmo"))))
        pins = ["vgp", "vgn", "oap", "oan", "vcmo", "vbp", "vbpc", "vbnc", "vbn"]
        clocks = [self.clocked(n) for n in ("p1", "p1b", "p2", "p2b")]
        self.add("x%s_ota VDD 0 %s %s %s %s bl_ota k=%d" % (
            self.tag, " ".join(self.node(n) for n in pins), " ".join(clocks), self.node("cms"), self.node("cmc"),
            OTA_SIZE[self.amplifier]))

        # probes: the pin side of each break is the return side
        self.device("v", "dp", ("oap", "outp"), "dc 0 ac 0")
        self.device("v", "dn", ("oan", "outn"), "dc 0 ac 0 180")
        self.device("i", "dp", ("0", "outp"), "dc 0 ac 0")
        self.device("i", "dn", ("0", "outn"), "dc 0 ac 0 180")
        self.device("v", "cm", ("cms", "cmc"), "dc 0 ac 0")
        self.device("i", "cm", ("0", "cmc"), "dc 0 ac 0")

        # DC PATHS FOR THE BENCH ONLY
        # 1 MOhm keeps the switches' junction leakage at 125 C under a millivolt, and with 1 to 8 pF its pole
        # sits over two decades below the crossovers. An inductor would hold DC exactly but wrecks convergence.
        # The inputs return to vcmi with the differential output fed back, as the switched loop holds it at DC.
        # It is sensed beyond the probes so that it stays inside the loop the probes break.
        for side, sign in (("p", "-"), ("n", "+")):
            self.add("b%s_g%s %s 0 v=v(%s)%s0.5*(v(%s)-v(%s))" % (
                self.tag, side, self.node("g%sref" % side), self.node("vcmi"), sign, self.node("outp"),
                self.node("outn")))
            self.device("r", "g" + side, ("vg" + side, "g%sref" % side), "%g noisy=0" % LOOP_PATH_OHM)
        # The switched CMFB settles where its sense node sits at vbn plus the output common-mode error.
        self.add("b%s_cmref %s 0 v=v(%s)+0.5*(v(%s)+v(%s))-v(%s)" % (
            self.tag, self.node("cmref"), self.node("vbn"), self.node("oap"), self.node("oan"), self.node("vcmo")))
        self.device("r", "cmref", ("cms", "cmref"), "%g noisy=0" % LOOP_PATH_OHM)

        # ideal stand-ins for the other amplifiers
        self.device("e", "held", ("held", "0", "vcmo", "0"), "1")
        self.device("e", "vgx", ("vgx", "0", "vcmi", "0"), "1")
        self.wire("outp", OUTPUT_WIRE_F)
        self.wire("outn", OUTPUT_WIRE_F)

    def build(self):
        self.common()
        getattr(self, "build_" + self.amplifier)()
        return self.lines

    # TERMINATION AMPLIFIER

    def build_term(self):
        self.wire("vgp", 10e-15)
        self.wire("vgn", 10e-15)

        # feedback in p1, reset in p2
        for side, ground in (("p", "vgn"), ("n", "vgp")):
            self.tg("sfa%s" % side, "out" + side, "bfa" + side, 1)
            self.tg("sfa%sr" % side, "vcmo", "bfa" + side, 2)
            self.mim("cfa%s" % side, "tfa" + side, "bfa" + side, "term_a_f")
            self.swn("tfa%s" % side, "tfa" + side, ground, 1)
            self.swn("tfa%sr" % side, "tfa" + side, "vcmi", 2)

        # hold in p2
        for side, ground in (("p", "vgn"), ("n", "vgp")):
            self.mim("cfb%s" % side, "tfb" + side, "out" + side, "term_b_f", wire=False)
            self.wire("tfb" + side, 2e-15)
            self.swn("tfb%s" % side, "tfb" + side, ground, 2)
            self.swn("tfb%sr" % side, "tfb" + side, "vcmi", 1)

        # filter input through its source resistance; the plates are shorted in p2
        self.add("v%s_src %s 0 {vdd/2}" % (self.tag, self.node("src")))
        for side in ("p", "n"):
            self.device("r", "src" + side, ("in" + side, "src"), "%g" % SOURCE_OHM)
            self.tg("si%s" % side, "in" + side, "bi" + side, 1)
            self.mim("ci%s" % side, "ti" + side, "bi" + side, "term_a_in")
            self.swn("ti%s" % side, "ti" + side, "vg" + side, 1)
            self.swn("ti%sr" % side, "ti" + side, "vcmi", 2)
            # Shorted plates settle at the source common mode, which only leakage defines while held.
            self.device("r", "bi%s" % side, ("bi" + side, "src"), "%g noisy=0" % DC_PATH_OHM)
        self.tg("sishort", "bip", "bin", 2)

        # states: x1 and x3 sampled in p2, x2 direct in p1 and crossed
        self.branch("1", "term_a_x1", "held", "vg", 2, 1)
        self.branch("3", "term_a_x3", "held", "vg", 2, 1)
        self.crossed_branch("2", "term_a_x2", "held", 1, 1)

        # next stage live: section inputs onto their virtual grounds and the 2 pF load
        self.branch("l1", "sec1_y", "out", "vgx", 1, 1)
        self.branch("l3", "sec3_y", "out", "vgx", 1, 1)
        for side in ("p", "n"):
            # the fixture's transmission gate
            self.device("x", "ldn" + side, ("out" + side, self.clocked("p1"), "ld" + side, "0"),
                        "sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58")
            self.device("x", "ldp" + side, ("out" + side, self.clocked("p1b"), "ld" + side, "VDD"),
                        "sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58")
            self.device("x", "cld" + side, ("ld" + side, "0"),
                        "sky130_fd_pr__cap_mim_m3_1 w=%.2f l=%.2f" % (NEXT_STAGE_SIDE_UM, NEXT_STAGE_SIDE_UM))
            # the load holds its sample through p2
            self.device("r", "ld" + side, ("ld" + side, "vcmo"), "%g noisy=0" % DC_PATH_OHM)

    def crossed_branch(self, name, capacitor, source, sample, transfer):
        other, other_transfer = 3 - sample, 3 - transfer
        for side, ground in (("p", "vgn"), ("n", "vgp")):
            bottom, plate = "b%s%s" % (name, side), "t%s%s" % (name, side)
            self.tg("s%s%s" % (name, side), source + side, bottom, sample)
            self.tg("s%s%sr" % (name, side), "vcmo", bottom, other)
            self.mim("c%s%s" % (name, side), plate, bottom, capacitor)
            self.swn("t%s%s" % (name, side), plate, ground, transfer)
            self.swn("t%s%sr" % (name, side), plate, "vcmi", other_transfer)

    # SECTIONS

    def integrator(self, capacitor):
        self.wire("vgp", 5e-15)
        self.wire("vgn", 5e-15)
        self.mim("cintp", "vgn", "outp", capacitor, wire=False)
        self.mim("cintn", "vgp", "outn", capacitor, wire=False)
        load = capacitor.replace("_int", "_load")
        self.mim("clp", "0", "outp", load, wire=False)
        self.mim("cln", "0", "outn", load, wire=False)

    def build_sec1(self):
        self.integrator("sec1_int")
        self.branch("y", "sec1_y", "held", "vg", 1, 1)
        self.branch("x", "sec1_x2", "held", "vg", 1, 1)
        # x1 is read by the termination amplifier's p2 sampling capacitor
        self.branch("l1", "term_a_x1", "out", "vgx", 2, 1)

    def build_sec2(self):
        self.integrator("sec2_int")
        self.branch("x", "sec2_x3", "held", "vg", 2, 2)
        # x2 is read directly in p1 by the termination amplifier and the first section
        self.branch("l2", "term_a_x2", "out", "vgx", 1, 1)
        self.branch("lx", "sec1_x2", "out", "vgx", 1, 1)

    def build_sec3(self):
        self.integrator("sec3_int")
        self.branch("y", "sec3_y", "held", "vg", 1, 1)
        # x3 is sampled in p2 by the termination amplifier and read directly by the second section
        self.branch("l3", "term_a_x3", "out", "vgx", 2, 1)
        self.branch("lx", "sec2_x3", "out", "vgx", 2, 2)


# OPERATING POINT VECTORS

def op_vectors(tag):
    return ["v(%s_%s)" % (tag, name) for name in ("oap", "oan", "vcmo", "vcmi", "vbn", "cms", "vgp", "vgn")]


def check_bias(op, tag, vdd):
    """Output common-mode offset from vcmo in volts, after checking that the operating point is a true one."""
    get = lambda name: float(np.real(op["v(%s_%s)" % (tag, name)][0]))
    if not 0.2 < get("vbn") < vdd - 0.2:
        raise BenchError("%s: vbn is %.3f V, the bias did not start" % (tag, get("vbn")))
    offset = 0.5 * (get("oap") + get("oan")) - get("vcmo")
    differential = get("oap") - get("oan")
    inputs = 0.5 * (get("vgp") + get("vgn")) - get("vcmi")
    sense = get("cms") - get("vbn") - offset
    if max(abs(differential), abs(inputs), abs(sense)) > 5e-3:
        raise OperatingPointError("%s: not a DC solution (differential output %.1f mV, inputs %.1f mV from vcmi, "
                                  "sense node %.1f mV from its value)"
                                  % (tag, 1e3 * differential, 1e3 * inputs, 1e3 * sense))
    return offset


# NGSPICE

FAILURE_PATTERNS = re.compile(r"(error|aborted|singular matrix|timestep too small|iteration limit|"
                              r"no such vector|not found|non-existent|unknown subckt|cannot|fatal)", re.I)
# A failed operating point falls back to a transient one, which is accepted only in the seed run.
OP_FAILURE = re.compile(r"(source stepping failed|transient op)", re.I)


def run_ngspice(deck_text, folder, name, transient_op=False):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        status = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if OP_FAILURE.search(text) and not transient_op:
        raise OperatingPointError("ngspice %s: no operating point; see %s" % (name, log))
    bad = [line.strip() for line in text.splitlines() if FAILURE_PATTERNS.search(line)]
    if status != 0 or bad:
        raise BenchError("ngspice %s failed (exit %d): %s; see %s" % (name, status, "; ".join(bad[:5]), log))
    return text


def nodesets(settings, amplifier, phase, table, folder):
    """Every node's voltage from a first run of the same circuit, as .nodeset lines for the real run.

    Held at the cold corners, Newton from ngspice's own starting point fails or succeeds by chance. The first run
    lets the operating point fall back to a 200 us transient, long against every time constant of the bench, and
    the real run must then converge by Newton from there.
    """
    tag = "%s_p%d" % (amplifier, phase)
    lines = ["botladder seed: %s in p%d, switches held" % (amplifier, phase)]
    lines += includes(settings)
    lines.append("vdd VDD 0 {vdd}")
    lines += Environment(amplifier, phase, table).build()
    lines += [".control", "set num_threads=1", "set filetype=ascii", "optran 1 1 1 100n 200u 0", "op",
              "write %s_seed.raw all" % tag, ".endc", ".end", ""]
    run_ngspice("\n".join(lines), folder, "seed_" + tag, transient_op=True)
    op = read_raw(os.path.join(folder, tag + "_seed.raw"), plot="Operating Point")
    values = ["v(%s)=%.6g" % (name[2:-1], np.real(value[0])) for name, value in sorted(op.items())
              if name.startswith("v(") and "#" not in name]
    if not values:
        raise BenchError("seed operating point of %s has no node voltages" % tag)
    return [".nodeset " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6)]


def read_raw(path, plot=None, points=None):
    """Read one plot of an ngspice ASCII raw file into arrays keyed by lower-case vector name."""
    if not os.path.isfile(path):
        raise BenchError("%s: no such file" % path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        length = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError("%s: not an ngspice raw file" % path) from None
    if plot and header.get("Plotname", "").lower() != plot.lower():
        raise BenchError("%s: plot is %r, expected %r" % (path, header.get("Plotname"), plot))
    if points is not None and length != points:
        raise BenchError("%s: %d points, expected %d" % (path, length, points))
    complex_data = "complex" in header.get("Flags", "").lower()
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise BenchError("%s: garbled variable line %r" % (path, line))
        names.append(fields[1].lower())
    start = index + 1 + count
    if len(lines) <= start or not lines[start].startswith("Values:"):
        raise BenchError("%s: no values" % path)
    tokens = " ".join(lines[start + 1:]).split()
    if len(tokens) != length * (count + 1):
        raise BenchError("%s: %d values, expected %d" % (path, len(tokens), length * (count + 1)))
    data = np.zeros((length, count), dtype=complex)
    point = 0
    try:
        for point in range(length):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise BenchError("%s: point %s out of order" % (path, row[0]))
            for column, token in enumerate(row[1:]):
                if complex_data:
                    real, _, imag = token.partition(",")
                    data[point, column] = complex(float(real), float(imag))
                else:
                    data[point, column] = float(token)
    except ValueError:
        raise BenchError("%s: not a number near point %d" % (path, point)) from None
    if not np.all(np.isfinite(data)):
        raise BenchError("%s: non-finite value" % path)
    return {name: data[:, column] for column, name in enumerate(names)}
