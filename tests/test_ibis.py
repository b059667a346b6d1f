"""IBIS bench and file tests"""

import csv
import json
import math

import numpy as np
import pytest

from leodub import ibis
from leodub.measure import MeasurementError

VCC = 2.5
LOAD_OHMS = 50.0
TAIL_AMPS = 0.010


# synthetic runs

def sweep_voltage():
    count = int(round((ibis.SWEEP_HIGH - ibis.SWEEP_LOW) / ibis.SWEEP_STEP))
    return np.round(ibis.SWEEP_LOW + ibis.SWEEP_STEP * np.arange(count + 1), 6)


def resistor_currents(vcc=VCC):
    """A 50 ohm load to VCC, and a 10 mA sink into the pad when it is low."""
    voltage = sweep_voltage()
    off = (voltage - vcc) / LOAD_OHMS
    return voltage, {"off": off, "high": off.copy(), "low": off + TAIL_AMPS}


def rc_step(tau, rising=True, stop_taus=12, count=4000, low=2.2, high=2.5):
    time = np.linspace(0, stop_taus * tau, count)
    share = 1 - np.exp(-time / tau)
    value = low + (high - low) * share if rising else high - (high - low) * share
    return time, value


SWITCH_TAU = 15e-12


def switching(time, rising):
    """The pulldown's share of its current while the driver switches 130 ps into the waveform."""
    on = (1 - np.tanh((np.asarray(time) - 130e-12) / SWITCH_TAU)) / 2
    return on if rising else 1 - on


def pad_waveform(rising, fixture_volts, vcc, scale, c_comp, step=0.05e-12):
    """The pad of a load of 50/scale ohm to VCC and a pulldown of scale x 10 mA into a 50 ohm fixture.

    C_comp dV/dt = (Vfix - V)/Rfix - Kd Ipd - (V - VCC)/Rload, integrated on a fine grid from DC.
    """
    load = LOAD_OHMS / scale
    fine = np.arange(0, ibis.WINDOW + 1e-12, step)
    share = switching(fine, rising)
    pad = np.empty_like(fine)
    pad[0] = (fixture_volts / LOAD_OHMS + vcc / load - share[0] * scale * TAIL_AMPS) / (1 / LOAD_OHMS + 1 / load)
    for index in range(1, len(fine)):
        current = ((fixture_volts - pad[index - 1]) / LOAD_OHMS - share[index - 1] * scale * TAIL_AMPS
                   - (pad[index - 1] - vcc) / load)
        pad[index] = pad[index - 1] + step * current / c_comp
    return [float(value) for value in np.interp(ibis.wave_grid(), fine, pad)]


def record(corner="tt", vcc=VCC, scale=1.0, c_comp=600e-15):
    voltage, currents = resistor_currents(vcc)
    currents = {state: scale * values for state, values in currents.items()}
    tables = ibis.iv_tables(voltage, currents, vcc)
    grid = np.array(ibis.wave_grid())
    waves = {f"{edge}_{fixture}": pad_waveform(edge == "rising", level, vcc, scale, c_comp)
             for edge in ("rising", "falling") for fixture, level in (("vcc", vcc), ("gnd", 0.0))}
    rise, rise_volts = ibis.edge_time(grid, waves["rising_vcc"], True)
    fall, fall_volts = ibis.edge_time(grid, waves["falling_vcc"], False)
    return {"corner": corner, "vcc": vcc, "temp": 27.0, "c_comp": c_comp, "ramp_rise": rise_volts / rise,
            "ramp_fall": fall_volts / fall, "rise_volts": rise_volts, "rise_s": rise, "fall_volts": fall_volts,
            "fall_s": fall, "pulldown_at_vcc": scale * TAIL_AMPS, "pullup_residue_pct": 0.0, **tables, **waves,
            "raw": {f"{kind}@{point}": ibis.raw_point(voltage, currents, vcc, kind, point)
                    for kind, points in ibis.CHECK_VOLTAGES.items() for point in points}}


def write_runs(folder, records):
    for corner, data in records.items():
        run = folder / corner
        run.mkdir(parents=True)
        (run / ibis.TABLES_FILE).write_text(json.dumps(data))
    return str(folder / "{corner}")


