# Output stage layout
#
# Run with: klayout -zz -r layout/out_stage.py (KLAYOUT_PATH set to the kit's klayout folder).
# Units are um. Rows are taps (pre at the bottom), columns are the quad's four devices.

import os
import pya

GDS = "build/gds/out_stage.gds"

METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {METAL1: (8, 25), METAL3: (30, 25), METAL4: (50, 25)}
PIN = {METAL1: (8, 2), METAL3: (30, 2), METAL4: (50, 2)}

# device columns, left to right: A (padn, in_p, tp), B (padp, in_n, tp), D (padn, in_n, tm), C (padp, in_p, tm)
# Each pad net then takes two columns one apart, so both tracks have the same length.
COLUMNS = [8.5, 25.5, 50.5, 67.5]
COLLECTOR = ["padn", "padp", "padn", "padp"]
BASE = ["p", "n", "n", "p"]
EMITTER = ["tp", "tp", "tm", "tm"]

# taps, bottom to top: Nx, emitter length, row base y
# The rows sit 11 um apart, which holds one tap's two pad tracks and the next tap's two input tracks.
TAPS = [
    (2, "2.5u", 10.0),   # pre, 4 mA
    (4, "5u", 29.7),     # main, 10 mA
    (2, "5u", 51.9),     # post1, 6 mA
    (2, "5u", 74.1),     # post2, 6 mA
    (2, "2.5u", 96.3),   # post3, 4 mA
]
HEIGHT = {"2.5u": 8.7, "5u": 11.2}
WIDTH = {2: 10.08, 4: 14.76}

# channel tracks on Metal3, relative to the row edge
# Pad tracks are 1.5 um wide for the main tap's 10 mA. Input tracks carry base current only, so they
# are narrow and 1.8 um apart, which keeps the main predriver's load down.
PAD_TRACK = {"padp": (1.0, 2.5), "padn": (4.0, 5.5)}        # above a row
PAD_SPAN = {"padn": (0, 2), "padp": (1, 3)}
INPUT_TRACK = {"n": (-1.6, -1.0), "p": (-4.0, -3.4)}         # below a row
INPUT_SPAN = {"n": 2, "p": 3}

# tail lines on Metal4 down to the bottom edge, one per tap and side
TAIL_X = {"tp": [11.0, 13.5, 16.0, 18.5, 21.0], "tm": [53.0, 55.5, 58.0, 60.5, 63.0]}
TAIL_WIDTH = 1.5

# pad trunks on Metal4, between the two pairs and 6 um apart
TRUNK_X = {"padp": (30.0, 31.5), "padn": (46.5, 48.0)}

# loads: rppd 30 um wide, above the array, mirrored about the trunks, pad end down
LOAD_X = {"padp": 7.0, "padn": 41.0}
LOAD_Y = 114.0
LOAD_WIDTH = 30.0
LOAD_LENGTH = {"padp": 5.5, "padn": 5.5}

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


def via(cell, x, y, bottom, top, columns, rows):
    key = (bottom, top, columns, rows)
    if key not in VIA_CELLS:
        VIA_CELLS[key] = cell.layout().create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
            "vt1_columns": columns, "vt1_rows": rows, "vt2_columns": columns, "vt2_rows": rows})
    cell.insert(pya.DCellInstArray(VIA_CELLS[key].cell_index(), pya.DTrans(x, y)))


def place(cell, pcell, x, y):
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(0, False, x, y)))


