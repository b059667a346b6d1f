"""IBIS tables of the output stage"""

import argparse
import csv
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches.return_loss import half_circuit_capacitance
from leodub.measure import MeasurementError, read_named_table
from leodub.model import FULL_CODE, MAIN
from leodub.spice import ROOT, Corner, SimulationError, preamble, pwl, run, spent

# IBIS columns: typ, min (slow and weak), max (fast and strong); C_comp alone is ordered by value
COLUMNS = {"typ": "tt", "min": "slow", "max": "fast"}
IBIS_FILE = ROOT / "ibis" / "leodub.ibs"
POINTS_FILE = ROOT / "ibis" / "leodub_points.csv"
TABLES_FILE = "ibis_tables.json"

# The voltage columns are shared by the three corners, so every grid spans the highest supply's ranges.
TABLE_VCC = 2.625

# The ground clamp bends at each corner's own VCC, so each one is a point of its grid, to keep a simulator's
# interpolation off the bend.
CORNER_VCC = (2.375, 2.5, 2.625)
SWEEP_LOW = -2.925
SWEEP_HIGH = 5.3
SWEEP_STEP = 0.025
SWEEP_START = 2.0

# bench drive and fixtures
DATA_SWING = 0.3
SOURCE_OHMS = 50
EDGE = 25e-12
FIXTURE_OHMS = 50
RISE_AT = 100e-12
WINDOW = 1.5e-9
CAP_FREQUENCY_HZ = 5e9

# The driver's high state may differ from its off state by this share of the pulldown at VCC over the pad's
# working range, from the clamp's 1.2 V drop less margin up to VCC, because the model holds no pullup.
PULLUP_RESIDUE_PCT = 1.0
WORKING_DROP = 1.5

# switching coefficient of a simulator's solve: its bounds, and its settled ends against 0 and 1
COEFFICIENT_LOW = -0.05
COEFFICIENT_HIGH = 1.2
END_TOLERANCE = 0.02

# points of the committed file that a new run is held to
CHECK_VOLTAGES = {"pulldown": (0.0, 1.0, 2.0, 3.0), "gnd_clamp": (-1.0, -0.8, 0.0, 1.0),
                  "power_clamp": (-1.0, -0.8, -0.5)}
CHECK_EVERY = 8


# table grids

def _steps(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + index * step, 6) for index in range(count + 1)]


def iv_grid(kind):
    """Voltage column of one I-V table (VCC-relative for the power clamp)."""
    knee = [-TABLE_VCC] + _steps(-2.5, -1.3, 0.1) + _steps(-1.25, 0.0, 0.05)
    if kind == "pulldown":
        return [-TABLE_VCC] + _steps(-2.5, 5.2, 0.1) + [2 * TABLE_VCC]
    if kind == "gnd_clamp":
        return sorted(set(knee + _steps(0.1, 2.6, 0.1) + list(CORNER_VCC) + [2.75, 3.5, 2 * TABLE_VCC]))
    if kind == "power_clamp":
        return knee + [0.25, 1.0, TABLE_VCC]
    raise MeasurementError(f"no I-V table named {kind}")


def wave_grid():
    """Time column of the waveforms, dense over the edge and sparse on the settling."""
    picoseconds = _steps(0, 60, 20)[:-1] + _steps(60, 260, 2.5) + _steps(300, round(WINDOW * 1e12), 100)
    return [point * 1e-12 for point in picoseconds]


IV_TABLES = ("pulldown", "gnd_clamp", "power_clamp")
WAVES = ("rising_vcc", "falling_vcc", "rising_gnd", "falling_gnd")


# decks

def code_lines(main_code):
    lines = []
    for tap in range(5):
        code = main_code if tap == MAIN else 0
        for bit in range(4):
            lines.append(f"Vc{tap}_{bit} code{tap}_{bit} 0 {{vdd*{(code >> bit) & 1}}}")
        lines.append(f"Vs{tap} sign{tap} 0 0")
    return lines


def ffe_lines(corner, main_drive):
    """Supplies, bias, static side-tap inputs and the FFE; main_drive gives the main tap's two source lines."""
    lines = preamble(corner, ["ffe"])
    lines += ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Iref 0 iref 100u", "Xbias iref vbn vcc vdd 0 bias"]
    for tap in range(5):
        if tap == MAIN:
            lines += main_drive
        else:
            lines += [f"Vd{tap}p src{tap}p 0 {{vcc}}", f"Vd{tap}n src{tap}n 0 {{vcc-{DATA_SWING}}}"]
        lines += [f"Rd{tap}p src{tap}p q{tap + 1}p {SOURCE_OHMS}", f"Rd{tap}n src{tap}n q{tap + 1}n {SOURCE_OHMS}"]
    ports = " ".join(f"q{tap}p q{tap}n" for tap in range(1, 6))
    codes = " ".join(f"code{tap}_0 code{tap}_1 code{tap}_2 code{tap}_3 sign{tap}" for tap in range(5))
    lines.append(f"xffe {ports} {codes} padp padn vcc vdd 0 vbn ffe")
    return lines


