# Output stage layout
#
# Run with: klayout -zz -r layout/out_stage.py (KLAYOUT_PATH set to the kit's klayout folder).
# Units are um. Rows are taps (pre at the bottom), columns are the quad's four devices.

import math
import os
import pya

GDS = "build/gds/out_stage.gds"

METAL1, METAL2, METAL3, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (126, 0)
TEXT = {METAL1: (8, 25), METAL3: (30, 25), TOPMETAL1: (126, 25)}
PIN = {METAL1: (8, 2), METAL3: (30, 2), TOPMETAL1: (126, 2)}

# taps, bottom to top: Nx, emitter length in um, full-scale current in mA
TAPS = [
    (2, 2.5, 4.8),    # pre
    (4, 5.0, 12.0),   # main
    (2, 5.0, 7.2),    # post1
    (2, 5.0, 7.2),    # post2
    (2, 2.5, 4.8),    # post3
]

# Metal is sized for 1.2 times the first design's currents, the stage's ceiling, though the taps run at
# 1.1 times. Every pad trunk then carries up to a 28.8 mA clamp, and a load up to the same.
CLAMP_MA = 28.8

# kit limits at 105 C: mA per um of width, mA per cut
LIMIT_METAL = {METAL3: 2.0, TOPMETAL1: 15.0}
LIMIT_VIA = 0.4
LIMIT_TOPVIA1 = 1.4

# Size for 70 % of the limit: the tail DACs give up to 1.21 times their full scale at fast, and
# the cuts at an array's edge carry more than the average.
SHARE = 0.7

# device columns, left to right: A (padn, in_p, tp), B (padp, in_n, tp), C (padp, in_p, tm), D (padn, in_n, tm)
COLLECTOR = ["padn", "padp", "padp", "padn"]
BASE = ["p", "n", "p", "n"]
EMITTER = ["tp", "tp", "tm", "tm"]
PAIR_GAP = 2.0
MIDDLE_GAP = 4.0

# npn13G2V terminals, as the PCell draws them: the collector bar's lower edge below the cell's top,
# the emitter plate's inset from the top and bottom, and every terminal's inset from the sides
COLLECTOR_BAR = 2.1
EMITTER_INSET = 2.82
TERMINAL_INSET = 2.7
BASE_BAR = 1.775

# input tracks on Metal3 below each row; they carry base current only, so they stay narrow, and the
# upper one keeps 0.9 um from the widest strap to hold the main predriver's load
INPUT_TRACK = {"n": (-2.0, -1.4), "p": (-4.4, -3.8)}
INPUT_SPAN = {"p": 2, "n": 3}
ROW_GAP = 5.0
STRAP_GAP = 1.0

# Cut pitch in the kit's via_stack: 0.41 um up to three rows, 0.48 um beyond, and 0.84 um for TopVia1.
CUT = 0.19
CUT_PITCH = 0.41
TOPVIA1_PITCH = 0.84

# pad trunks on TopMetal1: padn at both edges, padp between the pairs
TRUNK_WIDTH = 2.8
PIECE_HEIGHT = 1.8
EDGE = 8.0

# loads: rppd 30 um wide, padp above the array, padn above it, their vcc ends facing
LOAD_WIDTH = 30.0
LOAD_LENGTH = {"padp": 5.5, "padn": 5.5}
LOAD_GAP = 3.6
VCC_GAP = 4.4

# substrate rail on Metal1 at the left edge, one ptap1 per row
VSS_X = (-1.6, -0.4)


def open_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell("out_stage")


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*TEXT[layer])
    cell.shapes(index).insert(pya.DText(text, pya.DTrans(x, y)))


def pin(cell, layer, text, x1, y1, x2, y2):
    index = cell.layout().layer(*PIN[layer])
    cell.shapes(index).insert(pya.DBox(x1, y1, x2, y2))
    label(cell, layer, text, (x1 + x2) / 2, (y1 + y2) / 2)


