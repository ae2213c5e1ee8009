import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise  # noqa: E402
import pm  # noqa: E402
from environment import (FIXTURE, KIT_PREFIX, NEXT_STAGE, REMOVED, ROOT, TOP, BenchError, Library,  # noqa: E402
                         bench_lines, check_bias, corner, design_result, element, instance_parameters, nodesets,
                         read_raw, run_ngspice)
from design.capacitors import FEMTO, mim_capacitance  # noqa: E402
from design.__main__ import OFFSET, SWING_LIMIT  # noqa: E402
from design.errors import (AMPLIFIERS, INTEGRATORS, PASS_TONES_HZ, Amplifier, DelayedTermination,  # noqa: E402
                           ErrorNetwork, ModelError, Operation, amplifier_from_loop_gains, breakdown,
                           charge_shared_start, closed_loop_tau, deviation_db, dynamic_range_db, mismatch_yield,
                           mldd_growth, settling_from_step, swing_limited_vpp)
from design.network import BRANCHES, GROUPS, Network  # noqa: E402
from step import SAMPLE_DELAY_S, held_step  # noqa: E402

SECTIONS = {"bl_term": "term", "bl_sec1": "sec1", "bl_sec2": "sec2", "bl_sec3": "sec3"}
SIGNALS = {"in": "vin", "y": "y", "x1": "x1", "x2": "x2", "x3": "x3"}
OWN_OUTPUT = {"term": "y", "sec1": "x1", "sec2": "x2", "sec3": "x3"}
VIRTUAL_GROUNDS = ("vgp", "vgn")
PHASE_OF_GATE = {"p1": 1, "p1e": 1, "p2": 2, "p2e": 2}
MIM = KIT_PREFIX + "cap_mim_m3_1"
TAIL_NET = "tails"          # the tail source's drain in bl_ota
TAIL_GATE = "vbp"
STANDARD_CELLS = "sky130_fd_sc_hd__"
COSIM_FILE = "bl_clkdiv.vvp"

TONE_VOLTS = 25e-3          # per tone and side, as in the gain bench
TONE_START_S = 8e-6
SETTLE_S = 18e-6
RECORD_S = 34e-6            # two periods of the lowest tone
STOP_S = 52.5e-6
STEP_V = 0.05               # held-p1 step at the source, differential; well inside the linear range
SHARE_TONES_HZ = (120e3, 240e3)
# The record's fit resolves a tone to about 0.003 dB; a share of less than 0.01 dB of deviation says nothing.
SHARE_FLOOR_DB = 0.01
RESPONSE_HZ = np.geomspace(1e3, 1e6, 61)
WORKERS = 3                 # simulations at once


# CAPACITORS AS SIMULATED

def parameters(tokens):
    values = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if equals:
            try:
                values[key.lower()] = float(value)
            except ValueError:
                values[key.lower()] = value
    return values


def devices(library, cell, prefix="", mapping=None):
    """Kit devices of a cell as used (schematic or extraction), flattened, with the amplifier left out."""
    subckt = library.used.get(cell)
    if subckt is None:
        raise BenchError("the bench does not use %s" % cell)
    mapping = mapping or {}
    for item in subckt.elements:
        if item.name[0] != "x":
            continue
        nodes = [mapping.get(node, prefix + node) for node in item.nodes]
        if item.model.startswith(KIT_PREFIX):
            yield item.model[len(KIT_PREFIX):], nodes, parameters(item.rest)
        elif item.model != "bl_ota":
            child = library.used.get(item.model)
            if child is None:
                raise BenchError("%s uses %s, which the bench does not define" % (cell, item.model))
            yield from devices(library, item.model, prefix + item.name + ".", dict(zip(child.ports, nodes)))


def signal(net):
    """Network signal and side of a port net (x1p is x1 on side p), or None."""
    stem, side = net[:-1], net[-1:]
    if side in ("p", "n") and stem in SIGNALS:
        return SIGNALS[stem], side
    return None


