import math
import os
import sys

import numpy as np

# the design package sits beside benches/
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from design.prototype import Reference  # noqa: E402

CLOCK_HZ = 2e6
PERIOD_S = 1.0 / CLOCK_HZ
SAMPLE_CLOCK = "v(p1e)"   # the next stage samples y on its falling edge
REFERENCE = Reference(0.5, 40e3, CLOCK_HZ)   # the bilinear-mapped prototype

GAIN_TONES_HZ = (10e3, 60e3, 120e3, 240e3)
PASS_TONES_HZ = (60e3, 120e3, 240e3)
GAIN_SETTLE_S = 18e-6     # tones start at 8 us in the decks
GAIN_RECORD_S = 100e-6
PASS_RECORD_S = 33.5e-6   # 67 samples, the passband bench's shortest exact record

THD_TONE_HZ = 100e3
THD_SETTLE_S = 18e-6
THD_RECORD_S = 50e-6
THD_HARMONICS = (2, 3, 4, 5)

# Near the passband edge, where x3 swings most. The slowest pole rings at about 36 kHz, beside this tone, and
# a distortion mixes its ring with the tone into products the fit does not hold: the record starts 50 us after
# the tone, where that error is under 0.1 dB (30 us: 0.6 dB).
THD_EDGE_TONE_HZ = 40e3
THD_EDGE_SETTLE_S = 58e-6
THD_EDGE_RECORD_S = 50e-6

OVERLOAD_SETTLE_S = 48e-6   # the overload ends at 28 us
OVERLOAD_RECORD_S = 50e-6

# A record that the model below leaves more than this share unexplained holds a glitch or a lost clock edge.
FIT_RESIDUAL_LIMIT = 0.05


class MeasureError(Exception):
    pass


# READING

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names on the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"vector {name} missing (have {', '.join(sorted(waves))})")
    return waves[key]


def differential(waves, plus, minus):
    return column(waves, plus) - column(waves, minus)


# SAMPLING

def falling_edges(time, clock, threshold):
    """Times at which clock falls through threshold, linearly interpolated."""
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def sample_record(time, clock, threshold, settle, record):
    """One sampling instant per period: the falling edges of the sampling phase inside the record window.

    Every period from the first edge on must be within 2% of the clock period, so that a divider that
    loses or gains a toggle anywhere in the run fails the measurement.
    """
    edges = falling_edges(time, clock, threshold)
    if len(edges) < 2:
        raise MeasureError("no clock edges found")
    periods = np.diff(edges)
    if np.max(np.abs(periods - PERIOD_S)) > 0.02 * PERIOD_S:
        raise MeasureError(f"clock period off: {np.min(periods):.4g} to {np.max(periods):.4g} s")
    count = int(round(record / PERIOD_S))
    chosen = edges[edges >= settle][:count]
    if len(chosen) < count:
        raise MeasureError(f"record too short: {len(chosen)} of {count} samples after {settle:g} s")
    return chosen


def values_at(time, wave, instants):
    if instants[-1] > time[-1]:
        raise MeasureError("sampling instant beyond the end of the simulation")
    return np.interp(instants, time, wave)


def sampled_pair(waves, settle, record):
    """Source and output, differential, at the sampling edges of the record."""
    time = column(waves, "time")
    clock = column(waves, SAMPLE_CLOCK)
    supply = np.max(clock)
    if supply < 1.0:
        raise MeasureError(f"{SAMPLE_CLOCK} never rises")
    instants = sample_record(time, clock, 0.5 * supply, settle, record)
    inputs = values_at(time, differential(waves, "v(srcp)", "v(srcn)"), instants)
    outputs = values_at(time, differential(waves, "v(outp)", "v(outn)"), instants)
    return instants, inputs, outputs


def sampled_common_mode(waves, instants):
    """Mean of y's common mode at the sampling instants, less half the supply (vcmo by design), in volts."""
    time = column(waves, "time")
    common = 0.5 * (column(waves, "v(outp)") + column(waves, "v(outn)"))
    half_supply = 0.5 * column(waves, "v(vdd)")
    return float(np.mean(values_at(time, common, instants) - values_at(time, half_supply, instants)))


