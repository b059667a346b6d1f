"""Reset release edge of the divider chain"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from leodub.measure import MeasurementError, edge_times, read_named_table

DATA_NAME = "release_edge.dat"
COLUMNS = ["time", "rst", "vdd", "ck_divp", "ck_divn", "rstp", "rstn", "c5p", "c5n"]
WHOLE_PERIOD_TOLERANCE = 10e-12


def read_waveforms(path):
    """Columns of the wrdata file that the cml_clock deck writes, by name."""
    table = read_named_table(path, COLUMNS, "release waveforms")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def first_after(times, start, what):
    """First crossing at or after start."""
    later = times[times >= start]
    if len(later) == 0:
        raise MeasurementError(f"no {what} after {start * 1e9:.4f} ns")
    return float(later[0])


def figures(waves):
    """release_edge and launch_ps, with the edge that launches the release counted as edge 0."""
    time = waves["time"]
    clock = waves["ck_divp"] - waves["ck_divn"]
    clock_rises = edge_times(time, clock, 0.0, rising=True)
    if len(clock_rises) < 3:
        raise MeasurementError("ck10 has fewer than three rising crossings in the record")
    period = float(np.median(np.diff(clock_rises)))

    # find the release of rst at half of vdd
    rst_falls = edge_times(time, waves["rst"] - 0.5 * waves["vdd"], 0.0, rising=False)
    if len(rst_falls) == 0:
        raise MeasurementError("rst never falls through vdd/2")
    release = float(rst_falls[0])

    # find the flip-flop's release and the first ck5 rise after rst's
    launch = first_after(edge_times(time, waves["rstp"] - waves["rstn"], 0.0, rising=False), release,
                         "falling crossing of the reset flip-flop's output")
    first_ck5 = first_after(edge_times(time, waves["c5p"] - waves["c5n"], 0.0, rising=True), release,
                            "rising crossing of ck5")

    # The launching edge precedes the flip-flop's output by less than a period,
    # as does the starting edge the first ck5 rise.
    edge0 = first_after(clock_rises, launch - period, "ck10 rising crossing before the release launch")
    start = first_after(clock_rises, first_ck5 - period, "ck10 rising crossing before the first ck5 edge")

    count = int(np.searchsorted(clock_rises, start) - np.searchsorted(clock_rises, edge0))
    span = start - edge0
    if abs(span - count * period) > WHOLE_PERIOD_TOLERANCE:
        raise MeasurementError(f"{count} ck10 edges span {span * 1e12:.1f} ps, not {count} periods of "
                               f"{period * 1e12:.1f} ps within {WHOLE_PERIOD_TOLERANCE * 1e12:.0f} ps")
    return {"release_edge": count, "launch_ps": (launch - edge0) * 1e12}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="ck10 edge on which the dividers leave reset")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.folder:
        print("release_edge: no run folder, give --folder or run under signoff", file=sys.stderr)
        return 1
    path = Path(options.folder) / DATA_NAME
    try:
        print(f"release_edge: reading {path}", flush=True)
        printed = figures(read_waveforms(path))
    except MeasurementError as error:
        print(f"release_edge: {error}", file=sys.stderr)
        return 1
    print(f"release_edge = {printed['release_edge']}")
    print(f"launch_ps = {printed['launch_ps']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
