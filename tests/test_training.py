"""Far end, messages and trainer reference"""

import json
from pathlib import Path

import numpy as np
import pytest

from leodub import channel, logic, measure, training
from leodub.training import MIDDLE, OUTER, TrainingError

STREAM = Path(__file__).parent / "cases" / "trainer_stream.csv"


def precoded_window(start, count, previous=1):
    data = measure.prbs7(start + count)[start:]
    return measure.precode(data, previous=previous)


def cursors_of(h):
    """Five-tap cursors whose response at main 15 and sides 0 is h."""
    cursors = np.zeros((5, len(h)))
    cursors[training.MAIN] = h
    return cursors


# message format

def test_pack_places_each_field():
    assert training.pack(MIDDLE, 1, 0, 5, 3) == (1 << 16) | (1 << 15) | (5 << 7) | 3
    assert training.pack(OUTER, 0, 1, 126) == (1 << 14) | (126 << 7)
    fields = training.unpack(training.pack(MIDDLE, 0, 1, 100, 99))
    assert fields == {"kind": 1, "above": 0, "eye_open": 1, "index": 100, "reference": 99}


def test_garbled_messages_fail():
    with pytest.raises(TrainingError):
        training.pack(OUTER, 1, 1, 127)
    with pytest.raises(TrainingError):
        training.pack(2, 1, 1, 3)
    with pytest.raises(TrainingError):
        training.unpack(1 << 17)
    with pytest.raises(TrainingError):
        training.unpack(127 << 7)


# far-end sampling

def test_samples_put_h0_on_the_symbol_and_h1_on_the_one_before():
    h = [0.05, 1.0, 0.6, 0.2]
    symbols = np.array([1, -1, -1, 1, 1, -1, 1], dtype=float)
    indices, values = training.samples(h, symbols, main_index=1)
    assert list(indices) == [2, 3, 4, 5]
    n = 3
    expected = 0.05 * symbols[n + 1] + 1.0 * symbols[n] + 0.6 * symbols[n - 1] + 0.2 * symbols[n - 2]
    assert values[1] == pytest.approx(expected)
    swapped = training.samples([0.05, 0.6, 1.0, 0.2], symbols, main_index=1)[1]
    assert swapped[1] != pytest.approx(expected)


def test_samples_refuse_a_short_window_or_no_h1():
    with pytest.raises(TrainingError):
        training.samples([1.0, 1.0, 0.1], [1.0, -1.0], main_index=0)
    with pytest.raises(TrainingError):
        training.samples([1.0, 1.0], [1.0, -1.0, 1.0], main_index=1)


def test_index_is_found_in_either_precoder_polarity():
    for previous in (0, 1):
        bits = precoded_window(40, 300, previous)
        data = training.data_bits(bits, nrz=False)
        assert training.prbs7_index(data[1:]) == 41
    assert training.prbs7_index(training.data_bits(measure.prbs7(200)[77:], nrz=True)) == 77


def test_index_of_garbled_data_fails():
    bits = precoded_window(10, 200)
    bits[50] ^= 1
    with pytest.raises(TrainingError):
        training.prbs7_index(training.data_bits(bits, nrz=False))
    with pytest.raises(TrainingError):
        training.prbs7_index(np.zeros(5, dtype=int))


def test_response_refuses_wrong_cursors():
    with pytest.raises(TrainingError):
        training.response(np.zeros((4, 10)), [0] * 5, [0] * 5)
    with pytest.raises(TrainingError):
        training.response(np.full((5, 10), np.nan), [0] * 5, [0] * 5)
    cursors = np.eye(5)
    assert list(training.response(cursors, [3, 15, 0, 6, 0], [1, 0, 0, 0, 0])) == \
        pytest.approx([-0.2, 1.0, 0.0, 0.4, 0.0])


# message forming

def middle_votes(h, straddle):
    far_end = training.FarEnd(main_index=1, seed=3, straddle=straddle)
    directions = []
    for start in range(0, 600, 37):
        message = far_end.message(np.array(h), precoded_window(start, 300))
        if training.unpack(message)["kind"] == MIDDLE:
            directions.append(training.votes(message, nrz=False)[2])
    return directions


