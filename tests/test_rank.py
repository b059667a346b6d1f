"""CMOS rank bench tests"""

import subprocess

import numpy as np
import pytest

from leodub import measure, rank, spice
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

VDD = 1.2
STEP = 1e-12
EDGE = 60e-12
SLOT = rank.SLOT
DELAY = 250e-12


def levels(time, changes, values, start):
    """A waveform at start that moves to values[k] at changes[k], with linear edges."""
    wave = np.full(len(time), float(start))
    previous = float(start)
    for moment, value in zip(changes, values):
        if value != previous:
            wave += (value - previous) * np.clip((time - moment) / EDGE + 0.5, 0.0, 1.0)
            previous = value
    return wave


def launch_times(count, first=1.0e-9):
    return first + SLOT * np.arange(count)


def output_wave(time, launches, first_launch, bits, delay=DELAY):
    """An output that shows bits[n] from launch first_launch + n plus delay, and low before."""
    changes = launches[first_launch:first_launch + len(bits)] + delay
    return levels(time, changes, VDD * np.asarray(bits, dtype=float), 0.0)


def pattern(count, seed=0x35):
    return measure.prbs7(count, seed)


def test_expected_bits_take_lanes_j_j8_j16_j24_of_each_half_word():
    print("checking the bits expected on each output against the lane register's lanes")
    coded = measure.precode(measure.prbs7(4 * 32))
    for branch in range(8):
        lanes = [coded[32 * word + branch + 8 * step] for word in range(4) for step in range(4)]
        assert list(rank.expected_bits(coded, branch, 4)) == lanes
    with pytest.raises(MeasurementError):
        rank.expected_bits(coded, 7, 5)


def test_compare_known_answer():
    print("checking a clean output: no errors, every bit counted, delay 250 ps")
    bits = pattern(130)
    launches = launch_times(140)
    time = np.arange(0.0, launches[-1], STEP)
    wave = output_wave(time, launches, 3, bits)
    errors, count, delay = rank.compare_output(time, wave, launches, 3, bits, VDD)
    assert (errors, count) == (0, 130)
    assert delay == pytest.approx(DELAY, abs=2e-12)


def test_compare_decides_at_mid_ui():
    print("checking that a late output, 650 ps after its launch edge, still decides at the middle of its UI")
    bits = pattern(60)
    launches = launch_times(70)
    time = np.arange(0.0, launches[-1], STEP)
    late = output_wave(time, launches, 2, bits, delay=650e-12)
    errors, _, delay = rank.compare_output(time, late, launches, 2, bits, VDD)
    assert errors == 0
    assert delay == pytest.approx(650e-12, abs=2e-12)


def test_one_flipped_bit_is_found():
    print("checking that one flipped bit counts one error")
    bits = pattern(130)
    sent = bits.copy()
    sent[77] ^= 1
    launches = launch_times(140)
    time = np.arange(0.0, launches[-1], STEP)
    errors, count, _ = rank.compare_output(time, output_wave(time, launches, 3, sent), launches, 3, bits, VDD)
    assert (errors, count) == (1, 130)


@pytest.mark.parametrize("shift", [1, -1])
def test_bits_shifted_by_one_ui_are_found(shift):
    print(f"checking that bits moved by {shift} UI fail the compare")
    bits = pattern(130)
    launches = launch_times(140)
    time = np.arange(0.0, launches[-1], STEP)
    wave = output_wave(time, launches, 3 + shift, bits)
    errors, _, _ = rank.compare_output(time, wave, launches, 3, bits, VDD)
    assert errors > 40


def test_inverted_output_fails_every_bit():
    print("checking that an inverted output is wrong in every bit")
    bits = pattern(64)
    launches = launch_times(70)
    time = np.arange(0.0, launches[-1], STEP)
    wave = VDD - output_wave(time, launches, 2, bits)
    errors, count, _ = rank.compare_output(time, wave, launches, 2, bits, VDD)
    assert errors == count == 64


