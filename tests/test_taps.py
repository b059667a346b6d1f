"""Tests of the tap sweep figures"""

import numpy as np
import pytest

from benches import taps
from leodub.measure import MeasurementError

NETLIST = """
.subckt leaf a b vss
XM1 a b inner vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XQ1 a b inner vss npn13G2v Nx=2 El=5
.ends
.subckt top p q vss
x1 p mid vss leaf
x2 mid q
+ vss leaf
.ends
"""


def swings_for(steps, main=0.5, sides=taps.SIDES):
    """Swings of a main tap at full code and side taps whose code steps are given in volts."""
    swings = {(taps.MAIN, 0, taps.FULL_CODE): main}
    for tap in sides:
        for sign in (0, 1):
            level = 0.0
            swings[(tap, sign, 0)] = 0.0
            for code in range(1, taps.FULL_CODE + 1):
                level += steps[code - 1]
                swings[(tap, sign, code)] = taps.direction(sign) * level
    return swings


# netlist reading

def test_flatten_maps_ports_and_inner_nets():
    print("flattening a two-level netlist")
    library = taps.subcircuits(NETLIST)
    devices = taps.flatten(library, "top", ["p", "q", "0"], "xt")
    assert [(kind, path) for kind, path, _ in devices] == [
        ("sg13_lv_nmos", "xt.x1.xm1"), ("npn13g2v", "xt.x1.xq1"),
        ("sg13_lv_nmos", "xt.x2.xm1"), ("npn13g2v", "xt.x2.xq1")]
    assert devices[0][2] == ["p", "xt.mid", "xt.x1.inner", "0"]
    assert devices[2][2] == ["xt.mid", "q", "xt.x2.inner", "0"]


def test_flatten_reads_an_extracted_netlist_in_any_case():
    print("flattening an upper-case subcircuit with lower-case device kinds")
    library = taps.subcircuits(".SUBCKT Stage c b e\nXQ1 c b e 0 npn13g2v nx=2 le=5e-06\n"
                               "Cw0 c b 1e-15\n.ENDS\n.subckt top p q\nx1 p q 0 STAGE\n.ends\n")
    devices = taps.flatten(library, "top", ["p", "q"], "xt")
    assert devices == [("npn13g2v", "xt.x1.xq1", ["p", "q", "0", "0"])]


def test_flatten_refuses_a_wrong_port_count():
    library = taps.subcircuits(NETLIST)
    with pytest.raises(MeasurementError):
        taps.flatten(library, "top", ["p", "q"], "xt")


# figures

def test_linear_tap_has_one_lsb_steps():
    print("linear DAC, 10 mV steps")
    swings = swings_for([0.01] * 15)
    assert taps.worst_step(swings) == pytest.approx(1.0)
    assert taps.side_span(swings) == pytest.approx(0.15 / 0.5)


def test_swapped_bits_step_back():
    print("bits 1 and 2 swapped: code 3 gives 5 LSB and code 4 gives 2 LSB")
    weights = [1, 4, 2, 8]
    levels = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(16)]
    steps = [0.01 * (levels[code] - levels[code - 1]) for code in range(1, 16)]
    assert taps.worst_step(swings_for(steps)) == pytest.approx(-3.0)


def test_worst_step_picks_the_smallest_in_either_order():
    early = [0.01] * 15
    early[2], early[3] = 0.005, 0.015
    late = [0.01] * 15
    late[12], late[11] = 0.005, 0.015
    assert taps.worst_step(swings_for(early)) == pytest.approx(0.5)
    assert taps.worst_step(swings_for(late)) == pytest.approx(0.5)


def test_side_span_takes_the_smaller_tap_in_either_order():
    swings = swings_for([0.01] * 15)
    swings[(2, 1, taps.FULL_CODE)] = -0.10
    assert taps.side_span(swings) == pytest.approx(0.2)
    swings = swings_for([0.01] * 15)
    swings[(0, 0, taps.FULL_CODE)] = 0.05
    assert taps.side_span(swings) == pytest.approx(0.1)


def test_side_span_goes_negative_for_a_sign_that_does_not_flip():
    swings = swings_for([0.01] * 15)
    swings[(2, 1, taps.FULL_CODE)] = 0.15
    assert taps.side_span(swings) == pytest.approx(-0.3)


def test_missing_code_or_main_fails():
    swings = swings_for([0.01] * 15)
    del swings[(0, 1, 7)]
    with pytest.raises(MeasurementError):
        taps.worst_step(swings)
    swings = swings_for([0.01] * 15)
    del swings[(taps.MAIN, 0, taps.FULL_CODE)]
    with pytest.raises(MeasurementError):
        taps.side_span(swings)


