"""Return loss figure tests"""

import math

import numpy as np
import pytest

from benches import return_loss
from leodub.measure import MeasurementError

FREQUENCY = np.linspace(10e6, 5e9, 500)
HEADER = "frequency rl_db zdd zdd"


def pad_admittance(resistance, capacitance, frequency=FREQUENCY):
    conductance = 0.0 if resistance is None else 1 / resistance
    return conductance + 2j * math.pi * frequency * capacitance


def case_table(cap_p, cap_n, resistance=50.0, frequency=FREQUENCY):
    """One pad to ground each, resistance (None for none) in parallel with its own capacitance."""
    zdd = 1 / pad_admittance(resistance, cap_p, frequency) + 1 / pad_admittance(resistance, cap_n, frequency)
    return frequency, return_loss.return_loss_db(zdd), zdd


def as_case(table):
    frequency, loss, zdd = table
    return {"frequency": frequency, "rl_db": loss, "zdd": zdd}


def write_case(folder, case, table):
    frequency, loss, zdd = table
    rows = [HEADER] + [f" {f:.8e} {rl:.8e} {z.real:.8e} {z.imag:.8e}" for f, rl, z in zip(frequency, loss, zdd)]
    path = return_loss.data_file(folder, case)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_matched_load_reflects_nothing():
    print("checking that 100 ohm gives a very high return loss")
    assert return_loss.return_loss_db([100.0])[0] > 100


def test_half_load_gives_9_54_db():
    print("checking 50 ohm against 100 ohm")
    assert return_loss.return_loss_db([50.0])[0] == pytest.approx(9.542, abs=0.001)
    assert return_loss.return_loss_db([200.0])[0] == pytest.approx(9.542, abs=0.001)


def test_known_rc_figure_and_capacitance(tmp_path):
    print("checking 50 ohm and 300 fF a side against the closed form")
    write_case(tmp_path, "known", case_table(300e-15, 300e-15))
    case = return_loss.read_case(return_loss.data_file(tmp_path, "known"))
    x = 2 * math.pi * 5e9 * 50 * 300e-15
    expected = -20 * math.log10(x / math.sqrt(4 + x * x))
    value, where = return_loss.lowest(case["frequency"], return_loss.return_loss_db(case["zdd"]))
    assert value == pytest.approx(expected, abs=0.01)
    assert value == pytest.approx(12.79, abs=0.01)
    assert where == pytest.approx(5e9)
    assert return_loss.half_circuit_capacitance(case["frequency"], case["zdd"]) == pytest.approx(300e-15, rel=1e-4, abs=0)