@pytest.fixture
def generated(tmp_path):
    print("writing an IBIS file from three synthetic corners")
    records = {"tt": record("tt", 2.5), "slow": record("slow", 2.375, 0.8, 650e-15),
               "fast": record("fast", 2.625, 1.2, 560e-15)}
    pattern = write_runs(tmp_path / "runs", records)
    out = tmp_path / "leodub.ibs"
    ibis.generate([pattern, "--out", str(out), "--points", str(tmp_path / "points.csv")])
    return records, out


# measurement helpers

def test_resistor_gives_its_slope():
    print("checking the conductance of a 50 ohm sweep")
    voltage = sweep_voltage()
    current = (voltage - VCC) / LOAD_OHMS
    assert ibis.slope(voltage, current, 0.0, 2.0) == pytest.approx(1 / LOAD_OHMS, rel=1e-9)
    assert ibis.at(voltage, current, 0.0) == pytest.approx(-VCC / LOAD_OHMS, rel=1e-9)
    with pytest.raises(MeasurementError):
        ibis.at(voltage, current, 9.0)


def test_resistor_lands_in_the_clamps():
    print("checking that a load to VCC goes to the clamps and the tail to the pulldown")
    voltage, currents = resistor_currents()
    tables = ibis.iv_tables(voltage, currents, VCC)
    assert set(tables) == {"pulldown", "gnd_clamp", "power_clamp"}
    assert np.allclose(tables["pulldown"], TAIL_AMPS)
    ground = dict(zip(ibis.iv_grid("gnd_clamp"), tables["gnd_clamp"]))
    power = dict(zip(ibis.iv_grid("power_clamp"), tables["power_clamp"]))
    assert ground[0.0] == pytest.approx(-VCC / LOAD_OHMS)
    assert ground[3.5] == pytest.approx(0.0, abs=1e-12)
    assert power[-1.0] == pytest.approx(1.0 / LOAD_OHMS)
    assert power[1.0] == 0.0


@pytest.mark.parametrize("vcc", [2.375, 2.5, 2.625])
def test_ground_clamp_holds_its_bend_at_every_corner(vcc):
    print(f"checking that the ground clamp's grid meets its bend at VCC {vcc} V")
    voltage, currents = resistor_currents(vcc)
    tables = ibis.iv_tables(voltage, currents, vcc)
    grid = ibis.iv_grid("gnd_clamp")
    rows = [[point, value, value, value] for point, value in zip(grid, tables["gnd_clamp"])]
    assert ibis.table_at(rows, 0, [vcc])[0] == pytest.approx(0.0, abs=1e-9)
    assert ibis.table_at(rows, 0, [vcc - 0.025])[0] == pytest.approx(-0.025 / LOAD_OHMS, rel=1e-6)


def test_clamps_add_up_to_the_off_current():
    print("checking that the clamp split counts every current once")
    voltage = sweep_voltage()
    off = (voltage - VCC) / LOAD_OHMS + 1e-3 * np.exp(np.clip(voltage - VCC - 0.7, None, 3) / 0.1)
    ground, power = ibis.clamp_split(voltage, off, VCC)
    assert np.allclose(ground + power, off)
    assert np.all(power[voltage < VCC] == 0)
    assert np.allclose(ground[voltage > VCC], ibis.at(voltage, off, VCC))


def test_rc_step_rise_time():
    print("checking the 20-80 time of an RC step against tau ln 4")
    tau = 20e-12
    time, value = rc_step(tau)
    rise, volts = ibis.edge_time(time, value, True)
    assert rise == pytest.approx(tau * math.log(4), rel=0.05)
    assert volts == pytest.approx(0.6 * 0.3, rel=0.01)
    time, value = rc_step(tau, rising=False)
    fall, _ = ibis.edge_time(time, value, False)
    assert fall == pytest.approx(tau * math.log(4), rel=0.05)


def test_rc_step_tells_the_two_time_constants_apart():
    print("checking that a doubled time constant doubles the rise time")
    fast, _ = ibis.edge_time(*rc_step(10e-12), True)
    slow, _ = ibis.edge_time(*rc_step(20e-12), True)
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_swapped_edge_fails():
    print("checking that a falling edge read as rising fails")
    time, value = rc_step(20e-12, rising=False)
    with pytest.raises(MeasurementError):
        ibis.edge_time(time, value, True)
    time, value = rc_step(20e-12, rising=True)
    with pytest.raises(MeasurementError):
        ibis.edge_time(time, value, False)


