import math
import os
import sys

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from design.prototype import Reference  # noqa: E402

STEP = 10e-9
VDD = 1.8
TONE_START_S = 8e-6
EDGE_S = 0.5 * measure.PERIOD_S - 5e-9   # p1e falls just ahead of the half period
REFERENCE = Reference(0.5, 40e3, measure.CLOCK_HZ)


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def moved_filter(radius=0.0, angle=0.0, gain=1.0):
    """The reference with its poles moved and its high-frequency gain scaled."""
    poles = [(abs(p) + radius) * np.exp(1j * np.angle(p) * (1 + angle)) for p in REFERENCE.poles()]
    den = np.real(np.poly(poles))
    num = REFERENCE.num_z * gain * np.polyval(den[::-1], -1) / np.polyval(REFERENCE.den_z[::-1], -1)
    return num, den


def response_db(num, den, frequency):
    z_inv = np.exp(-2j * math.pi * frequency * measure.PERIOD_S)
    return 20 * math.log10(abs(np.polyval(num[::-1], z_inv) / np.polyval(den[::-1], z_inv)))


def synthetic_run(path, tones, stop, num=None, den=None, amplitude=0.05, distortion=0.0, garbage=0.3,
                  period=measure.PERIOD_S, common=0.0):
    """A filter whose output holds its sample around each p1e fall and reads garbage elsewhere.

    The tones start at TONE_START_S and the filter starts from rest, so the record carries its ring. Around
    each sample the output common mode sits common above half the supply, and 0.1 V above it elsewhere.
    """
    num = REFERENCE.num_z if num is None else num
    den = REFERENCE.den_z if den is None else den
    steps = int(round(stop / STEP))
    time = np.arange(steps) * STEP
    edges = np.arange(int(stop / period)) * period + EDGE_S

    def source(t):
        active = t >= TONE_START_S
        return sum(amplitude * np.sin(2 * math.pi * f * (t - TONE_START_S)) for f in tones) * active

    samples = signal.lfilter(num, den, source(edges))
    samples = samples + distortion * samples ** 3
    output = np.full(steps, garbage)
    offset = np.full(steps, 0.1)
    clock = np.zeros(steps)
    for edge, value in zip(edges, samples):
        clock[(time >= edge - 0.4 * period) & (time < edge)] = VDD
        output[(time >= edge - 100e-9) & (time < edge + 30e-9)] = value
        offset[(time >= edge - 100e-9) & (time < edge + 30e-9)] = common
    write_waves(path, {
        "time": time,
        "v(p1e)": clock,
        "v(srcp)": 0.9 + source(time) / 2,
        "v(srcn)": 0.9 - source(time) / 2,
        "v(outp)": VDD / 2 + offset + output / 2,
        "v(outn)": VDD / 2 + offset - output / 2,
        "v(vdd)": np.full(steps, VDD),
    })


GAIN_STOP_S = 120e-6


@pytest.fixture
def reference_run(tmp_path):
    path = tmp_path / "gain.txt"
    synthetic_run(path, measure.GAIN_TONES_HZ, GAIN_STOP_S)
    return path


# GAIN

def test_reference_filter_reads_zero_deviation(reference_run):
    figures = measure.run_gain(str(reference_run))
    for name in ("dev_60k_db", "dev_120k_db", "dev_240k_db"):
        assert figures[name] == pytest.approx(0.0, abs=0.005)
    assert figures["gain_10k_db"] == pytest.approx(REFERENCE.gain_db(10e3), abs=0.02)
    passband = np.mean([REFERENCE.gain_db(f) for f in measure.PASS_TONES_HZ])
    assert figures["atten_10k_db"] == pytest.approx(passband - REFERENCE.gain_db(10e3), abs=0.02)
    assert figures["fn_stop_db"] == pytest.approx(-REFERENCE.gain_db(10e3), abs=0.02)
    assert figures["fit_residual_pct"] < 0.1


@pytest.mark.parametrize("common", [0.012, -0.03])
def test_output_common_mode_is_read_at_the_sampling_edge(tmp_path, common):
    path = tmp_path / "gain.txt"
    synthetic_run(path, measure.GAIN_TONES_HZ, GAIN_STOP_S, common=common)
    assert measure.run_gain(str(path))["vocm_sample_mv"] == pytest.approx(1e3 * common, abs=1e-3)