def test_missing_events_fail():
    print("checking that a stuck output, too few launch edges and a short record fail")
    bits = pattern(40)
    launches = launch_times(50)
    time = np.arange(0.0, launches[-1], STEP)
    with pytest.raises(MeasurementError, match="never crosses"):
        rank.compare_output(time, np.zeros(len(time)), launches, 2, bits, VDD)
    wave = output_wave(time, launches, 2, bits)
    with pytest.raises(MeasurementError, match="ck625 edges"):
        rank.compare_output(time, wave, launches[:40], 2, bits, VDD)
    short = time < launches[40]
    with pytest.raises(MeasurementError):
        rank.compare_output(time[short], wave[short], launches, 2, bits, VDD)


def test_garbled_waveform_fails():
    print("checking that a waveform with a NaN or time running backwards fails")
    bits = pattern(40)
    launches = launch_times(50)
    time = np.arange(0.0, launches[-1], STEP)
    wave = output_wave(time, launches, 2, bits)
    broken = wave.copy()
    broken[len(wave) // 2] = np.nan
    with pytest.raises(MeasurementError):
        rank.compare_output(time, broken, launches, 2, bits, VDD)
    with pytest.raises(MeasurementError):
        rank.compare_output(time[::-1], wave, launches, 2, bits, VDD)


@pytest.mark.parametrize("results", [[(0, 130), (2, 128), (1, 131)], [(1, 131), (2, 128), (0, 130)],
                                     [(2, 128), (1, 131), (0, 130)]])
def test_summary_sums_errors_and_bits_and_keeps_fewest_bits(results):
    print(f"checking errors, total bits and fewest bits over outputs {results}")
    assert rank.summary(results) == (3, 389, 128)


def test_summary_of_nothing_fails():
    print("checking that no compared output fails")
    with pytest.raises(MeasurementError):
        rank.summary([])


def test_transitions_known_answer():
    print("checking rising and falling counts of 0 1 1 0 1 0 0")
    assert rank.transitions([0, 1, 1, 0, 1, 0, 0]) == (2, 2)
    assert rank.transitions([1, 1, 0, 1]) == (1, 1)
    assert rank.transitions([0, 1, 1, 1]) == (1, 0)
    with pytest.raises(MeasurementError):
        rank.transitions([1])


def test_mux_coverage_splits_even_odd_and_output():
    print("checking the even, odd and output streams of one branch")
    # even carries 0 1 0 1, odd 1 0 1 0, the output all eight
    assert rank.mux_coverage([[0, 1, 1, 0, 0, 1, 1, 0]]) == (1, 1)
    assert rank.mux_coverage([[0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0]]) == (2, 2)
    with pytest.raises(MeasurementError):
        rank.mux_coverage([[0, 1, 1, 1, 0, 0, 1, 0]])


@pytest.mark.parametrize("order", [0, 1])
def test_mux_coverage_takes_the_fewest_in_either_order(order):
    print(f"checking the fewest transitions over two branches, order {order}")
    busy = [0, 1, 1, 0] * 4
    quiet = [0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0]
    streams = [busy, quiet] if order == 0 else [quiet, busy]
    assert rank.mux_coverage(streams) == (2, 2)


def test_mux_coverage_fails_without_both_transitions():
    print("checking that a mux that never falls, or no streams at all, fails")
    with pytest.raises(MeasurementError):
        rank.mux_coverage([[0, 1, 0, 1, 0, 1, 1, 1]])
    with pytest.raises(MeasurementError):
        rank.mux_coverage([])
    with pytest.raises(MeasurementError):
        rank.mux_coverage([[1, 0]])


def test_prbs7_covers_every_latch_mux_in_eight_half_words():
    print("checking that 8 half-words of precoded PRBS7 give every latch-mux both transitions")
    coded = measure.precode(measure.prbs7(rank.SENT_HALF_WORDS * 32))
    streams = [rank.expected_bits(coded, branch, rank.COMPARED_HALF_WORDS) for branch in range(8)]
    assert sum(len(stream) for stream in streams) == 256
    assert rank.mux_coverage(streams) == (2, 2)


def test_power_known_answer_with_narrow_spikes():
    print("checking power of 0.5 mA with a 5 ps, 10 mA spike every 800 ps")
    moments = 1e-9 + SLOT * np.arange(20) + 0.3e-9
    time = np.unique(np.concatenate(([0.0, 20e-9], moments - 5e-12, moments, moments + 5e-12,
                                   50e-12 + np.arange(0.0, 19.9e-9, 100e-12))))
    current = np.full(len(time), 0.5e-3)
    current[np.isin(time, moments)] += 10e-3
    start, stop = 1e-9, 1e-9 + 16 * SLOT
    power = rank.supply_power(time, current, VDD, start, stop)
    assert power == pytest.approx(VDD * (0.5e-3 + 10e-3 * 5e-12 / SLOT), rel=1e-6)


def test_power_window_must_lie_in_the_record():
    print("checking that an empty window or one past the record fails")
    time = np.linspace(0.0, 10e-9, 101)
    current = np.full(101, 1e-3)
    assert rank.supply_power(time, current, VDD, 2e-9, 6e-9) == pytest.approx(1.2e-3)
    with pytest.raises(MeasurementError):
        rank.supply_power(time, current, VDD, 6e-9, 6e-9)
    with pytest.raises(MeasurementError):
        rank.supply_power(time, current, VDD, 2e-9, 12e-9)


def synthetic_run(halfwords=rank.COMPARED_HALF_WORDS, shifted_branch=None, power_ma=1.0):
    """A rank run with ideal clocks whose outputs carry the coded lanes, launched as the rank launches them."""
    coded = measure.precode(measure.prbs7(rank.SENT_HALF_WORDS * 32))
    stop = rank.stop_time(halfwords)
    time = np.arange(0.0, stop, STEP)
    period = rank.PERIOD
    ck312_edges = rank.CLOCK_START + period / 2 * np.arange(int(stop / (period / 2)))
    ck625_edges = rank.CLOCK_START + SLOT * np.arange(int(stop / SLOT))
    table = {"time": time,
             "ck312": levels(time, ck312_edges, VDD * (np.arange(len(ck312_edges)) % 2 == 0), 0.0),
             "ck625": levels(time, ck625_edges, VDD * (np.arange(len(ck625_edges)) % 2 == 0), 0.0),
             "irank": np.full(len(time), power_ma * 1e-3)}
    first = int(np.argmin(np.abs(ck625_edges - rank.FIRST_LOAD - rank.LAUNCH_DELAY)))
    for branch in range(8):
        bits = rank.expected_bits(coded, branch, halfwords + 1)
        start = first + (1 if branch == shifted_branch else 0)
        table[f"y{branch}"] = output_wave(time, ck625_edges, start, bits[:len(ck625_edges) - start])
    return table, coded


def test_analyse_known_answer():
    print("checking the whole analysis on an ideal rank run of eight half-words")
    table, coded = synthetic_run()
    figures = rank.analyse(table, coded, VDD)
    assert (figures["errors"], figures["bits"], figures["bits_per_output"]) == (0, 256, 32)
    assert figures["power"] == pytest.approx(1.2e-3, rel=1e-6)
    assert figures["window"][1] - figures["window"][0] == pytest.approx(32 * SLOT, abs=1e-12)


@pytest.mark.parametrize("branch", [0, 5])
def test_analyse_finds_one_shifted_output(branch):
    print(f"checking that output y{branch} one UI late gives errors")
    table, coded = synthetic_run(shifted_branch=branch)
    assert rank.analyse(table, coded, VDD)["errors"] > 0


def test_analyse_fails_without_the_loading_edge():
    print("checking that a run whose ck312 never rises near the first load fails")
    table, coded = synthetic_run()
    table["ck312"] = np.zeros(len(table["time"]))
    with pytest.raises(MeasurementError):
        rank.analyse(table, coded, VDD)


def test_read_run_fails_on_missing_or_garbled_file(tmp_path):
    print("checking that a missing, short-rowed or unparsable waveform file fails")
    with pytest.raises(SimulationError):
        rank.read_run(tmp_path / "rank.txt")
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(SimulationError):
        rank.read_run(narrow)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(["0", "x"] * 11) + "\n")
    with pytest.raises(SimulationError):
        rank.read_run(garbled)


