"""Leodub channel model."""

import os

# Keep BLAS on one thread before numpy loads. The fit takes ten times longer with threads on a shared machine.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import argparse  # noqa: E402
import functools  # noqa: E402
import sys  # noqa: E402
import tempfile  # noqa: E402
import time  # noqa: E402
from typing import NamedTuple  # noqa: E402

import numpy as np  # noqa: E402
from scipy.optimize import brentq  # noqa: E402
from skrf import Frequency, Network  # noqa: E402
from skrf.vectorFitting import VectorFitting  # noqa: E402

Z_REF = 50.0
LOSS_TARGET_DB = 16.0
# the specification's loss point, which stays put when the bit rate moves
LOSS_FREQ_HZ = 5e9
FIT_BAND_HZ = 40e9
PULSE_BAND_HZ = 200e9

# Dielectric relaxation band and the frequency at which C and tan(delta) hold
DEBYE_LOW_HZ = 1e3
DEBYE_HIGH_HZ = 1e12
DIELECTRIC_REF_HZ = 1e9

# Vector fit settings
FIT_POLES_REAL = 3
FIT_POLES_COMPLEX = 20


class Section(NamedTuple):
    name: str
    length_m: float
    z0_ohm: float
    delay_s_per_m: float
    rdc_ohm_per_m: float
    rs_ohm_per_m_sqrt_hz: float
    tan_delta: float


# Describe one side in odd mode
SECTIONS = (
    Section("stripline", 0.20, 50.0, 6.5e-9, 8.0, 2.45e-3, 0.020),
    Section("twinax", 1.00, 50.0, 4.5e-9, 0.4, 1.47e-3, 0.001),
)


class SpiceFit(NamedTuple):
    model: VectorFitting
    delay_s: float
    worst_error: float
    pole_count: int


def _frequencies(freq_hz):
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    if freq.size == 0:
        raise ValueError("channel: empty frequency grid")
    if not np.all(np.isfinite(freq)):
        raise ValueError("channel: frequency grid contains NaN or infinity")
    if np.any(freq < 0):
        raise ValueError(f"channel: negative frequency {freq.min():g} Hz in the grid")
    return freq


def permittivity_ratio(freq_hz, tan_delta):
    """Complex permittivity relative to its real part at DIELECTRIC_REF_HZ."""
    # Use a wideband Debye dielectric instead of a fixed C with G = 2 pi f C tan(delta).
    # The fixed form is not causal, so its pulse starts before the delay and no stable pole set fits it.
    omega_low = 2 * np.pi * DEBYE_LOW_HZ
    omega_high = 2 * np.pi * DEBYE_HIGH_HZ

    def spread(freq):
        omega = 2 * np.pi * freq
        return np.log10((omega_high + 1j * omega) / (omega_low + 1j * omega))

    reference = spread(DIELECTRIC_REF_HZ)
    slope = -tan_delta / reference.imag
    return 1 - slope * reference.real + slope * spread(np.asarray(freq_hz, dtype=float))


def _sinh_ratio(x):
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, x)
    return np.where(small, 1 + x * x / 6, np.sinh(safe) / safe)


def section_abcd(freq_hz, section, loss_scale=1.0):
    """ABCD matrix (2, 2, n) of one uniform RLGC section."""
    freq = np.asarray(freq_hz, dtype=float)
    omega = 2 * np.pi * freq
    inductance = section.z0_ohm * section.delay_s_per_m
    capacitance = section.delay_s_per_m / section.z0_ohm

    # Form series impedance and shunt admittance per metre
    # The skin term is Rs sqrt(2jf), so its reactance (internal inductance) equals its resistance.
    series = (section.rdc_ohm_per_m
              + loss_scale * section.rs_ohm_per_m_sqrt_hz * np.sqrt(2j * freq)
              + 1j * omega * inductance)
    shunt = 1j * omega * capacitance * permittivity_ratio(freq, loss_scale * section.tan_delta)

    # Solve the uniform line
    length = section.length_m
    gamma_length = np.sqrt(series * shunt) * length
    ratio = _sinh_ratio(gamma_length)
    a = np.cosh(gamma_length)
    b = series * length * ratio
    c = shunt * length * ratio
    return np.array([[a, b], [c, a]])


def _side_sparams(freq, loss_scale):
    total = None
    for section in SECTIONS:
        matrix = section_abcd(freq, section, loss_scale)
        total = matrix if total is None else np.einsum("ijn,jkn->ikn", total, matrix)

    # Convert ABCD to S in Z_REF
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    denominator = a + b / Z_REF + c * Z_REF + d
    s11 = (a + b / Z_REF - c * Z_REF - d) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / Z_REF - c * Z_REF + d) / denominator
    return s11, s21, s22


@functools.lru_cache(maxsize=1)
def loss_scale():
    """Common factor on skin and dielectric loss that sets the loss at LOSS_FREQ_HZ."""
    def error_db(scale):
        s21 = _side_sparams(np.array([LOSS_FREQ_HZ]), scale)[1][0]
        return -20 * np.log10(abs(s21)) - LOSS_TARGET_DB

    return brentq(error_db, 0.1, 10.0, xtol=1e-12)


