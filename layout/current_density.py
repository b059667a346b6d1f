"""Current density of a drawn block against the kit's limits"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import ndimage, sparse
from scipy.sparse import linalg

import klayout.db as db


class DensityError(RuntimeError):
    pass


@dataclass(frozen=True)
class Metal:
    name: str
    layer: tuple
    sheet_ohm: float
    limit_ma_per_um: float
    floor_um: float


@dataclass(frozen=True)
class Cut:
    name: str
    layer: tuple
    below: str
    above: str
    ohm: float
    limit_ma: float


# Limits at 105 C from the SG13G2 process specification (maximum current densities); sheet and cut
# resistances are the kit's typical extraction values, which set only how parallel paths share.
METALS = [
    Metal("Metal1", (8, 0), 0.110, 1.0, 0.36),
    Metal("Metal2", (10, 0), 0.088, 2.0, 0.3),
    Metal("Metal3", (30, 0), 0.088, 2.0, 0.3),
    Metal("Metal4", (50, 0), 0.088, 2.0, 0.3),
    Metal("Metal5", (67, 0), 0.088, 2.0, 0.3),
    Metal("TopMetal1", (126, 0), 0.018, 15.0, 0.0),
    Metal("TopMetal2", (134, 0), 0.011, 16.0, 0.0),
]
CUTS = [
    Cut("Via1", (19, 0), "Metal1", "Metal2", 9.0, 0.4),
    Cut("Via2", (29, 0), "Metal2", "Metal3", 9.0, 0.4),
    Cut("Via3", (49, 0), "Metal3", "Metal4", 9.0, 0.4),
    Cut("Via4", (66, 0), "Metal4", "Metal5", 9.0, 0.4),
    Cut("TopVia1", (125, 0), "Metal5", "TopMetal1", 2.2, 1.4),
    Cut("TopVia2", (133, 0), "TopMetal1", "TopMetal2", 1.1, 10.0),
]
LABEL_DATATYPE = 25
DEVICE_TEXT = (63, 0)

# Terminals of the kit's devices: the layer that carries each, and the PCell's text that marks it.
# A resistor's two contact bars are told apart by the nets they reach.
DEVICES = {
    "npn13g2v": {"pins": ["c", "b", "e", "bn"], "terminals": {"c": ("Metal1", "C"), "b": ("Metal1", "B"),
                                                              "e": ("Metal2", "E")}},
    "rppd": {"pins": ["1", "2", "bn"], "bars": "Metal1"},
}

METAL_INDEX = {metal.name: index for index, metal in enumerate(METALS)}


@dataclass
class Terminal:
    instance: str
    pin: str
    layer: str
    region: db.Region


@dataclass
class Worst:
    ratio: float
    net: str
    text: str


# reading the layout

def base_name(cell):
    name = cell.basic_name() if cell.is_pcell_variant() else cell.name
    return re.sub(r"\$\d+$", "", name).lower()


def device_kind(cell):
    name = base_name(cell)
    return name if name in DEVICES else None


def read_layout(path, top_name):
    """Drawn metal and cuts flattened, each device's terminals, and the labels of the top cell."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"layout {path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(top_name)
    if top is None:
        raise DensityError(f"{path} has no cell {top_name}")

    device_cells = {cell.cell_index() for cell in layout.each_cell() if device_kind(cell)}
    drawn = {}
    for item in METALS + CUTS:
        index = layout.find_layer(*item.layer)
        region = db.Region()
        if index is not None:
            shapes = db.RecursiveShapeIterator(layout, top, index)
            shapes.unselect_cells(list(device_cells))
            region = db.Region(shapes)
        drawn[item.name] = region

    devices = []
    for instance in db.RecursiveInstanceIterator(layout, top):
        cell = instance.inst_cell()
        kind = device_kind(cell)
        if not kind:
            continue
        transform = instance.trans() * instance.inst_trans()
        devices.append((kind, cell, transform))

    labels = []
    for metal in METALS:
        index = layout.find_layer(metal.layer[0], LABEL_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, metal.name, shape.dtext.x, shape.dtext.y))
    return layout, drawn, devices, labels