def classify(amplifier, top, bottom, links):
    """Branch and side of a capacitor, or None when it is not one of the network's capacitors."""
    def reach(net):
        return [(net, 0)] + links.get(net, [])

    grounds = [phase for net, phase in reach(top) if net in VIRTUAL_GROUNDS]
    sources = [(signal(net), phase) for net, phase in reach(bottom) if signal(net)]
    if len(grounds) != 1 or len(sources) != 1:
        return None
    transfer = grounds[0]
    (source, side), charged = sources[0]
    if source == OWN_OUTPUT[amplifier]:
        if amplifier == "term":
            if transfer == 1 and charged == 1:
                return "term_a_f", side
            if transfer == 2 and charged == 0:
                return "hold", side
        elif transfer == 0 and charged == 0:
            return GROUPS[amplifier][0], side
        raise BenchError("%s: a capacitor on its own output is wired in no known way" % amplifier)
    group = "term" if amplifier == "term" else amplifier
    found = [branch for branch in BRANCHES if branch.role == "input" and branch.source == source
             and branch.amplifier == group and branch.phase == transfer]
    if len(found) != 1:
        raise BenchError("%s: %s into p%d matches %d branches" % (amplifier, source, transfer, len(found)))
    branch = found[0]
    if branch.sampled != (charged != transfer):
        raise BenchError("%s: %s is wired %s, the branch table says otherwise"
                         % (amplifier, branch.name, "sampled" if charged != transfer else "direct"))
    return branch.name, side


def network_capacitors(library, result):
    """Each branch's capacitance in fF on each side, read from the netlists the bench simulates; result is the
    design script's, which names the capacitors the network needs."""
    sides = {"p": {}, "n": {}}
    for cell, amplifier in SECTIONS.items():
        links = {}
        plates = []
        for kind, nodes, values in devices(library, cell):
            if kind.startswith("nfet"):
                drain, gate, source = nodes[:3]
                phase = PHASE_OF_GATE.get(gate)
                if phase:
                    links.setdefault(drain, []).append((source, phase))
                    links.setdefault(source, []).append((drain, phase))
            elif kind == MIM[len(KIT_PREFIX):]:
                plates.append((nodes[0], nodes[1], values))
        for top, bottom, values in plates:
            found = classify(amplifier, top, bottom, links) or classify(amplifier, bottom, top, links)
            if found is None:
                continue
            name, side = found
            try:
                count = float(values.get("m", 1))
                value = count * mim_capacitance(float(values["w"]), float(values["l"]))
            except (KeyError, TypeError, ValueError):
                raise BenchError("%s: capacitor %s-%s has no numeric w, l and m" % (cell, top, bottom)) from None
            sides[side][name] = sides[side].get(name, 0.0) + value
    expected = {row["name"] for row in result["capacitors"] if row["units"] > 0 and row["role"] != "load"}
    expected = {"hold" if name == "term_b_f" else name for name in expected}
    for side, found in sides.items():
        if set(found) != expected:
            raise BenchError("side %s: the netlist gives %s, the network needs %s"
                             % (side, ", ".join(sorted(found)), ", ".join(sorted(expected))))
    return sides


# CAPACITANCE ON Y AS P1 STARTS

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
GROUND = ("0", "gnd")
TERM_CELL = "bl_term"


def spice_value(token, values):
    """A SPICE number, or a braced expression in the instance's parameters."""
    token = token.strip().lower()
    if token.startswith("{") and token.endswith("}"):
        expression = token[1:-1]
        names = set(re.findall(r"[a-z_]\w*", expression))
        if names - set(values):
            raise BenchError("no value for %s in %s" % (", ".join(sorted(names - set(values))), token))
        try:
            return float(eval(expression, {"__builtins__": {}}, dict(values)))
        except (SyntaxError, TypeError, ZeroDivisionError, NameError):
            raise BenchError("can't evaluate %s" % token) from None
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", token)
    if not found:
        raise BenchError("not a SPICE value: %s" % token)
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def flat_parts(library, elements, prefix="", mapping=None, values=None):
    """Capacitors (fF) and clocked switches of the circuit as simulated, with hierarchical net names."""
    mapping = mapping or {}
    values = values or {}
    for item in elements:
        nodes = ["0" if node in GROUND else mapping.get(node, prefix + node) for node in item.nodes]
        settings = {}
        for token in item.rest:
            key, equals, value = token.partition("=")
            if equals:
                settings[key.lower()] = spice_value(value, values)
        if item.name[0] == "c":
            yield "cap", nodes[:2], spice_value(item.rest[0], values) / FEMTO
        elif item.name[0] != "x" or item.model in REMOVED:
            continue
        elif item.model == MIM:
            if "w" not in settings or "l" not in settings:
                raise BenchError("%s%s has no w and l" % (prefix, item.name))
            yield "cap", nodes[:2], settings.get("m", 1.0) * mim_capacitance(settings["w"], settings["l"])
        elif item.model.startswith(KIT_PREFIX + "nfet"):
            if nodes[1] in PHASE_OF_GATE:
                yield "switch", (nodes[0], nodes[2]), PHASE_OF_GATE[nodes[1]]
        elif not item.model.startswith(KIT_PREFIX):
            child = library.used.get(item.model)
            if child is None:
                raise BenchError("%s%s uses %s, which the bench does not define" % (prefix, item.name, item.model))
            inner = instance_parameters(library.load(item.model), settings, spice_value)
            inner.update(settings)
            yield from flat_parts(library, child.elements, prefix + item.name + ".", dict(zip(child.ports, nodes)),
                                  inner)


