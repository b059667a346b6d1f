"""Margin and training plot input tests"""

from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from leodub import plots
from leodub.logic import write_traces
from leodub.measure import MeasurementError
from leodub.training import TrainingResult

CASES = Path(__file__).parent / "cases"
Q_1E12 = 7.034484


def margin_record(**changes):
    """A model record with a triangular eye, 1 mV rms noise and a bathtub of a 30 mV eye with 2 mV rms."""
    phases = np.arange(-50e-12, 50e-12, 1e-12)
    heights = 60e-3 - 1e-3 * np.abs(phases - 5e-12) / 1e-12
    bathtub_phases = np.arange(-50e-12, 50.5e-12, 1e-12)
    bathtub_rates = norm.sf((15e-3 - 0.5e-3 * np.abs(bathtub_phases) / 1e-12) / 2e-3)
    data = {"corner": "slow", "codes": [2, 15, 10, 11, 1], "signs": [1, 0, 0, 1, 1], "phases": phases,
            "heights": heights, "bathtub_phases": bathtub_phases, "bathtub_rates": bathtub_rates, "offset": 5e-12,
            "spread": 4e-12, "timed_height": 58e-3, "static_budget": 1e-3, "offset_budget": 2e-3,
            "dac_budget": 0.5e-3, "noise": 1e-3, "stretch": 30e-3 - 2 * Q_1E12 * 2e-3,
            "stretch_noise": np.hypot(1e-3, 1e-3), "stretch_budget": 3.5e-3, "stretch_count": 180}
    data["height"] = data["timed_height"] - 3.5e-3 - 2 * Q_1E12 * 1e-3
    data.update(changes)
    return data


def write_margin(folder, **changes):
    path = Path(folder) / "model.npz"
    np.savez(path, **margin_record(**changes))
    return path


def test_margin_record_read_with_its_budgets(tmp_path):
    print("checking a known model record, its budgets and its bathtub")
    write_margin(tmp_path)
    data = plots.read_margin(tmp_path)
    assert data["corner"] == "slow"
    assert data["heights"].max() == pytest.approx(60e-3)
    assert data["phases"][np.argmax(data["heights"])] == pytest.approx(data["offset"])
    assert plots.voltage_budget(data, 1e-12) == pytest.approx(3.5e-3 + 14.069e-3, abs=2e-6)
    assert data["bathtub_rates"].min() == pytest.approx(norm.sf(7.5))
    assert data["bathtub_phases"][np.argmin(data["bathtub_rates"])] == pytest.approx(0.0, abs=1e-15)
    assert data["stretch_count"] == 180


@pytest.mark.parametrize("stretch", [5e-3, -5e-3])
def test_stretch_figure_must_agree_with_the_bathtub(tmp_path, stretch):
    print(f"checking that a stretch figure of {1e3 * stretch:+.0f} mV against the bathtub's sign fails")

    # a bathtub at 1e-9 at the sampling phase is closed at 1e-12, one at 1e-15 is open
    rate = 1e-9 if stretch > 0 else 1e-15
    record = margin_record()
    write_margin(tmp_path, stretch=stretch, bathtub_rates=np.maximum(record["bathtub_rates"], rate))
    with pytest.raises(MeasurementError):
        plots.read_margin(tmp_path)
    write_margin(tmp_path, stretch=-stretch, bathtub_rates=np.maximum(record["bathtub_rates"], rate))
    assert plots.read_margin(tmp_path)["stretch"] == -stretch


def test_missing_margin_record_fails(tmp_path):
    print("checking that a folder without model.npz fails")
    with pytest.raises(MeasurementError):
        plots.read_margin(tmp_path)


@pytest.mark.parametrize("garble", ["text", "empty", "truncated", "missing_key", "nan", "short_scan", "falling_phases", "codes",
                                    "height", "bathtub_shape", "bathtub_rate", "stretch_noise", "stretch_budget",
                                    "stretch_count"])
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
        del record["bathtub_rates"]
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
    elif garble == "bathtub_shape":
        write_margin(tmp_path, bathtub_rates=margin_record()["bathtub_rates"][:-1])
    elif garble == "bathtub_rate":
        write_margin(tmp_path, bathtub_rates=-margin_record()["bathtub_rates"])
    elif garble == "stretch_noise":
        write_margin(tmp_path, stretch_noise=1e-3)
    elif garble == "stretch_budget":
        write_margin(tmp_path, stretch_budget=3.5e-3 + 14.069e-3)
    else:
        write_margin(tmp_path, stretch_count=180.5)
    with pytest.raises(MeasurementError):
        plots.read_margin(path)


def test_margin_plot_from_two_runs(tmp_path):
    print("checking the margin plot from two run folders, and a missing one")
    for corner in ("tt", "slow"):
        (tmp_path / corner).mkdir()
        write_margin(tmp_path / corner, corner=corner)

    # a bathtub whose centre lies below every rate the model resolves
    rates = margin_record()["bathtub_rates"]
    write_margin(tmp_path / "slow", corner="slow", bathtub_rates=np.where(rates < 1e-30, 0.0, rates))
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
