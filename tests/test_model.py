"""Peak-distortion model tests"""

import re

import numpy as np
import pytest
from scipy.stats import norm

from leodub import channel, model, training
from leodub.measure import MeasurementError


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
    print("checking codes, signs and the 26.4 mA tap-sum clamp")
    codes, signs = model.quantise([0.1, 1.0, 0.6, -0.3, 0.05])
    assert (codes, signs) == ([2, 15, 9, 4, 1], [0, 0, 0, 1, 0])
    codes, signs = model.quantise([1.0, 1.0, -1.0, 1.0, 1.0])
    assert model.tap_sum_ma(codes) <= 26.4
    assert model.tap_sum_ma(codes) > 25.3
    assert codes[model.MAIN] == 15 and signs == [0, 0, 1, 0, 0]


def test_clamp_holds_its_code_units():
    print("checking the full scales at 1.1 times and the clamp at 360 code units against the RTL")
    assert model.FULL_SCALE_MA == pytest.approx([4.4, 11.0, 6.6, 6.6, 4.4], abs=1e-9)
    assert model.TAP_SUM_LIMIT_MA == pytest.approx(26.4, abs=1e-9)
    assert model.TAP_LIMIT == training.TAP_LIMIT == 360
    for name in ("tx_regs.sv", "tap_trainer.sv"):
        found = re.findall(r"localparam int TAP_LIMIT = (\d+);", (training.ROOT / "rtl" / name).read_text())
        assert found == [str(training.TAP_LIMIT)], name
    trainer = (training.ROOT / "rtl" / "tap_trainer.sv").read_text()
    body = trainer[trainer.index("function automatic int full_scale_ma"):trainer.index("endfunction")]
    weights = [int(value) for value in re.findall(r"(?:\d|default): return (\d+);", body)]
    assert weights == list(training.CODE_WEIGHTS)

    # a sum exactly at the clamp passes and one unit more does not, in either tap order
    at_clamp = [8, 15, 15, 8, 10]
    assert training.tap_sum_units(at_clamp) == 360 and training.within_clamp(at_clamp)
    assert model.tap_sum_ma(at_clamp) == pytest.approx(26.4, abs=1e-9)
    for over in ([9, 15, 15, 8, 10], [8, 15, 15, 8, 11]):
        assert not training.within_clamp(over)
    assert training.within_clamp([-8, 15, 15, -8, 10])
    with pytest.raises(TypeError):
        training.within_clamp(None)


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


def channel_step(span_ui=400):
    """Far-end step of the channel model alone on a 1 ps grid, from a long bit, and its settled level."""
    time, volts = channel.pulse_response(400e-9, 1e-12, 1, edge_s=20e-12)
    keep = time < span_ui * model.UNIT
    settled = 0.5 * channel.channel_sparams(0.0)[1].real[0]
    return time[keep], volts[keep], settled


def test_tail_cursors_sum_to_the_settled_level():
    print("checking that a short run and the settled level give every cursor of the channel's own step")
    time, step, settled = channel_step()
    short = time < channel.flight_delay_s() + 3e-9
    template_time, template_remainder = channel.step_remainder()
    grid, extended = model.extend_step(time[short], step[short], settled, template_time, template_remainder, 120e-9)
    steps = np.array([extended] * 5)
    levels = np.full(5, settled)
    phase = grid[int(np.argmax(np.diff(extended)))] - model.MAIN_INDEX * model.UNIT + model.UNIT

    cursors = model.step_cursors(steps, levels, grid, phase, 1000)
    count = model.tail_count(cursors)
    folded = model.fold_tail(cursors, count)
    print(f"{count} cursors to 0.1 % of the peak, sum {folded[0].sum():.5f} V against {settled:.5f} V")
    assert abs(folded[0].sum() / settled - 1) < 0.01
    assert 30 < count < 400

    # the tail must come from the run and the settled level, not from the cut: compare with the long step
    reference = model.step_cursors(np.array([step] * 5), levels, time, phase, 300)[0]
    peak = reference.max()
    for index in (20, 50, 100, 250):
        print(f"cursor {index}: {1e3 * cursors[0, index]:.4f} mV against {1e3 * reference[index]:.4f} mV")
        assert abs(cursors[0, index] - reference[index]) < 0.01 * peak
    assert abs(cursors[0, :299].sum() - reference[:299].sum()) < 0.01 * settled

    # the short run alone, as the first model kept it, misses the sum by far more than 1 %
    print(f"the short run ends at {step[short][-1] / settled:.3f} of the settled level")
    assert step[short][-1] < 0.95 * settled


