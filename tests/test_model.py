#!/usr/bin/env python3
import contextlib
import io
import json
import math
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import synthetic_corner  # noqa: E402
from model import corner, cycle, ngspice, pam4, stateye  # noqa: E402
from model.__main__ import main as model_main  # noqa: E402

UI = corner.UNIT_INTERVAL_S
SAMPLES = corner.SAMPLES_PER_UI
LSB_V = 2.4e-3
STEP_V = 0.8 / 6                         # launched volts a level at 800 mVppd
BASELINE_V = 3 / 127 * STEP_V             # PRBS7 mean at a DC gain of one
MAIN_UI = 10
PEAK_S = (MAIN_UI + 0.5) * UI               # middle of the flat main cursor
TYPICAL = CASES / "corner_typical.json"


def corner_data(cursors, weights_v=None):
    """Corner data with a flat pulse of the given cursors {k: value}, main cursor k = 0 at 10 UI.

    k > 0 is a postcursor, k < 0 a precursor. The CTLE is linear with unity gain and the
    DAC is exact unless weights_v (19 line weights) are given.
    """
    pulse = np.zeros(24 * SAMPLES)
    for k, value in cursors.items():
        start = (MAIN_UI + k) * SAMPLES
        pulse[start:start + SAMPLES] = value
    if weights_v is None:
        weights_v = [16 * LSB_V] * 15 + [LSB_V * 2 ** i for i in range(4)]
    entry = {"off_v": -127.5 * LSB_V, "unary_v": list(weights_v[:15]), "binary_v": list(weights_v[15:])}
    line = list(np.linspace(-1, 1, 201))
    return {
        "format": corner.FORMAT, "corner": "test", "generator": "tests/test_model.py",
        "unit_interval_s": UI, "samples_per_ui": SAMPLES,
        "pulse_v_per_v": [list(pulse)] * 4,
        "slicer_response": [1.0],
        "trim_residue": 0.75,
        "ctle_dc": {"input_v": line, "output_v": line},
        "aperture_s": 4e-12, "aperture_width_s": 0.0, "clock_path_delay_s": 45e-12, "clock_source_delay_s": 3e-12,
        "dac": [entry] * 3, "band_v": 0.0,
        "input_noise_v_rms": 1e-3, "slicer_offset_sigma_v": 0.0, "coupling_time_constant_s": 1e-5,
    }