def connected(start, switches, phase):
    """Nets that reach the start nets through the switches closed in the phase."""
    links = {}
    for (a, b), closed_in in switches:
        if closed_in == phase:
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
    found, queue = set(start), list(start)
    while queue:
        for net in links.get(queue.pop(), []):
            if net not in found:
                found.add(net)
                queue.append(net)
    return found


def y_capacitance(library):
    """Capacitance per side, in fF, that stays on y from p2 into p1 (held) and that was reset in p2 and meets y
    as p1 starts (joined). The termination's p1 feedback capacitor is left to the network."""
    top = library.schematics[TOP]
    terms = [item for item in top.elements if item.model == TERM_CELL]
    if len(terms) != 1:
        raise BenchError("%s has %d instances of %s" % (TOP, len(terms), TERM_CELL))
    term = terms[0]
    ports = library.load(TERM_CELL).ports
    y_nets = {side: term.nodes[ports.index("y" + side)] for side in ("p", "n")}
    otas = [item for item in library.load(TERM_CELL).elements if item.model == "bl_ota"]
    if len(otas) != 1:
        raise BenchError("%s holds %d amplifiers" % (TERM_CELL, len(otas)))
    grounds = [term.name + "." + net for net in otas[0].nodes[2:4]]

    library.require(NEXT_STAGE)
    next_stage = element("xnext vdd %s %s p1 p1b p2 p2b p1e p2e %s" % (y_nets["p"], y_nets["n"], NEXT_STAGE))
    parts = list(flat_parts(library, top.elements + [next_stage]))
    switches = [(nodes, phase) for kind, nodes, phase in parts if kind == "switch"]
    capacitors = [(nodes, value) for kind, nodes, value in parts if kind == "cap"]
    virtual_ground = connected(grounds, switches, 1)
    in_p1 = {side: connected([net], switches, 1) for side, net in y_nets.items()}
    in_p2 = {side: connected([net], switches, 2) for side, net in y_nets.items()}
    if in_p1["p"] & in_p1["n"]:
        raise BenchError("y's two sides meet in p1")

    found = {}
    for side, other in (("p", "n"), ("n", "p")):
        held = joined = 0.0
        for (a, b), value in capacitors:
            for near, far in ((a, b), (b, a)):
                if near not in in_p1[side]:
                    continue
                if far in in_p1[side] or far in virtual_ground:
                    break
                # a capacitor between the two sides counts twice for the differential signal
                share = value * (2 if far in in_p1[other] else 1)
                if near in in_p2[side]:
                    held += share
                else:
                    joined += share
                break
        if held <= 0:
            raise BenchError("no capacitance holds y%s from p2 into p1" % side)
        found[side] = {"held": held, "joined": joined}
    return found


def switched_capacitance(library, caps, hold):
    """Capacitance per side, in fF, that joins each amplifier's virtual ground only in p1 and only in p2, less the
    network's own capacitors there: the wiring of the switched top plates."""
    top = library.schematics[TOP]
    parts = list(flat_parts(library, top.elements))
    switches = [(nodes, phase) for kind, nodes, phase in parts if kind == "switch"]
    capacitors = [(nodes, value) for kind, nodes, value in parts if kind == "cap"]
    found = {}
    for item in top.elements:
        name = SECTIONS.get(item.model)
        if name is None:
            continue
        otas = [child for child in library.load(item.model).elements if child.model == "bl_ota"]
        if len(otas) != 1:
            raise BenchError("%s holds %d amplifiers" % (item.model, len(otas)))
        grounds = [item.name + "." + net for net in otas[0].nodes[2:4]]
        reach = {(net, phase): connected([net], switches, phase) for net in grounds for phase in (1, 2)}
        if name == "term":
            network = {1: caps["term_a_f"] + sum(caps.get(branch, 0.0) for branch in GROUPS["term_a"][1]), 2: hold}
        else:
            inputs = sum(caps.get(branch, 0.0) for branch in GROUPS[name][1])
            network = {phase: inputs if phase == INTEGRATORS[name] else 0.0 for phase in (1, 2)}
        sides = {1: [], 2: []}
        for net, other in zip(grounds, reversed(grounds)):
            for phase in (1, 2):
                only = reach[(net, phase)] - reach[(net, 3 - phase)]
                total = 0.0
                for (a, b), value in capacitors:
                    for near, far in ((a, b), (b, a)):
                        if near not in only:
                            continue
                        if far not in reach[(net, phase)]:
                            total += value * (2 if far in reach[(other, phase)] else 1)
                        break
                sides[phase].append(total - network[phase])
        # a small negative rest is the rounding between the two sides' capacitors
        if min(sides[1] + sides[2]) < -1.0:
            raise BenchError("%s: the network's capacitors are not all on its virtual grounds" % name)
        found[name] = tuple(max(0.0, float(np.mean(sides[phase]))) for phase in (1, 2))
    if set(found) != set(AMPLIFIERS):
        raise BenchError("%s lacks %s" % (TOP, ", ".join(sorted(set(AMPLIFIERS) - set(found)))))
    return found