def test_pure_capacitors_give_their_capacitance():
    print("checking that 300 fF a side with no resistor reads 300 fF")
    frequency, _, zdd = case_table(300e-15, 300e-15, resistance=None)
    assert return_loss.half_circuit_capacitance(frequency, zdd) == pytest.approx(300e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("resistance", [None, 50.0, 200.0])
def test_parallel_resistor_leaves_the_figure(resistance):
    print(f"checking 300 fF a side with {resistance} ohm in parallel")
    frequency, _, zdd = case_table(300e-15, 300e-15, resistance=resistance)
    assert return_loss.half_circuit_capacitance(frequency, zdd) == pytest.approx(300e-15, rel=1e-6, abs=0)


def test_doubled_zdd_is_caught():
    print("checking that Zdd taken twice as large halves the figure")
    frequency, _, zdd = case_table(400e-15, 400e-15)
    assert return_loss.half_circuit_capacitance(frequency, zdd) == pytest.approx(400e-15, rel=1e-6, abs=0)
    assert return_loss.half_circuit_capacitance(frequency, 2 * zdd) == pytest.approx(200e-15, rel=1e-6, abs=0)
    assert return_loss.half_circuit_capacitance(frequency, zdd / 2) == pytest.approx(800e-15, rel=1e-6, abs=0)


def test_figure_is_taken_at_5_ghz():
    print("checking a side whose apparent capacitance falls with frequency against its value at 5 GHz")
    # 200 fF in parallel with 300 fF behind 100 ohm, as a conducting device's capacitance behind its resistance
    omega = 2 * math.pi * FREQUENCY
    side = 1j * omega * 200e-15 + 1 / (100 + 1 / (1j * omega * 300e-15))
    zdd = 2 / side
    at_5 = 2 * math.pi * 5e9
    expected = 200e-15 + 300e-15 / (1 + (at_5 * 100 * 300e-15) ** 2)
    found = return_loss.half_circuit_capacitance(FREQUENCY, zdd)
    assert found == pytest.approx(expected, rel=1e-3, abs=0)
    assert found < return_loss.half_circuit_capacitance(FREQUENCY, zdd, 1e9) - 50e-15


def test_inductive_half_circuit_fails():
    print("checking that a half-circuit with a negative susceptance fails")
    zdd = 2j * math.pi * FREQUENCY * 1e-9 + 100
    with pytest.raises(MeasurementError):
        return_loss.half_circuit_capacitance(FREQUENCY, zdd)


@pytest.mark.parametrize("first, second", [(200e-15, 400e-15), (400e-15, 200e-15)])
def test_worst_case_picked_in_both_orders(first, second):
    print(f"checking cases of {first * 1e15:.0f} and {second * 1e15:.0f} fF in turn")
    printed = return_loss.figures({"first": as_case(case_table(first, first)),
                                   "second": as_case(case_table(second, second))})
    worse = printed["first_min_db"] if first > second else printed["second_min_db"]
    better = printed["second_min_db"] if first > second else printed["first_min_db"]
    assert printed["min_db"] == worse < better
    assert printed["pad_cap_ff"] == pytest.approx(400, rel=1e-4)
    assert printed["first_half_cap_ff"] == pytest.approx(first * 1e15, rel=1e-4)
    assert printed["second_half_cap_ff"] == pytest.approx(second * 1e15, rel=1e-4)


def test_main_prints_figures_under_the_given_name(tmp_path, capsys):
    print("checking the printed names")
    write_case(tmp_path, "stage", case_table(300e-15, 300e-15))
    assert return_loss.main(["stage", "--folder", str(tmp_path), "--total", "return_loss_db"]) == 0
    output = capsys.readouterr().out
    assert "return_loss_db = 12.79" in output
    assert "min_db =" not in output.replace("stage_min_db", "")
    assert "pad_cap_ff = 300" in output


def test_missing_file_fails(tmp_path):
    print("checking that a missing data file fails")
    with pytest.raises(MeasurementError):
        return_loss.read_case(return_loss.data_file(tmp_path, "absent"))
    assert return_loss.main(["absent", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("garble", ["words", "short_row", "header", "empty", "nan"])
def test_garbled_file_fails(tmp_path, garble):
    print(f"checking that a garbled data file ({garble}) fails")
    path = write_case(tmp_path, "bad", case_table(300e-15, 300e-15))
    lines = path.read_text().splitlines()
    if garble == "words":
        lines[5] = "ngspice stopped here"
    elif garble == "short_row":
        lines[5] = " ".join(lines[5].split()[:3])
    elif garble == "header":
        lines[0] = "frequency zdd zdd rl_db"
    elif garble == "empty":
        lines = []
    else:
        lines[5] = " ".join(["nan"] * 4)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        return_loss.read_case(path)
    assert return_loss.main(["bad", "--folder", str(tmp_path)]) == 1


def test_deck_column_must_agree(tmp_path):
    print("checking that a deck return loss unlike Zdd's fails")
    frequency, loss, zdd = case_table(300e-15, 300e-15)
    write_case(tmp_path, "odd", (frequency, loss + 0.5, zdd))
    with pytest.raises(MeasurementError):
        return_loss.figures({"odd": return_loss.read_case(return_loss.data_file(tmp_path, "odd"))})


def test_short_sweep_fails():
    print("checking that a sweep short of 5 GHz fails for the return loss and the capacitance")
    short = np.linspace(10e6, 4e9, 100)
    with pytest.raises(MeasurementError):
        return_loss.lowest(short, np.ones_like(short))
    with pytest.raises(MeasurementError):
        return_loss.half_circuit_capacitance(short, case_table(300e-15, 300e-15, frequency=short)[2])


def test_plot_reads_every_corner(tmp_path):
    print("checking the return-loss plot over four corners, one of them missing")
    from leodub import plots

    for corner in plots.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        for case in plots.RETURN_LOSS_CASES:
            write_case(folder, case, case_table(300e-15, 350e-15))
    output = tmp_path / "return_loss.png"
    pattern = str(tmp_path / "{corner}")
    assert plots.main(["--return-loss", pattern, "--title", "test", "--out", str(output)]) == 0
    assert output.stat().st_size > 1000

    (tmp_path / "cold" / "return_loss_trained.dat").unlink()
    assert plots.main(["--return-loss", pattern, "--title", "test", "--out", str(output)]) == 1
