"""Peak-distortion model of the lane"""

import itertools

import numpy as np
from scipy.optimize import linprog, lsq_linear
from scipy.stats import norm

from leodub import training
from leodub.measure import MeasurementError, eye_opening, scan_phases
from leodub.rate import UNIT

TAPS = ["pre", "main", "post1", "post2", "post3"]
MAIN = 1
FULL_CODE = training.FULL_CODE
CODE_WEIGHTS = training.CODE_WEIGHTS
TAP_LIMIT = training.TAP_LIMIT
FULL_SCALE_MA = training.FULL_SCALE_MA
TAP_SUM_LIMIT_MA = training.TAP_SUM_LIMIT_MA
SPANS = [0.4, 1.0, 0.6, 0.6, 0.4]
MAIN_INDEX = 4
TAIL_FLOOR = 1e-3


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


def extend_step(time, step, settled, template_time, template_remainder, stop):
    """Step response continued past the end of its run towards the settled level.

    The remainder settled - step after the run follows the channel's own
    remaining fraction (template_remainder against template_time, both
    from the 50 % point), scaled to meet the run at its last sample. time
    is on a uniform grid; returns the grid continued to stop and the step.
    """
    time = np.asarray(time, dtype=float)
    step = np.asarray(step, dtype=float)
    if len(time) < 2 or time.shape != step.shape:
        raise MeasurementError("step response needs matching time and value arrays")
    if not np.all(np.isfinite(step)) or not np.isfinite(settled) or settled == 0:
        raise MeasurementError("step response or settled level is not finite and nonzero")
    grid_step = time[1] - time[0]
    crossing = time[int(np.argmax(step / settled > 0.5))]
    if step[-1] / settled <= 0.5:
        raise MeasurementError("the run ends before the step reaches half its settled level")

    # scale the channel's remaining fraction to the run's last sample
    later = np.arange(time[-1] + grid_step, stop, grid_step)
    remainder = np.interp(np.concatenate(([time[-1]], later)) - crossing, template_time, template_remainder)
    if remainder[0] <= 0:
        raise MeasurementError("the channel template has settled before the run's end")
    tail = settled - (settled - step[-1]) * remainder[1:] / remainder[0]
    return np.concatenate((time, later)), np.concatenate((step, tail))


def step_cursors(steps, settled, time, phase, count):
    """Symbol cursors of each tap from its step response, the remainder of the tail in the last one.

    steps[k] is tap k's far-end response (V) to a step from symbol -1 to
    +1 at full code, halved and on the time grid, each tap's time taken
    from the ck10 edge that launches the symbol into the chain, less k UI.
    Cursor n is s(phase + n UI) - s(phase + (n - 1) UI), so the cursors
    of a tap sum to its settled level. The last column holds the tail past
    count - 2, which keeps one sign, so peak distortion may count it as one
    cursor. Returns an array [tap, cursor].
    """
    if count < MAIN_INDEX + 4:
        raise MeasurementError("too few cursors")
    instants = phase + np.arange(-1, count - 1) * UNIT
    cursors = np.empty((len(steps), count))
    for tap, (step, level) in enumerate(zip(steps, settled)):
        sampled = np.interp(instants - tap * UNIT, time, step, left=0.0, right=level)
        cursors[tap, :-1] = np.diff(sampled)
        cursors[tap, -1] = level - sampled[-1]
    return cursors


def tail_count(cursors, floor=TAIL_FLOOR):
    """Cursors kept before the last one of any tap above floor times its peak, plus the remainder."""
    peaks = np.abs(cursors[:, :-1]).max(axis=1, keepdims=True)
    above = np.nonzero((np.abs(cursors[:, :-1]) >= floor * peaks).any(axis=0))[0]
    return int(above[-1]) + 2


def fold_tail(cursors, count):
    """The first count - 1 cursors with every later one folded into the last."""
    if count >= cursors.shape[1]:
        return cursors
    folded = cursors[:, :count].copy()
    folded[:, -1] = cursors[:, count - 1:].sum(axis=1)
    return folded


