"""Tests of the current density check"""

import pytest

import klayout.db as db

from benches.current_density import PATTERNS, operating_points, sensed_ffe
from layout.current_density import DensityError, Worst, check, read_operating_point, report
from leodub.spice import ROOT, SimulationError

METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
TEXT1, TEXT2 = (8, 25), (10, 25)


def draw_load(top, resistor, x, net, width_um, cuts=(4, 8), via=True):
    """A resistor with its upper bar on vcc and its lower bar up to a Metal2 segment labelled net."""
    layout = top.layout()
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(x, 0)))

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x + x1, y1, x + x2, y2))

    # pad end: Metal1 over the bar, cuts, a Metal2 pad and the segment down to the label
    box(METAL1, 0, -2, 4, 0.3)
    columns, rows = cuts
    if via:
        for column in range(columns):
            for row in range(rows):
                left, bottom = 1.95 + 0.9 * (column - (columns - 1) / 2), -1.8 + 0.2 * row
                box(VIA1, left, bottom, left + 0.1, bottom + 0.1)
    box(METAL2, 0, -2, 4, 0)
    box(METAL2, 2 - width_um / 2, -22, 2 + width_um / 2, -2)
    top.shapes(layout.layer(*TEXT2)).insert(db.DText(net, db.DTrans(x + 2, -21.5)))

    # vcc end labelled on the bar itself
    top.shapes(layout.layer(*TEXT1)).insert(db.DText("vcc", db.DTrans(x + 2, 10.15)))