# BLOCK SIMULATIONS: EACH AMPLIFIER IN ITS PHASE NETWORK

OTA_INSTANCE = "xota"


def tail_devices(library, amplifier):
    """ngspice names of the transistors that feed an amplifier's input pair: gate on vbp, a terminal on tails.

    An extracted cell is flat, keeps the amplifier's inner nets as xota_tails, and may swap drain and source.
    """
    elements = library.used[library.top_instances[amplifier.instance]].elements
    if any(item.name == OTA_INSTANCE for item in elements):
        owner, elements, net, gate = amplifier.instance + "." + OTA_INSTANCE, library.used["bl_ota"].elements, \
            TAIL_NET, TAIL_GATE
    else:
        owner, net, gate = amplifier.instance, OTA_INSTANCE + "_" + TAIL_NET, TAIL_GATE
    names = [item.name for item in elements if "pfet" in item.model and item.nodes[1] == gate
             and net in (item.nodes[0], item.nodes[2])]
    if not names:
        raise BenchError("no tail transistor found in %s" % amplifier.instance)
    return ["@m.%s.%s.m%s[id]" % (owner, name, KIT_PREFIX + "pfet_01v8_lvt") for name in names]


def loop_measurements(settings, library, folder):
    """DC loop gain, crossover and margin of each amplifier in each phase, and its tail current."""
    measured = {}
    tails = {}
    for phase in (1, 2):
        start = nodesets(settings, library, phase, folder)
        network, body = bench_lines(settings, library, phase)
        names = {name: tail_devices(library, amplifier) for name, amplifier in network.amplifiers.items()}
        saved = [vector for group in names.values() for vector in group]
        run_ngspice(pm.deck(network, body, phase, start, op_extra=saved), folder, "loop_p%d" % phase)
        op = read_raw(os.path.join(folder, "p%d_op.raw" % phase), plot="Operating Point")
        for name, amplifier in network.amplifiers.items():
            check_bias(op, network, amplifier, settings["vdd"])
            try:
                tails[name] = sum(abs(float(np.real(op["i(%s)" % vector.lower()][0]))) for vector in names[name])
            except KeyError as missing:
                raise BenchError("operating point lacks %s" % missing) from None
            data = {run: read_raw(os.path.join(folder, "p%d_%s_%s.raw" % (phase, name, run)), plot="AC Analysis",
                                  points=pm.sweep_points()) for run in pm.RUNS}
            frequency = np.real(data["dm_v"]["frequency"])
            loop, _ = pm.loop_gains(data, amplifier)
            margin, crossing = pm.phase_margin(frequency, loop)
            measured[(name, phase)] = {"dc": float(np.abs(loop[0])), "at_hz": float(frequency[0]),
                                       "crossing_hz": crossing, "margin_deg": margin}
    return measured, tails


