#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
from pathlib import Path

# One BLAS thread keeps the fit bit-exact from run to run, so the generated text is stable.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

ROOT = Path(__file__).resolve().parent.parent

# PHYSICAL CONSTANTS
C0 = 299792458.0
MU0 = 4e-7 * np.pi

# STACK-UP
LENGTH = 0.12                 # m
WIDTH = 0.110e-3              # strip width
SPACE = 0.150e-3              # edge-to-edge gap of the pair
PLANES = 0.250e-3             # ground plane to ground plane
THICKNESS = 17.5e-6           # half-ounce copper
SIGMA = 5.8e7                 # S/m
ROUGHNESS = 1.8               # high-frequency resistance over smooth copper
EPS_REF = 4.3                 # at 1 GHz
TAN_DELTA = 0.022             # at 1 GHz
F_REF = 1e9
F_DEBYE_LOW = 1e3             # Djordjevic-Sarkar band edges
F_DEBYE_HIGH = 1e12

# PORTS AND GRID
Z_PORT = 50.0
F_STEP = 10e6
F_STOP = 50e9
F_LOSS = 8e9
LOSS_TARGET_DB = -8.0
LOSS_WINDOW_DB = 0.2

# FIT
POLES_REAL = 8
POLES_COMPLEX = 4
POLE_SPACING = "log"
MODEL_NAME = "channel"
FIT_NAME = "channel_loss"


def ellipk(k):
    a, b = 1.0, np.sqrt(1.0 - k * k)
    for _ in range(40):
        a, b = (a + b) / 2.0, np.sqrt(a * b)
    return np.pi / (2.0 * a)


def air_impedances():
    """Even and odd mode impedances of the pair with the dielectric removed (Cohn, zero thickness)."""
    edge = np.tanh(np.pi * WIDTH / (2 * PLANES))
    pair = np.tanh(np.pi * (WIDTH + SPACE) / (2 * PLANES))
    modulus = {"even": edge * pair, "odd": edge / pair}
    return {mode: 30 * np.pi * ellipk(np.sqrt(1 - k * k)) / ellipk(k) for mode, k in modulus.items()}


def debye_shape(w):
    w_low, w_high = 2 * np.pi * F_DEBYE_LOW, 2 * np.pi * F_DEBYE_HIGH
    return np.log((w_high + 1j * w) / (w_low + 1j * w)) / np.log(w_high / w_low)


def permittivity(f):
    """Wideband Debye (Djordjevic-Sarkar) permittivity, eps' - j eps'', and its high-frequency limit."""
    reference = debye_shape(2 * np.pi * F_REF)
    delta = -EPS_REF * TAN_DELTA / reference.imag
    eps_inf = EPS_REF - delta * reference.real
    return eps_inf + delta * debye_shape(2 * np.pi * np.asarray(f, dtype=float)), eps_inf


def internal_impedance(f):
    """Conductor impedance per metre with the DC to skin-effect transition, causal by construction."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    r_dc = 1 / (SIGMA * WIDTH * THICKNESS)

    # The strip width stands for the whole current path (both strip faces, edges and planes).
    # Zi = r_dc sqrt(1 + j w/w_skin) tends to (1 + j) ROUGHNESS Rs / WIDTH at high frequency.
    w_skin = SIGMA / MU0 * (r_dc * WIDTH / ROUGHNESS) ** 2
    return r_dc * np.sqrt(1 + 1j * w / w_skin)


def rlgc(f, mode):
    """Series impedance and shunt admittance per metre of one line in the given mode."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z_air = air_impedances()[mode]
    inductance = z_air / C0
    capacitance_air = 1 / (z_air * C0)
    series = internal_impedance(f) + 1j * w * inductance
    shunt = 1j * w * capacitance_air * permittivity(f)[0]
    return series, shunt


def line_abcd(series, shunt, length):
    x = np.sqrt(series * shunt) * length
    sinhc = np.where(x == 0, 1.0, np.sinh(x) / np.where(x == 0, 1.0, x))
    return np.cosh(x), series * length * sinhc, shunt * length * sinhc, np.cosh(x)


def abcd_to_s(a, b, c, d, z0=Z_PORT):
    den = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / den
    s12 = 2 * (a * d - b * c) / den
    s21 = 2 / den
    s22 = (-a + b / z0 - c * z0 + d) / den
    return np.array([[s11, s12], [s21, s22]])


