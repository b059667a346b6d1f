"""AMI model tests"""

import subprocess

import numpy as np
import pytest

from leodub import ami, lane, measure, model
from leodub.measure import MeasurementError

UNIT = model.UNIT
SPANS = [scale / model.FULL_SCALE_MA[model.MAIN] for scale in model.FULL_SCALE_MA]


@pytest.fixture(scope="module")
def library():
    print("building the AMI library through make")
    result = subprocess.run(["make", "ami"], cwd=ami.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make ami failed:\n{result.stdout}{result.stderr}"
    assert ami.LIBRARY.is_file()
    return ami.LIBRARY


def values(pre, main, post1, post2, post3, delays=(0.0,) * 5):
    setup = {"root_name": "leodub_tx", "pre": pre, "main": main, "post1": post1, "post2": post2, "post3": post3}
    setup.update({f"{name}_delay": delay for name, delay in zip(model.TAPS, delays)})
    return setup


# AMI_Init and AMI_GetWave

@pytest.mark.parametrize("codes", [(0, 15, 0, 0, 0), (-3, 15, 14, -13, -1), (15, 5, -7, 2, -15), (-15, 9, 15, -15, 0)])
def test_impulse_gives_the_tap_weights(library, codes):
    print(f"checking the impulse through AMI_Init at codes {codes}")
    impulse = np.zeros(80)
    impulse[3] = 1.0
    _, output, message = ami.initialize(values(*codes), impulse, 10e-12, library)
    expected = np.zeros(80)
    for tap, code in enumerate(codes):
        expected[3 + 10 * tap] = SPANS[tap] * code / 15
    assert output == pytest.approx(expected, abs=1e-12)
    assert "samples a bit" in message


def test_exactly_the_clamp_is_accepted(library):
    print("checking that a tap sum of exactly 26.4 mA (360 code units) passes")
    impulse = np.zeros(60)
    impulse[0] = 1.0
    _, output, _ = ami.initialize(values(15, 15, 15, 10, 0), impulse, 10e-12, library)
    assert output[[0, 10, 20, 30]] == pytest.approx([0.4, 1.0, 0.6, 0.4])


@pytest.mark.parametrize("setup, words", [
    (values(16, 15, 0, 0, 0), "code 16 of pre is outside -15 to 15"),
    (values(0, -1, 0, 0, 0), "code -1 of main is outside 0 to 15"),
    (values(0, 15, 0, 0, -16), "code -16 of post3 is outside -15 to 15"),
    ({key: value for key, value in values(0, 15, 0, 0, 0).items() if key != "post2"}, "missing parameter post2"),
    ({key: value for key, value in values(0, 15, 0, 0, 0).items() if key != "post1_delay"},
     "missing parameter post1_delay"),
    (values(0, 15, 0, 0, 0, (0, 0, -1.0, 0, 0)), "post1_delay -1 ps is outside 0 to 100 ps"),
    (values(0, 15, 0, 0, 0, (0, 0, 0, 0, 100.5)), "post3_delay 100.5 ps is outside 0 to 100 ps"),
    (values(0, 15, 0, 0, 0, (0, "12ps", 0, 0, 0)), "main_delay is .*12ps.*, not a number"),
    (values(0, 15, 0, 0, 0, (0, "nan", 0, 0, 0)), "main_delay is .*nan.*, not a number"),
    (values(0, 15, "2.5", 0, 0), "not an integer"),
    (values(15, 15, 15, 11, 0), "tap sum 26.8 mA is over the 26.4 mA clamp"),
    (values(-15, 15, 15, -15, 0), "tap sum 28.6 mA is over the 26.4 mA clamp"),
])
def test_bad_setups_are_refused_with_a_message(library, setup, words):
    print(f"checking that AMI_Init refuses {setup} with '{words}'")
    impulse = np.zeros(60)
    impulse[0] = 1.0
    with pytest.raises(MeasurementError, match=words):
        ami.initialize(setup, impulse, 10e-12, library)


def test_bit_time_must_be_whole_samples(library):
    print("checking that a sample interval that does not divide the UI is refused")
    with pytest.raises(MeasurementError, match="whole number of sample intervals"):
        ami.initialize(values(0, 15, 0, 0, 0), np.ones(60), 30e-12, library)


def test_getwave_keeps_history_across_calls(library):
    print("checking AMI_GetWave over two calls against one call and a direct filter")
    rng = np.random.default_rng(5)
    wave = rng.normal(size=1000)
    setup = values(-3, 15, 14, -13, -1)
    whole = ami.filtered_wave(setup, [wave], 10e-12, library)
    split = ami.filtered_wave(setup, [wave[:437], wave[437:]], 10e-12, library)
    assert split == pytest.approx(whole, abs=1e-12)

    direct = np.zeros_like(wave)
    for tap, code in enumerate([-3, 15, 14, -13, -1]):
        direct[10 * tap:] += SPANS[tap] * code / 15 * wave[:len(wave) - 10 * tap]
    assert whole == pytest.approx(direct, abs=1e-12)


@pytest.mark.parametrize("tap, delay_ps", [(0, 3.0), (1, 7.0), (2, 4.25), (4, 0.6)])
def test_impulse_comes_out_at_the_tap_delay(library, tap, delay_ps):
    print(f"checking that an impulse through tap {model.TAPS[tap]} alone with {delay_ps} ps of delay lands there")
    codes = [0, 1, 0, 0, 0]
    codes[tap] = 15 if tap == model.MAIN else 5
    delays = [0.0] * 5
    delays[tap] = delay_ps
    impulse = np.zeros(120)
    impulse[3] = 1.0
    _, output, message = ami.initialize(values(*codes, delays), impulse, 1e-12 * 10, library)
    assert f"{model.TAPS[tap]} {delay_ps:g} ps" in message

    # 10 ps samples: the delay falls between samples and is shared between the two around it
    weight = SPANS[tap] * codes[tap] / 15
    others = np.zeros(120)
    if tap != model.MAIN:
        others[3 + 10 * model.MAIN] = SPANS[model.MAIN] / 15
    own = output - others
    place = 3 + 10 * tap + delay_ps / 10
    expected = np.zeros(120)
    expected[int(np.floor(place))] = weight * (1 - place % 1)
    expected[int(np.floor(place)) + 1] += weight * (place % 1)
    assert own == pytest.approx(expected, abs=1e-12)
    assert np.dot(np.arange(120), own) / own.sum() == pytest.approx(place, abs=1e-9)


def test_whole_sample_delay_moves_the_impulse_exactly(library):
    print("checking that 20 ps on a 1 ps grid moves post1's impulse by 20 samples and no other tap")
    impulse = np.zeros(600)
    impulse[0] = 1.0
    _, output, _ = ami.initialize(values(0, 15, 10, 0, 0, (0, 0, 20.0, 0, 0)), impulse, 1e-12, library)
    expected = np.zeros(600)
    expected[100] = 1.0
    expected[220] = 0.6 * 10 / 15
    assert output == pytest.approx(expected, abs=1e-12)


def test_getwave_applies_the_same_delays(library):
    print("checking AMI_GetWave with tap delays over split calls against a direct filter")
    rng = np.random.default_rng(7)
    wave = rng.normal(size=1500)
    delays = (12.5, 0.0, 3.0, 7.75, 18.0)
    setup = values(-3, 15, 14, -13, -1, delays)
    whole = ami.filtered_wave(setup, [wave], 1e-12 * 10, library)
    split = ami.filtered_wave(setup, [wave[:611], wave[611:]], 1e-12 * 10, library)
    assert split == pytest.approx(whole, abs=1e-12)

    direct = np.zeros_like(wave)
    padded = np.concatenate((np.zeros(100), wave))
    for tap, (code, delay) in enumerate(zip([-3, 15, 14, -13, -1], delays)):
        place = 10 * tap + delay / 10
        near, part = int(np.floor(place)), place % 1
        later = padded[100 - near:100 - near + len(wave)]
        earlier = padded[99 - near:99 - near + len(wave)]
        direct += SPANS[tap] * code / 15 * ((1 - part) * later + part * earlier)
    assert whole == pytest.approx(direct, abs=1e-12)


# tap delays from the response runs

def smooth_step(time, delay, level=1.0, rise=30e-12):
    """A tanh edge centred on delay, zero before the origin."""
    value = level * (1 + np.tanh((time - delay) / rise)) / 2
    return np.where(time < 0, 0.0, value - level * (1 + np.tanh(-delay / rise)) / 2)


def test_known_shift_gives_its_delay():
    print("checking that a step 12.3 ps later than main reads +12.3 ps and one 15 ps earlier -15 ps")
    time = np.arange(-200, 3000) * 1e-12
    shifts = np.array([-15e-12, 0.0, 12.3e-12, 4e-12, -11e-12]) + 300e-12
    levels = np.array([0.04, 0.1, -0.06, 0.06, -0.04])
    steps = np.array([smooth_step(time, shift, level) for shift, level in zip(shifts, levels)])
    settled = steps[:, -1]
    delays = ami.tap_delays(time, steps, settled)
    assert delays == pytest.approx(shifts - shifts[model.MAIN], abs=0.05e-12)
    assert delays[0] < 0 < delays[2]


@pytest.mark.parametrize("first, second", [(250e-12, 262e-12), (262e-12, 250e-12)])
def test_delay_sign_follows_the_order(first, second):
    print(f"checking steps at {first * 1e12:.0f} and {second * 1e12:.0f} ps against each other")
    time = np.arange(-100, 2000) * 1e-12
    steps = np.array([smooth_step(time, first), smooth_step(time, second)])
    delays = ami.tap_delays(time, steps, steps[:, -1], reference=0)
    assert delays[1] == pytest.approx(second - first, abs=0.05e-12)
    delays = ami.tap_delays(time, steps, steps[:, -1], reference=1)
    assert delays[0] == pytest.approx(first - second, abs=0.05e-12)


def test_garbled_steps_fail():
    print("checking that a step with a gap, a wrong length, no crossing, no level or a late start fails")
    time = np.arange(-100, 2000) * 1e-12
    step = smooth_step(time, 300e-12)
    broken = step.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError):
        ami.step_delay(time, broken, 1.0)
    with pytest.raises(MeasurementError):
        ami.step_delay(time[:-1], step, 1.0)
    with pytest.raises(MeasurementError):
        ami.step_delay(time, 0.3 * step, 1.0)
    with pytest.raises(MeasurementError):
        ami.step_delay(time, step, 0.0)
    with pytest.raises(MeasurementError):
        ami.step_delay(time, step + 1.0, 2.0)
    backwards = time.copy()
    backwards[700] = backwards[699]
    with pytest.raises(MeasurementError):
        ami.step_delay(backwards, step, 1.0)
    with pytest.raises(MeasurementError):
        ami.tap_delays(time, np.array([step, step]), np.array([1.0]))


