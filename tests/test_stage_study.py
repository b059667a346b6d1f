"""Output stage study tests"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches.return_loss import return_loss_db
from leodub.measure import MeasurementError
from leodub import block_runs, spice
from sweeps import stage_model, stage_study

FREQUENCY = np.linspace(10e6, 5e9, 500)
HEADER = "frequency rl_db zdd zdd"
STAGE = """.subckt out_stage in0p in0n in1p in1n padp padn vcc vss
XQ0A padn in0p tp0 vss npn13G2v Nx=2 El=2.5
XQ1A padn in1p tp1 vss npn13G2v Nx=4 El=5
XR1 vcc padp vss rppd w=30e-6 l=5.5e-6 m=1 b=0
.ends
"""


def half_circuit_zdd(capacitance, resistance=50.0, frequency=FREQUENCY):
    """Zdd of two pads, each resistance in parallel with capacitance to ground."""
    return 2 / (1 / resistance + 2j * math.pi * frequency * capacitance)


def write_case(folder, case, zdd, frequency=FREQUENCY):
    rows = [HEADER]
    for f, z, loss in zip(frequency, zdd, return_loss_db(zdd)):
        rows.append(f" {f:.8e} {loss:.8e} {z.real:.8e} {z.imag:.8e}")
    (folder / f"return_loss_{case}.dat").write_text("\n".join(rows) + "\n")


def test_known_half_circuit_capacitance():
    print("checking that 520 fF a side reads 520 fF at 5 GHz")
    assert stage_study.pad_node_ff(FREQUENCY, half_circuit_zdd(520e-15)) == pytest.approx(520.0, rel=1e-6)


def test_single_pad_reading_is_not_the_half_circuit():
    print("checking that Zdd is read as the differential half-circuit, not one pad")
    one_pad = 1 / (1 / 50.0 + 2j * math.pi * FREQUENCY * 520e-15)
    assert stage_study.pad_node_ff(FREQUENCY, one_pad) == pytest.approx(1040.0, rel=1e-6)


@pytest.mark.parametrize("reset, trained, expected", [(530e-15, 510e-15, "reset"), (510e-15, 530e-15, "trained")])
def test_larger_case_picked_in_both_orders(tmp_path, reset, trained, expected):
    print(f"checking that the larger pad node of {reset} and {trained} F is kept")
    write_case(tmp_path, "reset", half_circuit_zdd(reset))
    write_case(tmp_path, "trained", half_circuit_zdd(trained))
    value, case, _ = stage_study.pad_node_report(tmp_path)
    assert case == expected
    assert value == pytest.approx(530.0, rel=1e-6)


def test_missing_case_fails(tmp_path):
    print("checking that a run folder without the trained case fails")
    write_case(tmp_path, "reset", half_circuit_zdd(500e-15))
    with pytest.raises(MeasurementError):
        stage_study.pad_node_report(tmp_path)


def test_garbled_data_fails(tmp_path):
    print("checking that a garbled data file fails")
    write_case(tmp_path, "reset", half_circuit_zdd(500e-15))
    write_case(tmp_path, "trained", half_circuit_zdd(500e-15))
    path = tmp_path / "return_loss_trained.dat"
    lines = path.read_text().splitlines()
    fields = lines[7].split()
    lines[7] = " ".join(fields[:3] + ["x"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        stage_study.pad_node_report(tmp_path)


def test_short_sweep_fails():
    print("checking that a sweep that stops short of 5 GHz fails")
    frequency = np.linspace(10e6, 4e9, 400)
    with pytest.raises(MeasurementError):
        stage_study.pad_node_ff(frequency, half_circuit_zdd(500e-15, frequency=frequency))


def full_stage():
    """STAGE with the other 18 quad devices added."""
    others = [f"XQ{tap}{half} padp in{tap}n tm{tap} vss npn13G2v Nx=2 El=5\n" for tap in range(5) for half in "ABCD"
              if (tap, half) not in ((0, "A"), (1, "A"))]
    return STAGE.replace(".ends", "".join(others) + ".ends")


def test_stage_takes_sizes_and_wiring():
    print("checking the resized stage netlist")
    drawn = full_stage().replace(".ends", "Cw0 padp vss 1e-13\nCw1 in1p net_7 2e-15\nCw2 in1p padn 1.1e-14\n.ends")
    wiring = stage_study.drawn_wiring(drawn)
    assert wiring == ["Cwire0 padp vss 1e-13", "Cwire1 in1p padn 1.1e-14"]
    text = stage_study.out_stage(full_stage(), {"scale": 1.2, "quads": {"main": (8, 5)}}, wiring)
    assert "XQ1A padn in1p tp1 vss npn13G2v Nx=8 El=5" in text
    assert "XQ0A padn in0p tp0 vss npn13G2v Nx=2 El=2.5" in text
    assert "XQ2B padp in2n tm2 vss npn13G2v Nx=2 El=5" in text
    assert "XQ4C padp in4n tm4 vss npn13G2v Nx=2 El=2.5" in text
    assert text.index("Cwire0 padp vss 1e-13") < text.index(".ends")


def test_stage_without_every_quad_fails():
    print("checking that a stage netlist short of quads fails")
    with pytest.raises(MeasurementError):
        stage_study.out_stage(STAGE, {"scale": 1.0}, ["Cwire0 padp vss 1e-13"])


def test_drawn_stage_without_pad_wiring_fails():
    print("checking that an extraction without pad wiring fails")
    with pytest.raises(MeasurementError):
        stage_study.drawn_wiring(full_stage().replace(".ends", "Cw0 in1p vss 1e-15\n.ends"))
    with pytest.raises(MeasurementError):
        stage_study.drawn_wiring("Cw0 padp vss 1e-13\n")


def test_dac_widened_by_whole_fingers():
    print("checking that 1.2 times the current gives 8 um fingers")
    text = "\n".join(f"XMC{bit} sum gate{bit} vss vss sg13_lv_nmos w={6.67 * 2 ** bit:.4g}u l=0.5u ng={2 ** bit} m=1"
                     for bit in range(4))
    widened = stage_study.tap_dac(text, 1.2)
    for bit in range(4):
        assert f"w={8 * 2 ** bit}u l=0.5u ng={2 ** bit}" in widened
    with pytest.raises(MeasurementError):
        stage_study.tap_dac(text.replace("XMC3", "XMX3"), 1.2)


def test_current_scale_from_the_lsb_source(tmp_path):
    print("checking the DAC current scale read from a netlist")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("XMC0 sum gate0 vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1\n")
    assert stage_model.current_scale(netlist) == pytest.approx(1.2, rel=1e-3)
    netlist.write_text("XMC1 sum gate1 vss vss sg13_lv_nmos w=16u l=0.5u ng=2 m=1\n")
    with pytest.raises(MeasurementError):
        stage_model.current_scale(netlist)


def test_stage_model_prints_the_model_benchs_searched_eye(monkeypatch, tmp_path, capsys):
    print("checking that the study prints the model bench's searched eye, with no scale of its own on the budgets")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("XMC0 sum gate0 vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1\n")
    corner = SimpleNamespace(name="slow", netlist=netlist, folder=tmp_path)
    searched = {"codes": [2, 15, 9, 4, 1], "signs": [1, 0, 0, 1, 0], "pd_height": 0.0512, "height": 0.0405,
                "width": 0.254}
    figures = {"time": np.arange(3) * 1e-12, "steps": np.ones((5, 3)), "settled": np.ones(5),
               "reference": {"phase": 1e-11}, "count": 300, "spread": 5.8e-12, "searched": searched}
    printed_as_rows = []
    monkeypatch.setattr(spice, "Corner", lambda: corner)
    monkeypatch.setattr(block_runs, "model_figures", lambda found: figures)
    monkeypatch.setattr(block_runs, "print_model", lambda found, rows=True: printed_as_rows.append(rows))
    assert stage_model.main() == 0
    assert printed_as_rows == [False]
    printed = capsys.readouterr().out.splitlines()
    assert "searched_height_mv = 40.50" in printed
    assert "searched_pd_mv = 51.20" in printed
    assert "searched_width_ui = 0.254" in printed
    assert "spread_ps = 5.80" in printed
    with np.load(tmp_path / "study.npz") as stored:
        assert list(stored["codes"]) == [-2, 15, 9, -4, 1]


def test_stage_model_without_a_searched_eye_fails(monkeypatch, tmp_path):
    print("checking that a model run that fails stops the study with a failure")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("XMC0 sum gate0 vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1\n")
    monkeypatch.setattr(spice, "Corner", lambda: SimpleNamespace(name="slow", netlist=netlist, folder=tmp_path))

    def failed(found):
        raise MeasurementError("no operating point")

    monkeypatch.setattr(block_runs, "model_figures", failed)
    assert stage_model.main() == 1
