"""Tests of the tap headroom deck writer and its intrinsic Vbc figures"""

import pytest

from benches import make_tap_headroom as writer
from benches import tap_headroom
from leodub.measure import MeasurementError
from leodub.training import CODE_WEIGHTS, FULL_CODE, FULL_SCALE_MA, TAP_LIMIT, TAP_SUM_LIMIT_MA


def test_committed_deck_is_current():
    print("comparing benches/tap_headroom.sp with its writer")
    assert writer.DECK.read_text() == writer.deck()


def test_taps_follow_one_stream_a_ui_apart():
    assert writer.tap_bits(0) == writer.STREAM
    assert writer.tap_bits(2)[:2] == [1, 1]
    assert writer.tap_bits(2)[2:] == writer.STREAM[:-2]


def test_pwl_edges_at_bit_boundaries():
    body = writer.pwl([1, 0, 0, 1], "vcc", "vcc-0.3")
    assert writer.UNIT_PS == pytest.approx(100.0)
    assert body == "PWL(0 {vcc} 1600p {vcc} 1625p {vcc-0.3} 1800p {vcc-0.3} 1825p {vcc})"
    inverted = writer.pwl([1, 0, 0, 1], "vcc-0.3", "vcc")
    assert inverted.startswith("PWL(0 {vcc-0.3}")


def test_picoseconds_keep_a_fractional_interval():
    print("checking that an edge time off the picosecond grid keeps its fraction")
    assert writer.picoseconds(1600.0) == "1600p"
    assert writer.picoseconds(1500 + 100.5025) == "1600.5025p"


def test_isolated_bits_are_isolated():
    stream = writer.STREAM
    one, zero = writer.ISOLATED_ONE, writer.ISOLATED_ZERO
    assert stream[one] == 1 and stream[one - 7:one] == [0] * 7 and stream[one + 1] == 0
    assert stream[zero] == 0 and stream[zero - 7:zero] == [1] * 7 and stream[zero + 1] == 1


def test_clamp_codes_sit_at_the_clamp_in_code_units():
    print("checking that the clamp pattern is the trainer's 360 code units")
    units = sum(code * weight for code, weight in zip(writer.CODES, CODE_WEIGHTS))
    assert units == TAP_LIMIT == 360
    current = sum(code * scale for code, scale in zip(writer.CODES, FULL_SCALE_MA)) / FULL_CODE
    assert current == pytest.approx(TAP_SUM_LIMIT_MA, abs=1e-9)


def alters_before(lines, heading):
    """The alter lines between a heading and the operating point that follows it."""
    start = lines.index(heading)
    return lines[start + 1:lines.index("op", start)]


def test_trained_patterns_put_every_tap_on_one_pad():
    print("checking the trained-code operating points")
    lines = writer.intrinsic()
    assert lines.count("op") == 3
    assert sum(line.startswith("echo vbci clamp 0 ") for line in lines) == 20
    assert sum(line.startswith("echo vbci trained 1 q4d ") for line in lines) == 1

    # pre has sign 1 and main sign 0, so pre's data is 0 and main's is 1 when both pull padn
    onto_padn = alters_before(lines, "echo tap_headroom: trained codes, every tap's current on padn")
    assert "alter @v0p[dc] = $data_low" in onto_padn and "alter @v1p[dc] = $data_high" in onto_padn
    onto_padp = alters_before(lines, "echo tap_headroom: trained codes, every tap's current on padp")
    assert "alter @v0p[dc] = $data_high" in onto_padp and "alter @v1p[dc] = $data_low" in onto_padp
    assert lines[-2:] == ["alter @v4p[dc] = $data_high", "alter @v4n[dc] = $data_low"]


def vbci_log(values=None, skip=(), extra=""):
    """A run log with every device idle at 0.1 V except the given (case, pattern, device): (vbc, ic)."""
    values = values or {}
    lines = ["tap_headroom: intrinsic Vbc", "Circuit: tap headroom"]
    for case, count in tap_headroom.PATTERNS.items():
        for pattern in range(count):
            for device in tap_headroom.QUADS:
                if (case, pattern, device) in skip:
                    continue
                vbc, current = values.get((case, pattern, device), (0.1, 1e-5))
                lines.append(f"vbci {case} {pattern} {device} {vbc:.6e} {current:.6e}")
    return "\n".join(lines) + "\n" + extra


def test_known_worst_conducting_device():
    print("checking a known intrinsic Vbc and that idle devices are left out")
    log = vbci_log({("clamp", 0, "q1a"): (0.62, 10.9e-3), ("clamp", 0, "q1b"): (0.9, 1e-5),
                    ("trained", 1, "q2c"): (0.48, 5e-3), ("trained", 0, "q1a"): (0.31, 12e-3)})
    printed = tap_headroom.figures(tap_headroom.read_points(log))
    assert printed["quad_vbci_clamp_max"] == (0.62, "q1a", 0)
    assert printed["quad_vbci_trained_max"] == (0.48, "q2c", 1)
    assert printed["quad_vbci_trained_main"] == (0.31, "q1a", 0)
    assert printed["quad_vbci_trained_post1"] == (0.48, "q2c", 1)
    assert "quad_vbci_trained_pre" not in printed


@pytest.mark.parametrize("first, second, expected", [(0.7, 0.5, "q0a"), (0.5, 0.7, "q3d")])
def test_worst_picked_in_both_orders(first, second, expected):
    print(f"checking the worst of {first} V at q0a and {second} V at q3d")
    log = vbci_log({("trained", 0, "q0a"): (first, 2e-3), ("trained", 1, "q3d"): (second, 4e-3),
                    ("clamp", 0, "q1a"): (0.6, 1e-2)})
    vbc, device, _ = tap_headroom.figures(tap_headroom.read_points(log))["quad_vbci_trained_max"]
    assert (vbc, device) == (max(first, second), expected)


def test_main_prints_figures(tmp_path, capsys):
    print("checking the printed figures")
    log = tmp_path / "run.log"
    log.write_text(vbci_log({("clamp", 0, "q1a"): (0.683, 1e-2), ("trained", 0, "q1b"): (0.604, 1e-2)}))
    assert tap_headroom.main(["--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert "quad_vbci_clamp_max = 0.6830" in out
    assert "quad_vbci_trained_max = 0.6040" in out


@pytest.mark.parametrize("log", [
    vbci_log(skip={("trained", 1, "q4d")}),
    vbci_log(skip={("clamp", 0, device) for device in tap_headroom.QUADS}),
    vbci_log(extra="vbci trained 1 q1a 0.5\n"),
    vbci_log(extra="vbci trained 1 q1a 0.5 nan-ish\n"),
    vbci_log(extra="vbci trained 1 q9z 0.5 1e-3\n"),
    vbci_log(extra="vbci trained 1 q1a 0.5 1e-3\n"),
    vbci_log(extra="vbci trained 2 q1a 0.5 1e-3\n"),
    "",
])
def test_garbled_or_missing_output_fails(log):
    print("checking that a short or garbled log fails")
    with pytest.raises(MeasurementError):
        tap_headroom.read_points(log)


def test_nothing_conducting_fails():
    print("checking that a case with every device idle fails")
    with pytest.raises(MeasurementError):
        tap_headroom.figures(tap_headroom.read_points(vbci_log()))


def test_missing_log_fails(tmp_path):
    print("checking that a missing log fails")
    assert tap_headroom.main(["--log", str(tmp_path / "run.log")]) == 1
