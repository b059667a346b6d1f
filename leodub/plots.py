"""Plots of lane and return-loss runs"""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches.return_loss import data_file, read_case, return_loss_db  # noqa: E402
from leodub.measure import MeasurementError  # noqa: E402

UNIT = 100e-12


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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Leodub plots from lane and return-loss runs")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--eye", help="eye.npz written by the lane bench")
    source.add_argument("--return-loss", help="run folder of the return_loss bench, with {corner} in it")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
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
