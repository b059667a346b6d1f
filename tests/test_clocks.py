"""Clock path measurement tests"""

import numpy as np
import pytest

from leodub import clocks, measure
from leodub.measure import MeasurementError

VDD = 1.2
STEP = 1e-12
EDGE = 40e-12


def waveform(time, changes, low, high, start_high=False):
    """Levels that toggle at each time in changes, with linear edges."""
    value = np.full(len(time), high if start_high else low)
    level = start_high
    for moment in changes:
        ramp = np.clip((time - moment) / EDGE + 0.5, 0.0, 1.0)
        value = np.where(time >= moment - EDGE / 2, (high - low) * (ramp if not level else 1 - ramp) + low, value)
        level = not level
    return value


def bit_waveform(time, bits, starts, low, high):
    """Levels of bits held from each start, with linear edges at the changes."""
    changes = [start for start, previous, bit in zip(starts[1:], bits, bits[1:]) if bit != previous]
    return waveform(time, changes, low, high, start_high=bool(bits[0]))


def synthetic_table(capture_lead=300e-12, shifter_delay=60e-12, rank2_delay=150e-12):
    """A clock run whose branch 0 carries bit 0 in the slot from 4.0 ns.

    The first rank captures capture_lead before each slot boundary of the branch output, the tree
    input follows the branch by shifter_delay, and rank 2 captures rank2_delay after each change of
    the first rank's output.
    """
    time = np.arange(0.0, 14.0e-9, STEP)
    coded = measure.precode(measure.prbs7(6 * 64))
    slot = clocks.SLOT

    # ck312 rising from the first load, high for half its period
    rises = clocks.FIRST_LOAD + np.arange(5) * 32 * clocks.UNIT
    ck312 = waveform(time, np.sort(np.concatenate([rises, rises + 16 * clocks.UNIT])), 0.0, VDD)

    # branch 0: filler slots, then lanes 0, 8, 16, ... from 4.0 ns
    starts = 0.8e-9 * np.arange(17)
    bits = [0, 0, 1, 0, 1] + [int(bit) for bit in coded[0:6 * 32:8][:12]]
    lane0 = bit_waveform(time, bits, starts, 0.0, VDD)
    d0 = bit_waveform(time, bits, starts + shifter_delay, -0.3, 0.3)

    # capture clock falls capture_lead before every slot boundary and rises 400 ps later
    falls = starts[1:] - capture_lead
    ck1 = waveform(time, np.sort(np.concatenate([falls, falls + slot / 2])), -0.3, 0.3, start_high=True)

    # first rank output changes every 400 ps, rank 2 captures on the rising ck2g5 edge after it
    changes = 3.0e-9 + 0.4e-9 * np.arange(25)
    pattern = [1, 1, 0, 1, 0, 0, 1, 0] * 4
    r10 = bit_waveform(time, pattern[:25], changes, -0.3, 0.3)
    rank2_rises = changes + rank2_delay
    ck2 = waveform(time, np.sort(np.concatenate([rank2_rises, rank2_rises + 0.2e-9])), -0.3, 0.3)
    table = {"time": time, "ck312": ck312, "lane0": lane0, "ck1": ck1, "ck2": ck2, "d0": d0, "r10": r10}
    return table, coded


def test_capture_offsets_known_answer():
    print("checking signed capture offsets against transitions 800 ps apart")
    transitions = np.array([0.0, 800e-12, 1600e-12, 2400e-12])
    offsets = clocks.capture_offsets([300e-12, 1500e-12, 2100e-12], transitions)
    assert offsets == pytest.approx([300e-12, -100e-12, -300e-12], abs=1e-15)


@pytest.mark.parametrize("captures", [[1100e-12, 1550e-12], [1550e-12, 1100e-12]])
def test_smallest_capture_distance_in_both_orders(captures):
    print(f"checking the smallest capture distance for edges {captures}")
    offsets = clocks.capture_offsets(captures, [0.0, 800e-12, 1600e-12, 2400e-12])
    assert np.abs(offsets).min() == pytest.approx(50e-12, abs=1e-15)


