import os
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from environment import (SOURCE_OHM, BenchError, Library, bench_lines, corner, element, nodesets,  # noqa: E402
                         read_raw, run_ngspice)

SAMPLE_DELAY_S = 238e-9      # the fall of p1e after the start of p1
EARLY_DELAY_S = 200e-9
STEP_AT_S = 100e-9
RISE_S = 0.1e-9
RECORD_S = 3e-6
MAX_STEP_S = 0.5e-9
STEPS = ((0.05, "50mv"), (0.6, "600mv"))
SETTLE_BANDS = (0.1, 0.01)

# The held loop has nothing slower than a few hundred ns, so y must sit still over the last microsecond.
DRIFT_WINDOW_S = 1e-6
DRIFT_LIMIT = 1e-3
# In p1 y is the input through 246/281 less the held states, so a step that arrives much smaller is lost.
LEAST_GAIN = 0.25


# MEASUREMENT

def value_at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise BenchError("%.4g s is outside the record (%.4g to %.4g s)" % (instant, time[0], time[-1]))
    return float(np.interp(instant, time, wave))


def check_record(time, y):
    time = np.asarray(time, dtype=float)
    y = np.asarray(y, dtype=float)
    if time.ndim != 1 or time.shape != y.shape or time.size < 3:
        raise BenchError("step record is empty or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(y))):
        raise BenchError("step record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise BenchError("step record's time is not increasing")
    return time, y


def step_figures(time, y, step_v, delays=(SAMPLE_DELAY_S, EARLY_DELAY_S)):
    """Before, final and the unsettled fraction at each delay of a step that starts at time 0.

    The unsettled fraction is (final - y(delay)) / (final - before), positive while y is short of its final value.
    """
    time, y = check_record(time, y)
    if time[0] >= 0:
        raise BenchError("step record starts at %.4g s, after the step" % time[0])
    if time[-1] < max(delays) + DRIFT_WINDOW_S:
        raise BenchError("step record ends %.4g s after the step, too short to settle" % time[-1])
    before = value_at(time, y, 0.0)
    final = float(y[-1])
    change = final - before
    if not abs(change) >= LEAST_GAIN * abs(step_v):
        raise BenchError("y moved %.4g V for a step of %.4g V" % (change, step_v))
    drift = final - value_at(time, y, time[-1] - DRIFT_WINDOW_S)
    if abs(drift) > DRIFT_LIMIT * abs(change):
        raise BenchError("y still moves %.3g%% of its step in the last %.3g us" % (
            100 * drift / change, 1e6 * DRIFT_WINDOW_S))
    unsettled = {delay: (final - value_at(time, y, delay)) / change for delay in delays}
    return before, final, unsettled


def settling_time(time, y, before, final, bands=SETTLE_BANDS):
    """Time from the last exit of the wider error band to the last exit of the narrower one."""
    time, y = check_record(time, y)
    error = np.abs((final - y) / (final - before))
    error[time < 0] = 1.0
    exits = []
    for band in bands:
        outside = np.nonzero(error > band)[0]
        if outside.size == 0 or outside[-1] + 1 >= time.size:
            raise BenchError("y does not settle to %g of its step in the record" % band)
        last = outside[-1]
        share = (error[last] - band) / (error[last] - error[last + 1])
        exits.append(time[last] + share * (time[last + 1] - time[last]))
    return exits[-1] - exits[0]


# DECK

def source_lines(network, vdd, step_v):
    """The bench's DC source replaced by one source a side, each stepping by half the differential step."""
    replaced = {"vsrc", "rsrcp", "rsrcn"}
    found = {item.name: item.line() for item in network.elements if item.name in replaced}
    if set(found) != replaced:
        raise BenchError("the filter bench has no source %s" % " ".join(sorted(replaced - set(found))))
    lines = [line for line in network.lines if line not in found.values()]
    common = 0.5 * vdd
    for side, sign in (("p", 1), ("n", -1)):
        end = common + sign * 0.5 * step_v
        lines.append(element("vsrc%s src%s 0 pwl(0 %.6g %.6g %.6g %.6g %.6g)" % (
            side, side, common, STEP_AT_S, common, STEP_AT_S + RISE_S, end)).line())
        lines.append(element("rsrc%s in%s src%s %g" % (side, side, side, SOURCE_OHM)).line())
    return lines


def deck(settings, library, step_v, tag, start):
    network, body = bench_lines(settings, library, 1)
    head = body[:len(body) - len(network.lines)]
    lines = ["botladder step: whole filter held in p1, %.3g V differential step through the source" % step_v]
    lines += head + source_lines(network, settings["vdd"], step_v) + start
    # The trapezoidal rule stops on the first time step at ss_hot, at a CMFB probe of a held section.
    lines += [".options method=gear", ".save v(outp) v(outn)", ".control", "set num_threads=1", "set filetype=ascii",
              "tran 0.1n %g 0 %g" % (STEP_AT_S + RECORD_S, MAX_STEP_S),
              "write step_%s.raw v(outp) v(outn)" % tag, ".endc", ".end", ""]
    return "\n".join(lines)


def without_source(start):
    """The seed's .nodeset lines less the DC source's own node, which the step deck splits in two."""
    values = [token for line in start for token in line.split()[1:] if not token.startswith("v(src)=")]
    return [".nodeset " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6)]


def held_step(settings, library, folder, step_v, tag):
    """The filter's differential output y after a differential input step, in p1 with the clocks held."""
    start = without_source(nodesets(settings, library, 1, folder))
    run_ngspice(deck(settings, library, step_v, tag, start), folder, "step_" + tag)
    data = read_raw(os.path.join(folder, "step_%s.raw" % tag), plot="Transient Analysis")
    for name in ("time", "v(outp)", "v(outn)"):
        if name not in data:
            raise BenchError("step_%s.raw lacks %s" % (tag, name))
    time = np.real(data["time"]) - STEP_AT_S
    y = np.real(data["v(outp)"] - data["v(outn)"])
    before, final, unsettled = step_figures(time, y, step_v, delays=(SAMPLE_DELAY_S,))
    return {"time": time, "y": y, "before": before, "final": final, "unsettled": unsettled[SAMPLE_DELAY_S]}


def main():
    settings = corner()
    library = Library(settings["SIGNOFF_NETLIST"])
    folder = settings["SIGNOFF_DIR"]

    for step_v, name in STEPS:
        result = held_step(settings, library, folder, step_v, name)
        before, final, unsettled = step_figures(result["time"], result["y"], step_v)
        settle = settling_time(result["time"], result["y"], before, final)
        print("%s step: y from %+.4f V to %+.4f V" % (name, before, final))
        print("unsettled_%s_pct = %.4f" % (name, 100 * unsettled[SAMPLE_DELAY_S]))
        print("unsettled_%s_200ns_pct = %.4f" % (name, 100 * unsettled[EARLY_DELAY_S]))
        print("settle_%s_ns = %.2f" % (name, 1e9 * settle))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print("step: %s" % error, file=sys.stderr)
        sys.exit(1)