@pytest.mark.parametrize("straddle", [False, True])
def test_middle_samples_give_the_sign_of_h0_minus_h1_in_both_orders(straddle):
    above = middle_votes([0.0, 1.0, 0.6], straddle)
    below = middle_votes([0.0, 0.6, 1.0], straddle)
    assert above and below
    assert set(above) == {1}
    assert set(below) == {-1}


def outer_votes(h, tap, main_index=1):
    far_end = training.FarEnd(main_index=main_index, seed=5)
    total = count = 0
    for start in range(0, 4000, 41):
        message = far_end.message(np.array(h), precoded_window(start, 300))
        if training.unpack(message)["kind"] == OUTER:
            total += training.votes(message, nrz=False)[tap]
            count += 1
    return total / count


def test_outer_samples_push_post2_and_pre_against_their_cursor_in_both_orders():
    assert outer_votes([0.0, 1.0, 1.0, 0.3], tap=3) < -0.8
    assert outer_votes([0.0, 1.0, 1.0, -0.3], tap=3) > 0.8
    assert outer_votes([0.3, 1.0, 1.0, 0.0], tap=0) < -0.8
    assert outer_votes([-0.3, 1.0, 1.0, 0.0], tap=0) > 0.8


def test_outer_samples_never_vote_post1_in_duobinary():
    message = training.pack(OUTER, 1, 1, 20)
    assert training.votes(message, nrz=False)[2] == 0
    assert training.votes(message, nrz=True)[2] != 0


def test_nrz_votes_push_post1_against_h1():
    far_end = training.FarEnd(main_index=1, nrz=True, seed=2)
    for h, sign in (([0.0, 1.0, 0.3], -1), ([0.0, 1.0, -0.3], 1)):
        total = 0
        for start in range(0, 3000, 29):
            bits = measure.prbs7(start + 300)[start:]
            total += training.votes(far_end.message(np.array(h), bits), nrz=True)[2]
        assert np.sign(total) == sign


def test_eye_open_bit_follows_the_duobinary_eye():
    bits = precoded_window(0, 300)
    far_end = training.FarEnd(main_index=1)
    assert training.unpack(far_end.message(np.array([0.0, 1.0, 1.0]), bits))["eye_open"] == 1
    far_end = training.FarEnd(main_index=1)
    assert training.unpack(far_end.message(np.array([0.0, 1.0, 0.0]), bits))["eye_open"] == 0


def test_far_end_refuses_a_garbled_window():
    far_end = training.FarEnd(main_index=1)
    with pytest.raises(TrainingError):
        far_end.message(np.array([0.0, 1.0, 1.0]), np.full(300, 2))
    with pytest.raises(TrainingError):
        far_end.message(np.array([0.0, 1.0, 1.0]), np.zeros(300, dtype=int))


def test_window_bits_put_the_oldest_word_first():
    history = 0b1011 | (1 << 32)
    bits = training.window_bits(history, words=2)
    assert list(bits[:4]) == [1, 1, 0, 1]
    assert bits[32] == 1 and bits.sum() == 4


# trainer reference

def test_trainer_steps_after_sixteen_votes_and_not_before():
    model = training.TrainerModel()
    index = next(i for i in range(training.PERIOD)
                 if training.votes(training.pack(OUTER, 0, 1, i), False)[0] == 1)
    message = training.pack(OUTER, 0, 1, index)
    for _ in range(15):
        model.step(message)
    assert model.weights[0] == 0
    model.step(message)
    assert model.weights[0] == 1


def test_trainer_steps_on_eleven_votes_of_sixteen_and_not_on_ten():
    plus = next(i for i in range(training.PERIOD)
                if training.votes(training.pack(OUTER, 0, 1, i), False)[0] == 1)
    minus = next(i for i in range(training.PERIOD)
                 if training.votes(training.pack(OUTER, 0, 1, i), False)[0] == -1)
    for agree, moved in ((10, 0), (11, 1)):
        model = training.TrainerModel()
        for count in range(16):
            model.step(training.pack(OUTER, 0, 1, plus if count < agree else minus))
        assert model.weights[0] == moved


