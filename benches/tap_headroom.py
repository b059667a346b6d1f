"""Intrinsic Vbc of the conducting quads"""

import argparse
import os
import sys
from pathlib import Path

from leodub.measure import MeasurementError

TAPS = ["pre", "main", "post1", "post2", "post3"]
QUADS = [f"q{tap}{half}" for tap in range(5) for half in "abcd"]
PATTERNS = {"clamp": 1, "trained": 2}

# A device counts as conducting above this collector current. An idle half-quad carries its 10 uA
# bleed, and the smallest tap code carries about 0.3 mA.
CONDUCTING_A = 1e-4


def read_points(text):
    """{(case, pattern): {device: (vbc, ic)}} from the deck's 'vbci CASE PATTERN DEVICE VBC IC' lines."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "vbci":
            continue
        if len(words) != 6 or words[1] not in PATTERNS or words[3] not in QUADS:
            raise MeasurementError(f"unreadable intrinsic Vbc line '{line.strip()}'")
        try:
            pattern, vbc, current = int(words[2]), float(words[4]), float(words[5])
        except ValueError:
            raise MeasurementError(f"unreadable intrinsic Vbc line '{line.strip()}'") from None
        devices = points.setdefault((words[1], pattern), {})
        if words[3] in devices:
            raise MeasurementError(f"{words[3]} appears twice in {words[1]} pattern {pattern}")
        devices[words[3]] = (vbc, current)
    for case, count in PATTERNS.items():
        found = sorted(pattern for name, pattern in points if name == case)
        if len(found) != count:
            raise MeasurementError(f"{len(found)} operating points of case {case}, not {count}")
        for pattern in found:
            missing = sorted(set(QUADS) - set(points[(case, pattern)]))
            if missing:
                raise MeasurementError(f"case {case} pattern {pattern} lacks {', '.join(missing)}")
    return points


def worst(points, case, devices=QUADS):
    """Most forward intrinsic Vbc of any conducting device among devices in case, with device and pattern."""
    found = None
    for (name, pattern), values in points.items():
        if name != case:
            continue
        for device in devices:
            vbc, current = values[device]
            if current > CONDUCTING_A and (found is None or vbc > found[0]):
                found = (vbc, device, pattern)
    if found is None:
        raise MeasurementError(f"no device among {', '.join(devices)} conducts in case {case}")
    return found


def figures(points):
    printed = {}
    for case in PATTERNS:
        printed[f"quad_vbci_{case}_max"] = worst(points, case)
    for tap, name in enumerate(TAPS):
        try:
            printed[f"quad_vbci_trained_{name}"] = worst(points, "trained", QUADS[4 * tap:4 * tap + 4])
        except MeasurementError:
            # a tap at code 0 has no conducting device, and only the other taps are judged
            continue
    return printed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Intrinsic Vbc of the quads from the tap_headroom run")
    parser.add_argument("--log", default=None, help="the deck's output (default $SIGNOFF_DIR/run.log)")
    options = parser.parse_args(arguments)
    log = options.log or (Path(os.environ["SIGNOFF_DIR"]) / "run.log" if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if log is None or not Path(log).is_file():
            raise MeasurementError(f"no tap_headroom output at {log}")
        printed = figures(read_points(Path(log).read_text(errors="replace")))
    except MeasurementError as error:
        print(f"tap_headroom: {error}", file=sys.stderr)
        return 1
    for name, (vbc, device, pattern) in printed.items():
        print(f"tap_headroom: {name} at {device}, pattern {pattern}")
        print(f"{name} = {vbc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
