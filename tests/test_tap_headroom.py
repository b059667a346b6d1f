"""Tests of the tap headroom deck writer"""

from benches import make_tap_headroom as writer
from leodub.model import FULL_CODE, FULL_SCALE_MA, TAP_SUM_LIMIT_MA


def test_committed_deck_is_current():
    print("comparing benches/tap_headroom.sp with its writer")
    assert writer.DECK.read_text() == writer.deck()


def test_taps_follow_one_stream_a_ui_apart():
    assert writer.tap_bits(0) == writer.STREAM
    assert writer.tap_bits(2)[:2] == [1, 1]
    assert writer.tap_bits(2)[2:] == writer.STREAM[:-2]


def test_pwl_edges_at_bit_boundaries():
    body = writer.pwl([1, 0, 0, 1], "vcc", "vcc-0.3")
    start, unit, edge = writer.START_PS, writer.UNIT_PS, writer.EDGE_PS
    assert body == (f"PWL(0 {{vcc}} {start + unit}p {{vcc}} {start + unit + edge}p {{vcc-0.3}} "
                    f"{start + 3 * unit}p {{vcc-0.3}} {start + 3 * unit + edge}p {{vcc}})")
    inverted = writer.pwl([1, 0, 0, 1], "vcc-0.3", "vcc")
    assert inverted.startswith("PWL(0 {vcc-0.3}")


def test_isolated_bits_are_isolated():
    stream = writer.STREAM
    one, zero = writer.ISOLATED_ONE, writer.ISOLATED_ZERO
    assert stream[one] == 1 and stream[one - 7:one] == [0] * 7 and stream[one + 1] == 0
    assert stream[zero] == 0 and stream[zero - 7:zero] == [1] * 7 and stream[zero + 1] == 1


def test_clamp_codes_sum_to_24_ma():
    total = sum(code / FULL_CODE * scale for code, scale in zip(writer.CODES, FULL_SCALE_MA))
    assert abs(total - TAP_SUM_LIMIT_MA) < 0.01