def test_negative_delays_are_refused_before_the_model():
    print("checking that a tap delay below zero is refused when the parameters are built")
    with pytest.raises(MeasurementError):
        ami.tap_values([0, 15, 0, 0, 0], [0] * 5, [0, 0, -1e-12, 0, 0])
    assert ami.tap_values([3, 15, 0, 0, 0], [1, 0, 0, 0, 0], [4e-12, 0, 0, 0, 1.25e-12])["post3_delay"] == 1.25


def test_missing_library_and_parameter_file_fail(tmp_path):
    print("checking that a missing library, a garbled .ami file and a code outside its range fail")
    with pytest.raises(MeasurementError, match="missing"):
        ami.initialize(values(0, 15, 0, 0, 0), np.ones(60), 10e-12, tmp_path / "absent.so")
    garbled = tmp_path / "garbled.ami"
    garbled.write_text("(leodub_tx (Reserved_Parameters (GetWave_Exists (Usage Info")
    with pytest.raises(MeasurementError):
        ami.parameters({"pre": 0}, garbled)
    with pytest.raises(MeasurementError):
        ami.parameters({"pre": 0}, tmp_path / "absent.ami")
    with pytest.raises(MeasurementError, match="post1"):
        ami.parameters({"post1": 16})


def test_parameter_file_defaults_and_values():
    print("checking the .ami file's reset codes and a signed code set through it")
    assert ami.parameters({}) == values(0, 15, 0, 0, 0)
    assert ami.parameters(ami.tap_values([3, 15, 14, 13, 1], [1, 0, 0, 1, 1])) == values(-3, 15, 14, -13, -1)


