"""Model bench block run tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from leodub import block_runs, channel, model
from leodub.measure import MeasurementError
from leodub.model import UNIT
from leodub.spice import SimulationError


def test_far_noise_known_answer(monkeypatch):
    print("checking far-end noise from a flat pad density through a flat half-gain channel")
    frequency = np.linspace(1e6, 20e9, 2001)
    monkeypatch.setattr(channel, "channel_sparams",
                        lambda f: (np.zeros_like(f), 0.5 * np.ones_like(f), np.zeros_like(f)))
    noise = block_runs.far_noise({"time": frequency, "density": np.full(2001, 2e-9)})
    assert noise == pytest.approx(0.5 * 2e-9 * np.sqrt(20e9 - 1e6), rel=1e-6)
    with pytest.raises(MeasurementError):
        block_runs.far_noise({"time": frequency, "density": np.full(2001, -1e-9)})


@pytest.mark.parametrize("early, late", [(20e-12, 23e-12), (23e-12, 20e-12)])
def test_clock_to_output_spread(early, late):
    print(f"checking clock-to-output delays {1e12 * early:.0f} and {1e12 * late:.0f} ps in turn")
    time = np.arange(0, 3e-9, 0.5e-12)
    clock = np.sin(2 * np.pi * time / UNIT + 1e-3)
    output = np.ones_like(time)
    level = 1.0
    for index, edge in enumerate(np.arange(1, 29) * UNIT):
        level = -level
        output[time >= edge + (early if index % 2 else late)] = level
    delays = block_runs.clock_to_output({"time": time, "ck": clock, "main": output}, 0.5e-9)
    assert delays.max() - delays.min() == pytest.approx(3e-12, abs=0.6e-12)
    assert np.median(delays) == pytest.approx(21.5e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        block_runs.clock_to_output({"time": time, "ck": clock, "main": np.ones_like(time)}, 0.5e-9)


def test_read_echoes(tmp_path):
    print("checking echoed values and a missing or garbled one")
    log = tmp_path / "run.log"
    log.write_text("settled 0 high -0.1\nsettled 0 low -0.3\nnoise\n")
    assert block_runs.read_echoes(log, "settled", 2) == {("0", "high"): -0.1, ("0", "low"): -0.3}
    with pytest.raises(SimulationError):
        block_runs.read_echoes(log, "settled", 3)
    log.write_text("settled 0 high nan?\nsettled 0 low -0.3\n")
    with pytest.raises(SimulationError):
        block_runs.read_echoes(log, "settled", 2)


def test_seed_conditions_hold_the_latches(tmp_path):
    print("checking that a seed holds the latch nodes and only starts the others, channel among them")
    state = tmp_path / "state.txt"
    lines = [f"xchain.xf{index}m.qp = {0.1 * index:.3f}" for index in range(6)]
    lines += [f"xffe.n{index} = {0.2 * index:.3f}" for index in range(6)]
    lines += ["q2p = 2.25", "xchannel.xp.x1_re_a1 = 1e-12", "padp = 1.7",
              "vcc#branch = -0.15", "@q1[ic] = 3", "xcore.broken = 1,2"]
    state.write_text("\n".join(lines) + "\n")
    conditions = block_runs.seed_conditions(state, block_runs.STEP_LATCHES)
    held = " ".join(line for line in conditions.splitlines() if line.startswith(".ic"))
    started = " ".join(line for line in conditions.splitlines() if line.startswith(".nodeset"))
    assert "v(xchain.xf5m.qp)=0.5" in held and "v(q2p)=2.25" in held
    assert "v(xffe.n5)=1" in started and "v(padp)=1.7" in started and "xchannel" in started
    assert "xffe" not in held and "q2p" not in started
    for garbled in ("#", "@", "broken"):
        assert garbled not in conditions
    state.write_text("padp = 1.7\nxchain.a = 1\n")
    with pytest.raises(SimulationError):
        block_runs.seed_conditions(state, block_runs.STEP_LATCHES)


# load resistance by corner

def test_load_resistance_follows_the_kit_corners():
    print("rppd load at tt, slow and fast")
    assert block_runs.load_resistance("typ", 27) == pytest.approx(50.0)
    assert block_runs.load_resistance("wcs", 105) == pytest.approx(55.0 * 1.01326, rel=1e-4)
    assert block_runs.load_resistance("bcs", -20) == pytest.approx(45.0 * 0.99201, rel=1e-4)


def test_resistor_corner_is_read_from_the_header():
    from leodub import spice
    header = ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n"
    assert spice.resistor_corner(header) == "wcs"
    with pytest.raises(SimulationError):
        spice.resistor_corner(".lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(SimulationError):
        spice.resistor_corner(header + ".lib /kit/cornerRES.lib res_bcs\n")


# tail DAC mismatch budget

CARD = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.006
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""


def test_kit_mismatch_reads_the_card(tmp_path):
    print("checking the mismatch card's NMOS figures and a missing or garbled card")
    card = tmp_path / "mismatch.lib"
    card.write_text(CARD)
    assert block_runs.kit_mismatch(card) == pytest.approx({"delvto": 0.004, "factuo": 0.006, "dw": 0.004, "dl": 0.002})
    with pytest.raises(MeasurementError):
        block_runs.kit_mismatch(tmp_path / "absent.lib")
    card.write_text(CARD.replace(".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", ""))
    with pytest.raises(MeasurementError):
        block_runs.kit_mismatch(card)
    card.write_text(CARD.replace("= 0.006", "= 6m%"))
    with pytest.raises(MeasurementError):
        block_runs.kit_mismatch(card)


def test_kit_mismatch_of_the_installed_kit():
    print("checking that the installed kit's card gives the lv NMOS figures")
    card = block_runs.kit_mismatch()
    assert card["delvto"] == pytest.approx(0.0039)
    assert card["dl"] == pytest.approx(0.002)


def schematic_line(name, width, length, multiplier=1):
    return (f"C {{sg13g2_pr/sg13_lv_nmos.sym}} 0 0 0 0 {{name={name} l={length}u w={width}u ng=1 m={multiplier} "
            "model=sg13_lv_nmos spiceprefix=X}")


def test_schematic_sizes_and_multipliers(tmp_path):
    print("checking DAC sizes from a schematic and DAC multipliers from a netlist, then missing ones")
    schematic = tmp_path / "dac.sch"
    schematic.write_text("\n".join([schematic_line("MC0", 2, 0.5), schematic_line("MBP", 1, 1),
                                    "C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vbn}"]) + "\n")
    assert block_runs.schematic_sizes(schematic, ["MC0", "MBP"]) == {"MC0": (2.0, 0.5), "MBP": (1.0, 1.0)}
    with pytest.raises(MeasurementError):
        block_runs.schematic_sizes(schematic, ["MC0", "MC1"])
    schematic.write_text(schematic_line("MC0", 2, 0.5, 4) + "\n")
    with pytest.raises(MeasurementError):
        block_runs.schematic_sizes(schematic, ["MC0"])
    assert block_runs.schematic_sizes()["MC3"] == (58.72, 0.5)

    netlist = tmp_path / "ffe.spice"
    lines = [f"xdac{tap} c0 c1 c2 c3 s vbn tp tm vdd vss tap_dac m={tap + 2}" for tap in range(5)]
    netlist.write_text("\n".join(lines) + "\n")
    assert block_runs.dac_multipliers(netlist) == [2, 3, 4, 5, 6]
    netlist.write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(MeasurementError):
        block_runs.dac_multipliers(netlist)


def test_device_sigma_known_answer_and_area():
    print("checking one device's current mismatch against a hand sum, and the halving at four times the area")
    card = {"delvto": 0.004, "factuo": 0.006, "dw": 0.004, "dl": 0.002}
    expected = np.sqrt((10 * 0.004 / 2) ** 2 + (0.006 / 2) ** 2 + (0.004 / 4) ** 2 + (0.002 / 1) ** 2)
    assert block_runs.device_sigma(4.0, 1.0, 1, 10.0, card) == pytest.approx(expected, rel=1e-9)
    area_only = dict(card, dw=0.0, dl=0.0)
    assert block_runs.device_sigma(4.0, 1.0, 4, 10.0, area_only) == pytest.approx(
        block_runs.device_sigma(4.0, 1.0, 1, 10.0, area_only) / 2, rel=1e-9)
    assert block_runs.device_sigma(4.0, 1.0, 1, 20.0, dict(area_only, factuo=0.0)) == pytest.approx(0.04, rel=1e-9)


def test_tap_current_sigma_over_codes():
    print("checking a tap's current mismatch at code 1 and 15, its bleeds, and code 0")
    card = {"delvto": 0.004, "factuo": 0.0, "dw": 0.0, "dl": 0.0}
    sizes = {"MC0": (1.0, 1.0), "MC1": (2.0, 1.0), "MC2": (4.0, 1.0), "MC3": (8.0, 1.0),
             "MBP": (1.0, 1.0), "MBM": (1.0, 1.0)}
    currents = {"MC0": 1.0, "MC1": 2.0, "MC2": 4.0, "MC3": 8.0, "MBP": 0.0, "MBM": 0.0}
    unit = 10.0 * 0.004
    assert block_runs.tap_current_sigma(1, 1, sizes, currents, 10.0, card) == pytest.approx(unit, rel=1e-9)
    assert block_runs.tap_current_sigma(15, 1, sizes, currents, 10.0, card) == pytest.approx(unit / np.sqrt(15), rel=1e-9)
    assert block_runs.tap_current_sigma(15, 4, sizes, currents, 10.0, card) == pytest.approx(unit / np.sqrt(60), rel=1e-9)
    bled = dict(currents, MBP=0.5, MBM=0.5)
    assert block_runs.tap_current_sigma(1, 1, sizes, bled, 10.0, card) == pytest.approx(unit * np.sqrt(1.5), rel=1e-9)
    with pytest.raises(MeasurementError):
        block_runs.tap_current_sigma(0, 1, sizes, currents, 10.0, card)


def test_untrained_taps_at_full_code_and_the_clamp():
    print("checking which side taps the loop cannot raise, at full code and one step under the clamp")
    assert block_runs.untrained_taps([4, 15, 15, 13, 1]) == [2]
    assert block_runs.untrained_taps([4, 15, 14, 15, 0]) == [3]
    assert block_runs.untrained_taps([6, 15, 14, 15, 3]) == [0, 2, 3, 4]
    assert block_runs.untrained_taps([6, 15, 14, 14, 3]) == []


def budget_cursors():
    """Main tap gives h0 = 0.5, post1 at full code gives h1 = 0.4 and 0.05 of ISI."""
    cursors = np.zeros((5, 12))
    cursors[model.MAIN, model.MAIN_INDEX] = 0.5
    cursors[2, model.MAIN_INDEX + 1] = 0.4
    cursors[2, model.MAIN_INDEX + 2] = 0.05
    return cursors


@pytest.mark.parametrize("main_sigma, post1_sigma", [(0.01, 0.002), (0.002, 0.01)])
def test_dac_budget_with_post1_at_full_code(main_sigma, post1_sigma):
    print(f"checking the DAC budget with post1 pinned, main {main_sigma} and post1 {post1_sigma} in turn")
    cursors = budget_cursors()
    sigmas = [0.0, main_sigma, post1_sigma, 0.0, 0.0]

    # the eye is 2 h1 - 2 ISI = 0.7 and scales with post1 alone, because main's h0 stays the larger
    budget = block_runs.dac_budget(cursors, [0, 15, 15, 0, 0], [0] * 5, sigmas)
    assert budget == pytest.approx(3 * 0.7 * post1_sigma, rel=1e-6)
    assert block_runs.dac_budget(2 * cursors, [0, 15, 15, 0, 0], [0] * 5, sigmas) == pytest.approx(2 * budget, rel=1e-6)


def test_dac_budget_with_every_side_tap_trained():
    print("checking the DAC budget with post1 trained, so main's error scales the eye")
    cursors = budget_cursors()

    # post1 at 10 of 15: h1 = 0.267, ISI 0.033, eye 0.467
    eye = 2 * 0.4 * 10 / 15 - 2 * 0.05 * 10 / 15
    budget = block_runs.dac_budget(cursors, [0, 15, 10, 0, 0], [0] * 5, [0.0, 0.01, 0.05, 0.0, 0.0])
    assert budget == pytest.approx(3 * eye * 0.01, rel=1e-6)
    doubled = block_runs.dac_budget(cursors, [0, 15, 10, 0, 0], [0] * 5, [0.0, 0.02, 0.05, 0.0, 0.0])
    assert doubled == pytest.approx(2 * budget, rel=1e-9)


def test_dac_operating_point_from_the_log(tmp_path):
    print("checking the main DAC's currents and gm/Id from an operating point log, then missing and garbled ones")
    log = tmp_path / "dac.log"
    names = block_runs.DAC_SOURCES + block_runs.DAC_BLEEDS
    lines = []
    for index, name in enumerate(names):
        current = 1e-4 * (index + 1)
        lines += [f"dac {name} gm {(6.0 + index) * current:.6g}", f"dac {name} id {current:.6g}"]
    log.write_text("\n".join(lines) + "\n")
    currents, ratio = block_runs.dac_operating_point(log)
    assert currents["MC2"] == pytest.approx(3e-4)
    assert ratio == pytest.approx(6.0 + len(names) - 1)
    log.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SimulationError):
        block_runs.dac_operating_point(log)
    log.write_text("\n".join(lines[:-1] + [f"dac {names[-1]} id 0"]) + "\n")
    with pytest.raises(MeasurementError):
        block_runs.dac_operating_point(log)


def channel_model_bench(monkeypatch, tmp_path, trained, bathtub=False):
    """model_figures on the channel model's ideal tap steps, every simulation replaced by fixed figures."""
    time, remainder = channel.step_remainder()
    steps = np.array([0.01 * scale * (1 - remainder) for scale in model.FULL_SCALE_MA])
    settled = 0.01 * np.array(model.FULL_SCALE_MA)
    currents = {name: 1e-4 * (index + 1) for index, name in enumerate(block_runs.DAC_SOURCES + block_runs.DAC_BLEEDS)}
    monkeypatch.setattr(block_runs, "tap_responses", lambda *_: (time, steps, settled, 1e-3, 0.0, 0.0, 0.0))
    monkeypatch.setattr(block_runs, "budgets", lambda *_: (0.5e-3, 5.8e-12, 0.0))
    monkeypatch.setattr(block_runs, "output_noise", lambda *_: (0.6e-3, 0.0))
    monkeypatch.setattr(block_runs, "dac_operating_point_run", lambda *_: ((currents, 8.0), 0.0))
    monkeypatch.setattr(block_runs, "trained_codes", trained)

    # Skip the margin plot's bathtub where a test does not read it, because it costs about 20 s a call.
    if not bathtub:
        monkeypatch.setattr(model, "bathtub", lambda cursors_at, codes, signs, phases, *rest: np.zeros(len(phases)))
    corner = SimpleNamespace(name="slow", folder=tmp_path, res="wcs", temp=27.0)
    return block_runs.model_figures(corner)


