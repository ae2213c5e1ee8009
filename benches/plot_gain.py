import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main(source, target):
    waves = measure.read_wrdata(source)
    time = measure.column(waves, "time")
    clock = measure.column(waves, measure.SAMPLE_CLOCK)
    instants = measure.falling_edges(time, clock, 0.5 * np.max(clock))
    inputs = measure.values_at(time, measure.differential(waves, "v(srcp)", "v(srcn)"), instants)
    outputs = measure.values_at(time, measure.differential(waves, "v(outp)", "v(outn)"), instants)
    reference = measure.REFERENCE
    expected = signal.lfilter(reference.num_z, reference.den_z, inputs)

    record = measure.sampled_pair(waves, measure.GAIN_SETTLE_S, measure.GAIN_RECORD_S)
    gains, _ = measure.gains_db(*record, measure.GAIN_TONES_HZ)
    measured = [gains[tone] for tone in measure.GAIN_TONES_HZ]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6))
    upper.plot(instants * 1e6, outputs * 1e3, ".", markersize=3, label="transistors, one sample per period")
    upper.plot(instants * 1e6, expected * 1e3, "-", linewidth=0.8, label="bilinear reference")
    upper.axvline(measure.GAIN_SETTLE_S * 1e6, color="grey", linestyle=":")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("differential output (mV)")
    upper.legend(loc="upper right", fontsize=8)

    frequencies = np.geomspace(5e3, 1e6, 400)
    lower.semilogx(frequencies, reference.gain_db(frequencies), label="bilinear reference")
    lower.semilogx(measure.GAIN_TONES_HZ, measured, "o", label="transistors")
    lower.set_ylim(-45, 3)
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("gain (dB)")
    lower.grid(True, which="both", linewidth=0.3)
    lower.legend(loc="lower right", fontsize=8)

    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    figure.savefig(target, dpi=90)
    for tone, gain in zip(measure.GAIN_TONES_HZ, measured):
        print(f"{tone / 1e3:6.0f} kHz  {gain:8.3f} dB  reference {reference.gain_db(tone):8.3f} dB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_gain.py gain.txt plot.png")
    main(sys.argv[1], sys.argv[2])