def channel_sparams(freq_hz):
    """Differential (s11, s21, s22) in 100 ohm, without pads."""
    freq = _frequencies(freq_hz)

    # Pure odd mode, so SDD in 100 ohm equals one side in 50 ohm
    return _side_sparams(freq, loss_scale())


def insertion_loss_db(freq_hz):
    return -20 * np.log10(np.abs(channel_sparams(freq_hz)[1]))


def flight_delay_s():
    """Group delay from the S21 phase slope between 100 MHz and 1 GHz."""
    freq = np.linspace(100e6, 1e9, 91)
    phase = np.unwrap(np.angle(channel_sparams(freq)[1]))
    return -(phase[-1] - phase[0]) / (2 * np.pi * (freq[-1] - freq[0]))


def front_delay_s():
    """Delay of the wave front, the largest delay that leaves a causal remainder."""
    total = 0.0
    for section in SECTIONS:
        high_frequency = permittivity_ratio(1e30, loss_scale() * section.tan_delta).real
        total += section.length_m * section.delay_s_per_m * np.sqrt(high_frequency)
    return float(total)


# Start the fit at about 3 MHz, so its slowest pole (about 200 ns) settles in the decks' 1.5 us
# pseudo-transient. Below that the lane needs the channel only at DC, which the fit keeps exactly.
def _fit_grid():
    return np.unique(np.concatenate([
        [0.0],
        np.logspace(6.5, 9, 101),
        np.arange(5e6, 1e9, 5e6),
        np.arange(1e9, FIT_BAND_HZ + 1.0, 50e6),
    ]))


def _fit_targets(freq, delay_s):
    s11, s21, _ = channel_sparams(freq)
    advance = np.exp(2j * np.pi * freq * delay_s)

    # Leave S22 at zero. Behind the T line a port-2 reflection would come back 2 tau late and the fit data
    # would not be passive, while the matched receiver makes this reflection negligible.
    targets = np.zeros((freq.size, 2, 2), dtype=complex)
    targets[:, 0, 0] = s11
    targets[:, 1, 0] = s21 * advance
    targets[:, 0, 1] = s21 * advance
    return targets


@functools.lru_cache(maxsize=1)
def spice_fit():
    """Vector fit of one side with the front delay taken out."""
    delay = front_delay_s()
    freq = _fit_grid()
    network = Network(frequency=Frequency.from_f(freq, unit="hz"), s=_fit_targets(freq, delay), z0=Z_REF)
    model = VectorFitting(network)
    model.vector_fit(n_poles_real=FIT_POLES_REAL, n_poles_cmplx=FIT_POLES_COMPLEX, init_pole_spacing="log")

    # Enforce passivity
    if not model.is_passive():
        model.passivity_enforce(f_max=FIT_BAND_HZ)
    if not model.is_passive():
        raise RuntimeError("channel: vector fit is not passive after enforcement")

    # Check the fit on a finer grid
    check = np.linspace(0.0, FIT_BAND_HZ, 8001)
    targets = _fit_targets(check, delay)
    worst = 0.0
    for i, j in ((0, 0), (1, 0), (1, 1)):
        response = model.get_model_response(i, j, check)
        worst = max(worst, float(np.max(np.abs(response - targets[:, i, j]))))
    return SpiceFit(model, delay, worst, len(model.poles))


def write_spice(path):
    """Write the ngspice view (.subckt channel inp inn outp outn) and return the delay taken out."""
    try:
        handle = open(path, "w")
    except OSError as error:
        raise OSError(f"channel: cannot write the SPICE view to {path}: {error.strerror}") from error

    with handle:
        fit = spice_fit()

        # Realise the fit through scikit-rf
        with tempfile.TemporaryDirectory() as folder:
            fit_file = os.path.join(folder, "fit.spice")
            fit.model.write_spice_subcircuit_s(fit_file, fitted_model_name="channel_fit")
            with open(fit_file) as source:
                fit_text = source.read()

        handle.write("* Leodub channel, 20 cm stripline and 1 m twinax, "
                     f"{LOSS_TARGET_DB:.1f} dB at {LOSS_FREQ_HZ / 1e9:g} GHz, no pads\n")
        handle.write(f"* Written by leodub.channel: {fit.pole_count} poles a side, "
                     f"worst fit error {fit.worst_error:.4f}, delay {fit.delay_s * 1e9:.4f} ns\n")
        handle.write(fit_text)
        handle.write("\n.subckt channel_side a b\n")
        handle.write("xfit a mid channel_fit\n")
        handle.write(f"t1 mid 0 b 0 z0={Z_REF:g} td={fit.delay_s:.6e} rel=10\n")
        handle.write(".ends channel_side\n\n")
        handle.write(".subckt channel inp inn outp outn\n")
        handle.write("xp inp outp channel_side\n")
        handle.write("xn inn outn channel_side\n")
        handle.write(".ends channel\n\n")

        # The lane decks leave the delay out and shift the far end afterwards, because the
        # pseudo-transient that finds their operating point leaves a T line's far side open.
        handle.write(f"* channel_undelayed: the same channel {fit.delay_s:.6e} s early\n")
        handle.write(".subckt channel_undelayed inp inn outp outn\n")
        handle.write("xp inp outp channel_fit\n")
        handle.write("xn inn outn channel_fit\n")
        handle.write(".ends channel_undelayed\n")
    return fit.delay_s


