"""Lane measurement tests"""

import numpy as np
import pytest

from leodub import measure


def duobinary_samples(h0, h1, h2=0.0, offset=0.0, count=254):
    data = measure.prbs7(count)
    coded = measure.precode(data)
    symbols = 2.0 * coded - 1
    earlier = np.concatenate(([1.0], symbols[:-1]))
    earliest = np.concatenate(([1.0, 1.0], symbols[:-2]))
    samples = h0 * symbols + h1 * earlier + h2 * earliest + offset
    return data, coded, samples


def test_prbs7_period_and_runs():
    print("checking PRBS7 period, balance and longest runs")
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    text = "".join(map(str, bits[:127])) * 2
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_precoder_makes_outer_level_mean_one():
    print("checking that the precoded far-end magnitude is the data bit")
    data = measure.prbs7(127)
    levels = measure.duobinary_levels(measure.precode(data))
    assert np.array_equal((np.abs(levels) > 1).astype(np.int8), data)


def test_sub_eyes_known_answer():
    print("checking sub-eye heights against 2 min(h0, h1) - 2 |h2|")
    _, coded, samples = duobinary_samples(1.0, 0.8, 0.1)
    upper, lower, magnitude = measure.sub_eyes(samples, measure.duobinary_levels(coded))
    assert upper == pytest.approx(1.4, abs=1e-9)
    assert lower == pytest.approx(1.4, abs=1e-9)
    assert magnitude == pytest.approx(1.4, abs=1e-9)


def test_sub_eyes_same_for_swapped_cursors_and_inverted_lane():
    print("checking cursor order and lane polarity")
    _, coded, samples = duobinary_samples(0.8, 1.0, -0.1)
    levels = measure.duobinary_levels(coded)
    assert min(measure.sub_eyes(samples, levels)) == pytest.approx(1.4, abs=1e-9)
    assert min(measure.sub_eyes(-samples, levels)) == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("high_gain, low_gain", [(0.8, 1.0), (1.0, 0.8)])
def test_worst_sub_eye_picked_in_both_orders(high_gain, low_gain):
    print(f"checking the worst sub-eye with outer gains {high_gain} and {low_gain}")
    _, coded, _ = duobinary_samples(1.0, 1.0)
    levels = measure.duobinary_levels(coded)
    samples = np.where(levels > 1, high_gain, np.where(levels < -1, low_gain, 1.0)) * levels
    upper, lower, magnitude = measure.sub_eyes(samples, levels)
    assert (upper, lower) == pytest.approx((2 * high_gain, 2 * low_gain))
    assert magnitude == pytest.approx(1.6)


def test_middle_offset_closes_the_magnitude_eye():
    print("checking that a middle-level offset shows in the magnitude sub-eye")
    _, coded, _ = duobinary_samples(1.0, 1.0)
    levels = measure.duobinary_levels(coded)
    samples = levels + np.where(np.abs(levels) < 1, 0.3, 0.0)
    upper, lower, magnitude = measure.sub_eyes(samples, levels)
    assert (upper, lower, magnitude) == pytest.approx((1.7, 2.3, 1.7))


def test_sub_eyes_rejects_garbled_input():
    print("checking that short or mismatched input fails")
    with pytest.raises(measure.MeasurementError):
        measure.sub_eyes([1.0, 2.0], [2.0])
    with pytest.raises(measure.MeasurementError):
        measure.sub_eyes([1.0, 1.0, 1.0], [2.0, 2.0, 2.0])


# 10 Gb/s and a clock 0.5 % slow, whose unit interval is no whole number of picoseconds
UNITS = [100e-12, 1 / 9.95e9]


@pytest.mark.parametrize("unit", UNITS)
def test_eye_scan_on_a_known_waveform(unit):
    print(f"checking height and width on a duobinary waveform with data-dependent edges, UI {1e12 * unit:.4f} ps")
    _, coded, _ = duobinary_samples(1.0, 1.0, count=127)
    levels = measure.duobinary_levels(coded)

    # steps 0.15 UI late after an upper outer level and 0.15 UI early otherwise
    # leave the eye open 0.7 UI wide and 2 high
    centres = np.arange(len(levels)) * unit + unit / 2
    boundaries = centres + unit / 2 + np.where(levels > 1, 0.15, -0.15) * unit
    time = [0.0]
    value = [levels[0]]
    for level, boundary, following in zip(levels[:-1], boundaries[:-1], levels[1:]):
        time += [boundary - 1e-15, boundary + 1e-15]
        value += [level, following]
    time.append(centres[-1] + unit)
    value.append(levels[-1])
    phases, heights = measure.eye_scan(np.array(time), np.array(value), centres[2], unit, levels[2:-2], 1e-12)
    assert phases[0] == pytest.approx(-unit / 2, abs=1e-18)
    assert len(phases) * (phases[1] - phases[0]) == pytest.approx(unit, rel=1e-9)
    height, phase, width = measure.eye_opening(phases, heights, unit)
    assert height == pytest.approx(2.0, abs=1e-6)
    assert abs(phase) < 0.35 * unit
    assert width == pytest.approx(0.70, abs=0.015)

    # a scan centred half a UI late finds the eye at its ends and the edges at its middle
    phases, heights = measure.eye_scan(np.array(time), np.array(value), centres[2] + unit / 2, unit, levels[2:-2],
                                       1e-12)
    height, phase, _ = measure.eye_opening(phases, heights, unit)
    assert height == pytest.approx(2.0, abs=1e-6)
    assert abs(phase) > 0.15 * unit
    assert heights[np.abs(phases) < 0.1 * unit].max() < 0


