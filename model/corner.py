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

KEYS = ("format", "corner", "generator", "unit_interval_s", "samples_per_ui", "pulse_v_per_v",
        "trim_residue", "ctle_dc", "aperture_s", "clock_path_delay_s", "clock_source_delay_s", "dac",
        "input_noise_v_rms", "slicer_offset_sigma_v", "coupling_time_constant_s")


@dataclass
class Corner:
    """One corner's parameters as arrays; see load() for the meaning of each."""
    name: str
    unit_interval_s: float
    samples_per_ui: int
    pulses: np.ndarray          # (code, sample), V at the slicer input per launched V
    trim_residue: float
    dc_input_v: np.ndarray
    dc_output_v: np.ndarray
    aperture_s: float
    clock_path_delay_s: float
    clock_source_delay_s: float
    dac_off_v: np.ndarray       # (slicer,)
    dac_weight_v: np.ndarray    # (slicer, line): u0..u14, b0..b3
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

    def pulse_at(self, code, time_s):
        """Pulse of a CTLE code at times after the launch, zero outside the stored span."""
        samples = self.pulses[code]
        position = np.asarray(time_s) / self.sample_step_s
        return np.interp(position, np.arange(samples.size), samples, left=0.0, right=0.0)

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
        trim_residue=finite_number(source, "trim_residue", data["trim_residue"], 0.0, 1.0),
        dc_input_v=dc_input_v,
        dc_output_v=dc_output_v,
        aperture_s=finite_number(source, "aperture_s", data["aperture_s"], -unit_interval_s, unit_interval_s),
        clock_path_delay_s=finite_number(source, "clock_path_delay_s", data["clock_path_delay_s"], 0.0, 1e-9),
        clock_source_delay_s=finite_number(source, "clock_source_delay_s", data["clock_source_delay_s"], 0.0, 1e-9),
        dac_off_v=np.array(dac_off_v),
        dac_weight_v=np.stack(dac_weight_v),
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
    | pulse_v_per_v | four lists, one per CTLE code 0 to 3: the differential pulse at the slicer input for a one-UI pulse of 1 V launched into a matched load, sample n at n UI / samples_per_ui after the start of the launch edge |
    | trim_residue | the data left at the slicer input with trim_short asserted, as a fraction of the data without it |
    | ctle_dc | {"input_v": [...], "output_v": [...]}: the CTLE's DC curve, pad differential in, slicer-input differential out, both rising strictly |
    | aperture_s | the slicer's sampling instant after the rising crossing of its clock (ckd) |
    | clock_path_delay_s | from the rising zero crossing of the pad clock (ckp, ckn) to that of ckd |
    | clock_source_delay_s | from the rising zero crossing of the bench clock source to that of the pad clock |
    | dac | three entries (lower, middle, upper slicer) of {"off_v": threshold with every line low, "unary_v": 15 rises of the threshold, one per line u0..u14, "binary_v": 4 rises, b0..b3} |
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