def cascade_inverse(first, second):
    """ABCD of first * second^-1 for two-port ABCD tuples."""
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    det = a2 * d2 - b2 * c2
    return ((a1 * d2 - b1 * c2) / det, (-a1 * b2 + b1 * a2) / det,
            (c1 * d2 - d1 * c2) / det, (-c1 * b2 + d1 * a2) / det)


def four_port(even, odd):
    """Single-ended 4-port (near p, near n, far p, far n) from the modal 2-ports of a symmetric pair."""
    n = even.shape[-1]
    s = np.zeros((n, 4, 4), dtype=complex)
    for i in range(2):
        for j in range(2):
            same = (even[i, j] + odd[i, j]) / 2
            cross = (even[i, j] - odd[i, j]) / 2
            s[:, 2 * i, 2 * j] = same
            s[:, 2 * i + 1, 2 * j + 1] = same
            s[:, 2 * i, 2 * j + 1] = cross
            s[:, 2 * i + 1, 2 * j] = cross
    return s


def sdd21(s):
    return (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2


def characteristic_impedance(f, mode):
    series, shunt = rlgc(f, mode)
    return np.sqrt(series / shunt)


def lossless_line():
    """Mode impedances and delay of the lossless line that carries the delay in the model."""
    # The line's impulse response starts at the delay of the permittivity's high-frequency limit.
    # A longer delay would leave a precursor in the block to fit, which no stable pole can follow.
    eps_inf = permittivity(F_REF)[1]
    delay = LENGTH * np.sqrt(eps_inf) / C0
    impedance = {mode: characteristic_impedance(F_REF, mode).real for mode in ("even", "odd")}
    return impedance, delay


def channel_networks(f):
    """Full line, and the line with the lossless delay line taken off its far end."""
    impedance, delay = lossless_line()
    full, lossy = {}, {}
    for mode in ("even", "odd"):
        series, shunt = rlgc(f, mode)
        line = line_abcd(series, shunt, LENGTH)
        theta = 2 * np.pi * f * delay
        z = impedance[mode]
        ideal = (np.cos(theta), 1j * z * np.sin(theta), 1j * np.sin(theta) / z, np.cos(theta))
        full[mode] = abcd_to_s(*line)
        lossy[mode] = abcd_to_s(*cascade_inverse(line, ideal))
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    return (skrf.Network(frequency=frequency, s=four_port(full["even"], full["odd"]), z0=Z_PORT, name="channel"),
            skrf.Network(frequency=frequency, s=four_port(lossy["even"], lossy["odd"]), z0=Z_PORT, name=FIT_NAME))


def fitted_model(f, fit):
    """S-parameters of the fitted block followed by the lossless line."""
    impedance, delay = lossless_line()
    theta = 2 * np.pi * f * delay
    block = np.array([[fit.get_model_response(i, j, f) for j in range(4)] for i in range(4)])
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    block = skrf.Network(frequency=frequency, s=np.moveaxis(block, -1, 0), z0=Z_PORT)
    modes = {}
    for mode in ("even", "odd"):
        z = impedance[mode]
        modes[mode] = abcd_to_s(np.cos(theta), 1j * z * np.sin(theta), 1j * np.sin(theta) / z, np.cos(theta))
    ideal = skrf.Network(frequency=frequency, s=four_port(modes["even"], modes["odd"]), z0=Z_PORT)
    return skrf.network.connect(block, 2, ideal, 0, num=2)


def rounded_netlist(text):
    """Round element values to 10 digits to keep the file short and free of last-bit noise."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and not line.startswith(("*", ".")):
            fields[-1] = f"{float(fields[-1]):.10g}"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def subcircuit(fit):
    impedance, delay = lossless_line()
    z_even = impedance["even"]
    z_across = 2 / (1 / impedance["odd"] - 1 / impedance["even"])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "fit.sp"
        fit.write_spice_subcircuit_s(str(path), fitted_model_name=FIT_NAME)
        body = rounded_netlist(path.read_text())

    head = [
        "* GENERATED FILE, DO NOT EDIT BY HAND",
        "* written by channel/channel.py from the stripline parameters in that script",
        f"* 12 cm coupled stripline, vector fit of order {fit.get_model_order(fit.poles)} with the delay taken out",
        f"* lossless coupled line behind the fit, delay {delay * 1e12:.3f} ps",
        "*",
        f".subckt {MODEL_NAME} inp inn outp outn",
        f"xloss inp inn midp midn {FIT_NAME}",
        "* two even-mode lines to ground and one across the pair for the odd mode",
        "* (exact for stripline, where both modes travel at one speed)",
        f"tp midp 0 outp 0 z0={z_even:.6g} td={delay:.6e} rel=10",
        f"tn midn 0 outn 0 z0={z_even:.6g} td={delay:.6e} rel=10",
        f"tpn midp midn outp outn z0={z_across:.6g} td={delay:.6e} rel=10",
        f".ends {MODEL_NAME}",
        "*",
    ]
    return "\n".join(head) + "\n" + body


def plot_loss(path, f, full, model):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axes.plot(f / 1e9, 20 * np.log10(np.abs(sdd21(full.s))), lw=2.2, color="0.6", label="RLGC line")
    axes.plot(f / 1e9, 20 * np.log10(np.abs(sdd21(model.s))), lw=1.0, ls="--", color="C0",
              label="fit + lossless line")
    loss = 20 * np.log10(np.abs(sdd21(full.s[f == F_LOSS])))[0]
    axes.plot([F_LOSS / 1e9], [loss], "o", color="C3")
    axes.annotate(f"{loss:.2f} dB at {F_LOSS / 1e9:g} GHz", (F_LOSS / 1e9, loss), xytext=(10, 8),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("12 cm stripline loss (made by channel/channel.py)", fontsize=9)
    axes.grid(True, lw=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, default=ROOT / "bench/parts/channel.sp")
    parser.add_argument("--touchstone", type=Path, default=ROOT / "build/channel/channel.s4p")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc/channel_loss.png")
    args = parser.parse_args()

    f = np.arange(0, F_STOP + F_STEP / 2, F_STEP)
    full = channel_networks(f)[0]

    # LOSS TARGET
    loss = 20 * np.log10(np.abs(sdd21(full.s[f == F_LOSS])))[0]
    print(f"line SDD21 at {F_LOSS / 1e9:g} GHz = {loss:.3f} dB")
    if abs(loss - LOSS_TARGET_DB) > LOSS_WINDOW_DB:
        sys.exit(f"channel.py: loss {loss:.3f} dB is outside {LOSS_TARGET_DB} +- {LOSS_WINDOW_DB} dB")

    # VECTOR FIT
    # Log spacing below 1 GHz gives the skin-effect corner a fair share of the samples.
    f_fit = np.concatenate([[0.0], np.logspace(5, 9, 81)[:-1], np.linspace(1e9, F_STOP, 391)])
    fit = VectorFitting(channel_networks(f_fit)[1])
    fit.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX, init_pole_spacing=POLE_SPACING)
    if not fit.is_passive():
        fit.passivity_enforce(f_max=F_STOP)
    if not fit.is_passive():
        sys.exit("channel.py: fitted model is not passive")
    model = fitted_model(f, fit)
    model_loss = 20 * np.log10(np.abs(sdd21(model.s[f == F_LOSS])))[0]
    impedance, delay = lossless_line()
    print(f"model SDD21 at {F_LOSS / 1e9:g} GHz = {model_loss:.3f} dB")
    print(f"model order = {fit.get_model_order(fit.poles)}")
    print(f"delay = {delay * 1e12:.3f} ps")
    print(f"even, odd impedance = {impedance['even']:.2f}, {impedance['odd']:.2f} ohm")
    print(f"fit rms error = {fit.get_rms_error():.3e}")
    print(f"max SDD21 error = {np.max(np.abs(sdd21(model.s) - sdd21(full.s))):.3e}")

    # OUTPUTS
    args.model.parent.mkdir(parents=True, exist_ok=True)
    args.model.write_text(subcircuit(fit))
    args.touchstone.parent.mkdir(parents=True, exist_ok=True)
    full.write_touchstone(str(args.touchstone.with_suffix("")), skrf_comment=False)
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    plot_loss(args.plot, f, full, model)


if __name__ == "__main__":
    main()
