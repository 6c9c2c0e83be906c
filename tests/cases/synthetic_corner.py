#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import corner  # noqa: E402

# Block-run files of a made-up corner, in the format that the block runs write, and the
# corner file fitted from them. No circuit is simulated here: the couplings, channel, pads
# and CTLE are a few poles and a skin-effect term, chosen so that the pulse looks like ours
# (8 dB of channel loss at 8 GHz, about 8 dB of boost at the top code, near-unity gain
# above the couplings' 16 kHz corner).

FREQUENCY_STEP_HZ = 25e6
FREQUENCIES = 4000

CHANNEL_DELAY_S = 0.8e-9
SKIN_NEPER = 0.35             # at 1 GHz, growing with the square root of frequency
DIELECTRIC_POLE_HZ = 12e9
PAD_POLE_HZ = 30e9
TERMINATION_GAIN = 2 * 88 / 188   # matched launch into 2 x 44 ohm
CTLE_GAIN = 0.97
CTLE_ZERO_HZ = (8e9, 5e9, 3.5e9, 2.5e9)
CTLE_POLES_HZ = (12e9, 30e9)
TRIM_RESIDUE = 10 ** (-2.5 / 20)
CTLE_LIMIT_V = 1.2            # tanh knee of the DC curve, at the pad
SLICER_GAIN = 0.52            # slicer input to its flip-flop's data pair
SLICER_POLES_HZ = (15e9, 60e9)
SLICER_DELAY_S = 4e-12

APERTURE_S = 4e-12
APERTURE_WIDTH_S = 62.5e-12 / 40   # the aperture run's bracket, a 40th of a unit interval
CLOCK_PATH_DELAY_S = 45e-12
CLOCK_SOURCE_DELAY_S = 3e-12
LSB_V = 2.40e-3
NOISE_MV_RMS = 0.85
BAND_MV = 4.5


def front_end(f, code):
    """Made-up transfer from the launched voltage to the slicer input."""
    s = 2j * np.pi * f
    couplings = s * corner.COUPLING_TIME_CONSTANT_S / (1 + s * corner.COUPLING_TIME_CONSTANT_S)
    channel = np.exp(-SKIN_NEPER * np.sqrt(1j * f / 1e9) - s * CHANNEL_DELAY_S) / (1 + 1j * f / DIELECTRIC_POLE_HZ)
    pad = TERMINATION_GAIN / (1 + 1j * f / PAD_POLE_HZ)
    ctle = CTLE_GAIN * (1 + 1j * f / CTLE_ZERO_HZ[code])
    for pole in CTLE_POLES_HZ:
        ctle = ctle / (1 + 1j * f / pole)
    return couplings * channel * pad * ctle


def slicer(f):
    """Made-up transfer from the slicer input to its flip-flop's data pair."""
    transfer = SLICER_GAIN * np.exp(-2j * np.pi * f * SLICER_DELAY_S)
    for pole in SLICER_POLES_HZ:
        transfer = transfer / (1 + 1j * f / pole)
    return transfer


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    Path(path).write_text(text + "\n")


def write_transfer(path, f, transfer):
    write_table(path, {"frequency": f, "re": transfer.real, "im": transfer.imag})


def write_block_runs(directory):
    directory = Path(directory)
    f = FREQUENCY_STEP_HZ * np.arange(1, FREQUENCIES + 1)
    for code in range(corner.CODES):
        write_transfer(directory / f"ac_code{code}.txt", f, front_end(f, code))
    write_transfer(directory / "ac_trim.txt", f, TRIM_RESIDUE * front_end(f, corner.CODES - 1))
    write_transfer(directory / "slicer_ac.txt", f, slicer(f))

    vin = np.linspace(-0.6, 0.6, 121)
    vout = CTLE_GAIN * CTLE_LIMIT_V * np.tanh(vin / CTLE_LIMIT_V)
    write_table(directory / "ctle_dc.txt", {"v-sweep": vin, "vin": vin, "vout": vout})

    (directory / "slicer.log").write_text(f"aperture_s = {APERTURE_S}\naperture_width_s = {APERTURE_WIDTH_S}\n"
                                          f"clock_path_delay_s = {CLOCK_PATH_DELAY_S}\n"
                                          f"clock_source_delay_s = {CLOCK_SOURCE_DELAY_S}\n")

    # unary cells 0.3 % and binary bits 1 % rms off their nominal weights
    rng = np.random.default_rng(7)
    lines = [f"vth_off_v = {-127.5 * LSB_V + 0.3e-3:.6e}"]
    off = -127.5 * LSB_V + 0.3e-3
    for k in range(corner.UNARY_LINES):
        lines.append(f"vth_u{k}_v = {off + 16 * LSB_V * (1 + 0.003 * rng.standard_normal()):.6e}")
    for i in range(corner.BINARY_LINES):
        lines.append(f"vth_b{i}_v = {off + 2 ** i * LSB_V * (1 + 0.01 * rng.standard_normal()):.6e}")
    (directory / "dac.log").write_text("\n".join(lines) + "\n")
    (directory / "noise.log").write_text(f"input_mv_rms = {NOISE_MV_RMS}\n")
    (directory / "band.log").write_text(f"band_mv = {BAND_MV}\n")


def main(argv):
    if len(argv) != 2:
        print("usage: synthetic_corner.py OUT.json", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory(prefix="synthetic_corner_") as folder:
        write_block_runs(folder)
        data = corner.fit(folder, "synthetic_typical", "tests/cases/synthetic_corner.py tests/cases/corner_typical.json")
    corner.save(data, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