def operation_from(measured, caps, hold, settle, y_load=None, step=None, switched=None):
    """The model's parameters: amplifiers from the loop measurements, and, given the capacitance on y and a
    held-p1 step of y, y's charge-shared start and measured settling in p1."""
    switched = switched or {name: (0.0, 0.0) for name in AMPLIFIERS}
    amplifiers = {}
    for name in AMPLIFIERS:
        if name == "term":
            own, inputs = caps["term_a_f"], sum(caps.get(branch, 0.0) for branch in GROUPS["term_a"][1])
            gain, parasitic = amplifier_from_loop_gains(own, inputs, measured[(name, 1)]["dc"],
                                                        measured[(name, 2)]["dc"], hold, switched[name])
        else:
            active = INTEGRATORS[name]
            own, inputs = caps[GROUPS[name][0]], sum(caps.get(branch, 0.0) for branch in GROUPS[name][1])
            gain, parasitic = amplifier_from_loop_gains(
                own, inputs, measured[(name, active)]["dc"], measured[(name, 3 - active)]["dc"],
                switched=(switched[name][active - 1], switched[name][2 - active]))
        tau = tuple(closed_loop_tau(measured[(name, phase)]["crossing_hz"]) for phase in (1, 2))
        amplifiers[name] = Amplifier(gain, parasitic, tau, switched[name])
    if y_load is None:
        return Operation(amplifiers, settle, hold)
    term = amplifiers["term"]
    at_node = sum(caps.get(branch, 0.0) for branch in GROUPS["term_a"][1]) + term.parasitic + term.switched[0]
    start = charge_shared_start(y_load["held"], y_load["joined"], caps["term_a_f"], at_node)
    curve = settling_from_step(step["time"], step["y"], step["before"], step["final"])
    return Operation(amplifiers, settle, hold, start, curve)


def model_minus_transistors(model_db, transistor_db):
    return {tone: float(model_db[tone] - transistor_db[tone]) for tone in transistor_db}


def explained_share(model_deviation, transistor_deviation):
    """Share of the transistors' deviation from the reference that the model gives."""
    if not abs(transistor_deviation) >= SHARE_FLOOR_DB:
        raise BenchError("the transistors deviate by %.4f dB, too little to take a share of"
                         % transistor_deviation)
    return model_deviation / transistor_deviation


# WHOLE FILTER ON TRANSISTORS, FOR COMPARISON

def kit_cells(folder):
    """The kit's standard cells that the fixture uses, copied out of the kit's netlist for this run."""
    with open(FIXTURE) as handle:
        wanted = set(re.findall(r"\b(%s\w+)" % STANDARD_CELLS, handle.read().lower()))
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                       "sky130_fd_sc_hd.spice")
    if not os.path.isfile(kit):
        raise BenchError("the kit's standard-cell netlist is missing: %s" % kit)
    kept, inside = [], False
    with open(kit) as handle:
        for line in handle:
            tokens = line.split()
            if tokens[:1] == [".subckt"] and len(tokens) > 1:
                inside = tokens[1].lower() in wanted
            if inside:
                kept.append(line)
            if tokens[:1] == [".ends"]:
                inside = False
    found = set(re.findall(r"^\.subckt\s+(\S+)", "".join(kept).lower(), re.M))
    if found != wanted:
        raise BenchError("the kit lacks %s" % ", ".join(sorted(wanted - found)))
    path = os.path.join(folder, "kit_cells.spice")
    with open(path, "w") as handle:
        handle.writelines(kept)
    return path


