"""Plots of lane runs"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Leodub plots from lane runs")
    parser.add_argument("--eye", required=True, help="eye.npz written by the lane bench")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    record = Path(options.eye)
    if not record.is_file():
        print(f"no lane record at {record}; run the lane bench first", file=sys.stderr)
        return 1
    eye_plot(record, options.out, options.title)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