def test_flat_waveform_fails():
    print("checking that a waveform that does not move fails")
    with pytest.raises(MeasurementError):
        ibis.edge_time(np.linspace(0, 1e-9, 50), np.full(50, 2.5), True)


def test_swapped_states_and_sign_fail():
    print("checking that a pulldown with its states swapped or its sign flipped fails")
    voltage, currents = resistor_currents()
    assert ibis.pulldown_at(voltage, currents, VCC) == pytest.approx(TAIL_AMPS)
    swapped = dict(currents, low=currents["high"], high=currents["low"])
    with pytest.raises(MeasurementError):
        ibis.pulldown_at(voltage, swapped, VCC)
    flipped = {state: -values for state, values in currents.items()}
    with pytest.raises(MeasurementError):
        ibis.pulldown_at(voltage, flipped, VCC)


def test_pullup_residue_over_the_working_range():
    print("checking the high state's extra current against the pulldown, inside and outside the working range")
    voltage, currents = resistor_currents()
    working = (voltage >= VCC - ibis.WORKING_DROP) & (voltage <= VCC)
    small = dict(currents, high=currents["off"] + np.where(working, 20e-6, 0.0))
    assert ibis.pullup_residue(voltage, small, VCC) == pytest.approx(0.2, rel=1e-6)
    below_ground = dict(currents, high=currents["off"] + np.where(voltage < 0, 5e-3, 0.0))
    assert ibis.pullup_residue(voltage, below_ground, VCC) == pytest.approx(0.0, abs=1e-9)
    large = dict(currents, high=currents["off"] + np.where(working, 150e-6, 0.0))
    with pytest.raises(MeasurementError):
        ibis.pullup_residue(voltage, large, VCC)
    with pytest.raises(MeasurementError):
        ibis.pullup_residue(voltage[voltage < 0], {key: value[voltage < 0] for key, value in currents.items()}, VCC)