# FIT

def free_modes(count):
    """The filter's own decaying modes over a record, each pole as p^k and k p^k.

    The tones start shortly before the record, so the samples still carry the filter's ring (its slowest
    pole decays with about 29 periods). The record is fitted to the tones plus these modes. The k p^k terms
    absorb a pole of the circuit that sits slightly off the reference's.
    """
    k = np.arange(count)
    columns = []
    for pole in REFERENCE.poles():
        if pole.imag < -1e-12:
            continue
        for power in (0, 1):
            mode = k ** power * pole ** k
            columns.append(mode.real)
            if abs(pole.imag) > 1e-12:
                columns.append(mode.imag)
    return columns


def fit_tones(instants, samples, frequencies, with_modes):
    """Least-squares complex amplitudes of the given tones, with a constant and optionally the free modes.

    Returns the amplitudes (a cos + b sin is a - jb) and the residual's share of the record's rms.
    """
    samples = np.asarray(samples, dtype=float)
    columns = [np.ones(len(samples))]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * np.asarray(instants)
        columns += [np.cos(angle), np.sin(angle)]
    if with_modes:
        columns += free_modes(len(samples))
    basis = np.column_stack(columns)
    if basis.shape[0] < 2 * basis.shape[1]:
        raise MeasureError(f"{basis.shape[0]} samples are too few for {basis.shape[1]} terms")
    solution, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("tones and modes are not separable in this record")
    residual = samples - basis @ solution
    spread = np.sqrt(np.mean((samples - np.mean(samples)) ** 2))
    if spread <= 0:
        raise MeasureError("record is constant")
    share = float(np.sqrt(np.mean(residual ** 2)) / spread)
    amplitudes = {frequency: complex(solution[1 + 2 * index], -solution[2 + 2 * index])
                  for index, frequency in enumerate(frequencies)}
    return amplitudes, share


def checked_fit(instants, samples, frequencies, with_modes):
    amplitudes, share = fit_tones(instants, samples, frequencies, with_modes)
    if share > FIT_RESIDUAL_LIMIT:
        raise MeasureError(f"record is not tones plus the filter's modes: {100 * share:.1f}% left unexplained")
    return amplitudes, share


# FIGURES

