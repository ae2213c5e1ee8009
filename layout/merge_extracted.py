import argparse
import os
import re
import sys
from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"
TRANSISTOR = re.compile(r"%s[np]fet_" % KIT_PREFIX)
MIM = (KIT_PREFIX + "cap_mim_m3_1", KIT_PREFIX + "cap_mim_m3_2")
PARASITIC = ("c", "r")
# settings that follow drain and source when a finger is turned round
SIDES = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))
PER_FINGER = {name for pair in SIDES for name in pair}
COUNT = ("m", "mult")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


class MergeError(Exception):
    pass


def number(text, where):
    """A plain SPICE number, with an optional scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not found:
        raise MergeError("%s: not a number: %r" % (where, text))
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def text_of(value):
    return "%.12g" % value


# READING

def logical_lines(text, origin):
    """(line number, statement) with continuation lines joined; comments are kept as statements."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError("%s:%d: continuation line with nothing to continue" % (origin, index))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    settings: dict                                  # lower-case name -> value as written
    values: dict = field(default_factory=dict)      # lower-case name -> number
    where: str = ""

    @property
    def count(self):
        return self.values.get("m", 1.0)

    def kind(self):
        model = self.model.lower()
        if TRANSISTOR.match(model):
            return "transistor"
        if model in MIM:
            return "mim"
        return "other"


