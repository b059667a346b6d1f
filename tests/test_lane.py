"""Lane bench analysis tests"""

import numpy as np
import pytest

from leodub import channel, lane, model
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

UNIT = model.UNIT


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


def test_far_noise_known_answer(monkeypatch):
    print("checking far-end noise from a flat pad density through a flat half-gain channel")
    frequency = np.linspace(1e6, 20e9, 2001)
    monkeypatch.setattr(channel, "channel_sparams",
                        lambda f: (np.zeros_like(f), 0.5 * np.ones_like(f), np.zeros_like(f)))
    noise = lane.far_noise({"time": frequency, "density": np.full(2001, 2e-9)})
    assert noise == pytest.approx(0.5 * 2e-9 * np.sqrt(20e9 - 1e6), rel=1e-6)
    with pytest.raises(MeasurementError):
        lane.far_noise({"time": frequency, "density": np.full(2001, -1e-9)})


@pytest.mark.parametrize("early, late", [(20e-12, 23e-12), (23e-12, 20e-12)])
def test_clock_to_output_spread(early, late):
    print(f"checking clock-to-output delays {1e12 * early:.0f} and {1e12 * late:.0f} ps in turn")
    time = np.arange(0, 3e-9, 0.5e-12)
    clock = np.sin(2 * np.pi * time / UNIT + 1e-3)
    output = np.ones_like(time)
    level = 1.0
    for index, edge in enumerate(np.arange(1, 29) * UNIT):
        level = -level
        output[time >= edge + (early if index % 2 else late)] = level
    delays = lane.clock_to_output({"time": time, "ck": clock, "main": output}, 0.5e-9)
    assert delays.max() - delays.min() == pytest.approx(3e-12, abs=0.6e-12)
    assert np.median(delays) == pytest.approx(21.5e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        lane.clock_to_output({"time": time, "ck": clock, "main": np.ones_like(time)}, 0.5e-9)


def test_read_echoes(tmp_path):
    print("checking echoed values and a missing or garbled one")
    log = tmp_path / "run.log"
    log.write_text("settled 0 high -0.1\nsettled 0 low -0.3\nnoise\n")
    assert lane.read_echoes(log, "settled", 2) == {("0", "high"): -0.1, ("0", "low"): -0.3}
    with pytest.raises(SimulationError):
        lane.read_echoes(log, "settled", 3)
    log.write_text("settled 0 high nan?\nsettled 0 low -0.3\n")
    with pytest.raises(SimulationError):
        lane.read_echoes(log, "settled", 2)


def test_seed_conditions_hold_the_latches(tmp_path):
    print("checking that a seed holds the latch nodes and only starts the others, channel among them")
    state = tmp_path / "state.txt"
    lines = [f"xchain.xf{index}m.qp = {0.1 * index:.3f}" for index in range(6)]
    lines += [f"xffe.n{index} = {0.2 * index:.3f}" for index in range(6)]
    lines += ["q2p = 2.25", "xchannel.xp.x1_re_a1 = 1e-12", "padp = 1.7",
              "vcc#branch = -0.15", "@q1[ic] = 3", "xcore.broken = 1,2"]
    state.write_text("\n".join(lines) + "\n")
    conditions = lane.seed_conditions(state, lane.STEP_LATCHES)
    held = " ".join(line for line in conditions.splitlines() if line.startswith(".ic"))
    started = " ".join(line for line in conditions.splitlines() if line.startswith(".nodeset"))
    assert "v(xchain.xf5m.qp)=0.5" in held and "v(q2p)=2.25" in held
    assert "v(xffe.n5)=1" in started and "v(padp)=1.7" in started and "xchannel" in started
    assert "xffe" not in held and "q2p" not in started
    for garbled in ("#", "@", "broken"):
        assert garbled not in conditions
    state.write_text("padp = 1.7\nxchain.a = 1\n")
    with pytest.raises(SimulationError):
        lane.seed_conditions(state, lane.STEP_LATCHES)


# load resistance by corner

def test_load_resistance_follows_the_kit_corners():
    print("rppd load at tt, slow and fast")
    assert lane.load_resistance("typ", 27) == pytest.approx(50.0)
    assert lane.load_resistance("wcs", 105) == pytest.approx(55.0 * 1.01326, rel=1e-4)
    assert lane.load_resistance("bcs", -20) == pytest.approx(45.0 * 0.99201, rel=1e-4)


def test_resistor_corner_is_read_from_the_header():
    from leodub import spice
    header = ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n"
    assert spice.resistor_corner(header) == "wcs"
    with pytest.raises(SimulationError):
        spice.resistor_corner(".lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(SimulationError):
        spice.resistor_corner(header + ".lib /kit/cornerRES.lib res_bcs\n")
