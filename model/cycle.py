import math

import numpy as np

from . import stateye
from .corner import DAC_LINES, UNARY_LINES, as_corner
from .pam4 import LEVELS, PRBS7_PERIOD, SLICERS, prbs7_symbols

SYMBOLS_PER_WORD = 128
LINES = 12
CYCLES_PER_WORD = 32
NOISE_V_RMS = 1e-3
JITTER_S_RMS = stateye.JITTER_S_RMS
LINE_MASK = (1 << DAC_LINES) - 1


def lines_of_code(code):
    """The 19 lines that thr_decode drives for a DAC code: u[k] = code[7:4] > k, b = code[3:0]."""
    if code not in range(256):
        raise ValueError(f"DAC code {code!r} is not 0 to 255")
    unary = sum(1 << k for k in range(UNARY_LINES) if code >> 4 > k)
    return unary | (code & 15) << UNARY_LINES


def line_bits(lines):
    """Bits u0..u14, b0..b3 of a 19-bit line word."""
    return (lines >> np.arange(DAC_LINES)) & 1


def band_decisions(input_v, thresholds_v, band_v, previous):
    """Decisions (slicer, symbol) of flip-flops that hold their previous decision inside the band.

    A slicer whose previous decision was 1 keeps deciding 1 down to its threshold less half
    the band, and one whose previous decision was 0 keeps 0 up to the threshold plus half
    the band. previous holds each slicer's decision before the first symbol.
    """
    input_v = np.asarray(input_v, dtype=float)
    high = input_v > thresholds_v + 0.5 * band_v
    if band_v == 0:
        return high.astype(np.uint8)
    decided = high | (input_v <= thresholds_v - 0.5 * band_v)
    if decided.all():
        return high.astype(np.uint8)
    index = np.where(decided, np.arange(input_v.shape[-1]), -1)
    last = np.maximum.accumulate(index, axis=-1)
    held = high[np.arange(high.shape[0])[:, None], np.maximum(last, 0)]
    return np.where(last >= 0, held, np.asarray(previous, dtype=bool)[:, None]).astype(np.uint8)