def test_output_common_mode_needs_the_supply(tmp_path):
    path = tmp_path / "gain.txt"
    synthetic_run(path, measure.GAIN_TONES_HZ, GAIN_STOP_S)
    waves = measure.read_wrdata(str(path))
    del waves["v(vdd)"]
    write_waves(path, waves)
    with pytest.raises(measure.MeasureError, match="v\\(vdd\\)"):
        measure.run_gain(str(path))


def test_twice_the_gain_reads_six_decibels(tmp_path):
    path = tmp_path / "gain.txt"
    synthetic_run(path, measure.GAIN_TONES_HZ, GAIN_STOP_S, num=2 * REFERENCE.num_z)
    figures = measure.run_gain(str(path))
    for name in ("dev_60k_db", "dev_120k_db", "dev_240k_db"):
        assert figures[name] == pytest.approx(6.0206, abs=0.005)
    assert figures["fn_stop_db"] == pytest.approx(-REFERENCE.gain_db(10e3) - 6.0206, abs=0.02)


@pytest.mark.parametrize("radius, angle, gain", [(0.003, 0.02, 1.012), (-0.003, -0.02, 0.99), (0.0, 0.05, 1.0)])
def test_ring_of_a_moved_filter_does_not_move_the_figures(tmp_path, radius, angle, gain):
    # The record starts 10 us after the tones, inside the slowest ring, so only the fit of the filter's own
    # modes keeps the 10 kHz figure within 0.05 dB of the moved filter's steady state.
    num, den = moved_filter(radius, angle, gain)
    path = tmp_path / "gain.txt"
    synthetic_run(path, measure.GAIN_TONES_HZ, GAIN_STOP_S, num=num, den=den)
    figures = measure.run_gain(str(path))
    true = {f: response_db(num, den, f) for f in measure.GAIN_TONES_HZ}
    assert figures["gain_10k_db"] == pytest.approx(true[10e3], abs=0.05)
    for tone, name in zip(measure.PASS_TONES_HZ, ("dev_60k_db", "dev_120k_db", "dev_240k_db")):
        assert figures[name] == pytest.approx(true[tone] - REFERENCE.gain_db(tone), abs=0.005)
    passband = np.mean([true[f] for f in measure.PASS_TONES_HZ])
    assert figures["atten_10k_db"] == pytest.approx(passband - true[10e3], abs=0.05)


# PASSBAND

PASS_STOP_S = 52.5e-6


def test_passband_reference_reads_zero_deviation(tmp_path):
    path = tmp_path / "passband.txt"
    synthetic_run(path, measure.PASS_TONES_HZ, PASS_STOP_S)
    figures = measure.run_passband(str(path))
    for name in ("dev_60k_db", "dev_120k_db", "dev_240k_db", "dev_worst_db"):
        assert figures[name] == pytest.approx(0.0, abs=0.002)
    assert figures["fit_residual_pct"] < 0.1


@pytest.mark.parametrize("radius, angle, gain", [(0.003, 0.02, 1.012), (-0.003, -0.02, 0.99), (0.0, 0.05, 1.0)])
def test_passband_record_follows_a_moved_filter(tmp_path, radius, angle, gain):
    # 67 samples from 18 us, still inside the slowest ring
    num, den = moved_filter(radius, angle, gain)
    path = tmp_path / "passband.txt"
    synthetic_run(path, measure.PASS_TONES_HZ, PASS_STOP_S, num=num, den=den)
    figures = measure.run_passband(str(path))
    deviations = []
    for tone, name in zip(measure.PASS_TONES_HZ, ("dev_60k_db", "dev_120k_db", "dev_240k_db")):
        deviations.append(response_db(num, den, tone) - REFERENCE.gain_db(tone))
        assert figures[name] == pytest.approx(deviations[-1], abs=0.005)
    assert figures["dev_worst_db"] == pytest.approx(max(abs(value) for value in deviations), abs=0.005)


