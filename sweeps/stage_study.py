"""Output stage sizing study"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches.return_loss import half_circuit_capacitance, read_case
from leodub.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "study"

# The options are changes from the first design, so the writer starts from that design's netlists (those
# of commit 920f35a, copied here from build/xschem), not from the cells as they now stand.
CELLS = STUDY / "first_design"
TAPS = ["pre", "main", "post1", "post2", "post3"]
PAD_FREQUENCY_HZ = 5e9

# The drawn stage's extraction (capacitance only), as signoff writes it into a run folder's netlists
DRAWN = STUDY / "drawn_out_stage.spice"

# present sizes (Nx, El) and the predriver's load and tail
PRESENT_QUADS = {"pre": (2, 2.5), "main": (4, 5), "post1": (2, 5), "post2": (2, 5), "post3": (2, 2.5)}
PRESENT_PREDRIVER = {"load_ohm": 100.0, "tail_fingers": 32, "high_below_vcc_v": 0.95}

# candidates: DAC current scale, quad sizes that differ from the present ones, predriver
OPTIONS = {
    "a": {"scale": 1.0, "quads": {}},
    "b": {"scale": 1.2, "quads": {}},
    "c6": {"scale": 1.2, "quads": {"main": (6, 5)}},
    "c8": {"scale": 1.2, "quads": {"main": (8, 5)}},
    "d6": {"scale": 1.2, "quads": {"main": (6, 5), "post1": (3, 5)}},
    "d8": {"scale": 1.2, "quads": {"main": (8, 5), "post1": (4, 5)}},
    "e70": {"scale": 1.2, "quads": {}, "predriver": {"load_ohm": 70.0, "tail_fingers": 43}},
    "e6": {"scale": 1.2, "quads": {"main": (6, 5)}, "predriver": {"load_ohm": 70.0, "tail_fingers": 43}},
    "e8": {"scale": 1.2, "quads": {"main": (8, 5)}, "predriver": {"load_ohm": 50.0, "tail_fingers": 64}},
    "f": {"scale": 1.2, "quads": {}, "predriver": {"load_ohm": 100.0, "tail_fingers": 32, "high_below_vcc_v": 1.05}},
    "f70": {"scale": 1.2, "quads": {}, "predriver": {"load_ohm": 70.0, "tail_fingers": 43, "high_below_vcc_v": 1.05}},
    "g": {"scale": 1.2, "quads": {}, "predriver": {"load_ohm": 70.0, "tail_fingers": 48, "high_below_vcc_v": 1.05}},
    "g80": {"scale": 1.2, "quads": {}, "predriver": {"load_ohm": 80.0, "tail_fingers": 40, "high_below_vcc_v": 1.05}},
    "h15": {"scale": 1.2, "quads": {}, "predriver": {"load_ohm": 70.0, "tail_fingers": 43, "high_below_vcc_v": 1.15}},
    "h20": {"scale": 1.2, "quads": {}, "predriver": {"load_ohm": 70.0, "tail_fingers": 43, "high_below_vcc_v": 1.20}},
    "k": {"scale": 1.1, "quads": {}, "predriver": {"load_ohm": 70.0, "tail_fingers": 43, "high_below_vcc_v": 1.05}},
    "k125": {"scale": 1.125, "quads": {}, "predriver": {"load_ohm": 70.0, "tail_fingers": 43, "high_below_vcc_v": 1.05}},
    "k15": {"scale": 1.15, "quads": {}, "predriver": {"load_ohm": 70.0, "tail_fingers": 43, "high_below_vcc_v": 1.05}},
}


def quad_sizes(option):
    sizes = dict(PRESENT_QUADS)
    sizes.update(option.get("quads", {}))
    return sizes


def drawn_wiring(text):
    """Capacitor lines of the drawn stage's extraction between its ports, floating metal left out."""
    header = re.search(r"^\.subckt out_stage (.*)$", text, re.M)
    if not header:
        raise MeasurementError("the drawn stage's netlist holds no out_stage subcircuit")
    ports = set(header[1].split())
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and {words[1], words[2]} <= ports:
            lines.append(f"Cwire{len(lines)} {words[1]} {words[2]} {words[3]}")
    if not any("padp" in line for line in lines) or not any("padn" in line for line in lines):
        raise MeasurementError("the drawn stage's netlist holds no pad wiring")
    return lines


def out_stage(text, option, wiring):
    """The out_stage netlist with the option's quad sizes and the drawn stage's wiring as an estimate."""
    sizes = quad_sizes(option)

    def resize(match):
        nx, el = sizes[TAPS[int(match[2])]]
        return f"{match[1]}Nx={nx} El={el:g}"

    text, count = re.subn(r"^(XQ(\d)[ABCD] \S+ \S+ \S+ \S+ npn13G2v )Nx=\S+ El=\S+", resize, text, flags=re.M)
    if count != 20:
        raise MeasurementError(f"found {count} quad devices in the out_stage netlist, not 20")
    text, count = re.subn(r"^\.ends", "\n".join(wiring) + "\n.ends", text, flags=re.M)
    if count != 1:
        raise MeasurementError("the out_stage netlist has no single .ends")
    return text