def fit_weights(cursors, main_index=MAIN_INDEX):
    """Least-squares tap weights for the 1+D target with the main tap at full code.

    Returns (weights, amplitude): weights in [-span, span] of each tap's
    full scale over the main tap's, the main one fixed at 1, and the fitted
    target amplitude.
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
    """Sign and 4-bit magnitude codes, side taps trimmed to the tap-sum clamp."""
    codes = [int(round(abs(weight) * FULL_CODE)) for weight in weights]
    signs = [int(weight < 0 and code > 0) for weight, code in zip(weights, codes)]
    codes[MAIN] = FULL_CODE
    signs[MAIN] = 0
    while not training.within_clamp(codes):
        largest = max((tap for tap in range(len(codes)) if tap != MAIN),
                      key=lambda tap: codes[tap] * CODE_WEIGHTS[tap])
        codes[largest] -= 1
    return codes, signs


def tap_sum_ma(codes):
    return training.tap_sum_ma(codes)


def signed(codes, signs):
    return [(-1 if sign else 1) * code for code, sign in zip(codes, signs)]


def response(cursors, codes, signs):
    """Sampled single-symbol response of the FFE at the given codes."""
    weights = np.array([(-1 if sign else 1) * code / FULL_CODE for code, sign in zip(codes, signs)])
    return weights @ cursors


def worst_sub_eye(cursors_of_response, main_index=MAIN_INDEX):
    """2 min(h0, h1) - 2 sum |h_n| over the other cursors (peak distortion)."""
    h = np.asarray(cursors_of_response, dtype=float)
    h0, h1 = h[main_index], h[main_index + 1]
    others = np.abs(np.delete(h, [main_index, main_index + 1])).sum()
    return 2 * min(h0, h1) - 2 * others


def best_weights(cursors, main_index=MAIN_INDEX, code_weights=CODE_WEIGHTS):
    """Side-tap weights, main at 1, that maximise the peak-distortion eye inside the spans and the clamp.

    The eye is the smallest of linear functions of the weights less sums
    of their magnitudes, so its maximum is a linear programme. code_weights
    holds each tap's full scale in the logic's code units.
    """
    taps, count = cursors.shape
    free = [tap for tap in range(taps) if tap != MAIN]
    others = [index for index in range(count) if index not in (main_index, main_index + 1)]
    sides, cursors_kept = len(free), len(others)

    # variables: side weights, their magnitudes, the smaller main cursor, the other cursors' magnitudes
    size = 2 * sides + 1 + cursors_kept
    objective = np.zeros(size)
    objective[2 * sides] = -2.0
    objective[2 * sides + 1:] = 2.0
    rows, bounds_upper = [], []

    def row():
        return np.zeros(size)

    for position in range(sides):
        for sign in (1, -1):
            line = row()
            line[position] = sign
            line[sides + position] = -1.0
            rows.append(line)
            bounds_upper.append(0.0)
    clamp = row()
    clamp[sides:2 * sides] = [FULL_CODE * code_weights[tap] for tap in free]
    rows.append(clamp)
    bounds_upper.append(TAP_LIMIT - FULL_CODE * code_weights[MAIN])
    for index in (main_index, main_index + 1):
        line = row()
        line[:sides] = -cursors[free, index]
        line[2 * sides] = 1.0
        rows.append(line)
        bounds_upper.append(cursors[MAIN, index])
    for position, index in enumerate(others):
        for sign in (1, -1):
            line = row()
            line[:sides] = sign * cursors[free, index]
            line[2 * sides + 1 + position] = -1.0
            rows.append(line)
            bounds_upper.append(-sign * cursors[MAIN, index])
    limits = [(-1.0, 1.0)] * sides + [(0.0, 1.0)] * sides + [(None, None)] + [(0.0, None)] * cursors_kept
    solution = linprog(objective, A_ub=np.array(rows), b_ub=np.array(bounds_upper), bounds=limits, method="highs")
    if not solution.success:
        raise MeasurementError(f"the eye's linear programme failed: {solution.message}")
    weights = np.ones(taps)
    weights[free] = solution.x[:sides]
    return weights


def search_codes(cursors, main_index=MAIN_INDEX, start=None, code_weights=CODE_WEIGHTS):
    """Quantised codes inside the spans and the clamp with the widest peak-distortion eye.

    Tries every code within one step of the best continuous weights, and of
    start if given, then moves one side tap at a time while that helps.
    """
    free = [tap for tap in range(len(cursors)) if tap != MAIN]
    candidates = []
    weights = best_weights(cursors, main_index, code_weights)
    for centre in [weights] + ([np.array(signed(*start)) / FULL_CODE] if start else []):
        options = []
        for tap in free:
            level = centre[tap] * FULL_CODE
            options.append(sorted({int(np.clip(value, -FULL_CODE, FULL_CODE))
                                   for value in (np.floor(level) - 1, np.floor(level), np.ceil(level),
                                                 np.ceil(level) + 1)}))
        for choice in itertools.product(*options):
            values = [0] * len(cursors)
            values[MAIN] = FULL_CODE
            for tap, value in zip(free, choice):
                values[tap] = value
            candidates.append(values)

    best = None
    for values in candidates:
        codes, signs = [abs(value) for value in values], [int(value < 0) for value in values]
        if not training.within_clamp(codes, code_weights):
            continue
        eye = worst_sub_eye(response(cursors, codes, signs), main_index)
        if best is None or eye > best[0]:
            best = (eye, codes, signs)
    if best is None:
        raise MeasurementError("no code set inside the clamp")
    eye, codes, signs = best

    # polish one side tap at a time
    improved = True
    while improved:
        improved = False
        for tap in free:
            for value in range(-FULL_CODE, FULL_CODE + 1):
                trial_codes, trial_signs = list(codes), list(signs)
                trial_codes[tap], trial_signs[tap] = abs(value), int(value < 0)
                if not training.within_clamp(trial_codes, code_weights):
                    continue
                trial = worst_sub_eye(response(cursors, trial_codes, trial_signs), main_index)
                if trial > eye + 1e-12:
                    eye, codes, signs, improved = trial, trial_codes, trial_signs, True
    return eye, codes, signs


def choose_codes(cursors_at, phases, main_index=MAIN_INDEX):
    """Sampling phase, least-squares codes and the best searched codes over the phases given.

    cursors_at(phase) returns the tap cursors with the main cursor of
    symbol 0 at main_index. Returns a dict with the phase of the widest
    searched eye and, at that phase, both code sets and their eyes.
    """
    best = None
    for phase in phases:
        cursors = cursors_at(phase)
        weights, _ = fit_weights(cursors, main_index)
        fitted = quantise(weights)
        fitted_eye = worst_sub_eye(response(cursors, *fitted), main_index)
        eye, codes, signs = search_codes(cursors, main_index, fitted)
        if best is None or eye > best["eye"]:
            best = {"phase": phase, "weights": weights, "fitted": fitted, "fitted_eye": fitted_eye,
                    "eye": eye, "codes": codes, "signs": signs}
    return best


def eye_versus_phase(cursors_at, codes, signs, centre, main_index=MAIN_INDEX, step=1e-12):
    """Worst-case sub-eye height at each phase from -UI/2 to UI/2 about centre."""
    phases = scan_phases(UNIT, step)
    heights = np.array([worst_sub_eye(response(cursors_at(centre + phase), codes, signs), main_index)
                        for phase in phases])
    return phases, heights


def timing_window(spread, step=1e-12):
    """Shifts of the main tap over a clock-to-output spread: both ends and every step between."""
    if not np.isfinite(spread) or not 0 <= spread < UNIT:
        raise MeasurementError(f"a clock-to-output spread of {spread} s is not within one UI")
    if not step > 0:
        raise MeasurementError("the window's step must be positive")
    return np.linspace(-spread / 2, spread / 2, int(np.ceil(spread / step)) + 1)


def main_shifted(cursors_at, phase, shift):
    """Cursors at phase with the main tap's own taken at phase + shift."""
    cursors = np.array(cursors_at(phase), dtype=float)
    cursors[MAIN] = cursors_at(phase + shift)[MAIN]
    return cursors


