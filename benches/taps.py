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
CLAMP = [(8, 0), (15, 0), (15, 0), (8, 0), (10, 0)]
PATTERNS = [(1, 1, 1, 1, 1), (0, 0, 0, 0, 0), (1, 0, 1, 0, 1)]
SWING_V = 0.3
POINTS_FILE = "points.txt"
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

def tap_levels(sweeps):
    """{(tap, sign, code): differential output less that at code 0} from the code sweeps."""
    levels = {}
    for (tap, sign), table in sweeps.items():
        codes = [int(round(code)) for code in table["code"]]
        if codes[0] != 0:
            raise MeasurementError(f"the sweep of tap {tap} sign {sign} does not start at code 0")
        output = table["padp"] - table["padn"]
        for code, value in zip(codes, output):
            levels[(tap, sign, code)] = value - output[0]
    return levels


def direction(sign):
    return -1.0 if sign else 1.0


def main_level(swings):
    key = (MAIN, 0, FULL_CODE)
    if key not in swings:
        raise MeasurementError("the main tap at full code was not swept")
    if swings[key] <= 0:
        raise MeasurementError(f"the main tap gives {swings[key]:.4g} V at full code, not a positive level")
    return swings[key]


def main_is_dead(swings):
    """The main tap at full code gives no positive level, which leaves every span undefined."""
    key = (MAIN, 0, FULL_CODE)
    if key not in swings:
        raise MeasurementError("the main tap at full code was not swept")
    return swings[key] <= 0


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


# ngspice deck and log

def code_source(tap, bit):
    """Code bit of a tap from its code voltage x (volts equal to the code), at the supply's level."""
    code = f"floor(v(x{tap})+1e-3)"
    return f"Bc{tap}_{bit} code{tap}_{bit} 0 V={{vdd}}*(floor({code}/{2 ** bit})-2*floor({code}/{2 ** (bit + 1)}))"


def set_codes(settings, vdd):
    lines = []
    for tap, (code, sign) in enumerate(settings):
        lines += [f"alter @vx{tap}[dc] = {code}", f"alter @vs{tap}[dc] = {vdd if sign else 0}"]
    return lines


def set_data(pattern, vcc):
    lines = []
    for tap, bit in enumerate(pattern):
        high, low = (vcc, vcc - SWING_V) if bit else (vcc - SWING_V, vcc)
        lines += [f"alter @vd{tap}p[dc] = {high}", f"alter @vd{tap}n[dc] = {low}"]
    return lines


def point_lines(label, index, nets):
    """An operating point whose node voltages go to their own file, clear of ngspice's notes on stderr."""
    lines = ["op", f"echo point {label} {index} >> {POINTS_FILE}"]
    for start in range(0, len(nets), 16):
        lines.append("print " + " ".join(f"v({net})" for net in nets[start:start + 16]) + f" >> {POINTS_FILE}")
    return lines


def sweep_file(tap, sign):
    return f"sweep_{tap}_{sign}.txt"