# AMI eye on a known response

def sharp_step(delay, amplitude=1.0):
    """A step on a 1 ps grid that jumps at delay."""
    time = np.arange(-1000, 30000) * 1e-12
    return time, np.where(time >= delay - 0.5e-12, amplitude, 0.0)


def duobinary_stream(first, count):
    coded = measure.precode(measure.prbs7(first + count + 20))
    return coded, 2 * coded.astype(int) - 1


def ami_sub_eye(library, time, step, codes, first=30, count=127, held=-1):
    coded, stream = duobinary_stream(first, count)
    setup = dict(values(*codes))
    filtered, settled, _ = ami.filtered_step(time, step, step[-1], setup, library)
    response = ami.cursors(time, filtered, settled, 0.0, lane.CURSORS)
    samples = ami.symbol_samples(response, held, stream, first, count)
    levels = measure.duobinary_levels(coded[first:first + count], previous=coded[first - 1])
    return samples, min(measure.sub_eyes(samples, levels))


def test_ideal_duobinary_pulse_gives_its_sub_eye(library):
    print("checking the AMI eye of main at 9 and post1 at 15 on a sharp step: a 1+D pulse of 0.6")
    time, step = sharp_step((model.MAIN_INDEX - 1.5) * UNIT, 0.5)
    samples, height = ami_sub_eye(library, time, step, (0, 9, 15, 0, 0))
    assert height == pytest.approx(2 * 0.6 * 0.5, abs=1e-9)
    assert set(np.round(np.abs(samples), 9)) == {0.0, 0.6}


