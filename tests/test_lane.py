"""Lane bench analysis tests"""

import numpy as np
import pytest

from leodub import lane, model
from leodub.measure import MeasurementError
from leodub.model import UNIT


def drive_table(held, symbols, delay=30e-12):
    """Tap drives that hold a symbol each, then switch slot by slot 30 ps after each 100 ps edge."""
    time = np.arange(0, (symbols.shape[1] + 4) * UNIT, 1e-12)
    table = {"time": time}
    for tap in range(5):
        levels = np.concatenate(([held[tap]] * 2, symbols[tap], [symbols[tap, -1]] * 2))
        slot = np.clip(((time - delay) // UNIT).astype(int), 0, len(levels) - 1)
        table[f"drive{tap}"] = 0.25 * levels[slot] + 0.002 * np.sin(2 * np.pi * time / UNIT)
    return table


def test_chain_symbols_read_held_and_sent_symbols():
    print("checking the symbols read from the five tap drives")
    rng = np.random.default_rng(11)
    chain = rng.choice([-1, 1], size=60)
    held = np.array([1, -1, 1, 1, -1])
    symbols = np.array([np.concatenate((held[tap] * np.ones(tap, dtype=int), chain[:60 - tap])) for tap in range(5)])
    read_held, read, instants = lane.chain_symbols(drive_table(held, symbols))
    assert list(read_held) == list(held)
    assert np.array_equal(read[:, 2:62], symbols)
    assert (instants[3] - instants[2]) == pytest.approx(UNIT)
    assert (instants[0] - 30e-12) % UNIT == pytest.approx(UNIT / 2, abs=2e-12)


def test_chain_symbols_fail_without_switching():
    print("checking that tap drives that never switch fail")
    table = drive_table(np.ones(5), np.ones((5, 30), dtype=int))
    with pytest.raises(MeasurementError):
        lane.chain_symbols(table)


def test_model_samples_match_a_direct_sum():
    print("checking the model's lane samples against a direct sum over every tap and the held symbols")
    rng = np.random.default_rng(2)
    count = 400
    cursors = np.zeros((5, count))
    for tap in range(5):
        cursors[tap, tap + 3:tap + 8] = rng.normal(size=5)
        cursors[tap, tap + 8:-1] = 0.01 * np.exp(-np.arange(count - tap - 9) / 50.0)
        cursors[tap, -1] = 0.2
    codes, signs = [3, 15, 7, 9, 2], [1, 0, 0, 1, 0]
    held = np.array([1, 1, -1, 1, -1])
    symbols = rng.choice([-1, 1], size=(5, 80))
    first, wanted = 10, 40
    samples = lane.model_samples(cursors, codes, signs, held, symbols, first, wanted)

    weights = [(-1 if sign else 1) * code / 15 for code, sign in zip(codes, signs)]
    for index in (0, 17, wanted - 1):
        n = first + index
        expected = 0.0
        for tap in range(5):
            history = np.concatenate((np.full(count, held[tap]), symbols[tap]))
            position = count + n + tap + model.MAIN_INDEX
            expected += weights[tap] * (np.dot(cursors[tap, :-1], history[position - np.arange(count - 1)])
                                        + held[tap] * cursors[tap, -1])
        assert samples[index] == pytest.approx(expected, abs=1e-9)
    with pytest.raises(MeasurementError):
        lane.model_samples(cursors, codes, signs, held, symbols, 70, wanted)


def test_lane_bench_leaves_the_model_bench_to_its_own_module(capsys):
    print("checking that the lane script refuses the model bench, which runs from leodub.block_runs")
    with pytest.raises(SystemExit):
        lane.main(["--bench", "model"])
    assert "invalid choice" in capsys.readouterr().err


@pytest.mark.parametrize("corner", ["tt", "slow", "fast", "cold"])
def test_lane_ladder_leads_with_the_corner_own_try(corner):
    print(f"checking that the lane's operating-point ladder at {corner} starts with its own try and keeps the rest")
    ladder = lane.corner_ladder(lane.LANE_OPERATING_POINTS, lane.LANE_FIRST, corner)
    assert ladder[0] == lane.LANE_FIRST[corner]
    assert sorted(ladder) == sorted(lane.LANE_OPERATING_POINTS)
    assert lane.corner_ladder(lane.LANE_OPERATING_POINTS, lane.LANE_FIRST, "fast_hot") == lane.LANE_OPERATING_POINTS
