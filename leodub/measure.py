"""Lane measurements"""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_named_table(path, columns, what):
    """Rows of a wrdata file written with wr_vecnames and wr_singlescale, checked against its column names.

    The first column must rise strictly, so a rerun appended to the file or a sweep written twice fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {what} at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = lines[0].split()
    if names != list(columns):
        raise MeasurementError(f"{path} has columns {names}, not {list(columns)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path} holds a line that is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(columns):
        raise MeasurementError(f"{path} holds no complete table of {len(columns)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path} has its {columns[0]} column out of order")
    return table


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit out first."""
    if not 1 <= seed <= 0x7F:
        raise MeasurementError(f"PRBS7 seed {seed} is outside 1..127")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def precode(data, previous=1):
    """Duobinary precoder p[n] = d[n] xnor p[n-1]."""
    coded = np.empty(len(data), dtype=np.int8)
    for index, bit in enumerate(data):
        previous = 1 - (int(bit) ^ previous)
        coded[index] = previous
    return coded


def duobinary_levels(coded, previous=1):
    """Ideal far-end level s[n] + s[n-1] in {-2, 0, 2} for precoded bits."""
    symbols = 2 * np.asarray(coded, dtype=float) - 1
    earlier = np.concatenate(([2 * previous - 1], symbols[:-1]))
    return symbols + earlier


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("waveform needs matching one-dimensional time and value arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform time does not increase")
    return time, value