def word_bits(word):
    """The 384 bits of a word, bit 32 l + n at index [l, n]."""
    raw = np.frombuffer(word.to_bytes(LINES * CYCLES_PER_WORD // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little").reshape(LINES, CYCLES_PER_WORD)


def word_of_decisions(decisions):
    """384-bit word from the thermometer bits (slicer, symbol) of 128 symbols.

    Line out[4s + j] at ck4 cycle n carries slicer s on symbol 4n + j, at bit 32 (4s + j) + n.
    """
    lines = decisions.reshape(SLICERS, CYCLES_PER_WORD, 4).transpose(0, 2, 1).reshape(LINES, CYCLES_PER_WORD)
    return int.from_bytes(np.packbits(lines.ravel(), bitorder="little").tobytes(), "little")


def clock_phase(params, noise_v_rms=stateye.NOISE_V_RMS, jitter_s_rms=stateye.JITTER_S_RMS,
                launch_vppd=stateye.LAUNCH_VPPD):
    """The model's own CTLE code, the phase window of every code and the best sampling
    instant of the chosen code's eye.

    The bench clock holds that one instant whatever code the logic applies, as a clock on a
    card would. Raises ValueError when no code opens a phase window.
    """
    return clock_phase_eyes(params, noise_v_rms, jitter_s_rms, launch_vppd)[:3]


def clock_phase_eyes(params, noise_v_rms=stateye.NOISE_V_RMS, jitter_s_rms=stateye.JITTER_S_RMS,
                     launch_vppd=stateye.LAUNCH_VPPD):
    """clock_phase and the statistical eye of every code, each eye computed once.

    Each code's window and instant are stateye.eye_phase of its eye.
    """
    corner = as_corner(params)
    eyes = [stateye.statistical_eye(corner, code, noise_v_rms, jitter_s_rms, launch_vppd)
            for code in range(corner.pulses.shape[0])]
    phases = [stateye.eye_phase(eye) for eye in eyes]
    windows = [window for window, _ in phases]
    code = stateye.widest_window_code(windows)
    return code, windows, phases[code][1], eyes


class CycleModel:
    """The slice at the word clock: 128 symbols a step, decided by three slicers.

    Each step launches 128 symbols of the far end's pattern, samples the pulse of the CTLE
    code at the sampling instant, removes the couplings' baseline at the DC gain, shrinks
    the input to its residue while trim_short is asserted, and passes the sum through the
    CTLE's DC curve. The pulse is averaged over the slicer's aperture, and each symbol's
    sampling instant moves by its own draw of Gaussian jitter (0.5 ps rms by default),
    every cursor with it. Slicer s decides 1 when that level plus its offset and seeded
    noise exceeds the threshold of its 19 lines, less half the flip-flop's decision band
    after a decision of 1 and plus half the band after a 0. The word is the decisions of
    128 symbols, its boundary `shift` symbols late: word w carries symbols 128 w - shift
    onwards of the decided stream, and the first word starts with `shift` decisions on an
    idle input.

    The couplings start settled on the pattern that the far end sends at the first step,
    as if it had been sending it for long. Every CTLE code is sampled at one instant, unless
    sampling_time_s is given: the best phase of the eye of the code that the model itself
    chooses (clock_phase, 800 mVppd, 1 mV rms noise, 0.5 ps rms jitter). Where no code
    opens a phase window, each code is sampled at its own best phase or pulse peak.
    """

    def __init__(self, params, seed=1, shift=None, launch_vppd=stateye.LAUNCH_VPPD,
                 noise_v_rms=NOISE_V_RMS, sampling_time_s=None, jitter_s_rms=JITTER_S_RMS):
        self.corner = as_corner(params)
        self.rng = np.random.default_rng(seed)
        if shift is None:
            shift = int(self.rng.integers(0, 4))
        if shift not in range(4):
            raise ValueError(f"word boundary shift {shift!r} is not 0 to 3")
        if not launch_vppd >= 0:
            raise ValueError(f"launch of {launch_vppd!r} Vppd is negative")
        if not noise_v_rms >= 0:
            raise ValueError(f"noise of {noise_v_rms!r} V rms is negative")
        if not jitter_s_rms >= 0:
            raise ValueError(f"jitter of {jitter_s_rms!r} s rms is negative")
        self.shift = shift
        self.launch_vppd = launch_vppd
        self.noise_v_rms = noise_v_rms
        self.jitter_s_rms = jitter_s_rms
        self.jitter_s = np.zeros(0)       # sampling instants' offsets of the last symbols decided
        self.slicer_offset_v = self.rng.normal(0.0, self.corner.slicer_offset_sigma_v, SLICERS)
        self.far_end = "idle"
        self.time_s = 0.0
        self.baseline_v = None
        self.sampling_time_s = {}
        if sampling_time_s is not None:
            self.sampling_time_s = {code: float(sampling_time_s) for code in range(self.corner.pulses.shape[0])}
        self._cursors = {}
        self._derivatives = {}
        self._thresholds = {}
        self._history = None
        self._carry = None
        self._previous = np.zeros(SLICERS, dtype=np.uint8)
        self._prbs = prbs7_symbols()
        self._prbs_index = 0
        self._prbs_run = np.tile(self._prbs.astype(float), 3)
        self._filters = {}
        self._curve = None

    # SETTINGS

    @property
    def far_end(self):
        return self._far_end

    @far_end.setter
    def far_end(self, pattern):
        if pattern in ("idle", "prbs7"):
            self._far_end = pattern
        elif (isinstance(pattern, tuple) and len(pattern) == 2 and pattern[0] == "constant"
              and pattern[1] in LEVELS):
            self._far_end = ("constant", int(pattern[1]))
        else:
            raise ValueError(f"far end {pattern!r} is not 'idle', 'prbs7' or ('constant', level in -3 -1 1 3)")

    @property
    def slicer_offset_v(self):
        return self._slicer_offset_v

    @slicer_offset_v.setter
    def slicer_offset_v(self, offsets):
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (SLICERS,) or not np.all(np.isfinite(offsets)):
            raise ValueError(f"slicer offsets {offsets!r} are not three finite voltages")
        self._slicer_offset_v = offsets

    @property
    def level_step_v(self):
        return stateye.level_step_v(self.launch_vppd)

    @property
    def word_time_s(self):
        return SYMBOLS_PER_WORD * self.corner.unit_interval_s

    # SIGNAL

    def cursors(self, ctle_code):
        """Pulse samples p(t_s mod UI + m UI), m = 0, 1, ..., at the code's sampling instant."""
        if ctle_code not in self._cursors:
            if not self.sampling_time_s:
                self.sampling_time_s = self.default_sampling_times_s()
            if ctle_code not in self.sampling_time_s:
                self.sampling_time_s[ctle_code] = stateye.best_sampling_time_s(self.corner, ctle_code)
            ui = self.corner.unit_interval_s
            first = self.sampling_time_s[ctle_code] % ui
            span_s = self.corner.pulses.shape[1] * self.corner.sample_step_s
            count = int(math.ceil((span_s - first) / ui))
            self._cursors[ctle_code] = self.corner.sampled_pulse(ctle_code, first + np.arange(count) * ui)
        return self._cursors[ctle_code]

    def default_sampling_times_s(self):
        try:
            time_s = clock_phase(self.corner)[2]
        except ValueError:
            return {}
        return {code: time_s for code in range(self.corner.pulses.shape[0])}

    def pattern_mean(self):
        if self._far_end == "idle":
            return 0.0
        if self._far_end == "prbs7":
            return float(self._prbs.mean())
        return float(self._far_end[1])

    def launch(self):
        """Levels of the next 128 symbols of the far end."""
        if self._far_end == "idle":
            return np.zeros(SYMBOLS_PER_WORD)
        if self._far_end == "prbs7":
            start = self._prbs_index
            self._prbs_index = (self._prbs_index + SYMBOLS_PER_WORD) % PRBS7_PERIOD
            return self._prbs_run[start:start + SYMBOLS_PER_WORD]
        return np.full(SYMBOLS_PER_WORD, float(self._far_end[1]))

    def thresholds_v(self, lines):
        """Threshold of each slicer from its 19 lines (bit k < 15 = u[k], bit 15 + i = b[i])."""
        try:
            key = tuple(lines)
            hash(key)
        except TypeError as error:
            raise ValueError(f"lines {lines!r} are not three 19-bit words") from error
        if key not in self._thresholds:
            self._thresholds[key] = self.line_thresholds_v(lines)
        return self._thresholds[key]

    def line_thresholds_v(self, lines):
        if len(lines) != SLICERS:
            raise ValueError(f"{len(lines)} line words, {SLICERS} needed")
        thresholds = []
        for s, word in enumerate(lines):
            if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word <= LINE_MASK:
                raise ValueError(f"lines of slicer {s}: {word!r} is not a 19-bit word")
            thresholds.append(self.corner.threshold_v(s, line_bits(int(word))))
        return np.array(thresholds)

    def cursor_derivatives(self, ctle_code):
        """First and second time derivatives of the cursors, from the pulse a sample step either side."""
        if ctle_code not in self._derivatives:
            cursors = self.cursors(ctle_code)
            ui, step_s = self.corner.unit_interval_s, self.corner.sample_step_s
            times_s = self.sampling_time_s[ctle_code] % ui + np.arange(cursors.size) * ui
            early = self.corner.sampled_pulse(ctle_code, times_s - step_s)
            late = self.corner.sampled_pulse(ctle_code, times_s + step_s)
            self._derivatives[ctle_code] = ((late - early) / (2 * step_s),
                                            (late - 2 * cursors + early) / step_s ** 2)
        return self._derivatives[ctle_code]

    def filters(self, ctle_code):
        """Cursors, their slopes and their curvatures, each reversed for a correlation, with their sums."""
        if ctle_code not in self._filters:
            rows = [self.cursors(ctle_code), *self.cursor_derivatives(ctle_code)]
            self._filters[ctle_code] = [(np.ascontiguousarray(row[::-1]), row.sum()) for row in rows]
        return self._filters[ctle_code]

    def slicer_input_v(self, levels, ctle_code, trim_short):
        """Slicer-input levels of the newest samples, one per launched symbol."""
        cursors = self.cursors(ctle_code)
        if self._history is None or self._history.size != cursors.size - 1:
            history = np.zeros(cursors.size - 1)
            if self._history is not None:
                keep = min(history.size, self._history.size)
                history[history.size - keep:] = self._history[self._history.size - keep:]
            self._history = history
        window = np.concatenate([self._history, levels])
        self._history = window[window.size - self._history.size:]
        step_v, baseline_v = self.level_step_v, self.baseline_v
        filters = self.filters(ctle_code)

        def sampled(index):
            reversed_pulse, total = filters[index]
            return step_v * np.correlate(window, reversed_pulse, "valid") - total * baseline_v

        linear_v = sampled(0)
        if self.jitter_s_rms == 0:
            self.jitter_s = np.zeros(levels.size)
        else:
            # Each sample moves with its own instant, to second order in the jitter, so
            # that a sample at the pulse's peak loses through its curvature.
            self.jitter_s = self.jitter_s_rms * self.rng.standard_normal(levels.size)
            linear_v += self.jitter_s * sampled(1) + 0.5 * self.jitter_s ** 2 * sampled(2)
        if trim_short:
            linear_v *= self.corner.trim_residue
        return self.compressed(linear_v)

    def compressed(self, linear_v):
        """The corner's CTLE curve, f(y / g0), by one interpolation.

        The end slopes are carried as two far points, 100 V beyond the sweep, which the
        slicer input never reaches.
        """
        if self._curve is None:
            x, y = self.corner.dc_input_v, self.corner.dc_output_v
            reach = 100.0
            low = y[0] - reach * (y[1] - y[0]) / (x[1] - x[0])
            high = y[-1] + reach * (y[-1] - y[-2]) / (x[-1] - x[-2])
            self._curve = (np.concatenate([[x[0] - reach], x, [x[-1] + reach]]),
                           np.concatenate([[low], y, [high]]), self.corner.ctle_dc_gain)
        x, y, gain = self._curve
        return np.interp(linear_v / gain, x, y)

    def decision_sub_eyes(self, ctle_code, launch_vppd=None):
        """Height and centre (V) of each slicer's noiseless PRBS7 sub-eye as its flip-flop decides.

        Periodic PRBS7 through the code's cursors at its sampling instant, the couplings
        settled, through the CTLE's DC curve. Each sample moves up by half the decision band
        where the previous symbol lies above the slicer and down by half where it lies at or
        below, so an edge whose worst pattern follows a like decision gains the half band.
        """
        if launch_vppd is None:
            launch_vppd = self.launch_vppd
        if not launch_vppd >= 0:
            raise ValueError(f"launch of {launch_vppd!r} Vppd is negative")
        cursors = self.cursors(ctle_code)
        main = int(self.sampling_time_s[ctle_code] // self.corner.unit_interval_s)
        levels = self._prbs.astype(float)
        linear_v = sum(cursor * np.roll(levels, delay) for delay, cursor in enumerate(cursors))
        linear_v = stateye.level_step_v(launch_vppd) * (linear_v - levels.mean() * cursors.sum())
        samples_v = self.compressed(linear_v)
        decided = np.roll(levels, main)
        previous = np.roll(levels, main + 1)
        eyes = []
        for s in range(SLICERS):
            edge = 2 * s - 2
            moved_v = samples_v + 0.5 * self.corner.band_v * np.where(previous > edge, 1.0, -1.0)
            top, bottom = moved_v[decided > edge].min(), moved_v[decided <= edge].max()
            eyes.append(dict(height_v=float(top - bottom), centre_v=float(0.5 * (top + bottom))))
        return eyes

    def settle_baseline(self, levels):
        """Couplings' baseline after one word: the launched mean through a 10 us pole."""
        decay = math.exp(-self.word_time_s / self.corner.coupling_time_constant_s)
        target_v = self.level_step_v * levels.mean()
        self.baseline_v = target_v + (self.baseline_v - target_v) * decay

    # STEP

    def step(self, lines, ctle_code, trim_short):
        """One word clock: returns the 384-bit deserialiser word."""
        if ctle_code not in range(self.corner.pulses.shape[0]):
            raise ValueError(f"CTLE code {ctle_code!r} is not 0 to {self.corner.pulses.shape[0] - 1}")
        if trim_short not in (0, 1, False, True):
            raise ValueError(f"trim_short {trim_short!r} is not 0 or 1")
        thresholds = self.thresholds_v(lines)[:, None]
        if self.baseline_v is None:
            self.baseline_v = self.level_step_v * self.pattern_mean()

        offsets = self._slicer_offset_v[:, None]
        band_v = self.corner.band_v
        if self._carry is None:
            idle = offsets + self.noise_v_rms * self.rng.standard_normal((SLICERS, self.shift))
            self._carry = band_decisions(self.compressed(np.zeros(1)) + idle, thresholds, band_v, self._previous)
            if self.shift:
                self._previous = self._carry[:, -1]

        levels = self.launch()
        signal_v = self.slicer_input_v(levels, ctle_code, bool(trim_short))
        noise_v = self.noise_v_rms * self.rng.standard_normal((SLICERS, SYMBOLS_PER_WORD))
        decisions = band_decisions(signal_v[None, :] + offsets + noise_v, thresholds, band_v, self._previous)
        self._previous = decisions[:, -1]
        self.settle_baseline(levels)

        stream = np.concatenate([self._carry, decisions], axis=1)
        self._carry = stream[:, SYMBOLS_PER_WORD:]
        self.time_s += self.word_time_s
        return word_of_decisions(stream[:, :SYMBOLS_PER_WORD])