def test_searched_eye_takes_the_same_budgets(monkeypatch, tmp_path):
    print("checking the searched codes' budgeted eye on the channel model, first with the trainer at the same codes")
    searched = {}

    def same_codes(cursors):
        eye, codes, signs = model.search_codes(cursors)
        searched["codes"] = model.signed(codes, signs)
        return codes, signs

    figures = channel_model_bench(monkeypatch, tmp_path, same_codes, bathtub=True)
    result = figures["searched"]
    print(f"searched {searched['codes']}: {1e3 * result['height']:.2f} mV, {result['width']:.3f} UI")
    assert model.signed(result["codes"], result["signs"]) == searched["codes"]
    assert result["timed_height"] == pytest.approx(figures["timed_height"], abs=1e-12)
    assert result["width"] == pytest.approx(figures["width"], abs=1e-12)
    assert figures["common_shift"] == 0.0

    # only the noise comes from its own run: 0.6 mV rms against 0.5 mV
    noise_step = 2 * 7.0345 * 0.1e-3
    assert figures["height"] - result["height"] == pytest.approx(noise_step, rel=1e-3)
    budgets = (figures["static_budget"] + figures["offset_budget"] + figures["dac_budget"]
               + figures["noise_budget"])
    assert figures["height"] == pytest.approx(figures["timed_height"] - budgets, abs=1e-12)
    assert figures["static_budget"] == pytest.approx(2e-3)
    assert figures["pd_height"] > figures["timed_height"] > figures["height"]
    assert 0 < figures["width"] < figures["pd_width"]

    # the record for the margin plot holds the searched eye
    with np.load(tmp_path / "model.npz") as stored:
        assert float(stored["searched_height"]) == pytest.approx(result["height"])
        assert float(stored["offset"]) == pytest.approx(figures["sample"] - figures["reference"]["phase"])
        assert len(stored["bathtub_rates"]) == len(stored["bathtub_phases"]) == 101
        assert np.all((stored["bathtub_rates"] >= 0) & (stored["bathtub_rates"] <= 1))
        assert stored["bathtub_rates"][0] > stored["bathtub_rates"][50]