def test_extend_step_rejects_garbled_input():
    print("checking that a step that never reaches half its level, or a bad settled level, fails")
    time = np.arange(100) * 1e-12
    template = (np.arange(-10, 10) * 1e-9, np.linspace(1.0, 0.0, 20))
    with pytest.raises(MeasurementError):
        model.extend_step(time, np.linspace(0, 0.2, 100), 1.0, *template, 1e-9)
    with pytest.raises(MeasurementError):
        model.extend_step(time, np.linspace(0, 1.0, 100), np.nan, *template, 1e-9)
    with pytest.raises(MeasurementError):
        model.extend_step(time, np.linspace(0, 1.0, 99), 1.0, *template, 1e-9)


@pytest.mark.parametrize("held", [1, -1])
def test_samples_from_rest_match_a_long_lead_in(held):
    print(f"checking the held-symbol term against a direct sum with a long lead-in, held {held:+d}")
    rng = np.random.default_rng(5)
    explicit = np.concatenate((rng.normal(size=8), 0.01 * np.exp(-np.arange(300) / 60.0)))
    rest = 0.3
    response = np.concatenate((explicit, [rest]))
    symbols = rng.choice([-1.0, 1.0], size=60)

    # the rest of the tail is the settled level of every symbol older than the explicit cursors
    lead = np.full(len(explicit), float(held))
    direct = np.convolve(np.concatenate((lead, symbols)), explicit)
    samples = model.samples_from_rest(response, held, symbols)
    for index in (0, 7, 30, len(samples) - 1):
        expected = direct[len(lead) + index + model.MAIN_INDEX] + held * rest
        assert samples[index] == pytest.approx(expected, abs=1e-12)

    # a lane that holds +1 and keeps sending +1 sits at the settled level
    assert model.samples_from_rest(response, 1, np.ones(20)) == pytest.approx(np.full(16, response.sum()))
    with pytest.raises(MeasurementError):
        model.samples_from_rest(response, 0, symbols)
    with pytest.raises(MeasurementError):
        model.samples_from_rest(response[:40], held, symbols)


def test_search_finds_the_best_codes_of_a_small_set():
    print("checking the code search against an exhaustive search on a short channel")
    cursors = np.zeros((5, 10))
    cursors[:, 3:8] = [0.1, 1.0, 0.6, 0.25, 0.1]
    for tap in range(5):
        cursors[tap] = np.roll(cursors[tap], tap) * model.FULL_SCALE_MA[tap] / model.FULL_SCALE_MA[model.MAIN]
    eye, codes, signs = model.search_codes(cursors)
    assert codes[model.MAIN] == 15 and model.tap_sum_ma(codes) <= model.TAP_SUM_LIMIT_MA
    assert eye == pytest.approx(model.worst_sub_eye(model.response(cursors, codes, signs)))
    assert eye > model.worst_sub_eye(model.response(cursors, [0, 15, 0, 0, 0], [0] * 5))


PS = 1e-12


def main_peak_cursors(main_level, post1_level=None):
    """cursors_at for a main tap whose two main cursors follow main_level(phase) and a post1 ISI cursor."""
    def cursors_at(phase):
        cursors = np.zeros((5, 10))
        cursors[model.MAIN, model.MAIN_INDEX:model.MAIN_INDEX + 2] = main_level(phase)
        if post1_level:
            cursors[2, model.MAIN_INDEX + 2] = post1_level(phase)
        return cursors
    return cursors_at


def test_timing_window_spans_the_spread():
    print("checking the main tap's shifts over a 5.8 ps spread and over none")
    shifts = model.timing_window(5.8 * PS)
    assert shifts[0] == pytest.approx(-2.9 * PS) and shifts[-1] == pytest.approx(2.9 * PS)
    assert np.diff(shifts).max() <= 1 * PS + 1e-18 and len(shifts) == 7
    assert list(model.timing_window(0.0)) == [0.0]


