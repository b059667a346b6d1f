"""Return loss figure tests"""

import math

import numpy as np
import pytest

from benches import return_loss
from leodub.measure import MeasurementError

FREQUENCY = np.linspace(10e6, 5e9, 500)
HEADER = "frequency rl_db zdd zdd ypadp ypadp ypadn ypadn"


def pad_admittance(resistance, capacitance, frequency=FREQUENCY):
    return 1 / resistance + 2j * math.pi * frequency * capacitance


def case_table(cap_p, cap_n, resistance=50.0, frequency=FREQUENCY):
    """One pad to ground each, resistance in parallel with its own capacitance."""
    y_p = pad_admittance(resistance, cap_p, frequency)
    y_n = pad_admittance(resistance, cap_n, frequency)
    zdd = 1 / y_p + 1 / y_n
    return frequency, return_loss.return_loss_db(zdd), zdd, y_p, y_n


def write_case(folder, case, table):
    frequency, loss, zdd, y_p, y_n = table
    rows = [HEADER]
    for values in zip(frequency, loss, zdd, y_p, y_n):
        f, rl, z, yp, yn = values
        rows.append(f" {f:.8e} {rl:.8e} {z.real:.8e} {z.imag:.8e} {yp.real:.8e} {yp.imag:.8e} "
                    f"{yn.real:.8e} {yn.imag:.8e}")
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
    assert return_loss.capacitance(case["frequency"], case["ypadp"]) == pytest.approx(300e-15, rel=1e-4)


@pytest.mark.parametrize("cap_p, cap_n", [(250e-15, 410e-15), (410e-15, 250e-15)])
def test_larger_pad_picked_in_both_orders(tmp_path, cap_p, cap_n):
    print(f"checking pad capacitances {cap_p * 1e15:.0f} and {cap_n * 1e15:.0f} fF")
    write_case(tmp_path, "uneven", case_table(cap_p, cap_n))
    printed = return_loss.figures({"uneven": return_loss.read_case(return_loss.data_file(tmp_path, "uneven"))})
    assert printed["pad_cap_ff"] == pytest.approx(410, rel=1e-3)
    assert printed["uneven_padp_cap_ff"] == pytest.approx(cap_p * 1e15, rel=1e-3)
    assert printed["uneven_padn_cap_ff"] == pytest.approx(cap_n * 1e15, rel=1e-3)


@pytest.mark.parametrize("first, second", [(200e-15, 400e-15), (400e-15, 200e-15)])
def test_worst_case_picked_in_both_orders(first, second):
    print(f"checking cases of {first * 1e15:.0f} and {second * 1e15:.0f} fF in turn")
    cases = {}
    for name, cap in (("first", first), ("second", second)):
        frequency, loss, zdd, y_p, y_n = case_table(cap, cap)
        cases[name] = {"frequency": frequency, "rl_db": loss, "zdd": zdd, "ypadp": y_p, "ypadn": y_n}
    printed = return_loss.figures(cases)
    worse = printed["first_min_db"] if first > second else printed["second_min_db"]
    better = printed["second_min_db"] if first > second else printed["first_min_db"]
    assert printed["min_db"] == worse < better
    assert printed["pad_cap_ff"] == pytest.approx(400, rel=1e-3)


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
        lines[5] = " ".join(lines[5].split()[:5])
    elif garble == "header":
        lines[0] = "frequency zdd zdd"
    elif garble == "empty":
        lines = []
    else:
        lines[5] = " ".join(["nan"] * 8)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        return_loss.read_case(path)
    assert return_loss.main(["bad", "--folder", str(tmp_path)]) == 1


def test_deck_column_must_agree(tmp_path):
    print("checking that a deck return loss unlike Zdd's fails")
    frequency, loss, zdd, y_p, y_n = case_table(300e-15, 300e-15)
    write_case(tmp_path, "odd", (frequency, loss + 0.5, zdd, y_p, y_n))
    with pytest.raises(MeasurementError):
        return_loss.figures({"odd": return_loss.read_case(return_loss.data_file(tmp_path, "odd"))})


def test_short_sweep_fails():
    print("checking that a sweep short of 5 GHz or of 1 GHz fails")
    short = np.linspace(10e6, 4e9, 100)
    with pytest.raises(MeasurementError):
        return_loss.lowest(short, np.ones_like(short))
    low = np.linspace(10e6, 0.9e9, 100)
    with pytest.raises(MeasurementError):
        return_loss.capacitance(low, pad_admittance(50, 300e-15, low))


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