def worst_abs(values):
    """The entry of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


def reference_db(frequency):
    return float(REFERENCE.gain_db(frequency))


def passband_figures(measured_db, reference_db_by_tone):
    """Deviation from the reference at each passband tone and the worst of them, from gains in dB keyed by tone."""
    for tone in PASS_TONES_HZ:
        if tone not in measured_db or tone not in reference_db_by_tone:
            raise MeasureError(f"no gain at {tone:g} Hz")
    deviation = {tone: measured_db[tone] - reference_db_by_tone[tone] for tone in PASS_TONES_HZ}
    return {
        "dev_60k_db": deviation[60e3],
        "dev_120k_db": deviation[120e3],
        "dev_240k_db": deviation[240e3],
        "dev_worst_db": abs(worst_abs(list(deviation.values()))),
    }


def gain_figures(measured_db, reference_db_by_tone):
    """Figures of the gain bench from measured and reference gains in dB, keyed by tone."""
    if 10e3 not in measured_db or 10e3 not in reference_db_by_tone:
        raise MeasureError(f"no gain at {10e3:g} Hz")
    figures = passband_figures(measured_db, reference_db_by_tone)
    passband = sum(measured_db[tone] for tone in PASS_TONES_HZ) / len(PASS_TONES_HZ)
    figures.update({
        "fn_pass_err_db": figures["dev_worst_db"],
        "atten_10k_db": passband - measured_db[10e3],
        "fn_stop_db": -measured_db[10e3],
        "gain_10k_db": measured_db[10e3],
    })
    return figures


def gains_db(instants, inputs, outputs, tones):
    sources, _ = checked_fit(instants, inputs, tones, with_modes=False)
    responses, share = checked_fit(instants, outputs, tones, with_modes=True)
    gains = {}
    for tone in tones:
        if abs(sources[tone]) <= 0:
            raise MeasureError(f"no input tone at {tone:g} Hz")
        if abs(responses[tone]) <= 0:
            raise MeasureError(f"no output at {tone:g} Hz")
        gains[tone] = 20 * math.log10(abs(responses[tone]) / abs(sources[tone]))
    return gains, share


def thd_db(instants, outputs, fundamental, harmonics=THD_HARMONICS):
    nyquist = 0.5 / PERIOD_S
    for order in harmonics:
        if order * fundamental >= nyquist:
            raise MeasureError(f"harmonic {order} lies above the Nyquist frequency")
    tones = (fundamental,) + tuple(order * fundamental for order in harmonics)
    amplitudes, share = checked_fit(instants, outputs, tones, with_modes=True)
    carrier = abs(amplitudes[fundamental]) ** 2
    if carrier <= 0:
        raise MeasureError("no fundamental")
    power = sum(abs(amplitudes[order * fundamental]) ** 2 for order in harmonics)
    if power <= 0:
        return -300.0, share
    return 10 * math.log10(power / carrier), share


def fitted_record(path, record, tones):
    waves = read_wrdata(path)
    instants, inputs, outputs = sampled_pair(waves, GAIN_SETTLE_S, record)
    measured, share = gains_db(instants, inputs, outputs, tones)
    return waves, instants, measured, share


def run_gain(path):
    waves, instants, measured, share = fitted_record(path, GAIN_RECORD_S, GAIN_TONES_HZ)
    figures = gain_figures(measured, {tone: reference_db(tone) for tone in GAIN_TONES_HZ})
    figures["fit_residual_pct"] = 100 * share
    figures["vocm_sample_mv"] = 1e3 * sampled_common_mode(waves, instants)
    return figures


def run_passband(path):
    _, _, measured, share = fitted_record(path, PASS_RECORD_S, PASS_TONES_HZ)
    figures = passband_figures(measured, {tone: reference_db(tone) for tone in PASS_TONES_HZ})
    figures["fit_residual_pct"] = 100 * share
    return figures


def run_thd(path):
    instants, _, outputs = sampled_pair(read_wrdata(path), THD_SETTLE_S, THD_RECORD_S)
    thd, share = thd_db(instants, outputs, THD_TONE_HZ)
    return {"thd_db": thd, "fit_residual_pct": 100 * share}


def run_thd_edge(path):
    instants, _, outputs = sampled_pair(read_wrdata(path), THD_EDGE_SETTLE_S, THD_EDGE_RECORD_S)
    thd, share = thd_db(instants, outputs, THD_EDGE_TONE_HZ)
    return {"thd_db": thd, "fit_residual_pct": 100 * share}


def run_overload(path):
    """THD and gain at the tone, 20 us after an overload of three times full scale has ended."""
    instants, inputs, outputs = sampled_pair(read_wrdata(path), OVERLOAD_SETTLE_S, OVERLOAD_RECORD_S)
    thd, share = thd_db(instants, outputs, THD_TONE_HZ)
    gains, _ = gains_db(instants, inputs, outputs, (THD_TONE_HZ,))
    return {"thd_db": thd, "dev_100k_db": gains[THD_TONE_HZ] - reference_db(THD_TONE_HZ),
            "fit_residual_pct": 100 * share}


def analysis_seconds(path):
    """ngspice's own analysis time, printed by 'rusage all' in the deck."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    marker = "Total analysis time (seconds) ="
    with open(path) as handle:
        for line in handle:
            if line.startswith(marker):
                try:
                    return float(line[len(marker):])
                except ValueError:
                    raise MeasureError(f"{path}: unreadable analysis time: {line.strip()}") from None
    raise MeasureError(f"{path}: no analysis time")


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        print("usage: measure.py gain|passband|thd|thd40|overload  (reads $SIGNOFF_DIR/<bench>.txt)", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, f"{bench}.txt")
    try:
        figures = RUNS[bench](path)
        figures["cpu_s"] = analysis_seconds(os.path.join(folder, "run.log"))
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


RUNS = {"gain": run_gain, "passband": run_passband, "thd": run_thd, "thd40": run_thd_edge, "overload": run_overload}

if __name__ == "__main__":
    sys.exit(main(sys.argv))