def test_searched_eye_with_other_trained_codes(monkeypatch, tmp_path):
    print("checking the searched eye and the common-level shift against a trainer that leaves post2 and post3 at 0")
    figures = channel_model_bench(monkeypatch, tmp_path, lambda cursors: ([0, 15, 8, 0, 0], [0] * 5))
    result = figures["searched"]
    trained_sum = model.tap_sum_ma([0, 15, 8, 0, 0])
    shift = -0.5e-3 * (model.tap_sum_ma(result["codes"]) - trained_sum) * block_runs.load_resistance("wcs", 27.0)
    assert figures["common_shift"] == pytest.approx(shift)
    assert result["offset_budget"] / figures["offset_budget"] == pytest.approx(
        model.tap_sum_ma(result["codes"]) / trained_sum)
    assert result["height"] > figures["height"]


def test_searched_eye_needs_the_same_main_code(monkeypatch, tmp_path):
    print("checking that a trainer with the main tap below full code stops the bench")
    with pytest.raises(MeasurementError):
        channel_model_bench(monkeypatch, tmp_path, lambda cursors: ([0, 14, 8, 0, 0], [0] * 5))


@pytest.mark.parametrize("rows", [True, False])
def test_print_model_gives_the_searched_figures(monkeypatch, tmp_path, capsys, rows):
    print(f"checking the model's printed figures, as rows {rows}")
    figures = channel_model_bench(monkeypatch, tmp_path, lambda cursors: ([0, 15, 8, 0, 0], [0] * 5))
    capsys.readouterr()
    block_runs.print_model(figures, rows=rows)
    printed = capsys.readouterr().out.splitlines()
    equals = "=" if rows else "(model)"
    assert f"searched_eye_height_mv {equals} {1e3 * figures['searched']['height']:.2f}" in printed
    assert f"searched_eye_width_ui {equals} {figures['searched']['width']:.3f}" in printed
    assert f"eye_width_ui {equals} {figures['width']:.3f}" in printed
    assert any(line.startswith("searched codes: the clock-to-output spread") for line in printed)
    assert any(line.startswith("cpu_s = ") for line in printed) == rows