def pulse_response(bit_time_s, step_s, n_ui, amplitude_v=1.0, edge_s=0.0):
    """Far-end differential voltage for one rectangular bit, by inverse FFT of S21.

    The source is an ideal differential voltage of amplitude_v (open circuit) behind 50 ohm a side,
    the load is 50 ohm a side to ground, and there are no pads. The bit is amplitude_v high for
    bit_time_s between its 50 % points, with linear edges of edge_s (0 to 100 %), and its rising
    edge starts at t = 0. Returns (time_s, volts) on steps of step_s over n_ui bits.
    """
    if bit_time_s <= 0 or step_s <= 0 or n_ui <= 0 or edge_s < 0:
        raise ValueError("channel: pulse_response needs positive bit time, step and length")
    span = n_ui * bit_time_s
    count = int(round(span / step_s)) + 1

    # Use a window four times the span so that the tail does not wrap back
    window = max(4 * span, 100e-9)
    size = 1 << int(np.ceil(np.log2(window / step_s)))
    freq = np.fft.rfftfreq(size, step_s)

    # Spectrum of a trapezoid, centred half a bit and half an edge after t = 0
    source = (bit_time_s * np.sinc(freq * bit_time_s) * np.sinc(freq * edge_s)
              * np.exp(-1j * np.pi * freq * (bit_time_s + edge_s)))

    # Set S21 to zero above PULSE_BAND_HZ (below -200 dB there) so that a fine step cannot overflow cosh
    s21 = np.zeros_like(freq, dtype=complex)
    inside = freq <= PULSE_BAND_HZ
    s21[inside] = channel_sparams(freq[inside])[1]

    # Matched source and load give half the open-circuit voltage times S21
    volts = np.fft.irfft(0.5 * amplitude_v * source * s21, n=size) / step_s
    return np.arange(count) * step_s, volts[:count]


@functools.lru_cache(maxsize=1)
def step_remainder(step_s=5e-12, span_s=400e-9):
    """Remaining fraction of the channel's step response against time from its 50 % point.

    The step is a long bit through matched 50 ohm ends, normalised to the
    channel's DC gain; returns (time_s, 1 - step / settled).
    """
    time, volts = pulse_response(span_s, step_s, 1, edge_s=20e-12)
    settled = 0.5 * channel_sparams(0.0)[1].real[0]
    fraction = volts / settled
    crossing = time[int(np.argmax(fraction > 0.5))]
    keep = time < span_s
    return time[keep] - crossing, 1.0 - fraction[keep]


def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(2e6, 20e9, 10000)
    s11, s21, s22 = channel_sparams(freq)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq / 1e9, -20 * np.log10(np.abs(s21)), label="insertion loss (SDD21)")
    axes.plot(freq / 1e9, -20 * np.log10(np.abs(s11)), linewidth=0.8, label="return loss (SDD11)")
    axes.plot(freq / 1e9, -20 * np.log10(np.abs(s22)), linewidth=0.8, label="return loss (SDD22)")
    axes.plot([LOSS_FREQ_HZ / 1e9], [LOSS_TARGET_DB], "ko")
    axes.annotate(f"{LOSS_TARGET_DB:.1f} dB at {LOSS_FREQ_HZ / 1e9:g} GHz",
                  (LOSS_FREQ_HZ / 1e9, LOSS_TARGET_DB), xytext=(8, -14), textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_ylim(0, 60)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Loss (dB)")
    axes.set_title("Leodub channel: 20 cm stripline and 1 m twinax, no pads")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leodub.channel")
    parser.add_argument("--out", default="build/channel", help="folder for channel.spice")
    parser.add_argument("--plot", help="PNG file for the loss plot")
    args = parser.parse_args(argv)

    # Scale the loss
    print(f"loss_scale = {loss_scale():.4f}", flush=True)
    print(f"loss_5ghz_db = {insertion_loss_db(LOSS_FREQ_HZ)[0]:.3f}", flush=True)
    print(f"flight_delay_ns = {flight_delay_s() * 1e9:.4f}", flush=True)

    # Fit and write the SPICE view
    print("fitting the SPICE view", flush=True)
    start = time.time()
    os.makedirs(args.out, exist_ok=True)
    netlist = os.path.join(args.out, "channel.spice")
    delay = write_spice(netlist)
    fit = spice_fit()
    print(f"wrote {netlist} in {time.time() - start:.1f} s", flush=True)
    print(f"spice_delay_ns = {delay * 1e9:.4f}", flush=True)
    print(f"fit_poles = {fit.pole_count}", flush=True)
    print(f"fit_worst_error = {fit.worst_error:.5f}", flush=True)

    # Write the loss plot
    if args.plot:
        folder = os.path.dirname(args.plot)
        if folder:
            os.makedirs(folder, exist_ok=True)
        plot_loss(args.plot)
        print(f"wrote {args.plot}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
