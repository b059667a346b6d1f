"""Margin and training plot input tests"""

from pathlib import Path

import numpy as np
import pytest

from leodub import plots
from leodub.logic import write_traces
from leodub.measure import MeasurementError
from leodub.training import TrainingResult

CASES = Path(__file__).parent / "cases"
Q_1E12 = 7.034484


def margin_record(**changes):
    """A model record with a triangular eye, 1 mV rms noise and 1 mV of jitter term at the centre."""
    phases = np.arange(-50e-12, 50e-12, 1e-12)
    heights = 60e-3 - 1e-3 * np.abs(phases - 5e-12) / 1e-12
    data = {"corner": "slow", "codes": [2, 15, 10, 11, 1], "signs": [1, 0, 0, 1, 1], "phases": phases,
            "heights": heights, "offset": 5e-12, "spread": 4e-12, "timed_height": 58e-3,
            "static_budget": 1e-3, "offset_budget": 2e-3, "dac_budget": 0.5e-3, "noise": 1e-3, "slope": 1e9}
    data["height"] = data["timed_height"] - 3.5e-3 - 2 * Q_1E12 * 1e-3
    data["stretch"] = data["height"] - 2 * Q_1E12 * np.hypot(1e-3, 1e-3)
    data.update(changes)
    return data


def write_margin(folder, **changes):
    path = Path(folder) / "model.npz"
    np.savez(path, **margin_record(**changes))
    return path


def test_margin_record_read_with_its_budgets(tmp_path):
    print("checking a known model record and its budgets")
    write_margin(tmp_path)
    data = plots.read_margin(tmp_path)
    assert data["corner"] == "slow"
    assert data["heights"].max() == pytest.approx(60e-3)
    assert data["phases"][np.argmax(data["heights"])] == pytest.approx(data["offset"])
    assert plots.voltage_budget(data, 1e-12) == pytest.approx(3.5e-3 + 14.069e-3, abs=2e-6)
    assert data["stretch"] == pytest.approx(58e-3 - 17.569e-3 - 19.896e-3, abs=2e-6)


def test_bathtub_meets_the_stretch_figure_and_falls_with_rate(tmp_path):
    print("checking the bathtub against the closed form at 1e-12 and its direction")
    data = plots.read_margin(write_margin(tmp_path))
    low, mid, high = plots.bathtub(data, [1e-15, 1e-12, 1e-6])
    assert mid == pytest.approx(data["stretch"], abs=1e-9)
    assert low < mid < high
    assert high == pytest.approx(58e-3 - 3.5e-3 - 2 * 4.753424 * (1e-3 + np.sqrt(2) * 1e-3), abs=2e-6)


def test_bathtub_counts_the_jitter_through_the_slope(tmp_path):
    print("checking that a steeper eye loses more to the same jitter")
    data = plots.read_margin(write_margin(tmp_path))
    steep = dict(data, slope=3e9)
    difference = plots.bathtub(data, [1e-12])[0] - plots.bathtub(steep, [1e-12])[0]
    assert difference == pytest.approx(2 * Q_1E12 * (np.hypot(1e-3, 3e-3) - np.hypot(1e-3, 1e-3)), abs=1e-8)


def test_missing_margin_record_fails(tmp_path):
    print("checking that a folder without model.npz fails")
    with pytest.raises(MeasurementError):
        plots.read_margin(tmp_path)


@pytest.mark.parametrize("garble", ["text", "empty", "truncated", "missing_key", "nan", "short_scan", "falling_phases", "codes",
                                    "height", "stretch"])
def test_garbled_margin_record_fails(tmp_path, garble):
    print(f"checking that a model record with a {garble} fault fails")
    path = tmp_path / "model.npz"
    if garble == "text":
        path.write_text("phases heights\n1 2\n")
    elif garble == "empty":
        path.write_bytes(b"")
    elif garble == "truncated":
        write_margin(tmp_path)
        path.write_bytes(path.read_bytes()[:600])
    elif garble == "missing_key":
        record = margin_record()
        del record["slope"]
        np.savez(path, **record)
    elif garble == "nan":
        write_margin(tmp_path, noise=np.nan)
    elif garble == "short_scan":
        write_margin(tmp_path, phases=np.arange(5) * 1e-12, heights=np.zeros(5))
    elif garble == "falling_phases":
        record = margin_record()
        write_margin(tmp_path, phases=record["phases"][::-1])
    elif garble == "codes":
        write_margin(tmp_path, codes=[15, 0])
    elif garble == "height":
        write_margin(tmp_path, height=margin_record()["height"] + 1e-3)
    else:
        write_margin(tmp_path, stretch=margin_record()["stretch"] + 1e-3)
    with pytest.raises(MeasurementError):
        plots.read_margin(path)


