"""Peak-distortion model of the lane"""

import numpy as np
from scipy.optimize import lsq_linear
from scipy.stats import norm

from leodub.measure import MeasurementError

UNIT = 100e-12
TAPS = ["pre", "main", "post1", "post2", "post3"]
MAIN = 1
FULL_CODE = 15
FULL_SCALE_MA = [4.0, 10.0, 6.0, 6.0, 4.0]
TAP_SUM_LIMIT_MA = 24.0


def shifted_cursors(pulses, time, phase, count):
    """Samples of each tap's pulse at phase + n UI, each tap k one UI later than tap k-1.

    pulses[k] is tap k's far-end symbol pulse (V) at full code on the time
    grid; returns an array [tap, cursor].
    """
    instants = phase + np.arange(count) * UNIT
    cursors = np.empty((len(pulses), count))
    for tap, pulse in enumerate(pulses):
        cursors[tap] = np.interp(instants - tap * UNIT, time, pulse, left=0.0, right=0.0)
    return cursors


def fit_weights(cursors, main_index):
    """Least-squares tap weights for the 1+D target with the main tap at full code.

    Returns (weights, amplitude): weights in [-1, 1] of each tap's full
    scale, the main one fixed at 1, and the fitted target amplitude.
    """
    count = cursors.shape[1]
    target = np.zeros(count)
    target[main_index] = 1.0
    target[main_index + 1] = 1.0
    free = [tap for tap in range(len(cursors)) if tap != MAIN]
    matrix = np.column_stack([cursors[tap] for tap in free] + [-target])
    lower = [-1.0] * len(free) + [0.0]
    upper = [1.0] * len(free) + [np.inf]
    solution = lsq_linear(matrix, -cursors[MAIN], bounds=(lower, upper))
    weights = np.ones(len(cursors))
    weights[free] = solution.x[:-1]
    return weights, solution.x[-1]


def quantise(weights):
    """Sign and 4-bit magnitude codes, side taps trimmed to the 24 mA tap-sum clamp."""
    codes = [int(round(abs(weight) * FULL_CODE)) for weight in weights]
    signs = [int(weight < 0 and code > 0) for weight, code in zip(weights, codes)]
    codes[MAIN] = FULL_CODE
    signs[MAIN] = 0
    while tap_sum_ma(codes) > TAP_SUM_LIMIT_MA:
        largest = max((tap for tap in range(len(codes)) if tap != MAIN),
                      key=lambda tap: codes[tap] * FULL_SCALE_MA[tap])
        codes[largest] -= 1
    return codes, signs


def tap_sum_ma(codes):
    return sum(code / FULL_CODE * scale for code, scale in zip(codes, FULL_SCALE_MA))


def response(cursors, codes, signs):
    """Sampled single-symbol response of the FFE at the given codes."""
    weights = np.array([(-1 if sign else 1) * code / FULL_CODE for code, sign in zip(codes, signs)])
    return weights @ cursors


def worst_sub_eye(cursors_of_response, main_index):
    """2 min(h0, h1) - 2 sum |h_n| over the other cursors (peak distortion)."""
    h = np.asarray(cursors_of_response, dtype=float)
    h0, h1 = h[main_index], h[main_index + 1]
    others = np.abs(np.delete(h, [main_index, main_index + 1])).sum()
    return 2 * min(h0, h1) - 2 * others


def choose_codes(time, pulses, main_index=4, count=16, step=2e-12):
    """Sampling phase and codes that give the widest worst-case sub-eye.

    Scans the phase of the main cursor over one UI around the main pulse's
    peak, fits weights and quantises them at each phase.
    """
    peak = time[int(np.argmax(pulses[MAIN]))] + MAIN * UNIT
    best = None
    for phase in peak - main_index * UNIT + np.arange(-UNIT / 2, UNIT / 2, step):
        cursors = shifted_cursors(pulses, time, phase, count)
        weights, _ = fit_weights(cursors, main_index)
        codes, signs = quantise(weights)
        eye = worst_sub_eye(response(cursors, codes, signs), main_index)
        if best is None or eye > best[0]:
            best = (eye, phase, codes, signs, weights)
    return best


def eye_versus_phase(time, pulses, codes, signs, centre, main_index=4, count=16, step=1e-12):
    """Worst-case sub-eye height at each phase from -UI/2 to UI/2 about centre."""
    phases = np.arange(-UNIT / 2, UNIT / 2, step)
    heights = np.array([worst_sub_eye(response(shifted_cursors(pulses, time, centre + phase, count), codes, signs),
                                      main_index) for phase in phases])
    return phases, heights


def eye_at_rate(height, slope, noise_rms, jitter_rms, rate):
    """Sub-eye height left at an error rate, Gaussian noise and jitter on both edges."""
    if rate <= 0 or rate >= 0.5:
        raise MeasurementError("error rate must lie between 0 and 0.5")
    sigma = np.hypot(noise_rms, slope * jitter_rms)
    return height - 2 * norm.isf(rate) * sigma


def superposed_samples(cursors_of_response, symbols, main_index):
    """Far-end samples for a symbol sequence (+1/-1) by superposition of the response.

    Sample n holds symbol n at the main cursor. Returns the indices n that
    have a full history and their samples.
    """
    h = np.asarray(cursors_of_response, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    full = np.convolve(symbols, h)
    indices = np.arange(len(h) - 1 - main_index, len(symbols) - main_index)
    return indices, full[indices + main_index]