def transient_deck(settings, library):
    missing = [cell for cell in ("bl_clkdiv", "bl_clkgen") if cell not in library.netlist]
    if missing:
        raise BenchError("the sign-off netlist lacks %s: list it in the bench's cells" % ", ".join(missing))
    lines = ["botladder model: passband tones through 1 kohm, whole filter on transistors"]
    # the library's includes carry every cell under the top level; the top level and the fixture are added
    lines += library.include_lines(settings["SIGNOFF_HEADER"])
    lines.append(".include %s" % library.schematic_path(TOP))
    if ".include %s" % FIXTURE not in lines:
        lines.append(".include %s" % FIXTURE)
    lines.append(".include %s" % kit_cells(settings["SIGNOFF_DIR"]))
    vvp = os.path.join(ROOT, "build", "logic", "bl_clkdiv.vvp")
    if not os.path.isfile(vvp):
        raise BenchError("%s is missing: run make logic" % vvp)
    # ngspice lowers the case of sim_args, so the compiled divider is copied beside the deck under a
    # lower-case name
    shutil.copyfile(vvp, os.path.join(settings["SIGNOFF_DIR"], COSIM_FILE))
    lines.append('.model bl_clkdiv_logic d_cosim simulation="ivlng" sim_args=["./%s"]' % COSIM_FILE)
    lines += ["vdd VDD 0 {vdd}", "vcm cm 0 {vdd/2}"]
    chain = {"p": ["srcp"], "n": ["srcn"]}
    for side, sign in (("p", ""), ("n", "-")):
        for index, tone in enumerate(PASS_TONES_HZ):
            node = "cm" if index == len(PASS_TONES_HZ) - 1 else "s%d%s" % (index, side)
            lines.append("v%d%s %s %s sin(0 %s%g %g %g)" % (index, side, chain[side][-1], node, sign, TONE_VOLTS,
                                                            tone, TONE_START_S))
            chain[side].append(node)
    lines += ["xfix VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en bl_fixture",
              "xdut VDD 0 inp inn outp outn p1 p1b p2 p2b p1e p2e clk_ref en botladder",
              "rsp srcp inp 1k", "rsn srcn inn 1k",
              ".tran 10n %g" % STOP_S, ".options klu",
              ".save v(srcp) v(srcn) v(outp) v(outn) v(p1) v(p2) v(p1e) v(p2e)",
              ".control", "set num_threads=1", "set xtrtol=14", "run", "rusage all",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata model_tran.txt v(srcp) v(srcn) v(outp) v(outn) v(p1) v(p2) v(p1e) v(p2e)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def rising_edges(time, clock, threshold):
    return measure.falling_edges(time, -clock, -threshold)


def settle_windows(waves, vdd, count=20):
    """Time from each phase's start (the later of its two rises) to its early phase's fall, the sampling edge,
    as the median of the last periods of the run."""
    time = measure.column(waves, "time")
    windows = []
    for main, early in (("v(p1)", "v(p1e)"), ("v(p2)", "v(p2e)")):
        rises = [rising_edges(time, measure.column(waves, name), vdd / 2) for name in (main, early)]
        ends = measure.falling_edges(time, measure.column(waves, early), vdd / 2)
        if min(len(rises[0]), len(rises[1]), len(ends)) < count + 1 or len(rises[0]) != len(rises[1]):
            raise BenchError("clock phases %s and %s of the transient can't be read" % (main, early))
        starts = np.maximum(rises[0], rises[1])
        widths = [ends[ends > begin][0] - begin for begin in starts if np.any(ends > begin)][-count:]
        if len(widths) < count or min(widths) <= 0 or max(widths) > 0.5 / measure.CLOCK_HZ:
            raise BenchError("phase %s of the transient has no sensible width" % main)
        windows.append(float(np.median(widths)))
    return tuple(windows)


def transistor_gains(folder, vdd):
    try:
        waves = measure.read_wrdata(os.path.join(folder, "model_tran.txt"))
        instants, inputs, outputs = measure.sampled_pair(waves, SETTLE_S, RECORD_S)
        gains, share = measure.gains_db(instants, inputs, outputs, PASS_TONES_HZ)
    except measure.MeasureError as error:
        raise BenchError("transient: %s" % error) from None
    return gains, share, settle_windows(waves, vdd)


# SIMULATIONS SIDE BY SIDE

def side_by_side(jobs, workers=WORKERS):
    """Results of the jobs, each a function and its arguments, in the order given.

    The first job to fail raises its own error at once and the jobs not yet started are dropped. Those already
    running go on to their end, and the process waits for them before it exits.
    """
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(*job) for job in jobs]
        for future in as_completed(futures):
            future.result()
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=False, cancel_futures=True)


def run_folder(folder, name):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    return path


# MODEL

def slew_check(network, operation, loads, tails, period):
    """Largest slope each moving amplifier needs at the start of its phase, against its tail current's slew."""
    count = int(round((TONE_START_S + SETTLE_S + RECORD_S) / period))
    time = np.arange(count) * period
    tone = sum(2 * TONE_VOLTS * np.sin(2 * np.pi * f * time) for f in PASS_TONES_HZ)
    out = network.simulate(tone, tone)
    states = np.vstack([np.zeros(len(network.states)), out[:-1][:, list(network.state_rows)]])
    y_error = [abs(target - start) for target, start in
               (network.y_in_p1(state, value) for state, value in zip(states, tone))]
    curve = operation.y_settling
    if curve is None:
        y_slope = 1.0 / operation.amplifiers["term"].tau[0]
    else:
        y_slope = float(np.max(-np.diff(curve.remaining) / np.diff(curve.time)))
    ratios = {"term": (max(y_error) * y_slope, tails["term"] / loads[("term", 1)])}
    for name, row in (("sec1", 2), ("sec2", 3), ("sec3", 4)):
        phase = INTEGRATORS[name]
        needed = float(np.max(np.abs(np.diff(out[:, row])))) / operation.amplifiers[name].tau[phase - 1]
        ratios[name] = (needed, tails[name] / loads[(name, phase)])
    return ratios


