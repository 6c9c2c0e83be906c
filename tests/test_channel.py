#!/usr/bin/env python3
import contextlib
import io
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "channel"))

import check  # noqa: E402

F_STEP = 10e6
F_WIDE = 200e9                # wide enough that the FFT truncation stays below 0.1 %


def wide_grid():
    return np.arange(0, F_WIDE + F_STEP / 2, F_STEP)


def ramp_through_pole(t, pole_time):
    """Response of a unit single-pole low-pass to the ramp t u(t)."""
    t = np.maximum(t, 0)
    return t - pole_time * (1 - np.exp(-t / pole_time))


def analytic_pulse(t, swing, shape, pole_time, delay):
    """Trapezoid through a single pole and a pure delay, halved by the matched ends."""
    start, rise, top, fall = shape["start"], shape["rise"], shape["top"], shape["fall"]
    end = start + rise + top
    kinks = [(start, 1 / rise), (start + rise, -1 / rise), (end, -1 / fall), (end + fall, 1 / fall)]
    return swing / 2 * sum(slope * ramp_through_pole(t - at - delay, pole_time) for at, slope in kinks)


def deviation_pct(wave, reference):
    return 100 * np.max(np.abs(wave - reference)) / np.max(reference)


def quiet_main(argv):
    with contextlib.redirect_stdout(io.StringIO()):
        return check.main(argv)


# KNOWN ANSWERS

def test_single_pole_pulse():
    f = wide_grid()
    pole_time, delay = 1 / (2 * np.pi * 6e9), 0.4e-9
    sdd21 = np.exp(-2j * np.pi * f * delay) / (1 + 2j * np.pi * f * pole_time)
    shape = check.pulse_shape(rise=8e-12, fall=20e-12)
    t, wave = check.predicted_pulse(f, sdd21, shape=shape)
    expected = analytic_pulse(t, check.SWING, shape, pole_time, delay)

    # The case must be able to see each slip it guards against.
    swapped = analytic_pulse(t, check.SWING, check.pulse_shape(rise=20e-12, fall=8e-12), pole_time, delay)
    assert deviation_pct(swapped, expected) > 5
    assert deviation_pct(wave, expected) < 0.5
    assert deviation_pct(2 * wave, expected) > 50
    assert deviation_pct(-wave, expected) > 50
    assert abs(t[np.argmax(wave)] - t[np.argmax(expected)]) <= 2e-12


def test_pulse_area():
    f = wide_grid()
    shape = check.pulse_shape()
    t, wave = check.predicted_pulse(f, np.ones_like(f, dtype=complex), shape=shape)
    area = np.sum(wave) * check.STEP
    assert abs(area - check.SWING / 2 * check.UNIT_INTERVAL) < 1e-3 * check.SWING * check.UNIT_INTERVAL


def delay_and_pole(f):
    """SDD21 of tests/cases/channel_delay.sp between 50 ohm ends."""
    return np.exp(-2j * np.pi * f * 0.5e-9) / (1 + 2j * np.pi * f * 25 * 0.5e-12)


def test_delay_line_in_ngspice():
    f = wide_grid()
    _, predicted = check.predicted_pulse(f, delay_and_pole(f))
    _, simulated, _ = check.simulate_pulse(CASES / "channel_delay.sp")
    result = check.compare(predicted, simulated)
    assert result["waveform_error_pct"] < 0.5
    assert check.passed(result)


def test_crossed_pair_fails():
    f = wide_grid()
    _, predicted = check.predicted_pulse(f, delay_and_pole(f))
    _, simulated, _ = check.simulate_pulse(CASES / "channel_swapped.sp")
    result = check.compare(predicted, simulated)
    assert not check.passed(result)
    assert result["simulated_peak"] < 0.05 * result["predicted_peak"]


def test_worst_error_in_either_order():
    t = np.arange(2000) * check.STEP
    predicted = np.exp(-((t - 1e-9) / 50e-12) ** 2)
    early, late = predicted.copy(), predicted.copy()
    early[100] += 0.01
    early[1500] += 0.03
    late[100] += 0.03
    late[1500] += 0.01
    for wave in (early, late):
        result = check.compare(predicted, wave)
        assert abs(result["waveform_error_pct"] - 3) < 1e-9
        assert not check.passed(result)
    assert check.passed(check.compare(predicted, predicted * 1.015))
    assert not check.passed(check.compare(predicted, predicted * 1.025))
    assert not check.passed(check.compare(predicted, predicted * 0.975))


def test_refit_comparison():
    same = check.compare_models(CASES / "channel_delay.sp", CASES / "channel_delay.sp")
    assert check.passed(same, check.REFIT_LIMIT_PCT)
    other = check.compare_models(CASES / "channel_swapped.sp", CASES / "channel_delay.sp")
    assert not check.passed(other, check.REFIT_LIMIT_PCT)


def test_plot_comparison():
    plot = ROOT / "doc/channel_loss.png"
    assert check.compare_plots(plot, plot) == 0
    for other in (ROOT / "doc/eye_typical.png", CASES / "channel_absent.png"):
        try:
            check.compare_plots(plot, other)
        except check.CheckError:
            continue
        raise AssertionError(f"plot comparison with {other.name} did not fail")


# MISSING OR GARBLED INPUT

def test_missing_model_fails():
    assert quiet_main(["--model", str(CASES / "channel_absent.sp")]) != 0


def test_missing_sparameters_fails():
    assert quiet_main(["--model", str(CASES / "channel_delay.sp"),
                       "--sparameters", str(CASES / "channel_absent.s4p")]) != 0


def test_garbled_sparameters_fail():
    try:
        check.read_sdd21(CASES / "channel_garbled.s4p")
    except check.CheckError:
        pass
    else:
        raise AssertionError("garbled Touchstone file was accepted")
    assert quiet_main(["--model", str(CASES / "channel_delay.sp"),
                       "--sparameters", str(CASES / "channel_garbled.s4p")]) != 0


def test_garbled_ngspice_output_fails():
    for text in [(CASES / "channel_garbled_wrdata.txt").read_text(), "", "time vdiff\n"]:
        try:
            check.parse_waveform(text)
        except check.CheckError:
            continue
        raise AssertionError("garbled ngspice output was accepted")


def test_truncated_ngspice_output_fails():
    t = np.arange(0, 10e-9, 1e-12)
    text = "time vdiff\n" + "".join(f"{x:.6e} 0.0\n" for x in t)
    try:
        check.parse_waveform(text)
    except check.CheckError:
        return
    raise AssertionError("waveform that stops at 10 ns was accepted")


# PRODUCT MODEL

def test_committed_model():
    import channel
    with tempfile.TemporaryDirectory() as folder:
        touchstone = Path(folder) / "channel.s4p"
        f = np.arange(0, channel.F_STOP + channel.F_STEP / 2, channel.F_STEP)
        channel.channel_networks(f)[0].write_touchstone(str(touchstone.with_suffix("")), skrf_comment=False)
        result = check.run_check(ROOT / "bench/parts/channel.sp", touchstone)
    assert result["passed"]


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
