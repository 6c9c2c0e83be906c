import argparse
import json
import math
import shlex
import sys
from pathlib import Path

import numpy as np

from . import corner, stateye
from .cycle import clock_phase, line_bits, lines_of_code
from .pam4 import SLICERS


def figure(name, value, digits=4):
    # adding 0.0 turns a negative zero into a plain one
    text = "inf" if math.isinf(value) else f"{round(value, digits) + 0.0:.{digits}f}"
    print(f"{name} = {text}")


# THRESHOLDS

def trained_lines(path):
    """CTLE code, line words and slicer offsets (or None) from a training run's train.json."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from error
    for key in ("lines", "ctle_code"):
        if key not in data:
            raise ValueError(f"{path}: no {key}")
    lines = data["lines"]
    if (not isinstance(lines, list) or len(lines) != SLICERS
            or any(not isinstance(row, list) or len(row) != corner.DAC_LINES or any(bit not in (0, 1) for bit in row)
                   for row in lines)):
        raise ValueError(f"{path}: lines {str(lines)[:80]} are not three lists of 19 bits")
    words = [sum(bit << k for k, bit in enumerate(row)) for row in lines]
    offsets = data.get("slicer_offset_v")
    return data["ctle_code"], words, offsets


def thresholds_of(params, words, offsets_v):
    """Thresholds as the signal sees them: each slicer's DAC threshold less its own offset."""
    return [params.threshold_v(s, line_bits(word)) - offset for s, (word, offset) in enumerate(zip(words, offsets_v))]


DIE_KELVIN = (150.0, 500.0)       # a temperature in Celsius falls below