def test_lane_bench_runs_no_budget(monkeypatch, tmp_path, capsys):
    print("checking that the lane bench's model figures run no budget and keep the model bench's eye centre")
    trainer = lambda cursors: ([0, 15, 8, 0, 0], [0] * 5)
    full = channel_model_bench(monkeypatch, tmp_path, trainer)

    def refuse(*_):
        raise AssertionError("a budget run in the lane bench")

    for name in ("budgets", "output_noise", "dac_operating_point_run", "span_study"):
        monkeypatch.setattr(block_runs, name, refuse)
    corner = SimpleNamespace(name="slow", folder=tmp_path / "lane", res="wcs", temp=27.0)
    figures = block_runs.model_figures(corner, with_budgets=False)
    assert figures["centre"] == pytest.approx(full["centre"], abs=1e-15)
    assert figures["channel_delay"] == pytest.approx(full["channel_delay"], abs=1e-15)
    assert np.array_equal(figures["full_cursors"], full["full_cursors"])
    assert "height" not in figures and "searched" not in figures
    capsys.readouterr()
    block_runs.print_model(figures, rows=False)
    printed = capsys.readouterr().out
    assert "eye_height_mv" not in printed and "budgets: not run in the lane bench" in printed


def test_model_bench_outside_signoff_fails(monkeypatch, capsys):
    print("checking that the model bench fails without the corner that signoff sets")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert block_runs.main([]) == 1
    assert "model bench failed: not started by signoff" in capsys.readouterr().err


