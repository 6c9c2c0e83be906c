import json
import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from . import ngspice
from .pam4 import SLICERS

FORMAT = "islenta-corner-1"
CODES = 4
UNARY_LINES = 15
BINARY_LINES = 4
DAC_LINES = UNARY_LINES + BINARY_LINES
SAMPLES_PER_UI = 64
UNIT_INTERVAL_S = 62.5e-12

# Design values that no block run measures: the offset budget of one slicer, and each
# 100 nF board capacitor against 50 ohm of source and 50 ohm of termination.
SLICER_OFFSET_SIGMA_V = 3e-3
COUPLING_TIME_CONSTANT_S = 100e-9 * 100.0

# The outer level reaches about 0.37 V at the pad; beyond the sweep the curve is extended
# along its end slopes.
DC_SWEEP_SPAN_V = 0.5

# Bench transmitter and the transfer runs
EDGE_S = 12e-12               # 0 to 100 %
MAX_FREQUENCY_STEP_HZ = 100e6   # a window of at least 10 ns
TOP_FREQUENCY_UI = 4          # highest frequency at least four times the symbol rate
SETTLED_FRACTION = 1e-3       # of the peak, for the pulse's end and the window's second half
GRID_TOLERANCE = 1e-3         # of a frequency step

KEYS = ("format", "corner", "generator", "unit_interval_s", "samples_per_ui", "pulse_v_per_v",
        "slicer_response", "trim_residue", "ctle_dc", "aperture_s", "aperture_width_s", "clock_path_delay_s", "clock_source_delay_s",
        "dac", "band_v", "input_noise_v_rms", "slicer_offset_sigma_v", "coupling_time_constant_s")
BAND_LIMIT_V = 0.05            # a band this wide is a failed run, not a flip-flop
SLICER_TAPER_FRACTION = 0.25   # top of the slicer's transfer grid rolled off by a half Hann window
SLICER_SETTLED_FRACTION = 1e-3  # of the response's peak, for the length kept either side
SLICER_DELAY_BAND_HZ = (0.5e9, 2e9)   # where the slicer's delay is read: above the self-heating's
                                      # phase lead, below the data band