def carried_offsets_v(offsets_v, trained_k, here_k):
    """Offsets read at trained_k carried to here_k in proportion to absolute temperature (V)."""
    for name, value in (("trained", trained_k), ("present", here_k)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not DIE_KELVIN[0] < value < DIE_KELVIN[1]:
            raise ValueError(f"{name} temperature {value!r} K lies outside {DIE_KELVIN[0]:g} to {DIE_KELVIN[1]:g} K")
    return [offset * here_k / trained_k for offset in offsets_v]


# COMMANDS

def fit_command(args):
    generator = "build/venv/bin/python -m model " + shlex.join(["fit", str(args.directory), "--corner", args.corner,
                                                                  "--out", str(args.out)])
    data = corner.fit(args.directory, args.corner, generator)
    corner.save(data, args.out)
    params = corner.check(data, str(args.out))
    print(f"corner {args.corner} fitted from the block runs in {args.directory}")
    for code in range(corner.CODES):
        figure(f"pulse_peak_code{code}_v_per_v", float(params.pulses[code].max()))
    figure("pulse_length_ui", params.pulses.shape[1] / params.samples_per_ui, 0)
    figure("ctle_dc_gain", params.ctle_dc_gain)
    figure("trim_residue", params.trim_residue)
    figure("dac_unary_mean_mv", 1e3 * float(params.dac_weight_v[0, :corner.UNARY_LINES].mean()))
    figure("input_noise_mv_rms", 1e3 * params.input_noise_v_rms)
    figure("aperture_width_ps", 1e12 * params.aperture_width_s)
    figure("band_mv", 1e3 * params.band_v)
    return 0


def eye_figures(params, code, noise_v_rms, jitter_s_rms, launch_vppd, thresholds_v, time_s, suffix):
    """Print the figures of one statistical eye; returns the eye, its sampling index and thresholds."""
    eye = stateye.statistical_eye(params, code, noise_v_rms, jitter_s_rms, launch_vppd)
    print(f"statistical eye: {eye.assumptions}, contours at BER {stateye.TARGET_BER:g}")
    if time_s is None and stateye.smallest_heights_v(eye).max() <= 0:
        time_s = stateye.peak_time_s(params, code)
        print(f"every sub-eye is closed at BER {stateye.TARGET_BER:g}: sampled at the pulse peak")
    if time_s is None:
        index = stateye.best_time_index(eye)
    else:
        index = int(np.argmin(np.abs(eye.times_s - time_s)))
    eyes = stateye.sub_eyes(eye, index)
    if thresholds_v is None:
        thresholds_v = [entry["centre_v"] for entry in eyes]
        print("thresholds: the sub-eye centres of this eye, as an ideal training would set them")
    for s, entry in enumerate(eyes):
        figure(f"sub_eye{s}{suffix}_mv", 1e3 * entry["height_v"], 2)
        figure(f"centre{s}{suffix}_mv", 1e3 * entry["centre_v"], 2)
        figure(f"threshold{s}{suffix}_mv", 1e3 * thresholds_v[s], 2)
    figure(f"smallest_sub_eye{suffix}_mv", 1e3 * stateye.smallest_sub_eye(eyes)[1]["height_v"], 2)
    figure(f"threshold_error{suffix}_pct", stateye.threshold_error_pct(thresholds_v, eyes), 2)
    figure(f"phase_window{suffix}_ui", stateye.phase_window_ui(eye, thresholds_v), 4)
    return eye, index, thresholds_v


def eye_command(args):
    params = corner.load(args.params)
    code, thresholds_v = args.code, None
    if args.train:
        code, words, offsets_v = trained_lines(args.train)
        source = f"lines of {args.train} through the per-line DAC weights"
    elif args.codes:
        words, offsets_v = [lines_of_code(value) for value in args.codes], None
        source = f"codes {' '.join(map(str, args.codes))} through an ideal decoder and the per-line DAC weights"
    if args.offsets_mv:
        offsets_v = [1e-3 * value for value in args.offsets_mv]
    if args.train or args.codes:
        if offsets_v is None:
            offsets_v = [0.0] * SLICERS
        if len(offsets_v) != SLICERS:
            raise ValueError(f"{len(offsets_v)} slicer offsets, {SLICERS} needed")
        carried = ""
        if args.offsets_kelvin:
            trained_k, here_k = args.offsets_kelvin
            offsets_v = carried_offsets_v(offsets_v, trained_k, here_k)
            carried = f" (carried from {trained_k:g} K to {here_k:g} K in proportion to absolute temperature)"
        thresholds_v = thresholds_of(params, words, offsets_v)
        print(f"thresholds: {source}, less slicer offsets of "
              + ", ".join(f"{1e3 * offset:.2f}" for offset in offsets_v) + f" mV{carried}")
    elif args.offsets_kelvin:
        raise ValueError("--offsets-kelvin needs the offsets of --train or --codes")
    if code is None:
        raise ValueError("no CTLE code: give --code or --train")

    noise_v_rms, jitter_s_rms, launch_vppd = 1e-3 * args.noise_mv, 1e-12 * args.jitter_ps, args.launch_vppd
    set_time_s = None if args.sampling_time_ps is None else 1e-12 * args.sampling_time_ps
    eye, index, thresholds_v = eye_figures(params, code, noise_v_rms, jitter_s_rms, launch_vppd,
                                           thresholds_v, set_time_s, "")
    time_s = float(eye.times_s[index])
    figure("sampling_time_ps", 1e12 * time_s, 2)
    figure("clock_pad_phase_ps", 1e12 * stateye.clock_pad_phase_s(params, time_s), 2)
    figure("clock_source_phase_ps", 1e12 * stateye.clock_source_phase_s(params, time_s), 2)
    launched_v = eye.mean_level * stateye.level_step_v(launch_vppd)
    print(f"baseline: the PRBS7 mean, {1e3 * launched_v:.3f} mV launched, through the pulse's DC gain of "
          f"{eye.baseline_v[index] / launched_v:.4f}, taken off every level of the statistical and PRBS7 eyes")
    figure("baseline_mv", 1e3 * eye.baseline_v[index], 3)
    if args.plot:
        from .plot import plot_eye
        plot_eye(eye, args.plot, thresholds_v, index)

    if not args.set_noise_only:
        eye_figures(params, code, params.input_noise_v_rms, jitter_s_rms, launch_vppd, thresholds_v, time_s,
                    "_measured_noise")

    eyes = stateye.prbs7_sub_eyes(params, code, time_s, launch_vppd)
    print(f"PRBS7 eye: model, CTLE code {code}, PAM4 at {1e3 * launch_vppd:.0f} mVppd, no noise or jitter, "
          f"127 symbols repeating, sampled {1e12 * time_s:.2f} ps after the launch")
    for s, entry in enumerate(eyes):
        figure(f"prbs_sub_eye{s}_mv", 1e3 * entry["height_v"], 2)
        figure(f"prbs_centre{s}_mv", 1e3 * entry["centre_v"], 2)
    smallest = stateye.smallest_sub_eye(eyes)[1]["height_v"]
    figure("prbs_sub_eye_mv", 1e3 * smallest, 2)
    if args.transistor_mv is not None:
        figure("model_error_pct", stateye.model_error_pct(smallest, 1e-3 * args.transistor_mv), 2)
    return 0


def choose_command(args):
    params = corner.load(args.params)
    noise_v_rms, jitter_s_rms, launch_vppd = 1e-3 * args.noise_mv, 1e-12 * args.jitter_ps, args.launch_vppd
    print(f"phase window at each CTLE code: model estimate, PAM4 at {1e3 * launch_vppd:.0f} mVppd, "
          f"{1e3 * noise_v_rms:.3f} mV rms noise, {1e12 * jitter_s_rms:.2f} ps rms jitter, couplings settled on "
          f"PRBS7, thresholds at the sub-eye centres, BER {stateye.TARGET_BER:g}")
    code, windows, time_s = clock_phase(params, noise_v_rms, jitter_s_rms, launch_vppd)
    for other, window in enumerate(windows):
        figure(f"phase_window_code{other}_ui", window, 4)
    print("the widest window wins, and the higher code where two are equal; the bench clock "
          "holds the best sampling instant of that code's eye for every code")
    print(f"ctle_code = {code}")
    figure("sampling_time_ps", 1e12 * time_s, 4)
    figure("clock_pad_phase_ps", 1e12 * stateye.clock_pad_phase_s(params, time_s), 4)
    figure("clock_source_phase_ps", 1e12 * stateye.clock_source_phase_s(params, time_s), 4)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="write a corner file from one corner's block runs")
    fit.add_argument("directory", type=Path)
    fit.add_argument("--corner", required=True)
    fit.add_argument("--out", type=Path, required=True)

    eye = commands.add_parser("eye", help="statistical eye, phase window, threshold error and PRBS7 sub-eye")
    eye.add_argument("params", type=Path)
    eye.add_argument("--code", type=int, help="CTLE code, unless --train gives it")
    thresholds = eye.add_mutually_exclusive_group()
    thresholds.add_argument("--train", type=Path, help="train.json of a training run")
    thresholds.add_argument("--codes", type=int, nargs=3, metavar="CODE", help="DAC codes of slicers 0, 1, 2")
    eye.add_argument("--offsets-mv", type=float, nargs=3, metavar="MV", help="slicer offsets (mV)")
    eye.add_argument("--offsets-kelvin", type=float, nargs=2, metavar=("TRAINED", "HERE"),
                     help="carry the offsets from the temperature they were read at to this corner's (K)")
    eye.add_argument("--noise-mv", type=float, default=1e3 * stateye.NOISE_V_RMS)
    eye.add_argument("--jitter-ps", type=float, default=1e12 * stateye.JITTER_S_RMS)
    eye.add_argument("--launch-vppd", type=float, default=stateye.LAUNCH_VPPD)
    eye.add_argument("--transistor-mv", type=float, help="smallest transistor sub-eye, for model_error_pct")
    eye.add_argument("--set-noise-only", action="store_true",
                     help="leave out the second eye, at the corner's measured noise")
    eye.add_argument("--plot", type=Path, help="PNG of the eye and its bathtub")
    eye.add_argument("--sampling-time-ps", type=float,
                     help="sample at this instant after the launch, as a set bench clock does")

    choose = commands.add_parser("choose", help="phase window at each CTLE code and the code with the widest")
    choose.add_argument("params", type=Path)
    choose.add_argument("--noise-mv", type=float, default=1e3 * stateye.NOISE_V_RMS)
    choose.add_argument("--jitter-ps", type=float, default=1e12 * stateye.JITTER_S_RMS)
    choose.add_argument("--launch-vppd", type=float, default=stateye.LAUNCH_VPPD)

    args = parser.parse_args(argv)
    command = {"fit": fit_command, "eye": eye_command, "choose": choose_command}[args.command]
    try:
        return command(args)
    except ValueError as error:
        print(f"model {args.command} failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