def test_swapped_sign_or_a_shifted_response_changes_the_eye(library):
    print("checking that post1 of the wrong sign or a response one UI late closes the eye")
    time, step = sharp_step((model.MAIN_INDEX - 1.5) * UNIT)
    _, swapped = ami_sub_eye(library, time, step, (0, 9, -15, 0, 0))
    assert swapped < 0
    time, late = sharp_step((model.MAIN_INDEX - 0.5) * UNIT)
    _, shifted = ami_sub_eye(library, time, late, (0, 9, 15, 0, 0))
    assert shifted < 0
    time, early = sharp_step((model.MAIN_INDEX - 2.5) * UNIT)
    _, shifted = ami_sub_eye(library, time, early, (0, 9, 15, 0, 0))
    assert shifted < 0


def test_held_level_enters_the_samples(library):
    print("checking that the held symbol's settled level reaches the first samples of a slow step")
    time = np.arange(-1000, 30000) * 1e-12
    step = np.where(time > 0, 1 - np.exp(-np.clip(time, 0, None) / 2e-9), 0.0)
    first, count = 5, 40
    _, stream = duobinary_stream(first, count)
    filtered, settled, _ = ami.filtered_step(time, step, 1.0, values(0, 15, 0, 0, 0), library)
    response = ami.cursors(time, filtered, settled, 0.0, lane.CURSORS)
    low = ami.symbol_samples(response, -1, stream, first, count)
    high = ami.symbol_samples(response, 1, stream, first, count)
    assert high - low == pytest.approx(2 * (settled - np.cumsum(response[:-1])[model.MAIN_INDEX + first:
                                                                              model.MAIN_INDEX + first + count]))
    assert high[0] - low[0] > 0.1