def test_trainer_refuses_a_step_past_the_clamp():
    model = training.TrainerModel([0, 15, 15, 15, 7], [0, 0, 0, 0, 0])
    index = next(i for i in range(training.PERIOD)
                 if training.votes(training.pack(OUTER, 0, 1, i), False)[4] == 1)
    for _ in range(16):
        model.step(training.pack(OUTER, 0, 1, index))
    assert model.weights[4] == 7
    assert model.refused >= 1
    assert training.tap_sum_ma([abs(w) for w in model.weights]) <= training.TAP_SUM_LIMIT_MA


def test_trainer_starts_from_zero_past_the_clamp():
    model = training.TrainerModel([15, 8, 15, 15, 15], [0, 0, 0, 0, 0])
    assert model.weights == [0, 15, 0, 0, 0]


def test_tail_sign_is_the_sign_of_the_tail_products_in_both_polarities():
    print("checking the tail rule against products of the precoded symbols")
    data = measure.prbs7(3 * training.PERIOD)
    symbols = 2 * measure.precode(data).astype(int) - 1
    plain = 2 * data.astype(int) - 1
    for position in range(10, 3 * training.PERIOD):
        index = position % training.PERIOD
        duobinary = sum(symbols[position] * symbols[position - offset] for offset in range(3, 8))
        nrz = sum(plain[position] * plain[position - offset] for offset in range(3, 8))
        assert training.tail_sign(index, False) == np.sign(duobinary)
        assert training.tail_sign(index, True) == np.sign(nrz)


def test_tail_rule_differs_from_the_third_cursor_alone():
    differ = [index for index in range(training.PERIOD)
              if training.tail_sign(index, False) != training.symbol_product(index, 3, False)]
    assert 10 < len(differ) < training.PERIOD - 10


def test_post3_votes_against_above_times_the_tail_sign():
    for index in (3, 40, 99):
        for above in (0, 1):
            message = training.pack(OUTER, above, 1, index)
            expected = -(1 if above else -1) * training.tail_sign(index, False)
            assert training.votes(message, nrz=False)[4] == expected


def test_toward_zero_rounds_both_signs_towards_zero():
    assert training.toward_zero(8 * 512 + 9 * 512, 1024) == 8
    assert training.toward_zero(-3 * 512 - 4 * 512, 1024) == -3
    assert training.toward_zero(-1023, 1024) == 0
    assert training.toward_zero(1023, 1024) == 0
    assert training.toward_zero(-2048, 1024) == -2


def test_nearest_rounds_both_signs_to_the_closer_code():
    assert training.nearest(8 * 1024 + 511, 1024) == 8
    assert training.nearest(8 * 1024 + 512, 1024) == 9
    assert training.nearest(-(8 * 1024 + 511), 1024) == -8
    assert training.nearest(-(8 * 1024 + 512), 1024) == -9
    assert training.nearest(15 * 1024 - 30, 1024) == 15
    assert training.nearest(0, 1024) == 0


def test_window_mean_keeps_the_nearest_codes_inside_the_clamp():
    print("checking that a mean just under whole codes keeps the nearest codes")
    sums = [-4 * 1024 + 20, 15 * 1024, 15 * 1024 - 40, -13 * 1024 + 30, -5 * 1024 + 10]
    assert training.window_mean(sums, 1024) == [-4, 15, 15, -13, -5]


def outer_message(tap, direction):
    """An outer message whose vote moves tap in direction."""
    for index in range(training.PERIOD):
        for above in (0, 1):
            message = training.pack(OUTER, above, 1, index)
            if training.votes(message, False)[tap] == direction:
                return message
    raise AssertionError("no such message")