def device_terminals(layout, kind, cell, transform, number):
    """Terminal regions of one placed device, in the top cell's units."""
    spec = DEVICES[kind]
    terminals = []
    if "terminals" in spec:
        marks = {}
        index = layout.find_layer(*DEVICE_TEXT)
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    marks[shape.text_string.lower()] = shape.text.trans.disp
        for pin, (layer, mark) in spec["terminals"].items():
            if mark.lower() not in marks:
                raise DensityError(f"device {number} ({cell.name}) has no {mark} mark")
            metal = db.Region(cell.begin_shapes_rec(layout.layer(*METALS[METAL_INDEX[layer]].layer))).merged()
            spot = db.Box(marks[mark.lower()], marks[mark.lower()]).enlarged(1, 1)
            part = metal.interacting(db.Region(spot))
            if part.is_empty():
                raise DensityError(f"device {number} ({cell.name}) has no {layer} under its {mark} mark")
            terminals.append(Terminal(None, pin, layer, part.transformed(transform)))
    else:
        layer = spec["bars"]
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*METALS[METAL_INDEX[layer]].layer))).merged()
        bars = [db.Region(polygon) for polygon in metal.each()]
        if len(bars) != 2:
            raise DensityError(f"device {number} ({cell.name}) has {len(bars)} {layer} bars, not 2")
        terminals = [Terminal(None, None, layer, bar.transformed(transform)) for bar in bars]
    return terminals


# reading the netlist and the operating point

def read_netlist(path, cell):
    """Devices of one subcircuit as (instance, model, {pin: net}), names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices = []
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1].lower()
            if model in DEVICES:
                pins = DEVICES[model]["pins"]
                if len(nodes) - 1 != len(pins):
                    raise DensityError(f"{path}: {words[0]} has {len(nodes) - 1} nodes, not {len(pins)}")
                devices.append((keyword, model, dict(zip(pins, (node.lower() for node in nodes[:-1])))))
    if not devices:
        raise DensityError(f"{path} holds no device of subcircuit {cell}")
    return devices


OPERATING_LINE = re.compile(r"^\s*i_(\w+?)_(\w+)\s*=\s*(\S+)\s*$")


def read_operating_point(path):
    """Terminal currents into each device, in A, from lines 'i_INSTANCE_PIN = VALUE'."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"operating point {path} is missing")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = OPERATING_LINE.match(line)
        if not match:
            raise DensityError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            value = float(match.group(3))
        except ValueError:
            raise DensityError(f"{path}:{number}: '{match.group(3)}' is not a number") from None
        if not math.isfinite(value):
            raise DensityError(f"{path}:{number}: {value} is not finite")
        key = (match.group(1).lower(), match.group(2).lower())
        if key in currents:
            raise DensityError(f"{path}:{number}: i_{key[0]}_{key[1]} is given twice")
        currents[key] = value
    if not currents:
        raise DensityError(f"operating point {path} is empty")
    return currents


# raster of the drawn metal

