"""Peak-distortion model tests"""

import numpy as np
import pytest

from leodub import model


def delta_pulses(raw):
    """Tap pulses of a sampled channel response, each tap's pulse at the same time."""
    time = np.arange(0, 40) * model.UNIT
    pulse = np.zeros(len(time))
    pulse[10:10 + len(raw)] = raw
    return time, np.array([pulse] * 5)


def test_fit_on_a_known_channel():
    print("checking the least-squares weights on a 1 + 0.5 D channel")
    time, pulses = delta_pulses([1.0, 0.5])
    cursors = model.shifted_cursors(pulses, time, 10 * model.UNIT - 3 * model.UNIT, 12)
    weights, amplitude = model.fit_weights(cursors, 4)

    # the same problem built from convolutions and solved without bounds
    columns = []
    for tap in (0, 2, 3, 4):
        taps = np.zeros(5)
        taps[tap] = 1.0
        columns.append(np.convolve(taps, [1.0, 0.5]))
    main = np.convolve([0, 1.0, 0, 0, 0], [1.0, 0.5])
    target = np.zeros(6)
    target[1:3] = 1.0
    solution = np.linalg.lstsq(np.column_stack(columns + [-target]), -main, rcond=None)[0]
    assert weights[[0, 2, 3, 4]] == pytest.approx(solution[:4], abs=1e-6)
    assert amplitude == pytest.approx(solution[4], abs=1e-6)
    assert weights[1] == 1.0
    assert amplitude == pytest.approx(1.0, abs=0.05)
    assert weights[2] == pytest.approx(0.5, abs=0.05) and weights[3] < 0 < weights[4]


def test_quantise_and_clamp():
    print("checking codes, signs and the 24 mA tap-sum clamp")
    codes, signs = model.quantise([0.1, 1.0, 0.6, -0.3, 0.05])
    assert (codes, signs) == ([2, 15, 9, 4, 1], [0, 0, 0, 1, 0])
    codes, signs = model.quantise([1.0, 1.0, -1.0, 1.0, 1.0])
    assert model.tap_sum_ma(codes) <= 24.0
    assert model.tap_sum_ma(codes) > 23.0
    assert codes[model.MAIN] == 15 and signs == [0, 0, 1, 0, 0]


@pytest.mark.parametrize("h0, h1", [(1.0, 0.8), (0.8, 1.0)])
def test_worst_sub_eye(h0, h1):
    print(f"checking 2 min(h0, h1) - 2 sum |h_n| with h0 {h0}, h1 {h1}")
    response = np.array([0.0, 0.05, 0.0, 0.0, h0, h1, -0.1, 0.02])
    assert model.worst_sub_eye(response, 4) == pytest.approx(1.6 - 2 * 0.17)


def test_eye_at_rate():
    print("checking the 1e-12 height with 1 mV and 1 ps")
    assert model.eye_at_rate(0.05, 0.0, 1e-3, 1e-12, 1e-12) == pytest.approx(0.05 - 2 * 7.0345e-3, abs=2e-6)
    assert model.eye_at_rate(0.05, 1e9, 0.0, 1e-12, 1e-12) == pytest.approx(0.05 - 2 * 7.0345e-3, abs=2e-6)
    with pytest.raises(ValueError):
        model.eye_at_rate(0.05, 0.0, 1e-3, 1e-12, 0.0)


def test_superposition_matches_a_direct_sum():
    print("checking superposed samples against a direct sum")
    rng = np.random.default_rng(3)
    response = rng.normal(size=8)
    symbols = rng.choice([-1.0, 1.0], size=50)
    indices, samples = model.superposed_samples(response, symbols, 4)
    for index, value in zip(indices, samples):
        direct = sum(response[m] * symbols[index + 4 - m] for m in range(8))
        assert value == pytest.approx(direct)
    assert indices[0] == 3 and indices[-1] == 45