@dataclass
class Corner:
    """One corner's parameters as arrays; see load() for the meaning of each."""
    name: str
    unit_interval_s: float
    samples_per_ui: int
    pulses: np.ndarray          # (code, sample), V at the slicer input per launched V
    slicer_response: np.ndarray  # (sample,) odd length, unit sum, its delay at the middle sample
    trim_residue: float
    dc_input_v: np.ndarray
    dc_output_v: np.ndarray
    aperture_s: float
    aperture_width_s: float
    clock_path_delay_s: float
    clock_source_delay_s: float
    dac_off_v: np.ndarray       # (slicer,)
    dac_weight_v: np.ndarray    # (slicer, line): u0..u14, b0..b3
    band_v: float
    input_noise_v_rms: float
    slicer_offset_sigma_v: float
    coupling_time_constant_s: float

    @property
    def sample_step_s(self):
        return self.unit_interval_s / self.samples_per_ui

    @cached_property
    def ctle_dc_gain(self):
        """Small-signal slope of the CTLE's DC curve at zero input (V/V)."""
        near = np.abs(self.dc_input_v) <= 0.02
        return float(np.polyfit(self.dc_input_v[near], self.dc_output_v[near], 1)[0])

    def interpolated(self, samples, time_s):
        """Samples on the pulse grid at times after the launch, zero outside their span."""
        position = np.asarray(time_s) / self.sample_step_s
        return np.interp(position, np.arange(samples.size), samples, left=0.0, right=0.0)

    def pulse_at(self, code, time_s):
        """Pulse of a CTLE code at times after the launch, zero outside the stored span."""
        return self.interpolated(self.pulses[code], time_s)

    @cached_property
    def decided_pulses(self):
        """Each pulse through the slicer's own response (V/V): what its flip-flop decides on.

        The response's delay sits at its middle sample and is taken off, because the
        aperture run already places the sampling instant against the slicer input.
        """
        half = self.slicer_response.size // 2
        return np.stack([np.convolve(pulse, self.slicer_response)[half:half + pulse.size] for pulse in self.pulses])

    def decided_at(self, code, time_s):
        """Decided pulse of a CTLE code at times after the launch, zero outside the stored span."""
        return self.interpolated(self.decided_pulses[code], time_s)

    @cached_property
    def pulse_integrals(self):
        """Running integral of each decided pulse, piecewise linear between samples (V/V times samples)."""
        pulses = self.decided_pulses
        steps = 0.5 * (pulses[:, 1:] + pulses[:, :-1])
        return np.concatenate([np.zeros((pulses.shape[0], 1)), np.cumsum(steps, axis=1)], axis=1)

    def pulse_integral(self, code, position):
        """Integral of a decided pulse from its first sample to a position in samples, exact for the linear interpolation."""
        samples, integral = self.decided_pulses[code], self.pulse_integrals[code]
        position = np.clip(np.asarray(position, dtype=float), 0.0, samples.size - 1)
        whole = np.minimum(np.floor(position).astype(np.int64), samples.size - 2)
        part = position - whole
        slope = samples[whole + 1] - samples[whole]
        return integral[whole] + part * (samples[whole] + 0.5 * part * slope)

    def sampled_pulse(self, code, time_s):
        """Pulse as the slicer samples it at each instant: the decided pulse's mean over the aperture centred there (V/V)."""
        if self.aperture_width_s == 0:
            return self.decided_at(code, time_s)
        half = 0.5 * self.aperture_width_s / self.sample_step_s
        position = np.asarray(time_s, dtype=float) / self.sample_step_s
        change = self.pulse_integral(code, position + half) - self.pulse_integral(code, position - half)
        return change / (2 * half)

    def ctle_curve(self, input_v):
        """CTLE output for a DC input, extended past the sweep along its end slopes."""
        x, y = self.dc_input_v, self.dc_output_v
        input_v = np.asarray(input_v, dtype=float)
        output = np.interp(input_v, x, y)
        low_slope = (y[1] - y[0]) / (x[1] - x[0])
        high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
        output = np.where(input_v < x[0], y[0] + low_slope * (input_v - x[0]), output)
        return np.where(input_v > x[-1], y[-1] + high_slope * (input_v - x[-1]), output)

    def compressed(self, linear_v):
        """Slicer-input level of a linear sum, through the CTLE's DC curve: f(y / g0)."""
        return self.ctle_curve(np.asarray(linear_v) / self.ctle_dc_gain)

    def threshold_v(self, slicer, line_bits):
        """Threshold of a slicer for its 19 DAC lines (bits u0..u14, b0..b3), V at the slicer input."""
        return self.dac_off_v[slicer] + np.asarray(line_bits) @ self.dac_weight_v[slicer]


# LOADING

def fail(source, key, message):
    raise ValueError(f"{source}: {key}: {message}")


def finite_list(source, key, value, length=None, minimum_length=1):
    if not isinstance(value, list) or any(isinstance(item, bool) or not isinstance(item, (int, float))
                                          for item in value):
        fail(source, key, f"not a list of numbers: {str(value)[:60]}")
    array = np.asarray(value, dtype=float)
    if length is not None and array.size != length:
        fail(source, key, f"{array.size} values, not {length}")
    if array.size < minimum_length:
        fail(source, key, f"{array.size} values, at least {minimum_length} needed")
    if not np.all(np.isfinite(array)):
        fail(source, key, "holds a value that is not finite")
    return array


