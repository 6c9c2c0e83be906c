#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent

UNIT_INTERVAL = 62.5e-12
RISE = 12e-12                 # 0 to 100 %
FALL = 12e-12
SWING = 0.8                   # differential open-circuit step of the source
SOURCE_DELAY = 100e-12
Z_PORT = 50.0
STOP = 30e-9
STEP = 1e-12
LIMIT_PCT = 2.0
REFIT_LIMIT_PCT = 0.5         # a fresh fit against the committed model, on the pulse
PLOT_LIMIT = 0.02             # mean absolute pixel difference, on a 0 to 1 scale


class CheckError(Exception):
    pass


# S-PARAMETERS

def read_sdd21(path):
    """Frequency grid and SDD21 of a 4-port Touchstone file (ports near p, near n, far p, far n)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"missing S-parameter file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if network.nports != 4:
        raise CheckError(f"{path} has {network.nports} ports, expected 4")

    f, s = network.f, network.s
    if len(f) < 100 or not np.all(np.isfinite(s)) or np.max(np.abs(s)) > 1.05:
        raise CheckError(f"{path} holds no usable S-parameters")
    step = f[1] - f[0]
    if not np.allclose(np.diff(f), step, rtol=1e-6) or not (np.isclose(f[0], 0) or np.isclose(f[0], step)):
        raise CheckError(f"{path} is not on a uniform grid from DC")
    sdd21 = (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2
    if f[0] > 0:
        f = np.concatenate([[0.0], f])
        sdd21 = np.concatenate([[np.abs(sdd21[0])], sdd21])
    return f, sdd21


# PREDICTED PULSE

def trapezoid_spectrum(f, height, start, rise, top, fall):
    """Fourier transform of a trapezoid pulse, from its second derivative."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    end = start + rise + top
    impulses = (height / rise * (np.exp(-1j * w * start) - np.exp(-1j * w * (start + rise)))
                - height / fall * (np.exp(-1j * w * end) - np.exp(-1j * w * (end + fall))))
    safe = np.where(w == 0, 1.0, w)
    return np.where(w == 0, height * (rise / 2 + top + fall / 2), -impulses / safe ** 2)


def pulse_shape(unit_interval=UNIT_INTERVAL, rise=RISE, fall=FALL, delay=SOURCE_DELAY):
    """Start and flat top of a pulse one unit interval wide at half height."""
    return dict(start=delay, rise=rise, top=unit_interval - (rise + fall) / 2, fall=fall)


def predicted_pulse(f, sdd21, step=STEP, stop=STOP, swing=SWING, shape=None):
    """Differential far-end voltage over matched loads, by inverse FFT of SDD21 times the source."""
    shape = shape or pulse_shape()
    df = f[1] - f[0]
    points = int(round(1 / (df * step)))
    if points < 2 * len(f):
        raise CheckError("time step too coarse for the frequency grid")
    # A matched source and load halve the open-circuit swing, so V_out = SDD21 V_source / 2.
    spectrum = sdd21 * trapezoid_spectrum(f, swing, **shape) / 2
    wave = np.fft.irfft(spectrum, n=points) * points * df
    count = int(round(stop / step)) + 1
    return np.arange(count) * step, wave[:count]


# SIMULATED PULSE

def deck(model, swing=SWING, shape=None, stop=STOP, step=STEP):
    shape = shape or pulse_shape()
    half = swing / 2
    timing = f"{shape['start']:.6e} {shape['rise']:.6e} {shape['fall']:.6e} {shape['top']:.6e} 1"
    return "\n".join([
        "channel pulse check",
        f".include {Path(model).resolve()}",
        f"vp srcp 0 pulse(0 {half} {timing})",
        f"vn srcn 0 pulse(0 {-half} {timing})",
        f"rsp srcp inp {Z_PORT}",
        f"rsn srcn inn {Z_PORT}",
        "xline inp inn outp outn channel",
        f"rlp outp 0 {Z_PORT}",
        f"rln outn 0 {Z_PORT}",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let vdiff = v(outp) - v(outn)",
        "wrdata pulse.txt vdiff",
        ".endc",
        ".end",
        "",
    ])


