"""Reset release edge tests"""

import numpy as np
import pytest

from benches import release_edge
from leodub.measure import MeasurementError

PERIOD = 100e-12
VDD = 1.2
COMMON = 1.9
TIME = np.arange(0.0, 3e-9, 1e-12)


def clock_pair(time, stretch=0.0, stretch_at=None):
    """ck10 pair whose rising crossings fall on whole 100 ps, delayed by stretch after stretch_at."""
    delay = np.zeros_like(time)
    if stretch_at is not None:
        delay = stretch * np.clip((time - stretch_at) / 40e-12, 0.0, 1.0)
    swing = 0.2 * np.sin(2 * np.pi * (time - delay) / PERIOD)
    return COMMON + swing, COMMON - swing


def step_pair(time, at, width=10e-12, amplitude=0.25):
    """Differential pair that falls from +amplitude to -amplitude, crossing at the given time."""
    swing = amplitude * np.tanh(-(time - at) / width)
    return COMMON + swing, COMMON - swing


def divider_pair(time, first_rise, amplitude=0.25):
    """ck5 pair held low, then toggling at 5 GHz from its first rising crossing."""
    swing = amplitude * np.tanh(5 * np.sin(2 * np.pi * (time - first_rise) / (2 * PERIOD)))
    swing = np.where(time < first_rise - PERIOD / 2, -amplitude * np.tanh(5.0), swing)
    return COMMON + swing, COMMON - swing


def waveforms(launch, first_ck5, **clock):
    """Every column of the deck's file for given crossing times, with rst through vdd/2 at 1.05 ns."""
    time = TIME
    rst = VDD * np.clip((1.1e-9 - time) / 0.1e-9, 0.0, 1.0)
    ck_divp, ck_divn = clock_pair(time, **clock)
    rstp, rstn = step_pair(time, launch)
    c5p, c5n = divider_pair(time, first_ck5)
    return {"time": time, "rst": rst, "vdd": np.full_like(time, VDD), "ck_divp": ck_divp, "ck_divn": ck_divn,
            "rstp": rstp, "rstn": rstn, "c5p": c5p, "c5n": c5n}


def write_waves(folder, waves):
    rows = [" ".join(release_edge.COLUMNS)]
    table = np.column_stack([waves[name] for name in release_edge.COLUMNS])
    rows += [" ".join(f"{value:.8e}" for value in row) for row in table]
    path = folder / release_edge.DATA_NAME
    path.write_text("\n".join(rows) + "\n")
    return path


def read_back(folder, waves):
    return release_edge.figures(release_edge.read_waveforms(write_waves(folder, waves)))


# (launch crossing, first ck5 rise, release_edge, launch_ps)
CASES = {
    "edge_1": (1.13e-9, 1.26e-9, 1, 30.0),
    "edge_2": (1.245e-9, 1.425e-9, 2, 45.0),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_known_release_edge(tmp_path, case):
    launch, first_ck5, edge, launch_ps = CASES[case]
    print(f"checking release on edge {edge}, launch {launch_ps:.0f} ps after edge 0")
    printed = read_back(tmp_path, waveforms(launch, first_ck5))
    assert printed["release_edge"] == edge
    assert printed["launch_ps"] == pytest.approx(launch_ps, abs=0.5)


@pytest.mark.parametrize("case", sorted(CASES))
def test_later_divider_gives_one_more(tmp_path, case):
    launch, first_ck5, edge, launch_ps = CASES[case]
    print(f"checking that a divider one period later than in {case} counts edge {edge + 1}")
    printed = read_back(tmp_path, waveforms(launch, first_ck5 + PERIOD))
    assert printed["release_edge"] == edge + 1
    assert printed["launch_ps"] == pytest.approx(launch_ps, abs=0.5)


def test_swapped_clock_is_another_edge(tmp_path):
    print("checking that ck10 read with swapped polarity counts from another edge")
    waves = waveforms(1.13e-9, 1.26e-9)
    waves["ck_divp"], waves["ck_divn"] = waves["ck_divn"], waves["ck_divp"]
    printed = read_back(tmp_path, waves)
    assert printed["release_edge"] == 2
    assert printed["launch_ps"] == pytest.approx(80.0, abs=0.5)


def test_swapped_divider_is_another_edge(tmp_path):
    print("checking that ck5 read with swapped polarity gives another start edge")
    waves = waveforms(1.13e-9, 1.26e-9)
    waves["c5p"], waves["c5n"] = waves["c5n"], waves["c5p"]
    assert read_back(tmp_path, waves)["release_edge"] != 1


def test_stretched_period_fails(tmp_path):
    print("checking that a count 30 ps off whole ck10 periods fails, and 5 ps off passes")
    with pytest.raises(MeasurementError, match="not 1 periods"):
        read_back(tmp_path, waveforms(1.13e-9, 1.29e-9, stretch=30e-12, stretch_at=1.14e-9))
    printed = read_back(tmp_path, waveforms(1.13e-9, 1.265e-9, stretch=5e-12, stretch_at=1.14e-9))
    assert printed["release_edge"] == 1


@pytest.mark.parametrize("missing", ["rst", "launch", "ck5", "ck10"])
def test_missing_crossing_fails(tmp_path, missing):
    print(f"checking that a missing {missing} crossing fails")
    waves = waveforms(1.13e-9, 1.26e-9)
    if missing == "rst":
        waves["rst"] = np.full_like(TIME, VDD)
    elif missing == "launch":
        waves["rstp"], waves["rstn"] = step_pair(TIME, 5e-9)
    elif missing == "ck5":
        waves["c5p"], waves["c5n"] = divider_pair(TIME, 5e-9)
    else:
        waves["ck_divp"] = waves["ck_divn"] + 0.1
    with pytest.raises(MeasurementError):
        read_back(tmp_path, waves)
    assert release_edge.main(["--folder", str(tmp_path)]) == 1


def test_main_prints_both_figures(tmp_path, capsys):
    print("checking the printed names")
    write_waves(tmp_path, waveforms(1.13e-9, 1.26e-9))
    assert release_edge.main(["--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "release_edge = 1\n" in output
    assert "launch_ps = 30" in output


def test_missing_file_fails(tmp_path, monkeypatch):
    print("checking that a missing data file or run folder fails")
    with pytest.raises(MeasurementError):
        release_edge.read_waveforms(tmp_path / release_edge.DATA_NAME)
    assert release_edge.main(["--folder", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert release_edge.main([]) == 1


@pytest.mark.parametrize("garble", ["words", "short_row", "header", "empty", "nan", "order"])
def test_garbled_file_fails(tmp_path, garble):
    print(f"checking that a garbled data file ({garble}) fails")
    path = write_waves(tmp_path, waveforms(1.13e-9, 1.26e-9))
    lines = path.read_text().splitlines()
    if garble == "words":
        lines[5] = "ngspice stopped here"
    elif garble == "short_row":
        lines[5] = " ".join(lines[5].split()[:5])
    elif garble == "header":
        lines[0] = "time rst ck_divp ck_divn"
    elif garble == "empty":
        lines = []
    elif garble == "nan":
        lines[5] = " ".join(["nan"] * len(release_edge.COLUMNS))
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        release_edge.read_waveforms(path)
    assert release_edge.main(["--folder", str(tmp_path)]) == 1