def test_margin_plot_from_two_runs(tmp_path):
    print("checking the margin plot from two run folders, and a missing one")
    for corner in ("tt", "slow"):
        (tmp_path / corner).mkdir()
        write_margin(tmp_path / corner, corner=corner)
    output = tmp_path / "margin.png"
    folders = [str(tmp_path / "tt"), str(tmp_path / "slow")]
    assert plots.main(["--margin", *folders, "--title", "test", "--out", str(output)]) == 0
    assert output.stat().st_size > 1000
    assert plots.main(["--margin", str(tmp_path / "fast"), "--title", "test", "--out", str(output)]) == 1


def test_known_trace_read():
    print("checking the hand-written trace")
    traces = plots.read_trace(CASES / "training_trace.csv")
    assert list(traces) == ["rising", "falling"]
    messages, codes = traces["rising"]
    assert list(messages) == [0, 16, 48, 96]
    assert list(codes[2]) == [-1, 15, 2, -2, 1]
    messages, codes = traces["falling"]
    assert list(messages) == [0, 32, 64]
    assert list(codes[:, 2]) == [-10, -9, -8]
    assert list(codes[:, 3]) == [0, -1, -2]


def test_plotted_columns_are_the_side_taps():
    print("checking that each plotted line takes its own tap's column")
    for name, column in plots.SIDE_TAPS.items():
        assert plots.TRACE_COLUMNS[column + 2] == name


def test_written_trace_ends_at_the_final_codes(tmp_path):
    print("checking the logic bench's trace writer against the reader")
    result = TrainingResult(codes=[1, 15, 9, 14, 0], signs=[1, 0, 0, 1, 0], done=True, cannot_open=False,
                            messages=2048, trace=[[0, [0, 15, 0, 0, 0]], [40, [-1, 15, 9, -14, 0]]])
    path = tmp_path / "training_trace.csv"
    write_traces(path, {"trainable_16db": result})
    messages, codes = plots.read_trace(path)["trainable_16db"]
    assert list(messages) == [0, 40, 2048]
    assert list(codes[-1]) == [-1, 15, 9, -14, 0]


@pytest.mark.parametrize("text", [
    "",
    "case,messages,pre,main,post1,post2\nx,0,0,15,0,0\n",
    "case,messages,pre,main,post1,post2,post3\nx,0,0,15,0,0\nx,4,0,15,0,0,0\n",
    "case,messages,pre,main,post1,post2,post3\nx,0,0,15,0,0,0\nx,4,0,15,a,0,0\n",
    "case,messages,pre,main,post1,post2,post3\nx,8,0,15,0,0,0\nx,4,0,15,1,0,0\n",
    "case,messages,pre,main,post1,post2,post3\nx,0,0,15,0,0,0\nx,4,0,15,16,0,0\n",
    "case,messages,pre,main,post1,post2,post3\nx,0,0,15,0,0,0\n",
])
def test_garbled_trace_fails(tmp_path, text):
    print(f"checking that a garbled trace fails: {text.splitlines()[-1:] or 'empty'}")
    path = tmp_path / "training_trace.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        plots.read_trace(path)


def test_training_plot_and_missing_input(tmp_path):
    print("checking the training plot, a missing case and a missing file")
    output = tmp_path / "training.png"
    trace = str(CASES / "training_trace.csv")
    assert plots.main(["--training", trace, "--title", "test", "--out", str(output)]) == 0
    assert output.stat().st_size > 1000
    assert plots.main(["--training", trace, "--case", "nothing", "--title", "test", "--out", str(output)]) == 1
    assert plots.main(["--training", str(tmp_path / "none.csv"), "--title", "test", "--out", str(output)]) == 1