def fake_ngspice(log_text, code=0):
    def run(command, cwd, stdout, stderr, env):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, code)
    return run


@pytest.mark.parametrize("log_text, code", [("Error: no convergence in operating point\n", 0),
                                            ("doAnalyses: TRAN:  Timestep too small\n", 0),
                                            ("all fine\n", 1)])
def test_failed_log_fails_the_run(tmp_path, monkeypatch, log_text, code):
    print(f"checking that a log with {log_text.strip()!r} and exit code {code} fails")
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("* kit\n")
    monkeypatch.setattr(spice, "KIT_SPICEINIT", spiceinit)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(log_text, code))
    with pytest.raises(SimulationError):
        spice.run("deck\n", tmp_path / "run", "rank")


def test_operating_point_ladder_moves_on_only_for_operating_points(tmp_path, monkeypatch):
    print("checking that the rank deck tries the next way only when the operating point failed")
    tried = []

    def failing(text):
        def run(deck, folder, name):
            tried.append(deck)
            if len(tried) == 1:
                raise SimulationError(text)
            return 1.0
        return run

    monkeypatch.setattr(spice, "run", failing("ngspice run rank failed (no convergence in operating point)"))
    assert rank.run_deck(lambda control: control, tmp_path) == 1.0
    assert tried == list(rank.WAYS.values())[:2]
    tried.clear()
    monkeypatch.setattr(spice, "run", failing("ngspice run rank failed (unknown subckt)"))
    with pytest.raises(SimulationError):
        rank.run_deck(lambda control: control, tmp_path)
    assert len(tried) == 1