def test_scan_phases_cover_one_unit_interval():
    print("checking that a scan at 100.5025 ps takes 101 equal steps across exactly one UI")
    unit = 1 / 9.95e9
    phases = measure.scan_phases(unit, 1e-12)
    assert len(phases) == 101
    assert np.allclose(np.diff(phases), unit / 101, rtol=1e-9, atol=0)
    assert phases[0] == pytest.approx(-unit / 2, abs=1e-18)
    assert phases[-1] == pytest.approx(unit / 2 - unit / 101, abs=1e-18)
    assert len(measure.scan_phases(100e-12, 1e-12)) == 100
    for unit_interval, step in ((0.0, 1e-12), (-100e-12, 1e-12), (100e-12, 0.0), (100e-12, 30e-12),
                                (np.nan, 1e-12), (100e-12, np.inf)):
        with pytest.raises(measure.MeasurementError):
            measure.scan_phases(unit_interval, step)


def test_eye_opening_width_off_the_picosecond_grid():
    print("checking the open width of a scan whose steps are not whole picoseconds")
    unit = 1 / 9.95e9
    phases = measure.scan_phases(unit, 1e-12)
    heights = -np.ones(101)
    heights[30:70] = 1.0
    heights[45] = 3.0
    height, phase, width = measure.eye_opening(phases, heights, unit)
    assert height == 3.0
    assert phase == pytest.approx(-unit / 2 + 45 * unit / 101, abs=1e-18)
    assert width == pytest.approx(40 / 101, rel=1e-9)

    # whole picosecond steps from -UI/2 end half a step past the interval, which is refused
    with pytest.raises(measure.MeasurementError, match="exactly one unit interval"):
        measure.eye_opening(np.arange(-unit / 2, unit / 2, 1e-12), np.ones(101), unit)
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening(phases, heights, -unit)


def test_eye_opening_width():
    print("checking open width, an eye across the scan's end, a fully open eye and a closed one")
    unit = 100e-12
    phases = np.arange(-50, 50) * 1e-12
    heights = -np.ones(100)
    heights[30:70] = 1.0
    heights[50] = 2.0
    height, phase, width = measure.eye_opening(phases, heights, unit)
    assert (height, phase) == (2.0, 0.0)
    assert width == pytest.approx(0.40)

    shifted = -np.ones(100)
    shifted[10:30] = 1.0
    shifted[12] = 1.5
    height, phase, width = measure.eye_opening(phases, shifted, unit)
    assert (height, phase) == (1.5, -38e-12)
    assert width == pytest.approx(0.20)

    # open at both ends of the scan: one eye of 25 phases
    wrapped = -np.ones(100)
    wrapped[:10] = 1.0
    wrapped[85:] = 1.0
    wrapped[3] = 1.2
    height, phase, width = measure.eye_opening(phases, wrapped, unit)
    assert (height, phase) == (1.2, -47e-12)
    assert width == pytest.approx(0.25)


def test_eye_open_across_the_whole_interval():
    print("checking that an eye open at every phase is measured 1 UI wide")
    unit = 100e-12
    phases = np.arange(-50, 50) * 1e-12
    heights = 1.0 + 0.5 * np.cos(2 * np.pi * phases / unit)
    height, phase, width = measure.eye_opening(phases, heights, unit)
    assert height == pytest.approx(1.5)
    assert phase == 0.0
    assert width == 1.0