def test_trainer_averages_the_window_and_holds_the_mean():
    print("checking the averaged codes of a post2 that alternates between -8 and -9")
    model = training.TrainerModel([0, 15, 0, 8, 0], [0, 0, 0, 1, 0])
    down, up = outer_message(3, -1), outer_message(3, 1)
    total = training.SETTLING_MESSAGES + training.AVERAGED_MESSAGES
    for count in range(total):
        model.step(down if (count // 16) % 2 == 0 else up)
    assert model.averaged
    assert model.sums[3] == -(8 * 512 + 9 * 512), "the window must hold -8 and -9 equally"
    assert model.weights[3] == -9, "a mean of exactly -8.5 must round to -9"
    model.step(down)
    model.step(down)
    assert model.weights[3] == -9, "the mean moved after the window"
    assert model.finish() == {"codes": model.weights, "starved": False, "cannot_open": False}


def test_trainer_starves_one_message_short_and_keeps_the_codes_before_the_start():
    model = training.TrainerModel([3, 12, 0, 5, 0], [1, 0, 0, 1, 0])
    message = outer_message(0, 1)
    for _ in range(training.SETTLING_MESSAGES + training.AVERAGED_MESSAGES - 1):
        model.step(message)
    finish = model.finish()
    assert finish["starved"] and not finish["cannot_open"]
    assert finish["codes"] == [-3, 12, 0, -5, 0]
    model.step(message)
    assert not model.finish()["starved"]


def test_cannot_open_follows_the_last_eye_open_bit():
    model = training.TrainerModel()
    total = training.SETTLING_MESSAGES + training.AVERAGED_MESSAGES
    for _ in range(total):
        model.step(training.pack(OUTER, 1, 1, 5))
    assert not model.finish()["cannot_open"]
    model.step(training.pack(OUTER, 1, 0, 5))
    assert model.finish()["cannot_open"]


def test_mean_of_dithering_codes_at_the_clamp_stays_inside():
    print("checking that post2 -13/-14 and post3 -6/-5 at the clamp average inside it")
    codes = [[-4, 15, 15, -13, -6], [-4, 15, 15, -14, -5]]
    assert all(training.within_clamp(row) for row in codes)
    sums = [sum(row[tap] for row in codes) * 512 for tap in range(5)]
    assert [training.nearest(total, 1024) for total in sums] == [-4, 15, 15, -14, -6]
    assert not training.within_clamp([-4, 15, 15, -14, -6]), "the case must put the nearest codes past the clamp"
    mean = training.window_mean(sums, 1024)
    assert mean == [-4, 15, 15, -13, -5]
    assert training.within_clamp(mean)


def test_stream_file_reads_and_a_garbled_one_fails(tmp_path):
    messages = logic.read_stream(STREAM)
    assert len(messages) == logic.STREAM_MESSAGES
    assert training.unpack(messages[0])["kind"] in (OUTER, MIDDLE)
    lines = STREAM.read_text().splitlines()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines[:5] + ["7,0,1,1,x,0"]) + "\n")
    with pytest.raises(TrainingError):
        logic.read_stream(garbled)
    skipped = tmp_path / "skipped.csv"
    skipped.write_text("\n".join(lines[:4] + lines[5:8]) + "\n")
    with pytest.raises(TrainingError):
        logic.read_stream(skipped)
    with pytest.raises(TrainingError):
        logic.read_stream(tmp_path / "missing.csv")


def test_rtl_follows_the_reference_on_a_fixed_stream(tmp_path):
    print("running the RTL in Icarus on the fixed message stream")
    messages = logic.read_stream(STREAM)
    job = tmp_path / "stream.json"
    job.write_text(json.dumps({"messages": messages, "start_codes": [0, 15, 0, 0, 0], "start_signs": [0] * 5,
                               "timeout": training.RESET_TIMEOUT, "nrz": False}))
    result_file = tmp_path / "stream_result.json"
    outcome = training.run_cases(tmp_path, "stream_run", {"LEODUB_STREAM": str(job),
                                                          "LEODUB_STREAM_RESULT": str(result_file)},
                                 name="stream")
    assert outcome == {"stream_run": True}
    rtl = json.loads(result_file.read_text())

    print("comparing the codes message by message with the reference")
    model = training.TrainerModel()
    assert len(rtl["codes"]) == len(messages)
    for count, (message, codes) in enumerate(zip(messages, rtl["codes"])):
        model.step(message)
        assert codes == model.weights, f"message {count}: RTL {codes}, reference {model.weights}"
    final = model.finish()
    print(f"final codes {rtl['final']}, reference {final['codes']}")
    assert rtl["final"] == final["codes"]
    assert rtl["done"] and rtl["starved"] == final["starved"] and rtl["cannot_open"] == final["cannot_open"]
    last_live = model.weights
    assert model.averaged and last_live == final["codes"]