def sloped_pulse(rise_ui):
    """One-UI pulse at 10 UI whose edges each take rise_ui; slower edges leave a narrower window."""
    pulse = np.zeros(24 * SAMPLES)
    pulse[MAIN_UI * SAMPLES:(MAIN_UI + 1) * SAMPLES] = 1.0
    width = int(round(rise_ui * SAMPLES))
    return np.roll(np.convolve(pulse, np.ones(width) / width)[:pulse.size], -(width // 2))


def raises(function, *words):
    """Call function; it must raise ValueError whose message holds every word."""
    try:
        function()
    except ValueError as error:
        for word in words:
            assert str(word) in str(error), f"'{word}' missing from: {error}"
        return
    raise AssertionError(f"no ValueError, expected one naming {words}")


def close(value, expected, tolerance, what):
    assert abs(value - expected) <= tolerance, f"{what}: {value:.6g}, expected {expected:.6g} +- {tolerance:.2g}"


def eye_at_best(data, noise_v_rms=1e-3, jitter_s_rms=0.5e-12):
    eye = stateye.statistical_eye(data, 0, noise_v_rms, jitter_s_rms)
    return eye, stateye.sub_eyes(eye, stateye.best_time_index(eye))


def decoded_levels(words):
    bits = np.concatenate([cycle.word_bits(word).reshape(3, 4, 32).transpose(0, 2, 1).reshape(3, 128)
                           for word in words], axis=1)
    return 2 * bits.astype(int).sum(axis=0) - 3


def prbs7_errors(levels):
    """Fewest and next fewest mismatches of levels against PRBS7 PAM4 over its 127 alignments."""
    reference = pam4.prbs7_symbols()
    index = np.arange(levels.size)
    errors = sorted(int(np.count_nonzero(levels != reference[(index + offset) % 127])) for offset in range(127))
    return errors[0], errors[1]


# READING NGSPICE OUTPUT

def test_wrdata_table():
    table = ngspice.read_table(CASES / "wave_good.txt", ["time", "ck4"])
    assert np.allclose(table["time"], [0, 1e-12, 2e-12]) and np.allclose(table["ck4"], [0, 0.6, 1.2])


def test_wrdata_faults_fail():
    raises(lambda: ngspice.read_table(CASES / "wave_absent.txt", ["time"]), "wave_absent.txt", "no such file")
    raises(lambda: ngspice.read_table(CASES / "wave_garbled.txt", ["time"]), "wave_garbled.txt", "1.1e-0l")
    raises(lambda: ngspice.read_table(CASES / "wave_short_row.txt", ["time"]), "wave_short_row.txt", "line 3")
    raises(lambda: ngspice.read_table(CASES / "wave_no_header.txt", ["time"]), "wave_no_header.txt", "header")
    raises(lambda: ngspice.read_table(CASES / "wave_good.txt", ["vout"]), "wave_good.txt", "vout")
    raises(lambda: ngspice.read_table(CASES / "channel_garbled_wrdata.txt", ["vdiff"]), "-nan")


def test_log_figures():
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "run.log"
        log.write_text("Circuit: x\nslope = 2.5e-3\nDoing analysis\ndelay = 1.2e-11 targ= 3e-11 trig= 1e-11\n")
        assert ngspice.read_figures(log, ["slope", "delay"]) == {"slope": 2.5e-3, "delay": 1.2e-11}
        raises(lambda: ngspice.read_figures(log, ["slope", "gain"]), "run.log", "gain")
        log.write_text("slope = 2.5e-3x\n")
        raises(lambda: ngspice.read_figures(log, ["slope"]), "run.log", "2.5e-3x")
        log.write_text("slope = 1\nslope = 2\n")
        raises(lambda: ngspice.read_figures(log, ["slope"]), "run.log", "twice")
        raises(lambda: ngspice.read_figures(Path(folder) / "absent.log", ["slope"]), "absent.log")


# FIT FROM THE BLOCK RUNS

POLE_S = 20e-12
DELAY_S = 0.3e-9
GRID_HZ = 25e6 * np.arange(1, 4001)


def single_pole(f, pole_s=POLE_S, delay_s=DELAY_S):
    s = 2j * np.pi * np.asarray(f)
    return np.exp(-s * delay_s) / (1 + s * pole_s)


def single_pole_pulse(time_s, pole_s=POLE_S, delay_s=DELAY_S):
    """The transmitter's trapezoid through one pole and a delay, as four ramp responses."""
    def ramp(t):
        t = np.maximum(t, 0.0)
        return t - pole_s * (1 - np.exp(-t / pole_s))

    t = np.asarray(time_s) - delay_s
    edge = corner.EDGE_S
    return (ramp(t) - ramp(t - edge) - ramp(t - UI) + ramp(t - UI - edge)) / edge


def write_single_pole_runs(folder, scales=(1.0, 1.1, 1.2, 1.3)):
    """Block runs of a known answer: each code's transfer is one pole and a delay, times its scale."""
    folder = Path(folder)
    synthetic_corner.write_block_runs(folder)
    for code, scale in enumerate(scales):
        synthetic_corner.write_transfer(folder / f"ac_code{code}.txt", GRID_HZ, scale * single_pole(GRID_HZ))
    synthetic_corner.write_transfer(folder / "ac_trim.txt", GRID_HZ, 0.75 * scales[3] * single_pole(GRID_HZ))


def test_transfer_single_pole_pulse():
    pulse = corner.pulse_from_transfer(GRID_HZ, single_pole(GRID_HZ))
    time_s = np.arange(pulse.size) * UI / SAMPLES
    expected = single_pole_pulse(time_s)
    # A sample of time shift moves the edges by 3.6 % of the peak; the cut at 100 GHz rings by 0.2 %.
    error = np.max(np.abs(pulse - expected))
    assert error < 2.5e-3, f"pulse off the analytic one by {error:.4g} V/V"
    assert np.flatnonzero(np.abs(expected) > 1e-3 * expected.max())[-1] <= pulse.size - 2 * SAMPLES
    close(pulse.size, 11 * SAMPLES, 0, "samples kept")


def test_transfer_from_ngspice():
    deck = "\n".join([
        "single pole and delay",
        "vsrc src 0 dc 0 ac 1",
        "rsrc src line 50",
        f"tline line 0 far 0 z0=50 td={DELAY_S}",
        "rload far 0 50",
        "rpole far out 100k",
        f"cpole out 0 {POLE_S / 100e3}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 4000 25e6 100e9",
        "let h = v(out) / 0.5",
        "let re = real(h)",
        "let im = imag(h)",
        "wrdata ac_pole.txt re im",
        ".endc",
        ".end",
        "",
    ])
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "pole.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "pole.sp"], cwd=folder, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout[-500:] + run.stderr[-500:]
        frequency_hz, transfer = corner.read_transfer(Path(folder) / "ac_pole.txt")
    pulse = corner.pulse_from_transfer(frequency_hz, transfer)
    expected = single_pole_pulse(np.arange(pulse.size) * UI / SAMPLES)
    error = np.max(np.abs(pulse - expected))
    assert error < 2.5e-3, f"pulse off the analytic one by {error:.4g} V/V"


def test_transfer_couplings_leave_the_pulse():
    couplings = 2j * np.pi * GRID_HZ * 1e-5 / (1 + 2j * np.pi * GRID_HZ * 1e-5)
    plain = corner.pulse_from_transfer(GRID_HZ, single_pole(GRID_HZ))
    coupled = corner.pulse_from_transfer(GRID_HZ, couplings * single_pole(GRID_HZ))
    assert plain.size == coupled.size and np.max(np.abs(plain - coupled)) < 1e-5


def test_transfer_refuses_a_bad_pulse():
    transfer = single_pole(GRID_HZ)
    raises(lambda: corner.pulse_from_transfer(GRID_HZ, np.conj(transfer), source="case"), "case",
           "before its launch")
    raises(lambda: corner.pulse_from_transfer(GRID_HZ, -transfer), "negative")
    raises(lambda: corner.pulse_from_transfer(GRID_HZ, single_pole(GRID_HZ, pole_s=5e-9)), "not settled")
    raises(lambda: corner.pulse_from_transfer(GRID_HZ, single_pole(GRID_HZ, delay_s=25e-9)), "before its launch")


def test_transfer_refuses_a_bad_grid():
    def pulse(f):
        return corner.pulse_from_transfer(f, single_pole(f))

    raises(lambda: pulse(200e6 * np.arange(1, 501)), "too coarse")
    raises(lambda: pulse(GRID_HZ[:2000]), "stops at 5e+10 Hz")
    raises(lambda: pulse(np.delete(GRID_HZ, 1000)), "frequency 1001", "uniform")
    raises(lambda: pulse(GRID_HZ - 25e6), "frequency 1 is 0 Hz")
    raises(lambda: pulse(GRID_HZ + 10e6), "frequency 1 is 35000000 Hz")
    raises(lambda: pulse(30e6 * np.arange(1, 3001)), "does not divide")
    raises(lambda: pulse(25e6 * np.arange(1, 24001)), "past half the sample rate")


def test_fit_single_pole_pulse():
    with tempfile.TemporaryDirectory() as folder:
        write_single_pole_runs(folder)
        params = corner.check(corner.fit(folder, "test", "test"))
    expected = single_pole_pulse(np.arange(params.pulses.shape[1]) * UI / SAMPLES)
    for code, scale in enumerate((1.0, 1.1, 1.2, 1.3)):
        pulse = params.pulses[code]
        assert np.max(np.abs(pulse - scale * expected)) < 2.5e-3 * scale, f"pulse of code {code}"
        close(pulse.max(), scale * expected.max(), 2.5e-3 * scale, f"peak of code {code}")
    close(params.trim_residue, 0.75, 1e-6, "trim residue")
    close(params.ctle_dc_gain, synthetic_corner.CTLE_GAIN, 1e-3, "CTLE DC gain")
    close(params.input_noise_v_rms, 0.85e-3, 1e-12, "noise")


def test_fit_keeps_the_slowest_settling():
    with tempfile.TemporaryDirectory() as folder:
        write_single_pole_runs(folder)
        slow = single_pole(GRID_HZ, pole_s=60e-12, delay_s=0.5e-9)
        synthetic_corner.write_transfer(Path(folder) / "ac_code1.txt", GRID_HZ, slow)
        params = corner.check(corner.fit(folder, "test", "test"))
    length = corner.pulse_from_transfer(GRID_HZ, slow).size
    assert params.pulses.shape[1] == length > 11 * SAMPLES, params.pulses.shape
    expected = single_pole_pulse(np.arange(length) * UI / SAMPLES, pole_s=60e-12, delay_s=0.5e-9)
    assert np.max(np.abs(params.pulses[1] - expected)) < 2.5e-3


def test_fit_dac_lines():
    with tempfile.TemporaryDirectory() as folder:
        write_single_pole_runs(folder)
        names = (["vth_off_v"] + [f"vth_u{k}_v" for k in range(15)] + [f"vth_b{i}_v" for i in range(4)])
        values = [-0.3] + [-0.3 + 0.0384 + 1e-4 * k for k in range(15)] + [-0.3 + 0.0024 * 2 ** i for i in range(4)]
        (Path(folder) / "dac.log").write_text("".join(f"{n} = {v}\n" for n, v in zip(names, values)))
        params = corner.check(corner.fit(folder, "test", "test"))
    assert np.allclose(params.dac_off_v, -0.3)
    assert np.allclose(params.dac_weight_v[1], [0.0384 + 1e-4 * k for k in range(15)] + [0.0024 * 2 ** i for i in range(4)])


def test_fit_reads_the_band_and_the_aperture():
    with tempfile.TemporaryDirectory() as folder:
        write_single_pole_runs(folder)
        (Path(folder) / "band.log").write_text("Circuit: band\nband_mv = 3.75\n")
        params = corner.check(corner.fit(folder, "test", "test"))
    close(params.band_v, 3.75e-3, 1e-12, "band")
    close(params.aperture_width_s, synthetic_corner.APERTURE_WIDTH_S, 1e-18, "aperture width")
    close(params.aperture_s, synthetic_corner.APERTURE_S, 1e-18, "aperture")


def test_fit_faults_fail():
    def garble(folder, name, old, new):
        path = Path(folder) / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))

    def rewrite(folder, name, change):
        path = Path(folder) / name
        lines = path.read_text().splitlines()
        path.write_text("\n".join(change(lines)) + "\n")

    def flip_im(folder, name):
        f, transfer = corner.read_transfer(Path(folder) / name)
        synthetic_corner.write_transfer(Path(folder) / name, f, np.conj(transfer))

    faults = [
        (lambda f: (Path(f) / "ac_code2.txt").unlink(), ["ac_code2.txt", "no such file"]),
        (lambda f: (Path(f) / "ac_trim.txt").unlink(), ["ac_trim.txt", "no such file"]),
        (lambda f: flip_im(f, "ac_code1.txt"), ["ac_code1.txt", "before its launch"]),
        (lambda f: rewrite(f, "ac_code3.txt", lambda lines: lines[:1001]), ["ac_code3.txt", "stops at"]),
        (lambda f: rewrite(f, "ac_code0.txt", lambda lines: lines[:1]), ["ac_code0.txt", "0 rows"]),
        (lambda f: rewrite(f, "ac_trim.txt", lambda lines: lines[:500] + lines[501:]), ["ac_trim.txt", "uniform"]),
        (lambda f: rewrite(f, "ac_code2.txt", lambda lines: [lines[0].replace("im", "imag")] + lines[1:]),
         ["ac_code2.txt", "'im'"]),
        (lambda f: garble(f, "ac_code0.txt", "e-01 ", "e-0l "), ["ac_code0.txt", "e-0l"]),
        (lambda f: garble(f, "ac_code3.txt", "\n", "\n2.5e7 0.1\n"), ["ac_code3.txt", "2 values"]),
        (lambda f: rewrite(f, "ac_code2.txt", lambda lines: lines[:3001]), ["ac_code2.txt", "grid differs"]),
        (lambda f: garble(f, "ctle_dc.txt", "\n", "\n0.1 garbage 0.2\n"), ["ctle_dc.txt", "garbage"]),
        (lambda f: garble(f, "dac.log", "vth_u7_v", "vth_u7"), ["dac.log", "vth_u7_v"]),
        (lambda f: garble(f, "noise.log", "0.85", "abc"), ["noise.log", "abc"]),
        (lambda f: garble(f, "slicer.log", "aperture_s", "aperture"), ["slicer.log", "aperture_s"]),
        (lambda f: garble(f, "slicer.log", "clock_source_delay_s = 3e-12", "clock_source_delay_s = 3e-12 ps"),
         ["slicer.log", "clock_source_delay_s"]),
        (lambda f: garble(f, "slicer.log", "aperture_width_s", "aperture_span_s"), ["slicer.log", "aperture_width_s"]),
        (lambda f: (Path(f) / "band.log").unlink(), ["band.log", "no such file"]),
        (lambda f: garble(f, "band.log", "4.5", "4.5x"), ["band.log", "4.5x"]),
        (lambda f: garble(f, "band.log", "4.5", ""), ["band.log", "band_mv"]),
        (lambda f: garble(f, "band.log", "band_mv", "band"), ["band.log", "band_mv"]),
        (lambda f: garble(f, "band.log", "4.5", "-0.5"), ["band.log", "-0.5"]),
        (lambda f: (Path(f) / "band.log").write_text(""), ["band.log", "band_mv"]),
    ]
    for fault, words in faults:
        with tempfile.TemporaryDirectory() as folder:
            write_single_pole_runs(folder)
            fault(folder)
            raises(lambda: corner.fit(folder, "test", "test"), *words)