def test_timed_eye_moves_the_main_tap_alone():
    print("checking a 6 ps window on a main tap falling 1 mV a ps, with a post1 cursor of 2 mV a ps")
    cursors_at = main_peak_cursors(lambda phase: 0.05 - 1e9 * abs(phase), lambda phase: 2e9 * phase)
    codes, signs = [0, 15, 15, 0, 0], [0] * 5
    untimed = model.worst_sub_eye(model.response(cursors_at(0.0), codes, signs))
    eye = model.timed_eye(cursors_at, codes, signs, 0.0, 6 * PS)
    print(f"{1e3 * untimed:.2f} mV untimed, {1e3 * eye['height']:.2f} mV at {1e12 * eye['phase']:+.1f} ps, "
          f"{eye['width']:.3f} UI")

    # H_t(p) = 0.1 - 2e9 (|p| + 3 ps) - 4e9 |p|: 94 mV at p = 0, open for |p| < 15.7 ps
    assert untimed == pytest.approx(0.1)
    assert eye["height"] == pytest.approx(0.094, abs=1e-9)
    assert abs(eye["phase"]) < 0.01 * PS
    assert eye["width"] == pytest.approx(0.31, abs=1e-9)

    # moving every tap would cost 18 mV, and the untimed width less the spread would give 0.27 UI
    assert eye["heights"].max() == pytest.approx(0.094, abs=1e-9)
    phases, heights = model.eye_versus_phase(cursors_at, codes, signs, 0.0)
    assert phases.shape == eye["phases"].shape and np.all(eye["heights"] <= heights + 1e-12)


@pytest.mark.parametrize("mirror", [1, -1])
def test_timed_eye_is_placed_for_its_best_minimum(mirror):
    print(f"checking a flat-topped eye with its peak on the {'late' if mirror > 0 else 'early'} edge")
    points = np.array([-20, -10, 8, 10, 12]) * PS
    levels = [0.0, 0.049, 0.050, 0.051, 0.0]
    cursors_at = main_peak_cursors(lambda phase: np.interp(mirror * phase, points, levels))
    codes, signs = [0, 15, 0, 0, 0], [0] * 5
    eye = model.timed_eye(cursors_at, codes, signs, 0.0, 6 * PS)
    phases, heights = model.eye_versus_phase(cursors_at, codes, signs, 0.0)
    peak = phases[int(np.argmax(heights))]
    print(f"peak at {1e12 * peak:+.0f} ps, placed at {1e12 * eye['phase']:+.0f} ps, {1e3 * eye['height']:.3f} mV")

    # the peak sits at 10 ps, where the window reaches the steep side; 7 ps keeps it on the rising top
    assert peak == pytest.approx(mirror * 10 * PS, abs=0.01 * PS)
    assert eye["phase"] == pytest.approx(mirror * 7 * PS, abs=0.01 * PS)
    assert eye["height"] == pytest.approx(2 * np.interp(4 * PS, points, levels), abs=1e-9)
    centred = 2 * min(np.interp(mirror * (peak + shift), points, levels) for shift in model.timing_window(6 * PS))
    assert centred < eye["height"] - 0.04


def test_timed_eye_rejects_garbled_input():
    print("checking that a spread that is not finite or not within one UI, bad codes or a NaN cursor fail")
    cursors_at = main_peak_cursors(lambda phase: 0.05 - 1e9 * abs(phase))
    codes, signs = [0, 15, 0, 0, 0], [0] * 5
    for spread in (np.nan, -1 * PS, 100 * PS):
        with pytest.raises(MeasurementError):
            model.timed_eye(cursors_at, codes, signs, 0.0, spread)
    with pytest.raises(MeasurementError):
        model.timed_eye(cursors_at, codes[:4], signs, 0.0, 6 * PS)
    with pytest.raises(MeasurementError):
        model.timed_eye(main_peak_cursors(lambda phase: np.nan), codes, signs, 0.0, 6 * PS)


MV = 1e-3
Q_1E12 = norm.isf(1e-12)


def duobinary_response(h0, h1, isi=(), length=16):
    """Sampled response with main cursors h0 and h1 and (index, value) ISI cursors, zero elsewhere."""
    h = np.zeros(length)
    h[model.MAIN_INDEX], h[model.MAIN_INDEX + 1] = h0, h1
    for index, value in isi:
        h[index] = value
    return h


