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
    print("checking levels against code 0 of the same tap and sign")
    points = {("sweep", 2, 0, 0): {"padp": 1.9, "padn": 1.9}, ("sweep", 2, 0, 2): {"padp": 2.1, "padn": 1.7},
              ("sweep", 2, 1, 0): {"padp": 1.8, "padn": 2.0}, ("sweep", 2, 1, 2): {"padp": 1.7, "padn": 2.1},
              ("main", 1): {"padp": 5.0, "padn": 0.0}}
    levels = taps.tap_levels(points)
    assert levels[(2, 0, 0)] == pytest.approx(0.0)
    assert levels[(2, 0, 2)] == pytest.approx(0.4)
    assert levels[(2, 1, 2)] == pytest.approx(-0.2)
    assert len(levels) == 4
    del points[("sweep", 2, 1, 0)]
    with pytest.raises(MeasurementError):
        taps.tap_levels(points)
    with pytest.raises(MeasurementError):
        taps.tap_levels({("main", 1): {"padp": 5.0, "padn": 0.0}})


def test_main_swing_is_data_one_less_data_zero():
    points = {("main", 1): {"padp": 2.0, "padn": 1.5}, ("main", 0): {"padp": 1.5, "padn": 2.0}}
    assert taps.main_swing(points) == pytest.approx(1.0)
    del points[("main", 0)]
    with pytest.raises(MeasurementError):
        taps.main_swing(points)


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


# sweep program

def test_settings_cover_every_code_in_gray_order():
    print("checking that each side tap and sign runs all 16 codes, one bit changing a step")
    found = taps.settings()
    labels = [label for label, _ in found]
    assert len(labels) == len(set(labels))
    for tap in taps.SIDES:
        for sign in (0, 1):
            codes = [label[3] for label in labels if label[:3] == ("sweep", tap, sign)]
            assert sorted(codes) == list(range(taps.FULL_CODE + 1))
            assert all(bin(first ^ second).count("1") == 1 for first, second in zip(codes, codes[1:]))
    assert [label[3] for label in labels if label[:3] == ("sweep", taps.MAIN, 0)] == [0, taps.FULL_CODE]
    state = dict(found)[("operating", 2)]
    assert state == [(code, sign, data) for (code, sign), data in zip(taps.OPERATING, taps.PATTERNS[2])]
    assert dict(found)[("main", 0)][taps.MAIN] == (taps.FULL_CODE, 0, 0)


def test_program_ramps_rises_but_not_falls_within_a_sweep():
    print("checking the steps between two codes of one sweep: one fall, then one rise over four steps")
    first = [(0, 0, 1)] * 2 + [(1, 0, 1)] + [(0, 0, 1)] * 2
    second = [(0, 0, 1)] * 2 + [(2, 0, 1)] + [(0, 0, 1)] * 2
    steps, labels, sweeps = taps.program([(("sweep", 2, 0, 1), first), (("sweep", 2, 0, 2), second)], 1.2, 2.5)
    assert labels == {("sweep", 2, 0, 1): 0, ("sweep", 2, 0, 2): 5}
    assert sweeps == [(0, 5)]
    assert [round(step["code2_0"], 6) for step in steps] == [1.2] + [0.0] * 5
    assert [round(step["code2_1"], 6) for step in steps] == [0.0, 0.0, 0.3, 0.6, 0.9, 1.2]
    assert steps[-1] == taps.source_levels(second, 1.2, 2.5)
    assert all(step["code1_0"] == 0.0 and step["data2"] == 2.5 for step in steps)


def test_program_solves_other_states_alone_and_reuses_repeats():
    print("checking that both signs share one sweep, and the main tap and an operating point are solved alone")
    quiet = [(0, 0, 1)] * 5
    plus = [(0, 0, 1)] * 2 + [(1, 0, 1)] + [(0, 0, 1)] * 2
    minus = [(0, 0, 1)] * 2 + [(1, 1, 1)] + [(0, 0, 1)] * 2
    main = [(0, 0, 1), (taps.FULL_CODE, 0, 1)] + [(0, 0, 1)] * 3
    states = [(("sweep", 2, 0, 0), quiet), (("sweep", 2, 0, 1), plus), (("sweep", 2, 1, 1), minus),
              (("sweep", taps.MAIN, 0, 0), quiet), (("sweep", taps.MAIN, 0, taps.FULL_CODE), main),
              (("main", 1), main), (("zero", 0), quiet)]
    steps, labels, sweeps = taps.program(states, 1.2, 2.5)
    assert sweeps == [(0, 8), (9, 9)]
    assert labels[("sweep", 2, 1, 1)] == 8
    assert [round(step["sign2"], 6) for step in steps[4:9]] == [0.0, 0.3, 0.6, 0.9, 1.2]
    assert labels[("sweep", taps.MAIN, 0, 0)] == labels[("zero", 0)] == 0
    assert labels[("main", 1)] == labels[("sweep", taps.MAIN, 0, taps.FULL_CODE)] == 9
    assert steps[8] == taps.source_levels(minus, 1.2, 2.5)
    assert len(steps) == 10