def test_passband_with_twice_the_gain_reads_six_decibels(tmp_path):
    path = tmp_path / "passband.txt"
    synthetic_run(path, measure.PASS_TONES_HZ, PASS_STOP_S, num=2 * REFERENCE.num_z)
    figures = measure.run_passband(str(path))
    for name in ("dev_60k_db", "dev_120k_db", "dev_240k_db"):
        assert figures[name] == pytest.approx(6.0206, abs=0.005)


def test_passband_record_cut_short_fails(tmp_path):
    path = tmp_path / "passband.txt"
    synthetic_run(path, measure.PASS_TONES_HZ, 45e-6)
    with pytest.raises(measure.MeasureError, match="record too short"):
        measure.run_passband(str(path))


def test_passband_needs_every_passband_tone():
    with pytest.raises(measure.MeasureError, match="120000"):
        measure.passband_figures({60e3: -0.3, 240e3: -0.1}, {60e3: -0.3, 120e3: -0.3, 240e3: -0.1})


def test_attenuation_is_taken_from_the_measured_passband():
    reference = {10e3: -38.6, 60e3: -0.34, 120e3: -0.36, 240e3: -0.11}
    measured = {10e3: -38.0, 60e3: -0.04, 120e3: -0.26, 240e3: -0.31}
    figures = measure.gain_figures(measured, reference)
    assert figures["atten_10k_db"] == pytest.approx(38.0 + (-0.04 - 0.26 - 0.31) / 3)
    assert figures["dev_60k_db"] == pytest.approx(0.30)
    assert figures["dev_240k_db"] == pytest.approx(-0.20)
    assert figures["fn_stop_db"] == pytest.approx(38.0)


def test_sampling_uses_the_falling_edge(reference_run):
    waves = measure.read_wrdata(str(reference_run))
    instants, inputs, outputs = measure.sampled_pair(waves, measure.GAIN_SETTLE_S, measure.GAIN_RECORD_S)
    assert np.all(np.abs(outputs - 0.3) > 1e-6)
    rising = measure.falling_edges(waves["time"], VDD - waves["v(p1e)"], VDD / 2)
    wrong = measure.values_at(waves["time"], waves["v(outp)"] - waves["v(outn)"], rising[40:60])
    assert np.allclose(wrong, 0.3)


def test_lost_toggle_fails(tmp_path):
    path = tmp_path / "gain.txt"
    synthetic_run(path, measure.GAIN_TONES_HZ, GAIN_STOP_S, period=2 * measure.PERIOD_S)
    with pytest.raises(measure.MeasureError, match="period"):
        measure.run_gain(str(path))


def test_glitch_in_the_record_fails(reference_run):
    lines = reference_run.read_text().splitlines()
    names = lines[0].split()
    out = names.index("v(outp)")
    for number in range(1, len(lines)):
        fields = lines[number].split()
        if 60e-6 < float(fields[0]) < 61e-6:
            fields[out] = "%.9e" % (float(fields[out]) + 0.2)
            lines[number] = " ".join(fields)
    reference_run.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unexplained"):
        measure.run_gain(str(reference_run))


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst_abs([0.1, -0.4, 0.3]) == -0.4
    assert measure.worst_abs([0.3, -0.4, 0.1]) == -0.4
    assert measure.worst_abs([-0.1, 0.4, -0.3]) == 0.4
    assert measure.worst_abs([-0.3, 0.4, -0.1]) == 0.4


def test_worst_deviation_in_both_orders():
    reference = {tone: 0.0 for tone in measure.GAIN_TONES_HZ}
    first = {10e3: -40.0, 60e3: 0.1, 120e3: -0.45, 240e3: 0.2}
    second = {10e3: -40.0, 60e3: -0.45, 120e3: 0.2, 240e3: 0.1}
    assert measure.gain_figures(first, reference)["dev_worst_db"] == pytest.approx(0.45)
    assert measure.gain_figures(second, reference)["dev_worst_db"] == pytest.approx(0.45)
    assert measure.gain_figures(first, reference)["dev_120k_db"] == pytest.approx(-0.45)


# THD