def test_fit_refuses_grids_that_differ():
    with tempfile.TemporaryDirectory() as folder:
        write_single_pole_runs(folder)
        f = 20e6 * np.arange(1, 5001)
        synthetic_corner.write_transfer(Path(folder) / "ac_code2.txt", f, single_pole(f))
        corner.pulse_from_transfer(f, single_pole(f))
        raises(lambda: corner.fit(folder, "test", "test"), "ac_code2.txt", "grid differs")


def test_corner_file_faults_fail():
    good = corner_data({0: 1.0})
    corner.check(good)
    faults = [
        ({"trim_residue": None}, "trim_residue"),
        ({"aperture_s": "4 ps"}, "aperture_s"),
        ({"dac": [good["dac"][0]] * 2}, "dac"),
        ({"ctle_dc": {"input_v": [0, 1, 2, 3, 4], "output_v": [0, 1, 2, 3, 4]}}, "ctle_dc.input_v"),
        ({"format": "islenta-corner-0"}, "islenta-corner-0"),
        ({"band_v": -1e-3}, "band_v"),
        ({"band_v": "4 mV"}, "band_v"),
        ({"aperture_width_s": 70e-12}, "aperture_width_s"),
    ]
    for change, word in faults:
        data = dict(good, **change)
        raises(lambda: corner.check(data, "case.json"), "case.json", word)
    for key in ("generator", "band_v", "aperture_width_s"):
        data = dict(good)
        del data[key]
        raises(lambda: corner.check(data, "case.json"), key, "missing")
    data = dict(good, pulse_v_per_v=[good["pulse_v_per_v"][0][:-1]] + good["pulse_v_per_v"][1:])
    raises(lambda: corner.check(data, "case.json"), "differ in length")
    data = json.loads(json.dumps(good))
    data["dac"][2]["unary_v"] = data["dac"][2]["unary_v"][:14]
    raises(lambda: corner.check(data, "case.json"), "dac[2].unary_v", "14 values")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "broken.json"
        path.write_text(TYPICAL.read_text()[:5000])
        raises(lambda: corner.load(path), "broken.json", "not JSON")


def test_schema_names_the_checked_keys():
    schema = json.loads((ROOT / "model/corner.schema.json").read_text())
    assert schema["required"] == list(corner.KEYS)
    assert set(schema["properties"]) == set(corner.KEYS)


def test_committed_synthetic_corner():
    with tempfile.TemporaryDirectory() as folder:
        fresh = Path(folder) / "corner.json"
        assert synthetic_corner.main(["synthetic_corner.py", str(fresh)]) == 0
        made, committed = corner.load(fresh), corner.load(TYPICAL)
    assert np.max(np.abs(made.pulses - committed.pulses)) < 1e-6
    assert np.allclose(made.dac_weight_v, committed.dac_weight_v, rtol=0, atol=1e-9)
    assert json.loads(TYPICAL.read_text())["generator"].startswith("tests/cases/synthetic_corner.py")


# STATISTICAL EYE

def test_one_cursor_eye():
    eye, eyes = eye_at_best(corner_data({0: 1.0}))
    z = norm.isf(4e-12)             # one level of four sits on each side of the edge
    for s, centre in enumerate((-2 * STEP_V, 0.0, 2 * STEP_V)):
        close(eyes[s]["height_v"], 2 * STEP_V - 2 * z * 1e-3, 5e-5, f"sub-eye {s} height")
        close(eyes[s]["centre_v"], centre - BASELINE_V, 5e-5, f"sub-eye {s} centre")


def test_two_cursor_eyes():
    z = norm.isf(16e-12)            # one level of four, with the worst of four ISI values
    for cursors, ratio in (({0: 1.0, 1: 0.1}, 0.1), ({-1: -0.15, 0: 1.0}, 0.15)):
        data = corner_data(cursors)
        _, eyes = eye_at_best(data)
        for s, centre in enumerate((-2 * STEP_V, 0.0, 2 * STEP_V)):
            close(eyes[s]["height_v"], 2 * STEP_V * (1 - 3 * ratio) - 2 * z * 1e-3, 5e-5,
                  f"sub-eye {s} of {cursors}")
            close(eyes[s]["centre_v"], centre - BASELINE_V * sum(cursors.values()), 5e-5,
                  f"centre {s} of {cursors}")


TAU_S = 10e-12
APERTURE_WIDTH_S = 20e-12
START_S = MAIN_UI * UI


def exponential_corner(aperture_width_s=APERTURE_WIDTH_S):
    """Corner data whose pulse is a single pole's decay exp(-(t - 10 UI) / 10 ps) from 10 UI on."""
    data = corner_data({0: 1.0})
    time_s = np.arange(24 * SAMPLES) * UI / SAMPLES
    pulse = np.where(time_s >= START_S, np.exp(-(time_s - START_S) / TAU_S), 0.0)
    data["pulse_v_per_v"] = [list(pulse)] * 4
    data["aperture_width_s"] = aperture_width_s
    return data


