"""Channel model tests."""

import shutil
import subprocess

from leodub import channel

import numpy as np
import pytest

PULSE_DECK = """* channel pulse against the inverse FFT of S21
.include {netlist}
vp sp 0 pulse(0 0.5 0 5p 5p 95p 1)
vn sn 0 pulse(0 -0.5 0 5p 5p 95p 1)
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn channel
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
set wr_singlescale
tran 1p {stop} 0 1p
wrdata {waveform} v(outp)-v(outn)
.endc
.end
"""


def test_loss_at_5ghz():
    loss = channel.insertion_loss_db(5e9)[0]
    print(f"loss at 5 GHz = {loss:.4f} dB")
    assert abs(loss - 16.0) <= 0.05


def test_loss_rises_monotonically():
    freq = np.unique(np.concatenate([np.logspace(3, 9, 601), np.arange(0.0, 40e9 + 1.0, 10e6)]))
    loss = channel.insertion_loss_db(freq)
    step = np.diff(loss)
    print(f"loss from {loss[0]:.3f} dB at DC to {loss[-1]:.1f} dB at 40 GHz, smallest rise {step.min():.2e} dB")
    assert np.all(step > 0)


def test_flight_delay():
    delay = channel.flight_delay_s()
    print(f"flight delay = {delay * 1e9:.4f} ns")
    assert 5e-9 <= delay <= 7e-9


def test_lossless_section_is_pure_delay():
    section = channel.Section("ideal", 0.1, 50.0, 5e-9, 0.0, 0.0, 0.0)
    freq = np.linspace(0.0, 20e9, 201)
    (a, b), (c, d) = channel.section_abcd(freq, section)
    s11 = (a + b / 50 - c * 50 - d) / (a + b / 50 + c * 50 + d)
    s21 = 2 / (a + b / 50 + c * 50 + d)
    expected = np.exp(-2j * np.pi * freq * 0.5e-9)
    print(f"lossless 0.5 ns section: worst S21 error {np.max(np.abs(s21 - expected)):.2e}")
    assert np.max(np.abs(s21 - expected)) < 1e-9
    assert np.max(np.abs(s11)) < 1e-9


def test_pulse_area_and_sign():
    bit = 100e-12
    step = 5e-12
    dc_gain = channel.channel_sparams(0.0)[1].real[0]

    # Check the area against the DC gain over a long tail
    time, volts = channel.pulse_response(bit, step, 3000, amplitude_v=1.0)
    area = np.sum(volts) * step
    expected = 0.5 * 1.0 * bit * dc_gain
    print(f"pulse area {area:.4e} V s, expected {expected:.4e} V s")
    assert abs(area / expected - 1) < 0.02

    # Check scaling and sign
    _, inverted = channel.pulse_response(bit, step, 3000, amplitude_v=-2.0)
    print(f"peak {volts.max():.4f} V at +1 V, {inverted.min():.4f} V at -2 V")
    assert np.allclose(inverted, -2 * volts, atol=1e-9)
    assert 5e-9 < time[np.argmax(volts)] < 7e-9


def test_spice_pulse_matches_fft(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the SPICE view cannot be checked"

    # Write the SPICE view
    netlist = tmp_path / "channel.spice"
    delay = channel.write_spice(netlist)
    print(f"wrote {netlist}, T line delay {delay * 1e9:.4f} ns")
    assert 5e-9 < delay <= channel.flight_delay_s()

    # Run ngspice
    stop = 9e-9
    waveform = tmp_path / "pulse.txt"
    deck = tmp_path / "pulse.sp"
    deck.write_text(PULSE_DECK.format(netlist=netlist, stop=f"{stop:.3e}", waveform=waveform))
    print("running ngspice on the pulse deck")
    result = subprocess.run([ngspice, "-b", "-n", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert waveform.exists(), "ngspice wrote no waveform"
    data = np.loadtxt(waveform)

    # Compare with the inverse FFT on the same grid
    time, reference = channel.pulse_response(100e-12, 1e-12, int(round(stop / 100e-12)), amplitude_v=1.0,
                                             edge_s=5e-12)
    spice = np.interp(time, data[:, 0], data[:, 1])
    peak = reference.max()
    peak_error = spice.max() / peak - 1
    peak_shift = time[np.argmax(spice)] - time[np.argmax(reference)]
    worst = np.max(np.abs(spice - reference)) / peak
    print(f"peak {peak * 1e3:.2f} mV (FFT) against {spice.max() * 1e3:.2f} mV (ngspice), "
          f"shift {peak_shift * 1e12:.1f} ps, worst error {worst * 100:.3f} % of peak")
    assert abs(peak_error) < 0.03
    assert abs(peak_shift) <= 5e-12
    assert worst < 0.03


def test_garbled_inputs(tmp_path):
    blocker = tmp_path / "plain_file"
    blocker.write_text("not a folder\n")
    with pytest.raises(OSError, match="cannot write the SPICE view"):
        channel.write_spice(blocker / "channel.spice")
    print("unwritable path refused")

    with pytest.raises(ValueError, match="negative frequency"):
        channel.channel_sparams(np.array([1e9, -1e9]))
    with pytest.raises(ValueError, match="NaN"):
        channel.channel_sparams(np.array([np.nan]))
    with pytest.raises(ValueError):
        channel.pulse_response(-100e-12, 1e-12, 10)
    print("negative, NaN and garbled pulse inputs refused")