def main():
    settings = corner()
    folder = settings["SIGNOFF_DIR"]
    library = Library(settings["SIGNOFF_NETLIST"])
    result = design_result()
    period = 1.0 / result["specification"]["fs"]
    reference = measure.REFERENCE

    # CAPACITORS
    sides = network_capacitors(library, result)
    mean = {name: 0.5 * (sides["p"][name] + sides["n"][name]) for name in sides["p"]}
    hold = mean.pop("hold")
    print("capacitors from the simulated netlists, fF per side (p / n):")
    for name in sorted(sides["p"]):
        print("  %-10s %9.1f / %9.1f" % (name, sides["p"][name], sides["n"][name]))
    switched = switched_capacitance(library, mean, hold)
    for name, (first, second) in switched.items():
        print("%s: %.0f fF more at the virtual ground in p1 only, %.0f fF in p2 only" % (name, first, second))
    y_sides = y_capacitance(library)
    y_load = {group: 0.5 * (y_sides["p"][group] + y_sides["n"][group]) for group in ("held", "joined")}
    print("on y as p1 starts, fF per side (p / n): held %.1f / %.1f, joined %.1f / %.1f"
          % (y_sides["p"]["held"], y_sides["n"]["held"], y_sides["p"]["joined"], y_sides["n"]["joined"]))

    # SIMULATIONS
    # Block simulations run in folders of their own, as several write files of the same name (p1_seed.raw,
    # p1_op.raw), and each gets its own Library, as every bench deck rebinds the library's top_instances. The
    # whole-filter transient is the longest, so it is started first. It stays in the bench's folder beside the
    # kit cells and the divider that its deck reads.
    netlist = settings["SIGNOFF_NETLIST"]
    noise_lines = []
    # kT/C at the corner's own cap_mim_m3_1 capacitance, as in the noise bench; every network capacitor is
    # made of the design's unit
    unit = result["unit"]
    size = (unit["w_um"], unit["l_um"])
    scale = noise.unit_capacitances([size], settings["SIGNOFF_HEADER"], run_folder(folder, "mim"))[size] / unit["ff"]
    print("cap_mim_m3_1 unit %g x %g um: %.2f fF at this corner" % (unit["w_um"], unit["l_um"], scale * unit["ff"]))
    at_corner = {name: scale * value for name, value in dict(mean, term_b_f=hold).items()}
    jobs = [(run_ngspice, transient_deck(settings, library), folder, "model_tran"),
            (loop_measurements, settings, Library(netlist), run_folder(folder, "loop")),
            (held_step, settings, Library(netlist), run_folder(folder, "step"), STEP_V, "model"),
            (noise.estimate, settings, Library(netlist), Network(at_corner, period),
             run_folder(folder, "noise"), noise_lines.append)]
    _, (measured, tails), step, (ktc, ota, _) = side_by_side(jobs)

    # BLOCKS
    for (name, phase), row in sorted(measured.items()):
        print("%s in p%d: loop gain %.1f dB at %.0f Hz, crossover %.3g MHz, margin %.1f deg"
              % (name, phase, 20 * math.log10(row["dc"]), row["at_hz"], row["crossing_hz"] / 1e6,
                 row["margin_deg"]))
    print("held-p1 step of %.0f mV: y from %.4f to %.4f V, %.2f%% short at %.0f ns"
          % (1e3 * STEP_V, step["before"], step["final"], 100 * step["unsettled"], 1e9 * SAMPLE_DELAY_S))

    # TRANSISTORS
    gains, share, settle = transistor_gains(folder, settings["vdd"])
    print("transient: p1 settles for %.1f ns and p2 for %.1f ns before the sampling edges; fit leaves %.2f%%"
          % (1e9 * settle[0], 1e9 * settle[1], 100 * share))

    # MODEL
    operation = operation_from(measured, mean, hold, settle, y_load, step, switched)
    for name, amp in operation.amplifiers.items():
        print("%s: open-loop gain %.1f dB, %.0f fF at the virtual ground, tau %.1f / %.1f ns in p1 / p2"
              % (name, 20 * math.log10(amp.gain), amp.parasitic, 1e9 * amp.tau[0], 1e9 * amp.tau[1]))
    held, joined = operation.start
    print("y starts p1 at %.3f of its held value %+.3f of its target; at the sampling edge %.2f%% of that start "
          "is left (one pole at the crossover: %.2f%%)"
          % (held, joined, 100 * operation.y_settling.at(settle[0]),
             100 * math.exp(-settle[0] / operation.amplifiers["term"].tau[0])))
    model = ErrorNetwork(mean, period, operation)
    model_db = dict(zip(PASS_TONES_HZ, map(float, 20 * np.log10(np.abs(model.transfer(np.array(PASS_TONES_HZ)))))))
    errors = model_minus_transistors(model_db, gains)

    print("deviation from the reference, dB, at %s kHz:" % " / ".join("%g" % (tone / 1e3) for tone in PASS_TONES_HZ))
    for label, part, total in breakdown(mean, period, operation, reference):
        print("  %-45s %s   (model total %s)" % (label, " ".join("%+.4f" % value for value in part),
                                                 " ".join("%+.4f" % value for value in total)))
    model_deviation = {tone: model_db[tone] - float(reference.gain_db(tone)) for tone in PASS_TONES_HZ}
    transistor_deviation = {tone: gains[tone] - float(reference.gain_db(tone)) for tone in PASS_TONES_HZ}
    print("  %-45s %s" % ("transistors", " ".join("%+.4f" % transistor_deviation[tone] for tone in PASS_TONES_HZ)))
    shares = {tone: explained_share(model_deviation[tone], transistor_deviation[tone]) for tone in SHARE_TONES_HZ}

    loads = {(row["amplifier"], row["phase"]): row["load_f"] for row in result["loads"]}
    for name, (needed, available) in slew_check(model, operation, loads, tails, period).items():
        print("%s: needs %.2f V/us at the start of its phase, slews at %.1f V/us (tail %.1f uA)%s"
              % (name, needed / 1e6, available / 1e6, 1e6 * tails[name],
                 "; slewing applies" if needed > available else ""))

    # NOISE AND DYNAMIC RANGE
    for line in noise_lines:
        print(line)
    total_noise = math.hypot(ktc, ota)
    full_scale, limiting = swing_limited_vpp(model, SWING_LIMIT, OFFSET)
    dynamic_range = dynamic_range_db(full_scale, total_noise)
    print("full scale %.3f Vpp: %s reaches the %.2f V swing limit with %.0f mV of input offset"
          % (full_scale, limiting, SWING_LIMIT, 1e3 * OFFSET))

    # RESPONSE, YIELD AND COMPARISONS
    response = 20 * np.log10(np.abs(model.transfer(RESPONSE_HZ)))
    with open(os.path.join(folder, "model_response.csv"), "w") as handle:
        handle.write("frequency_hz,model_db,reference_db\n")
        for f, value in zip(RESPONSE_HZ, response):
            handle.write("%.6g,%.6f,%.6f\n" % (f, value, reference.gain_db(f)))
    yield_pct, worst = mismatch_yield(mean, period, operation, reference)
    delayed = deviation_db(DelayedTermination(mean, period), reference)
    ours = deviation_db(Network(mean, period), reference)
    radius, growth = mldd_growth(reference)
    print("delay-free termination, ideal amplifiers: %s dB; delayed source termination: %s dB"
          % (" / ".join("%+.3f" % value for value in ours), " / ".join("%+.3f" % value for value in delayed)))
    print("MLDD ladder at this clock ratio: pole at |z| = %.1f with its best termination phasing, "
          "growing %.1f dB per clock period" % (radius, growth))

    for tone in PASS_TONES_HZ:
        print("model_%dk_db = %.4f" % (tone / 1e3, model_db[tone]))
    for tone in PASS_TONES_HZ:
        print("err_%dk_db = %.4f" % (tone / 1e3, errors[tone]))
    for tone in SHARE_TONES_HZ:
        print("share_%dk = %.3f" % (tone / 1e3, shares[tone]))
    print("yield_pct = %.2f" % yield_pct)
    print("yield_worst_db = %.4f" % worst)
    print("y_start_held = %.4f" % held)
    print("y_start_target = %.4f" % joined)
    print("y_unsettled_pct = %.3f" % (100 * operation.y_settling.at(settle[0])))
    print("noise_ktc_uvrms = %.1f" % (1e6 * ktc))
    print("noise_ota_uvrms = %.1f" % (1e6 * ota))
    print("noise_uvrms = %.1f" % (1e6 * total_noise))
    print("full_scale_vpp = %.4f" % full_scale)
    print("dynamic_range_db = %.2f" % dynamic_range)
    print("delayed_worst_db = %.4f" % float(np.max(np.abs(delayed))))
    print("mldd_pole = %.2f" % radius)
    return 0


def run():
    try:
        return main()
    except (BenchError, ModelError) as error:
        print("model: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
