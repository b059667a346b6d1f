"""Tap DAC sweeps at low frequency"""

import re
import sys
import time
from pathlib import Path

import numpy as np

from leodub.measure import MeasurementError
from leodub.model import FULL_CODE, MAIN, TAPS
from leodub.spice import ROOT, Corner, SimulationError, preamble, run

SIDES = [tap for tap in range(len(TAPS)) if tap != MAIN]
OPERATING = [(2, 1), (15, 0), (13, 0), (9, 1), (2, 1)]

# the clamp is 360 code units whatever the full-scale currents, so these codes stay at any DAC current
CLAMP = [(8, 0), (15, 0), (15, 0), (8, 0), (10, 0)]
PATTERNS = [(1, 1, 1, 1, 1), (0, 0, 0, 0, 0), (1, 0, 1, 0, 1)]
SWING_V = 0.3
PROGRAM_FILE = "program_{}.txt"
COLUMNS = 24
GRAY = [code ^ (code >> 1) for code in range(FULL_CODE + 1)]
RAMP = {"rise": 4, "fall": 1}
LOW_VOLTAGE_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
QUAD_DEVICE = "npn13g2v"
FFE_PORTS = ("q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n "
             + " ".join(f"code{tap}_0 code{tap}_1 code{tap}_2 code{tap}_3 sign{tap}" for tap in range(5))
             + " padp padn vcc vdd 0 vbn")


# netlist reading

def subcircuits(text):
    """Subcircuits of a SPICE text as {name: (ports, instance lines)}, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    found = {}
    current = None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            found[current][1].append(words)
    return found


def flatten(library, name, nets, path, devices=None):
    """Leaf devices under an instance of subcircuit name as (kind, path, [full net names])."""
    devices = [] if devices is None else devices
    ports, body = library[name]
    if len(ports) != len(nets):
        raise MeasurementError(f"{path} connects {len(nets)} nets to {name}'s {len(ports)} ports")
    mapping = dict(zip(ports, nets))
    for words in body:
        positional = [word for word in words[1:] if "=" not in word]
        kind, inner = positional[-1].lower(), positional[:-1]
        full = [mapping.get(net, net if net == "0" else f"{path}.{net}").lower() for net in inner]
        child = f"{path}.{words[0].lower()}"
        if kind in library:
            flatten(library, kind, full, child, devices)
        else:
            devices.append((kind, child, full))
    return devices


def ffe_devices(cell_netlist, ffe_text):
    library = subcircuits(Path(cell_netlist).read_text() + "\n" + ffe_text)
    if "ffe" not in library:
        raise MeasurementError("the FFE netlist holds no subcircuit ffe")
    return flatten(library, "ffe", FFE_PORTS.split(), "xffe")


# figures

def tap_levels(points):
    """{(tap, sign, code): differential output less that at code 0} from the labelled sweep points."""
    levels = {}
    for key, voltages in points.items():
        if key[0] != "sweep":
            continue
        _, tap, sign, code = key
        if ("sweep", tap, sign, 0) not in points:
            raise MeasurementError(f"the sweep of tap {tap} sign {sign} has no point at code 0")
        zero = points[("sweep", tap, sign, 0)]
        levels[(tap, sign, code)] = (level(voltages, "padp") - level(voltages, "padn")
                                     - level(zero, "padp") + level(zero, "padn"))
    if not levels:
        raise MeasurementError("no sweep points were run")
    return levels


def direction(sign):
    return -1.0 if sign else 1.0


def main_is_dead(swings):
    """The main tap at full code gives no positive level, which leaves every span undefined."""
    key = (MAIN, 0, FULL_CODE)
    if key not in swings:
        raise MeasurementError("the main tap at full code was not swept")
    return swings[key] <= 0


def main_level(swings):
    if main_is_dead(swings):
        level = swings[(MAIN, 0, FULL_CODE)]
        raise MeasurementError(f"the main tap gives {level:.4g} V at full code, not a positive level")
    return swings[(MAIN, 0, FULL_CODE)]


def main_swing(points):
    """Differential swing of the main tap alone at full code, data 1 less data 0."""
    try:
        high, low = points[("main", 1)], points[("main", 0)]
    except KeyError:
        raise MeasurementError("the main tap's two data states were not both run") from None
    return (level(high, "padp") - level(high, "padn")) - (level(low, "padp") - level(low, "padn"))


def side_span(swings, sides=SIDES):
    """Smallest full-code side tap of either sign, signed by its intended direction, over the main tap."""
    main = main_level(swings)
    spans = []
    for tap in sides:
        for sign in (0, 1):
            if (tap, sign, FULL_CODE) not in swings:
                raise MeasurementError(f"tap {tap} sign {sign} was not swept at full code")
            spans.append(direction(sign) * swings[(tap, sign, FULL_CODE)] / main)
    return min(spans)


def worst_step(swings, sides=SIDES):
    """Smallest code-to-code step of every side tap and sign, in LSB of that tap's own full range."""
    worst = None
    for tap in sides:
        missing = [(sign, code) for sign in (0, 1) for code in range(FULL_CODE + 1) if (tap, sign, code) not in swings]
        if missing:
            raise MeasurementError(f"tap {tap} is missing codes {missing[:4]}")
        lsb = (swings[(tap, 0, FULL_CODE)] - swings[(tap, 1, FULL_CODE)]) / (2 * FULL_CODE)
        if lsb <= 0:
            raise MeasurementError(f"tap {tap} spans no positive range ({lsb:.4g} V an LSB)")
        for sign in (0, 1):
            for code in range(FULL_CODE):
                step = direction(sign) * (swings[(tap, sign, code + 1)] - swings[(tap, sign, code)]) / lsb
                worst = step if worst is None else min(worst, step)
    return worst