def test_train_refuses_bad_arguments_before_simulating():
    with pytest.raises(TrainingError):
        training.train(np.zeros((4, 20)), 2)
    with pytest.raises(TrainingError):
        training.train(cursors_of(np.ones(20)), 2, mode="pam4")
    with pytest.raises(TrainingError):
        training.train(cursors_of(np.ones(20)), 19)


# channels of the logic bench

def test_longer_line_at_unit_length_is_the_product_channel():
    freq = np.array([1e8, 1e9, 5e9])
    assert logic.line_sparams(freq, 1.0) == pytest.approx(channel.channel_sparams(freq)[1])
    assert logic.length_for_loss(channel.LOSS_TARGET_DB) == pytest.approx(1.0, abs=1e-4)
    assert logic.length_for_loss(40.0) == pytest.approx(2.5, abs=0.05)


def test_best_eye_finds_the_opening_code():
    h = np.zeros((5, 8))
    h[1, 4] = 1.0
    h[1, 5] = 0.4
    h[2, 5] = 1.0
    h[3, 6] = 1.0
    h[1, 6] = -0.2

    # Expect post1 at +9 (h1 = 1.0) and post2 at +3 (no third cursor)
    assert logic.best_eye(h) == pytest.approx(2.0)


def test_best_nrz_eye_clears_as_much_of_h1_as_post1_reaches():
    h = np.zeros((5, 8))
    h[1, 4] = 1.0
    h[1, 5] = 0.4
    h[2, 5] = 0.3

    # Expect post1 at -15 in NRZ (h1 = 0.1) and at +15 in duobinary (h1 = 0.7)
    assert logic.best_eye(h, nrz=True) == pytest.approx(1.8)
    assert logic.best_eye(h) == pytest.approx(1.4)


def result_with(trace, messages=1000):
    codes = [abs(value) for value in trace[-1][1]]
    signs = [int(value < 0) for value in trace[-1][1]]
    return training.TrainingResult(codes, signs, True, False, messages, trace)


def test_settled_looks_only_at_the_averaging_window():
    quiet = result_with([[0, [0, 15, 0, 0, 0]], [100, [0, 15, 9, -12, 0]], [1500, [0, 15, 10, -12, 0]],
                         [2048, [0, 15, 9, -12, 0]]], messages=2300)
    assert logic.settled(quiet, first=1024, last=2048, steps=2)
    moving = result_with([[0, [0, 15, 0, 0, 0]], [1200, [0, 15, 6, -12, 0]], [2048, [0, 15, 10, -12, 0]]],
                         messages=2300)
    assert not logic.settled(moving, first=1024, last=2048, steps=2)
    early = result_with([[0, [0, 15, 6, -12, 0]], [2100, [0, 15, 10, -12, 0]]], messages=2300)
    assert not logic.settled(early, first=1024, last=2048, steps=2)


def test_settled_refuses_a_missing_trace():
    result = training.TrainingResult([0, 15, 0, 0, 0], [0] * 5, True, False, 100, [])
    with pytest.raises(ValueError):
        logic.settled(result)


def test_nrz_eye_is_twice_the_main_cursor_less_every_other():
    h = np.array([0.0, 0.0, 0.0, 0.05, 1.0, -0.1, 0.02])
    assert logic.nrz_eye(h) == pytest.approx(2 * (1.0 - 0.17))


def test_longer_line_pulse_at_16_db_is_the_channel_pulse():
    time_grid, pulse, factor = logic.longer_line_pulse(channel.LOSS_TARGET_DB, 100)
    reference_time, reference = channel.pulse_response(logic.UNIT, logic.STEP, 100)
    assert factor == pytest.approx(1.0, abs=1e-4)
    assert np.abs(pulse - reference).max() < 1e-3 * reference.max()
