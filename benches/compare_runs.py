import math
import sys

import numpy as np

import measure

# The solver changes are judged on the sampled output, which is all the next stage sees.
FIGURES = {"gain": measure.run_gain, "passband": measure.run_passband, "thd": measure.run_thd}


def sampled_output(path, settle):
    waves = measure.read_wrdata(path)
    time = measure.column(waves, "time")
    clock = measure.column(waves, measure.SAMPLE_CLOCK)
    edges = measure.falling_edges(time, clock, 0.5 * np.max(clock))
    edges = edges[(edges >= settle) & (edges <= time[-1])]
    if len(edges) < 2:
        raise measure.MeasureError(f"{path}: no sampling edges after {settle:g} s")
    return edges, measure.values_at(time, measure.differential(waves, "v(outp)", "v(outn)"), edges)


def output_change(reference_path, trial_path, settle=measure.GAIN_SETTLE_S):
    """Largest change of y at the sampling edges, over y's largest value in the reference."""
    edges, reference = sampled_output(reference_path, settle)
    trial_edges, trial = sampled_output(trial_path, settle)
    count = min(len(edges), len(trial_edges))
    if count < 0.9 * max(len(edges), len(trial_edges)):
        raise measure.MeasureError(f"the runs hold {len(edges)} and {len(trial_edges)} sampling edges")
    if np.max(np.abs(edges[:count] - trial_edges[:count])) > 0.01 * measure.PERIOD_S:
        raise measure.MeasureError("the runs' sampling edges do not line up")
    amplitude = np.max(np.abs(reference[:count]))
    if amplitude <= 0:
        raise measure.MeasureError(f"{reference_path}: no output")
    return float(np.max(np.abs(trial[:count] - reference[:count])) / amplitude)


def main(argv):
    if len(argv) != 4 or argv[1] not in FIGURES:
        print("usage: compare_runs.py gain|passband|thd REFERENCE.txt TRIAL.txt", file=sys.stderr)
        return 2
    bench, reference_path, trial_path = argv[1:]
    try:
        change = output_change(reference_path, trial_path)
        reference = FIGURES[bench](reference_path)
        trial = FIGURES[bench](trial_path)
    except measure.MeasureError as error:
        print(f"compare_runs.py: {error}", file=sys.stderr)
        return 1
    print(f"output_change = {change:.3e}")
    for name in reference:
        if math.isfinite(reference[name]) and math.isfinite(trial[name]):
            print(f"{name}: {reference[name]:.5f} -> {trial[name]:.5f} ({trial[name] - reference[name]:+.5f})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