def timed_eye(cursors_at, codes, signs, centre, spread, main_index=MAIN_INDEX, step=1e-12):
    """Peak-distortion eye with the main predriver's clock-to-output spread, placed for its best minimum.

    Only the main predriver spreads, so only the main tap's cursors move:
    H_t(p) = min over |d| <= spread / 2 of H(p, d), where H(p, d) is the
    worst sub-eye with the other taps sampled at p and the main tap at
    p + d. The sampling phase is the p of the largest H_t over one UI
    about centre, and the width is the open range of H_t about it.
    Returns a dict of the phases (from centre), H_t, the height, the
    phase and the width in UI.
    """
    if len(codes) != len(TAPS) or len(signs) != len(TAPS):
        raise MeasurementError("codes and signs need one entry a tap")
    shifts = timing_window(spread, step)
    phases = scan_phases(UNIT, step)
    heights = np.array([min(worst_sub_eye(response(main_shifted(cursors_at, centre + phase, shift), codes, signs),
                                          main_index) for shift in shifts)
                        for phase in phases])
    height, phase, width = eye_opening(phases, heights, UNIT)
    return {"phases": phases, "heights": heights, "height": height, "phase": phase, "width": width}


def eye_at_rate(height, slope, noise_rms, jitter_rms, rate):
    """Sub-eye height left at an error rate, Gaussian noise and jitter on both edges."""
    if rate <= 0 or rate >= 0.5:
        raise MeasurementError("error rate must lie between 0 and 0.5")
    sigma = np.hypot(noise_rms, slope * jitter_rms)
    return height - 2 * norm.isf(rate) * sigma


