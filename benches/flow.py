import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
VARIABLES = ("RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
ROUTER_METRICS = "5_2_route.json"
ROUTER_DRC_KEY = "detailedroute__route__drc_errors"
SLACK_BOUND_NS = 1e6        # beyond this the timer found no constrained path


class FlowError(Exception):
    pass


# REPORT PARSING

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers?\.$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError("can't read %s: %s" % (path, error.strerror))


def read_figures(text, names):
    """The named "name = number" lines of a session log, each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            if any(line.strip().startswith(name + " ") or line.strip().startswith(name + "=") for name in names):
                raise FlowError("unparsed line: %r" % line)
            continue
        name, value = match.groups()
        if name not in names:
            continue
        if name in figures:
            raise FlowError("%s is printed twice" % name)
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError("%s is not a number: %r" % (name, value))
        if not math.isfinite(figures[name]):
            raise FlowError("%s is not finite: %r" % (name, value))
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError("missing from the report: %s" % ", ".join(missing))
    return figures


def read_counts(text, names):
    counts = {}
    for name, value in read_figures(text, names).items():
        if value < 0 or not value.is_integer():
            raise FlowError("%s is not a count: %g" % (name, value))
        counts[name] = int(value)
    return counts


def read_slack(text):
    """Worst of setup and hold slack in ns, from one corner's timing log."""
    figures = read_figures(text, ("constraints_complete", "setup_slack_ns", "hold_slack_ns"))
    if figures["constraints_complete"] != 1:
        raise FlowError("check_setup found unconstrained or unclocked paths")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= SLACK_BOUND_NS:
            raise FlowError("%s is %g: no constrained path" % (name, figures[name]))
    return figures["setup_slack_ns"], figures["hold_slack_ns"]


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_annotation(text):
    """Driver pins that the extracted network misses, whole and in part, from report_parasitic_annotation."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = FOUND.match(line.strip())
        if match:
            current = match.group(2)
            if current in sections:
                raise FlowError("annotation report lists %s drivers twice" % current)
            sections[current] = (int(match.group(1)), [])
        elif current and line.startswith(" ") and line.strip():
            sections[current][1].append(unescape(line.strip()))
        else:
            current = None
    for kind in ("unannotated", "partially unannotated"):
        if kind not in sections:
            raise FlowError("annotation report has no count of %s drivers" % kind)
        count, pins = sections[kind]
        if count != len(pins):
            raise FlowError("annotation report counts %d %s drivers and lists %d" % (count, kind, len(pins)))
    return sections["unannotated"][1], sections["partially unannotated"][1]


def read_unconnected(text):
    return {line.strip()[len("no net: "):] for line in text.splitlines() if line.strip().startswith("no net: ")}


def count_open_drivers(text):
    """Drivers with loads that the extraction left out, plus those it reached only in part."""
    unannotated, partial = read_annotation(text)
    unconnected = read_unconnected(text)
    return len([pin for pin in unannotated if pin not in unconnected]) + len(partial)


def read_router_drc(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError("%s is not JSON: %s" % (path, error))
    value = metrics.get(ROUTER_DRC_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("%s has no count %s" % (path, ROUTER_DRC_KEY))
    return value


def read_variables(text, names):
    """Values from the flow's print-NAME targets ("NAME: value")."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow does not define %s" % ", ".join(missing))
    return values


# TOOL RUNS

def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-15:]
        raise FlowError("%s failed with code %d (log %s):\n%s"
                        % (Path(command[0]).name, result.returncode, log, "\n".join(tail)))
    return read_text(log)


def openroad(script, log, env, results, liberty):
    session = dict(env, FLOW_RESULTS=results, FLOW_LIBERTY=liberty, FLOW_SDC=str(FLOW / "constraint.sdc"))
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / script)], log, session)


def main():
    begin = time.time()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError("%s is not set" % name)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError("missing tool: %s" % tool)
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError("no flow at %s" % makefile)

    # The folder starts empty, so that make can't take results from an older run.
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(makefile), "DESIGN_CONFIG=%s" % (FLOW / "config.mk"), "WORK_HOME=%s" % work]

    # FLOW
    printed = run(make + ["--no-print-directory"] + ["print-%s" % name for name in VARIABLES],
                  work / "variables.log", env)
    variables = read_variables(printed, VARIABLES)
    run(make + ["finish"], work / "flow.log", env)
    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError("the flow left no %s" % name)

    # ROUTING
    routing = openroad("routing.tcl", work / "routing.log", env, str(results), variables["SLOW_LIB_FILES"])
    layout = read_counts(routing, ("antenna_nets", "unrouted_nets"))
    layout["open_drivers"] = count_open_drivers(routing)
    layout["router_drc"] = read_router_drc(Path(variables["LOG_DIR"]) / ROUTER_METRICS)
    print("routed layout: %(router_drc)d DRC errors from the detailed router, %(antenna_nets)d antenna nets, "
          "%(unrouted_nets)d unrouted nets, %(open_drivers)d open drivers" % layout)

    # TIMING
    # Each corner is a session of its own with one Liberty and the routed parasitics.
    slack = {}
    limits = 0
    for corner in CORNERS:
        text = openroad("timing.tcl", work / ("timing_%s.log" % corner), env, str(results),
                        variables["%s_LIB_FILES" % corner.upper()])
        setup, hold = read_slack(text)
        counts = read_counts(text, ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"))
        slack[corner] = min(setup, hold)
        limits += sum(counts.values())
        print("%s corner: setup slack %.3f ns, hold slack %.3f ns, %d slew, %d capacitance, %d fanout violations"
              % (corner, setup, hold, counts["max_slew_violations"], counts["max_capacitance_violations"],
                 counts["max_fanout_violations"]))

    # FIGURES
    # Violations are the router's DRC errors, antenna nets, unrouted nets and open drivers, plus the max slew,
    # capacitance and fanout violations of both corners.
    print("flow and checks took %.0f s, in %s" % (time.time() - begin, work))
    print("slack_slow_ns = %.3f" % slack["slow"])
    print("slack_fast_ns = %.3f" % slack["fast"])
    print("violations = %d" % (sum(layout.values()) + limits))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        sys.exit(1)
