"""Far-end decision and compare through the channel in ngspice"""

import subprocess

import numpy as np
import pytest

from leodub import channel, lane, measure, model, spice

UNIT = model.UNIT
START = 1.0e-9


def ideal_transmitter(coded, codes, signs, amplitude):
    """Differential FFE output: slot n holds sum_k w_k s[n - k], with 20 ps edges."""
    symbols = 2.0 * np.asarray(coded) - 1
    weights = np.array([(-1 if sign else 1) * code / model.FULL_CODE for code, sign in zip(codes, signs)])
    levels = amplitude * np.convolve(symbols, weights)[:len(symbols)]
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        moment = START + index * UNIT
        times += [moment - 10e-12, moment + 10e-12]
        values += [levels[index - 1], levels[index]]
    return times, values


def far_end_run(folder, coded, codes, signs):
    channel_file = folder / "channel.spice"
    delay = channel.write_spice(channel_file)
    times, values = ideal_transmitter(coded, codes, signs, 0.5)
    stop = START + (len(coded) - 4) * UNIT - delay
    lines = ["ideal transmitter into the channel", f".include {channel_file}",
             f"vtxp sourcep 0 {spice.pwl(times, [1.5 + value / 2 for value in values])}",
             f"vtxn sourcen 0 {spice.pwl(times, [1.5 - value / 2 for value in values])}",
             "rtxp sourcep padp 50", "rtxn sourcen padn 50"]
    lines += lane.receiver("padp", "padn", "farp", "farn")
    lines += [".control", "set num_threads=1", f"tran 2p {stop:.4e}", "let far = v(farp) - v(farn)",
              "let pad = v(padp) - v(padn)", "wrdata far.txt far pad", ".endc", ".end"]
    (folder / "far.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "-n", "far.sp"], cwd=folder, check=True, capture_output=True)
    return lane.far_table(spice.read_table(folder / "far.txt", ["far", "pad"]), delay)


@pytest.fixture(scope="module")
def setting():
    time, pulse = channel.pulse_response(UNIT, 1e-12, 100, edge_s=20e-12)
    pulses = np.array([pulse] * 5)
    peak = time[int(np.argmax(pulse))] + model.MAIN * UNIT
    phases = peak - model.MAIN_INDEX * UNIT + np.arange(-UNIT / 2, UNIT / 2, 5e-12)
    codes, signs = model.choose_codes(lambda phase: model.shifted_cursors(pulses, time, phase, 60), phases)["fitted"]
    data = measure.prbs7(330)
    coded = measure.precode(data)
    peak = time[int(np.argmax(pulse))]
    return data, coded, codes, signs, peak


def analyse_run(tmp_path, setting, coded):
    data, _, codes, signs, peak = setting
    table = far_end_run(tmp_path, coded, codes, signs)
    expected = 60
    first_sample = START + (expected + model.MAIN) * UNIT + peak - UNIT / 2
    return lane.analyse(table, data, setting[1], first_sample, expected)


def test_ideal_lane_is_error_free(tmp_path, setting):
    print("sending precoded PRBS7 from an ideal FFE through the channel")
    result = analyse_run(tmp_path, setting, setting[1])
    print(f"errors {result['errors']}, eye {1e3 * result['height']:.1f} mV, width {result['width']:.2f} UI")
    assert result["errors"] == 0
    assert result["bits"] == 127
    assert 0.3 < result["width"] < 1.0
    assert 0.01 < result["height"] < 0.5


def test_one_flipped_symbol_gives_two_errors(tmp_path, setting):
    print("flipping one precoded symbol inside the compared bits")
    coded = setting[1].copy()
    coded[120] ^= 1
    result = analyse_run(tmp_path, setting, coded)
    assert result["first_compared"] < 120 < result["first_compared"] + 126
    assert result["errors"] == 2