def draw_quad(cell, tap, nx, length, y0):
    layout = cell.layout()
    device = layout.create_cell("npn13G2V", "SG13_dev", {"Nx": nx, "le": length})
    width, height = WIDTH[nx], HEIGHT[length]
    bar = width - 5.4
    stub = min(bar, 2.0)
    columns = 4 if nx == 4 else 2

    for column, centre in enumerate(COLUMNS):
        x0 = centre - width / 2
        place(cell, device, x0, y0)

        # collector bar up to its pad track
        low, high = PAD_TRACK[COLLECTOR[column]]
        top = y0 + height
        box(cell, METAL2, centre - stub / 2, top - 2.1, centre + stub / 2, top + high)
        via(cell, centre, top - 1.775, "Metal1", "Metal2", columns, 1)
        via(cell, centre, top + (low + high) / 2, "Metal2", "Metal3", columns, 3)

        # base bar down to its input track
        low, high = INPUT_TRACK[BASE[column]]
        box(cell, METAL2, centre - 0.5, y0 + 2.1, centre + 0.5, y0 + low)
        via(cell, centre, y0 + 1.775, "Metal1", "Metal2", 2, 1)
        via(cell, centre, y0 + (low + high) / 2, "Metal2", "Metal3", 2, 1)

        # emitter up to its strap
        via(cell, centre, y0 + height / 2, "Metal2", "Metal3", columns, 3)

    # emitter straps across each pair, and the tail lines down to the bottom edge
    middle = y0 + height / 2
    for side, (left, right) in (("tp", (0, 1)), ("tm", (2, 3))):
        box(cell, METAL3, COLUMNS[left] - 2.0, middle - 1.0, COLUMNS[right] + 2.0, middle + 1.0)
        x = TAIL_X[side][tap]
        box(cell, METAL4, x - TAIL_WIDTH / 2, 0.0, x + TAIL_WIDTH / 2, middle + 0.75)
        via(cell, x, middle, "Metal3", "Metal4", 2, 2)
        pin(cell, METAL4, f"{side}{tap}", x - TAIL_WIDTH / 2, 0.0, x + TAIL_WIDTH / 2, 1.0)

    # pad tracks to the trunks
    top = y0 + height
    for net, (low, high) in PAD_TRACK.items():
        first, last = PAD_SPAN[net]
        box(cell, METAL3, COLUMNS[first] - 2.0, top + low, COLUMNS[last] + 2.0, top + high)
        via(cell, sum(TRUNK_X[net]) / 2, top + (low + high) / 2, "Metal3", "Metal4", 3, 3)

    # input tracks to the left edge
    for polarity, (low, high) in INPUT_TRACK.items():
        box(cell, METAL3, -8.0, y0 + low, COLUMNS[INPUT_SPAN[polarity]] + 1.0, y0 + high)
        pin(cell, METAL3, f"in{tap}{polarity}", -8.0, y0 + low, -7.0, y0 + high)

    # substrate tie beside the row
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "4u"})
    place(cell, tie, -1.5, y0 + height / 2 - 2.0)
    box(cell, METAL1, VSS_X[0], y0 + height / 2 - 2.0, -0.45, y0 + height / 2 + 2.0)


def draw_loads(cell):
    layout = cell.layout()
    vcc_top = LOAD_Y + max(LOAD_LENGTH.values()) + 2.5
    for net, x in LOAD_X.items():
        load = layout.create_cell("rppd", "SG13_dev", {"w": f"{LOAD_WIDTH}u", "l": f"{LOAD_LENGTH[net]}u"})
        place(cell, load, x, LOAD_Y)
        top = LOAD_Y + LOAD_LENGTH[net]

        # pad end: the whole contact bar down to its trunk, because it carries up to 19 mA
        box(cell, METAL1, x + 0.02, LOAD_Y - 2.5, x + LOAD_WIDTH - 0.02, LOAD_Y - 0.13)
        box(cell, METAL3, x + 0.02, LOAD_Y - 2.5, x + LOAD_WIDTH - 0.02, LOAD_Y - 0.5)
        for step in range(10):
            via(cell, x + 1.5 + 3.0 * step, LOAD_Y - 1.5, "Metal1", "Metal3", 4, 2)
        left, right = TRUNK_X[net]
        box(cell, METAL4, left, TAPS[0][2] + HEIGHT[TAPS[0][1]], right, LOAD_Y - 0.5)
        via(cell, (left + right) / 2, LOAD_Y - 1.5, "Metal3", "Metal4", 3, 2)
        pin(cell, METAL4, net, left, LOAD_Y - 2.5, right, LOAD_Y - 0.5)

        # vcc end up to the shared vcc strap
        box(cell, METAL1, x + 0.02, top + 0.13, x + LOAD_WIDTH - 0.02, vcc_top)
        for step in range(10):
            via(cell, x + 1.5 + 3.0 * step, vcc_top - 1.0, "Metal1", "Metal3", 4, 2)

    left = min(LOAD_X.values())
    right = max(LOAD_X.values()) + LOAD_WIDTH
    box(cell, METAL3, left, vcc_top - 2.0, right, vcc_top)
    pin(cell, METAL3, "vcc", left, vcc_top - 2.0, left + 2.0, vcc_top)


def main():
    layout, cell = open_layout()
    for tap, (nx, length, y0) in enumerate(TAPS):
        draw_quad(cell, tap, nx, length, y0)
    draw_loads(cell)

    # substrate rail
    box(cell, METAL1, VSS_X[0], TAPS[0][2], VSS_X[1], TAPS[-1][2] + HEIGHT[TAPS[-1][1]])
    pin(cell, METAL1, "vss", VSS_X[0], TAPS[0][2], VSS_X[1], TAPS[0][2] + 1.0)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"wrote {GDS}: {cell.dbbox()}")


main()
