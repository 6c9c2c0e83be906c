import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 62.5e-12


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if names[:1] != ["time"] or data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"plot_eye: {path} is not a lane waveform table")
    return {name: data[:, k] for k, name in enumerate(names)}


def main():
    if len(sys.argv) != 6:
        raise SystemExit("usage: plot_eye.py TABLE START_S THRESHOLDS_MV TITLE OUT.png")
    path, start, thresholds, title, out = sys.argv[1:]
    table = read_table(path)
    time = table["time"]
    wave = 1e3 * table["ctle"]
    keep = time >= float(start)
    time, wave = time[keep], wave[keep]

    # one trace per pair of unit intervals
    phase = np.mod(time - float(start), 2 * UI)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    for segment_time, segment in zip(np.split(phase, breaks), np.split(wave, breaks)):
        axes.plot(1e12 * segment_time, segment, color="tab:blue", linewidth=0.4, alpha=0.35)
    for threshold in thresholds.split(","):
        axes.axhline(float(threshold), color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("V(eqp, eqn) (mV)")
    axes.set_title(title, fontsize=8)
    axes.set_xlim(0, 2e12 * UI)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