@pytest.mark.parametrize("isi", [8 * MV, -8 * MV])
def test_statistical_eye_of_one_isi_cursor(isi):
    print(f"checking one {1e3 * isi:+.0f} mV ISI cursor on 60 and 45 mV main cursors with 1 mV rms noise")
    h = duobinary_response(60 * MV, 45 * MV, [(7, isi)])
    eye = model.StatisticalEye(h, np.zeros(len(h)), 1 * MV, 0.0)

    # the outer level's lower half and the middle level's upper half each hold half the symbols
    expected = (105 - 8 - 15 - 8) * MV - 2 * MV * norm.isf(2e-12)
    heights = eye.heights(1e-12)
    print(f"count {eye.count}, heights {', '.join(f'{k} {1e3 * v:.4f} mV' for k, v in heights.items())}, "
          f"expected {1e3 * expected:.4f} mV")
    assert eye.count == 8
    for value in heights.values():
        assert value == pytest.approx(expected, abs=5e-6)
    assert eye.height(1e-12) - (74 * MV - 2 * MV * Q_1E12) > 0.15 * MV

    # the same lane inverted gives the same sub-eyes
    assert model.StatisticalEye(-h, np.zeros(len(h)), 1 * MV, 0.0).height(1e-12) == pytest.approx(expected, abs=5e-6)


@pytest.mark.parametrize("first, second", [((6, 8 * MV), (8, 3 * MV)), ((6, 3 * MV), (8, 8 * MV))])
@pytest.mark.parametrize("h0, h1", [(60 * MV, 45 * MV), (45 * MV, 60 * MV)])
def test_statistical_eye_of_two_isi_cursors_in_either_order(first, second, h0, h1):
    print(f"checking ISI cursors {first} and {second} on main cursors {1e3 * h0:.0f} and {1e3 * h1:.0f} mV")
    h = duobinary_response(h0, h1, [first, second])
    eye = model.StatisticalEye(h, np.zeros(len(h)), 1 * MV, 0.0)

    # the worst quarter of each level: 105 - 11 mV above, 15 + 11 mV below
    expected = (94 - 26) * MV - 2 * MV * norm.isf(4e-12)
    print(f"{1e3 * eye.height(1e-12):.4f} mV against {1e3 * expected:.4f} mV")
    assert eye.height(1e-12) == pytest.approx(expected, abs=5e-6)


@pytest.mark.parametrize("sigma", [0.5 * MV, 1.5 * MV, 4 * MV])
def test_statistical_eye_with_noise_alone(sigma):
    print(f"checking a response without ISI and {1e3 * sigma} mV rms noise against norm.isf")
    h = duobinary_response(60 * MV, 40 * MV)
    eye = model.StatisticalEye(h, np.zeros(len(h)), sigma, 0.0)
    for rate in (1e-3, 1e-6, 1e-12, 1e-15):
        expected = 80 * MV - 2 * sigma * norm.isf(rate)
        print(f"at {rate:g}: {1e3 * eye.height(rate):.4f} mV against {1e3 * expected:.4f} mV")
        assert eye.height(rate) == pytest.approx(expected, abs=2e-6)


def test_closing_rate_with_noise_alone():
    print("checking the rate at which an eye 40 mV from each level closes with 8 mV rms noise")
    h = duobinary_response(60 * MV, 40 * MV)
    eye = model.StatisticalEye(h, np.zeros(len(h)), 8 * MV, 0.0)
    print(f"{eye.closing_rate():.4e} against {norm.sf(5.0):.4e}")
    assert eye.closing_rate() == pytest.approx(norm.sf(5.0), rel=0.01)
    assert abs(eye.height(eye.closing_rate())) < 0.01 * MV


def test_statistical_eye_with_jitter_alone():
    print("checking 1 ps rms jitter on main slopes of -2 and +3 mV/ps, and a precursor of slope 2 mV/ps")
    h = duobinary_response(60 * MV, 40 * MV)
    slopes = np.zeros(len(h))
    slopes[model.MAIN_INDEX], slopes[model.MAIN_INDEX + 1] = -2e9, 3e9
    eye = model.StatisticalEye(h, slopes, 0.0, 1e-12)

    # the outer levels move 1 mV a ps, the middle ones 5 mV a ps
    expected = 80 * MV - (1 + 5) * MV * Q_1E12
    print(f"{1e3 * eye.height(1e-12):.4f} mV against {1e3 * expected:.4f} mV")
    assert eye.sigmas[(1, 1)] == pytest.approx(1 * MV) and eye.sigmas[(1, -1)] == pytest.approx(5 * MV)
    assert eye.height(1e-12) == pytest.approx(expected, abs=5e-6)

    # a precursor with no height still moves with the jitter
    slopes[model.MAIN_INDEX - 1] = 2e9
    eye = model.StatisticalEye(h, slopes, 0.0, 1e-12)
    expected = 80 * MV - (np.sqrt(1 + 4) + np.sqrt(25 + 4)) * MV * Q_1E12
    assert eye.height(1e-12) == pytest.approx(expected, abs=5e-6)