def deck(corner, devices):
    """Code sweeps of every tap and sign, then operating points for the main swing and the junctions."""
    quad_nets = sorted({net for kind, _, nets in devices if kind == QUAD_DEVICE for net in nets if net != "0"})
    mos_nets = sorted({net for kind, _, nets in devices if kind in LOW_VOLTAGE_DEVICES for net in nets if net != "0"})
    sweep_nets = ["padp", "padn"] + [net for net in quad_nets if net not in ("padp", "padn")]
    lines = [f"* tap sweeps at {corner.name}"] + preamble(corner, ["ffe"])

    # supplies, bias and far-end load
    lines += ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Iref 0 iref 100u", "Xbias iref vbn vcc vdd 0 bias",
              "Rload padp padn 100"]

    # data through 50 ohm at collector levels, static codes
    for tap in range(5):
        lines += [f"Vd{tap}p src{tap}p 0 {{vcc}}", f"Vd{tap}n src{tap}n 0 {{vcc-{SWING_V}}}",
                  f"Rd{tap}p src{tap}p q{tap + 1}p 50", f"Rd{tap}n src{tap}n q{tap + 1}n 50"]
        lines += [f"Vx{tap} x{tap} 0 0", f"Vs{tap} sign{tap} 0 0"] + [code_source(tap, bit) for bit in range(4)]
    lines.append(f"xffe {FFE_PORTS} ffe")

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # sweep each tap alone over both signs and every code, data held at 1
    for tap in range(5):
        control.append(f"echo taps: sweeping {TAPS[tap]}")
        for sign in ((0,) if tap == MAIN else (0, 1)):
            control += [f"alter @vs{tap}[dc] = {corner.vdd if sign else 0}",
                        f"dc Vx{tap} 0 {FULL_CODE} {FULL_CODE if tap == MAIN else 1}",
                        f"wrdata {sweep_file(tap, sign)} " + " ".join(f"v({net})" for net in sweep_nets),
                        f"alter @vs{tap}[dc] = 0"]

    # run the main tap alone at full code in both data states
    control.append("echo taps: main tap alone at full code")
    settings = [(0, 0)] * 5
    settings[MAIN] = (FULL_CODE, 0)
    control += set_codes(settings, corner.vdd)
    for data in (1, 0):
        control += set_data([data] * 5, corner.vcc) + point_lines("main", data, sweep_nets)

    # hold every tap at code 0, at the operating codes and at the clamp
    control.append("echo taps: junctions at code 0, operating codes and the clamp")
    for label, settings in (("zero", [(0, 0)] * 5), ("operating", OPERATING), ("clamp", CLAMP)):
        control += set_codes(settings, corner.vdd)
        for index, pattern in enumerate(PATTERNS if label != "clamp" else PATTERNS[:1]):
            control += set_data(pattern, corner.vcc)
            control += point_lines(label, index, sorted(set(sweep_nets + mos_nets)))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_sweep(path):
    """One code sweep written by wrdata with a single scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"sweep output {path.name} is missing")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    try:
        data = np.loadtxt(rows[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name} has no usable table")
    table = {"code": data[:, 0]}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((\S+)\)", name)
        table[(match[1] if match else name).lower()] = data[:, index]
    for net in ("padp", "padn"):
        if net not in table:
            raise MeasurementError(f"{path.name} has no column for {net}")
    return table


_POINT = re.compile(r"^point (\w+) (\d+)\s*$")
_VALUE = re.compile(r"^v\((\S+)\)\s*=\s*(\S+)\s*$")


def read_points(text):
    """{(label, index): {net: volts}} from the point markers and prints."""
    points = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        marker = _POINT.match(line)
        if marker:
            current = (marker[1], int(marker[2]))
            if current in points:
                raise MeasurementError(f"point {current} appears twice")
            points[current] = {}
            continue
        value = _VALUE.match(line)
        if value:
            if current is None:
                raise MeasurementError(f"a value comes before any point: {line}")
            try:
                points[current][value[1].lower()] = float(value[2])
            except ValueError:
                raise MeasurementError(f"unreadable value: {line}") from None
    if not points:
        raise MeasurementError("the log holds no points")
    empty = [key for key, voltages in points.items() if not voltages]
    if empty:
        raise MeasurementError(f"points without values: {empty[:3]}")
    return points


def sweep_points(sweeps):
    """Every sweep point as a dict of node voltages, for the junction extremes."""
    points = {}
    for (tap, sign), table in sweeps.items():
        for row, code in enumerate(table["code"]):
            points[("sweep", tap, sign, int(round(code)))] = {net: values[row] for net, values in table.items()
                                                             if net != "code"}
    return points


def main():
    corner = Corner()
    started = time.process_time()
    devices = ffe_devices(corner.netlist, (ROOT / "spice" / "ffe.spice").read_text())
    print(f"taps: {sum(kind in LOW_VOLTAGE_DEVICES for kind, _, _ in devices)} sg13_lv and "
          f"{sum(kind == QUAD_DEVICE for kind, _, _ in devices)} quad devices in the FFE", flush=True)
    (corner.folder / POINTS_FILE).unlink(missing_ok=True)
    cpu = run(deck(corner, devices), corner.folder, "taps")

    # read the sweeps and operating points
    sweeps = {(tap, sign): read_sweep(corner.folder / sweep_file(tap, sign))
              for tap in range(5) for sign in ((0,) if tap == MAIN else (0, 1))}
    if not (corner.folder / POINTS_FILE).is_file():
        raise MeasurementError(f"{POINTS_FILE} was not written")
    points = read_points((corner.folder / POINTS_FILE).read_text(errors="replace"))
    levels = tap_levels(sweeps)

    # judge spans, steps and junctions
    vbc, vce = quad_extremes(devices, {**points, **sweep_points(sweeps)})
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