def write_zdd(path, capacitance, resistance=None, frequency=np.linspace(4.5e9, 5.5e9, 21)):
    side = 2j * math.pi * frequency * capacitance + (0 if resistance is None else 1 / resistance)
    zdd = 2 / side
    rows = ["frequency zdd zdd"] + [f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(frequency, zdd)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("resistance", [None, 50.0])
def test_c_comp_is_the_half_circuit_at_5_ghz(tmp_path, resistance):
    print(f"checking C_comp of 480 fF a side with {resistance} ohm beside it from a written ac run")
    write_zdd(tmp_path / "ac_zdd.txt", 480e-15, resistance)
    frequency, zdd = ibis.read_impedance(tmp_path / "ac_zdd.txt")
    assert ibis.half_circuit_capacitance(frequency, zdd, ibis.CAP_FREQUENCY_HZ) == pytest.approx(480e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("corners", [(600e-15, 500e-15, 700e-15), (600e-15, 700e-15, 500e-15),
                                     (700e-15, 600e-15, 500e-15)])
def test_c_comp_columns_are_ordered_by_value(corners):
    print(f"checking C_comp's columns for tt, slow and fast at {[round(c * 1e15) for c in corners]} fF")
    records = {column: {"c_comp": value} for column, value in zip(ibis.COLUMNS, corners)}
    assert ibis.c_comp_columns(records) == [corners[0], min(corners), max(corners)]


# run files

def write_halves(folder, current=lambda v: v / 50):
    """A sweep written as ngspice writes it, from SWEEP_START down and up."""
    paths = []
    for direction, stop, step in (("down", ibis.SWEEP_LOW, -ibis.SWEEP_STEP),
                                  ("up", ibis.SWEEP_HIGH, ibis.SWEEP_STEP)):
        count = int(round((stop - ibis.SWEEP_START) / step))
        voltage = ibis.SWEEP_START + step * np.arange(count + 1)
        rows = ["v-sweep ipin v(padn)"] + [f" {v:.6e} {current(v):.6e} 2.0" for v in voltage]
        path = folder / f"iv_off_{direction}.txt"
        path.write_text("\n".join(rows) + "\n")
        paths.append(path)
    return paths


def test_sweep_halves_join(tmp_path):
    print("joining the two halves of a written sweep")
    voltage, current = ibis.read_sweep(*write_halves(tmp_path))
    assert voltage[0] == pytest.approx(ibis.SWEEP_LOW) and voltage[-1] == pytest.approx(ibis.SWEEP_HIGH)
    assert np.all(np.diff(voltage) > 0)
    assert np.allclose(current, voltage / 50, atol=1e-9)
    assert ibis.at(voltage, current, -1.0) == pytest.approx(-0.02, rel=1e-6)


def test_swapped_halves_fail(tmp_path):
    print("checking that halves given in the wrong order fail")
    down, up = write_halves(tmp_path)
    with pytest.raises(MeasurementError):
        ibis.read_sweep(up, down)


def test_missing_sweep_fails(tmp_path):
    print("checking that a missing half of a sweep fails")
    down, up = write_halves(tmp_path)
    up.unlink()
    with pytest.raises(MeasurementError):
        ibis.read_sweep(down, up)


def test_garbled_sweep_fails(tmp_path):
    print("checking that a garbled, short or headless sweep fails")
    down, up = write_halves(tmp_path)
    lines = up.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    up.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        ibis.read_sweep(down, up)
    down, up = write_halves(tmp_path)
    up.write_text("\n".join(up.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(MeasurementError):
        ibis.read_sweep(down, up)
    down, up = write_halves(tmp_path)
    up.write_text("\n".join(up.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasurementError):
        ibis.read_sweep(down, up)


def test_missing_or_garbled_impedance_fails(tmp_path):
    print("checking that a missing, garbled or headless ac file fails")
    path = tmp_path / "ac_zdd.txt"
    with pytest.raises(MeasurementError):
        ibis.read_impedance(path)
    path.write_text("frequency zdd zdd\n 5e9 40 nan\n 5.1e9 40 -60\n")
    with pytest.raises(MeasurementError):
        ibis.read_impedance(path)
    write_zdd(path, 480e-15)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasurementError):
        ibis.read_impedance(path)
    write_zdd(path, 480e-15, frequency=np.linspace(1e9, 4.9e9, 21))
    with pytest.raises(MeasurementError):
        ibis.half_circuit_capacitance(*ibis.read_impedance(path), ibis.CAP_FREQUENCY_HZ)


def test_missing_run_fails(tmp_path):
    print("checking that the generator fails without every corner")
    pattern = write_runs(tmp_path / "runs", {"tt": record("tt"), "slow": record("slow", 2.375)})
    with pytest.raises(MeasurementError):
        ibis.load_runs(pattern)


def test_wrong_corner_in_a_run_fails(tmp_path):
    print("checking that a run folder holding another corner fails")
    pattern = write_runs(tmp_path / "runs", {"tt": record("tt"), "slow": record("fast", 2.625),
                                             "fast": record("fast", 2.625)})
    with pytest.raises(MeasurementError):
        ibis.load_runs(pattern)


def test_unknown_corner_has_no_column():
    print("checking that a corner outside typ, min and max fails")
    assert ibis.column_of("slow") == "min"
    with pytest.raises(MeasurementError):
        ibis.column_of("cold")


# the generated file

def test_generated_file_reads_back(generated):
    print("reading the generated file's columns back")
    records, out = generated
    committed = ibis.read_ibs(out)
    for column, corner in ibis.COLUMNS.items():
        assert ibis.deviation_pct(records[corner], committed, column) < 0.01


def test_deviation_finds_each_kind_of_change(generated):
    print("checking that the deviation sees a changed current, waveform, C_comp and ramp in either column")
    records, out = generated
    committed = ibis.read_ibs(out)
    changed = dict(records["tt"], pulldown=[1.05 * value for value in records["tt"]["pulldown"]])
    assert ibis.deviation_pct(changed, committed, "typ") == pytest.approx(5.0, rel=0.02)
    late = list(records["slow"]["rising_vcc"])
    late[ibis.CHECK_EVERY * 2] += 0.1 * abs(late[-1] - late[0])
    assert ibis.deviation_pct(dict(records["slow"], rising_vcc=late), committed, "min") == pytest.approx(10, rel=0.02)
    assert ibis.deviation_pct(dict(records["fast"], c_comp=588e-15), committed, "max") == pytest.approx(5, rel=0.02, abs=0)
    assert ibis.deviation_pct(dict(records["slow"], c_comp=617.5e-15), committed, "min") == pytest.approx(5, rel=0.02, abs=0)
    slower = dict(records["tt"], ramp_rise=0.97 * records["tt"]["ramp_rise"])
    assert ibis.deviation_pct(slower, committed, "typ") == pytest.approx(3, rel=0.05)

    # the slow run against the typ column differs by a fifth of every current
    assert ibis.deviation_pct(records["slow"], committed, "typ") > 15
    assert ibis.deviation_pct(records["tt"], committed, "min") > 15


def test_generated_file_is_an_open_sink(generated):
    print("parsing the generated file with pyibis-ami: an Open_sink with no [Pullup] and C_comp by value")
    from pyibisami.ibis.parser import parse_ibis_file
    _, out = generated
    status, parsed = parse_ibis_file(out.read_text())
    assert status == "Success!"
    assert parsed["warnings"] == []
    model = parsed["models"]["leodub_tx"]
    assert model._subDict["model_type"].lower() == "open_sink"
    assert "pullup" not in model._subDict
    assert not [line for line in out.read_text().splitlines() if line.lower().startswith("[pullup]")]
    assert ibis.read_ibs(out)["c_comp"] == pytest.approx([600e-15, 560e-15, 650e-15], rel=1e-3, abs=0)


def test_switching_solve_recovers_the_drive(generated):
    print("solving the pulldown coefficient of the generated waveforms against the tables it was made with")
    _, out = generated
    sections = ibis.read_ibs(out)
    grid = np.array(ibis.wave_grid())
    for column, c_comp in enumerate([600e-15, 650e-15, 560e-15]):
        for kind in ibis.WAVES:
            coefficient, smallest = ibis.pulldown_coefficient(sections, kind, column, c_comp)
            assert coefficient == pytest.approx(switching(grid, kind.startswith("rising")), abs=0.05), kind
            assert smallest > 0.9 * TAIL_AMPS * [1.0, 0.8, 1.2][column]
    lowest, highest, conditioning = ibis.check_switching(sections)
    assert -0.03 < lowest and highest < 1.03
    assert conditioning > 0.9


@pytest.mark.parametrize("change", [
    "pulldown_double", "pulldown_half", "gnd_clamp_double", "gnd_clamp_half", "c_comp_double", "rising_swapped",
    pytest.param("power_clamp_double", marks=pytest.mark.xfail(
        strict=True, reason="the waveforms stay below VCC, where the power clamp carries nothing, so the switching "
        "solve cannot see it; ibis_tables holds it to the run")),
])
def test_switching_solve_catches_a_wrong_table(generated, change):
    print(f"checking that the switching solve refuses the generated file with {change}")
    _, out = generated
    sections = ibis.read_ibs(out)
    if change.startswith("rising"):
        sections["rising_vcc"], sections["falling_vcc"] = sections["falling_vcc"], sections["rising_vcc"]
    elif change == "c_comp_double":
        sections["c_comp"] = [2 * value for value in sections["c_comp"]]
    else:
        kind, how = change.rsplit("_", 1)
        factor = 2.0 if how == "double" else 0.5
        sections[kind] = [[row[0]] + [factor * value for value in row[1:]] for row in sections[kind]]
    with pytest.raises(MeasurementError):
        ibis.check_switching(sections)


def test_garbled_ibis_file_fails(generated, tmp_path):
    print("checking that a missing table or a short row fails")
    _, out = generated
    text = out.read_text()
    with pytest.raises(MeasurementError):
        ibis.read_ibs(tmp_path / "none.ibs")
    broken = tmp_path / "broken.ibs"
    broken.write_text(text.replace("[GND Clamp]", "[Other]"))
    with pytest.raises(MeasurementError):
        ibis.read_ibs(broken)

    # C_comp in corner order, the corners' own line lost, and a fixture lost
    broken.write_text(text.replace("C_comp  600.0fF 560.0fF 650.0fF", "C_comp  600.0fF 650.0fF 560.0fF"))
    with pytest.raises(MeasurementError):
        ibis.read_ibs(broken)
    broken.write_text(text.replace("C_comp at each corner", "C_comp at the corners"))
    with pytest.raises(MeasurementError):
        ibis.read_ibs(broken)
    broken.write_text(text.replace("V_fixture_min", "V_other", 1))
    with pytest.raises(MeasurementError):
        ibis.read_ibs(broken)
    lines = text.splitlines()
    row = lines.index("[Pulldown]") + 3
    lines[row] = " ".join(lines[row].split()[:3])
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        ibis.read_ibs(broken)


# the committed file

def committed_points():
    with open(ibis.POINTS_FILE, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_committed_file_parses():
    print("parsing the committed IBIS file with pyibis-ami")
    from pyibisami.ibis.file import IBISModel
    model = IBISModel(str(ibis.IBIS_FILE))
    assert set(model.pins) >= {"padp(padp)", "padn(padn)"}
    assert model.model.model_type == "Open_sink"
    assert len(model.model.c_comp) == 3
    assert all(200e-15 < value < 2e-12 for value in model.model.c_comp)
    assert model.dll_file == "leodub_tx.so"
    assert model.ami_file == "leodub_tx.ami"
    assert model.ibis_parsing_errors == "Success!"


def test_committed_file_has_no_warnings_and_no_pullup(caplog):
    print("parsing the committed IBIS file for warnings, a [Pullup] and C_comp's order")
    from pyibisami.ibis.parser import parse_ibis_file
    with caplog.at_level("WARNING"):
        status, parsed = parse_ibis_file(ibis.IBIS_FILE.read_text())
    assert status == "Success!"
    assert parsed["warnings"] == []
    assert not [record for record in caplog.records if record.levelname in ("WARNING", "ERROR")]
    assert "pullup" not in parsed["models"]["leodub_tx"]._subDict
    sections = ibis.read_ibs(ibis.IBIS_FILE)
    typ, smallest, largest = sections["c_comp"]
    assert smallest <= typ <= largest
    assert sections["c_comp"] == pytest.approx([sections["c_comp_corners"][0], min(sections["c_comp_corners"]),
                                                max(sections["c_comp_corners"])], rel=2e-3, abs=0)


def test_committed_file_switches_well_conditioned():
    print("solving the committed waveforms for the pulldown coefficient against the committed tables")
    lowest, highest, conditioning = ibis.check_switching(ibis.read_ibs(ibis.IBIS_FILE))
    print(f"pulldown coefficient from {lowest:.3f} to {highest:.3f}, pulldown at least {conditioning:.2f} of its "
          "value at VCC")
    assert ibis.COEFFICIENT_LOW <= lowest and highest <= ibis.COEFFICIENT_HIGH
    assert conditioning > 0.5


def test_committed_tables_match_their_runs():
    print("checking the committed tables against the simulated points")
    from pyibisami.ibis.parser import parse_ibis_file
    status, parsed = parse_ibis_file(ibis.IBIS_FILE.read_text())
    assert status == "Success!"
    tables = parsed["models"]["leodub_tx"]._subDict
    own = ibis.read_ibs(ibis.IBIS_FILE)
    points = committed_points()
    assert {point["table"] for point in points} == set(ibis.CHECK_VOLTAGES) | set(ibis.WAVES) | {"c_comp"}
    index = {column: number for number, column in enumerate(ibis.COLUMNS)}
    for point in points:
        column, kind, value = index[point["column"]], point["table"], float(point["value"])
        if kind in ibis.CHECK_VOLTAGES:
            rows = {round(voltage, 6): currents for voltage, currents in tables[kind]}
            found = rows[round(float(point["x"]), 6)][column]
            assert found == pytest.approx(value, rel=1e-4, abs=1e-9), point
        elif kind in ibis.WAVES:
            rows = {round(row[0] * 1e12, 3): row[1:] for row in own[kind]}
            assert rows[round(float(point["x"]) * 1e12, 3)][column] == pytest.approx(value, abs=2e-5), point
        else:
            assert own["c_comp_corners"][column] == pytest.approx(value, rel=1e-3, abs=0), point