def parse_waveform(text, stop=STOP):
    """Time and differential voltage from ngspice wrdata output."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["time", "vdiff"]:
        raise CheckError("unparsed ngspice output: no time/vdiff header")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise CheckError(f"unparsed ngspice output: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 100:
        raise CheckError("unparsed ngspice output: wrong shape")
    t, v = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) < 0) or t[-1] < 0.999 * stop:
        raise CheckError("unparsed ngspice output: incomplete or disordered waveform")
    return t, v


def simulate_pulse(model, step=STEP, stop=STOP, swing=SWING, shape=None):
    """Run the pulse deck in ngspice; returns time, voltage and the run's wall time."""
    model = Path(model)
    if not model.is_file():
        raise CheckError(f"missing subcircuit {model}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice not found")

    with tempfile.TemporaryDirectory(prefix="channel_check_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "pulse.sp").write_text(deck(model, swing, shape, stop, step))
        began = time.monotonic()
        run = subprocess.run([ngspice, "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True)
        seconds = time.monotonic() - began
        (folder / "ngspice.log").write_text(run.stdout + run.stderr)
        result = folder / "pulse.txt"
        if run.returncode != 0 or not result.is_file():
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
            raise CheckError(f"ngspice failed (exit {run.returncode}):\n{tail}")
        t, v = parse_waveform(result.read_text(), stop)

    grid = np.arange(int(round(stop / step)) + 1) * step
    return grid, np.interp(grid, t, v), seconds


# COMPARISON

def compare(predicted, simulated):
    """Peaks of both waveforms and the errors, in % of the predicted peak."""
    predicted, simulated = np.asarray(predicted), np.asarray(simulated)
    if predicted.shape != simulated.shape or predicted.size == 0:
        raise CheckError("waveforms differ in length")
    peak = np.max(predicted)
    if not peak > 0:
        raise CheckError("predicted pulse has no positive peak")
    return dict(
        predicted_peak=peak,
        simulated_peak=np.max(simulated),
        predicted_peak_index=int(np.argmax(predicted)),
        simulated_peak_index=int(np.argmax(simulated)),
        peak_error_pct=100 * (np.max(simulated) - peak) / peak,
        waveform_error_pct=100 * np.max(np.abs(simulated - predicted)) / peak,
    )


def run_check(model, sparameters, step=STEP, stop=STOP):
    f, sdd21 = read_sdd21(sparameters)
    _, predicted = predicted_pulse(f, sdd21, step, stop)
    _, simulated, seconds = simulate_pulse(model, step, stop)
    result = compare(predicted, simulated)
    result["ngspice_seconds"] = seconds
    result["passed"] = passed(result)
    return result


# A vector fit's last digits follow the machine's BLAS kernel, so a fresh fit is held to
# the committed model by its pulse through ngspice and never by its bytes.
def compare_models(model, reference, step=STEP, stop=STOP):
    """Pulse of a subcircuit against that of a reference subcircuit, in % of the reference peak."""
    _, expected, _ = simulate_pulse(reference, step, stop)
    _, simulated, _ = simulate_pulse(model, step, stop)
    return compare(expected, simulated)


def compare_plots(path, reference):
    """Mean absolute pixel difference of two PNG plots of equal size, on a 0 to 1 scale."""
    import matplotlib.image
    images = []
    for name in (path, reference):
        if not Path(name).is_file():
            raise CheckError(f"missing plot {name}")
        try:
            images.append(np.asarray(matplotlib.image.imread(str(name)), dtype=float))
        except Exception as error:
            raise CheckError(f"cannot read {name}: {error}") from error
    if images[0].shape != images[1].shape:
        raise CheckError(f"plots differ in size: {images[0].shape} and {images[1].shape}")
    return float(np.mean(np.abs(images[0] - images[1])))


def passed(result, limit=LIMIT_PCT):
    return max(abs(result["peak_error_pct"]), result["waveform_error_pct"]) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, default=ROOT / "bench/parts/channel.sp")
    parser.add_argument("--sparameters", type=Path, default=ROOT / "build/channel/channel.s4p")
    parser.add_argument("--against", type=Path, help="compare the model's pulse with this subcircuit's")
    parser.add_argument("--plot", type=Path, help="with --plot-against, compare two loss plots")
    parser.add_argument("--plot-against", type=Path)
    args = parser.parse_args(argv)

    if args.plot or args.plot_against:
        try:
            difference = compare_plots(args.plot, args.plot_against)
        except (CheckError, TypeError) as error:
            print(f"plot comparison failed: {error}")
            return 1
        print(f"plot_difference = {difference:.5f}")
        print("plot comparison " + ("passed" if difference <= PLOT_LIMIT else f"failed: above {PLOT_LIMIT}"))
        return 0 if difference <= PLOT_LIMIT else 1

    if args.against:
        try:
            result = compare_models(args.model, args.against)
        except CheckError as error:
            print(f"model comparison failed: {error}")
            return 1
        print(f"refit_peak_error_pct = {result['peak_error_pct']:.4f}")
        print(f"refit_waveform_error_pct = {result['waveform_error_pct']:.4f}")
        same = passed(result, REFIT_LIMIT_PCT)
        print("model comparison " + ("passed" if same else f"failed: error above {REFIT_LIMIT_PCT} %"))
        return 0 if same else 1

    try:
        result = run_check(args.model, args.sparameters)
    except CheckError as error:
        print(f"channel check failed: {error}")
        return 1

    print(f"predicted_peak_v = {result['predicted_peak']:.5f}")
    print(f"simulated_peak_v = {result['simulated_peak']:.5f}")
    print(f"predicted_peak_time_ps = {result['predicted_peak_index'] * STEP * 1e12:.1f}")
    print(f"simulated_peak_time_ps = {result['simulated_peak_index'] * STEP * 1e12:.1f}")
    print(f"peak_error_pct = {result['peak_error_pct']:.3f}")
    print(f"waveform_error_pct = {result['waveform_error_pct']:.3f}")
    print(f"ngspice_seconds = {result['ngspice_seconds']:.2f}")
    print("channel check " + ("passed" if result["passed"] else f"failed: error above {LIMIT_PCT} %"))
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