VIA_CELLS = {}


def stack_cell(layout, bottom, top, columns, rows, top_columns=1, top_rows=1):
    key = (bottom, top, columns, rows, top_columns, top_rows)
    if key not in VIA_CELLS:
        VIA_CELLS[key] = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
            "vt1_columns": top_columns, "vt1_rows": top_rows, "vt2_columns": 1, "vt2_rows": 1})
    return VIA_CELLS[key]


def via(cell, x, y, bottom, top, columns, rows, top_columns=1, top_rows=1):
    stack = stack_cell(cell.layout(), bottom, top, columns, rows, top_columns, top_rows)
    cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x, y)))


def place(cell, pcell, x, y):
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(0, False, x, y)))


def cuts(current, per_cut):
    return math.ceil(current / (per_cut * SHARE))


def fitting(length, pitch=CUT_PITCH):
    """Cuts of one row that fit on a length of metal, with 0.05 um of end cap."""
    return int((length - 0.1 - CUT) / pitch) + 1


def layer_box(cell, layer):
    return cell.dbbox_per_layer(cell.layout().layer(*layer))


def make_devices(layout):
    devices = []
    for nx, length, full_scale in TAPS:
        device = layout.create_cell("npn13G2V", "SG13_dev", {"Nx": nx, "le": f"{length}u"})
        size = device.dbbox()
        devices.append((device, size.width(), size.height(), full_scale))
    return devices


def column_centres(devices):
    width = max(w for _, w, _, _ in devices)
    left = TRUNK_WIDTH + 1.0 + width / 2
    pitch = width + PAIR_GAP
    return [left, left + pitch, left + 2 * pitch + MIDDLE_GAP, left + 3 * pitch + MIDDLE_GAP]


def trunk_x(columns, devices):
    width = max(w for _, w, _, _ in devices)
    middle = (columns[1] + columns[2]) / 2
    right = columns[3] + width / 2 + 1.0
    return {"left": (0.0, TRUNK_WIDTH), "padp": (middle - TRUNK_WIDTH / 2, middle + TRUNK_WIDTH / 2),
            "right": (right, right + TRUNK_WIDTH)}


