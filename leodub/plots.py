"""Plots of lane, model, training and return-loss runs"""

import argparse
import sys
import textwrap
import zipfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches.return_loss import data_file, read_case, return_loss_db  # noqa: E402
from leodub import model  # noqa: E402
from leodub.measure import MeasurementError  # noqa: E402
from leodub.rate import UNIT  # noqa: E402


def eye_plot(record, output, title):
    """Far-end eye over the compared bits, two UI wide, centred on the sampling instant."""
    data = np.load(record)
    time, far, centre = data["time"], data["far"], float(data["centre"])
    first = int(data["first"])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)

    # overlay one trace for each compared bit
    grid = np.linspace(-UNIT, UNIT, 201)
    for index in range(first, first + 127):
        instant = centre + index * UNIT
        if instant + UNIT > time[-1]:
            break
        axes.plot(grid * 1e12, 1e3 * np.interp(instant + grid, time, far), color="tab:blue", alpha=0.25,
                  linewidth=0.7)

    axes.axvline(0.0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("far-end differential voltage (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


CORNERS = ("tt", "slow", "fast", "cold")
RETURN_LOSS_CASES = {"reset": "-", "trained": "--"}
RETURN_LOSS_LIMIT_DB = 8.0


def return_loss_plot(run_pattern, output, title):
    """Return loss of both code cases at every corner, from the return_loss bench's data files."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for colour, corner in zip(("tab:blue", "tab:red", "tab:green", "tab:purple"), CORNERS):
        folder = Path(run_pattern.format(corner=corner))
        for case, style in RETURN_LOSS_CASES.items():
            data = read_case(data_file(folder, case))
            axes.plot(data["frequency"] / 1e9, return_loss_db(data["zdd"]), style, color=colour, linewidth=1,
                      label=f"{corner} {case}")

    axes.axhline(RETURN_LOSS_LIMIT_DB, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 5)
    axes.set_ylim(0, 40)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential return loss (dB)")
    axes.set_title(textwrap.fill(title, 70), fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "written by leodub/plots.py (make return-loss-plot)"})
    plt.close(figure)


MARGIN_KEYS = ("corner", "codes", "signs", "phases", "heights", "bathtub_phases", "bathtub_rates", "offset", "spread",
               "timed_height", "static_budget", "offset_budget", "dac_budget", "noise", "height", "stretch",
               "stretch_noise", "stretch_budget", "stretch_count")
FIGURE_KEYS = MARGIN_KEYS[7:]
STRETCH_LIMIT = 20e-3
MODEL_HEIGHT_LIMIT = 40e-3
RATE_FLOOR = 1e-20


def voltage_budget(data, rate):
    """Offsets, tail DAC mismatch and the output stage's noise at an error rate (V)."""
    return (data["static_budget"] + data["offset_budget"] + data["dac_budget"]
            - model.eye_at_rate(0.0, 0.0, data["noise"], 0.0, rate))


def read_margin(path):
    """Phase scan, budgets and bathtub that the model bench saved, from model.npz or its run folder."""
    path = Path(path)
    if path.is_dir():
        path = path / "model.npz"
    if not path.is_file():
        raise MeasurementError(f"no model data at {path}")
    try:
        with np.load(path) as stored:
            missing = [key for key in MARGIN_KEYS if key not in stored.files]
            if missing:
                raise MeasurementError(f"{path} holds no {', '.join(missing)}")
            data = {key: stored[key] for key in MARGIN_KEYS}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise MeasurementError(f"{path} is not a readable model record: {error}") from error

    # check the shapes and that the figures agree with each other
    data["corner"] = str(data["corner"])
    for key in MARGIN_KEYS[1:]:
        data[key] = np.asarray(data[key], dtype=float)
        if not np.all(np.isfinite(data[key])):
            raise MeasurementError(f"{path}: {key} is not finite")
    for phases, values in (("phases", "heights"), ("bathtub_phases", "bathtub_rates")):
        phases, values = data[phases], data[values]
        if phases.ndim != 1 or phases.shape != values.shape or len(phases) < 10 or np.any(np.diff(phases) <= 0):
            raise MeasurementError(f"{path}: the phase scan is not a rising run of phases with one value each")
    if np.any(data["bathtub_rates"] < 0) or np.any(data["bathtub_rates"] > 1):
        raise MeasurementError(f"{path}: the bathtub holds a rate outside 0 to 1")
    if data["codes"].shape != (5,) or data["signs"].shape != (5,):
        raise MeasurementError(f"{path}: codes and signs need one entry a tap")
    for key in FIGURE_KEYS:
        if data[key].shape != ():
            raise MeasurementError(f"{path}: {key} is not one figure")
        data[key] = float(data[key])
    if abs(data["height"] - (data["timed_height"] - voltage_budget(data, model.STRETCH_RATE))) > 1e-6:
        raise MeasurementError(f"{path}: the eye height does not equal the peak distortion less its budgets")
    if abs(data["stretch_noise"] - np.hypot(model.STRETCH_NOISE, data["noise"])) > 1e-9:
        raise MeasurementError(f"{path}: the stretch noise is not 1 mV rms with the circuit's")
    if abs(data["stretch_budget"] - (data["static_budget"] + data["offset_budget"] + data["dac_budget"])) > 1e-9:
        raise MeasurementError(f"{path}: the stretch budget is not the offsets and the tail DAC mismatch")
    if data["stretch_count"] != int(data["stretch_count"]) or data["stretch_count"] < model.MAIN_INDEX + 2:
        raise MeasurementError(f"{path}: the stretch figure's cursor count is not a count")

    # the bathtub at the sampling phase must agree with the sign of the stretch figure
    rate = np.interp(0.0, data["bathtub_phases"], data["bathtub_rates"])
    if abs(data["stretch"]) > 0.1e-3 and (data["stretch"] > 0) != (rate < model.STRETCH_RATE):
        raise MeasurementError(f"{path}: the bathtub gives {rate:.3g} at the sampling phase, which does not agree "
                               f"with {1e3 * data['stretch']:.2f} mV at {model.STRETCH_RATE:g}")
    return data


def margin_plot(paths, output, title):
    """Model sub-eye against sampling phase, and the bathtub of the statistical eye, one colour a run."""
    runs = [read_margin(path) for path in paths]
    figure, (scan, tub) = plt.subplots(1, 2, figsize=(9, 3.8), dpi=100)
    for colour, data in zip(("tab:blue", "tab:red", "tab:green", "tab:purple"), runs):
        corner = data["corner"]
        phase = (data["phases"] - data["offset"]) * 1e12
        budget = voltage_budget(data, model.STRETCH_RATE)
        scan.plot(phase, 1e3 * data["heights"], color=colour, linewidth=1, label=f"{corner} peak distortion")
        scan.plot(phase, 1e3 * (data["heights"] - budget), "--", color=colour, linewidth=1,
                  label=f"{corner} less {1e3 * budget:.1f} mV of voltage budget")

        # the timing budget is the spread about the centre
        half = 0.5e12 * data["spread"]
        scan.axvspan(-half, half, color=colour, alpha=0.12)
        scan.plot([0.0], [1e3 * data["height"]], "o", color=colour, markersize=4,
                  label=f"{corner} after both budgets, {1e3 * data['height']:.1f} mV")

        # draw rates below the floor on it
        tub.semilogy(1e12 * data["bathtub_phases"], np.maximum(data["bathtub_rates"], RATE_FLOOR), color=colour,
                     linewidth=1, label=f"{corner}, {1e3 * data['stretch_noise']:.2f} mV rms, "
                                        f"{1e3 * data['stretch']:.1f} mV at {model.STRETCH_RATE:g}")

    scan.axhline(1e3 * MODEL_HEIGHT_LIMIT, color="black", linewidth=0.8, linestyle=":")
    scan.axhline(0.0, color="black", linewidth=0.5)
    scan.set_xlabel("sampling phase from the eye centre (ps)")
    scan.set_ylabel("sub-eye height (mV)")
    scan.set_ylim(-40, 1e3 * max(data["heights"].max() for data in runs) + 45)
    scan.set_title("against sampling phase at the trained codes, timing budget shaded", fontsize=8)
    scan.set_xlim(-35, 35)
    scan.legend(fontsize=6, loc="upper left")
    scan.grid(alpha=0.3)

    tub.axhline(model.STRETCH_RATE, color="black", linewidth=0.8, linestyle=":")
    tub.set_xlim(-35, 35)
    tub.set_ylim(RATE_FLOOR / 3, 1)
    tub.set_xlabel("sampling phase from the eye centre (ps)")
    tub.set_ylabel("error rate of the smallest sub-eye")
    tub.set_title(textwrap.fill(f"bathtub of the statistical eye, {1e3 * model.STRETCH_NOISE:.0f} mV rms and the "
                                f"circuit's noise, {1e12 * model.STRETCH_JITTER:.0f} ps rms jitter, rates below "
                                f"{RATE_FLOOR:g} drawn at it", 75), fontsize=8)
    tub.legend(fontsize=6, loc="upper center")
    tub.grid(alpha=0.3, which="major")

    corners = " and ".join(data["corner"] for data in runs)
    figure.suptitle(textwrap.fill(f"{title}, {corners}, model", 110), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "written by leodub/plots.py (make margin-plot)"})
    plt.close(figure)


TRACE_COLUMNS = ["case", "messages", "pre", "main", "post1", "post2", "post3"]
SIDE_TAPS = {"pre": 0, "post1": 2, "post2": 3, "post3": 4}


def read_trace(path):
    """Signed tap codes against messages sent for each case of the logic bench's training_trace.csv.

    Returns {case: (messages, codes)} with codes an array [row, tap].
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no training trace at {path}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != TRACE_COLUMNS:
        raise MeasurementError(f"{path} does not begin with the columns {','.join(TRACE_COLUMNS)}")
    rows = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(TRACE_COLUMNS):
            raise MeasurementError(f"{path}: line '{line}' has {len(fields)} fields")
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable line '{line}'") from error
        if values[0] < 0 or any(abs(code) > model.FULL_CODE for code in values[1:]):
            raise MeasurementError(f"{path}: line '{line}' is out of range")
        rows.setdefault(fields[0], []).append(values)
    if not rows:
        raise MeasurementError(f"{path} holds no trace")
    traces = {}
    for case, values in rows.items():
        table = np.array(values)
        if len(table) < 2 or np.any(np.diff(table[:, 0]) < 0):
            raise MeasurementError(f"{path}: the messages of case {case} do not rise")
        traces[case] = (table[:, 0], table[:, 1:])
    return traces


def training_plot(path, output, title, cases=None):
    """Side-tap codes against back-channel messages, one panel a case, with the averaging window shaded."""
    from leodub import training

    traces = read_trace(path)
    cases = cases or list(traces)
    missing = [case for case in cases if case not in traces]
    if missing:
        raise MeasurementError(f"{path} holds no trace of {', '.join(missing)}")
    figure, panels = plt.subplots(1, len(cases), figsize=(4.5 * len(cases), 3.4), dpi=100, squeeze=False,
                                  sharey=True)
    for axes, case in zip(panels[0], cases):
        messages, codes = traces[case]
        first = training.SETTLING_MESSAGES
        axes.axvspan(first, first + training.AVERAGED_MESSAGES, color="0.9", label="averaged")
        for colour, (name, column) in zip(("tab:blue", "tab:red", "tab:green", "tab:purple"), SIDE_TAPS.items()):
            axes.step(messages, codes[:, column], where="post", color=colour, linewidth=1, label=name)
        axes.set_title(f"{case}, ends at {', '.join(f'{code:+d}' for code in codes[-1])}", fontsize=8)
        axes.set_xlabel("back-channel messages")
        axes.axhline(0.0, color="black", linewidth=0.5)
        axes.set_ylim(-model.FULL_CODE - 1, model.FULL_CODE + 1)
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("signed tap code (main held at 15)")
    panels[0][0].legend(fontsize=7, ncol=5, loc="upper center")
    figure.suptitle(textwrap.fill(title, 110), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "written by leodub/plots.py (make training-plot)"})
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Leodub plots from lane and return-loss runs")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--eye", help="eye.npz written by the lane bench")
    source.add_argument("--return-loss", help="run folder of the return_loss bench, with {corner} in it")
    source.add_argument("--margin", nargs="+", help="run folders of the model bench, or their model.npz")
    source.add_argument("--training", help="training_trace.csv written by the logic bench")
    parser.add_argument("--case", action="append", help="training case to plot, every case if not given")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    if options.margin or options.training:
        print(f"reading {' '.join(options.margin or [options.training])}", flush=True)
        try:
            if options.margin:
                margin_plot(options.margin, options.out, options.title)
            else:
                training_plot(options.training, options.out, options.title, options.case)
        except MeasurementError as error:
            print(error, file=sys.stderr)
            return 1
        print(f"wrote {options.out}")
        return 0
    if options.return_loss:
        print(f"reading return_loss runs from {options.return_loss}", flush=True)
        try:
            return_loss_plot(options.return_loss, options.out, options.title)
        except MeasurementError as error:
            print(f"{error}; run the return_loss bench at every corner first", file=sys.stderr)
            return 1
        print(f"wrote {options.out}")
        return 0
    record = Path(options.eye)
    if not record.is_file():
        print(f"no lane record at {record}; run the lane bench first", file=sys.stderr)
        return 1
    eye_plot(record, options.out, options.title)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