class Raster:
    def __init__(self, box, step):
        self.step = step
        self.x0 = box.left - step
        self.y0 = box.bottom - step
        self.nx = int(math.ceil(box.width() / step)) + 2
        self.ny = int(math.ceil(box.height() / step)) + 2

    def span(self, low, high, origin, count):
        """Indices whose cell centre lies inside [low, high)."""
        first = max(0, int(math.ceil((low - origin) / self.step - 0.5)))
        last = min(count, int(math.ceil((high - origin) / self.step - 0.5)))
        return first, last

    def boxes(self, region, dbu):
        for polygon in region.merged().each():
            for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = trapezoid.bbox()
                yield box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu

    def fill(self, region, dbu, value=True, into=None):
        grid = into if into is not None else np.zeros((self.nx, self.ny), dtype=bool)
        for left, bottom, right, top in self.boxes(region, dbu):
            i1, i2 = self.span(left, right, self.x0, self.nx)
            j1, j2 = self.span(bottom, top, self.y0, self.ny)
            grid[i1:i2, j1:j2] = value
        return grid

    def cell(self, x, y):
        return int((x - self.x0) // self.step), int((y - self.y0) // self.step)


class UnionFind:
    def __init__(self, size):
        self.parent = np.arange(size)

    def find(self, item):
        root = item
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[item] != root:
            self.parent[item], item = root, self.parent[item]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def cut_centres(region, dbu):
    centres = []
    for polygon in region.each():
        box = polygon.bbox()
        centres.append(((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu))
    return centres


# the check

def check(gds, cell, netlist, operating_point, nets, step=0.1):
    """Largest ratio of current to limit over every segment and cut array of the given nets."""
    return check_points(gds, cell, netlist, [operating_point], nets, step)[0]


def check_points(gds, cell, netlist, operating_points, nets, step=0.1):
    """Worst shape of each net at each operating point, the layout read and solved once."""
    if not nets:
        raise DensityError("no nets to check")
    layout, drawn, placed, labels = read_layout(gds, cell)
    dbu = layout.dbu
    devices = read_netlist(netlist, cell)
    operating = [read_operating_point(path) for path in operating_points]

    # terminals of every placed device, joined to the drawn metal
    terminals = []
    for number, (kind, device, transform) in enumerate(placed):
        for terminal in device_terminals(layout, kind, device, transform, number):
            terminals.append((number, kind, terminal))
    metal = {item.name: drawn[item.name].dup() for item in METALS}
    for _, _, terminal in terminals:
        metal[terminal.layer] += terminal.region
    extent = db.Box()
    for region in metal.values():
        extent += region.bbox()
    if extent.empty():
        raise DensityError(f"{gds} holds no metal")
    raster = Raster(db.DBox(extent.left * dbu, extent.bottom * dbu, extent.right * dbu, extent.top * dbu), step)

    # pieces of each metal, joined by the cuts
    grids, pieces, offsets = {}, {}, {}
    total = 0
    for item in METALS:
        grids[item.name] = raster.fill(metal[item.name], dbu)
        labelled, count = ndimage.label(grids[item.name])
        pieces[item.name] = np.where(labelled > 0, labelled + total, 0)
        offsets[item.name] = total
        total += count
    union = UnionFind(total + 1)
    cut_cells = {}
    for cut in CUTS:
        found = []
        for x, y in cut_centres(drawn[cut.name], dbu):
            i, j = raster.cell(x, y)
            below, above = pieces[cut.below][i, j], pieces[cut.above][i, j]
            if below and above:
                union.join(below, above)
                found.append((i, j, x, y))
        cut_cells[cut.name] = found

    # nets by label
    roots = {}
    for text, layer, x, y in labels:
        i, j = raster.cell(x, y)
        piece = pieces[layer][i, j]
        if not piece:
            raise DensityError(f"label {text} on {layer} sits on no {layer}")
        roots.setdefault(text.lower(), []).append((layer, i, j))
    named = {}
    for name, spots in roots.items():
        owners = {union.find(pieces[layer][i, j]) for layer, i, j in spots}
        if len(owners) > 1:
            raise DensityError(f"the labels of {name} sit on metal that is not connected")
        named[owners.pop()] = name
    wanted = [net.lower() for net in nets]
    for net in wanted:
        if net not in roots:
            raise DensityError(f"net {net} has no label in {cell}")

    # each placed device's nets, matched to one device of the netlist
    def net_of(terminal):
        mask = raster.fill(terminal.region, dbu)
        owners = {union.find(piece) for piece in np.unique(pieces[terminal.layer][mask]) if piece}
        return [named.get(owner) for owner in owners], mask

    by_device = {}
    for number, kind, terminal in terminals:
        names, mask = net_of(terminal)
        if len(names) != 1:
            raise DensityError(f"a {terminal.layer} terminal of device {number} covers {len(names)} pieces of metal")
        by_device.setdefault(number, (kind, []))[1].append((terminal, names[0], mask))
    matched = []
    for number, (kind, parts) in by_device.items():
        found = {part[0].pin: part[1] for part in parts if part[0].pin}
        reached = [part[1] for part in parts]
        candidates = []
        for instance, model, pins in devices:
            if model != kind:
                continue
            if found:
                fits = all(name is None or pins[pin] == name for pin, name in found.items())
            else:
                fits = sorted(name or "?" for name in reached) == sorted(net for pin, net in pins.items() if pin != "bn")
            if fits:
                candidates.append((instance, pins))
        touching = [name for name in reached if name in wanted]
        if not touching:
            continue
        if len(candidates) != 1:
            raise DensityError(f"device {number} ({kind}) on {', '.join(sorted(set(touching)))} matches "
                               f"{len(candidates)} devices of the netlist")
        instance, pins = candidates[0]
        for terminal, name, mask in parts:
            pin = terminal.pin or next(pin for pin, net in pins.items() if net == name)
            matched.append((instance, pin, name, terminal, mask))

    # every netlist terminal on a checked net must be reached
    reached = {(instance, pin) for instance, pin, _, _, _ in matched}
    for instance, model, pins in devices:
        for pin, net in pins.items():
            if net in wanted and pin != "bn" and (instance, pin) not in reached:
                raise DensityError(f"{instance} pin {pin} on {net} is not reached in the layout")

    by_net = []
    for net in wanted:
        sinks = [(instance, pin, terminal, mask) for instance, pin, name, terminal, mask in matched if name == net]
        by_net.append(solve_net(net, sinks, roots[net], operating, raster, grids, pieces, union, metal,
                                cut_cells, dbu))
    return [[worst[point] for worst in by_net] for point in range(len(operating))]


def solve_net(net, sinks, spots, operating, raster, grids, pieces, union, metal, cut_cells, dbu):
    """Worst shape of one net's metal for each operating point's terminal currents."""
    owner = union.find(pieces[spots[0][0]][spots[0][1], spots[0][2]])
    masks, numbers = {}, {}
    count = 0
    for item in METALS:
        present = np.unique(pieces[item.name])
        keep = [piece for piece in present if piece and union.find(piece) == owner]
        mask = np.isin(pieces[item.name], keep)
        masks[item.name] = mask
        index = np.full(mask.shape, -1, dtype=np.int64)
        index[mask] = np.arange(count, count + int(mask.sum()))
        numbers[item.name] = index
        count += int(mask.sum())

    # conductances: cell to cell within a layer, and through each cut
    firsts, seconds, conductances = [], [], []
    edges = {}
    for item in METALS:
        mask, index = masks[item.name], numbers[item.name]
        conductance = 1.0 / item.sheet_ohm
        across = mask[:-1, :] & mask[1:, :]
        up = mask[:, :-1] & mask[:, 1:]
        for first, second in ((index[:-1, :][across], index[1:, :][across]), (index[:, :-1][up], index[:, 1:][up])):
            firsts.append(first)
            seconds.append(second)
            conductances.append(np.full(len(first), conductance))
        edges[item.name] = (across, up, conductance)
    vias = []
    for cut in CUTS:
        for i, j, x, y in cut_cells[cut.name]:
            if masks[cut.below][i, j] and masks[cut.above][i, j]:
                first, second = numbers[cut.below][i, j], numbers[cut.above][i, j]
                firsts.append(np.array([first]))
                seconds.append(np.array([second]))
                conductances.append(np.array([1.0 / cut.ohm]))
                vias.append((cut, first, second, i, j, x, y))
    first, second, conductance = np.concatenate(firsts), np.concatenate(seconds), np.concatenate(conductances)
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    matrix = sparse.csr_matrix((values, (rows, columns)), shape=(count, count))

    # hold the labels at 0 V and factor the rest once for every operating point
    fixed = np.zeros(count, dtype=bool)
    for layer, i, j in spots:
        fixed[numbers[layer][i, j]] = True
    free = ~fixed
    try:
        solver = linalg.factorized(matrix[free][:, free].tocsc())
    except RuntimeError as error:
        raise DensityError(f"{net}: the metal could not be solved ({error})") from None

    def judge(currents):
        # terminal currents, spread evenly over each terminal's metal
        inject = np.zeros(count)
        for instance, pin, terminal, mask in sinks:
            key = (instance, pin)
            if key not in currents:
                raise DensityError(f"the operating point has no current for {instance} pin {pin}")
            cells = numbers[terminal.layer][mask & masks[terminal.layer]]
            if len(cells) == 0:
                raise DensityError(f"{instance} pin {pin} covers no cell of {net}")
            inject[cells] += -currents[key] * 1e3 / len(cells)

        # solve with the labels held at 0 V, in mA and mV
        voltage = np.zeros(count)
        voltage[free] = solver(inject[free])
        if not np.all(np.isfinite(voltage)):
            raise DensityError(f"{net}: some of its metal does not reach its label")

        worst = Worst(0.0, net, f"{net}: no current")

        # cut arrays: the worst cut of each
        for cut in CUTS:
            mine = [via for via in vias if via[0] is cut]
            if not mine:
                continue
            grid = np.zeros((raster.nx, raster.ny), dtype=bool)
            for _, _, _, i, j, _, _ in mine:
                grid[i, j] = True
            group, _ = ndimage.label(ndimage.binary_dilation(grid, iterations=int(math.ceil(0.5 / raster.step))))
            arrays = {}
            for _, first, second, i, j, x, y in mine:
                amps = abs(voltage[first] - voltage[second]) / cut.ohm
                arrays.setdefault(group[i, j], []).append((amps, x, y))
            for members in arrays.values():
                amps = max(member[0] for member in members)
                ratio = amps / cut.limit_ma
                if ratio > worst.ratio:
                    xs = [member[1] for member in members]
                    ys = [member[2] for member in members]
                    worst = Worst(float(ratio), net, f"{net}: {cut.name} array of {len(members)} cuts at "
                                              f"({(min(xs) + max(xs)) / 2:.2f}, {(min(ys) + max(ys)) / 2:.2f}) um, "
                                              f"{amps:.3f} mA in its worst cut against {cut.limit_ma:g} mA")

        # segments: current across every straight line from edge to edge of the metal
        terminal_cells = {item.name: np.zeros((raster.nx, raster.ny), dtype=bool) for item in METALS}
        for _, _, terminal, mask in sinks:
            terminal_cells[terminal.layer] |= mask
        for item in METALS:
            mask = masks[item.name]
            if not mask.any():
                continue
            across, up, conductance = edges[item.name]
            index = numbers[item.name]
            shapes = [box for box in raster.boxes(metal[item.name], dbu)
                      if mask[raster.cell((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)]]
            if not shapes:
                continue
            shapes = np.array(shapes)
            potential = np.where(mask, voltage[np.clip(index, 0, None)], 0.0)
            flow_up = np.where(up, (potential[:, :-1] - potential[:, 1:]) * conductance, 0.0)
            flow_across = np.where(across, (potential[:-1, :] - potential[1:, :]) * conductance, 0.0)
            blocked = terminal_cells[item.name]
            for direction in ("horizontal", "vertical"):
                if direction == "horizontal":
                    flow, lines, origin, along = flow_up, range(raster.ny - 1), raster.y0, 0
                    low, high, start, stop = shapes[:, 1], shapes[:, 3], shapes[:, 0], shapes[:, 2]
                    busy = np.flatnonzero(mask.any(axis=0))
                else:
                    flow, lines, origin, along = flow_across, range(raster.nx - 1), raster.x0, 1
                    low, high, start, stop = shapes[:, 0], shapes[:, 2], shapes[:, 1], shapes[:, 3]
                    busy = np.flatnonzero(mask.any(axis=1))
                for line in range(max(busy.min() - 1, 0), min(busy.max() + 1, len(lines))):
                    position = origin + (line + 1) * raster.step
                    crossing = (low < position - 1e-9) & (high > position + 1e-9)
                    if not crossing.any():
                        continue
                    for first, last in merge_intervals(start[crossing], stop[crossing]):
                        if along == 0:
                            i1, i2 = raster.span(first, last, raster.x0, raster.nx)
                            amps = flow[i1:i2, line].sum()
                            touched = blocked[i1:i2, line].any() or blocked[i1:i2, line + 1].any()
                        else:
                            j1, j2 = raster.span(first, last, raster.y0, raster.ny)
                            amps = flow[line, j1:j2].sum()
                            touched = blocked[line, j1:j2].any() or blocked[line + 1, j1:j2].any()
                        if touched:
                            continue
                        width = last - first
                        ratio = abs(amps) / (item.limit_ma_per_um * max(width, item.floor_um))
                        if ratio > worst.ratio:
                            middle = (first + last) / 2
                            x, y = (middle, position) if along == 0 else (position, middle)
                            worst = Worst(float(ratio), net, f"{net}: {item.name} at ({x:.2f}, {y:.2f}) um, {abs(amps):.3f} mA "
                                                      f"across {width:.2f} um against "
                                                      f"{item.limit_ma_per_um * max(width, item.floor_um):.3f} mA")
        return worst

    return [judge(currents) for currents in operating]


def merge_intervals(starts, stops):
    order = np.argsort(starts)
    merged = []
    for first, last in zip(starts[order], stops[order]):
        if merged and first <= merged[-1][1] + 1e-9:
            merged[-1][1] = max(merged[-1][1], last)
        else:
            merged.append([first, last])
    return merged


def report(results):
    """Printed lines, the worst net last, and the largest ratio."""
    if not results:
        raise DensityError("no net was checked")
    lines = [f"current_density: {result.text}, ratio {result.ratio:.3f}" for result in results]
    worst = max(results, key=lambda result: result.ratio)
    lines.append(f"current_density: worst {worst.text}")
    lines.append(f"current_density_ratio = {worst.ratio:.4f}")
    return lines, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="the cell's netlist, which names its devices' nets")
    parser.add_argument("--op", required=True, help="terminal currents, lines 'i_INSTANCE_PIN = AMPS'")
    parser.add_argument("--step", type=float, default=0.1, help="raster step in um")
    parser.add_argument("nets", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.gds, arguments.cell, arguments.netlist, arguments.op, arguments.nets,
                        arguments.step)
        lines, _ = report(results)
    except DensityError as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
