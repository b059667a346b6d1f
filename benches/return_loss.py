"""Return loss and pad capacitance from ac runs"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from leodub.measure import MeasurementError, read_named_table

REFERENCE_OHM = 100.0
TOP_FREQUENCY_HZ = 5e9
CAP_FREQUENCY_HZ = TOP_FREQUENCY_HZ
DECK_TOLERANCE_DB = 0.01


def data_file(folder, case):
    return Path(folder) / f"return_loss_{case}.dat"


def read_case(path):
    """Frequency, the deck's return loss and Zdd from one wrdata file."""
    table = read_named_table(path, ["frequency", "rl_db", "zdd", "zdd"], "ac data")
    return {"frequency": table[:, 0], "rl_db": table[:, 1], "zdd": table[:, 2] + 1j * table[:, 3]}


def return_loss_db(zdd, reference=REFERENCE_OHM):
    """-20 log10 |(Z - R)/(Z + R)|, infinite for a matched load."""
    zdd = np.asarray(zdd, dtype=complex)
    reflection = np.abs((zdd - reference) / (zdd + reference))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(reflection)


def lowest(frequency, loss, top=TOP_FREQUENCY_HZ):
    """Lowest return loss up to top and the frequency where it falls."""
    frequency = np.asarray(frequency, dtype=float)
    inside = frequency <= top * (1 + 1e-9)
    if not np.any(inside):
        raise MeasurementError(f"no frequency at or below {top:.3g} Hz")
    if frequency[inside][-1] < top * (1 - 1e-3):
        raise MeasurementError(f"the sweep stops at {frequency[inside][-1]:.4g} Hz, short of {top:.3g} Hz")
    index = int(np.argmin(np.asarray(loss)[inside]))
    return float(np.asarray(loss)[inside][index]), float(frequency[inside][index])


def capacitance(frequency, admittance, at=CAP_FREQUENCY_HZ):
    """Im(Y)/(2 pi f) interpolated at one frequency, in farads."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:.3g} Hz is outside the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    susceptance = np.interp(at, frequency, np.imag(admittance))
    return float(susceptance / (2 * math.pi * at))


def half_circuit_capacitance(frequency, zdd, at=CAP_FREQUENCY_HZ):
    """Im(2/Zdd)/(2 pi f) at one frequency, the capacitance of each side of the differential half-circuit.

    Only the differential mode sets the return loss, so a pad's own admittance to ground, which also holds the
    conducting quads' active part, is not used.
    """
    zdd = np.asarray(zdd, dtype=complex)
    if np.any(np.abs(zdd) == 0):
        raise MeasurementError("Zdd is zero at a frequency, so the half-circuit has no admittance")
    value = capacitance(frequency, 2 / zdd, at)
    if value <= 0:
        raise MeasurementError(f"the half-circuit reads {value * 1e15:.4g} fF at {at:.3g} Hz, not a capacitance")
    return value


def figures(cases):
    """Printed figures from {case name: data}, lowest return loss and largest half-circuit capacitance over all."""
    if not cases:
        raise MeasurementError("no cases to judge")
    printed = {}
    worst_loss = None
    worst_cap = None
    for name, case in cases.items():
        loss = return_loss_db(case["zdd"])

        # the deck's own column must agree with the figure computed here
        finite = np.isfinite(loss) & (loss < 60)
        gap = np.max(np.abs(loss[finite] - case["rl_db"][finite])) if np.any(finite) else 0.0
        if gap > DECK_TOLERANCE_DB:
            raise MeasurementError(f"case {name}: the deck's return loss differs from Zdd's by {gap:.3g} dB")

        value, where = lowest(case["frequency"], loss)
        cap = half_circuit_capacitance(case["frequency"], case["zdd"])
        printed[f"{name}_min_db"] = value
        printed[f"{name}_min_ghz"] = where / 1e9
        printed[f"{name}_half_cap_ff"] = cap * 1e15
        worst_loss = value if worst_loss is None else min(worst_loss, value)
        worst_cap = cap if worst_cap is None else max(worst_cap, cap)
    printed["min_db"] = worst_loss
    printed["pad_cap_ff"] = worst_cap * 1e15
    return printed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Return loss figures from the ac data of one run")
    parser.add_argument("cases", nargs="+", help="case names, read from return_loss_CASE.dat")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--total", default="min_db", help="name printed for the lowest return loss over the cases")
    options = parser.parse_args(arguments)
    if not options.folder:
        print("return_loss: no run folder, give --folder or run under signoff", file=sys.stderr)
        return 1
    try:
        cases = {}
        for name in options.cases:
            print(f"return_loss: reading case {name}", flush=True)
            cases[name] = read_case(data_file(options.folder, name))
        printed = figures(cases)
    except MeasurementError as error:
        print(f"return_loss: {error}", file=sys.stderr)
        return 1
    printed[options.total] = printed.pop("min_db")
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