def pulse_from_step(time_s, output_v, step_start_s, launch_step_v, unit_interval_s=UNIT_INTERVAL_S,
                    samples_per_ui=SAMPLES_PER_UI, source="step"):
    """Pulse p(t) = s(t) - s(t - UI) of a step response, s normalised to 1 V launched.

    The step's launch edge starts at step_start_s; s is taken from the output's value there.
    """
    time_s, output_v = np.asarray(time_s, dtype=float), np.asarray(output_v, dtype=float)
    if np.any(np.diff(time_s) < 0):
        raise ValueError(f"{source}: time falls at row {int(np.argmax(np.diff(time_s) < 0)) + 2}")
    if not time_s[0] < step_start_s < time_s[-1]:
        raise ValueError(f"{source}: step start {step_start_s:.4g} s lies outside {time_s[0]:.4g} to {time_s[-1]:.4g} s")
    if launch_step_v == 0:
        raise ValueError(f"{source}: launched step is zero")
    after = time_s >= step_start_s
    coarsest = np.max(np.diff(time_s[after])) if np.count_nonzero(after) > 1 else math.inf
    if coarsest > unit_interval_s / 16:
        raise ValueError(f"{source}: time step {coarsest:.3g} s after the step, at most UI/16 needed")

    # Repeated time points at breakpoints are dropped so that interpolation stays defined.
    keep = np.concatenate([np.diff(time_s) > 0, [True]])
    time_s, output_v = time_s[keep], output_v[keep]

    sample_step_s = unit_interval_s / samples_per_ui
    count = int((time_s[-1] - step_start_s) / sample_step_s) + 1
    if count < 16 * samples_per_ui:
        raise ValueError(f"{source}: {count / samples_per_ui:.1f} UI after the step, at least 16 needed")
    grid_s = step_start_s + np.arange(count) * sample_step_s
    step = (np.interp(grid_s, time_s, output_v) - np.interp(step_start_s, time_s, output_v)) / launch_step_v
    pulse = step - np.concatenate([np.zeros(samples_per_ui), step[:-samples_per_ui]])
    pulse = pulse[:count - samples_per_ui]

    peak = np.max(np.abs(pulse))
    if pulse.max() < peak:
        raise ValueError(f"{source}: the pulse peaks negative ({pulse.min():.4g} V/V): sign swapped?")
    tail = np.max(np.abs(pulse[-2 * samples_per_ui:]))
    if tail > 0.01 * peak:
        raise ValueError(f"{source}: the pulse has not settled, {100 * tail / peak:.2f} % of its peak in the last 2 UI")
    return pulse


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
    | step_code0.txt .. step_code3.txt | wrdata | columns time and vout: the slicer-input differential (CTLE output loaded by its three thr_adder) after a step of the bench transmitter, at each CTLE code, time step at most UI/16, at least 16 UI after the step |
    | step_trim.txt | wrdata | the same at code 3 with trim_short asserted |
    | step.log | log | launch_step_v (the step into a matched load, differential), step_start_s (start of its edge) |
    | ctle_dc.txt | wrdata | columns vin (pad differential) and vout (slicer-input differential) of a DC sweep |
    | slicer.log | log | aperture_s, clock_path_delay_s, clock_source_delay_s |
    | dac.log | log | vth_off_v (threshold with every line low), vth_u0_v .. vth_u14_v, vth_b0_v .. vth_b3_v (threshold with that line alone high) |
    | noise.log | log | input_mv_rms |
    """
    directory = Path(directory)
    step = ngspice.read_figures(directory / "step.log", ["launch_step_v", "step_start_s"])

    pulses = []
    for code in range(CODES):
        path = directory / f"step_code{code}.txt"
        table = ngspice.read_table(path, ["time", "vout"])
        pulses.append(pulse_from_step(table["time"], table["vout"], step["step_start_s"],
                                      step["launch_step_v"], source=str(path)))
    length = min(pulse.size for pulse in pulses)
    pulses = [pulse[:length] for pulse in pulses]

    path = directory / "step_trim.txt"
    table = ngspice.read_table(path, ["time", "vout"])
    trimmed = pulse_from_step(table["time"], table["vout"], step["step_start_s"], step["launch_step_v"],
                              source=str(path))
    trim_residue = float(np.max(trimmed) / np.max(pulses[CODES - 1]))

    path = directory / "ctle_dc.txt"
    table = ngspice.read_table(path, ["vin", "vout"])
    order = np.argsort(table["vin"])
    dc_input_v, dc_output_v = table["vin"][order], table["vout"][order]

    slicer = ngspice.read_figures(directory / "slicer.log", ["aperture_s", "clock_path_delay_s",
                                                             "clock_source_delay_s"])
    dac_names = (["vth_off_v"] + [f"vth_u{k}_v" for k in range(UNARY_LINES)]
                 + [f"vth_b{i}_v" for i in range(BINARY_LINES)])
    dac = dac_entry(ngspice.read_figures(directory / "dac.log", dac_names))
    noise = ngspice.read_figures(directory / "noise.log", ["input_mv_rms"])

    data = {
        "format": FORMAT,
        "corner": corner,
        "generator": generator,
        "unit_interval_s": UNIT_INTERVAL_S,
        "samples_per_ui": SAMPLES_PER_UI,
        "pulse_v_per_v": [rounded(pulse) for pulse in pulses],
        "trim_residue": trim_residue,
        "ctle_dc": {"input_v": rounded(dc_input_v), "output_v": rounded(dc_output_v)},
        "aperture_s": slicer["aperture_s"],
        "clock_path_delay_s": slicer["clock_path_delay_s"],
        "clock_source_delay_s": slicer["clock_source_delay_s"],
        "dac": [dac] * SLICERS,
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