def device(line, where):
    """A kit device instance: X name, nodes, kit model, name=value settings."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            break
        plain.append(token)
    if len(plain) < 2:
        raise MergeError("%s: instance without nodes or model: %r" % (where, line))
    nodes, model = plain[:-1], plain[-1]
    if not model.lower().startswith(KIT_PREFIX):
        raise MergeError("%s: %s is not a kit device (a flat extraction holds only kit devices and parasitics): "
                         "%r" % (where, model, line))
    settings = {}
    for token in tokens[1 + len(plain):]:
        name, _, value = token.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not value:
            raise MergeError("%s: not a setting: %r in %r" % (where, token, line))
        if name.lower() in settings:
            raise MergeError("%s: %s given twice in %r" % (where, name, line))
        settings[name.lower()] = value
    found = Device(tokens[0], nodes, model, settings, where=where)
    if found.kind() in ("transistor", "mim"):
        found.values = {name: number(value, "%s %s" % (where, name)) for name, value in settings.items()}
        for name in ("w", "l"):
            if name not in found.values:
                raise MergeError("%s: %s has no %s: %r" % (where, found.name, name, line))
        if found.kind() == "transistor" and len(nodes) != 4:
            raise MergeError("%s: transistor %s has %d terminals; only four-terminal ones are merged: %r"
                             % (where, found.name, len(nodes), line))
        if found.kind() == "mim" and len(nodes) != 2:
            raise MergeError("%s: capacitor %s has %d terminals: %r" % (where, found.name, len(nodes), line))
        count = found.values.get("m", 1.0)
        if count != round(count) or count < 1:
            raise MergeError("%s: %s has m=%s, not a whole count: %r" % (where, found.name, settings["m"], line))
    return found


def parasitic(line, where):
    tokens = line.split()
    if len(tokens) < 4:
        raise MergeError("%s: parasitic element without two nodes and a value: %r" % (where, line))
    number(tokens[3], where)
    return line


def read(text, origin):
    """The netlist as a list of parts: ('text', line) outside cells and ('cell', header, items, footer), where
    items are Device or ('text', line) for parasitics."""
    parts = []
    current = None
    for index, line in logical_lines(text, origin):
        where = "%s:%d" % (origin, index)
        key = line.split()[0].lower()
        if line.startswith("*"):
            (current["items"] if current else parts).append(("comment", line))
        elif key == ".subckt":
            if current is not None:
                raise MergeError("%s: .subckt inside %s" % (where, current["header"].split()[1]))
            if len(line.split()) < 2:
                raise MergeError("%s: .subckt without a name" % where)
            current = {"header": line, "items": []}
        elif key == ".ends":
            if current is None:
                raise MergeError("%s: .ends without .subckt" % where)
            parts.append(("cell", current["header"], current["items"], line))
            current = None
        elif key == ".end" and current is None:
            parts.append(("text", line))
        elif current is None:
            raise MergeError("%s: outside any .subckt: %r" % (where, line))
        elif key[0] == "x":
            current["items"].append(device(line, where))
        elif key[0] in PARASITIC:
            current["items"].append(("text", parasitic(line, where)))
        else:
            raise MergeError("%s: not understood (only kit devices and parasitic C and R are): %r" % (where, line))
    if current is not None:
        raise MergeError("%s: %s has no .ends" % (origin, current["header"].split()[1]))
    if not any(part[0] == "cell" for part in parts):
        raise MergeError("%s: no .subckt" % origin)
    return parts


# MERGING

def group_key(item):
    """What parallel fingers share: model, sizes and other settings, and nets in either orientation."""
    fixed = tuple(sorted((name, value) for name, value in item.values.items()
                         if name not in PER_FINGER and name not in COUNT))
    nodes = [node.lower() for node in item.nodes]
    if item.kind() == "transistor":
        drain, gate, source, body = nodes
        return item.model.lower(), fixed, gate, body, frozenset((drain, source))
    return item.model.lower(), fixed, frozenset(nodes)


def turned(item, drain):
    """A transistor finger's settings with drain on the given net: ad/as, pd/ps and nrd/nrs swapped if the
    finger has its source there."""
    values = dict(item.values)
    if item.nodes[0].lower() != drain and item.nodes[2].lower() == drain:
        for one, other in SIDES:
            if one in values or other in values:
                values[one], values[other] = item.values.get(other, 0.0), item.values.get(one, 0.0)
    return values


def as_written(item):
    return " ".join([item.name] + item.nodes + [item.model] + ["%s=%s" % pair for pair in item.settings.items()])


# The kit scales mismatch by 1/sqrt(l w mult) and only m multiplies the device, so a merged device must
# carry mult=m or it draws one finger's mismatch for the whole group.
def merged_line(group):
    """One instance for a group of parallel fingers, in the first finger's name, nodes and orientation."""
    first = group[0]
    if len(group) == 1:
        return as_written(first)
    total = sum(item.count for item in group)
    sums = {}
    clamped = {}
    for item in group:
        values = turned(item, first.nodes[0].lower()) if item.kind() == "transistor" else item.values
        for name in PER_FINGER:
            if name in values:
                sums[name] = sums.get(name, 0.0) + item.count * values[name]
        for name in ("pd", "ps"):
            if name in values:
                clamped.setdefault(name, set()).add(values[name] < values["w"])
    # the kit's BSIM4 (permod 1) takes the gate edge off a junction's perimeter and keeps it from going
    # negative, so a mean is exact only when every finger's perimeter is on the same side of its width (on a
    # device whose nets differ)
    if len({node.lower() for node in first.nodes}) > 1 and any(len(sides) > 1 for sides in clamped.values()):
        raise MergeError("%s: the fingers of %s have junction perimeters both under and over their width, which "
                         "no mean stands for" % (first.where, first.name))
    settings = []
    for name, value in first.settings.items():
        if name not in COUNT:
            settings.append("%s=%s" % (name, text_of(sums[name] / total) if name in sums else value))
    settings += ["%s=%s" % (name, text_of(sums[name] / total)) for name in sorted(sums) if name not in first.settings]
    count = "%d" % round(total)
    return " ".join([first.name] + first.nodes + [first.model] + settings + ["m=" + count, "mult=" + count])