def test_closed_eye_is_reported_closed():
    print("checking that a closed eye gives its height and zero width, never an error")
    unit = 100e-12
    phases = np.arange(-50, 50) * 1e-12
    heights = -0.2 - 0.1 * np.cos(2 * np.pi * (phases - 10e-12) / unit)
    height, phase, width = measure.eye_opening(phases, heights, unit)
    assert height == pytest.approx(-0.1, abs=1e-3)
    assert phase == pytest.approx(-40e-12)
    assert width == 0.0
    assert measure.eye_opening(phases, np.zeros(100), unit)[2] == 0.0


def test_eye_opening_rejects_garbled_scans():
    print("checking that a short, uneven, partial or non-finite scan fails")
    unit = 100e-12
    phases = np.arange(-50, 50) * 1e-12
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening(phases[:3], np.ones(3), unit)
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening(phases[:50], np.ones(50), unit)
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening(phases[::-1], np.ones(100), unit)
    broken = np.ones(100)
    broken[7] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening(phases, broken, unit)


def test_outer_level_and_decision():
    print("checking the blind outer level and the magnitude decision")
    data, _, samples = duobinary_samples(0.05, 0.05)
    noise = np.random.default_rng(7).normal(0.0, 0.004, len(samples))
    assert measure.outer_level(samples + noise) == pytest.approx(0.1, abs=0.003)
    assert np.array_equal(measure.decide(samples + noise), data)
    with pytest.raises(measure.MeasurementError):
        measure.outer_level(np.zeros(20))


def test_align_and_count():
    print("checking alignment and error count")
    sent = measure.prbs7(400)
    decided = sent[37:37 + 127].copy()
    decided[[3, 50, 90]] ^= 1
    assert measure.align_and_count(decided, sent, range(0, 100)) == (3, 37)
    with pytest.raises(measure.MeasurementError):
        measure.align_and_count(decided, sent, range(300, 320))
    with pytest.raises(measure.MeasurementError):
        measure.align_and_count(np.zeros(10, dtype=np.int8), np.zeros(40, dtype=np.int8), range(0, 5))


def test_edge_times_rising_and_falling():
    print("checking crossing times of a 1 GHz cosine")
    time = np.linspace(0, 2e-9, 2001)
    value = -np.cos(2 * np.pi * 1e9 * time)
    rising = measure.edge_times(time, value, 0.0, rising=True)
    falling = measure.edge_times(time, value, 0.0, rising=False)
    assert rising == pytest.approx([0.25e-9, 1.25e-9], abs=1e-13)
    assert falling == pytest.approx([0.75e-9, 1.75e-9], abs=1e-13)


def test_average_power_two_supplies():
    print("checking power from two supplies")
    time = np.linspace(0, 10e-9, 101)
    vcc_current = np.full(101, 0.1)
    vdd_current = np.where(time < 5e-9, 0.01, 0.03)
    power = measure.average_power(time, [vcc_current, vdd_current], [2.5, 1.2], 0.0, 10e-9)
    assert power == pytest.approx(0.25 + 0.024, rel=1e-3)
    swapped = measure.average_power(time, [vdd_current, vcc_current], [1.2, 2.5], 0.0, 10e-9)
    assert swapped == pytest.approx(power, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, [vcc_current], [2.5], 0.0, 20e-9)


def test_garbled_waveforms_fail():
    print("checking that garbled waveforms fail")
    with pytest.raises(measure.MeasurementError):
        measure.sample([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5])
    with pytest.raises(measure.MeasurementError):
        measure.sample([0.0, 1.0], [0.0, float("nan")], [0.5])
    with pytest.raises(measure.MeasurementError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5])


# wrdata tables by column name
def write_table(path, text):
    path.write_text(text)
    return path


def test_named_table_reads_columns_in_order(tmp_path):
    path = write_table(tmp_path / "run.dat", "time a b\n0 1 2\n1e-9 3 -4\n")
    table = measure.read_named_table(path, ["time", "a", "b"], "test data")
    assert table.shape == (2, 3)
    assert table[1, 2] == -4
    assert table[0, 1] == 1


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time b a\n0 1 2\n1 3 4\n", "columns"),
    ("time a b\n0 1 2\n1 3 x\n", "not numbers"),
    ("time a b\n0 1 2\n", "complete table"),
    ("time a b\n0 1 2\n1 3\n", "not numbers|complete table"),
    ("time a b\n0 1 2\n1 nan 4\n", "not finite"),
    ("time a b\n1 1 2\n0 3 4\n", "out of order"),
])
def test_named_table_refuses_bad_files(tmp_path, text, message):
    path = write_table(tmp_path / "run.dat", text)
    with pytest.raises(measure.MeasurementError, match=message):
        measure.read_named_table(path, ["time", "a", "b"], "test data")


def test_named_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no test data"):
        measure.read_named_table(tmp_path / "absent.dat", ["time", "a"], "test data")
