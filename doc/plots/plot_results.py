#!/usr/bin/env python3
# Result plots for the datasheet
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_bands(path):
    # Read "code N: LOW to HIGH GHz" lines
    bands = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"code (\d+): ([0-9.]+) to ([0-9.]+) GHz", line)
            if match:
                bands[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if len(bands) < 2:
        sys.exit(f"plot_results: {path} holds {len(bands)} bands, at least 2 expected")
    return bands


def read_wrdata(path, names):
    # Read an ngspice wrdata file with one time column and a header of names
    with open(path) as data:
        header = data.readline().split()
    missing = [name for name in names if name not in header]
    if missing:
        sys.exit(f"plot_results: {path} has no column {', '.join(missing)}")
    table = np.loadtxt(path, skiprows=1)
    return table[:, 0], [table[:, header.index(name)] for name in names]


def rising(time, values, threshold):
    index = np.where((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def plot_bands(bands, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, (low, high) in bands.items():
        axes.plot([code, code], [low, high], color="tab:blue", linewidth=4)
    axes.axhspan(15.65, 16.35, color="tab:orange", alpha=0.2, label="15.65 to 16.35 GHz")
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (GHz), vtune 0.3 to 2.0 V")
    axes.set_title("Oscillator bands, schematic, typical corner, -40 C")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_lock(path, output):
    time, (ref, fb, vtune) = read_wrdata(path, ["v(ref)", "v(fb)", "v(vtune)"])
    threshold = 0.5 * max(ref.max(), fb.max())
    ref_edges = rising(time, ref, threshold)
    fb_edges = rising(time, fb, threshold)
    pairs = [(edge, fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge) for edge in ref_edges]
    edge_time, error = np.array(pairs).T

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    top.plot(edge_time * 1e9, error * 1e12, color="tab:blue")
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, vtune, color="tab:green", linewidth=0.6)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title("Lock from preset at typical, model oscillator")
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_results.py VCO_RUN_LOG SETTLE_DATA OUTPUT_FOLDER")
    vco_log, settle_data, folder = sys.argv[1:]
    print("plot_results: tuning curves")
    plot_bands(read_bands(vco_log), f"{folder}/tuning_curves.png")
    print("plot_results: lock transient")
    plot_lock(settle_data, f"{folder}/lock_transient.png")


if __name__ == "__main__":
    main()