def merge(parts):
    """The merged netlist's lines and, per kind, instances in and out."""
    lines = []
    counts = {}
    for part in parts:
        if part[0] != "cell":
            lines.append(part[1])
            continue
        _, header, items, footer = part
        groups = {}
        for item in items:
            if isinstance(item, Device) and item.kind() in ("transistor", "mim"):
                groups.setdefault(group_key(item), []).append(item)
        lines.append(header)
        for item in items:
            if isinstance(item, tuple) and item[0] == "comment":
                lines.append(item[1])
                continue
            if isinstance(item, tuple):
                kind = "parasitic " + item[1][0].upper()
                counts.setdefault(kind, [0, 0])
                counts[kind][0] += 1
                counts[kind][1] += 1
                lines.append(item[1])
                continue
            kind = item.model.lower()
            counts.setdefault(kind, [0, 0])
            counts[kind][0] += 1
            if item.kind() == "other":
                counts[kind][1] += 1
                lines.append(as_written(item))
                continue
            group = groups[group_key(item)]
            if group[0] is not item:
                continue
            counts[kind][1] += 1
            lines.append(merged_line(group))
        lines.append(footer)
    return lines, counts


# CHECKS ON THE OUTPUT

def totals(parts):
    """Per group of parallel devices: finger count, and the sum of each junction setting over both sides."""
    found = {}
    for part in parts:
        if part[0] != "cell":
            continue
        for item in part[2]:
            if isinstance(item, tuple) and item[0] == "comment":
                continue
            if isinstance(item, tuple):
                key = ("text", part[1].split()[1].lower(), item[1])
                found[key] = found.get(key, 0) + 1
                continue
            if item.kind() == "other":
                key = ("other", item.name, tuple(item.nodes), item.model, tuple(item.settings.items()))
                found[key] = found.get(key, 0) + 1
                continue
            key = (part[1].split()[1].lower(),) + group_key(item)
            entry = found.setdefault(key, {"fingers": 0.0})
            entry["fingers"] += item.count
            for one, other in SIDES:
                if one in item.values or other in item.values:
                    both = item.values.get(one, 0.0) + item.values.get(other, 0.0)
                    entry[one] = entry.get(one, 0.0) + item.count * both
    return found


def check(before, after_text, origin):
    """The written netlist must read back, with mult equal to m on every kit device, and keep every group's
    fingers, junctions and every other line."""
    after = read(after_text, origin)
    for part in after:
        if part[0] != "cell":
            continue
        for item in part[2]:
            if isinstance(item, Device):
                values = item.values or {name: number(item.settings[name], item.where)
                                         for name in COUNT if name in item.settings}
                if values.get("m", 1.0) != values.get("mult", 1.0):
                    raise MergeError("%s: %s has m=%s but mult=%s; the kit would draw its mismatch for mult"
                                     % (item.where, item.name, item.settings.get("m", "1"),
                                        item.settings.get("mult", "1")))
    want, have = totals(before), totals(after)
    if set(want) != set(have):
        raise MergeError("%s: the merged netlist does not hold the same groups of devices as its input" % origin)
    for key, entry in want.items():
        other = have[key]
        if isinstance(entry, int):
            if entry != other:
                raise MergeError("%s: a line passed through %d times instead of %d" % (origin, other, entry))
            continue
        for name, value in entry.items():
            if abs(other.get(name, 0.0) - value) > 1e-9 * max(1.0, abs(value)):
                raise MergeError("%s: %s of %s changed from %g to %g" % (origin, name, key[1], value,
                                                                        other.get(name, 0.0)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel kit devices of an extracted netlist, m=mult.")
    parser.add_argument("input", help="flat extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        if not os.path.isfile(args.input):
            raise MergeError("no such netlist: %s" % args.input)
        with open(args.input) as handle:
            parts = read(handle.read(), args.input)
        lines, counts = merge(parts)
        lines.insert(0, "* merged parallel devices of %s (m=mult), by layout/merge_extracted.py" % args.input)
        text = "\n".join(lines) + "\n"
        check(parts, text, args.output)
    except MergeError as error:
        print("merge_extracted: %s" % error, file=sys.stderr)
        return 1
    folder = os.path.dirname(args.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, args.output)
    for kind, (inside, outside) in counts.items():
        print("%s: %d in, %d out" % (kind, inside, outside))
    print("wrote %s" % args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
