import textwrap

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import stateye  # noqa: E402

FLOOR_LOG_BER = -16


def plot_eye(eye, path, thresholds_v, time_index, target_ber=stateye.TARGET_BER):
    """Statistical eye and bathtub of the three slicers, written as a small PNG."""
    ui = eye.times_s.size * (eye.times_s[1] - eye.times_s[0])
    phase_ui = (eye.times_s - eye.times_s[time_index]) / ui
    worst = np.log10(np.maximum(eye.ber.min(axis=0), 10.0 ** FLOOR_LOG_BER))
    level = np.log10(target_ber)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, layout="constrained",
                                         gridspec_kw=dict(width_ratios=[3, 2]))

    # EYE
    extent = [phase_ui[0], phase_ui[-1], 1e3 * eye.voltages_v[0], 1e3 * eye.voltages_v[-1]]
    image = left.imshow(worst.T, origin="lower", aspect="auto", extent=extent, cmap="viridis",
                        vmin=FLOOR_LOG_BER, vmax=0)
    left.contour(phase_ui, 1e3 * eye.voltages_v, worst.T, levels=[level], colors="white", linewidths=0.8)
    for threshold in thresholds_v:
        left.axhline(1e3 * threshold, color="red", linewidth=0.6, linestyle="--")
    left.axvline(0.0, color="red", linewidth=0.6)
    left.set_xlabel("sampling instant from the chosen one (UI)")
    left.set_ylabel("slicer input (mV)")
    figure.colorbar(image, ax=left, label="log10 BER")

    # BATHTUB
    bathtub = np.log10(np.maximum(stateye.ber_at_thresholds(eye, thresholds_v), 10.0 ** FLOOR_LOG_BER))
    for s, row in enumerate(bathtub):
        right.plot(phase_ui, row, linewidth=1.0, label=f"slicer {s}")
    right.axhline(level, color="black", linewidth=0.6, linestyle=":")
    right.set_ylim(FLOOR_LOG_BER, 0)
    right.set_xlabel("sampling instant from the chosen one (UI)")
    right.set_ylabel("log10 BER at the threshold")
    right.legend(fontsize=7, loc="lower right")

    title = f"{eye.assumptions}, white contour at BER {target_ber:g}"
    figure.suptitle(textwrap.fill(title, 120), fontsize=7)
    figure.savefig(path)
    plt.close(figure)