def test_thd_known_answer_inside_the_ring(tmp_path):
    # a cubic term of 0.02 at 0.3 V peak: third harmonic 0.02 * 0.3^2 / 4 of the fundamental
    path = tmp_path / "thd.txt"
    synthetic_run(path, (measure.THD_TONE_HZ,), 70e-6, amplitude=0.3, distortion=0.2)
    figures = measure.run_thd(str(path))
    level = 10 ** (REFERENCE.gain_db(measure.THD_TONE_HZ) / 20) * 0.3
    expected = 20 * math.log10(0.2 * level ** 2 / 4 / (1 + 0.75 * 0.2 * level ** 2))
    assert figures["thd_db"] == pytest.approx(expected, abs=0.1)
    doubled = tmp_path / "thd2.txt"
    synthetic_run(doubled, (measure.THD_TONE_HZ,), 70e-6, amplitude=0.3, distortion=0.4)
    assert measure.run_thd(str(doubled))["thd_db"] == pytest.approx(expected + 6.0, abs=0.2)


def test_thd_at_the_passband_edge_known_answer(tmp_path):
    path = tmp_path / "thd40.txt"
    synthetic_run(path, (measure.THD_EDGE_TONE_HZ,), 110e-6, amplitude=0.3, distortion=0.2)
    figures = measure.run_thd_edge(str(path))
    level = 10 ** (REFERENCE.gain_db(measure.THD_EDGE_TONE_HZ) / 20) * 0.3
    expected = 20 * math.log10(0.2 * level ** 2 / 4 / (1 + 0.75 * 0.2 * level ** 2))
    assert figures["thd_db"] == pytest.approx(expected, abs=0.1)
    clean = tmp_path / "clean40.txt"
    synthetic_run(clean, (measure.THD_EDGE_TONE_HZ,), 110e-6, amplitude=0.3)
    assert measure.run_thd_edge(str(clean))["thd_db"] < expected - 40


@pytest.mark.parametrize("tone, settle, record", [
    (measure.THD_TONE_HZ, measure.THD_SETTLE_S, measure.THD_RECORD_S),
    (measure.THD_EDGE_TONE_HZ, measure.THD_EDGE_SETTLE_S, measure.THD_EDGE_RECORD_S)])
def test_thd_records_hold_whole_periods(tone, settle, record):
    assert tone * record == pytest.approx(round(tone * record)) and round(tone * record) >= 2
    assert record / measure.PERIOD_S == pytest.approx(round(record / measure.PERIOD_S))


def test_harmonic_above_nyquist_fails():
    instants = np.arange(100) * measure.PERIOD_S
    with pytest.raises(measure.MeasureError):
        measure.thd_db(instants, np.sin(2 * math.pi * 300e3 * instants), 300e3)


# INPUT HANDLING

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run_gain(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(reference_run):
    lines = reference_run.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    reference_run.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(reference_run))


def test_short_record_fails(tmp_path):
    path = tmp_path / "gain.txt"
    synthetic_run(path, measure.GAIN_TONES_HZ, 100e-6)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.run_gain(str(path))


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "gain.txt"
    write_waves(path, {"time": np.arange(0, 1e-6, 1e-8), "v(p1e)": np.zeros(100)})
    with pytest.raises(measure.MeasureError):
        measure.run_gain(str(path))


def test_main_exits_nonzero_on_missing_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "gain"]) == 1
    assert measure.main(["measure.py"]) == 2


def test_analysis_time_read_and_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 10\nTotal analysis time (seconds) = 312.5\n")
    assert measure.analysis_seconds(str(log)) == 312.5
    log.write_text("No. of Data Rows : 10\n")
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds(str(log))


def test_overload_reads_the_recovered_record(tmp_path):
    path = tmp_path / "overload.txt"
    synthetic_run(path, (measure.THD_TONE_HZ,), 100e-6, amplitude=0.3, distortion=0.2)
    figures = measure.run_overload(str(path))
    level = 10 ** (REFERENCE.gain_db(measure.THD_TONE_HZ) / 20) * 0.3
    expanded = 20 * math.log10(1 + 0.75 * 0.2 * level ** 2)   # the cubic term's share of the fundamental
    assert figures["dev_100k_db"] == pytest.approx(expanded, abs=0.02)
    assert figures["thd_db"] == pytest.approx(measure.run_thd(str(path))["thd_db"], abs=0.2)
    short = tmp_path / "short.txt"
    synthetic_run(short, (measure.THD_TONE_HZ,), 90e-6, amplitude=0.3)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.run_overload(str(short))