def test_group_keeps_side_sweeps_together():
    assert taps.group(("sweep", 3, 1, 7)) == taps.group(("sweep", 0, 0, 0)) == ("sweep",)
    assert taps.group(("sweep", taps.MAIN, 0, 15)) == ("sweep", taps.MAIN, 0, 15)
    assert taps.group(("operating", 2)) == ("operating", 2)


def test_source_levels_known_answer():
    print("checking code 5 at sign 1 and data 0 on tap 3")
    state = [(0, 0, 1)] * 3 + [(5, 1, 0), (0, 0, 1)]
    values = taps.source_levels(state, 1.2, 2.5)
    assert [values[f"code3_{bit}"] for bit in range(4)] == [1.2, 0.0, 1.2, 0.0]
    assert values["sign3"] == 1.2 and values["sign2"] == 0.0
    assert values["data3"] == pytest.approx(2.2) and values["data4"] == 2.5


def test_pwl_source_keeps_corners_only():
    lines = taps.pwl_source("Bx", "x", "0", [0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 0.0])
    text = " ".join(line.lstrip("+ ") for line in lines)
    assert text == "Bx x 0 V=pwl(v(step), 0,0, 2,0, 3,1.2, 5,1.2, 6,0)"
    long = taps.pwl_source("By", "y", "0", [float(index % 2) for index in range(20)])
    assert len(long) == 4 and long[-1].endswith(")") and all(line.endswith(",") for line in long[:-1])


def write_program(folder, columns, rows):
    """Two wrdata files of a sweep, split between the given columns."""
    paths = []
    for index, names in enumerate(columns):
        path = folder / f"program_{index}.txt"
        lines = [" v-sweep " + " ".join(f"v({name})" for name in names)]
        lines += [f" {step:.9e} " + " ".join(f"{row[name]:.9e}" for name in names) for step, row in enumerate(rows)]
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def test_read_program_joins_files_by_step(tmp_path):
    print("checking two output files of three steps read back by step and net")
    rows = [{"padp": 2.0 + step, "padn": 1.0, "xffe.tp1": 0.7 - step} for step in range(3)]
    paths = write_program(tmp_path, [["padp", "padn"], ["xffe.tp1"]], rows)
    read = taps.read_program(paths)
    assert read[2] == pytest.approx({"padp": 4.0, "padn": 1.0, "xffe.tp1": -1.3})
    points = taps.labelled_points(read, {("main", 1): 2, ("zero", 0): 0})
    assert points[("main", 1)]["padp"] == pytest.approx(4.0)
    assert points[("zero", 0)]["xffe.tp1"] == pytest.approx(0.7)
    with pytest.raises(MeasurementError):
        taps.labelled_points(read, {("main", 1): 3})


def test_read_program_takes_steps_from_the_scale(tmp_path):
    print("checking that an operating point alone keeps its own step number")
    path = tmp_path / "program_7_0.txt"
    path.write_text(" v-sweep v(padp) v(padn)\n 7.000000000e+00 2.0 1.5\n")
    assert taps.read_program([path]) == {7: {"padp": 2.0, "padn": 1.5}}


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "unnamed", "nopad", "gap", "fraction"])
def test_read_program_fails_on_damaged_output(tmp_path, damage):
    print(f"checking that a {damage} output file fails")
    rows = [{"padp": 2.0, "padn": 1.0, "xffe.tp1": 0.7} for _ in range(3)]
    paths = write_program(tmp_path, [["padp", "padn"], ["xffe.tp1"]], rows)
    text = paths[1].read_text()
    if damage == "missing":
        paths[1].unlink()
    elif damage == "garbled":
        paths[1].write_text(text.replace("7.000000000e-01", "nan", 1))
    elif damage == "short":
        paths[0].write_text("\n".join(paths[0].read_text().split("\n")[:3]) + "\n")
    elif damage == "unnamed":
        paths[1].write_text(text.replace("v(xffe.tp1)", "i(vvcc)"))
    elif damage == "nopad":
        paths = write_program(tmp_path, [["padp"], ["xffe.tp1"]], rows)
    elif damage == "gap":
        paths[1].write_text(text.replace(" 1.000000000e+00 ", " 4.000000000e+00 "))
    elif damage == "fraction":
        paths[1].write_text(text.replace(" 1.000000000e+00 ", " 1.500000000e+00 "))
    with pytest.raises(MeasurementError):
        taps.labelled_points(taps.read_program(paths), {("main", 1): 2})


def test_a_dead_main_tap_is_told_apart():
    print("main tap alive, dead and missing")
    assert not taps.main_is_dead({(taps.MAIN, 0, taps.FULL_CODE): 0.25})
    assert taps.main_is_dead({(taps.MAIN, 0, taps.FULL_CODE): 0.0})
    assert taps.main_is_dead({(taps.MAIN, 0, taps.FULL_CODE): -0.1})
    with pytest.raises(MeasurementError):
        taps.main_is_dead({(taps.MAIN, 1, taps.FULL_CODE): 0.25})