def test_edges_outside_the_data_are_not_judged():
    print("checking that capturing edges before the first transition are left out")
    offsets = clocks.capture_offsets([-10e-12, 400e-12], [0.0, 800e-12])
    assert len(offsets) == 1
    assert offsets[0] == pytest.approx(400e-12, abs=1e-15)


@pytest.mark.parametrize("captures, transitions", [
    ([100e-12], []),
    ([100e-12], [0.0]),
    ([900e-12], [0.0, 800e-12]),
    ([np.nan, 100e-12], [0.0, 800e-12]),
    ([[100e-12]], [0.0, 800e-12]),
])
def test_capture_offsets_reject_garbled_input(captures, transitions):
    print(f"checking that captures {captures} against {transitions} fail")
    with pytest.raises(MeasurementError):
        clocks.capture_offsets(captures, transitions)


def test_crossings_in_time_order():
    print("checking rising and falling crossings of a sine")
    time = np.linspace(0.0, 2e-9, 20001)
    found = clocks.crossings(time, np.sin(2 * np.pi * 1e9 * time + 0.1), 0.0)
    expected = (np.arange(1, 5) * 0.5e-9) - 0.1 / (2 * np.pi * 1e9)
    assert found == pytest.approx(expected, abs=1e-13)


def test_clock_timing_on_a_known_run():
    print("checking the clock run's figures on a synthetic run")
    table, coded = synthetic_table()
    figures = clocks.clock_timing(table, coded, VDD)
    assert figures["bit0_slot_start"] == pytest.approx(4.0e-9, abs=2e-12)
    assert figures["capture_ps"] == pytest.approx(360.0, abs=2.0)
    assert figures["branch_capture_ps"] == pytest.approx(300.0, abs=2.0)
    assert figures["rank2_capture_ps"] == pytest.approx(150.0, abs=2.0)
    assert figures["ck312_edges"][0] == pytest.approx(clocks.FIRST_LOAD, abs=2e-12)


def test_capture_after_the_transition_reads_positive():
    print("checking the sign of a capture just after the tree input switches")
    table, coded = synthetic_table(capture_lead=-100e-12, shifter_delay=0.0)
    figures = clocks.clock_timing(table, coded, VDD)
    assert figures["capture_ps"] == pytest.approx(100.0, abs=2.0)
    assert figures["capture_offset_ps"] > 0


def test_clock_timing_fails_without_a_capture_clock():
    print("checking that a ck1g25 that never toggles fails")
    table, coded = synthetic_table()
    table["ck1"] = np.full(len(table["time"]), 0.3)
    with pytest.raises(MeasurementError):
        clocks.clock_timing(table, coded, VDD)


def test_clock_timing_fails_on_wrong_branch_data():
    print("checking that a branch output with the wrong bits fails")
    table, coded = synthetic_table()
    with pytest.raises(MeasurementError):
        clocks.clock_timing(table, 1 - coded, VDD)


def test_run_without_the_tree_leaves_out_rank_2():
    print("checking that a run without the tree gives no rank 2 figure")
    table, coded = synthetic_table()
    del table["r10"]
    figures = clocks.clock_timing(table, coded, VDD)
    assert "rank2_capture_ps" not in figures
    assert figures["capture_ps"] == pytest.approx(360.0, abs=2.0)


def test_clock_ways_lead_with_the_corner_own_way(monkeypatch):
    print("checking that the clock run tries 40 ns at 200 ps first at fast and keeps every way at each corner")
    import importlib
    ways = list(clocks.OPERATING_POINTS)
    try:
        for corner, first in (("fast", "pseudo-transient of 40 ns at 200 ps"),
                              ("slow", "pseudo-transient of 20 ns at 100 ps")):
            monkeypatch.setenv("SIGNOFF_CORNER", corner)
            order = list(importlib.reload(clocks).OPERATING_POINTS)
            assert order[0] == first
            assert sorted(order) == sorted(ways)
    finally:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
        importlib.reload(clocks)
    assert list(clocks.OPERATING_POINTS) == ways