def test_ami_matches_the_model_when_every_tap_has_the_main_shape(library):
    print("checking the AMI samples against the model's superposition with each tap the main step times its span")
    time = np.arange(-1000, 40000) * 1e-12
    shape = np.where(time > 0, 1 - np.exp(-np.clip(time, 0, None) / 60e-12) * (1 + 0.3 * np.sin(time / 80e-12)), 0.0)
    shape -= shape[0]
    codes, signs = [3, 15, 14, 13, 1], [1, 0, 0, 1, 1]
    steps = np.array([span * shape for span in SPANS])
    settled = np.array(SPANS) * shape[-1]
    phase = 17e-12
    full = model.step_cursors(steps, settled, time, phase, lane.CURSORS)

    rng = np.random.default_rng(3)
    length, first, count = 200, 40, 120
    stream = rng.choice([-1, 1], size=length)
    held = np.full(5, -1)
    symbols = np.array([np.concatenate((np.full(tap, -1), stream[:length - tap])) for tap in range(5)])
    expected = lane.model_samples(full, codes, signs, held, symbols, first, count)

    filtered, level, _ = ami.filtered_step(time, shape, shape[-1], ami.parameters(ami.tap_values(codes, signs)),
                                           library)
    response = ami.cursors(time, filtered, level, phase, lane.CURSORS)
    samples = ami.symbol_samples(response, -1, stream, first, count)
    assert samples == pytest.approx(expected, abs=1e-6 * np.abs(expected).max())
    assert level == pytest.approx(float(np.dot(model.signed(codes, signs), SPANS)) / 15 * shape[-1], rel=1e-6)


@pytest.mark.parametrize("skew_ps", [(-15, 0, -8, -6, -12), (0, 0, 0, 0, 0), (9, 0, 4, -3, 14)])
def test_ami_eye_follows_skewed_taps(library, skew_ps):
    print(f"checking the lane's AMI eye against the model with taps skewed {skew_ps} ps from main")
    time = np.arange(-1000, 40000) * 1e-12
    skew = np.array(skew_ps) * 1e-12

    def shape(delay):
        moved = np.clip(time - delay, 0, None)
        value = np.where(time > delay, 1 - np.exp(-moved / 40e-12) * (1 + 0.3 * np.sin(moved / 60e-12)), 0.0)
        return value - value[0]

    codes, signs = [3, 15, 14, 13, 1], [1, 0, 0, 1, 1]
    steps = np.array([span * shape(200e-12 + delay) for span, delay in zip(SPANS, skew)])
    settled = steps[:, -1].copy()
    rng = np.random.default_rng(4)
    length, first, count = 200, 40, 120
    stream = rng.choice([-1, 1], size=length)
    held = np.full(5, -1)
    symbols = np.array([np.concatenate((np.full(tap, -1), stream[:length - tap])) for tap in range(5)])
    figures = {"time": time, "steps": steps, "settled": settled, "codes": codes, "signs": signs,
               "centre": 230e-12 - model.MAIN_INDEX * UNIT + UNIT / 2, "count": 12}
    samples, centre = lane.ami_eye(figures, held, symbols, first, count, library)
    full = model.step_cursors(steps, settled, time, centre, lane.CURSORS)
    expected = lane.model_samples(full, codes, signs, held, symbols, first, count)
    assert samples == pytest.approx(expected, abs=1e-3 * np.abs(expected).max())

    # the same steps with every tap taken one UI apart miss by far more
    if any(skew_ps):
        figures["steps"] = np.array([span * shape(200e-12) for span in SPANS])
        flat, flat_centre = lane.ami_eye(figures, held, symbols, first, count, library)
        full = model.step_cursors(steps, settled, time, flat_centre, lane.CURSORS)
        expected = lane.model_samples(full, codes, signs, held, symbols, first, count)
        assert np.abs(flat - expected).max() > 20e-3 * np.abs(expected).max()