class FakeCorner:
    name = "tt"
    vdd = 1.2
    vcc = 2.5


def pulse_sources(lines):
    """Each PULSE source of the CML clocks as (low-to-high, first, second, delay, width, period)."""
    found = {}
    for line in lines:
        if "PULSE(" not in line:
            continue
        name = line.split()[0]
        values = [float(value) for value in line.split("PULSE(")[1].rstrip(")").split()]
        found[name] = values
    return found


def test_cml_clock_sources_known_levels_and_phases():
    print("checking the CML clocks at lvl_down's inputs: levels, periods, polarity and the divider delay")
    sources = pulse_sources(rank.cml_clock_sources(FakeCorner))
    assert sorted(sources) == ["vc312n", "vc312p", "vc625n", "vc625p"]
    high = FakeCorner.vcc - 0.9
    low = high - 0.3
    assert sources["vc625p"][:2] == pytest.approx([low, high], abs=1e-4)
    assert sources["vc625n"][:2] == pytest.approx([high, low], abs=1e-4)
    assert sources["vc625p"][6] == pytest.approx(rank.PERIOD / 2)
    assert sources["vc312p"][6] == pytest.approx(rank.PERIOD)
    assert sources["vc312p"][2] - sources["vc625p"][2] == pytest.approx(rank.DIVIDER_DELAY, abs=1e-15)
    duty = (sources["vc625p"][5] + sources["vc625p"][3]) / sources["vc625p"][6]
    assert duty == pytest.approx(0.5, abs=1e-9)


def test_rank_deck_clocks_come_from_lvl_down_on_their_loads():
    print("checking that the rank deck makes ck312 and ck625 in lvl_down and completes their loads")
    corner = FakeCorner()
    corner.header = "header.spice"
    corner.netlist = "cells.spice"
    coded = measure.precode(measure.prbs7(rank.SENT_HALF_WORDS * rank.HALF_WORD))
    deck = rank.rank_deck(corner, coded, 20e-9, "")
    downs = [line.split() for line in deck.splitlines() if line.startswith("xdown")]
    assert sorted(line[3] for line in downs) == ["ck312", "ck625"]
    assert all(line[-1] == "lvl_down" for line in downs)
    loads = {line.split()[1]: line.split()[3] for line in deck.splitlines() if line.startswith("cload_")}
    assert sorted(loads) == ["ck312", "ck625"]
    assert not any(line.startswith(("vck312", "vck625")) for line in deck.splitlines())
