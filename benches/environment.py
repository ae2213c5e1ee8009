import ast
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

TOP = "botladder"
OTA = "bl_ota"
NEXT_STAGE = "bl_next"
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
REMOVED = ("bl_clkdiv", "bl_clkgen")       # the clocks are held, so the clock path is left out
LOOP_PORTS = ("oap", "oan", "cms", "cmc")
KIT_PREFIX = "sky130_fd_pr__"

SOURCE_OHM = 1e3          # filter input source, per side
LOOP_PATH_OHM = 1e6
LOOP_PATH_HENRY = 1e9
DC_PATH_OHM = 1e9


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
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
        settings["temp_c"] = float(settings["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return settings


# SPICE TEXT

def logical_lines(text):
    """Statements of a SPICE text with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation line with nothing to continue: %r" % raw)
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    rest: list = field(default_factory=list)

    def line(self, nodes=None):
        parts = [self.name] + list(self.nodes if nodes is None else nodes)
        if self.model:
            parts.append(self.model)
        return " ".join(parts + self.rest)


NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "m": 4, "d": 2}


def element(line):
    tokens = line.split()
    name = tokens[0].lower()
    if name[0] == "a":
        # an XSPICE instance: its connections, bracketed or not, then its model
        if len(tokens) < 3:
            raise BenchError("XSPICE instance without connections or model: %r" % line)
        nodes = re.findall(r"[^\s\[\]]+", " ".join(tokens[1:-1]))
        return Element(name, [node.lower() for node in nodes], tokens[-1].lower())
    if name[0] == "x":
        plain = []
        for token in tokens[1:]:
            if "=" in token or token.lower() == "params:":
                break
            plain.append(token.lower())
        if len(plain) < 2:
            raise BenchError("instance without nodes or cell: %r" % line)
        return Element(name, plain[:-1], plain[-1], tokens[1 + len(plain):])
    count = NODE_COUNT.get(name[0])
    if count is None or len(tokens) < count + 1:
        raise BenchError("element not understood: %r" % line)
    return Element(name, [token.lower() for token in tokens[1:count + 1]], "", tokens[count + 1:])


def assignments(tokens):
    """name=value pairs of an instance or .subckt line, as written, keyed by lower-case name."""
    found = {}
    for token in " ".join(tokens).replace(" = ", "=").split():
        if token.lower() == "params:":
            continue
        name, equals, value = token.partition("=")
        if not equals or not name:
            raise BenchError("not a parameter: %r" % token)
        found[name.lower()] = value
    return found


ARITHMETIC = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Add, ast.Sub,
              ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


def parameter_value(text, names):
    """A number, or a braced arithmetic expression of the given parameters."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    try:
        tree = ast.parse(expression.lower(), mode="eval")
    except SyntaxError:
        raise BenchError("parameter value not understood: %r" % text) from None
    for node in ast.walk(tree):
        if not isinstance(node, ARITHMETIC):
            raise BenchError("parameter value not understood: %r" % text)
        if isinstance(node, ast.Constant) and not isinstance(node.value, (int, float)):
            raise BenchError("parameter value not understood: %r" % text)
        if isinstance(node, ast.Name) and node.id not in names:
            raise BenchError("parameter value %r names the unknown %s" % (text, node.id))
    return float(eval(compile(tree, "<parameter>", "eval"), {"__builtins__": {}}, dict(names)))


def instance_parameters(subckt, given, evaluate=parameter_value):
    """A subcircuit's parameters for one instance: the instance's own values, else each default in the order
    written, so that a default may use the parameters before it."""
    names = {}
    for name, text in subckt.params.items():
        names[name] = given[name] if name in given else evaluate(text, names)
    return names


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list
    origin: str
    params: dict = field(default_factory=dict)

    def nets(self):
        return {node for item in self.elements for node in item.nodes} | set(self.ports)


def subcircuits(text, origin):
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            if current is not None or len(tokens) < 2:
                raise BenchError("%s: .subckt inside %s" % (origin, current.name if current else "nothing"))
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            current = Subckt(tokens[1].lower(), ports, [], origin, assignments(tokens[2 + len(ports):]))
        elif key == ".ends":
            if current is None:
                raise BenchError("%s: .ends without .subckt" % origin)
            # the first definition wins in ngspice, so a later one is ignored here too
            found.setdefault(current.name, current)
            current = None
        elif current is not None and not key.startswith("."):
            current.elements.append(element(line))
    if current is not None:
        raise BenchError("%s: %s has no .ends" % (origin, current.name))
    return found


def read_subcircuits(path):
    if not os.path.isfile(path):
        raise BenchError("no such netlist: %s" % path)
    with open(path) as handle:
        return subcircuits(handle.read(), path)


# CELLS

class Library:
    """Where each cell comes from: the sign-off netlist when it defines the cell, else cells/.

    Structure is always read from the schematic in cells/, whose ports and net names an extracted
    netlist keeps (x1/n becomes x1_n there).
    """

    def __init__(self, netlist, cells_folder=None, fixture=FIXTURE):
        self.cells_folder = cells_folder or os.path.join(ROOT, "cells")
        self.netlist_path = netlist
        self.netlist = read_subcircuits(netlist)
        self.fixture = fixture
        self.schematics = read_subcircuits(fixture)
        self.used = {}
        self.top_instances = {}
        self.includes = [".include %s" % netlist]
        self.require(TOP)

    def schematic_path(self, cell):
        return os.path.join(self.cells_folder, cell + ".spice")

    def load(self, cell):
        if cell in self.schematics:
            return self.schematics[cell]
        path = self.schematic_path(cell)
        if not os.path.isfile(path):
            raise BenchError("no schematic of %s: %s is missing" % (cell, path))
        definitions = read_subcircuits(path)
        if cell not in definitions:
            raise BenchError("%s does not define %s" % (path, cell))
        for name, subckt in definitions.items():
            self.schematics.setdefault(name, subckt)
        return self.schematics[cell]

    def require(self, cell):
        """Load a cell and everything under it; the top level is only read, never included."""
        schematic = self.load(cell)
        if cell in self.used:
            return
        if cell != TOP:
            if cell in self.netlist:
                self.used[cell] = self.netlist[cell]
                if self.netlist[cell].ports != schematic.ports:
                    raise BenchError("%s in %s has ports %s, the schematic %s" % (
                        cell, self.netlist_path, " ".join(self.netlist[cell].ports), " ".join(schematic.ports)))
            else:
                self.used[cell] = schematic
                line = ".include %s" % self.schematic_path(cell)
                if schematic.origin != self.fixture and line not in self.includes:
                    self.includes.append(line)
        for item in schematic.elements:
            if item.name[0] == "x" and not item.model.startswith(KIT_PREFIX) and item.model not in REMOVED:
                self.require(item.model)

    def include_lines(self, header):
        lines = [".include %s" % header] + self.includes
        if any(subckt.origin == self.fixture for subckt in self.used.values()):
            lines.append(".include %s" % self.fixture)
        return lines

    def reach(self, net):
        """The name by which ngspice knows a hierarchical net, checked against the definitions in use."""
        parts = net.split(".")
        if len(parts) == 1:
            return net
        if parts[0] not in self.top_instances:
            raise BenchError("the bench has no instance %s" % parts[0])
        cell = self.top_instances[parts[0]]
        name = [parts[0]]
        rest = parts[1:]
        while len(rest) > 1:
            used = self.used[cell]
            instances = {item.name: item.model for item in used.elements if item.name[0] == "x"}
            if rest[0] not in instances:
                # an extracted cell is flat, and keeps the inner path joined by underscores
                rest = ["_".join(rest)]
                break
            cell = instances[rest[0]]
            name.append(rest.pop(0))
        if rest[0] not in self.used[cell].nets():
            raise BenchError("net %s is not in %s as used (%s)" % (net, cell, self.used[cell].origin))
        return ".".join(name + rest)


# STATIC PHASES

def phase_levels(phase, early=True):
    """Clock nets held in one phase: on is VDD, off is ground.

    Without early, the phase's early line has already fallen: the end of the phase, after the next stage sampled.
    """
    if phase not in (1, 2):
        raise BenchError("no phase %r" % phase)
    levels = {}
    for number in (1, 2):
        on = number == phase
        for suffix, high in (("", on), ("b", not on), ("e", on and early), ("eb", not (on and early))):
            levels["p%d%s" % (number, suffix)] = "vdd" if high else "0"
    return levels


def configuration(phase, early=True):
    """Name of a held configuration: p1, p2, or p1end for p1 after the fall of p1e."""
    return "p%d" % phase if early else "p%dend" % phase


# CONNECTIVITY

def conducting_pairs(item, level):
    """Node pairs that conduct at DC with the clocks held; a transistor on a bias line counts as on."""
    kind = item.name[0]
    if kind in "rlvbe":
        return [tuple(item.nodes[:2])]
    if kind in "ci":
        return []
    if kind == "x" and item.model.startswith(KIT_PREFIX):
        device = item.model[len(KIT_PREFIX):]
        if device.startswith(("nfet", "pfet")):
            gate = level(item.nodes[1])
            if (device.startswith("nfet") and gate == "0") or (device.startswith("pfet") and gate == "vdd"):
                return []
            return [(item.nodes[0], item.nodes[2])]
        if device.startswith("res"):
            return [tuple(item.nodes[:2])]
        if device.startswith("cap"):
            return []
    raise BenchError("no DC rule for %s (%s)" % (item.name, item.model or kind))


class Flat:
    """The bench flattened to its devices, with hierarchical net names as ngspice forms them."""

    def __init__(self, library, elements):
        self.library = library
        self.parent = {}
        self.otas = []          # (path, {pin: net})
        for item in elements:
            self.add(item, "", {})

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    @staticmethod
    def level(net):
        return net if net in ("0", "vdd") else None

    def add(self, item, prefix, mapping):
        nodes = [self.resolve(node, prefix, mapping) for node in item.nodes]
        for node in nodes:
            self.find(node)
        if item.name[0] == "x" and not item.model.startswith(KIT_PREFIX):
            cell = self.library.schematics.get(item.model)
            if cell is None:
                raise BenchError("no schematic of %s" % item.model)
            if len(cell.ports) != len(nodes):
                raise BenchError("%s%s has %d nodes, %s has %d ports" % (
                    prefix, item.name, len(nodes), item.model, len(cell.ports)))
            inner = dict(zip(cell.ports, nodes))
            if item.model == OTA:
                self.otas.append((prefix + item.name, inner))
            for child in cell.elements:
                self.add(child, prefix + item.name + ".", inner)
            return
        resolved = Element(item.name, nodes, item.model, item.rest)
        for a, b in conducting_pairs(resolved, self.level):
            self.join(a, b)

    @staticmethod
    def resolve(node, prefix, mapping):
        if node in ("0", "gnd"):
            return "0"
        if node in mapping:
            return mapping[node]
        if not prefix and node == "vdd":
            return "vdd"
        return prefix + node

    def floating(self):
        """Groups of nets with no DC path to a supply, each sorted with its shallowest name first."""
        grounded = {self.find("0"), self.find("vdd")}
        groups = {}
        for net in self.parent:
            root = self.find(net)
            if root not in grounded:
                groups.setdefault(root, []).append(net)
        return [sorted(group, key=lambda net: (net.count("."), net)) for group in groups.values()]


# WHOLE FILTER IN ONE PHASE

@dataclass
class Amplifier:
    name: str            # term, sec1, sec2, sec3
    instance: str        # xterm
    out: tuple           # network nets the amplifier drives (p, n)
    pins: tuple          # its own side of the break (oap, oan)
    cms: str
    cmc: str
    inputs: tuple = ()   # OTA input nets (p, n), hierarchical
    ota: str = ""        # path of the OTA instance
    vcmi: str = ""
    vcmo: str = ""
    vbn: str = ""


class Filter:
    """The whole filter with its clocks held in one phase, every loop-break pair joined by a probe."""

    def __init__(self, library, phase, loop_path_henry=LOOP_PATH_HENRY, early=True):
        self.library = library
        self.phase = phase
        self.loop_path_henry = loop_path_henry
        self.levels = phase_levels(phase, early)
        self.amplifiers = {}
        self.lines = []
        self.elements = []
        top = library.schematics[TOP]
        rename = {"vss": "0", "en": "vdd", "clk_ref": "0"}
        rename.update(self.levels)
        kept = [item for item in top.elements if item.model not in REMOVED]
        driven = {node for item in kept if item.name[0] != "c" for node in item.nodes}
        for item in top.elements:
            for node in item.nodes:
                # nets that only the clock path drove, such as the divided clock, are grounded
                if node not in driven and node not in rename and node not in top.ports:
                    rename[node] = "0"

        self.add("* WHOLE FILTER IN %s" % configuration(phase, early).upper())
        for item in kept:
            nodes = [rename.get(node, node) for node in item.nodes]
            if len(set(nodes)) == 1:
                continue
            if item.name[0] == "x" and not item.model.startswith(KIT_PREFIX) and \
                    all(port in library.schematics[item.model].ports for port in LOOP_PORTS):
                nodes = self.split(item, nodes)
            self.add_element(Element(item.name, nodes, item.model, item.rest))
        if not self.amplifiers:
            raise BenchError("%s has no cell with the loop-break ports %s" % (TOP, " ".join(LOOP_PORTS)))

        self.add("* PROBES")
        for amplifier in self.amplifiers.values():
            self.probes(amplifier)

        self.add("* SOURCE AND NEXT STAGE")
        self.add_element(element("vsrc src 0 {vdd/2}"))
        for side in ("p", "n"):
            self.add_element(element("rsrc%s in%s src %g" % (side, side, SOURCE_OHM)))
        clocks = " ".join(self.levels[name] for name in ("p1", "p1b", "p2", "p2b", "p1e", "p2e"))
        self.add_element(element("xnext VDD outp outn %s %s" % (clocks, NEXT_STAGE)))
        library.require(NEXT_STAGE)
        library.top_instances = {item.name: item.model for item in self.elements if item.name[0] == "x"}

        self.dc_paths()

    def add(self, text):
        self.lines.append(text)

    def add_element(self, item):
        self.elements.append(item)
        self.lines.append(item.line())

    def split(self, item, nodes):
        cell = self.library.schematics[item.model]
        position = {port: cell.ports.index(port) for port in LOOP_PORTS}
        name = item.model[3:] if item.model.startswith("bl_") else item.model
        if name in self.amplifiers:
            raise BenchError("two instances of %s" % item.model)
        own = {port: "%s_%s" % (name, port) for port in LOOP_PORTS}
        amplifier = Amplifier(name, item.name, (nodes[position["oap"]], nodes[position["oan"]]),
                              (own["oap"], own["oan"]), own["cms"], own["cmc"])
        for port in ("vcmi", "vcmo", "vbn"):
            if port not in cell.ports:
                raise BenchError("%s has no port %s" % (item.model, port))
            setattr(amplifier, port, nodes[cell.ports.index(port)])
        self.amplifiers[name] = amplifier
        nodes = list(nodes)
        for port in LOOP_PORTS:
            nodes[position[port]] = own[port]
        return nodes

    def probes(self, amplifier):
        # The pin side of each break is the return side. With no AC drive each probe is a 0 V join.
        tag = amplifier.name
        (outp, outn), (oap, oan) = amplifier.out, amplifier.pins
        self.add_element(element("v%s_dp %s %s dc 0 ac 0" % (tag, oap, outp)))
        self.add_element(element("v%s_dn %s %s dc 0 ac 0 180" % (tag, oan, outn)))
        self.add_element(element("i%s_dp 0 %s dc 0 ac 0" % (tag, outp)))
        self.add_element(element("i%s_dn 0 %s dc 0 ac 0 180" % (tag, outn)))
        self.add_element(element("v%s_cm %s %s dc 0 ac 0" % (tag, amplifier.cms, amplifier.cmc)))
        self.add_element(element("i%s_cm 0 %s dc 0 ac 0" % (tag, amplifier.cmc)))

    def dc_paths(self):
        flat = Flat(self.library, self.elements)
        inputs = {}
        sense = {}
        for path, pins in flat.otas:
            owner = path.split(".")[0]
            matches = [amplifier for amplifier in self.amplifiers.values() if amplifier.instance == owner]
            if len(matches) != 1:
                raise BenchError("amplifier %s is not in a cell with loop-break ports" % path)
            amplifier = matches[0]
            if amplifier.inputs:
                raise BenchError("%s holds more than one %s" % (amplifier.instance, OTA))
            amplifier.inputs = (pins["inp"], pins["inn"])
            amplifier.ota = path
            inputs[flat.find(pins["inp"])] = (amplifier, "p")
            inputs[flat.find(pins["inn"])] = (amplifier, "n")
            sense[flat.find(pins["cms"])] = amplifier

        self.add("* DC PATHS FOR THE BENCH ONLY")
        # 1 MOhm keeps the switches' junction leakage at 125 C under a millivolt. A 1 GH inductor in series opens
        # the path above a few mHz: the resistor alone closed a unity loop around the termination amplifier in p2,
        # whose capacitive feedback is only 72 fF, and set its loop gain up to about 1 MHz. Each virtual ground
        # returns to vcmi with the amplifier's differential output fed back, as the switched loop holds it at DC,
        # sensed beyond the probe so that it stays inside the loop the probe breaks. The switched CMFB settles where its sense node sits at vbn plus
        # the output common-mode error.
        self.floating = []
        for group in flat.floating():
            root = flat.find(group[0])
            if root in inputs:
                amplifier, side = inputs[root]
                self.virtual_ground(amplifier, side)
            elif root in sense:
                self.sense_path(sense[root])
            else:
                # shorted input plates in p2, for example: leakage alone would set them
                self.floating.append(group)
                net = self.library.reach(group[0])
                self.add("rdc%d %s %s %g noisy=0" % (len(self.floating), net, self.amplifiers_vcmo(), DC_PATH_OHM))
        for amplifier in self.amplifiers.values():
            if not amplifier.inputs:
                raise BenchError("%s holds no %s" % (amplifier.instance, OTA))

    def amplifiers_vcmo(self):
        return next(iter(self.amplifiers.values())).vcmo

    def virtual_ground(self, amplifier, side):
        tag = amplifier.name
        outp, outn = amplifier.out
        net = self.library.reach(amplifier.inputs[0 if side == "p" else 1])
        sign = "-" if side == "p" else "+"
        self.add("b%s_g%s %s_g%sref 0 v=v(%s)%s0.5*(v(%s)-v(%s))" % (
            tag, side, tag, side, amplifier.vcmi, sign, outp, outn))
        self.loop_path("r%s_g%s" % (tag, side), net, "%s_g%sref" % (tag, side))

    def sense_path(self, amplifier):
        tag = amplifier.name
        oap, oan = amplifier.pins
        self.add("b%s_cmref %s_cmref 0 v=v(%s)+0.5*(v(%s)+v(%s))-v(%s)" % (
            tag, tag, amplifier.vbn, oap, oan, amplifier.vcmo))
        self.loop_path("r%s_cmref" % tag, amplifier.cms, "%s_cmref" % tag)

    def loop_path(self, name, net, reference):
        # An inductor in series keeps the operating point and opens the path in the AC analyses.
        if self.loop_path_henry > 0:
            self.add("%s %s %s_l %g noisy=0" % (name, net, name, LOOP_PATH_OHM))
            self.add("l%s %s_l %s %g" % (name[1:], name, reference, self.loop_path_henry))
        else:
            self.add("%s %s %s %g noisy=0" % (name, net, reference, LOOP_PATH_OHM))


def bench_lines(settings, library, phase, loop_path_henry=LOOP_PATH_HENRY, early=True):
    network = Filter(library, phase, loop_path_henry, early)
    lines = library.include_lines(settings["SIGNOFF_HEADER"])
    lines.append("vdd VDD 0 {vdd}")
    return network, lines + network.lines


# OPERATING POINT

def op_vectors(network):
    names = set()
    for amplifier in network.amplifiers.values():
        names.update("v(%s)" % net for net in amplifier.pins + (amplifier.cms, amplifier.vcmo, amplifier.vcmi,
                                                               amplifier.vbn))
        names.update("v(%s)" % network.library.reach(net) for net in amplifier.inputs)
    return sorted(names)


def check_bias(op, network, amplifier, vdd):
    """Output common-mode offset from vcmo in volts, after checking that the operating point is a true one."""
    def get(net):
        key = "v(%s)" % net
        if key not in op:
            raise BenchError("operating point lacks %s" % key)
        return float(np.real(op[key][0]))

    tag = amplifier.name
    vbn = get(amplifier.vbn)
    if not 0.2 < vbn < vdd - 0.2:
        raise BenchError("%s: vbn is %.3f V, the bias did not start" % (tag, vbn))
    oap, oan = (get(net) for net in amplifier.pins)
    offset = 0.5 * (oap + oan) - get(amplifier.vcmo)
    differential = oap - oan
    vgp, vgn = (get(network.library.reach(net)) for net in amplifier.inputs)
    inputs = 0.5 * (vgp + vgn) - get(amplifier.vcmi)
    sense = get(amplifier.cms) - vbn - offset
    if max(abs(differential), abs(inputs), abs(sense)) > 5e-3:
        raise OperatingPointError("%s: not a DC solution (differential output %.1f mV, inputs %.1f mV from vcmi, "
                                  "sense node %.1f mV from its value)"
                                  % (tag, 1e3 * differential, 1e3 * inputs, 1e3 * sense))
    return offset


# NGSPICE

FAILURE_PATTERNS = re.compile(r"(error|aborted|singular matrix|timestep too small|iteration limit|"
                              r"no such vector|not found|non-existent|unknown subckt|cannot|fatal|"
                              r"unable to open|mismatched xspice)", re.I)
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


def nodesets(settings, library, phase, folder, early=True):
    """Every node's voltage from a first run of the same circuit, as .nodeset lines for the real run.

    Held at the cold corners, Newton from ngspice's own starting point fails or succeeds by chance. The first run
    lets the operating point fall back to a 200 us transient, long against every time constant of the bench, and
    the real run must then converge by Newton from there.
    """
    tag = configuration(phase, early)
    # The seed run needs the DC paths to act within its 200 us, so they carry no inductance here.
    _, body = bench_lines(settings, library, phase, loop_path_henry=0.0, early=early)
    lines = ["botladder seed: whole filter in %s, switches held" % tag] + body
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