def sample(time, value, instants):
    """Waveform values at the given instants, which must lie inside the record."""
    time, value = _check_waveform(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


def sub_eyes(samples, levels):
    """Upper, lower and magnitude sub-eye heights of duobinary samples.

    The sign of the samples is free: a lane that inverts gives the same
    figures with upper and lower exchanged.
    """
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if samples.shape != levels.shape:
        raise MeasurementError("samples and levels differ in length")
    outer_high, middle, outer_low = levels > 1, np.abs(levels) < 1, levels < -1
    if not (outer_high.any() and middle.any() and outer_low.any()):
        raise MeasurementError("the symbols do not contain all three duobinary levels")

    # orient by the correlation with the ideal levels
    if np.dot(samples, levels) < 0:
        samples = -samples

    upper = samples[outer_high].min() - samples[middle].max()
    lower = samples[middle].min() - samples[outer_low].max()
    outer = outer_high | outer_low
    magnitude = np.abs(samples[outer]).min() - np.abs(samples[middle]).max()
    return upper, lower, magnitude


def scan_phases(unit_interval, step):
    """Phases from -UI/2 across exactly one UI, in the fewest equal steps no longer than step.

    A unit interval that is not a whole number of steps (100.5025 ps at
    1 ps) is covered by slightly shorter steps, so the scan never ends
    short of a UI or laps over its start.
    """
    if not (np.isfinite(unit_interval) and np.isfinite(step)):
        raise MeasurementError("unit interval and phase step must be finite")
    if unit_interval <= 0 or step <= 0 or step > unit_interval / 4:
        raise MeasurementError("unit interval and phase step must be positive, step at most UI/4")
    count = int(np.ceil(unit_interval / step * (1 - 1e-9)))
    return -unit_interval / 2 + np.arange(count) * (unit_interval / count)


def eye_scan(time, value, centre, unit_interval, levels, step):
    """Smallest sub-eye height at each sampling phase across one UI from -UI/2 about centre.

    levels[n] is the ideal level of the sample at centre + n UI. Returns the
    phases (s, relative to centre) and the heights.
    """
    phases = scan_phases(unit_interval, step)
    indices = np.arange(len(levels)) * unit_interval
    heights = np.empty(len(phases))
    for position, phase in enumerate(phases):
        samples = sample(time, value, centre + phase + indices)
        heights[position] = min(sub_eyes(samples, levels))
    return phases, heights


def eye_opening(phases, heights, unit_interval):
    """Height at the best phase, the phase, and the open width in UI around it.

    The scan covers one UI, so the open region is followed across its ends
    as if they met. An eye open at every phase is 1 UI wide. A closed eye
    gives its largest height, zero or negative, and a width of zero.
    """
    phases = np.asarray(phases, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if len(phases) < 4 or phases.shape != heights.shape:
        raise MeasurementError("eye scan needs at least four phases")
    if not unit_interval > 0:
        raise MeasurementError("the unit interval must be positive")
    if not np.all(np.isfinite(heights)) or not np.all(np.isfinite(phases)):
        raise MeasurementError("eye scan holds a value that is not finite")
    step = (phases[-1] - phases[0]) / (len(phases) - 1)
    if step <= 0 or not np.allclose(np.diff(phases), step, rtol=1e-6, atol=1e-18):
        raise MeasurementError("eye scan phases are not evenly spaced and increasing")
    if abs(len(phases) * step - unit_interval) > 1e-6 * unit_interval:
        raise MeasurementError("eye scan does not cover exactly one unit interval")
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return heights[best], phases[best], 0.0
    open_phases = heights > 0
    if open_phases.all():
        return heights[best], phases[best], 1.0

    # grow the open region both ways from the best phase, wrapping at the scan's ends
    count = len(heights)
    width = 1
    index = best
    while open_phases[(index - 1) % count]:
        index -= 1
        width += 1
    index = best
    while open_phases[(index + 1) % count]:
        index += 1
        width += 1
    return heights[best], phases[best], width * step / unit_interval


def outer_level(magnitudes, iterations=50):
    """Outer level of duobinary magnitudes by two-cluster split, blind to the data."""
    magnitudes = np.abs(np.asarray(magnitudes, dtype=float))
    if len(magnitudes) < 8:
        raise MeasurementError("too few samples to find the outer level")
    low, high = magnitudes.min(), magnitudes.max()
    if high <= 0:
        raise MeasurementError("the far-end signal is zero")
    for _ in range(iterations):
        split = 0.5 * (low + high)
        upper = magnitudes[magnitudes >= split]
        lower = magnitudes[magnitudes < split]
        if len(upper) == 0 or len(lower) == 0:
            raise MeasurementError("far-end magnitudes do not split into two levels")
        low, high = lower.mean(), upper.mean()
    return high


def decide(samples):
    """Magnitude decisions: 1 where |y| exceeds half the outer level."""
    samples = np.asarray(samples, dtype=float)
    return (np.abs(samples) > 0.5 * outer_level(samples)).astype(np.int8)


def align_and_count(decided, sent, offsets):
    """Bit errors of decided bits against sent[offset:], at the best offset.

    Returns (errors, offset). The offset is the index into sent of the first
    decided bit, chosen as the one with fewest errors, and must be unique.
    """
    decided = np.asarray(decided, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    results = []
    for offset in offsets:
        if offset < 0 or offset + len(decided) > len(sent):
            raise MeasurementError(f"offset {offset} leaves the sent bits")
        results.append((int(np.count_nonzero(decided != sent[offset:offset + len(decided)])), offset))
    if not results:
        raise MeasurementError("no alignment offset to try")
    results.sort()
    if len(results) > 1 and results[0][0] == results[1][0]:
        raise MeasurementError("two alignments give the same error count, so the pattern is not locked")
    return results[0]


def edge_times(time, value, threshold, rising=True):
    """Interpolated crossing times of a threshold, rising or falling."""
    time, value = _check_waveform(time, value)
    above = value > threshold
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - value[indices]) / (value[indices + 1] - value[indices])
    return time[indices] + fraction * (time[indices + 1] - time[indices])


def average_power(time, currents, voltages, start, stop):
    """Mean power drawn from supplies over [start, stop].

    currents are the supply currents out of each source's positive
    terminal into the circuit (A), voltages the supply values (V).
    """
    if stop <= start:
        raise MeasurementError("power window is empty")
    total = 0.0
    for current, voltage in zip(currents, voltages):
        time_checked, current = _check_waveform(time, current)
        if start < time_checked[0] or stop > time_checked[-1]:
            raise MeasurementError("power window lies outside the simulated time")
        grid = np.linspace(start, stop, 4001)
        total += voltage * np.trapezoid(np.interp(grid, time_checked, current), grid) / (stop - start)
    return total