def test_corner_ladder_puts_the_corner_first():
    print("checking that each corner's own try leads and that a crossing keeps the whole ladder")
    ladder = block_runs.STEP_OPERATING_POINTS
    assert block_runs.corner_ladder(ladder, block_runs.STEP_FIRST, "slow") == [block_runs.SEEDED, ladder[0]]
    assert block_runs.corner_ladder(ladder, block_runs.STEP_FIRST, "tt") == ladder
    assert block_runs.corner_ladder(ladder, block_runs.STEP_FIRST, "slow_cold") == ladder
    assert block_runs.corner_ladder(["a", "b", "c"], {"tt": "c"}, "tt") == ["c", "a", "b"]
    assert block_runs.corner_ladder(["a", "b", "c"], {"tt": "b"}, "tt") == ["b", "a", "c"]
    with pytest.raises(SimulationError):
        block_runs.corner_ladder(["a", "b"], {"tt": "d"}, "tt")


def fake_tries(monkeypatch, working, seeded_works=True):
    """Record each try of with_channel_operating_point; working names the control that finds the point."""
    tried = []

    def run(deck, folder, name):
        control = next(line for line in deck.splitlines() if line.startswith("optran"))
        tried.append(control)
        if control != working:
            raise SimulationError(f"ngspice run {name} failed (Error: The operating point could not be simulated)")
        return 12.5

    def seeded(build, folder, name, latches):
        tried.append(block_runs.SEEDED)
        return 30.0 if seeded_works else None

    monkeypatch.setattr(block_runs.spice, "run", run)
    monkeypatch.setattr(block_runs, "seeded_run", seeded)
    return tried


