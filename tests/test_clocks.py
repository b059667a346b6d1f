"""Clock path measurement tests"""

import numpy as np
import pytest

from leodub import clocks, measure, spice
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

    # capture clock rises capture_lead before every slot boundary and falls 400 ps later
    rises = starts[1:] - capture_lead
    ck1 = waveform(time, np.sort(np.concatenate([rises, rises + slot / 2])), -0.3, 0.3)

    # first rank output changes every 400 ps, rank 2 captures on the rising ck2g5 edge after it
    changes = 3.0e-9 + 0.4e-9 * np.arange(25)
    pattern = [1, 1, 0, 1, 0, 0, 1, 0] * 4
    r10 = bit_waveform(time, pattern[:25], changes, -0.3, 0.3)
    rank2_rises = changes + rank2_delay
    ck2 = waveform(time, np.sort(np.concatenate([rank2_rises, rank2_rises + 0.2e-9])), -0.3, 0.3)
    table = {"time": time, "ck312": ck312, "lane0": lane0, "ck1": ck1, "ck2": ck2, "d0": d0, "r10": r10}
    return table, coded


def test_clock_timing_takes_the_rising_capture_edge():
    print("checking that the first rank is timed on the rising edge of its clock, not the falling one")
    table, coded = synthetic_table(capture_lead=300e-12, shifter_delay=0.0)
    inverted = dict(table, ck1=-table["ck1"])
    assert clocks.clock_timing(table, coded, VDD)["capture_ps"] == pytest.approx(300.0, abs=2.0)
    assert clocks.clock_timing(inverted, coded, VDD)["capture_ps"] == pytest.approx(100.0, abs=2.0)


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


def test_stand_in_capacitance_known_answers():
    print("checking the stand-in clock loads against hand sums")
    mux = clocks.MUX_CLOCK_INPUT
    flop = clocks.FLIP_FLOP_CLOCK_PIN
    wire = clocks.WIRE_PER_UM
    assert clocks.stand_in_capacitance("ck625") == pytest.approx(8 * mux + 250 * wire, rel=1e-9)
    assert clocks.stand_in_capacitance("ck625", muxes=8) == pytest.approx(250 * wire, rel=1e-9)
    assert clocks.stand_in_capacitance("ck312", 4, 2) == pytest.approx(
        28 * flop + 14 * mux + clocks.ROOT_BUFFER_PIN + 600 * wire, rel=1e-9)
    assert clocks.stand_in_capacitance("ck156") == pytest.approx(clocks.INPUT_BUFFER_PIN + 250 * wire, rel=1e-9)
    assert 600e-15 < clocks.stand_in_capacitance("ck312") < 700e-15


@pytest.mark.parametrize("clock, flip_flops, muxes", [
    ("ck10", 0, 0), ("ck312", 33, 0), ("ck312", 0, 17), ("ck625", 1, 0), ("ck625", 0, -1), ("ck156", 0, 1),
])
def test_stand_in_capacitance_rejects_loads_the_clock_lacks(clock, flip_flops, muxes):
    print(f"checking that {clock} with {flip_flops} flip-flops and {muxes} latch-muxes simulated fails")
    with pytest.raises(MeasurementError):
        clocks.stand_in_capacitance(clock, flip_flops, muxes)


def test_clock_loads_complete_each_named_clock():
    print("checking the capacitor lines of the lane's clock loads")
    lines = clocks.clock_loads(clocks.BRANCH_ZERO_LOADS)
    assert [line.split()[1] for line in lines] == ["ck312", "ck625", "ck156"]
    values = {line.split()[1]: float(line.split()[3].rstrip("f")) for line in lines}
    assert values["ck312"] == pytest.approx(1e15 * clocks.stand_in_capacitance("ck312", 4, 2), abs=0.01)
    assert values["ck625"] == pytest.approx(1e15 * clocks.stand_in_capacitance("ck625", 0, 1), abs=0.01)
    assert values["ck156"] == pytest.approx(1e15 * clocks.stand_in_capacitance("ck156"), abs=0.01)
    only = clocks.clock_loads({"ck312": (32, 16)}, ("ck312",))
    assert len(only) == 1 and only[0].split()[1] == "ck312"
    with pytest.raises(MeasurementError):
        clocks.clock_loads({"ck625": (0, 9)})


def ramp_current(time, capacitance, start, edge, swing):
    """Current into a capacitance driven by one linear ramp of the given swing."""
    slope = np.where((time >= start) & (time < start + edge), swing / edge, 0.0)
    return capacitance * slope