def quad_extremes(devices, points):
    """Most forward Vbc and highest Vce of any quad device over every point."""
    quads = [nets for kind, _, nets in devices if kind == QUAD_DEVICE]
    if not quads:
        raise MeasurementError("no quad devices found in the FFE netlist")
    vbc = vce = None
    for voltages in points.values():
        for collector, base, emitter, _ in quads:
            forward = level(voltages, base) - level(voltages, collector)
            across = level(voltages, collector) - level(voltages, emitter)
            vbc = forward if vbc is None else max(vbc, forward)
            vce = across if vce is None else max(vce, across)
    return vbc, vce


def low_voltage_extreme(devices, points, labels):
    """Largest voltage between any two terminals of any sg13_lv device, over the labelled points."""
    mos = [(path, nets) for kind, path, nets in devices if kind in LOW_VOLTAGE_DEVICES]
    if not mos:
        raise MeasurementError("no sg13_lv devices found in the FFE netlist")
    worst, where = None, None
    chosen = [voltages for key, voltages in points.items() if key[0] in labels]
    if not chosen:
        raise MeasurementError(f"no points labelled {labels}")
    for voltages in chosen:
        for path, nets in mos:
            values = [level(voltages, net) for net in nets]
            spread = max(values) - min(values)
            if worst is None or spread > worst:
                worst, where = spread, path
    return worst, where


def level(voltages, net):
    if net == "0":
        return 0.0
    if net not in voltages:
        raise MeasurementError(f"node {net} was not printed")
    return voltages[net]


# ngspice deck and output

def settings():
    """Every labelled state in run order, each as one (code, sign, data) per tap.

    Each side tap and sign runs its codes in Gray order so that one bit changes at a time.
    """
    quiet = [(0, 0, 1)] * 5
    found = []
    for tap in SIDES:
        for sign in (0, 1):
            for code in GRAY:
                state = list(quiet)
                state[tap] = (code, sign, 1)
                found.append((("sweep", tap, sign, code), state))
    for code in (0, FULL_CODE):
        state = list(quiet)
        state[MAIN] = (code, 0, 1)
        found.append((("sweep", MAIN, 0, code), state))
    for data in (1, 0):
        state = [(0, 0, data)] * 5
        state[MAIN] = (FULL_CODE, 0, data)
        found.append((("main", data), state))
    for label, codes in (("zero", [(0, 0)] * 5), ("operating", OPERATING), ("clamp", CLAMP)):
        for index, pattern in enumerate(PATTERNS if label != "clamp" else PATTERNS[:1]):
            found.append(((label, index), [(code, sign, data) for (code, sign), data in zip(codes, pattern)]))
    return found


def group(label):
    """The side-tap sweep points follow on from each other in one DC sweep; every other state is alone."""
    return ("sweep",) if label[0] == "sweep" and label[1] != MAIN else label


def source_levels(state, vdd, vcc):
    """Voltage of every driven source in one state, by source name."""
    values = {}
    for tap, (code, sign, data) in enumerate(state):
        for bit in range(4):
            values[f"code{tap}_{bit}"] = vdd * (code >> bit & 1)
        values[f"sign{tap}"] = vdd * sign
        values[f"data{tap}"] = vcc if data else vcc - SWING_V
    return values