def finite_number(source, key, value, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(source, key, f"{value!r} is not a finite number")
    if not low <= value <= high:
        fail(source, key, f"{value!r} lies outside {low} to {high}")
    return float(value)


def check(data, source="corner"):
    """A Corner from a parsed corner file, or ValueError naming the key and its value."""
    if not isinstance(data, dict):
        raise ValueError(f"{source}: not a JSON object")
    unknown = sorted(set(data) - set(KEYS))
    missing = [key for key in KEYS if key not in data]
    if unknown:
        fail(source, unknown[0], "unknown key")
    if missing:
        fail(source, missing[0], "missing")
    if data["format"] != FORMAT:
        fail(source, "format", f"{data['format']!r} is not {FORMAT!r}")
    for key in ("corner", "generator"):
        if not isinstance(data[key], str) or not data[key]:
            fail(source, key, f"{data[key]!r} is not a name")

    unit_interval_s = finite_number(source, "unit_interval_s", data["unit_interval_s"], 1e-12, 1e-9)
    samples_per_ui = data["samples_per_ui"]
    if isinstance(samples_per_ui, bool) or not isinstance(samples_per_ui, int) or samples_per_ui < 8:
        fail(source, "samples_per_ui", f"{samples_per_ui!r} is not a whole number of at least 8")

    pulses = data["pulse_v_per_v"]
    if not isinstance(pulses, list) or len(pulses) != CODES:
        fail(source, "pulse_v_per_v", f"needs one pulse for each of the {CODES} CTLE codes")
    pulses = [finite_list(source, f"pulse_v_per_v[{code}]", pulse, minimum_length=8 * samples_per_ui)
              for code, pulse in enumerate(pulses)]
    if len({pulse.size for pulse in pulses}) != 1:
        fail(source, "pulse_v_per_v", f"pulses differ in length: {[pulse.size for pulse in pulses]}")
    for code, pulse in enumerate(pulses):
        if pulse.max() <= 0 or pulse.max() < -pulse.min():
            fail(source, f"pulse_v_per_v[{code}]", f"peak {pulse.max():.4g} is not positive and largest")

    response = finite_list(source, "slicer_response", data["slicer_response"])
    if response.size % 2 == 0:
        fail(source, "slicer_response", f"{response.size} samples: needs an odd count, its middle at zero delay")
    if abs(response.sum() - 1) > 1e-3:
        fail(source, "slicer_response", f"sums to {response.sum():.6g}, not 1")
    if response.max() <= 0 or response.max() < -response.min():
        fail(source, "slicer_response", f"peak {response.max():.4g} is not positive and largest")
    times = np.arange(response.size) - response.size // 2
    if abs(times @ response) > samples_per_ui / 8:
        fail(source, "slicer_response", f"centroid {times @ response:.3g} samples from the middle sample, "
             f"more than an eighth of a UI")

    ctle_dc = data["ctle_dc"]
    if not isinstance(ctle_dc, dict) or set(ctle_dc) != {"input_v", "output_v"}:
        fail(source, "ctle_dc", "needs exactly input_v and output_v")
    dc_input_v = finite_list(source, "ctle_dc.input_v", ctle_dc["input_v"], minimum_length=5)
    dc_output_v = finite_list(source, "ctle_dc.output_v", ctle_dc["output_v"], dc_input_v.size)
    if np.any(np.diff(dc_input_v) <= 0):
        fail(source, "ctle_dc.input_v", "does not rise strictly")
    if np.any(np.diff(dc_output_v) <= 0):
        fail(source, "ctle_dc.output_v", "does not rise strictly with the input")
    if np.count_nonzero(np.abs(dc_input_v) <= 0.02) < 3:
        fail(source, "ctle_dc.input_v", "fewer than 3 points within 20 mV of zero")
    if dc_input_v[0] > -DC_SWEEP_SPAN_V or dc_input_v[-1] < DC_SWEEP_SPAN_V:
        fail(source, "ctle_dc.input_v", f"{dc_input_v[0]:.3g} to {dc_input_v[-1]:.3g} V does not cover "
             f"+-{DC_SWEEP_SPAN_V} V")

    dac = data["dac"]
    if not isinstance(dac, list) or len(dac) != SLICERS:
        fail(source, "dac", f"needs one entry for each of the {SLICERS} slicers")
    dac_off_v, dac_weight_v = [], []
    for slicer, entry in enumerate(dac):
        key = f"dac[{slicer}]"
        if not isinstance(entry, dict) or set(entry) != {"off_v", "unary_v", "binary_v"}:
            fail(source, key, "needs exactly off_v, unary_v and binary_v")
        dac_off_v.append(finite_number(source, key + ".off_v", entry["off_v"]))
        unary = finite_list(source, key + ".unary_v", entry["unary_v"], UNARY_LINES)
        binary = finite_list(source, key + ".binary_v", entry["binary_v"], BINARY_LINES)
        weights = np.concatenate([unary, binary])
        if np.any(weights <= 0):
            fail(source, key, f"a line lowers the threshold: {weights[weights <= 0][0]:.4g} V")
        dac_weight_v.append(weights)

    return Corner(
        name=data["corner"],
        unit_interval_s=unit_interval_s,
        samples_per_ui=samples_per_ui,
        pulses=np.stack(pulses),
        slicer_response=response,
        trim_residue=finite_number(source, "trim_residue", data["trim_residue"], 0.0, 1.0),
        dc_input_v=dc_input_v,
        dc_output_v=dc_output_v,
        aperture_s=finite_number(source, "aperture_s", data["aperture_s"], -unit_interval_s, unit_interval_s),
        aperture_width_s=finite_number(source, "aperture_width_s", data["aperture_width_s"], 0.0, unit_interval_s),
        clock_path_delay_s=finite_number(source, "clock_path_delay_s", data["clock_path_delay_s"], 0.0, 1e-9),
        clock_source_delay_s=finite_number(source, "clock_source_delay_s", data["clock_source_delay_s"], 0.0, 1e-9),
        dac_off_v=np.array(dac_off_v),
        dac_weight_v=np.stack(dac_weight_v),
        band_v=finite_number(source, "band_v", data["band_v"], 0.0, BAND_LIMIT_V),
        input_noise_v_rms=finite_number(source, "input_noise_v_rms", data["input_noise_v_rms"], 1e-6, 0.1),
        slicer_offset_sigma_v=finite_number(source, "slicer_offset_sigma_v", data["slicer_offset_sigma_v"], 0.0, 0.1),
        coupling_time_constant_s=finite_number(source, "coupling_time_constant_s",
                                               data["coupling_time_constant_s"], 1e-9, 1.0),
    )


def load(path):
    """A Corner from a corner file (JSON, format islenta-corner-1).

    | Key | Value |
    |---|---|
    | format | "islenta-corner-1" |
    | corner | corner name, as in signoff (typical, slow, slow_cold, fast) |
    | generator | the command that wrote the file |
    | unit_interval_s | 62.5e-12 |
    | samples_per_ui | pulse samples per unit interval (64) |
    | pulse_v_per_v | four lists, one per CTLE code 0 to 3: the differential pulse at the slicer input for a 1 V trapezoid launched into a matched load (one UI wide at half height, 12 ps edges), sample n at n UI / samples_per_ui after the start of its first edge |
    | slicer_response | the slicer's own impulse response from its input to its flip-flop's data pair (the adder with the flip-flop as its load), on the pulse's sample grid, an odd count of samples summing to 1, with its delay (the slope of its phase from 0.5 to 2 GHz) taken off so that it lies at the middle sample, and its centroid within an eighth of a UI of it; the model decides on each pulse through it |
    | trim_residue | the data left at the slicer input with trim_short asserted, as a fraction of the data without it |
    | ctle_dc | {"input_v": [...], "output_v": [...]}: the CTLE's DC curve, pad differential in, slicer-input differential out, both rising strictly |
    | aperture_s | the slicer's sampling instant after the rising crossing of its clock (ckd), the middle of its aperture |
    | aperture_width_s | width of the bracket in which the aperture run placed that instant; the model averages the pulse over it |
    | clock_path_delay_s | from the rising zero crossing of the pad clock (ckp, ckn) to that of ckd |
    | clock_source_delay_s | from the rising zero crossing of the bench clock source to that of the pad clock |
    | dac | three entries (lower, middle, upper slicer) of {"off_v": threshold with every line low, "unary_v": 15 rises of the threshold, one per line u0..u14, "binary_v": 4 rises, b0..b3} |
    | band_v | the flip-flop's decision band at the slicer input: the span of inputs over which it keeps its previous decision, read in a running clock without noise |
    | input_noise_v_rms | input-referred noise at the slicer input |
    | slicer_offset_sigma_v | standard deviation of each slicer's offset |
    | coupling_time_constant_s | time constant of the board couplings |
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from error
    return check(data, str(path))


def as_corner(params, source="corner"):
    """A Corner from a Corner, a parsed corner file, or a path."""
    if isinstance(params, Corner):
        return params
    if isinstance(params, dict):
        return check(params, source)
    return load(params)


# FIT FROM THE BLOCK RUNS

def trapezoid_spectrum(frequency_hz, unit_interval_s=UNIT_INTERVAL_S, edge_s=EDGE_S):
    """Spectrum of the transmitter's 1 V pulse, one UI wide at half height, its first edge from t = 0 (V s).

    The trapezoid is a rectangle one UI long convolved with one of an edge's length and unit area.
    """
    f = np.asarray(frequency_hz, dtype=float)
    return (unit_interval_s * np.sinc(f * unit_interval_s) * np.sinc(f * edge_s)
            * np.exp(-1j * np.pi * f * (unit_interval_s + edge_s)))


def transfer_points(frequency_hz, unit_interval_s, samples_per_ui, source):
    """Points of one period of the pulse for a transfer's frequency grid.

    The grid must run in equal steps from one step above DC, finely enough for a window of
    10 ns and high enough for four times the symbol rate, and its step must divide the
    sample rate of the pulse.
    """
    f = np.asarray(frequency_hz, dtype=float)
    step_hz = f[-1] / f.size
    if not step_hz > 0:
        raise ValueError(f"{source}: the grid ends at {f[-1]:.6g} Hz")
    nominal = step_hz * np.arange(1, f.size + 1)
    off = np.abs(f - nominal)
    if off.max() > GRID_TOLERANCE * step_hz:
        point = int(np.argmax(off))
        raise ValueError(f"{source}: frequency {point + 1} is {f[point]:.9g} Hz, not {nominal[point]:.9g} Hz "
                         f"of a uniform grid from one step above DC")
    if step_hz > MAX_FREQUENCY_STEP_HZ:
        raise ValueError(f"{source}: frequency step {step_hz:.4g} Hz is too coarse, "
                         f"at most {MAX_FREQUENCY_STEP_HZ:.4g} Hz needed")
    top_hz = TOP_FREQUENCY_UI / unit_interval_s
    if f[-1] < top_hz * (1 - GRID_TOLERANCE):
        raise ValueError(f"{source}: the transfer stops at {f[-1]:.4g} Hz, at least {top_hz:.4g} Hz needed")

    exact = samples_per_ui / (step_hz * unit_interval_s)
    points = int(round(exact))
    if abs(exact - points) > 1e-6 * points:
        raise ValueError(f"{source}: frequency step {step_hz:.6g} Hz does not divide the sample rate "
                         f"{samples_per_ui / unit_interval_s:.6g} Hz")
    if points // 2 < f.size:
        raise ValueError(f"{source}: the transfer runs past half the sample rate")
    return points


def checked_transfer(frequency_hz, transfer, unit_interval_s, samples_per_ui, source):
    """Frequencies and complex transfer as arrays, and the points of one period of their pulse."""
    f = np.asarray(frequency_hz, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if f.shape != transfer.shape or f.ndim != 1:
        raise ValueError(f"{source}: {f.size} frequencies and {transfer.size} transfer values")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(transfer)):
        raise ValueError(f"{source}: holds a value that is not finite")
    points = transfer_points(f, unit_interval_s, samples_per_ui, source)
    return f, transfer, points


def pulse_window(frequency_hz, transfer, unit_interval_s=UNIT_INTERVAL_S, samples_per_ui=SAMPLES_PER_UI,
                 edge_s=EDGE_S, source="transfer"):
    """Pulse over one period of the frequency grid, from the transfer H(f) per volt launched.

    The inverse FFT takes H(f) times the transmitter's trapezoid. The couplings block DC and
    their corner lies far below the grid, so the DC bin takes the real part of H at the lowest
    frequency. Above the highest frequency the spectrum is zero. The second half of the
    period stands for the time before the launch and for a tail that has not yet died, so it
    must hold less than 0.1 % of the peak.
    """
    f, transfer, points = checked_transfer(frequency_hz, transfer, unit_interval_s, samples_per_ui, source)
    step_hz = samples_per_ui / (points * unit_interval_s)

    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[0] = transfer[0].real * trapezoid_spectrum(0.0, unit_interval_s, edge_s)
    spectrum[1:f.size + 1] = transfer * trapezoid_spectrum(step_hz * np.arange(1, f.size + 1), unit_interval_s, edge_s)
    pulse = np.fft.irfft(spectrum, points) * points * step_hz

    # checks
    sample_step_s = unit_interval_s / samples_per_ui
    peak_index = int(np.argmax(np.abs(pulse)))
    peak = abs(pulse[peak_index])
    if pulse[peak_index] < 0:
        raise ValueError(f"{source}: the pulse peaks negative ({pulse[peak_index]:.4g} V/V): sign swapped?")
    if peak_index >= points // 2:
        raise ValueError(f"{source}: the pulse peaks {1e9 * (points - peak_index) * sample_step_s:.3f} ns "
                         f"before its launch: imaginary part of the wrong sign?")
    tail = np.max(np.abs(pulse[points // 2:]))
    if tail > SETTLED_FRACTION * peak:
        raise ValueError(f"{source}: the pulse has not settled, {100 * tail / peak:.3f} % of its peak in the "
                         f"second half of the {1e9 * points * sample_step_s:.1f} ns window")
    return pulse


def settled_samples(pulse, samples_per_ui=SAMPLES_PER_UI):
    """Length to keep of a pulse window, in whole UIs reaching 2 UI past its last sample above 0.1 % of the peak."""
    half = np.abs(pulse[:pulse.size // 2])
    last = int(np.flatnonzero(half > SETTLED_FRACTION * half.max())[-1])
    return (last // samples_per_ui + 3) * samples_per_ui


def pulse_from_transfer(frequency_hz, transfer, unit_interval_s=UNIT_INTERVAL_S, samples_per_ui=SAMPLES_PER_UI,
                        edge_s=EDGE_S, source="transfer"):
    """Pulse of a transfer on the grid of samples_per_ui from the start of the launch edge, once settled."""
    pulse = pulse_window(frequency_hz, transfer, unit_interval_s, samples_per_ui, edge_s, source)
    return pulse[:settled_samples(pulse, samples_per_ui)]


def slicer_response(frequency_hz, transfer, unit_interval_s=UNIT_INTERVAL_S, samples_per_ui=SAMPLES_PER_UI,
                    source="slicer transfer"):
    """The slicer's impulse response on the pulse grid, from its transfer, input to the flip-flop's data pair.

    The transfer is scaled to 1 at the lowest frequency and rolled off over the top
    quarter of its grid by half a Hann window, so that the cut does not ring. Its delay,
    the slope of its phase from 0.5 to 2 GHz, is taken off: below that band the
    transistors' self-heating leads the phase a little, over times far longer than the
    response. The response is kept to whole UIs either side of zero past its last sample
    above 0.1% of the peak, then scaled to a sum of exactly 1. Returns the response and
    the delay taken off.
    """
    f, transfer, points = checked_transfer(frequency_hz, transfer, unit_interval_s, samples_per_ui, source)
    if not transfer[0].real > 0:
        raise ValueError(f"{source}: the transfer at {f[0]:.4g} Hz is {transfer[0]:.4g}: sign swapped?")
    taper = np.ones(f.size)
    top = int(round(SLICER_TAPER_FRACTION * f.size))
    taper[f.size - top:] = 0.5 * (1 + np.cos(np.pi * (np.arange(top) + 1) / top))
    band = (f >= SLICER_DELAY_BAND_HZ[0]) & (f <= SLICER_DELAY_BAND_HZ[1])
    if np.count_nonzero(band) < 3:
        raise ValueError(f"{source}: fewer than 3 frequencies from {SLICER_DELAY_BAND_HZ[0]:.3g} to "
                         f"{SLICER_DELAY_BAND_HZ[1]:.3g} Hz to read the delay")
    phase = np.unwrap(np.angle(transfer))
    delay_s = -float(np.polyfit(2 * np.pi * f[band], phase[band], 1)[0])
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[0] = 1.0
    spectrum[1:f.size + 1] = transfer / transfer[0].real * taper * np.exp(2j * np.pi * f * delay_s)
    centred = np.fft.fftshift(np.fft.irfft(spectrum, points))
    middle = points // 2
    peak = np.abs(centred).max()
    if centred.max() < peak:
        raise ValueError(f"{source}: the response peaks negative: sign swapped?")
    above = np.flatnonzero(np.abs(centred) > SLICER_SETTLED_FRACTION * peak)
    reach = max(middle - above[0], above[-1] - middle)
    if reach >= middle - samples_per_ui:
        raise ValueError(f"{source}: the response has not settled within half the window")
    half = (reach // samples_per_ui + 1) * samples_per_ui
    kept = centred[middle - half:middle + half + 1]
    return kept / kept.sum(), delay_s


def read_transfer(path):
    """Frequency grid and complex transfer of an ac wrdata file (columns frequency, re, im)."""
    table = ngspice.read_table(path, ["frequency", "re", "im"])
    return table["frequency"], table["re"] + 1j * table["im"]


def dac_entry(figures):
    off = figures["vth_off_v"]
    return {
        "off_v": off,
        "unary_v": [figures[f"vth_u{k}_v"] - off for k in range(UNARY_LINES)],
        "binary_v": [figures[f"vth_b{i}_v"] - off for i in range(BINARY_LINES)],
    }


def rounded(values, digits=7):
    return [float(f"{value:.{digits}g}") for value in values]


def fit(directory, corner, generator):
    """A corner file's contents from the block runs written into one directory.

    | File | Kind | Contents |
    |---|---|---|
    | ac_code0.txt .. ac_code3.txt | wrdata | columns frequency, re and im: the transfer H(f) from the bench transmitter's matched differential launch to the slicer input (CTLE output loaded by its three slicers), through the channel, pads and couplings, at each CTLE code, on a uniform grid from one step above DC |
    | ac_trim.txt | wrdata | the same at code 3 with trim_short asserted |
    | slicer_ac.txt | wrdata | columns frequency, re and im: the middle slicer's transfer from its input (the CTLE output) to its flip-flop's data pair, on the grid of ac_code0.txt |
    | ctle_dc.txt | wrdata | columns vin (pad differential) and vout (slicer-input differential) of a DC sweep |
    | slicer.log | log | aperture_s, aperture_width_s, clock_path_delay_s, clock_source_delay_s |
    | band.log | log | band_mv |
    | dac.log | log | vth_off_v (threshold with every line low), vth_u0_v .. vth_u14_v, vth_b0_v .. vth_b3_v (threshold with that line alone high) |
    | noise.log | log | input_mv_rms |

    Every pulse is cut to the length that the slowest code needs to settle.
    """
    directory = Path(directory)
    grid = None
    windows = []
    for name in [f"ac_code{code}.txt" for code in range(CODES)] + ["ac_trim.txt"]:
        path = directory / name
        frequency_hz, transfer = read_transfer(path)
        windows.append(pulse_window(frequency_hz, transfer, source=str(path)))
        if grid is None:
            grid = frequency_hz
        elif frequency_hz.shape != grid.shape or not np.allclose(frequency_hz, grid, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: frequency grid differs from that of ac_code0.txt")
    *windows, trimmed = windows
    length = max(settled_samples(window) for window in windows)
    pulses = [window[:length] for window in windows]
    trim_residue = float(np.max(trimmed) / np.max(pulses[CODES - 1]))
    path = directory / "slicer_ac.txt"
    frequency_hz, transfer = read_transfer(path)
    if frequency_hz.shape != grid.shape or not np.allclose(frequency_hz, grid, rtol=1e-9, atol=0):
        raise ValueError(f"{path}: frequency grid differs from that of ac_code0.txt")
    response, _ = slicer_response(frequency_hz, transfer, source=str(path))

    path = directory / "ctle_dc.txt"
    table = ngspice.read_table(path, ["vin", "vout"])
    order = np.argsort(table["vin"])
    dc_input_v, dc_output_v = table["vin"][order], table["vout"][order]

    slicer = ngspice.read_figures(directory / "slicer.log", ["aperture_s", "aperture_width_s",
                                                             "clock_path_delay_s", "clock_source_delay_s"])
    dac_names = (["vth_off_v"] + [f"vth_u{k}_v" for k in range(UNARY_LINES)]
                 + [f"vth_b{i}_v" for i in range(BINARY_LINES)])
    dac = dac_entry(ngspice.read_figures(directory / "dac.log", dac_names))
    noise = ngspice.read_figures(directory / "noise.log", ["input_mv_rms"])
    band = ngspice.read_figures(directory / "band.log", ["band_mv"])
    if not 0 <= band["band_mv"] <= 1e3 * BAND_LIMIT_V:
        raise ValueError(f"{directory / 'band.log'}: band_mv = {band['band_mv']!r} lies outside 0 to "
                         f"{1e3 * BAND_LIMIT_V:g} mV")

    data = {
        "format": FORMAT,
        "corner": corner,
        "generator": generator,
        "unit_interval_s": UNIT_INTERVAL_S,
        "samples_per_ui": SAMPLES_PER_UI,
        "pulse_v_per_v": [rounded(pulse) for pulse in pulses],
        "slicer_response": rounded(response),
        "trim_residue": trim_residue,
        "ctle_dc": {"input_v": rounded(dc_input_v), "output_v": rounded(dc_output_v)},
        "aperture_s": slicer["aperture_s"],
        "aperture_width_s": slicer["aperture_width_s"],
        "clock_path_delay_s": slicer["clock_path_delay_s"],
        "clock_source_delay_s": slicer["clock_source_delay_s"],
        "dac": [dac] * SLICERS,
        "band_v": band["band_mv"] * 1e-3,
        "input_noise_v_rms": noise["input_mv_rms"] * 1e-3,
        "slicer_offset_sigma_v": SLICER_OFFSET_SIGMA_V,
        "coupling_time_constant_s": COUPLING_TIME_CONSTANT_S,
    }
    check(data, str(directory))
    return data


def save(data, path):
    """Write a corner file, one key a line, so that a change shows in a diff."""
    check(data, str(path))
    lines = [f"  {json.dumps(key)}: {json.dumps(data[key])}" for key in KEYS]
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")
