import math
from dataclasses import dataclass

import numpy as np
from scipy.ndimage import correlate1d
from scipy.signal import oaconvolve
from scipy.special import ndtr

from .corner import as_corner
from .pam4 import LEVELS, SLICERS, prbs7_symbols

TARGET_BER = 1e-12
NOISE_V_RMS = 1e-3
JITTER_S_RMS = 0.5e-12
LAUNCH_VPPD = 0.8
PHASES_PER_UI = 128
NOISE_SPAN_SIGMA = 8          # Gaussian tails beyond this are below 1e-15
ISI_BINS_PER_SIGMA = 20
OUTPUT_BINS_PER_SIGMA = 10
MAX_ISI_BINS = 1 << 16
PRBS7_MEAN_LEVEL = float(prbs7_symbols().mean())    # 3/127


def level_step_v(launch_vppd):
    """Launched volts per unit of level (V): the levels +-3 span launch_vppd."""
    return launch_vppd / 6


@dataclass
class StatisticalEye:
    """BER of each slicer against its threshold and the sampling instant."""
    code: int
    times_s: np.ndarray         # sampling instants after the launch of the decided symbol
    voltages_v: np.ndarray      # thresholds at the slicer input
    ber: np.ndarray             # (slicer, time, threshold)
    level_means_v: np.ndarray   # (level, time)
    baseline_v: np.ndarray      # (time,) removed at the slicer input
    noise_v_rms: float
    jitter_s_rms: float
    launch_vppd: float
    mean_level: float
    band_v: float
    aperture_width_s: float

    @property
    def assumptions(self):
        return (f"model estimate, CTLE code {self.code}, PAM4 at {1e3 * self.launch_vppd:.0f} mVppd, "
                f"{1e3 * self.noise_v_rms:.3f} mV rms noise, {1e12 * self.jitter_s_rms:.2f} ps rms jitter, "
                f"couplings settled on a mean level of {self.mean_level:.4f}, pulse averaged over "
                f"{1e12 * self.aperture_width_s:.2f} ps of aperture, half of a {1e3 * self.band_v:.2f} mV "
                f"decision band against the previous decision")


# CURSORS

def peak_time_s(corner, code):
    """Time of the decided pulse's peak after the launch (s), the middle of a flat top."""
    pulse = corner.decided_pulses[code]
    top = pulse >= pulse.max() - 1e-9 * abs(pulse.max())
    first = int(np.argmax(top))
    last = first
    while last + 1 < pulse.size and top[last + 1]:
        last += 1
    return 0.5 * (first + last) * corner.sample_step_s