def program(states, vdd, vcc):
    """Source voltages at each step, the step of each label, and the (first, last) steps of each DC sweep.

    Between side-tap sweep points a code or sign line that rises is ramped over RAMP["rise"] steps,
    because Newton iteration from the last point often fails on a whole 1.2 V step and ngspice then
    searches the operating point again from scratch, at about 50 times the cost of a plain step.
    Falling lines go in one step, since a ramped fall failed more often. A state alone that
    repeats a labelled state takes that state's step.
    """
    steps = []
    labels = {}
    starts = []
    seen = {}
    for label, state in states:
        target = source_levels(state, vdd, vcc)
        known = tuple(sorted(target.items()))
        if group(label) == label and known in seen:
            labels[label] = seen[known]
            continue
        if starts and starts[-1][0] == group(label):
            current = dict(steps[-1])
            changed = [name for name in target if target[name] != current[name]]
            changed.sort(key=lambda name: target[name] > current[name])
            for name in changed:
                kind = "rise" if target[name] > current[name] else "fall"
                start = current[name]
                for step in range(1, RAMP[kind] + 1):
                    current[name] = start + (target[name] - start) * step / RAMP[kind]
                    steps.append(dict(current))
        else:
            steps.append(target)
            starts.append((group(label), len(steps) - 1))
        labels[label] = seen[known] = len(steps) - 1
    firsts = [first for _, first in starts]
    return steps, labels, list(zip(firsts, [first - 1 for first in firsts[1:]] + [len(steps) - 1]))


def pwl_source(name, positive, negative, values):
    """A B source that follows values against the step number on node step, corners only."""
    corners = [index for index in range(len(values))
               if index in (0, len(values) - 1) or values[index] != values[index - 1]
               or values[index] != values[index + 1]]
    pairs = [f"{index},{values[index]:.6g}" for index in corners]
    lines = [f"{name} {positive} {negative} V=pwl(v(step),"]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + ", ".join(pairs[start:start + 8]) + ("," if start + 8 < len(pairs) else ")"))
    return lines


def probed_nets(devices):
    """The pads and every net of a quad or sg13_lv device."""
    probed = {net for kind, _, nets in devices if kind in (QUAD_DEVICE, *LOW_VOLTAGE_DEVICES) for net in nets}
    return sorted((probed | {"padp", "padn"}) - {"0"})