def test_dead_tap_fails():
    with pytest.raises(MeasurementError):
        taps.worst_step(swings_for([0.0] * 15))


def test_tap_levels_subtract_code_zero():
    table = {"code": np.array([0.0, 1.0, 2.0]), "padp": np.array([1.9, 2.0, 2.1]), "padn": np.array([1.9, 1.8, 1.7])}
    levels = taps.tap_levels({(2, 0): table})
    assert levels[(2, 0, 0)] == pytest.approx(0.0)
    assert levels[(2, 0, 2)] == pytest.approx(0.4)
    table["code"] = np.array([1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        taps.tap_levels({(2, 0): table})


def test_main_swing_is_data_one_less_data_zero():
    points = {("main", 1): {"padp": 2.0, "padn": 1.5}, ("main", 0): {"padp": 1.5, "padn": 2.0}}
    assert taps.main_swing(points) == pytest.approx(1.0)
    del points[("main", 0)]
    with pytest.raises(MeasurementError):
        taps.main_swing(points)


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(padp) v(padn) v(xffe.tp1)\n 0 2.0 2.0 0.7\n 1 2.1 1.9 0.7\n")
    table = taps.read_sweep(path)
    assert list(table["code"]) == [0.0, 1.0]
    assert table["xffe.tp1"][1] == pytest.approx(0.7)
    path.write_text(" v-sweep v(padp) v(padn)\n 0 2.0 oops\n")
    with pytest.raises(MeasurementError):
        taps.read_sweep(path)
    path.write_text(" v-sweep v(padp)\n 0 2.0\n")
    with pytest.raises(MeasurementError):
        taps.read_sweep(path)
    with pytest.raises(MeasurementError):
        taps.read_sweep(tmp_path / "missing.txt")


def test_low_voltage_extreme_in_either_order():
    devices = [("sg13_lv_nmos", "a", ["d1", "g", "0", "0"]), ("sg13_lv_nmos", "b", ["d2", "g", "0", "0"]),
               ("npn13G2v", "q", ["c", "g", "0", "0"])]
    first = {("zero", 0): {"d1": 1.4, "d2": 0.7, "g": 1.2, "c": 3.0}}
    second = {("zero", 0): {"d1": 0.7, "d2": 1.4, "g": 1.2, "c": 3.0}}
    assert taps.low_voltage_extreme(devices, first, ("zero",)) == (pytest.approx(1.4), "a")
    assert taps.low_voltage_extreme(devices, second, ("zero",)) == (pytest.approx(1.4), "b")
    with pytest.raises(MeasurementError):
        taps.low_voltage_extreme(devices, first, ("operating",))


def test_quad_extremes_sign():
    devices = [("npn13g2v", "q", ["c", "b", "e", "0"])]
    points = {("main", 1): {"c": 1.6, "b": 1.8, "e": 0.9},
              ("main", 0): {"c": 2.4, "b": 1.5, "e": 0.7}}
    vbc, vce = taps.quad_extremes(devices, points)
    assert vbc == pytest.approx(0.2)
    assert vce == pytest.approx(1.7)


# log reading

def test_read_points():
    text = "point main 1\nv(padp) = 2.0e+00\nv(xffe.tp1) = 7.5e-01\npoint zero 2\nv(padp) = 1.0\n"
    points = taps.read_points(text)
    assert points[("main", 1)] == {"padp": 2.0, "xffe.tp1": 0.75}
    assert points[("zero", 2)] == {"padp": 1.0}


@pytest.mark.parametrize("text", ["", "v(padp) = 1.0\n", "point main 1\nv(padp) = nope\n",
                                  "point main 1\n", "point main 1\nv(a) = 1\npoint main 1\nv(a) = 1\n"])
def test_garbled_logs_fail(text):
    with pytest.raises(MeasurementError):
        taps.read_points(text)


def test_a_dead_main_tap_is_told_apart():
    print("main tap alive, dead and missing")
    assert not taps.main_is_dead({(taps.MAIN, 0, taps.FULL_CODE): 0.25})
    assert taps.main_is_dead({(taps.MAIN, 0, taps.FULL_CODE): 0.0})
    assert taps.main_is_dead({(taps.MAIN, 0, taps.FULL_CODE): -0.1})
    with pytest.raises(MeasurementError):
        taps.main_is_dead({(taps.MAIN, 1, taps.FULL_CODE): 0.25})
