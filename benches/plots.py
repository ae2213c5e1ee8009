import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PASS_ROWS = {60e3: "passband_60k", 120e3: "passband_120k", 240e3: "passband_240k"}


class PlotError(Exception):
    pass


# READING A SIGN-OFF RUN

def spec_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError("%s: no such file" % path)
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except (KeyError, ValueError):
                raise PlotError("%s: unreadable row %r" % (path, row)) from None
    return values


def model_response(run):
    path = os.path.join(run, "spec", "model", "tt", "model_response.csv")
    if not os.path.isfile(path):
        raise PlotError("%s: no such file" % path)
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2 or not np.all(np.isfinite(data["model_db"])):
        raise PlotError("%s: no usable response" % path)
    return data


def noise_shares(run, corner):
    """Each contribution at y in uVrms, from the noise bench's printed lines."""
    path = os.path.join(run, "spec", "noise", corner, "command.log")
    if not os.path.isfile(path):
        raise PlotError("%s: no such file" % path)
    shares = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            ktc = re.match(r"^kT/C of (\S+): ([\d.]+) uVrms at y$", line)
            ota = re.match(r"^(\S+) in (p\d): .* ([\d.]+) uVrms at y$", line)
            if ktc:
                shares["kT/C " + ktc.group(1)] = float(ktc.group(2))
            elif ota:
                shares["OTA %s %s" % (ota.group(1), ota.group(2))] = float(ota.group(3))
    if not shares:
        raise PlotError("%s: no contribution found" % path)
    return shares


# PLOTS

def plot_response(run, target):
    values = spec_values(run)
    model = model_response(run)
    reference = measure.REFERENCE
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6.5), sharex=True)
    f = model["frequency_hz"]
    upper.semilogx(f, model["reference_db"], "k-", linewidth=1, label="bilinear reference")
    upper.semilogx(f, model["model_db"], "C0--", linewidth=1, label="error model, tt")
    lower.semilogx(f, model["model_db"] - model["reference_db"], "C0--", linewidth=1, label="error model, tt")
    for index, corner in enumerate(CORNERS):
        tones = [tone for tone, row in PASS_ROWS.items() if (row, corner) in values]
        if len(tones) != len(PASS_ROWS):
            raise PlotError("the run has no passband rows at %s" % corner)
        deviation = np.array([values[(PASS_ROWS[tone], corner)] for tone in tones])
        gains = deviation + reference.gain_db(np.array(tones))
        marker = "C%do" % (index + 1)
        if ("function_stop_corners", corner) in values:
            upper.semilogx([10e3], [-values[("function_stop_corners", corner)]], marker, markersize=4)
        upper.semilogx(tones, gains, marker, markersize=4, label="transistors, %s" % corner)
        lower.semilogx(tones, deviation, marker + "-", markersize=4, linewidth=0.8, label="transistors, %s" % corner)
    upper.set_ylim(-45, 3)
    upper.set_ylabel("gain (dB)")
    upper.legend(fontsize=7, loc="lower right")
    upper.grid(True, which="both", linewidth=0.3)
    lower.axhspan(-0.5, 0.5, color="0.92", zorder=0)
    lower.set_ylim(-0.6, 0.6)
    lower.set_xlim(1e3, 1e6)
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("gain minus reference (dB)")
    lower.legend(fontsize=7, loc="lower left")
    lower.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_thd(run, target):
    figure, axes = plt.subplots(figsize=(7, 3.5))
    orders = (1,) + measure.THD_HARMONICS
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        path = os.path.join(run, "spec", "thd", corner, "thd.txt")
        instants, _, outputs = measure.sampled_pair(measure.read_wrdata(path), measure.THD_SETTLE_S,
                                                    measure.THD_RECORD_S)
        tones = tuple(order * measure.THD_TONE_HZ for order in orders)
        amplitudes, _ = measure.checked_fit(instants, outputs, tones, with_modes=True)
        carrier = abs(amplitudes[tones[0]])
        levels = [20 * np.log10(max(abs(amplitudes[tone]), 1e-12) / carrier) for tone in tones[1:]]
        axes.bar(np.arange(len(levels)) + index * width, np.array(levels) + 140, width, bottom=-140,
                 label=corner)
    axes.set_xticks(np.arange(len(orders) - 1) + 0.4 - width / 2)
    axes.set_xticklabels(["%d x 100 kHz" % order for order in orders[1:]])
    axes.axhline(-50, color="k", linewidth=0.8, linestyle="--")
    axes.set_ylabel("harmonic re fundamental (dBc)")
    axes.set_title("0.6 Vpp differential at 100 kHz, y sampled at p1e", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_noise(run, target):
    shares = {corner: noise_shares(run, corner) for corner in CORNERS}
    names = sorted(shares["tt"], key=lambda name: -shares["tt"][name])
    figure, axes = plt.subplots(figsize=(7, 4.5))
    height = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        axes.barh(np.arange(len(names)) + index * height, [shares[corner].get(name, 0.0) for name in names],
                  height, label=corner)
    axes.set_yticks(np.arange(len(names)) + 0.4 - height / 2)
    axes.set_yticklabels(names, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("contribution at y, 1 kHz to 1 MHz (uVrms, estimate)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, folder = argv[1:]
    try:
        plot_response(run, os.path.join(folder, "response.png"))
        plot_thd(run, os.path.join(folder, "thd_spectrum.png"))
        plot_noise(run, os.path.join(folder, "noise_breakdown.png"))
    except (PlotError, measure.MeasureError) as error:
        print("plots.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
