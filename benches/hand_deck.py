"""Hand-written decks run with a ladder of ways to their operating point

The cml_clock and cml_data decks find their operating point by a
pseudo-transient, because Newton iteration, gmin and source stepping
fail with the divider's reset flip-flop in the deck. Whether a
pseudo-transient at a given step gets through depends on the step, the
corner and small changes to any cell, so the deck holds one line
OPERATING_POINT and this runner puts each try there in turn, the one the
deck was tuned on first, until one finds the operating point. Every try
prints its CPU time, and each try after the first writes a deck and log
of its own, so a failed try's errors stay readable.
"""

import argparse
import re
import sys
from pathlib import Path

from benches import release_edge
from leodub import spice
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

MARK = "OPERATING_POINT"

# The decks were tuned on 100 ps steps at 105 C and 200 ps below: 100 ps failed at fast and cold and
# 200 ps at slow. The rest are tried after them.
FIRST_HOT = "optran 0 0 0 100p 20n 0"
FIRST_COLD = "optran 0 0 0 200p 20n 0"
LATER = ["optran 0 0 0 50p 20n 0", "optran 0 0 0 100p 40n 0", "optran 0 0 0 200p 40n 0", "optran 0 0 0 20p 20n 0"]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def ladder(temperature):
    """The tries in order: the deck's own step for the temperature, then the others."""
    first, other = (FIRST_HOT, FIRST_COLD) if temperature > 100 else (FIRST_COLD, FIRST_HOT)
    return [first, other] + LATER


def deck_text(deck, header_lines, control, root):
    """The deck with $ROOT resolved, the corner's models and cells after its title and control as its
    operating point."""
    lines = deck.replace("$ROOT", str(root)).splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip() == MARK]
    if len(marks) != 1:
        raise MeasurementError(f"the deck holds {len(marks)} {MARK} lines, not one")
    lines[marks[0]] = control
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0]] + list(header_lines) + body + [".end", ""])


def is_operating_point_failure(problem):
    text = str(problem).lower()
    return "operating point" in text or "timestep too small" in text


def run(corner, deck_path, name, simulate=spice.run):
    """Run the deck with each try until one finds the operating point; returns the run's log text."""
    folder = corner.folder / name
    deck = Path(deck_path).read_text()
    for index, control in enumerate(ladder(corner.temp)):
        run_name = name if index == 0 else f"{name}_try{index + 1}"
        try:
            simulate(deck_text(deck, spice.preamble(corner), control, spice.ROOT), folder, run_name)
        except SimulationError as problem:
            if not is_operating_point_failure(problem):
                raise
            print(f"{name}: no operating point by '{control}'", flush=True)
            continue
        print(f"{name}: operating point by '{control}'", flush=True)
        return (folder / f"{run_name}.log").read_text(errors="replace")
    raise SimulationError(f"{name}: no try found the operating point")


def figures(text):
    """The 'name = value' lines of a log, each name once, values as the deck printed them."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            float(value)
        except ValueError:
            raise MeasurementError(f"unreadable figure line '{line.strip()}'") from None
        if name in found and found[name] != value:
            raise MeasurementError(f"{name} is printed twice with different values")
        found[name] = value
    if not found:
        raise MeasurementError("the deck printed no figure")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run a hand-written deck with a ladder of operating points")
    parser.add_argument("deck", help="the deck, with one OPERATING_POINT line")
    parser.add_argument("--release-edge", action="store_true", help="read the reset release edge afterwards")
    options = parser.parse_args(arguments)
    name = Path(options.deck).stem
    try:
        corner = spice.Corner()
        text = run(corner, options.deck, name)
        printed = figures(text)
        if options.release_edge:
            waves = release_edge.read_waveforms(corner.folder / name / release_edge.DATA_NAME)
            edge = release_edge.figures(waves)
    except (MeasurementError, SimulationError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        return 1
    for key, value in printed.items():
        print(f"{key} = {value}")
    if options.release_edge:
        print(f"release_edge = {edge['release_edge']}")
        print(f"launch_ps = {edge['launch_ps']:.4g}")
    print(f"cpu_s = {spice.spent['cpu']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