def main_static(data):
    high, low = ("{vcc}", f"{{vcc-{DATA_SWING}}}")
    positive, negative = (high, low) if data else (low, high)
    return [f"Vd{MAIN}p src{MAIN}p 0 {positive}", f"Vd{MAIN}n src{MAIN}n 0 {negative}"]


def set_main(corner, code, data):
    """Control lines that put the main tap at a code and a data state."""
    lines = [f"alter @vc{MAIN}_{bit}[dc] = {corner.vdd * ((code >> bit) & 1)}" for bit in range(4)]
    high, low = corner.vcc, corner.vcc - DATA_SWING
    positive, negative = (high, low) if data else (low, high)
    return lines + [f"alter @vd{MAIN}p[dc] = {positive}", f"alter @vd{MAIN}n[dc] = {negative}"]


# Data 1 on the main tap sends its current into padn, so padp is high.
STATES = {"off": (0, 1), "high": (FULL_CODE, 1), "low": (FULL_CODE, 0)}


def dc_deck(corner):
    lines = [f"* IBIS I-V sweeps at {corner.name}"] + ffe_lines(corner, main_static(1)) + code_lines(FULL_CODE)
    lines += ["* padp forced, padn left at its own state", "Vforce padp 0 0"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for state, (code, data) in STATES.items():
        control.append(f"echo ibis: sweeping padp with the driver {state}")
        control += set_main(corner, code, data)

        # An operating point with the pad far below ground fails at slow, so each sweep starts near the
        # pad's own level and runs out both ways.
        for direction, stop, step in (("down", SWEEP_LOW, -SWEEP_STEP), ("up", SWEEP_HIGH, SWEEP_STEP)):
            control += [f"dc Vforce {SWEEP_START} {stop} {step}", "let ipin = -i(vforce)",
                        f"wrdata iv_{state}_{direction}.txt ipin v(padn)"]
    control += ["rusage time", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def tran_deck(corner):
    high, low = corner.vcc, corner.vcc - DATA_SWING
    times = [0, RISE_AT - EDGE / 2, RISE_AT + EDGE / 2, RISE_AT + WINDOW - EDGE / 2, RISE_AT + WINDOW + EDGE / 2,
             2 * WINDOW + RISE_AT]
    positive = pwl(times, [low, low, high, high, low, low])
    negative = pwl(times, [high, high, low, low, high, high])
    drive = [f"Vd{MAIN}p src{MAIN}p 0 {positive}", f"Vd{MAIN}n src{MAIN}n 0 {negative}"]
    lines = [f"* IBIS waveforms at {corner.name}"] + ffe_lines(corner, drive) + code_lines(FULL_CODE)
    lines += ["* 50 ohm fixture on padp, padn left at its own state", f"Rfix padp fixture {FIXTURE_OHMS}",
              "Vfix fixture 0 {vcc}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    stop = RISE_AT + 2 * WINDOW
    for fixture, level in (("vcc", corner.vcc), ("gnd", 0.0)):
        control += [f"echo ibis: waveforms into {FIXTURE_OHMS} ohm to {fixture}", f"alter @vfix[dc] = {level}",
                    f"tran 1p {stop:.4e} 0 2p", f"wrdata wave_{fixture}.txt v(padp)"]
    control += ["rusage time", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def ac_deck(corner):
    """The return-loss bench's differential port at the reset codes, every tap at data 1."""
    lines = [f"* IBIS pad capacitance at {corner.name}"] + ffe_lines(corner, main_static(1)) + code_lines(FULL_CODE)
    lines += ["* 100 ohm differential port as two 50 ohm halves, centre tap at AC ground",
              "Rportp padp portp 50", "Rportn padn portn 50", "Vportp portp centre dc 0 ac 0.5",
              "Vportn centre portn dc 0 ac 0.5", "Ccentre centre 0 1m"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "echo ibis: differential impedance", "ac lin 21 4.5g 5.5g",
               "let zdd = (v(padp)-v(padn))/((v(portp)-v(padp)-v(portn)+v(padn))/100)", "wrdata ac_zdd.txt zdd",
               "rusage time", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# run output

def read_columns(path, names):
    """A wrdata file with one scale and vector names, checked for its columns, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"simulation output {path.name} is missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header[1:] != names:
        raise MeasurementError(f"{path.name} has columns {header}, not a scale and {names}")
    try:
        data = np.loadtxt(rows[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name} has no usable table")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_half(path):
    table = read_columns(path, ["ipin", "v(padn)"])
    return table[next(iter(table))], table["ipin"]


def read_sweep(down, up):
    """The two halves of one pad sweep, run outward from SWEEP_START, joined into one upward sweep."""
    low_voltage, low_current = read_half(down)
    high_voltage, high_current = read_half(up)
    for path, voltage in ((down, low_voltage), (up, high_voltage)):
        if abs(voltage[0] - SWEEP_START) > 1e-6:
            raise MeasurementError(f"{Path(path).name} starts at {voltage[0]:.4g} V, not {SWEEP_START} V")
    if abs(low_current[0] - high_current[0]) > 1e-6 * max(1e-3, abs(high_current[0])):
        raise MeasurementError(f"the two halves disagree at {SWEEP_START} V")
    voltage = np.concatenate((low_voltage[::-1], high_voltage[1:]))
    current = np.concatenate((low_current[::-1], high_current[1:]))
    if np.any(np.diff(voltage) <= 0):
        raise MeasurementError(f"{Path(down).name} and {Path(up).name} do not make one upward sweep")
    if voltage[0] > SWEEP_LOW + 1e-6 or voltage[-1] < SWEEP_HIGH - 1e-6:
        raise MeasurementError(f"the sweep stops short of {SWEEP_LOW} to {SWEEP_HIGH} V")
    return voltage, current


def read_wave(path):
    table = read_columns(path, ["v(padp)"])
    scale = table[next(iter(table))]

    # ngspice repeats time points at source breakpoints
    keep = np.append(np.diff(scale) > 0, True)
    return scale[keep], table["v(padp)"][keep]


def read_impedance(path):
    """Frequency and complex Zdd from the ac run."""
    table = read_named_table(path, ["frequency", "zdd", "zdd"], "ac run")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# measurements

def at(voltage, current, where):
    """Current at a voltage inside the sweep."""
    voltage = np.asarray(voltage, dtype=float)
    if not voltage[0] - 1e-9 <= where <= voltage[-1] + 1e-9:
        raise MeasurementError(f"{where} V is outside the sweep ({voltage[0]} to {voltage[-1]} V)")
    return float(np.interp(where, voltage, current))


def slope(voltage, current, low, high):
    """Least-squares conductance over a voltage window, in siemens."""
    voltage = np.asarray(voltage, dtype=float)
    inside = (voltage >= low) & (voltage <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {low} and {high} V")
    return float(np.polyfit(voltage[inside], np.asarray(current, dtype=float)[inside], 1)[0])


def crossing(time, value, level, rising):
    """First time the waveform passes a level in the given direction, linearly interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value >= level if rising else value <= level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if len(hits) == 0:
        raise MeasurementError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g} V")
    index = hits[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def edge_time(time, value, rising, low=0.2, high=0.8):
    """20-80 transition time between the first and last levels, the edge's direction checked."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 3 or time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("a waveform needs matching increasing times and values")
    start, end = value[0], value[-1]
    if (end > start) != rising or math.isclose(start, end, abs_tol=1e-6):
        raise MeasurementError(f"the waveform goes from {start:.4g} to {end:.4g} V, not a "
                               f"{'rising' if rising else 'falling'} edge")
    first = crossing(time, value, start + low * (end - start), rising)
    second = crossing(time, value, start + high * (end - start), rising)
    return second - first, abs(end - start) * (high - low)


def clamp_split(voltage, off, vcc):
    """Ground and power clamp currents from the driver-off sweep, split at the corner's own VCC.

    The ground clamp carries every current up to VCC and holds its value there above it, and the power clamp
    carries the rest above VCC, so the two add up to the off current everywhere and nothing is counted twice.
    """
    at_vcc = at(voltage, off, vcc)
    ground = np.where(voltage <= vcc, off, at_vcc)
    power = np.where(voltage >= vcc, off - at_vcc, 0.0)
    return ground, power


def iv_tables(voltage, currents, vcc):
    """The three IBIS I-V tables of one corner on their grids, as {kind: [current per grid point]}.

    The pulldown is the driver's total current less the clamps, so the tables add up to the total.
    """
    off, low = currents["off"], currents["low"]
    ground, power = clamp_split(voltage, off, vcc)
    tables = {}
    for kind in IV_TABLES:
        grid = np.array(iv_grid(kind))

        # the power clamp indexes the pad voltage VCC - V
        pad = vcc - grid if kind == "power_clamp" else grid
        curve = {"pulldown": low - off, "gnd_clamp": ground, "power_clamp": power}[kind]
        tables[kind] = [at(voltage, curve, point) for point in pad]
    return tables


def pullup_residue(voltage, currents, vcc):
    """Largest difference of the high state from the off state over the pad's working range, in % of the
    pulldown at VCC.

    The model is an open sink, so this difference is left out of it.
    """
    voltage = np.asarray(voltage, dtype=float)
    working = (voltage >= vcc - WORKING_DROP - 1e-9) & (voltage <= vcc + 1e-9)
    if np.count_nonzero(working) < 2:
        raise MeasurementError(f"the sweep holds no pad voltages from {vcc - WORKING_DROP:.3g} to {vcc:.3g} V")
    residue = np.abs(currents["high"] - currents["off"])[working].max()
    share = 100 * residue / pulldown_at(voltage, currents, vcc)
    if share > PULLUP_RESIDUE_PCT:
        raise MeasurementError(f"the driver's high state adds {1e6 * residue:.4g} uA ({share:.3g} % of the "
                               f"pulldown) to the pad, too much for a model with no pullup")
    return share


def pulldown_at(voltage, currents, vcc):
    """Pulldown current at VCC, which must sink the tail current from the pad."""
    current = at(voltage, currents["low"] - currents["off"], vcc)
    if current <= 0:
        raise MeasurementError(f"the pulldown sinks {1000 * current:.3g} mA at VCC, so the pad is not held low")
    return current


def wave_table(time, value, start):
    """A waveform on the shared time grid, taken from start."""
    grid = np.array(wave_grid()) + start
    if grid[-1] > time[-1] + 1e-15:
        raise MeasurementError("the transient stops before the end of a waveform")
    return [float(v) for v in np.interp(grid, time, value)]


def c_comp_columns(records):
    """C_comp as IBIS orders it: typ from tt, min and max the smallest and largest of every column."""
    values = [records[column]["c_comp"] for column in COLUMNS]
    return [records["typ"]["c_comp"], min(values), max(values)]


# a simulator's switching solve

def table_at(rows, column, where):
    """Current of one column of an I-V table at the given table voltages, inside the table."""
    rows = np.asarray(rows, dtype=float)
    where = np.asarray(where, dtype=float)
    if where.min() < rows[0, 0] - 1e-9 or where.max() > rows[-1, 0] + 1e-9:
        raise MeasurementError("a waveform leaves the voltage range of an I-V table")
    return np.interp(where, rows[:, 0], rows[:, 1 + column])


def pulldown_coefficient(sections, kind, column, c_comp):
    """The pulldown's switching coefficient over one waveform, as a simulator solves an open sink.

    The fixture's current into the pin is Kd times the pulldown plus both clamps and C_comp's current at the
    waveform's voltage, so Kd is one unknown at each time point. Returns the coefficient and the smallest
    pulldown met over the waveform, which sets how well the solve is conditioned.
    """
    rows = np.asarray(sections[kind], dtype=float)
    time, pad = rows[:, 0], rows[:, 1 + column]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"the {kind} waveform has no increasing time column")
    fixture = sections[f"{kind}_fixture"]
    vcc = sections["vcc"][column]
    into_pin = (fixture["volts"][column] - pad) / fixture["ohms"]
    clamps = table_at(sections["gnd_clamp"], column, pad) + table_at(sections["power_clamp"], column, vcc - pad)
    pulldown = table_at(sections["pulldown"], column, pad)
    smallest = np.abs(pulldown).min()
    if smallest <= 0:
        raise MeasurementError(f"the pulldown carries no current on the {kind} waveform, so no solve exists")
    return (into_pin - clamps - c_comp * np.gradient(pad, time)) / pulldown, smallest


def check_switching(sections):
    """Pulldown coefficients of every waveform and column, held to their bounds and settled ends.

    C_comp's columns are ordered by value, so each corner's waveforms are solved with every C_comp of the
    file. Returns the lowest and highest coefficient and the smallest pulldown met, as a share of the pulldown
    at VCC.
    """
    lowest, highest, conditioning = np.inf, -np.inf, np.inf
    for column, name in enumerate(COLUMNS):
        scale = abs(table_at(sections["pulldown"], column, [sections["vcc"][column]])[0])
        for kind in WAVES:
            rising = kind.startswith("rising")
            for c_comp in sections["c_comp"]:
                coefficient, smallest = pulldown_coefficient(sections, kind, column, c_comp)
                start, end = (1.0, 0.0) if rising else (0.0, 1.0)
                if abs(coefficient[0] - start) > END_TOLERANCE or abs(coefficient[-1] - end) > END_TOLERANCE:
                    raise MeasurementError(f"the {name} {kind} waveform goes from a pulldown coefficient of "
                                           f"{coefficient[0]:.3g} to {coefficient[-1]:.3g}, not {start:g} to {end:g}, "
                                           "so it disagrees with the I-V tables")
                if coefficient.min() < COEFFICIENT_LOW or coefficient.max() > COEFFICIENT_HIGH:
                    raise MeasurementError(f"the {name} {kind} waveform needs a pulldown coefficient from "
                                           f"{coefficient.min():.3g} to {coefficient.max():.3g}, outside 0 to "
                                           f"{COEFFICIENT_HIGH}")
                lowest = min(lowest, coefficient.min())
                highest = max(highest, coefficient.max())
                conditioning = min(conditioning, smallest / scale)
    return lowest, highest, conditioning


# the committed file

def read_ibs(path):
    """Columns of the model's tables and scalars in an IBIS file written by write_ibs.

    Returns {keyword: rows}, a row being [x, typ, min, max], plus "c_comp" (typ, min and max by value),
    "c_comp_corners" (tt, slow and fast), "ramp", "vcc" and each waveform's fixture.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no IBIS file at {path}")
    sections, current, in_model = {}, None, False
    wanted = {"[pulldown]": "pulldown", "[gnd clamp]": "gnd_clamp", "[power clamp]": "power_clamp"}
    waves = {"rising": 0, "falling": 0}
    text_all = path.read_text()
    found = re.search(r"^C_comp at each corner: tt (\S+) fF, slow (\S+) fF, fast (\S+) fF\.$", text_all, re.MULTILINE)
    if not found:
        raise MeasurementError(f"{path.name} does not give C_comp at each corner in its notes")
    sections["c_comp_corners"] = [number(word) * 1e-15 for word in found.groups()]
    for line in text_all.splitlines():
        text = line.split("|", 1)[0].strip()
        if not text:
            continue
        if text.lower().startswith("[model]"):
            in_model = True
        if text.lower().startswith("[voltage range]"):
            sections["vcc"] = [number(word) for word in text.split()[2:5]]
            continue
        if text.startswith("["):
            keyword = text.lower()
            current = wanted.get(keyword)
            for edge in waves:
                if keyword == f"[{edge} waveform]":
                    current = f"{edge}_{'vcc' if waves[edge] == 0 else 'gnd'}"
                    waves[edge] += 1
            if current:
                sections[current] = []
            continue
        words = text.split()
        if words[0] == "Model_type":
            sections["model_type"] = words[1] if len(words) > 1 else ""
        if current in WAVES and "=" in text:
            fixture = sections.setdefault(f"{current}_fixture", {"volts": [None] * 3})
            key, value = (part.strip() for part in text.split("=", 1))
            places = {"V_fixture": 0, "V_fixture_min": 1, "V_fixture_max": 2}
            if key == "R_fixture":
                fixture["ohms"] = number(value)
            elif key in places:
                fixture["volts"][places[key]] = number(value)
            continue
        if words[0] == "C_comp" and in_model:
            sections["c_comp"] = [number(word) for word in words[1:4]]
        elif words[0].startswith("dV/dt_r"):
            sections["ramp"] = [ratio(word) for word in words[1:4]]
        elif current and "=" not in text:
            if len(words) != 4:
                raise MeasurementError(f"{path.name}: a row of {current} has {len(words)} columns: {text}")
            sections[current].append([number(word) for word in words])
    missing = [kind for kind in IV_TABLES + WAVES + ("c_comp", "ramp", "vcc") if not sections.get(kind)]
    missing += [f"{kind} fixture" for kind in WAVES if "ohms" not in sections.get(f"{kind}_fixture", {})
                or None in sections[f"{kind}_fixture"]["volts"]]
    if missing:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing)}")
    if len(sections["c_comp"]) != 3 or len(sections["vcc"]) != 3:
        raise MeasurementError(f"{path.name} has no typ, min and max C_comp and voltage range")
    corners = sections["c_comp_corners"]
    if not np.allclose(sections["c_comp"], [corners[0], min(corners), max(corners)], rtol=2e-3, atol=0):
        raise MeasurementError(f"{path.name} orders C_comp {sections['c_comp']} other than typ, smallest and "
                               f"largest of its corners {corners}")
    return sections


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(word):
    try:
        return float(word)
    except ValueError:
        pass
    stripped = word.rstrip("AVFsFHohm")
    try:
        if stripped and stripped[-1] in SUFFIXES:
            return float(stripped[:-1]) * SUFFIXES[stripped[-1]]
        return float(stripped)
    except ValueError:
        raise MeasurementError(f"unreadable number {word}") from None


def ratio(word):
    parts = word.split("/")
    if len(parts) != 2:
        raise MeasurementError(f"unreadable ramp {word}")
    return number(parts[0]) / number(parts[1])


def deviation_pct(tables, committed, column):
    """Largest deviation of a run's tables from one column of the committed file, at the fixed points.

    Currents count against the larger of the committed current and the pulldown at the table supply, waveforms
    against their own swing, C_comp (the corner's own, from the notes) and ramp against themselves.
    """
    index = 1 + list(COLUMNS).index(column)
    scale = abs(np.interp(TABLE_VCC, [row[0] for row in committed["pulldown"]],
                          [row[index] for row in committed["pulldown"]]))
    if scale <= 0:
        raise MeasurementError("the committed pulldown carries no current")
    worst = 0.0
    for kind, points in CHECK_VOLTAGES.items():
        rows = committed[kind]
        grid = iv_grid(kind)
        if [round(row[0], 6) for row in rows] != grid:
            raise MeasurementError(f"the committed {kind} table is not on this bench's grid")
        for point in points:
            row = grid.index(point)
            expected, found = rows[row][index], tables[kind][row]
            worst = max(worst, 100 * abs(found - expected) / max(abs(expected), scale))
    grid = wave_grid()
    for kind in WAVES:
        rows = committed[kind]
        if len(rows) != len(grid) or any(abs(row[0] - point) > 1e-15 for row, point in zip(rows, grid)):
            raise MeasurementError(f"the committed {kind} waveform is not on this bench's grid")
        swing = abs(rows[-1][index] - rows[0][index])
        if swing <= 0:
            raise MeasurementError(f"the committed {kind} waveform does not move")
        for row in range(0, len(grid), CHECK_EVERY):
            worst = max(worst, 100 * abs(tables[kind][row] - rows[row][index]) / swing)
    for key, expected in (("c_comp", committed["c_comp_corners"][index - 1]),
                          ("ramp_rise", committed["ramp"][index - 1])):
        if expected <= 0:
            raise MeasurementError(f"the committed {key} is {expected:.4g}, not a positive value")
        worst = max(worst, 100 * abs(tables[key] / expected - 1))
    return worst


# bench

def simulate(corner):
    """Every table of one corner from its three runs."""
    run(dc_deck(corner), corner.folder, "ibis_dc")
    currents = {}
    for state in STATES:
        voltage, currents[state] = read_sweep(corner.folder / f"iv_{state}_down.txt",
                                              corner.folder / f"iv_{state}_up.txt")
    tables = iv_tables(voltage, currents, corner.vcc)
    pulldown_at_vcc = pulldown_at(voltage, currents, corner.vcc)
    residue = pullup_residue(voltage, currents, corner.vcc)

    run(tran_deck(corner), corner.folder, "ibis_tran")
    waves = {}
    for fixture in ("vcc", "gnd"):
        time_points, value = read_wave(corner.folder / f"wave_{fixture}.txt")
        waves[f"rising_{fixture}"] = wave_table(time_points, value, 0.0)
        waves[f"falling_{fixture}"] = wave_table(time_points, value, WINDOW)
        if fixture == "vcc":
            first = time_points <= WINDOW
            rise, rise_volts = edge_time(time_points[first], value[first], True)
            fall, fall_volts = edge_time(time_points[~first], value[~first], False)

    run(ac_deck(corner), corner.folder, "ibis_ac")
    frequency, zdd = read_impedance(corner.folder / "ac_zdd.txt")
    c_comp = half_circuit_capacitance(frequency, zdd, CAP_FREQUENCY_HZ)

    record = {"corner": corner.name, "vcc": corner.vcc, "temp": corner.temp, "c_comp": c_comp,
              "ramp_rise": rise_volts / rise, "ramp_fall": fall_volts / fall, "rise_volts": rise_volts,
              "rise_s": rise, "fall_volts": fall_volts, "fall_s": fall, "pulldown_at_vcc": pulldown_at_vcc,
              "pullup_residue_pct": residue, **tables, **waves}

    # raw sweep values at the points the generator records
    record["raw"] = {f"{kind}@{point}": raw_point(voltage, currents, corner.vcc, kind, point)
                     for kind, points in CHECK_VOLTAGES.items() for point in points}
    return record


def raw_point(voltage, currents, vcc, kind, point):
    """A table value taken straight from the sweep, without the grid."""
    pad = vcc - point if kind == "power_clamp" else point
    row = int(np.argmin(np.abs(voltage - pad)))
    if abs(voltage[row] - pad) > 1e-6:
        raise MeasurementError(f"{pad} V is not a sweep point")
    off = currents["off"][row]
    if kind == "pulldown":
        return float(currents["low"][row] - off)
    clamp_vcc = currents["off"][int(np.argmin(np.abs(voltage - vcc)))]
    if kind == "gnd_clamp":
        return float(off if pad <= vcc else clamp_vcc)
    return float(off - clamp_vcc if pad >= vcc else 0.0)


def column_of(corner_name):
    for column, name in COLUMNS.items():
        if name == corner_name:
            return column
    raise MeasurementError(f"corner {corner_name} has no IBIS column (typ = tt, min = slow, max = fast)")


def bench():
    corner = Corner()
    started = time.process_time()
    column = column_of(corner.name)
    record = simulate(corner)
    (corner.folder / TABLES_FILE).write_text(json.dumps(record))
    print(f"ibis: tables written to {corner.folder / TABLES_FILE}", flush=True)
    print(f"pulldown_ma_at_vcc = {1000 * record['pulldown_at_vcc']:.4f}")
    print(f"pullup_residue_pct = {record['pullup_residue_pct']:.4f}")
    print(f"c_comp_ff = {1e15 * record['c_comp']:.2f}")
    print(f"rise_ps = {1e12 * record['rise_s']:.2f}")
    print(f"fall_ps = {1e12 * record['fall_s']:.2f}")

    print(f"cpu_s = {time.process_time() - started + spent['cpu']:.1f}")

    # hold the committed file to this run
    error = deviation_pct(record, read_ibs(IBIS_FILE), column)
    print(f"ibis_error_pct = {error:.3f}")


# generator

def load_runs(pattern):
    """The three corners' records from run folders named by pattern with {corner}."""
    records = {}
    for column, corner in COLUMNS.items():
        path = Path(pattern.format(corner=corner)) / TABLES_FILE
        if not path.is_file():
            raise MeasurementError(f"no tables for {corner} at {path}")
        try:
            record = json.loads(path.read_text())
        except ValueError as error:
            raise MeasurementError(f"{path} is garbled: {error}") from None
        if record.get("corner") != corner:
            raise MeasurementError(f"{path} holds corner {record.get('corner')}, not {corner}")
        for kind in IV_TABLES:
            if len(record.get(kind, ())) != len(iv_grid(kind)):
                raise MeasurementError(f"{path} has no complete {kind} table")
        for kind in WAVES:
            if len(record.get(kind, ())) != len(wave_grid()):
                raise MeasurementError(f"{path} has no complete {kind} waveform")
        records[column] = record
    return records


def triple(records, key, scale=1.0, form="{:.4g}"):
    return " ".join(form.format(records[column][key] * scale) for column in COLUMNS)


def write_ibs(records, path, pattern, file_name=None):
    typ, slow, fast = (records[column] for column in COLUMNS)
    lines = ["[IBIS Ver]      5.0", f"[File Name]     {file_name or Path(path).name}", "[File Rev]      1.0",
             "[Source]        Generated by 'make ibis' (python3 -m leodub.ibis write) from the ibis bench's",
             f"                runs at tt, slow and fast ({pattern}), simulated by ngspice on the",
             "                extracted out_stage with the schematic predrivers, tail DACs, bias and pad_esd.",
             "[Notes]",
             "Leodub transmitter output, one single-ended model for padp and padn. The model is the main",
             "tap at code 15 with every other tap at code 0 (the register block's reset codes). The side",
             "taps are applied by the AMI model in [Algorithmic Model]. The three files leodub.ibs,",
             "leodub_tx.so and leodub_tx.ami are delivered in one folder.",
             "",
             "The output is an open-collector CML pair with a 50 ohm load to VCC and ESD diodes on each pad,",
             "so the model is an Open_sink: the pad is pulled up by its load alone, and there is no pullup",
             "device and no [Pullup] table. The clamp tables are the pad current with the driver's current",
             "off (every tap at code 0), so they hold the load resistor, the ESD diodes and the idle quads.",
             "The ground clamp carries it up to the corner's own VCC and holds its value above, and the power",
             "clamp carries the rest above VCC. The pulldown (main tap current into this pad) is the total",
             "current less the clamps, so every current is counted once. With the main tap's current in the",
             "other pad, this pad's current differs from the clamps by at most "
             f"{max(r['pullup_residue_pct'] for r in records.values()):.2g} % of the",
             f"pulldown at pad voltages from VCC - {WORKING_DROP} V to VCC, and the model leaves that out.",
             "",
             "The min columns hold the slow corner (ss devices, wcs resistors, capacitors and HBTs, 105 C) and",
             "the max columns the fast corner (ff devices, bcs resistors, capacitors and HBTs, -20 C), as IBIS",
             "takes min as slow and weak and max as fast and strong. This holds for the I-V tables, the",
             "waveforms and their fixtures, the ramp, and the temperature and voltage ranges. C_comp alone is",
             "ordered by value, as IBIS orders it: its min and max are the smallest and largest figure of the",
             "three corners, whichever corner gave them.",
             "",
             "C_comp is the pad node's capacitance per side as the differential half-circuit sees it,",
             "Im(2/Zdd)/(2 pi f) at 5 GHz at the reset codes, as the return-loss bench measures it.",
             "C_comp at each corner: " + ", ".join(f"{corner} {1e15 * records[column]['c_comp']:.1f} fF"
                                                   for column, corner in COLUMNS.items()) + ".",
             "",
             "The waveforms start 100 ps before the predriver input's edge midpoint, the input switched",
             "through 50 ohm with 25 ps edges.",
             "",
             "[Component]     leodub", "[Manufacturer]  Leodub", "[Package]",
             "| bare die, no package parasitics", "| variable  typ  min  max",
             "R_pkg     0    NA   NA", "L_pkg     0    NA   NA", "C_pkg     0    NA   NA", "",
             "[Pin]  signal_name  model_name", "padp   padp         leodub_tx", "padn   padn         leodub_tx",
             "vcc    vcc          POWER", "vss    vss          GND", "",
             "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max", "padp        padn     0.1V   0ns"
             "         NA          NA", "",
             "[Model]  leodub_tx", "Model_type  Open_sink", "Polarity    Non-Inverting",
             "| variable  typ  min  max (C_comp by value)",
             "C_comp  " + " ".join(f"{1e15 * value:.1f}fF" for value in c_comp_columns(records)), "",
             f"[Temperature Range]  {triple(records, 'temp', 1, '{:.0f}')}",
             f"[Voltage Range]      {triple(records, 'vcc', 1, '{:.3f}V')}", ""]

    # I-V tables
    titles = {"pulldown": "[Pulldown]", "gnd_clamp": "[GND Clamp]", "power_clamp": "[POWER Clamp]"}
    for kind in IV_TABLES:
        reference = " (VCC - Vpad)" if kind == "power_clamp" else ""
        lines += [titles[kind], f"| voltage{reference}  I(typ)  I(min)  I(max)"]
        for row, point in enumerate(iv_grid(kind)):
            lines.append(f"{point:9.4f}  " + "  ".join(f"{records[column][kind][row]:12.5e}" for column in COLUMNS))
        lines.append("")

    # ramp and waveforms
    lines += ["[Ramp]", "| 20-80 % into 50 ohm to VCC", "| variable  typ  min  max",
              "dV/dt_r  " + "  ".join(f"{records[c]['rise_volts']:.5f}/{1e12 * records[c]['rise_s']:.3f}p"
                                      for c in COLUMNS),
              "dV/dt_f  " + "  ".join(f"{records[c]['fall_volts']:.5f}/{1e12 * records[c]['fall_s']:.3f}p"
                                      for c in COLUMNS),
              "R_load = 50", ""]
    for fixture, level in (("vcc", None), ("gnd", 0.0)):
        for edge in ("rising", "falling"):
            kind = f"{edge}_{fixture}"
            fixture_volts = [record["vcc"] if level is None else level for record in (typ, slow, fast)]
            lines += [f"[{edge.capitalize()} Waveform]", f"R_fixture = {FIXTURE_OHMS}",
                      f"V_fixture = {fixture_volts[0]:.3f}", f"V_fixture_min = {fixture_volts[1]:.3f}",
                      f"V_fixture_max = {fixture_volts[2]:.3f}", "| time  V(typ)  V(min)  V(max)"]
            for row, point in enumerate(wave_grid()):
                lines.append(f"{1e12 * point:8.2f}p  " + "  ".join(f"{records[column][kind][row]:.5f}"
                                                                   for column in COLUMNS))
            lines.append("")

    lines += ["[Algorithmic Model]", "Executable Linux_gcc_64 leodub_tx.so leodub_tx.ami",
              "[End Algorithmic Model]", "", "[End]"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_points(records, path, pattern):
    """The raw simulated values at the checked points, for the tests."""
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by 'make ibis' (python3 -m leodub.ibis write) from {pattern}\n")
        writer = csv.writer(stream)
        writer.writerow(["column", "table", "x", "value"])
        for column, record in records.items():
            for key, value in record["raw"].items():
                kind, point = key.split("@")
                writer.writerow([column, kind, point, f"{value:.6e}"])
            for kind in WAVES:
                for row in range(0, len(wave_grid()), CHECK_EVERY):
                    writer.writerow([column, kind, f"{wave_grid()[row]:.4e}", f"{record[kind][row]:.6e}"])
            writer.writerow([column, "c_comp", "", f"{record['c_comp']:.6e}"])


def generate(arguments):
    parser = argparse.ArgumentParser(description="Write the IBIS file from the ibis bench's three runs")
    parser.add_argument("runs", help="run folder pattern with {corner}")
    parser.add_argument("--out", default=str(IBIS_FILE))
    parser.add_argument("--points", default=str(POINTS_FILE))
    options = parser.parse_args(arguments)
    records = load_runs(options.runs)
    print(f"ibis: writing {options.out} from {options.runs}", flush=True)

    # check a new file before it replaces the old one
    out = Path(options.out)
    trial = out.with_name(out.name + ".new")
    write_ibs(records, trial, options.runs, out.name)
    try:
        lowest, highest, conditioning = check_switching(read_ibs(trial))
    except MeasurementError:
        trial.unlink()
        raise
    print(f"ibis: pulldown coefficient from {lowest:.3f} to {highest:.3f} over every waveform, the pulldown at "
          f"least {conditioning:.2f} of its value at VCC", flush=True)
    trial.replace(out)
    write_points(records, options.points, options.runs)
    print(f"ibis: wrote {options.out} and {options.points}", flush=True)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["write"]:
            generate(sys.argv[2:])
        else:
            bench()
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        sys.exit(1)