def sampling_times_s(corner, code, phases_per_ui, margin_s):
    """Sampling instants over one UI centred on the pulse peak, with margin_s added each side.

    Returns the instants and the count of added instants on each side.
    """
    step_s = corner.unit_interval_s / phases_per_ui
    extra = int(math.ceil(margin_s / step_s))
    index = np.arange(-(phases_per_ui // 2) - extra, phases_per_ui - phases_per_ui // 2 + extra)
    return peak_time_s(corner, code) + index * step_s, extra


def cursors_v(corner, code, times_s, launch_vppd, averaged=True):
    """Cursors a p(t + k UI) at each sampling instant t (V per unit of level).

    Returns the cursors (time, k) and the column of the main cursor k = 0. Column j holds
    the symbol launched j - main UI before the decided one. The pulse is taken through the
    slicer's own response and averaged over its aperture, or sampled at the slicer input at
    the instant itself when averaged is false.
    """
    ui = corner.unit_interval_s
    span_s = corner.pulses.shape[1] * corner.sample_step_s
    times_s = np.asarray(times_s, dtype=float)
    before = int(math.floor(times_s.max() / ui))
    after = int(math.ceil((span_s - times_s.min()) / ui))
    k = np.arange(-before, after + 1)
    pulse = corner.sampled_pulse if averaged else corner.pulse_at
    cursors = level_step_v(launch_vppd) * pulse(code, times_s[:, None] + k[None, :] * ui)
    return cursors, before


def baseline_v(cursors, mean_level=PRBS7_MEAN_LEVEL):
    """Couplings' baseline at the slicer input: the launched mean level through the sum of the cursors (V)."""
    return mean_level * np.sum(cursors, axis=-1)


# PER-CURSOR DISTRIBUTIONS

def isi_pdf(cursors, bin_v, bins):
    """Distribution of sum_k L_k c_k over independent equiprobable levels, on bins centred on zero.

    Each cursor's four deltas at L c_k are split between the two nearest bins, which keeps
    every mean and adds at most bin_v / 2 rms per cursor.
    """
    pdf = np.zeros(bins)
    pdf[bins // 2] = 1.0
    spread = np.empty(bins)
    for cursor in cursors:
        if cursor == 0.0:
            continue
        spread[:] = 0.0
        for level in LEVELS:
            shift = level * cursor / bin_v
            whole = int(math.floor(shift))
            part = shift - whole
            for offset, weight in ((whole, 0.25 * (1.0 - part)), (whole + 1, 0.25 * part)):
                if offset >= 0:
                    spread[offset:] += weight * pdf[:bins - offset]
                else:
                    spread[:offset] += weight * pdf[-offset:]
        pdf, spread = spread, pdf
    return pdf


def rebinned(values_v, weights, low_v, bin_v, bins):
    """Histogram of weighted values on bins of bin_v from low_v, each split between two bins."""
    position = (values_v - low_v) / bin_v
    whole = np.floor(position).astype(np.int64)
    part = position - whole
    if whole.min() < 0 or whole.max() >= bins - 1:
        raise ValueError(f"values from {values_v.min():.4g} to {values_v.max():.4g} V fall off the grid")
    histogram = np.bincount(whole.ravel(), (weights * (1 - part)).ravel(), bins)
    return histogram + np.bincount(whole.ravel() + 1, (weights * part).ravel(), bins)


def gaussian_kernel(sigma, step, span_sigma=NOISE_SPAN_SIGMA):
    """Probabilities of a Gaussian of sigma in bins of step, out to span_sigma."""
    if sigma == 0:
        return np.ones(1)
    half = int(math.ceil(span_sigma * sigma / step))
    edges = (np.arange(-half, half + 2) - 0.5) * step / sigma
    return np.diff(ndtr(edges))


def with_jitter(pdf, extra, jitter_s_rms, step_s):
    """Eye averaged over a Gaussian sampling instant: every cursor moves together.

    pdf is (level, time, voltage) over the central instants and extra instants either side.
    """
    kernel = gaussian_kernel(jitter_s_rms, step_s)
    half = kernel.size // 2
    if half > extra:
        raise ValueError(f"jitter of {jitter_s_rms:.3g} s needs {half} extra instants, {extra} computed")
    return correlate1d(pdf, kernel, axis=1, mode="constant")[:, extra:pdf.shape[1] - extra]


def with_noise(pdf, noise_v_rms, bin_v):
    """PDF along its last axis convolved with Gaussian noise, the grid kept.

    The kernel spans about 160 bins, so the convolution goes through the FFT, whose
    rounding (near 1e-16 of the peak) lies far below the tails at the target BER.
    """
    kernel = gaussian_kernel(noise_v_rms, bin_v)
    return oaconvolve(pdf, kernel.reshape((1,) * (pdf.ndim - 1) + (-1,)), mode="same", axes=-1)


def slicer_ber(level_pdf, slicers=range(SLICERS)):
    """BER of each of the slicers at the upper edge of each bin, from the PDF of each sent level.

    Slicer s errs when a level at or below s lands above its threshold or one above s lands
    below it; each level is sent a quarter of the time. Each tail is summed from its own
    end, so that a small tail keeps its precision.
    """
    lower_tail = np.cumsum(level_pdf, axis=-1)
    upper_tail = np.cumsum(level_pdf[..., ::-1], axis=-1)[..., ::-1] - level_pdf
    upper_tail = np.maximum(upper_tail, 0.0)
    return np.stack([0.25 * (upper_tail[:s + 1].sum(axis=0) + lower_tail[s + 1:].sum(axis=0))
                     for s in slicers])


def shifted(pdf, shift_v, bin_v):
    """PDF on bins centred on zero moved by shift_v, each bin split between two."""
    position = shift_v / bin_v
    whole = int(math.floor(position))
    part = position - whole
    if abs(whole) + 1 >= pdf.size:
        raise ValueError(f"a shift of {shift_v:.4g} V leaves the grid")
    moved = np.zeros_like(pdf)
    for offset, weight in ((whole, 1.0 - part), (whole + 1, part)):
        if offset >= 0:
            moved[offset:] += weight * pdf[:pdf.size - offset]
        else:
            moved[:offset] += weight * pdf[-offset:]
    return moved


# THE EYE

def statistical_eye(params, code, noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS,
                    launch_vppd=LAUNCH_VPPD, phases_per_ui=PHASES_PER_UI, mean_level=PRBS7_MEAN_LEVEL):
    """Statistical eye of PAM4 through the pulse of a CTLE code.

    The pulse is averaged over the slicer's aperture. At each sampling instant the
    distribution of the cursors other than the main one and the previous symbol's is
    convolved from their per-cursor distributions. Each of the four main levels adds its
    main cursor and each previous level its own cursor, the couplings' baseline is taken
    off, and the sum goes through the CTLE's DC curve. Jitter makes the sampling instant
    Gaussian about its nominal value, every cursor moving with it, so the eye is a weighted
    mean of its neighbours in time. Gaussian noise is convolved in last.

    The flip-flop's decision band enters as an offset of half the band against the
    previous decision, which is taken as the correct decision of the previous symbol, as
    it is at the BER of the contours. For slicer s the input after a previous level above
    s is moved up by half the band and after one at or below s down by half the band, so
    the two cases keep the previous symbol's own cursor beside them. The band is read
    without noise, so the noise convolved afterwards is not counted twice.

    The levels are drawn independently with a mean of zero, but the slice receives PRBS7,
    whose mean the couplings hold, so the baseline is mean_level (PRBS7 by default) through
    the pulse's DC gain.
    """
    corner = as_corner(params)
    if code not in range(corner.pulses.shape[0]):
        raise ValueError(f"CTLE code {code} is not 0 to {corner.pulses.shape[0] - 1}")
    if not noise_v_rms > 0:
        raise ValueError(f"noise of {noise_v_rms!r} V rms: the eye needs some noise")
    if not jitter_s_rms >= 0:
        raise ValueError(f"jitter of {jitter_s_rms!r} s rms is negative")
    if not launch_vppd > 0:
        raise ValueError(f"launch of {launch_vppd!r} Vppd is not positive")

    step_s = corner.unit_interval_s / phases_per_ui
    times_s, extra = sampling_times_s(corner, code, phases_per_ui, NOISE_SPAN_SIGMA * jitter_s_rms + step_s)
    cursors, main = cursors_v(corner, code, times_s, launch_vppd)
    main_cursor, previous_cursor = cursors[:, main], cursors[:, main + 1]
    baseline = baseline_v(cursors, mean_level)
    others = np.delete(cursors, main, axis=1)
    rest = np.delete(cursors, [main, main + 1], axis=1)
    rest = rest[:, np.any(rest != 0.0, axis=0)]

    # ISI grid
    isi_span_v = 3 * np.abs(others).sum(axis=1).max() + 4 * noise_v_rms / ISI_BINS_PER_SIGMA
    isi_bin_v = max(noise_v_rms / ISI_BINS_PER_SIGMA, 2 * isi_span_v / MAX_ISI_BINS)
    isi_bins = 2 * int(math.ceil(isi_span_v / isi_bin_v)) + 3
    isi_v = (np.arange(isi_bins) - isi_bins // 2) * isi_bin_v
    isi = np.stack([isi_pdf(row, isi_bin_v, isi_bins) for row in rest])
    after = np.stack([np.stack([shifted(row, level * cursor, isi_bin_v) for row, cursor in zip(isi, previous_cursor)])
                      for level in LEVELS])

    # main levels through the DC curve, each beside each previous level
    linear_v = LEVELS[:, None, None] * main_cursor[None, :, None] + isi_v[None, None, :] - baseline[None, :, None]
    level_v = corner.compressed(linear_v)
    output_bin_v = noise_v_rms / OUTPUT_BINS_PER_SIGMA
    margin_v = (NOISE_SPAN_SIGMA + 2) * noise_v_rms + 0.5 * corner.band_v
    low_v = level_v.min() - margin_v
    bins = int(math.ceil((level_v.max() + margin_v - low_v) / output_bin_v)) + 2
    weights = after.mean(axis=0)
    means_v = (level_v * weights[None]).sum(axis=-1)[:, extra:level_v.shape[1] - extra]

    def level_pdf(parts):
        """Sum of the rebinned levels, each part moved by its voltage and weighted by its ISI."""
        return np.stack([
            np.stack([sum(rebinned(level_v[i, t] + shift_v, part[t], low_v, output_bin_v, bins) for shift_v, part in parts)
                      for t in range(level_v.shape[1])])
            for i in range(level_v.shape[0])])

    def blurred(pdf):
        return with_noise(with_jitter(pdf, extra, jitter_s_rms, step_s), noise_v_rms, output_bin_v)

    if corner.band_v == 0:
        ber = slicer_ber(blurred(level_pdf([(0.0, weights)])))
    else:
        # previous level at or below slicer s: decided 0 before, input moved down
        half_v = 0.5 * corner.band_v
        ber = np.concatenate([
            slicer_ber(blurred(level_pdf([(-half_v, after[:s + 1].sum(axis=0) / LEVELS.size),
                                          (half_v, after[s + 1:].sum(axis=0) / LEVELS.size)])), [s])
            for s in range(SLICERS)])

    return StatisticalEye(
        code=code,
        times_s=times_s[extra:times_s.size - extra],
        voltages_v=low_v + (np.arange(bins) + 0.5) * output_bin_v,
        ber=ber,
        level_means_v=means_v,
        baseline_v=baseline[extra:baseline.size - extra],
        noise_v_rms=noise_v_rms,
        jitter_s_rms=jitter_s_rms,
        launch_vppd=launch_vppd,
        mean_level=mean_level,
        band_v=corner.band_v,
        aperture_width_s=corner.aperture_width_s,
    )


# CONTOURS

def log_ber(ber):
    return np.log10(np.maximum(ber, 1e-300))


def run_below(values, limit, index):
    """Edges of the run of values at or below limit that contains index, in fractional indices.

    The edges are interpolated linearly between the last sample inside and the first outside;
    a run that reaches the end of the array ends there. None if values[index] exceeds limit.
    """
    if values[index] > limit:
        return None
    above = np.flatnonzero(values > limit)
    before, after = above[above < index], above[above > index]
    low = before[-1] + 1 if before.size else 0
    high = after[0] - 1 if after.size else values.size - 1
    left, right = float(low), float(high)
    if low > 0:
        left = low - (limit - values[low]) / (values[low - 1] - values[low])
    if high < values.size - 1:
        right = high + (limit - values[high]) / (values[high + 1] - values[high])
    return left, right


def sub_eye(eye, slicer, time_index, target_ber=TARGET_BER):
    """Height and centre (V) of one slicer's sub-eye at the target BER contour.

    The sub-eye is the run of thresholds at or below the target that holds the lowest BER
    between the means of the two levels the slicer separates. A closed sub-eye has height
    zero and its centre at that lowest BER.
    """
    voltages = eye.voltages_v
    bin_v = voltages[1] - voltages[0]
    below, above = eye.level_means_v[slicer, time_index], eye.level_means_v[slicer + 1, time_index]
    inside = (voltages >= below) & (voltages <= above)
    if not np.any(inside):
        return dict(height_v=0.0, centre_v=0.5 * (below + above))
    logs = log_ber(eye.ber[slicer, time_index])
    candidates = np.flatnonzero(inside)
    lowest = candidates[np.argmin(logs[candidates])]
    edges = run_below(logs, math.log10(target_ber), lowest)
    if edges is None:
        return dict(height_v=0.0, centre_v=float(voltages[lowest]))
    bottom, top = voltages[0] + edges[0] * bin_v, voltages[0] + edges[1] * bin_v
    return dict(height_v=float(top - bottom), centre_v=float(0.5 * (top + bottom)))


def sub_eyes(eye, time_index, target_ber=TARGET_BER):
    return [sub_eye(eye, s, time_index, target_ber) for s in range(SLICERS)]


def smallest_sub_eye(eyes):
    """Index and entry of the sub-eye of least height."""
    index = min(range(len(eyes)), key=lambda s: eyes[s]["height_v"])
    return index, eyes[index]


def threshold_error_pct(thresholds_v, eyes):
    """Worst |threshold - centre| / height over the slicers, in %; a closed sub-eye gives inf."""
    if len(thresholds_v) != len(eyes):
        raise ValueError(f"{len(thresholds_v)} thresholds for {len(eyes)} sub-eyes")
    errors = []
    for threshold, entry in zip(thresholds_v, eyes):
        distance = abs(threshold - entry["centre_v"])
        errors.append(100 * distance / entry["height_v"] if entry["height_v"] > 0 else math.inf)
    return max(errors)


def smallest_heights_v(eye, target_ber=TARGET_BER):
    """Smallest sub-eye at each sampling instant (V)."""
    return np.array([smallest_sub_eye(sub_eyes(eye, t, target_ber))[1]["height_v"]
                     for t in range(eye.times_s.size)])


def best_time_index(eye, target_ber=TARGET_BER):
    """Sampling instant with the largest smallest sub-eye, at the middle of a flat top."""
    heights = smallest_heights_v(eye, target_ber)
    best = heights.max()
    if best <= 0:
        raise ValueError(f"every sub-eye closes at {target_ber:g} ({eye.assumptions})")
    top = np.flatnonzero(heights >= best - 1e-9)
    first = top[0]
    last = first
    while last + 1 < heights.size and heights[last + 1] >= best - 1e-9:
        last += 1
    return (first + last) // 2


def ber_at_thresholds(eye, thresholds_v):
    """BER of each slicer at its own threshold, at every sampling instant (slicer, time)."""
    if len(thresholds_v) != SLICERS:
        raise ValueError(f"{len(thresholds_v)} thresholds, {SLICERS} needed")
    low, high = eye.voltages_v[0], eye.voltages_v[-1]
    result = []
    for s, threshold in enumerate(thresholds_v):
        if not low <= threshold <= high:
            raise ValueError(f"threshold {threshold:.4g} V of slicer {s} lies outside {low:.4g} to {high:.4g} V")
        logs = log_ber(eye.ber[s])
        result.append(10 ** np.array([np.interp(threshold, eye.voltages_v, row) for row in logs]))
    return np.stack(result)


def phase_window_ui(eye, thresholds_v, target_ber=TARGET_BER):
    """Widest run of sampling instants at which every slicer stays at or below the target (UI).

    The instants span one UI around the pulse peak, so the window can't exceed 1 UI.
    """
    worst = log_ber(ber_at_thresholds(eye, thresholds_v)).max(axis=0)
    limit = math.log10(target_ber)
    widest = 0.0
    t = 0
    while t < worst.size:
        edges = run_below(worst, limit, t)
        if edges is None:
            t += 1
            continue
        widest = max(widest, edges[1] - edges[0])
        t = int(math.floor(edges[1])) + 1
    return widest / eye.times_s.size


def eye_phase(eye, target_ber=TARGET_BER):
    """Phase window (UI) and best sampling instant (s) of an eye.

    The window has each threshold at its sub-eye centre at the best instant. An eye whose
    sub-eyes are all closed has a window of zero and no instant (None).
    """
    if smallest_heights_v(eye, target_ber).max() <= 0:
        return 0.0, None
    best = best_time_index(eye, target_ber)
    thresholds = [entry["centre_v"] for entry in sub_eyes(eye, best, target_ber)]
    return phase_window_ui(eye, thresholds, target_ber), float(eye.times_s[best])


def code_phase(params, code, noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS,
               launch_vppd=LAUNCH_VPPD, target_ber=TARGET_BER):
    """Phase window (UI) and best sampling instant (s) of a code, both from one eye.

    A code whose sub-eyes are all closed has a window of zero and is sampled at the pulse
    peak.
    """
    eye = statistical_eye(params, code, noise_v_rms, jitter_s_rms, launch_vppd)
    window, time_s = eye_phase(eye, target_ber)
    if time_s is None:
        return 0.0, peak_time_s(as_corner(params), code)
    return window, time_s


def centred_phase_window_ui(params, code, noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS,
                            launch_vppd=LAUNCH_VPPD, target_ber=TARGET_BER):
    """Phase window of a code's eye with each threshold at its sub-eye centre at the best instant (UI)."""
    return code_phase(params, code, noise_v_rms, jitter_s_rms, launch_vppd, target_ber)[0]


def widest_window_code(windows_ui, digits=4):
    """CTLE code of the widest phase window; windows equal to digits decimals go to the higher code."""
    rounded = [round(window, digits) for window in windows_ui]
    widest = max(rounded)
    if not widest > 0:
        raise ValueError(f"no CTLE code opens a phase window: {', '.join(f'{w:.{digits}f}' for w in rounded)} UI")
    return max(code for code, window in enumerate(rounded) if window == widest)


# DETERMINISTIC PRBS7 EYE

def prbs7_samples_v(params, code, time_s, launch_vppd=LAUNCH_VPPD):
    """Noiseless slicer-input samples of periodic PRBS7 PAM4 and the level of each.

    The board couplings are settled, so the pattern's mean is removed as the statistical
    eye's baseline. The pulse is taken at the instant itself, as the lane reads its
    waveform at the slicer input, not averaged over the aperture.
    """
    corner = as_corner(params)
    levels = prbs7_symbols()
    cursors, main = cursors_v(corner, code, [time_s], launch_vppd, averaged=False)
    cursors = cursors[0]
    period = levels.size
    linear_v = np.zeros(period)
    for column, cursor in enumerate(cursors):
        linear_v += cursor * np.roll(levels, column - main)
    linear_v -= baseline_v(cursors)
    return corner.compressed(linear_v), levels


def deterministic_sub_eyes(samples_v, levels):
    """Height and centre of each sub-eye: lowest sample of the level above less the highest below."""
    eyes = []
    for lower, upper in zip(LEVELS[:-1], LEVELS[1:]):
        if not np.any(levels == lower) or not np.any(levels == upper):
            raise ValueError(f"no sample of level {lower} or {upper}")
        top, bottom = samples_v[levels == upper].min(), samples_v[levels == lower].max()
        eyes.append(dict(height_v=float(top - bottom), centre_v=float(0.5 * (top + bottom))))
    return eyes


def prbs7_sub_eyes(params, code, time_s, launch_vppd=LAUNCH_VPPD):
    return deterministic_sub_eyes(*prbs7_samples_v(params, code, time_s, launch_vppd))


def model_error_pct(model_v, transistor_v):
    """100 |model - transistor| / transistor, on the smallest sub-eye."""
    if not transistor_v > 0:
        raise ValueError(f"transistor sub-eye of {transistor_v!r} V is not open")
    return 100 * abs(model_v - transistor_v) / transistor_v


# CLOCK

def clock_pad_phase_s(params, sampling_time_s):
    """Where the pad clock must cross rising, within the UI, so that the slicers sample
    sampling_time_s after a symbol's launch edge starts at the transmitter."""
    corner = as_corner(params)
    return (sampling_time_s - corner.aperture_s - corner.clock_path_delay_s) % corner.unit_interval_s


def clock_source_phase_s(params, sampling_time_s):
    """The same for the bench clock source, ahead of the pad clock by its own delay."""
    corner = as_corner(params)
    return (clock_pad_phase_s(corner, sampling_time_s) - corner.clock_source_delay_s) % corner.unit_interval_s


def best_sampling_time_s(params, code, noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS,
                         launch_vppd=LAUNCH_VPPD):
    """Best sampling instant of a code's eye, or the pulse peak where every sub-eye is closed."""
    return code_phase(params, code, noise_v_rms, jitter_s_rms, launch_vppd)[1]