def draw_quad(cell, tap, device, width, height, full_scale, y0, columns, trunks):
    layout = cell.layout()
    terminal = width - 2 * TERMINAL_INSET
    top = y0 + height

    # Collector stack sized for the full scale. TopVia1 stays within the span of the cuts below it,
    # or Metal5 carries current sideways to the outer ones.
    per_row = fitting(terminal)
    rows = math.ceil(cuts(full_scale, LIMIT_VIA) / per_row)
    top_columns = int((per_row * CUT_PITCH - 0.22 + 0.42) / TOPVIA1_PITCH)
    top_rows = math.ceil(cuts(full_scale, LIMIT_TOPVIA1) / top_columns)
    stack = (per_row, rows, top_columns, top_rows)
    metal1 = layer_box(stack_cell(layout, "Metal1", "TopMetal1", *stack), METAL1)
    landing = top - COLLECTOR_BAR - metal1.bottom

    # Emitter strap on Metal3 for the full scale, 1 um clear of the collector stack, because a tail
    # beside the stack loads the pad. It reaches down over the bases where it needs the width.
    strap_width = math.ceil(100 * full_scale / (LIMIT_METAL[METAL3] * SHARE)) / 100
    strap_top = min(y0 + height / 2 + strap_width / 2, top - COLLECTOR_BAR - STRAP_GAP)
    strap_bottom = strap_top - strap_width
    if strap_bottom < y0 + INPUT_TRACK["n"][1] + 0.9:
        raise SystemExit(f"tap {tap}: a {strap_width:.2f} um emitter strap does not fit below the collector stack")

    # emitter cuts over the plate where the strap covers it
    plate_low = max(y0 + EMITTER_INSET, strap_bottom)
    plate_high = min(top - EMITTER_INSET, strap_top)
    emitter_columns = fitting(terminal)
    emitter_rows = min(3, fitting(plate_high - plate_low))
    if emitter_columns * emitter_rows < cuts(full_scale, LIMIT_VIA):
        raise SystemExit(f"tap {tap}: the emitter plate holds {emitter_columns * emitter_rows} cuts")

    print(f"tap {tap}: {full_scale} mA, strap {strap_width:.2f} um, collector {per_row}x{rows} cuts and "
          f"{top_columns}x{top_rows} TopVia1, emitter {emitter_columns}x{emitter_rows} cuts")
    for column, centre in enumerate(columns):
        place(cell, device, centre - width / 2, y0)
        via(cell, centre, landing, "Metal1", "TopMetal1", *stack)
        via(cell, centre, round((plate_low + plate_high) / 2, 2), "Metal2", "Metal3", emitter_columns, emitter_rows)

        # collector piece on TopMetal1 to its trunk
        net = COLLECTOR[column]
        if net == "padp":
            end = trunks["padp"][1] if column == 1 else trunks["padp"][0]
        else:
            end = trunks["left"][0] if column == 0 else trunks["right"][1]
        box(cell, TOPMETAL1, centre, landing - PIECE_HEIGHT / 2, end, landing + PIECE_HEIGHT / 2)

        # base bar down to its input track
        low, high = INPUT_TRACK[BASE[column]]
        box(cell, METAL2, centre - 0.5, y0 + 2.1, centre + 0.5, y0 + low)
        via(cell, centre, y0 + BASE_BAR, "Metal1", "Metal2", 2, 1)
        via(cell, centre, y0 + (low + high) / 2, "Metal2", "Metal3", 2, 1)

    # straps across each pair and out to the tail pins at the edges
    edge_left = -EDGE
    edge_right = trunks["right"][1] + EDGE
    box(cell, METAL3, edge_left, strap_bottom, columns[1] + terminal / 2, strap_top)
    pin(cell, METAL3, f"tp{tap}", edge_left, strap_bottom, edge_left + 1.0, strap_top)
    box(cell, METAL3, columns[2] - terminal / 2, strap_bottom, edge_right, strap_top)
    pin(cell, METAL3, f"tm{tap}", edge_right - 1.0, strap_bottom, edge_right, strap_top)

    # input tracks to the left edge
    for polarity, (low, high) in INPUT_TRACK.items():
        box(cell, METAL3, edge_left, y0 + low, columns[INPUT_SPAN[polarity]] + 1.0, y0 + high)
        pin(cell, METAL3, f"in{tap}{polarity}", edge_left, y0 + low, edge_left + 1.0, y0 + high)

    # substrate tie beside the row
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "4u"})
    place(cell, tie, -1.5, y0 + height / 2 - 2.0)
    box(cell, METAL1, VSS_X[0], y0 + height / 2 - 2.0, -0.45, y0 + height / 2 + 2.0)
    return landing


def load_cuts():
    """Cut counts for a load's stack, sized for the clamp current across the contact bar.

    Two rows of TopVia1 at least, because a one-row stack leaves Metal5 0.62 um wide where the
    trunks draw current sideways.
    """
    columns = fitting(LOAD_WIDTH - 4.0)
    rows = math.ceil(cuts(CLAMP_MA, LIMIT_VIA) / columns)
    top_columns = int((columns * CUT_PITCH - 0.22 + 0.42) / TOPVIA1_PITCH)
    top_rows = max(2, math.ceil(cuts(CLAMP_MA, LIMIT_TOPVIA1) / top_columns))
    return columns, rows, top_columns, top_rows