def test_switched_capacitance_known_answer():
    print("checking the capacitance from the charge of a 25 fF ramp, rising and falling")
    time = np.linspace(0.0, 2e-9, 20001)
    rising = ramp_current(time, 25e-15, 0.5e-9, 50e-12, VDD)
    falling = -ramp_current(time, 12.5e-15, 1.5e-9, 50e-12, VDD)
    current = rising + falling
    assert clocks.switched_capacitance(time, current, 0.2e-9, 1.2e-9, VDD) == pytest.approx(25e-15, rel=1e-3)
    assert clocks.switched_capacitance(time, current, 1.2e-9, 1.9e-9, VDD) == pytest.approx(12.5e-15, rel=1e-3)


@pytest.mark.parametrize("start, stop, swing, spoil", [
    (0.2e-9, 2.5e-9, VDD, False),
    (0.8e-9, 0.8e-9, VDD, False),
    (0.2e-9, 1.2e-9, 0.0, False),
    (0.2e-9, 1.2e-9, VDD, True),
])
def test_switched_capacitance_rejects_garbled_input(start, stop, swing, spoil):
    print(f"checking that a charge window {start}..{stop} with swing {swing} fails")
    time = np.linspace(0.0, 2e-9, 2001)
    current = ramp_current(time, 25e-15, 0.5e-9, 50e-12, VDD)
    if spoil:
        current[100] = np.nan
    with pytest.raises(MeasurementError):
        clocks.switched_capacitance(time, current, start, stop, swing)


def test_tx_core_wires_the_tree_as_the_benches_time_it():
    print("checking tx_core's tree clock wiring against the ranks' clocks in the benches")
    text = (spice.ROOT / "spice" / "tx_core.spice").read_text()
    assert clocks.tree_clock_wiring(text) == clocks.TREE_CLOCKS


def test_tree_clock_wiring_reads_a_swapped_pair():
    print("checking that a swapped rank 1 clock pair reads swapped")
    text = (spice.ROOT / "spice" / "tx_core.spice").read_text()
    rank1 = clocks.TREE_CLOCKS["rank1"]
    swapped = text.replace(f"{rank1[0]} {rank1[1]} ", f"{rank1[1]} {rank1[0]} ")
    assert clocks.tree_clock_wiring(swapped)["rank1"] == (rank1[1], rank1[0])


@pytest.mark.parametrize("text", ["", "xtree a b c tree8\n", "* no tree here\nxchain serp sern ff_chain\n"])
def test_tree_clock_wiring_rejects_garbled_text(text):
    print(f"checking that tx_core text {text!r} fails")
    with pytest.raises(MeasurementError):
        clocks.tree_clock_wiring(text)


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


@pytest.mark.parametrize("deck, nets, simulated", [
    ("cml_clock.sp", {"o312": "ck312", "o625": "ck625", "o156": "ck156"}, {}),
    ("cml_data.sp", {"ck312": "ck312", "ck625": "ck625", "ck156": "ck156"}, {}),
    ("cmos_blocks.sp", {"ck312": "ck312", "ck625": "ck625"}, clocks.BRANCH_ZERO_LOADS),
])
def test_hand_decks_carry_the_clock_loads(deck, nets, simulated):
    print(f"checking the clock load capacitors of {deck} against the stand-in construction")
    text = (spice.ROOT / "benches" / deck).read_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("c") and words[1] in nets and words[2] == "0":
            found[nets[words[1]]] = float(words[3].rstrip("f"))
    assert sorted(found) == sorted(nets.values())
    for clock, value in found.items():
        flip_flops, muxes = simulated.get(clock, (0, 0))
        assert value == pytest.approx(1e15 * clocks.stand_in_capacitance(clock, flip_flops, muxes), abs=0.01)


def transient_block(text):
    """A deck's two tran lines with the temperature test around them, stripped."""
    lines = [line.strip() for line in text.splitlines()]
    found = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(found) != 2 or found[1] != found[0] + 2 or found[0] == 0:
        raise MeasurementError(f"expected two tran lines in an if and else, found {len(found)}")
    return lines[found[0] - 1:found[1] + 2]


def test_clock_deck_caps_its_step_at_2_ps_above_0_c():
    print("checking that the cml_clock transient runs 140 UI, capped at 2 ps above 0 C and at 1 ps below")
    text = (spice.ROOT / "benches" / "cml_clock.sp").read_text()
    block = transient_block(text)
    assert block == ["if $temp gt 0", "tran 1p {$stop_time}n 0 2p", "else", "tran 1p {$stop_time}n", "end"]
    assert "let stop_ns = 140 * unit * 1e9" in text.splitlines()
    for garbled in ("tran 1p 14n 0 2p\n", "* no transient\n", "tran 1p 14n\ntran 1p 14n 0 2p\n"):
        with pytest.raises(MeasurementError):
            transient_block(garbled)