def test_statistical_eye_budget_and_timing_window():
    print("checking a fixed budget and the worst of the main tap's shifts")
    h = duobinary_response(60 * MV, 40 * MV)
    plain = model.StatisticalEye(h, np.zeros(len(h)), 1 * MV, 0.0).height(1e-12)
    budgeted = model.StatisticalEye(h, np.zeros(len(h)), 1 * MV, 0.0, budget=5 * MV)
    assert budgeted.height(1e-12) == pytest.approx(plain - 5 * MV, abs=1e-6)

    # 5 mV off a 40 mV half-eye with 8 mV rms noise
    budgeted = model.StatisticalEye(h, np.zeros(len(h)), 8 * MV, 0.0, budget=5 * MV)
    assert budgeted.closing_rate() == pytest.approx(norm.sf(37.5 / 8), rel=0.01)

    # the main cursors fall 1 mV a ps away from the centre, so a 6 ps window costs 2 x 3 mV at the centre
    cursors_at = main_peak_cursors(lambda phase: 0.05 - 1e9 * abs(phase))
    codes, signs = [0, 15, 0, 0, 0], [0] * 5
    still = model.statistical_height(model.statistical_eyes(cursors_at, codes, signs, 0.0, 0.0, 1 * MV, 0.0), 1e-12)
    eyes = model.statistical_eyes(cursors_at, codes, signs, 0.0, 6e-12, 1 * MV, 0.0)
    print(f"{len(eyes)} shifts, {1e3 * still:.3f} mV still and {1e3 * model.statistical_height(eyes, 1e-12):.3f} "
          "mV over the window")

    # h0 = h1 puts the middle level at zero, so |y| fails on both of its tails and is the smallest sub-eye
    assert still == pytest.approx(0.1 - MV * (Q_1E12 + norm.isf(0.5e-12)), abs=2e-6)
    assert model.statistical_height(eyes, 1e-12) == pytest.approx(still - 6 * MV, abs=2e-6)
    rates = model.bathtub(cursors_at, codes, signs, [-20e-12, 0.0, 20e-12], 0.0, 10 * MV, 0.0)
    assert rates[1] < rates[0] and rates[1] < rates[2]


@pytest.mark.parametrize("garble", ["empty", "short", "nan", "zero", "long_tail", "slopes", "noise"])
def test_statistical_eye_rejects_garbled_input(garble):
    print(f"checking that a {garble} response fails")
    h = duobinary_response(60 * MV, 40 * MV, [(7, 5 * MV)])
    slopes = np.zeros(len(h))
    noise = 1 * MV
    if garble == "empty":
        h = slopes = np.zeros(0)
    elif garble == "short":
        h, slopes = h[:model.MAIN_INDEX + 1], slopes[:model.MAIN_INDEX + 1]
    elif garble == "nan":
        h[9] = np.nan
    elif garble == "zero":
        h[:] = 0.0
    elif garble == "long_tail":
        h[model.MAIN_INDEX + 2:] = 0.2 * MV
    elif garble == "slopes":
        slopes = slopes[:-1]
    else:
        noise = -1 * MV
    with pytest.raises(MeasurementError):
        model.StatisticalEye(h, slopes, noise, 0.0)


@pytest.mark.parametrize("rate", [0.0, -1e-12, 0.5, 1.0, np.nan])
def test_statistical_eye_rejects_a_rate_outside_its_range(rate):
    print(f"checking that a rate of {rate} fails")
    h = duobinary_response(60 * MV, 40 * MV)
    eye = model.StatisticalEye(h, np.zeros(len(h)), 1 * MV, 0.0)
    with pytest.raises(MeasurementError):
        eye.height(rate)