def load_stack(cell, x, y, below):
    """Stack from a load's contact bar up to TopMetal1, beside the bar on the side away from the body."""
    counts = load_cuts()
    stack = stack_cell(cell.layout(), "Metal1", "TopMetal1", *counts)
    half = layer_box(stack, METAL1).height() / 2 + 0.05
    centre = y - 0.13 - half if below else y + 0.13 + half
    via(cell, x + LOAD_WIDTH / 2, centre, "Metal1", "TopMetal1", *counts)
    reach = 2 * half + 0.13
    box(cell, METAL1, x + 0.02, y - 0.13 if below else y + 0.13, x + LOAD_WIDTH - 0.02, y - reach if below else y + reach)
    return centre, layer_box(stack, TOPMETAL1)


def draw_loads(cell, trunks, top_row, base_landing):
    layout = cell.layout()
    middle = sum(trunks["padp"]) / 2
    x = middle - LOAD_WIDTH / 2

    counts = load_cuts()
    print(f"loads: {CLAMP_MA} mA, stacks of {counts[0]}x{counts[1]} cuts and {counts[2]}x{counts[3]} TopVia1")

    # padp load above the array, its pad end down to the middle trunk
    padp_y = top_row + LOAD_GAP
    load = layout.create_cell("rppd", "SG13_dev", {"w": f"{LOAD_WIDTH}u", "l": f"{LOAD_LENGTH['padp']}u"})
    place(cell, load, x, padp_y)
    padp_stack, _ = load_stack(cell, x, padp_y, below=True)
    left, right = trunks["padp"]
    box(cell, TOPMETAL1, left, base_landing - PIECE_HEIGHT / 2, right, padp_stack)
    pin(cell, TOPMETAL1, "padp", left, padp_stack - 2.0, right, padp_stack)

    # padn load above, vcc end down, pad end up to the bridge between the edge trunks
    padn_y = padp_y + LOAD_LENGTH["padp"] + VCC_GAP
    load = layout.create_cell("rppd", "SG13_dev", {"w": f"{LOAD_WIDTH}u", "l": f"{LOAD_LENGTH['padn']}u"})
    place(cell, load, x, padn_y)
    padn_stack, pad = load_stack(cell, x, padn_y + LOAD_LENGTH["padn"], below=False)
    bridge_top = padn_stack + max(TRUNK_WIDTH / 2, pad.height() / 2)
    for side in ("left", "right"):
        low, high = trunks[side]
        box(cell, TOPMETAL1, low, base_landing - PIECE_HEIGHT / 2, high, bridge_top)
    box(cell, TOPMETAL1, trunks["left"][0], bridge_top - TRUNK_WIDTH, trunks["right"][1], bridge_top)
    pin(cell, TOPMETAL1, "padn", middle - 1.0, bridge_top - TRUNK_WIDTH, middle + 1.0, bridge_top)

    # vcc ends face each other across one TopMetal1 plate
    low, _ = load_stack(cell, x, padp_y + LOAD_LENGTH["padp"], below=False)
    high, _ = load_stack(cell, x, padn_y, below=True)
    box(cell, TOPMETAL1, x, low, x + LOAD_WIDTH, high)
    pin(cell, TOPMETAL1, "vcc", middle - 1.0, (low + high) / 2 - 1.0, middle + 1.0, (low + high) / 2 + 1.0)


def main():
    layout, cell = open_layout()
    devices = make_devices(layout)
    columns = column_centres(devices)
    trunks = trunk_x(columns, devices)

    y0 = 10.0
    landings = []
    for tap, (device, width, height, full_scale) in enumerate(devices):
        landings.append(draw_quad(cell, tap, device, width, height, full_scale, y0, columns, trunks))
        top_row = y0 + height
        y0 = top_row + ROW_GAP
    draw_loads(cell, trunks, top_row, landings[0])

    # substrate rail
    first, last = 10.0, top_row
    box(cell, METAL1, VSS_X[0], first, VSS_X[1], last)
    pin(cell, METAL1, "vss", VSS_X[0], first, VSS_X[1], first + 1.0)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"wrote {GDS}: {cell.dbbox()}")


main()