def test_filtered_step_needs_a_clean_step(library):
    print("checking that a step that does not start from zero, or an uneven grid, fails")
    time, step = sharp_step(300e-12)
    with pytest.raises(MeasurementError):
        ami.filtered_step(time, step + 0.1, 1.1, values(0, 15, 0, 0, 0), library)
    uneven = time.copy()
    uneven[500:] += 0.3e-12
    with pytest.raises(MeasurementError):
        ami.filtered_step(uneven, step, 1.0, values(0, 15, 0, 0, 0), library)
    with pytest.raises(MeasurementError):
        ami.symbol_samples(np.ones(lane.CURSORS), -1, np.ones(20), 10, 20)


# the lane bench's AMI figure

def lane_setup(first_compared=40, count=127, lead=30):
    """Tap drives that carry the precoded PRBS7 one UI apart, and figures with a 1+D main step."""
    coded = measure.precode(measure.prbs7(first_compared + count + 40))
    stream = 2 * coded.astype(int) - 1
    slots = len(stream) + lead
    symbols = np.array([np.concatenate((np.full(lead + tap, -1), stream[:slots - lead - tap])) for tap in range(5)])
    time = np.arange(0, (slots + 6) * UNIT, 1e-12)
    table = {"time": time}
    for tap in range(5):
        levels = np.concatenate(([-1] * 2, symbols[tap], [symbols[tap, -1]] * 4))
        slot = np.clip(((time - 30e-12) // UNIT).astype(int), 0, len(levels) - 1)
        table[f"drive{tap}"] = 0.25 * levels[slot] + 0.002 * np.sin(2 * np.pi * time / UNIT)
    step_time, step = sharp_step((model.MAIN_INDEX - 1.5) * UNIT, 0.1)
    figures = {"time": step_time, "steps": np.array([step] * 5), "settled": np.full(5, 0.1), "centre": 0.0,
               "count": 30, "codes": [0, 9, 15, 0, 0], "signs": [0] * 5, "static_offset": 0.0}
    return figures, table, coded


def test_ami_agreement_known_answer(library):
    print("checking the lane's AMI eye on tap drives carrying PRBS7 through a 1+D pulse of 60 mV")
    figures, table, coded = lane_setup()
    height, error = lane.ami_agreement(figures, table, coded, 40, 127, 0.100, library)
    assert height == pytest.approx(0.120, abs=1e-6)
    assert error == pytest.approx(20.0, abs=1e-3)
    _, error = lane.ami_agreement(figures, table, coded, 40, 127, 0.150, library)
    assert error == pytest.approx(20.0, abs=1e-3)
    _, error = lane.ami_agreement(figures, table, coded, 40, 127, 0.120, library)
    assert error == pytest.approx(0.0, abs=1e-3)


def test_ami_agreement_fails_on_unequal_held_symbols(library):
    print("checking that tap drives holding different symbols fail")
    figures, table, coded = lane_setup()
    held, symbols, slot, _ = lane.compared_slot(table, coded, 40, 127)
    held = held.copy()
    held[3] = -held[3]
    with pytest.raises(MeasurementError):
        lane.ami_eye(figures, held, symbols, slot - model.MAIN, 127, library)


def test_lane_bench_fails_without_the_library(monkeypatch, tmp_path):
    print("checking that the lane bench stops at once when the AMI library is missing")
    monkeypatch.setattr(ami, "LIBRARY", tmp_path / "absent.so")
    with pytest.raises(MeasurementError, match="AMI library"):
        lane.run_lane(None, None)