def write_case(folder, loads, currents, op_text=None):
    """GDS, netlist and operating point of a block of resistors, each {net, width, cuts, via}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    resistor = layout.create_cell("rppd")
    resistor.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 4, 0.3))
    resistor.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 10, 4, 10.3))
    for index, load in enumerate(loads):
        draw_load(top, resistor, 10.0 * index, **load)
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 10, 10.0 * len(loads) - 6, 10.3))
    gds = folder / "blk.gds"
    layout.write(str(gds))

    nets = " ".join(load["net"] for load in loads)
    devices = "\n".join(f"XR{index} vcc {load['net']} vss rppd w=4e-6 l=10e-6" for index, load in enumerate(loads))
    netlist = folder / "blk.spice"
    netlist.write_text(f".subckt blk {nets} vcc vss\n{devices}\n.ends\n")
    op = folder / "op.txt"
    if op_text is None:
        op_text = "".join(f"i_xr{index}_2 = {amps:.6e}\ni_xr{index}_1 = {-amps:.6e}\n"
                          for index, amps in enumerate(currents))
    op.write_text(op_text)
    return gds, netlist, op


def test_known_segment(tmp_path):
    print("checking 3 mA in 1 um of Metal2")
    gds, netlist, op = write_case(tmp_path, [{"net": "out", "width_um": 1.0}], [3e-3])
    results = check(gds, "blk", netlist, op, ["out"])
    assert results[0].ratio == pytest.approx(1.5, rel=0.01)
    assert "Metal2" in results[0].text


def test_current_and_width_scale(tmp_path):
    print("checking 3 mA in 2 um and 1.5 mA in 1 um")
    gds, netlist, op = write_case(tmp_path, [{"net": "wide", "width_um": 2.0}, {"net": "half", "width_um": 1.0}],
                                  [3e-3, 1.5e-3])
    wide, half = check(gds, "blk", netlist, op, ["wide", "half"])
    assert wide.ratio == pytest.approx(0.75, rel=0.01)
    assert half.ratio == pytest.approx(0.75, rel=0.01)


def test_cut_array_judged(tmp_path):
    print("checking 1 mA through two cuts")
    gds, netlist, op = write_case(tmp_path, [{"net": "few", "width_um": 2.0, "cuts": (2, 1)}], [1e-3])
    result = check(gds, "blk", netlist, op, ["few"])[0]
    assert "Via1 array of 2 cuts" in result.text
    assert result.ratio == pytest.approx(1.25, rel=0.05)


@pytest.mark.parametrize("order", [["hot", "cool"], ["cool", "hot"]])
def test_worst_in_both_orders(tmp_path, order):
    print(f"checking the worst net in the order {order}")
    loads = {"hot": {"net": "hot", "width_um": 1.0}, "cool": {"net": "cool", "width_um": 1.0}}
    amps = {"hot": 3e-3, "cool": 1e-3}
    gds, netlist, op = write_case(tmp_path, [loads[name] for name in order], [amps[name] for name in order])
    results = check(gds, "blk", netlist, op, order)
    lines, worst = report(results)
    assert worst.net == "hot"
    assert worst.ratio == pytest.approx(1.5, rel=0.01)
    assert lines[-1] == "current_density_ratio = 1.5000"


@pytest.mark.parametrize("first", [0.4, 0.9])
def test_report_picks_worst(first):
    results = [Worst(first, "a", "a"), Worst(1.3 - first, "b", "b")]
    for ordered in (results, results[::-1]):
        _, worst = report(ordered)
        assert worst.ratio == pytest.approx(max(first, 1.3 - first))


def test_missing_cut_layer_fails(tmp_path):
    print("checking a layout without Via1")
    gds, netlist, op = write_case(tmp_path, [{"net": "out", "width_um": 1.0, "via": False}], [3e-3])
    with pytest.raises(DensityError, match="not reached"):
        check(gds, "blk", netlist, op, ["out"])


def test_missing_label_fails(tmp_path):
    print("checking a net with no label")
    gds, netlist, op = write_case(tmp_path, [{"net": "out", "width_um": 1.0}], [3e-3])
    with pytest.raises(DensityError, match="no label"):
        check(gds, "blk", netlist, op, ["out", "other"])


@pytest.mark.parametrize("text", ["i_xr0_2 = 3e-3x\ni_xr0_1 = -3e-3\n", "i_xr0_2 3e-3\n", "", "i_xr0_1 = -3e-3\n",
                                  "i_xr0_2 = nan\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    print(f"checking the operating point {text!r}")
    gds, netlist, op = write_case(tmp_path, [{"net": "out", "width_um": 1.0}], [], op_text=text)
    with pytest.raises(DensityError):
        check(gds, "blk", netlist, op, ["out"])


def test_missing_files_fail(tmp_path):
    gds, netlist, op = write_case(tmp_path, [{"net": "out", "width_um": 1.0}], [3e-3])
    with pytest.raises(DensityError, match="missing"):
        check(tmp_path / "none.gds", "blk", netlist, op, ["out"])
    with pytest.raises(DensityError, match="missing"):
        read_operating_point(tmp_path / "none.txt")
    with pytest.raises(DensityError, match="no cell"):
        check(gds, "nokit_cell", netlist, op, ["out"])


# the bench's deck and log

def test_ffe_gets_pad_sense():
    text = sensed_ffe((ROOT / "spice" / "ffe.spice").read_text())
    assert "padp_stage padn_stage vcc vss out_stage" in text
    assert text.count("vsense_pad") == 2
    with pytest.raises(SimulationError):
        sensed_ffe(".subckt ffe a b\n.ends ffe\n")


def fake_log(patterns, collector=10e-3, pad=-6e-3):
    lines = []
    for name in patterns:
        lines += [f"current_density: pattern {name}", f"i_xq1a_c = {collector:e}", f"i_xq1a_e = {-collector:e}",
                  f"pad_padp = {pad:e}", f"pad_padn = {-pad:e}"]
    return "\n".join(lines) + "\n"


DEVICES = [("xq1a", "npn13g2v", {"c": "padn", "b": "in1p", "e": "tp1", "bn": "vss"}),
           ("xr1", "rppd", {"1": "vcc", "2": "padn", "bn": "vss"})]


def test_loads_from_pad_currents(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(fake_log(PATTERNS))
    points = operating_points(log, DEVICES)
    currents = {}
    for line in points["sign0_data1"].splitlines():
        name, value = line.split(" = ")
        currents[name] = float(value)

    # 6 mA enter padn at its pin and 10 mA leave through the collector, so 4 mA come from the load
    assert currents["i_xr1_2"] == pytest.approx(-4e-3)
    assert currents["i_xr1_1"] == pytest.approx(4e-3)


def test_missing_pattern_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(fake_log(list(PATTERNS)[:3]))
    with pytest.raises(SimulationError, match="patterns"):
        operating_points(log, DEVICES)