def tap_dac(text, scale):
    """The tap_dac netlist with every binary-weighted source widened by scale at the same length."""
    def widen(match):
        finger = round(float(match[2]) / int(match[3]) * scale, 2)
        return f"{match[1]}w={finger * int(match[3]):g}u l=0.5u ng={match[3]}"

    pattern = r"^(XMC\d sum gate\d vss vss sg13_lv_nmos )w=([\d.]+)u l=0.5u ng=(\d+)"
    text, count = re.subn(pattern, widen, text, flags=re.M)
    if count != 4:
        raise MeasurementError(f"found {count} DAC sources in the tap_dac netlist, not 4")
    return text


# rppd 4 um wide: 65 ohm an um of length and about 17.5 ohm of contact ends (100 ohm at 1.27 um, 288 ohm at 4.16 um)
RPPD_OHM_PER_UM = 65.0
RPPD_ENDS_OHM = 17.5
PREDRIVER_BASE_MA = 0.09


def rppd_length_um(ohm):
    return (ohm - RPPD_ENDS_OHM) / RPPD_OHM_PER_UM


def tap_pre(text, predriver):
    """The tap_pre netlist with the option's load resistance and tail, the high level held at VCC - 0.95 V."""
    predriver = {**PRESENT_PREDRIVER, **predriver}
    if predriver == PRESENT_PREDRIVER:
        return text
    fingers = predriver["tail_fingers"]
    common_ohm = (288.0 * (3.2 + PREDRIVER_BASE_MA) / (0.1 * fingers + PREDRIVER_BASE_MA)
                  * predriver["high_below_vcc_v"] / PRESENT_PREDRIVER["high_below_vcc_v"])
    for name, ohm in (("R5", predriver["load_ohm"]), ("R6", predriver["load_ohm"]), ("R7", common_ohm)):
        pattern = rf"^(X{name} \S+ \S+ \S+ rppd w=4e-6 )l=\S+"
        text, count = re.subn(pattern, rf"\g<1>l={rppd_length_um(ohm):.3g}e-6", text, flags=re.M)
        if count != 1:
            raise MeasurementError(f"found {count} resistors {name} in the tap_pre netlist")
    text, count = re.subn(r"^(XM1 emit vbn vss vss sg13_lv_nmos )w=\S+ l=0.5u ng=\d+",
                          rf"\g<1>w={5 * fingers}u l=0.5u ng={fingers}", text, flags=re.M)
    if count != 1:
        raise MeasurementError("found no predriver tail in the tap_pre netlist")
    return text


def write_option(name, option, wiring, source=CELLS, study=STUDY):
    """Every cell netlist of one option into build/study/NAME."""
    folder = study / name
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted(source.glob("*.spice")):
        text = path.read_text()
        if path.stem == "out_stage":
            text = out_stage(text, option, wiring)
        elif path.stem == "tap_dac":
            text = tap_dac(text, option["scale"])
        elif path.stem == "tap_pre":
            text = tap_pre(text, option.get("predriver", PRESENT_PREDRIVER))
        (folder / path.name).write_text(text)
    return folder


def pad_node_ff(frequency, zdd, at=PAD_FREQUENCY_HZ):
    """Half-circuit pad node Im(2/Zdd)/(2 pi f) at one frequency, in fF."""
    return 1e15 * half_circuit_capacitance(frequency, zdd, at)


def pad_node_report(folder, cases=("reset", "trained")):
    """Larger half-circuit pad node over the cases of a return_loss run folder, with each case's figure."""
    figures = {}
    for case in cases:
        found = sorted(Path(folder).rglob(f"return_loss_{case}.dat"))
        if len(found) != 1:
            raise MeasurementError(f"{folder} holds {len(found)} return_loss_{case}.dat files, not one")
        data = read_case(found[0])
        figures[case] = pad_node_ff(data["frequency"], data["zdd"])
    worst = max(figures, key=figures.get)
    return figures[worst], worst, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Output stage sizing study")
    parser.add_argument("--write", action="store_true", help="write every option's netlists under build/study")
    parser.add_argument("--drawn", default=str(DRAWN), help="the drawn stage's extracted netlist")
    parser.add_argument("--chosen", action="store_true",
                        help="write the cells as they now stand, with the drawn wiring, into build/study/chosen")
    parser.add_argument("--pad-node", nargs="*", default=[], help="return_loss run folders to read")
    options = parser.parse_args(arguments)
    try:
        if options.write:
            if not (CELLS / "out_stage.spice").is_file():
                raise MeasurementError(f"{CELLS} holds no netlists of the first design")
            if not Path(options.drawn).is_file():
                raise MeasurementError(f"no extracted stage at {options.drawn}")
            wiring = drawn_wiring(Path(options.drawn).read_text())
            for name, option in OPTIONS.items():
                print(f"stage_study: option {name} into {write_option(name, option, wiring)}", flush=True)
        if options.chosen:
            wiring = drawn_wiring(Path(options.drawn).read_text())
            folder = write_option("chosen", {"scale": 1.0, "quads": {}}, wiring, source=ROOT / "build" / "xschem")
            print(f"stage_study: the cells as they stand into {folder}", flush=True)
        for folder in options.pad_node:
            worst, case, figures = pad_node_report(folder)
            detail = ", ".join(f"{name} {value:.1f}" for name, value in figures.items())
            print(f"{folder}: pad node at 5 GHz {worst:.1f} fF ({detail})")
    except MeasurementError as error:
        print(f"stage_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