def superposed_samples(cursors_of_response, symbols, main_index=MAIN_INDEX):
    """Far-end samples for a symbol sequence (+1/-1) by superposition of the response.

    Sample n holds symbol n at the main cursor. Returns the indices n that
    have a full history and their samples.
    """
    h = np.asarray(cursors_of_response, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    full = np.convolve(symbols, h)
    indices = np.arange(len(h) - 1 - main_index, len(symbols) - main_index)
    return indices, full[indices + main_index]


def samples_from_rest(cursors_of_response, held, symbols, main_index=MAIN_INDEX):
    """Far-end samples of a lane that held one symbol for ever and then sent the symbols given.

    The last cursor is the remainder of the tail, so the held symbol adds
    held times the settled level less the cursors that have reached sample
    n. Sample n holds symbols[n] at the main cursor; returns the samples
    for n from 0 to len(symbols) - main_index - 1.
    """
    h = np.asarray(cursors_of_response, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if held not in (-1, 1):
        raise MeasurementError("the held symbol must be +1 or -1")
    if len(symbols) + 1 >= len(h):
        raise MeasurementError("the response is shorter than the symbols sent, so the tail is not covered")
    explicit = h[:-1]
    settled = h.sum()
    count = len(symbols) - main_index
    sent = np.convolve(symbols, explicit)[main_index:main_index + count]
    reached = np.cumsum(explicit)[main_index:main_index + count]
    return sent + held * (settled - reached)


STRETCH_NOISE = 1e-3
STRETCH_JITTER = 1e-12
STRETCH_RATE = 1e-12
STATISTICAL_STEP = 20e-6
GAUSSIAN_REACH = 10.0
SLOPE_STEP = 1e-12
NEGLIGIBLE = 1e-150
SYMBOL_PAIRS = ((1, 1), (-1, -1), (1, -1), (-1, 1))


def check_rate(rate):
    if not 0 < rate < 0.5:
        raise MeasurementError(f"an error rate of {rate} does not lie between 0 and 0.5")


def cursor_count(cursors_of_response, floor=TAIL_FLOOR, main_index=MAIN_INDEX):
    """Cursors of a response up to its last one at or above floor times its largest magnitude."""
    h = np.asarray(cursors_of_response, dtype=float)
    if h.ndim != 1 or len(h) < main_index + 3:
        raise MeasurementError(f"a response of {h.size} cursors does not reach past the main cursors")
    if not np.all(np.isfinite(h)):
        raise MeasurementError("the response holds a cursor that is not finite")
    peak = np.abs(h).max()
    if peak == 0:
        raise MeasurementError("the response is zero")
    count = int(np.nonzero(np.abs(h) >= floor * peak)[0][-1]) + 1
    if count >= len(h):
        raise MeasurementError(f"the response's tail is still above {100 * floor:g} % of its peak at its last "
                               f"cursor ({len(h)}), so the cursor count cannot be found")
    return max(count, main_index + 2)


def isi_distribution(cursors, step):
    """Grid and probabilities of sum a_n h_n over independent, equiprobable symbols a_n = +/-1.

    Each cursor's two points are split between the grid's neighbouring
    levels in proportion, which keeps the mean and adds less than step
    squared of variance a cursor.
    """
    magnitudes = np.abs(np.asarray(cursors, dtype=float)) / step
    whole = np.floor(magnitudes).astype(int)
    half = int(whole.sum()) + len(whole)
    probabilities = np.zeros(2 * half + 1)
    probabilities[half] = 1.0
    reach = 0
    for shift, magnitude in zip(whole, magnitudes):
        fraction = magnitude - shift
        if magnitude == 0:
            continue
        spread = np.zeros_like(probabilities)
        source = probabilities[half - reach:half + reach + 1]
        for offset, weight in ((shift, 1 - fraction), (shift + 1, fraction)):
            if weight == 0:
                continue
            spread[half - reach + offset:half + reach + 1 + offset] += 0.5 * weight * source
            spread[half - reach - offset:half + reach + 1 - offset] += 0.5 * weight * source

        # drop probabilities far below any rate of interest, which would otherwise turn subnormal and slow
        spread[spread < NEGLIGIBLE] = 0.0
        probabilities = spread
        reach += shift + 1
    return (np.arange(len(probabilities)) - half) * step, probabilities


def gaussian_kernel(sigma, step):
    """Probabilities of a zero-mean Gaussian in grid bins, out to GAUSSIAN_REACH sigma."""
    if sigma == 0:
        return np.ones(1)
    reach = int(np.ceil(GAUSSIAN_REACH * sigma / step))

    # take each bin from the upper tail, which keeps the far bins' relative accuracy
    beyond = norm.sf((np.arange(reach + 1) + 0.5) * step / sigma)
    side = np.concatenate(([1 - 2 * beyond[0]], beyond[:-1] - beyond[1:]))
    return np.concatenate((side[:0:-1], side))


class StatisticalEye:
    """Duobinary sub-eyes of a sampled response from the distributions of its cursors, noise and jitter.

    Every cursor other than the two main ones, out to the last one at or
    above 0.1 % of the peak, adds a two-point distribution +/- h_n, and the
    convolution of all of them is taken on a voltage grid. Each pair of
    main symbols (a0, a1) then adds Gaussian noise of variance
    noise_rms^2 + jitter_rms^2 (s^2 + sum s_n^2), where s = a0 s0 + a1 s1
    is the main cursors' slope for that pair and s_n the other cursors',
    which is the jitter term's own variance given the pair.
    The sub-eyes are those of the model's eye figure (upper, lower and
    |y|), each class judged by its own worst pair, and budget takes a fixed
    height off every sub-eye, half at each edge.
    """

    def __init__(self, cursors_of_response, slopes, noise_rms, jitter_rms, main_index=MAIN_INDEX, budget=0.0,
                 step=STATISTICAL_STEP, floor=TAIL_FLOOR):
        h = np.asarray(cursors_of_response, dtype=float)
        slopes = np.asarray(slopes, dtype=float)
        if slopes.shape != h.shape:
            raise MeasurementError("the response and its slopes differ in length")
        if not np.all(np.isfinite(slopes)):
            raise MeasurementError("a slope is not finite")
        if not (np.isfinite(noise_rms) and noise_rms >= 0 and np.isfinite(jitter_rms) and jitter_rms >= 0):
            raise MeasurementError("noise and jitter must be finite and not negative")
        if not (np.isfinite(budget) and step > 0):
            raise MeasurementError("the budget must be finite and the grid step positive")
        self.count = cursor_count(h, floor, main_index)
        h, slopes = h[:self.count], slopes[:self.count]

        # orient the response so that its outer level is positive, as the lane's sub-eyes do
        if h[main_index] + h[main_index + 1] < 0:
            h, slopes = -h, -slopes
        main = [main_index, main_index + 1]
        others = np.delete(h, main)
        other_slopes = np.delete(slopes, main)
        self.budget = budget
        self.step = step
        grid, probabilities = isi_distribution(others, step)

        # one noise distribution for each distinct sigma among the four main symbol pairs
        self.levels, self.sigmas, self.distributions = {}, {}, {}
        for pair in SYMBOL_PAIRS:
            self.levels[pair] = pair[0] * h[main_index] + pair[1] * h[main_index + 1]
            slope = pair[0] * slopes[main_index] + pair[1] * slopes[main_index + 1]
            sigma = float(np.sqrt(noise_rms ** 2 + jitter_rms ** 2 * (slope ** 2 + np.sum(other_slopes ** 2))))
            self.sigmas[pair] = sigma
            if sigma not in self.distributions:
                kernel = gaussian_kernel(sigma, step)
                reach = len(kernel) // 2
                values = np.concatenate((grid[0] - step * np.arange(reach, 0, -1), grid,
                                         grid[-1] + step * np.arange(1, reach + 1)))
                mass = np.convolve(probabilities, kernel)
                self.distributions[sigma] = (values, np.cumsum(mass), np.cumsum(mass[::-1])[::-1])

        # thresholds that reach past every level's distribution
        lowest = min(self.levels[pair] + self.distributions[self.sigmas[pair]][0][0] for pair in SYMBOL_PAIRS)
        highest = max(self.levels[pair] + self.distributions[self.sigmas[pair]][0][-1] for pair in SYMBOL_PAIRS)
        span = abs(budget) / 2 + 2 * step
        self.thresholds = np.arange(lowest - span, highest + span, step)

    def below(self, pair, threshold):
        """P(y < threshold) for the main symbol pair, with uniform probability inside each grid bin."""
        values, cumulative, _ = self.distributions[self.sigmas[pair]]
        edges = np.concatenate(([values[0] - self.step / 2], values + self.step / 2))
        return np.interp(np.asarray(threshold) - self.levels[pair], edges, np.concatenate(([0.0], cumulative)))

    def above(self, pair, threshold):
        """P(y > threshold) for the main symbol pair."""
        values, _, remaining = self.distributions[self.sigmas[pair]]
        edges = np.concatenate((values - self.step / 2, [values[-1] + self.step / 2]))
        return np.interp(np.asarray(threshold) - self.levels[pair], edges, np.concatenate((remaining, [0.0])))

    def error_curves(self):
        """Thresholds, and for each sub-eye the error rates of the class below and of the class above it.

        The class below fails by rising over the threshold, the class above
        by falling under it, each by its worst symbol pair.
        """
        thresholds, half = self.thresholds, self.budget / 2
        middles = [(1, -1), (-1, 1)]
        upper = (np.max([self.above(pair, thresholds - half) for pair in middles], axis=0),
                 self.below((1, 1), thresholds + half))
        lower = (self.above((-1, -1), thresholds - half),
                 np.max([self.below(pair, thresholds + half) for pair in middles], axis=0))

        # the magnitude decision: a middle level outside +/- t, or an outer one inside it
        inner, outer = thresholds - half, thresholds + half
        middle = np.max([self.above(pair, inner) + self.below(pair, -inner) for pair in middles], axis=0)
        middle = np.where(inner > 0, np.minimum(middle, 1.0), 1.0)
        outside = np.max([self.below(pair, outer) - self.below(pair, -outer) for pair in ((1, 1), (-1, -1))],
                         axis=0)
        outside = np.where(outer > 0, outside, 0.0)
        return thresholds, {"upper": upper, "lower": lower, "magnitude": (middle, outside)}

    def heights(self, rate):
        """Upper, lower and |y| sub-eye heights at an error rate; negative where a sub-eye is closed."""
        check_rate(rate)
        thresholds, curves = self.error_curves()
        result = {}
        for name, (rising, falling) in curves.items():
            bottom = crossing(thresholds, rising, rate, first=True)
            top = crossing(thresholds, falling, rate, first=False)
            result[name] = top - bottom
        return result

    def height(self, rate):
        """Smallest sub-eye height at an error rate."""
        return min(self.heights(rate).values())

    def closing_rate(self):
        """Error rate at which the smallest sub-eye closes, each sub-eye at its best threshold."""
        _, curves = self.error_curves()
        return float(max(np.min(np.maximum(*pair)) for pair in curves.values()))


def crossing(thresholds, errors, rate, first):
    """Threshold where a monotonic error curve meets rate, interpolated on its logarithm.

    first picks the lowest threshold at or below rate on a falling curve,
    otherwise the highest on a rising one.
    """
    logs = np.log(np.maximum(errors, 1e-300))
    target = np.log(rate)
    if first:
        index = int(np.argmax(errors <= rate))
        if index == 0:
            return thresholds[0]
        ends = (index - 1, index)
    else:
        index = len(errors) - 1 - int(np.argmax(errors[::-1] <= rate))
        if index == len(errors) - 1:
            return thresholds[-1]
        ends = (index, index + 1)
    low, high = logs[ends[0]], logs[ends[1]]
    fraction = 0.0 if high == low else (target - low) / (high - low)
    return thresholds[ends[0]] + fraction * (thresholds[ends[1]] - thresholds[ends[0]])


def statistical_eyes(cursors_at, codes, signs, phase, spread, noise_rms, jitter_rms, budget=0.0,
                     step=STATISTICAL_STEP):
    """Statistical eyes at a sampling phase, one for each shift of the main tap over its clock-to-output spread.

    cursors_at(phase) returns every tap cursor with none folded, and the
    slopes are taken over +/- 1 ps.
    """
    if len(codes) != len(TAPS) or len(signs) != len(TAPS):
        raise MeasurementError("codes and signs need one entry a tap")
    eyes = []
    for shift in timing_window(spread):
        early = response(main_shifted(cursors_at, phase - SLOPE_STEP, shift), codes, signs)
        late = response(main_shifted(cursors_at, phase + SLOPE_STEP, shift), codes, signs)
        centre = response(main_shifted(cursors_at, phase, shift), codes, signs)
        eyes.append(StatisticalEye(centre, (late - early) / (2 * SLOPE_STEP), noise_rms, jitter_rms, budget=budget,
                                   step=step))
    return eyes


def statistical_height(eyes, rate):
    """Smallest sub-eye height at an error rate over the main tap's shifts."""
    return min(eye.height(rate) for eye in eyes)


def bathtub(cursors_at, codes, signs, phases, spread, noise_rms, jitter_rms, budget=0.0, step=STATISTICAL_STEP):
    """Error rate at which the smallest sub-eye closes at each sampling phase, worst over the main tap's shifts."""
    return np.array([max(eye.closing_rate() for eye in statistical_eyes(cursors_at, codes, signs, phase, spread,
                                                                         noise_rms, jitter_rms, budget, step))
                     for phase in phases])
