import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["time_us", "dac0", "dac1", "dac2", "state"]
STATES = ["idle", "trim", "align", "wait", "search", "check", "done", "fail"]


def read_trace(path):
    """Title line, then the codes of each DAC and the sequencer state at every change."""
    with open(path) as handle:
        title = handle.readline()
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not title.startswith("# ") or names != COLUMNS or data.shape[0] < 2 or data.shape[1] != 5:
        raise SystemExit(f"plot_training: {path} is not a training trace")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SystemExit(f"plot_training: {path} goes back in time")
    return title[2:].strip(), {name: data[:, k] for k, name in enumerate(names)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_training.py TRACE OUT.png")
    path, out = sys.argv[1:]
    title, trace = read_trace(path)
    time = trace["time_us"] - trace["time_us"][0]

    figure, (codes, states) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.6), dpi=90,
                                           gridspec_kw={"height_ratios": [3, 1]})
    for name, label in (("dac2", "upper"), ("dac1", "middle"), ("dac0", "lower")):
        codes.step(time, trace[name], where="post", linewidth=0.8, label=label)
    codes.set_ylabel("DAC code")
    codes.set_ylim(0, 300)
    codes.set_yticks([0, 64, 128, 192, 255])
    codes.legend(fontsize=7, loc="upper center", ncol=3, frameon=False)
    codes.set_title(title, fontsize=7)

    states.step(time, trace["state"], where="post", color="black", linewidth=0.8)
    states.set_yticks(range(len(STATES)), STATES, fontsize=6)
    states.set_ylim(-0.5, len(STATES) - 0.5)
    states.set_xlabel("model time (µs)")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_training: {out} from {path} ({title})")


if __name__ == "__main__":
    main()