def output_files(devices, first):
    return [PROGRAM_FILE.format(f"{first}_{index}") for index in range(-(-len(probed_nets(devices)) // COLUMNS))]


def deck(corner, devices, steps, sweeps):
    """The side-tap sweep points in one DC sweep, then every other state in a sweep of its own one step."""
    nets = probed_nets(devices)
    lines = [f"* tap sweeps at {corner.name}"] + preamble(corner, ["ffe"])

    # supplies, bias and far-end load
    lines += ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Iref 0 iref 100u", "Xbias iref vbn vcc vdd 0 bias",
              "Rload padp padn 100"]

    # every code, sign and data level follows the step number
    lines.append("Vstep step 0 0")
    for tap in range(5):
        for bit in range(4):
            lines += pwl_source(f"Bc{tap}_{bit}", f"code{tap}_{bit}", "0",
                                [step[f"code{tap}_{bit}"] for step in steps])
        lines += pwl_source(f"Bs{tap}", f"sign{tap}", "0", [step[f"sign{tap}"] for step in steps])

        # data through 50 ohm at collector levels, the n side mirrored about vcc - swing/2
        data = [step[f"data{tap}"] for step in steps]
        lines += pwl_source(f"Bd{tap}p", f"src{tap}p", "0", data)
        lines += pwl_source(f"Bd{tap}n", f"src{tap}n", "0", [2 * corner.vcc - SWING_V - value for value in data])
        lines += [f"Rd{tap}p src{tap}p q{tap + 1}p 50", f"Rd{tap}n src{tap}n q{tap + 1}n 50"]
    lines.append(f"xffe {FFE_PORTS} ffe")

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # A point that Newton iteration misses is searched again from scratch. Skip the plain Newton try
    # there and take gmin down by 100 a step, which cut about a fifth of the CPU and moved no figure.
    control += ["option noopiter", "option gminfactor=100"]
    for first, last in sweeps:
        control += [f"echo taps: steps {first} to {last}", f"dc Vstep {first} {last} 1"]
        for name, start in zip(output_files(devices, first), range(0, len(nets), COLUMNS)):
            control.append(f"wrdata {name} " + " ".join(f"v({net})" for net in nets[start:start + COLUMNS]))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_program(paths):
    """{step: {net: volts}} from the wrdata files of the analyses, each with a single scale and vector names."""
    if not paths:
        raise MeasurementError("the sweep wrote no output files")
    rows = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"sweep output {path.name} is missing")
        text = path.read_text().split("\n")
        names = text[0].split()
        try:
            data = np.loadtxt(text[1:], ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path.name} is garbled: {error}") from None
        if data.shape[0] == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
            raise MeasurementError(f"{path.name} has no usable table")
        steps = np.round(data[:, 0]).astype(int)
        if np.any(np.abs(data[:, 0] - steps) > 1e-6) or np.any(np.diff(steps) != 1):
            raise MeasurementError(f"{path.name} does not hold whole consecutive steps")
        for index, name in enumerate(names[1:], start=1):
            match = re.fullmatch(r"v\((\S+)\)", name)
            if not match:
                raise MeasurementError(f"{path.name} has a column {name} that is no node voltage")
            for row, step in enumerate(steps):
                rows.setdefault(int(step), {})[match[1].lower()] = data[row, index]
    return rows


def labelled_points(rows, labels):
    """{label: {net: volts}} at the steps that carry a label."""
    points = {}
    for label, step in labels.items():
        if step not in rows:
            raise MeasurementError(f"step {step} of {label} was not run")
        points[label] = rows[step]
    for net in ("padp", "padn"):
        if any(net not in voltages for voltages in points.values()):
            raise MeasurementError(f"the sweep output has no column for {net}")
    return points


def main():
    corner = Corner()
    started = time.process_time()
    devices = ffe_devices(corner.netlist, (ROOT / "spice" / "ffe.spice").read_text())
    print(f"taps: {sum(kind in LOW_VOLTAGE_DEVICES for kind, _, _ in devices)} sg13_lv and "
          f"{sum(kind == QUAD_DEVICE for kind, _, _ in devices)} quad devices in the FFE", flush=True)
    steps, labels, sweeps = program(settings(), corner.vdd, corner.vcc)
    for stale in corner.folder.glob(PROGRAM_FILE.format("*")):
        stale.unlink()
    cpu = run(deck(corner, devices, steps, sweeps), corner.folder, "taps")

    # read the sweep and the operating points at their labelled steps
    files = [corner.folder / name for first, _ in sweeps for name in output_files(devices, first)]
    points = labelled_points(read_program(files), labels)
    levels = tap_levels(points)

    # judge spans, steps and junctions
    vbc, vce = quad_extremes(devices, points)
    low_voltage, device = low_voltage_extreme(devices, points, ("zero", "operating"))
    clamp_low_voltage, _ = low_voltage_extreme(devices, points, ("clamp",))
    emitters = {nets[2] for kind, _, nets in devices if kind == QUAD_DEVICE}
    on_emitters = [device for device in devices if device[0] in LOW_VOLTAGE_DEVICES and emitters & set(device[2])]
    emitter_low_voltage, _ = low_voltage_extreme(on_emitters, points, ("zero", "operating"))
    highest_emitter = max(level(voltages, net) for key, voltages in points.items()
                          if key[0] in ("zero", "operating") for net in emitters)
    print(f"taps: largest sg13_lv voltage on {device}", flush=True)
    print(f"main_swing_mvppd = {1000 * main_swing(points):.2f}")
    print(f"worst_step_lsb = {worst_step(levels):.4f}")

    # A dead main tap leaves the spans undefined, so they go unprinted and their rows fail.
    if main_is_dead(levels):
        print("taps: the main tap gives no positive level at full code, so no span is printed", flush=True)
    else:
        print(f"side_span = {side_span(levels):.4f}")
        for tap in SIDES:
            for sign in (0, 1):
                print(f"span_{TAPS[tap]}_{'minus' if sign else 'plus'} = "
                      f"{direction(sign) * levels[(tap, sign, FULL_CODE)] / main_level(levels):.4f}")
    print(f"quad_vbc_max = {vbc:.4f}")
    print(f"quad_vce_max = {vce:.4f}")
    print(f"lv_dc_max_v = {low_voltage:.4f}")
    print(f"lv_clamp_max_v = {clamp_low_voltage:.4f}")
    print(f"lv_emitter_max_v = {emitter_low_voltage:.4f}")
    print(f"emitter_max_v = {highest_emitter:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        sys.exit(1)