def exponential_average(time_s, width_s=APERTURE_WIDTH_S):
    """Mean of the decay over width_s centred on time_s, all of it after the start."""
    return np.exp(-(np.asarray(time_s) - START_S) / TAU_S) * 2 * TAU_S / width_s * np.sinh(width_s / (2 * TAU_S))


def test_aperture_average_of_a_single_pole_pulse():
    # Over 20 ps the decay of 10 ps averages to sinh(1) = 1.175 times its middle; 10 ps of
    # aperture would give 1.042 and none 1.
    params = corner.check(exponential_corner())
    times_s = START_S + np.array([10.5e-12, 15e-12, 22e-12, 40e-12])
    expected = exponential_average(times_s)
    got = params.sampled_pulse(0, times_s)
    assert np.allclose(got, expected, rtol=3e-3, atol=0), (got, expected)
    close(got[1] / params.pulse_at(0, times_s[1]), math.sinh(1.0), 5e-3, "average over the point value")
    point = corner.check(exponential_corner(0.0))
    assert np.array_equal(point.sampled_pulse(0, times_s), point.pulse_at(0, times_s))

    # statistical eye: the four level means sit 6 level steps of the averaged pulse apart
    eye = stateye.statistical_eye(exponential_corner(), 0, jitter_s_rms=0.0)
    late = np.flatnonzero(eye.times_s > START_S + 11e-12)
    assert late.size > 10, eye.times_s
    spread = eye.level_means_v[3, late] - eye.level_means_v[0, late]
    assert np.allclose(spread, 6 * STEP_V * exponential_average(eye.times_s[late]), rtol=3e-3, atol=0), spread

    # PRBS7 eye: the waveform at the instant itself, as the lane reads it
    samples, levels = stateye.prbs7_samples_v(exponential_corner(), 0, START_S + 15e-12)
    expected = STEP_V * (math.exp(-1.5) * (levels - levels.mean())
                         + math.exp(-1.5 - UI / TAU_S) * (np.roll(levels, 1) - levels.mean()))
    assert np.allclose(samples, expected, rtol=0, atol=3e-3 * 3 * STEP_V * math.exp(-1.5))

    # cycle model: main cursor and the next one
    model = cycle.CycleModel(exponential_corner(), sampling_time_s=START_S + 15e-12, seed=1, noise_v_rms=0.0)
    cursors = model.cursors(0)
    close(cursors[MAIN_UI], exponential_average(START_S + 15e-12), 3e-3 * cursors[MAIN_UI], "cycle main cursor")
    close(cursors[MAIN_UI + 1], exponential_average(START_S + 15e-12 + UI), 3e-3 * cursors[MAIN_UI + 1],
          "cycle postcursor")


BAND_V = 4e-3


def test_band_closes_each_sub_eye():
    # A slicer errs at the top of its sub-eye on the level above it after a previous level
    # at or below it (s + 1 of four), its threshold raised by half the band, and at the
    # bottom on the level below after a previous level above it (3 - s of four).
    data = corner_data({0: 1.0})
    data["band_v"] = BAND_V
    _, eyes = eye_at_best(data)
    for s, centre in enumerate((-2 * STEP_V, 0.0, 2 * STEP_V)):
        top = norm.isf(16e-12 / (s + 1)) * 1e-3
        bottom = norm.isf(16e-12 / (3 - s)) * 1e-3
        close(eyes[s]["height_v"], 2 * STEP_V - BAND_V - top - bottom, 5e-5, f"sub-eye {s} with the band")
        close(eyes[s]["centre_v"], centre - BASELINE_V + 0.5 * (bottom - top), 5e-5, f"centre {s} with the band")


def test_band_beside_the_previous_cursor():
    # The previous symbol both adds its cursor and sets the decision that the band holds.
    # A positive postcursor's worst case (-3 before the upper level) comes after a 0 and
    # loses half the band each side; a negative one's (+3 before the upper level) comes
    # after a 1 and gains it.
    z = norm.isf(16e-12)
    for ratio, sign in ((0.1, -1), (-0.1, 1)):
        data = corner_data({0: 1.0, 1: ratio})
        data["band_v"] = BAND_V
        _, eyes = eye_at_best(data)
        for s in range(3):
            close(eyes[s]["height_v"], 2 * STEP_V * (1 - 3 * abs(ratio)) + sign * BAND_V - 2 * z * 1e-3, 5e-5,
                  f"sub-eye {s} with a postcursor of {ratio}")


def test_noise_doubled_moves_the_eye():
    data = corner_data({0: 1.0, 1: 0.1})
    _, single = eye_at_best(data, 1e-3)
    _, double = eye_at_best(data, 2e-3)
    z = norm.isf(16e-12)
    for s in range(3):
        close(single[s]["height_v"] - double[s]["height_v"], 2 * z * 1e-3, 1e-4, f"sub-eye {s} loss")


def test_jitter_narrows_the_window():
    data = corner_data({0: 1.0})
    thresholds = [-2 * STEP_V - BASELINE_V, -BASELINE_V, 2 * STEP_V - BASELINE_V]
    windows = [stateye.phase_window_ui(stateye.statistical_eye(data, 0, 1e-3, jitter), thresholds)
               for jitter in (0.5e-12, 1e-12)]
    # At the window's edge the middle slicer errs on half the symbols once the instant
    # jitters past the pulse, so each edge moves by isf(2e-12) sigma.
    close(windows[0] - windows[1], 2 * norm.isf(2e-12) * 0.5e-12 / UI, 0.01, "window lost to 0.5 ps more jitter")
    assert 0.7 < windows[0] < 1.0, f"window {windows[0]}"


def test_slicer_response_narrows_the_window():
    # A response that averages the input over half a UI turns a flat pulse of one UI into
    # a trapezoid with ramps of half a UI, whose neighbour cursor reaches a quarter of the
    # main one 0.375 UI from its centre, where the sub-eyes close without noise. The window
    # of at most 0.75 UI loses at least a fifth of a UI against the flat pulse's.
    data = corner_data({0: 1.0})
    thresholds = [-2 * STEP_V - BASELINE_V, -BASELINE_V, 2 * STEP_V - BASELINE_V]
    half = SAMPLES // 4
    slow = dict(data, slicer_response=[1.0 / (2 * half + 1)] * (2 * half + 1))
    windows = [stateye.phase_window_ui(stateye.statistical_eye(d, 0), thresholds) for d in (data, slow)]
    assert windows[1] < 0.75 and windows[0] - windows[1] > 0.2, f"windows {windows}"