def deck_with(control):
    return f"deck\n.control\n{control}\ntran 2p 1n 0 5p\n.endc\n"


def test_operating_point_tries_follow_the_ladder(monkeypatch, tmp_path):
    print("checking the order of operating-point tries, the seeded solve last unless the ladder places it")
    tried = fake_tries(monkeypatch, "optran b")
    assert block_runs.with_channel_operating_point(deck_with, tmp_path, "run", ["optran a", "optran b"], "") == 12.5
    assert tried == ["optran a", "optran b"]

    tried = fake_tries(monkeypatch, "optran none")
    assert block_runs.with_channel_operating_point(deck_with, tmp_path, "run", ["optran a", "optran b"], "") == 30.0
    assert tried == ["optran a", "optran b", block_runs.SEEDED]

    tried = fake_tries(monkeypatch, "optran a")
    ladder = [block_runs.SEEDED, "optran a"]
    assert block_runs.with_channel_operating_point(deck_with, tmp_path, "run", ladder, "") == 30.0
    assert tried == [block_runs.SEEDED]

    tried = fake_tries(monkeypatch, "optran a", seeded_works=False)
    assert block_runs.with_channel_operating_point(deck_with, tmp_path, "run", ladder, "") == 12.5
    assert tried == [block_runs.SEEDED, "optran a"]


def test_operating_point_tries_end_in_failure(monkeypatch, tmp_path):
    print("checking that a ladder with no working try fails and that another error is not taken for a failed try")
    fake_tries(monkeypatch, "optran none", seeded_works=False)
    with pytest.raises(SimulationError, match="no way found"):
        block_runs.with_channel_operating_point(deck_with, tmp_path, "run", ["optran a"], "")

    def broken(deck, folder, name):
        raise SimulationError(f"ngspice run {name} failed (unknown subckt ffe)")

    monkeypatch.setattr(block_runs.spice, "run", broken)
    with pytest.raises(SimulationError, match="unknown subckt"):
        block_runs.with_channel_operating_point(deck_with, tmp_path, "run", ["optran a", "optran b"], "")