def test_slicer_response_of_a_pole():
    # One pole and a delay: the centroid lies one time constant after the delay, and the
    # response kept about it has the pole's transfer with that mean delay taken off, below
    # the taper over the top quarter of the grid.
    f = GRID_HZ
    pole_s = 8e-12
    response, delay_s = corner.slicer_response(f, 3.0 * single_pole(f, pole_s))
    # within half a sample: the discrete grid gives the slope of the phase at DC
    close(delay_s, DELAY_S + pole_s, 0.5e-12, "mean delay")
    close(response.sum(), 1.0, 1e-9, "sum")
    step_s = UI / SAMPLES
    t = (np.arange(response.size) - response.size // 2) * step_s
    for hz in (1e9, 5e9, 10e9, 20e9, 40e9):
        got = response @ np.exp(-2j * np.pi * hz * t)
        expected = single_pole(hz, pole_s) * np.exp(2j * np.pi * hz * delay_s)
        assert abs(got - expected) < 0.01, f"at {hz:.3g} Hz: {got:.4f}, expected {expected:.4f}"


def test_slicer_response_faults_fail():
    f = GRID_HZ
    raises(lambda: corner.slicer_response(f, -single_pole(f)), "sign swapped")
    raises(lambda: corner.slicer_response(f[:-1], single_pole(f)), "frequencies")
    good = corner_data({0: 1.0})
    for value, word in (([0.5, 0.5], "odd count"), ([0.5, 0.2, 0.2], "sums to"), ([0.0] * 32 + [1.0], "centroid"),
                        ([], "slicer_response")):
        raises(lambda: corner.check(dict(good, slicer_response=value), "case.json"), "slicer_response", word)
    with tempfile.TemporaryDirectory() as folder:
        synthetic_corner.write_block_runs(folder)
        (Path(folder) / "slicer_ac.txt").unlink()
        raises(lambda: corner.fit(folder, "test", "test"), "slicer_ac.txt", "no such file")


def test_threshold_margin_closes_the_window():
    eye = stateye.statistical_eye(corner_data({0: 1.0}), 0)
    outer = [-2 * STEP_V - BASELINE_V, 2 * STEP_V - BASELINE_V]
    centred = stateye.phase_window_ui(eye, [outer[0], -BASELINE_V, outer[1]])
    # one level of four may cross a threshold this close to it: isf(4e-12) = 6.84 sigma
    margins = [stateye.phase_window_ui(eye, [outer[0], STEP_V - BASELINE_V - margin_v, outer[1]])
               for margin_v in (7.1e-3, 6.6e-3)]
    assert centred > 0.7 and abs(margins[0] - centred) < 0.02 and margins[1] == 0.0, (centred, margins)


def test_compression_through_the_dc_curve():
    data = corner_data({0: 1.0})
    line = np.linspace(-1, 1, 201)
    data["ctle_dc"] = {"input_v": list(line), "output_v": list(0.5 * np.tanh(line / 0.5))}
    _, eyes = eye_at_best(data)
    levels = 0.5 * np.tanh((np.array([-3, -1, 1, 3]) * STEP_V - BASELINE_V) / 0.5)
    z = norm.isf(4e-12)
    for s in range(3):
        close(eyes[s]["height_v"], levels[s + 1] - levels[s] - 2 * z * 1e-3, 2e-4, f"compressed sub-eye {s}")
        close(eyes[s]["centre_v"], 0.5 * (levels[s + 1] + levels[s]), 1e-4, f"compressed centre {s}")


def test_baseline_of_the_statistical_eye():
    for cursors in ({0: 1.0}, {0: 0.5}, {0: 1.0, 1: 0.1}):
        data = corner_data(cursors)
        gain = sum(cursors.values())
        eye, eyes = eye_at_best(data)
        index = stateye.best_time_index(eye)
        plain = stateye.sub_eyes(stateye.statistical_eye(data, 0, mean_level=0.0), index)
        prbs = stateye.prbs7_sub_eyes(data, 0, eye.times_s[index])
        close(eye.baseline_v[index], BASELINE_V * gain, 1e-12, f"baseline of {cursors}")
        for s in range(3):
            close(plain[s]["centre_v"] - eyes[s]["centre_v"], BASELINE_V * gain, 5e-5, f"centre {s} moved, {cursors}")
            close(eyes[s]["centre_v"], prbs[s]["centre_v"], 5e-5, f"centre {s} against PRBS7, {cursors}")
            close(eyes[s]["height_v"], plain[s]["height_v"], 5e-5, f"height {s}, {cursors}")

    # the cycle model's levels with the couplings settled on PRBS7
    data = corner_data({0: 0.5})
    eye, _ = eye_at_best(data)
    model = cycle.CycleModel(data, sampling_time_s=float(eye.times_s[stateye.best_time_index(eye)]), seed=1,
                             noise_v_rms=0.0)
    model.far_end = "prbs7"
    model.baseline_v = model.level_step_v * model.pattern_mean()
    launched = [model.launch() for _ in range(2)]
    signal = np.concatenate([model.slicer_input_v(levels, 0, False) for levels in launched])
    levels = np.concatenate(launched)[:-MAIN_UI]
    for level, mean in zip(pam4.LEVELS, eye.level_means_v[:, stateye.best_time_index(eye)]):
        assert np.allclose(signal[MAIN_UI:][levels == level], mean, rtol=0, atol=1e-9), (level, mean)


def test_prbs7_eye():
    for cursors, ratio in (({0: 1.0}, 0.0), ({0: 1.0, 1: 0.1}, 0.1), ({-1: -0.15, 0: 1.0}, 0.15)):
        data = corner_data(cursors)
        params = corner.check(data)
        time_s = stateye.peak_time_s(params, 0)
        eyes = stateye.prbs7_sub_eyes(data, 0, time_s)
        # every pair of levels occurs in PRBS7 PAM4, so the worst ISI is reached
        for s in range(3):
            close(eyes[s]["height_v"], 2 * STEP_V * (1 - 3 * ratio), 1e-9, f"PRBS7 sub-eye {s} of {cursors}")
        mean = 3 / 127 * STEP_V * sum(cursors.values())
        for s, centre in enumerate((-2 * STEP_V, 0.0, 2 * STEP_V)):
            close(eyes[s]["centre_v"], centre - mean, 1e-9, f"PRBS7 centre {s} of {cursors}")


def test_prbs7_samples_follow_the_cursor_order():
    levels = pam4.prbs7_symbols()
    for cursors in ({0: 1.0, 1: 0.1}, {-1: -0.15, 0: 1.0}):
        data = corner_data(cursors)
        samples, sent = stateye.prbs7_samples_v(data, 0, stateye.peak_time_s(corner.check(data), 0))
        expected = sum(value * STEP_V * np.roll(levels, k) for k, value in cursors.items())
        expected -= levels.mean() * STEP_V * sum(cursors.values())
        assert np.array_equal(sent, levels)
        assert np.allclose(samples, expected, atol=1e-12), f"samples of {cursors}"


def test_smallest_sub_eye_in_both_orders():
    heights = [0.04, 0.05, 0.06]
    for order in (heights, heights[::-1]):
        eyes = [dict(height_v=h, centre_v=0.0) for h in order]
        index, entry = stateye.smallest_sub_eye(eyes)
        assert entry["height_v"] == 0.04 and order[index] == 0.04, (order, index)


def test_threshold_error_in_both_orders():
    eyes = [dict(height_v=0.1, centre_v=-0.2), dict(height_v=0.08, centre_v=0.0), dict(height_v=0.12, centre_v=0.2)]
    errors = [0.01, 0.001, -0.002]                # 10 %, 1.25 %, 1.67 %
    thresholds = [entry["centre_v"] + error for entry, error in zip(eyes, errors)]
    close(stateye.threshold_error_pct(thresholds, eyes), 10.0, 1e-9, "worst first")
    close(stateye.threshold_error_pct(thresholds[::-1], eyes[::-1]), 10.0, 1e-9, "worst last")
    closed = [dict(eyes[0]), eyes[1], eyes[2]]
    closed[0]["height_v"] = 0.0
    assert math.isinf(stateye.threshold_error_pct(thresholds, closed))


def test_widest_window_in_both_orders():
    windows = [0.2, 0.5, 0.3, 0.1]
    assert stateye.widest_window_code(windows) == 1
    assert stateye.widest_window_code(windows[::-1]) == 2
    assert stateye.widest_window_code([0.3, 0.5, 0.5, 0.1]) == 2
    assert stateye.widest_window_code([0.5, 0.1, 0.2, 0.50004]) == 3, "equal as printed"
    assert stateye.widest_window_code([0.5, 0.4999, 0.0, 0.0]) == 0
    raises(lambda: stateye.widest_window_code([0.0, 0.0, 0.0, 0.0]), "no CTLE code")
    close(stateye.centred_phase_window_ui(corner_data({0: 1.0, 1: 0.4}), 0), 0.0, 0.0, "window of a closed eye")


def test_model_error():
    close(stateye.model_error_pct(0.09, 0.1), 10.0, 1e-9, "model below")
    close(stateye.model_error_pct(0.12, 0.1), 20.0, 1e-9, "model above")
    raises(lambda: stateye.model_error_pct(0.1, 0.0), "not open")


def test_clock_source_phase():
    params = corner.check(corner_data({0: 1.0}))
    close(stateye.clock_pad_phase_s(params, 10.5 * UI), 1.5 * UI - 49e-12, 1e-18, "pad clock phase")
    close(stateye.clock_pad_phase_s(params, 10.2 * UI), 1.2 * UI - 49e-12, 1e-18, "pad clock phase")
    close(stateye.clock_source_phase_s(params, 10.5 * UI), 1.5 * UI - 52e-12, 1e-18, "source clock phase")
    close(stateye.clock_source_phase_s(params, 10.9 * UI), 0.9 * UI - 52e-12, 1e-18, "source clock phase")


# CYCLE MODEL

def test_cycle_ideal_thresholds_no_errors():
    params = corner.load(TYPICAL)
    model = cycle.CycleModel(params, seed=5, noise_v_rms=0.0)
    model.slicer_offset_v = [0.0, 0.0, 0.0]
    model.far_end = "prbs7"
    model.cursors(2)
    eyes = stateye.prbs7_sub_eyes(params, 2, model.sampling_time_s[2])
    codes = [round(entry["centre_v"] / LSB_V + 127.5) for entry in eyes]
    lines = [cycle.lines_of_code(code) for code in codes]
    words = [model.step(lines, 2, False) for _ in range(300)]
    errors, second = prbs7_errors(decoded_levels(words)[256:])
    assert errors == 0 and second > 10000, (codes, errors, second)


def test_band_decisions_hold_inside_the_band():
    thresholds = np.array([[0.0], [0.0]])
    inputs = np.array([[1.5e-3, -1.5e-3, -2.5e-3, 1.5e-3, 2.5e-3, 1.5e-3],
                       [-1.5e-3, 1.5e-3, 2.5e-3, -1.5e-3, -2.5e-3, -1.5e-3]])
    decided = cycle.band_decisions(inputs, thresholds, 4e-3, [0, 1])
    assert decided.tolist() == [[0, 0, 0, 0, 1, 1], [1, 1, 1, 1, 0, 0]], decided
    assert cycle.band_decisions(inputs, thresholds, 4e-3, [1, 0]).tolist() == [[1, 1, 0, 0, 1, 1],
                                                                             [0, 0, 1, 1, 0, 0]]
    assert cycle.band_decisions(inputs, thresholds, 0.0, [1, 0]).tolist() == [[1, 0, 0, 1, 1, 1],
                                                                            [0, 1, 1, 0, 0, 0]]
    # at exactly half the band below the threshold the held 1 gives way
    assert cycle.band_decisions(np.array([[-2e-3]]), np.array([[0.0]]), 4e-3, [1]).tolist() == [[0]]


def test_cycle_band_flips_a_known_decision():
    # The upper slicer sits just above or below level +1. Inside half the band it keeps the
    # decision of the symbol before, so a run of +1 decides 1 only when +3 came before it.
    levels = pam4.prbs7_symbols()
    last_other = [next(levels[(k - back) % 127] for back in range(1, 128) if levels[(k - back) % 127] != 1)
                  for k in range(127)]
    after_top = int(np.count_nonzero((levels == 1) & (np.array(last_other) == 3)))
    tops, ones = int(np.count_nonzero(levels == 3)), int(np.count_nonzero(levels == 1))
    assert 0 < after_top < ones - after_top, (after_top, ones)
    data = corner_data({0: 1.0})
    data["band_v"] = BAND_V
    plain = dict(data, band_v=0.0)
    cases = [(-1e-3, data, tops + after_top), (-3e-3, data, tops), (-1e-3, plain, tops),
             (1e-3, data, tops + after_top), (3e-3, data, tops + ones), (1e-3, plain, tops + ones)]
    lines = [cycle.lines_of_code(code) for code in (17, 128, 182)]
    for distance_v, params, expected in cases:
        model = cycle.CycleModel(params, sampling_time_s=PEAK_S, seed=6, noise_v_rms=0.0, jitter_s_rms=0.0)
        model.far_end = "prbs7"
        level_v = STEP_V - BASELINE_V
        model.slicer_offset_v = [0.0, 0.0, model.thresholds_v(lines)[2] + distance_v - level_v]
        words = [model.step(lines, 0, False) for _ in range(129)]
        upper = np.concatenate([cycle.word_bits(word)[8:12].T.ravel() for word in words[2:]])
        assert upper.size == 127 * 128
        count = int(upper.sum())
        assert count == 128 * expected, (distance_v, params["band_v"], count / 128, expected)


def test_cycle_jitter_on_the_sampling_instants():
    # A pulse that ramps through the sampling instant turns each instant's offset into a
    # voltage, so the instants are read back from the slicer input.
    pulse = np.zeros(24 * SAMPLES)
    ramp = np.arange(SAMPLES) / SAMPLES
    pulse[MAIN_UI * SAMPLES:(MAIN_UI + 1) * SAMPLES] = 0.2 + 0.8 * ramp
    pulse[(MAIN_UI + 1) * SAMPLES:(MAIN_UI + 2) * SAMPLES] = 1.0
    data = corner_data({0: 1.0})
    data["pulse_v_per_v"] = [list(pulse)] * 4
    slope = 0.8 / UI
    model = cycle.CycleModel(data, sampling_time_s=PEAK_S, seed=9, noise_v_rms=0.0)
    assert model.jitter_s_rms == stateye.JITTER_S_RMS == 0.5e-12
    model.far_end = "prbs7"
    model.baseline_v = model.level_step_v * model.pattern_mean()
    launched, signal, drawn = [], [], []
    for _ in range(40):
        levels = model.launch()
        launched.append(levels)
        signal.append(model.slicer_input_v(levels, 0, False))
        drawn.append(model.jitter_s)
    levels, signal, drawn = np.concatenate(launched), np.concatenate(signal), np.concatenate(drawn)
    # sample n carries symbol n - 10 on the ramp and symbol n - 11 on the flat top
    main, previous = levels[1:-MAIN_UI], levels[:-MAIN_UI - 1]
    signal, drawn = signal[MAIN_UI + 1:], drawn[MAIN_UI + 1:]
    nominal = STEP_V * (0.6 * main + previous) - model.baseline_v * 1.6
    instants = (signal - nominal) / ((STEP_V * main - model.baseline_v) * slope)
    assert np.allclose(instants, drawn, rtol=0, atol=1e-16)
    close(np.sqrt(np.mean(instants ** 2)), 0.5e-12, 0.02e-12, f"rms jitter over {instants.size} instants")
    close(np.mean(instants), 0.0, 0.03e-12, "mean instant")
    still = cycle.CycleModel(data, sampling_time_s=PEAK_S, seed=9, noise_v_rms=0.0, jitter_s_rms=0.0)
    still.far_end = "prbs7"
    still.baseline_v = model.baseline_v
    levels = still.launch()
    assert np.allclose(still.slicer_input_v(levels, 0, False)[MAIN_UI + 1:],
                       STEP_V * (0.6 * levels[1:-MAIN_UI] + levels[:-MAIN_UI - 1]) - model.baseline_v * 1.6,
                       rtol=0, atol=1e-12)
    assert np.all(still.jitter_s == 0)
    raises(lambda: cycle.CycleModel(data, sampling_time_s=PEAK_S, jitter_s_rms=-1e-12), "jitter")


def test_cycle_jitter_at_the_peak():
    # At a peak of curvature k the mean sample falls by k sigma^2 / 2.
    pulse = np.zeros(24 * SAMPLES)
    time_s = (np.arange(SAMPLES) - SAMPLES / 2) * UI / SAMPLES
    curvature = -2.0 / (0.5 * UI) ** 2
    pulse[MAIN_UI * SAMPLES:(MAIN_UI + 1) * SAMPLES] = 1.0 + 0.5 * curvature * time_s ** 2
    data = corner_data({0: 1.0})
    data["pulse_v_per_v"] = [list(pulse)] * 4
    model = cycle.CycleModel(data, sampling_time_s=PEAK_S, seed=3, noise_v_rms=0.0, jitter_s_rms=2e-12)
    model.far_end = ("constant", 3)
    model.baseline_v = 0.0
    samples = np.concatenate([model.slicer_input_v(model.launch(), 0, False) for _ in range(40)])[MAIN_UI:]
    loss = 3 * STEP_V - samples.mean()
    close(loss, -3 * STEP_V * 0.5 * curvature * (2e-12) ** 2, 0.05 * loss, "mean loss at the peak")


def test_cycle_word_format():
    decisions = np.zeros((3, 128), dtype=np.uint8)
    decisions[1, 4 * 5 + 2] = 1
    word = cycle.word_of_decisions(decisions)
    assert word == 1 << (32 * (4 * 1 + 2) + 5), hex(word)
    rng = np.random.default_rng(11)
    decisions = rng.integers(0, 2, (3, 128)).astype(np.uint8)
    bits = cycle.word_bits(cycle.word_of_decisions(decisions))
    for s, symbol in ((0, 0), (1, 37), (2, 127), (2, 64)):
        assert bits[4 * s + symbol % 4, symbol // 4] == decisions[s, symbol]


def test_cycle_shift():
    data = corner_data({0: 1.0})
    lines = [cycle.lines_of_code(code) for code in (17, 128, 238)]   # about -2, 0, +2 levels
    streams = []
    for shift in range(4):
        model = cycle.CycleModel(data, sampling_time_s=PEAK_S, seed=2, shift=shift, noise_v_rms=0.0)
        model.far_end = "prbs7"
        streams.append(decoded_levels([model.step(lines, 0, False) for _ in range(4)]))
    assert prbs7_errors(streams[0][16:])[0] == 0
    for shift in range(1, 4):
        assert np.array_equal(streams[shift][shift:], streams[0][:-shift]), f"shift {shift}"
        assert np.all(streams[shift][:shift] == -1), "idle input decides -1 with thresholds -2, 0, +2"
    assert len({cycle.CycleModel(data, sampling_time_s=PEAK_S, seed=seed).shift for seed in range(20)}) == 4


def test_cycle_baseline_after_constant_symbol():
    data = corner_data({0: 1.0})
    model = cycle.CycleModel(data, sampling_time_s=PEAK_S, seed=4, noise_v_rms=0.0)
    model.slicer_offset_v = [0.0, 0.0, 0.0]
    lines = [cycle.lines_of_code(code) for code in (17, 128, 238)]
    model.far_end = ("constant", 3)
    for _ in range(10):
        model.step(lines, 0, False)
    close(model.baseline_v, 3 * STEP_V, 1e-12, "couplings settled on the constant symbol")

    model.far_end = "prbs7"
    start_s = model.time_s
    first = cycle.word_bits(model.step(lines, 0, False))
    mean_v = 3 / 127 * STEP_V
    for microseconds in (10, 30, 60):
        while model.time_s - start_s < microseconds * 1e-6 - 1e-12:
            word = model.step(lines, 0, False)
        elapsed_s = model.time_s - start_s
        expected = mean_v + (3 * STEP_V - mean_v) * math.exp(-elapsed_s / 1e-5)
        close(model.baseline_v, expected, 0.01 * (3 * STEP_V) * math.exp(-elapsed_s / 1e-5) + 2e-4,
              f"baseline after {microseconds} us")
    last = cycle.word_bits(word)
    middle_first, middle_last = first[4:8].mean(), last[4:8].mean()
    assert middle_first < 0.05 and 0.35 < middle_last < 0.65, (middle_first, middle_last)


def test_cycle_lines_against_code():
    weights = [16 * LSB_V] * 15 + [LSB_V * 2 ** i for i in range(4)]
    model = cycle.CycleModel(corner_data({0: 1.0}, weights), sampling_time_s=PEAK_S, seed=1)
    for code in range(256):
        thresholds = model.thresholds_v([cycle.lines_of_code(code)] * 3)
        assert np.allclose(thresholds, (code - 127.5) * LSB_V, atol=1e-12), code

    # b1 and b2 wired to each other's line
    right = cycle.lines_of_code(0x12)
    crossed = right ^ (0b110 << 15)
    change = model.thresholds_v([crossed] * 3) - model.thresholds_v([right] * 3)
    assert np.allclose(change, 2 * LSB_V), change

    # u3 stuck low under a higher unary line
    stuck = cycle.lines_of_code(0x80) & ~(1 << 3)
    change = model.thresholds_v([stuck] * 3) - model.thresholds_v([cycle.lines_of_code(0x80)] * 3)
    assert np.allclose(change, -16 * LSB_V), change

    # the weights come line by line from the corner
    weights[5] = 20 * LSB_V
    model = cycle.CycleModel(corner_data({0: 1.0}, weights), sampling_time_s=PEAK_S, seed=1)
    change = model.thresholds_v([cycle.lines_of_code(0x60)] * 3) - (0x60 - 127.5) * LSB_V
    assert np.allclose(change, 4 * LSB_V), change
    raises(lambda: model.thresholds_v([1 << 19, 0, 0]), "19-bit", str(1 << 19))
    raises(lambda: model.thresholds_v([0, 0]), "2 line words")


def test_cycle_trim_short():
    data = corner_data({0: 1.0})
    lines = [cycle.lines_of_code(128)] * 3
    inputs = []
    for trim_short in (False, True):
        model = cycle.CycleModel(data, sampling_time_s=PEAK_S, seed=3, noise_v_rms=0.0)
        model.far_end = "prbs7"
        model.baseline_v = 0.0
        inputs.append(model.slicer_input_v(model.launch(), 0, trim_short))
    assert np.allclose(inputs[1], 0.75 * inputs[0]) and np.max(np.abs(inputs[0])) > 0.3

    # idle far end with the input shorted: offsets and noise alone
    for offset_v, density in ((+5e-3, 1.0), (-5e-3, 0.0), (0.0, norm.sf(1.2))):
        model = cycle.CycleModel(data, sampling_time_s=PEAK_S, seed=3, noise_v_rms=1e-3)
        model.slicer_offset_v = [offset_v] * 3
        ones = np.mean([cycle.word_bits(model.step([cycle.lines_of_code(128)] * 3, 0, True)).mean()
                        for _ in range(20)])
        close(ones, density, 0.02, f"ones density at {offset_v} V offset, threshold 1.2 mV, noise 1 mV rms")


def test_cycle_closed_eye_samples_at_the_peak():
    model = cycle.CycleModel(corner_data({0: 1.0, 1: 0.4}), seed=1)
    model.cursors(0)
    close(model.sampling_time_s[0], PEAK_S, UI / SAMPLES, "sampling instant of a closed eye")


def test_cycle_bad_settings_fail():
    model = cycle.CycleModel(corner_data({0: 1.0}), sampling_time_s=PEAK_S, seed=1)
    lines = [cycle.lines_of_code(128)] * 3

    def far_end(value):
        model.far_end = value

    raises(lambda: far_end("noise"), "noise")
    raises(lambda: far_end(("constant", 2)), "constant")
    raises(lambda: model.step(lines, 4, False), "CTLE code 4")
    raises(lambda: model.step(lines, 0, 2), "trim_short 2")
    raises(lambda: cycle.CycleModel(corner_data({0: 1.0}), sampling_time_s=PEAK_S, shift=4), "shift 4")
    raises(lambda: cycle.lines_of_code(256), "256")


def test_cycle_fits_the_dc_slope_once():
    fits = []
    polyfit = np.polyfit

    def counted(*args, **kwargs):
        fits.append(1)
        return polyfit(*args, **kwargs)

    model = cycle.CycleModel(corner_data({0: 1.0}), sampling_time_s=PEAK_S, seed=1)
    model.far_end = "prbs7"
    lines = [cycle.lines_of_code(code) for code in (17, 128, 238)]
    np.polyfit = counted
    try:
        for _ in range(50):
            model.step(lines, 0, False)
        stateye.prbs7_sub_eyes(model.corner, 0, PEAK_S)
    finally:
        np.polyfit = polyfit
    assert len(fits) == 1, f"{len(fits)} fits of the DC slope"


def test_cycle_speed():
    model = cycle.CycleModel(TYPICAL, seed=1)
    model.far_end = "prbs7"
    lines = [cycle.lines_of_code(code) for code in (46, 127, 207)]
    model.step(lines, 2, False)
    count = 3000
    began = time.perf_counter()
    for _ in range(count):
        model.step(lines, 2, False)
    seconds = time.perf_counter() - began
    print(f"cycle model: {count} words in {seconds:.2f} s, {count / seconds:.0f} words/s")


# COMMAND LINE

def test_command_line():
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = model_main(["eye", str(TYPICAL), "--code", "2", "--codes", "46", "127", "207"])
    text = output.getvalue()
    assert status == 0, text
    assert "1.000 mV rms noise, 0.50 ps rms jitter" in text and "0.850 mV rms noise" in text
    for name in ("phase_window_ui", "threshold_error_pct", "prbs_sub_eye_mv", "sampling_time_ps",
                 "clock_pad_phase_ps", "clock_source_phase_ps", "phase_window_measured_noise_ui"):
        assert f"\n{name} = " in text, name
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = model_main(["eye", str(TYPICAL), "--code", "2", "--codes", "46", "127", "207", "--set-noise-only"])
    short = output.getvalue()
    assert status == 0, short
    assert "measured_noise" not in short and "0.850 mV rms noise" not in short
    for name in ("phase_window_ui", "threshold_error_pct", "prbs_sub_eye_mv", "clock_source_phase_ps"):
        line = next(line for line in text.splitlines() if line.startswith(f"{name} = "))
        assert f"\n{line}\n" in short, name
    errors = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
        assert model_main(["eye", str(CASES / "corner_absent.json"), "--code", "2"]) == 1
    assert "corner_absent.json" in errors.getvalue()


def test_command_line_carries_offsets_with_temperature():
    # offsets read at 0 C and carried to 100 C grow by 373.15 / 273.15
    codes = (17, 128, 238)
    offsets_mv = (9.0, -3.0, 0.5)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "flat.json"
        corner.save(corner_data({0: 1.0}), path)

        def thresholds(*extra):
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                status = model_main(["eye", str(path), "--code", "0", "--codes", *map(str, codes),
                                     "--offsets-mv", *map(str, offsets_mv), *extra])
            assert status == 0, output.getvalue()
            text = output.getvalue()
            return [float(text.split(f"\nthreshold{s}_mv = ")[1].split()[0]) for s in range(3)], text

        for trained, here in ((273.15, 373.15), (373.15, 273.15)):
            got, text = thresholds("--offsets-kelvin", str(trained), str(here))
            for s, (code, offset) in enumerate(zip(codes, offsets_mv)):
                close(got[s], (code - 127.5) * 2.4 - offset * here / trained, 0.006, f"threshold {s}, {trained} to {here} K")
            assert f"carried from {trained:g} K to {here:g} K" in text
        got, _ = thresholds()
        for s, (code, offset) in enumerate(zip(codes, offsets_mv)):
            close(got[s], (code - 127.5) * 2.4 - offset, 0.006, f"threshold {s} at the trained temperature")

        for bad in (["--offsets-kelvin", "0", "100"], ["--offsets-kelvin", "273.15", "-5"]):
            errors = io.StringIO()
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
                assert model_main(["eye", str(path), "--code", "0", "--codes", *map(str, codes), *bad]) == 1
            assert "temperature" in errors.getvalue(), errors.getvalue()
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            assert model_main(["eye", str(path), "--code", "0", "--offsets-kelvin", "273.15", "373.15"]) == 1
        assert "--offsets-kelvin" in errors.getvalue()


def test_command_line_closed_eye():
    output = io.StringIO()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "closed.json"
        corner.save(corner_data({0: 1.0, 1: 0.4}), path)
        with contextlib.redirect_stdout(output):
            assert model_main(["eye", str(path), "--code", "0"]) == 0
    text = output.getvalue()
    for line in ("phase_window_ui = 0.0000", "threshold_error_pct = inf", "smallest_sub_eye_mv = 0.00"):
        assert f"\n{line}\n" in text, line


def test_command_line_choose():
    rises = [0.2, 0.5, 0.35, 0.6]
    for order, expected in ((rises, 0), (rises[::-1], 3)):
        data = corner_data({0: 1.0})
        data["pulse_v_per_v"] = [list(sloped_pulse(rise)) for rise in order]
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.json"
            corner.save(data, path)
            with contextlib.redirect_stdout(output):
                assert model_main(["choose", str(path)]) == 0
        text = output.getvalue()
        windows = [float(text.split(f"phase_window_code{code}_ui = ")[1].split()[0]) for code in range(4)]
        assert windows[expected] == max(windows) and len(set(windows)) == 4, windows
        assert f"\nctle_code = {expected}\n" in text, text
        assert "1.000 mV rms noise, 0.50 ps rms jitter" in text
    errors = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
        assert model_main(["choose", str(CASES / "corner_absent.json")]) == 1
    assert "corner_absent.json" in errors.getvalue()


def test_command_line_fit():
    with tempfile.TemporaryDirectory() as folder:
        runs = Path(folder) / "runs"
        runs.mkdir()
        write_single_pole_runs(runs)
        out = Path(folder) / "test.json"
        with contextlib.redirect_stdout(io.StringIO()):
            assert model_main(["fit", str(runs), "--corner", "test", "--out", str(out)]) == 0
        data = json.loads(out.read_text())
        assert data["generator"].endswith(f"--corner test --out {out}")
        (runs / "ac_code1.txt").unlink()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            assert model_main(["fit", str(runs), "--corner", "test", "--out", str(out)]) == 1


def main():
    cases = [(name[5:], case) for name, case in globals().items() if name.startswith("test_")]
    failures = 0
    for name, case in cases:
        try:
            case()
        except Exception as error:
            failures += 1
            print(f"FAIL {name}")
            print(f"  {name}: {type(error).__name__} {error}".rstrip(), file=sys.stderr)
        else:
            print(f"PASS {name}")
    print(f"{len(cases) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
