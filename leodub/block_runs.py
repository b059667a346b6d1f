"""Model bench block runs"""

import argparse
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from leodub import channel, clocks, measure, model, spice, training
from leodub.clocks import CLOCK_EDGE, IREF
from leodub.measure import MeasurementError
from leodub.model import TAPS
from leodub.rate import UNIT
from leodub.spice import SimulationError


def receiver(near_p, near_n, far_p, far_n):
    """Channel without its delay and the far-end bench receiver: 200 fF per side and 100 ohm differential.

    The far-end nodes lead the real far end by the channel's delay, which
    the analysis adds back (far_table).
    """
    return [
        f"xchannel {near_p} {near_n} {far_p} {far_n} channel_undelayed",
        f"cpad_far_p {far_p} 0 200f",
        f"cpad_far_n {far_n} 0 200f",
        f"rterm_p {far_p} rx_common 50",
        f"rterm_n {far_n} rx_common 50",
        "crx_common rx_common 0 10p",
    ]


def supplies(corner):
    return [
        f"vcc vcc 0 {corner.vcc}",
        f"vdd vdd 0 {corner.vdd}",
        f"vref_supply ref_supply 0 {corner.vdd}",
        f"iref ref_supply iref {IREF}",
        "xbias iref vbn vcc vdd 0 bias",
    ]


def code_sources(codes, signs, vdd):
    """Static tap codes as the register block's outputs would hold them."""
    lines = []
    for tap, (code, sign) in enumerate(zip(codes, signs)):
        for bit in range(4):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"vcode{tap}_{bit} code{tap}_{bit} 0 {level}")
        lines.append(f"vsign{tap} sign{tap} 0 {vdd if sign else 0.0}")
    return lines


def output_taps(drives):
    """The five-tap FFE; drives[k] is tap k's input net pair."""
    inputs = " ".join(f"{positive} {negative}" for positive, negative in drives)
    code_nets = " ".join(f"code{tap}_0 code{tap}_1 code{tap}_2 code{tap}_3 sign{tap}" for tap in range(5))
    return [f"xffe {inputs} {code_nets} padp padn vcc vdd 0 vbn ffe"]


# Ways to the operating point of a deck with the channel, tried in turn. The channel's slowest pole
# is near 200 ns, so a 20 ns pseudo-transient left the far end 20 to 100 mV from its DC level. After
# 600 ns the tap deck's far end starts 0.3 to 0.9 mV off and drifts about 0.03 mV over the run, and
# the held level takes the offset out of the step. The 1 ns steps fail on the tap decks at slow and
# fast, where the seeded Newton solve serves.
SEEDED = "seeded Newton solve"
STEP_OPERATING_POINTS = ["optran 0 0 0 1n 600n 0", SEEDED]
SEED_OPERATING_POINTS = ["optran 0 0 0 100p 20n 0", "optran 0 0 0 200p 40n 0", "optran 0 0 0 20p 10n 0"]

# first try of the tap decks at each corner, the one that served there in CI
STEP_FIRST = {"tt": "optran 0 0 0 1n 600n 0", "slow": SEEDED, "fast": SEEDED, "cold": "optran 0 0 0 1n 600n 0"}

CLOCK_SWING = 0.4
CLOCK_START = 0.2e-9

# the step falls half a UI from the bench clock's rising edges
STEP_TIME = CLOCK_START + 8.5 * UNIT

# Tap step runs end 1 ns after the flight delay, and the model takes the rest of the tail from the
# settled level. Against 3 ns this moved the model's eye over the lane's bits by 0.17 mV at most, and
# the AMI model's, which extends the main tap's step alone, by 0.58 mV at cold.
AFTER_FLIGHT = 1.0e-9
RESPONSE_SPAN = 110e-9
CURSORS = 1000
SOURCE_OHMS = 200
STATIC_OHMS = 75
TRAN = "tran 2p {stop:.4e} 0 5p"


def corner_ladder(ladder, first, corner):
    """The ladder with the corner's own first try ahead of the rest, or the whole ladder in order."""
    lead = first.get(corner)
    if lead is None:
        return list(ladder)
    if lead not in ladder:
        raise SimulationError(f"the first try at {corner}, '{lead}', is not on the ladder")
    return [lead] + [control for control in ladder if control != lead]


def with_channel_operating_point(build, folder, name, ladder, latches):
    """Run the deck that build(control) returns with each way to its operating point until one works.

    A pseudo-transient control runs as it is. The seeded Newton solve,
    which follows the ladder where the ladder does not hold it, lets a
    short pseudo-transient find the transistors' state and then solves
    with every other node started there, so the channel comes to DC.
    """
    tries = list(ladder) if SEEDED in ladder else list(ladder) + [SEEDED]
    for control in tries:
        if control == SEEDED:
            cpu = seeded_run(build, folder, name, latches)
            if cpu is not None:
                return cpu
            continue
        try:
            return spice.run(build(control), folder, name)
        except SimulationError as problem:
            if "operating point" not in str(problem) and "op failed" not in str(problem):
                raise
            print(f"{name}: no operating point by '{control}'", flush=True)
    raise SimulationError(f"{name}: no way found the operating point")


def seeded_run(build, folder, name, latches):
    """The deck's run from a Newton solve seeded by a short pseudo-transient, or None where no seed is found."""
    for control in SEED_OPERATING_POINTS:
        seed = re.sub(r"\ntran [^\n]*.*?\.endc", "\nop\nprint all > state.txt\nquit\n.endc", build(control),
                      flags=re.S)
        try:
            spice.run(seed, folder, f"{name}_seed")
        except SimulationError as problem:
            if "operating point" not in str(problem) and "op failed" not in str(problem):
                raise
            print(f"{name}: no seed by '{control}'", flush=True)
            continue
        conditions = seed_conditions(folder / "state.txt", latches)
        # KLU cannot hold a node by .ic, so this run keeps the sparse solver
        deck = re.sub(r"\n\.nodeset [^\n]*", "", build("")).replace("option klu\n", "")
        deck = deck.replace("\n.control\n", "\n" + conditions + "\n.control\n", 1)
        print(f"{name}: Newton solve from the state of '{control}'", flush=True)
        return spice.run(deck, folder, name)
    return None


# Latch nodes that a seeded Newton solve holds in the tap decks
STEP_LATCHES = r"^(q[1-5][pn]$|xchain\.)"


def seed_conditions(path, latches):
    """.ic lines that hold the latch nodes and .nodeset lines that start every other node at its seed.

    Holding the latches keeps each in the state that the pseudo-transient
    resolved, where a free Newton solve can settle on a latch's balanced
    point. The rest, the channel among it, is solved to DC.
    """
    held, started = [], []
    pattern = re.compile(latches)
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=" or "#" in parts[0] or parts[0].startswith("@"):
            continue
        try:
            value = f"v({parts[0]})={float(parts[2]):.6g}"
        except ValueError:
            continue
        (held if pattern.match(parts[0]) else started).append(value)
    if len(held) < 4 or len(started) < 4:
        raise SimulationError(f"{path} holds too few node voltages to seed the operating point")
    lines = [".ic " + " ".join(held[index:index + 8]) for index in range(0, len(held), 8)]
    lines += [".nodeset " + " ".join(started[index:index + 8]) for index in range(0, len(started), 8)]
    return "\n".join(lines)


def bench_clock(corner):
    """Bench clock at the bit rate through 50 ohm a side, DC-coupled at clk_in's own common mode."""
    common = clocks.CLOCK_COMMON_MODE * corner.vcc
    low, high = common - CLOCK_SWING / 2, common + CLOCK_SWING / 2
    width = f"{CLOCK_EDGE} {CLOCK_EDGE} {UNIT / 2 - CLOCK_EDGE:.4e} {UNIT:.4e}"
    return [
        f"vck10p ck_source_p 0 PULSE({low:.4f} {high:.4f} {CLOCK_START:.4e} {width})",
        f"vck10n ck_source_n 0 PULSE({high:.4f} {low:.4f} {CLOCK_START:.4e} {width})",
        "rck10p ck_source_p ckinp 50", "rck10n ck_source_n ckinn 50",
        "xclk ckinp ckinn ckffp ckffn ckdivp ckdivn vcc 0 vbn clk_in",

        # load the divider output with the first divider's clock pair as an estimated 30 fF a side,
        # because a cml_div2 there stalled every pseudo-transient of the tap decks at fast
        "cdivp ckdivp 0 30f", "cdivn ckdivn 0 30f",
    ]


def static_input(name, positive, negative, symbol, corner):
    """A tap input held at one CML symbol through a source impedance."""
    high, low = corner.vcc, corner.vcc - 0.3
    up, down = (high, low) if symbol > 0 else (low, high)
    return [f"vhold{name}p hold{name}p 0 {up}", f"vhold{name}n hold{name}n 0 {down}",
            f"rhold{name}p hold{name}p {positive} {STATIC_OHMS}", f"rhold{name}n hold{name}n {negative} {STATIC_OHMS}"]


# Smallest code a tap's response is taken at, so that its scaling to full code stays well conditioned
RESPONSE_CODE_MIN = 4


def response_code(codes, tap):
    """Code of the tap under test in its response run: its operating code, at least RESPONSE_CODE_MIN."""
    return max(codes[tap], RESPONSE_CODE_MIN)


def operating_codes(codes, tap):
    """Operating codes with the tap under test at its response code, as its response run holds them.

    A tap's pulse changes shape with its current (post1 at 7 of 15 peaked
    7 % higher and 8 ps earlier per code than at 15 at cold), so each tap
    is taken near the code that it works at and scaled to full code.
    """
    trial = list(codes)
    trial[tap] = response_code(codes, tap)
    return trial


def step_deck(corner, tap, codes, signs, channel_file, stop, control):
    """Tap under test driven by its own flip-flop through a step from symbol -1 to +1.

    The chain runs on clk_in from the bench clock, the other taps hold
    their operating codes with static inputs, and the chain outputs that
    drive no tap are loaded with a predriver each.
    """
    high, low = corner.vcc, corner.vcc - 0.3
    lines = [f"tap {TAPS[tap]} step at {corner.name}"] + spice.preamble(corner, ["ff_chain", "ffe"])
    lines.append(f".include {channel_file}")
    lines += supplies(corner)
    trial_signs = list(signs)
    trial_signs[tap] = 0
    lines += code_sources(operating_codes(codes, tap), trial_signs, corner.vdd)
    lines += bench_clock(corner)

    # step the chain input from the tree's output impedance
    up = spice.pwl([0.0, STEP_TIME - 10e-12, STEP_TIME + 10e-12], [low, low, high])
    down = spice.pwl([0.0, STEP_TIME - 10e-12, STEP_TIME + 10e-12], [high, high, low])
    lines += [f"vdatap datap_source 0 {up}", f"vdatan datan_source 0 {down}",
              f"rdatap datap_source dp {SOURCE_OHMS}", f"rdatan datan_source dn {SOURCE_OHMS}"]
    chain = " ".join(f"q{index}p q{index}n" for index in range(1, 6))
    lines.append(f"xchain dp dn ckffp ckffn {chain} vcc 0 vbn ff_chain")

    # drive the tap under test from its flip-flop and hold the others
    drives = []
    for index in range(5):
        if index == tap:
            drives.append((f"q{index + 1}p", f"q{index + 1}n"))
            continue
        lines += static_input(index, f"in{index}p", f"in{index}n", -1, corner)
        lines += [f"xload{index} q{index + 1}p q{index + 1}n load{index}p load{index}n vcc 0 vbn tap_pre",
                  f"cload{index}p load{index}p 0 100f", f"cload{index}n load{index}n 0 100f"]
        drives.append((f"in{index}p", f"in{index}n"))
    lines += output_taps(drives)
    lines += receiver("padp", "padn", "farp", "farn")

    # start Newton with the chain holding symbol -1
    held = [f"v(q{index}p)={low} v(q{index}n)={high}" for index in range(1, 6)]
    held += [f"v(xchain.f{index}p)={low} v(xchain.f{index}n)={high}" for index in range(1, 6)]
    lines.append(".nodeset " + " ".join(held))
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        control,
        TRAN.format(stop=stop),
        "let far = v(farp) - v(farn)",
        "let pad = v(padp) - v(padn)",
        f"let drive = v(q{tap + 1}p) - v(q{tap + 1}n)",
        "wrdata step.txt far pad drive",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_deck(corner, codes, signs, channel_file):
    """Operating points of the output stage with each tap held at +1 and at -1 in turn."""
    lines = [f"settled levels at {corner.name}"] + spice.preamble(corner, ["ffe"])
    lines.append(f".include {channel_file}")
    lines += supplies(corner)
    lines += code_sources(codes, signs, corner.vdd)
    drives = []
    for index in range(5):
        lines += static_input(index, f"in{index}p", f"in{index}n", -1, corner)
        drives.append((f"in{index}p", f"in{index}n"))
    lines += output_taps(drives)
    lines += receiver("padp", "padn", "farp", "farn")
    lines += [".control", "set num_threads=1"]
    high, low = corner.vcc, corner.vcc - 0.3

    # every tap at its operating code, all held at -1 and then all at +1, for the static offset
    for name, up, down in (("low", low, high), ("high", high, low)):
        for tap in range(5):
            lines += [f"alter vhold{tap}p dc = {up}", f"alter vhold{tap}n dc = {down}"]
        lines += ["op", "let far = v(farp) - v(farn)", f"echo settled all {name} $&far"]
    for tap in range(5):
        lines += [f"alter vhold{tap}p dc = {low}", f"alter vhold{tap}n dc = {high}"]

    for tap in range(5):
        trial = operating_codes(codes, tap)
        for bit in range(4):
            level = corner.vdd if (trial[tap] >> bit) & 1 else 0.0
            lines.append(f"alter vcode{tap}_{bit} dc = {level}")
        lines.append(f"alter vsign{tap} dc = 0")
        for name, up, down in (("high", high, low), ("low", low, high)):
            lines += [f"alter vhold{tap}p dc = {up}", f"alter vhold{tap}n dc = {down}", "op",
                      "let far = v(farp) - v(farn)", f"echo settled {tap} {name} $&far"]
        lines += [f"alter vhold{tap}p dc = {low}", f"alter vhold{tap}n dc = {high}"]
        for bit in range(4):
            level = corner.vdd if (codes[tap] >> bit) & 1 else 0.0
            lines.append(f"alter vcode{tap}_{bit} dc = {level}")
        lines.append(f"alter vsign{tap} dc = {corner.vdd if signs[tap] else 0.0}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_echoes(path, key, count):
    """Values that a control script echoed as 'key a b value', keyed by (a, b)."""
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == key:
            try:
                values[(parts[1], parts[2])] = float(parts[3])
            except ValueError as error:
                raise SimulationError(f"{path}: unreadable line '{line}'") from error
    if len(values) != count:
        raise SimulationError(f"{path}: found {len(values)} '{key}' lines, expected {count}")
    return values


def tap_responses(corner, codes, signs):
    """Far-end step response of every tap from its own flip-flop, continued to its settled level.

    Returns the time grid (from the chain input's step, less k UI for tap
    k), the halved steps, their settled levels, the main tap's pad step
    crossing on the same axis and the CPU seconds.
    """
    folder = corner.folder / "responses"
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel.spice"
    delay = channel.write_spice(channel_file)
    stop = STEP_TIME + 0.6e-9 + channel.flight_delay_s() - delay + AFTER_FLIGHT
    cpu = spice.run(settled_deck(corner, codes, signs, channel_file), folder / "settled", "settled")
    levels = read_echoes(folder / "settled" / "settled.log", "settled", 12)
    scale = np.array([model.FULL_CODE / response_code(codes, tap) for tap in range(5)])
    settled = np.array([(levels[(str(tap), "high")] - levels[(str(tap), "low")]) / 2 for tap in range(5)]) * scale
    offset = (levels[("all", "high")] + levels[("all", "low")]) / 2
    print(f"far-end offset at the operating codes {1e3 * offset:+.2f} mV", flush=True)
    template_time, template_remainder = channel.step_remainder()

    grid = np.arange(-STEP_TIME, stop + delay - STEP_TIME, 1e-12)
    steps, pad_crossing = [], None
    for tap in range(5):
        name = TAPS[tap]
        cpu += with_channel_operating_point(
            lambda control: step_deck(corner, tap, codes, signs, channel_file, stop, control), folder / name,
            f"step_{name}", corner_ladder(STEP_OPERATING_POINTS, STEP_FIRST, corner.name), STEP_LATCHES)
        table = spice.read_table(folder / name / "step.txt", ["far", "pad", "drive"])
        if table["drive"][0] >= 0:
            raise MeasurementError(f"tap {name}: the chain does not hold symbol -1 before the step")
        shift = STEP_TIME + tap * UNIT
        far = np.interp(grid, table["time"] + delay - shift, table["far"])

        # average the held level over the clock's ripple before the chain input steps
        held = np.mean(np.interp(np.arange(0.2e-9, STEP_TIME, 1e-12), table["time"], table["far"]))
        step = np.where(grid < 0, 0.0, (far - held) / 2) * scale[tap]
        low_error = held - levels[(str(tap), "low")]
        if abs(low_error) > 5e-3:
            raise MeasurementError(f"tap {name}: the held far-end level is {1e3 * low_error:+.1f} mV from the "
                                   "operating point's, so the run did not start from DC")
        time, extended = model.extend_step(grid, step, settled[tap], template_time, template_remainder,
                                           RESPONSE_SPAN)
        steps.append(extended)
        if tap == model.MAIN:
            pad = np.interp(grid, table["time"] - shift, table["pad"])
            pad_held = np.mean(np.interp(np.arange(0.2e-9, STEP_TIME, 1e-12), table["time"], table["pad"]))
            pad_crossing = grid[int(np.argmax((pad - pad_held) / (pad[-1] - pad_held) > 0.5))]
        print(f"tap {name} at code {response_code(codes, tap)}, scaled to full code: settled step "
              f"{1e3 * settled[tap]:+.1f} mV, {1e3 * step[-1]:+.1f} mV at the run's end, held level "
              f"{1e3 * low_error:+.2f} mV from the operating point's", flush=True)
    return time, np.array(steps), settled, offset, pad_crossing, delay, cpu


def static_ffe(corner, codes, signs, title):
    """Deck lines for the FFE at its codes, every tap input held by its predriver source, pads open."""
    lines = [title] + spice.preamble(corner, ["ffe"])
    lines += supplies(corner)
    lines += code_sources(codes, signs, corner.vdd)
    drives = []
    for index in range(5):
        lines += static_input(index, f"in{index}p", f"in{index}n", 1 if index % 2 else -1, corner)
        drives.append((f"in{index}p", f"in{index}n"))
    return lines + output_taps(drives)


def noise_deck(corner, codes, signs):
    """Pad noise of the output stage at its operating codes into the line's 100 ohm, without KLU.

    The line's load is noiseless, so only the output stage's devices and
    loads are counted.
    """
    lines = static_ffe(corner, codes, signs, f"output stage noise at {corner.name}")
    lines = [line + " ac 1" if line.startswith("vhold1p ") else line for line in lines]
    lines += ["rline padp padn 100 noisy=0"]
    lines += [".control", "set num_threads=1", "noise v(padp,padn) vhold1p dec 40 1meg 20g",
              "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def far_noise(table):
    """rms far-end noise from the pad noise density and the channel's S21."""
    frequency, density = table["time"], table["density"]
    if np.any(density < 0) or len(frequency) < 10:
        raise MeasurementError("the noise run gave no usable spectrum")
    gain = np.abs(channel.channel_sparams(frequency)[1])
    return float(np.sqrt(np.trapezoid((density * gain) ** 2, frequency)))


def timing_deck(corner, codes, signs, bits, start, stop, control):
    """The flip-flop chain on clk_in, driving the five taps, with a PRBS7 input."""
    high, low = corner.vcc, corner.vcc - 0.3
    lines = [f"flip-flop chain timing at {corner.name}"] + spice.preamble(corner, ["ff_chain", "ffe"])
    lines += supplies(corner)
    lines += code_sources(codes, signs, corner.vdd)
    lines += bench_clock(corner)
    lines += [f"vdatap datap_source 0 {spice.bit_pwl(bits, start, UNIT, 20e-12, low, high)}",
              f"vdatan datan_source 0 {spice.bit_pwl(bits, start, UNIT, 20e-12, high, low)}",
              f"rdatap datap_source dp {SOURCE_OHMS}", f"rdatan datan_source dn {SOURCE_OHMS}"]
    chain = " ".join(f"q{index}p q{index}n" for index in range(1, 6))
    lines.append(f"xchain dp dn ckffp ckffn {chain} vcc 0 vbn ff_chain")
    lines += output_taps([(f"q{index}p", f"q{index}n") for index in range(1, 6)])
    lines += ["cpadp padp 0 200f", "cpadn padn 0 200f", "rbench padp padn 100"]
    lines += [".control", "set num_threads=1", "option klu", control, TRAN.format(stop=stop),
              "let ck = v(ckffp) - v(ckffn)", "let main = v(q2p) - v(q2n)",
              "let drive = v(xffe.pre1p) - v(xffe.pre1n)", "wrdata timing.txt ck main drive", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_to_output(table, after):
    """Delays from each rising ck10 edge to the main flip-flop's next crossing, where it switches."""
    edges = measure.edge_times(table["time"], table["ck"], 0.0, rising=True)
    crossings = np.sort(np.concatenate([measure.edge_times(table["time"], table["main"], 0.0, rising=True),
                                        measure.edge_times(table["time"], table["main"], 0.0, rising=False)]))
    crossings = crossings[crossings > after]
    if len(crossings) < 8:
        raise MeasurementError("the main flip-flop switches too seldom in the timing run")
    delays = []
    for crossing in crossings:
        earlier = edges[edges < crossing]
        if len(earlier):
            delays.append(crossing - earlier[-1])

    # fold about the median, so a spread across an edge is not read as one UI
    delays = np.array(delays)
    middle = np.median(delays)
    return middle + (delays - middle + UNIT / 2) % UNIT - UNIT / 2


def output_noise(corner, codes, signs, name="noise"):
    """rms far-end noise of the output stage at its codes and the run's CPU seconds."""
    folder = corner.folder / "budgets" / name
    cpu = spice.run(noise_deck(corner, codes, signs), folder, "noise")
    return far_noise(spice.read_table(folder / "noise.txt", ["density"])), cpu


def budgets(corner, codes, signs):
    """Noise, offset and clock-to-output spread from block runs at the corner."""
    folder = corner.folder / "budgets"
    folder.mkdir(parents=True, exist_ok=True)
    noise, cpu = output_noise(corner, codes, signs)

    bits = measure.prbs7(40)
    start = CLOCK_START + 4 * UNIT
    stop = start + (len(bits) + 6) * UNIT
    cpu += with_channel_operating_point(lambda control: timing_deck(corner, codes, signs, bits, start, stop, control),
                                        folder / "timing", "timing", SEED_OPERATING_POINTS, STEP_LATCHES)
    table = spice.read_table(folder / "timing" / "timing.txt", ["ck", "main", "drive"])
    delays = clock_to_output(table, start + 6 * UNIT)

    # the main predriver's output sets when the quad switches, and its spread over patterns is the larger
    drive = clock_to_output({"time": table["time"], "ck": table["ck"], "main": table["drive"]}, start + 6 * UNIT)
    spread = float(max(np.ptp(delays), np.ptp(drive)))
    print(f"noise at the far end {1e3 * noise:.3f} mV rms", flush=True)
    print(f"main flip-flop output {1e12 * delays.min():.2f} to {1e12 * delays.max():.2f} ps and main predriver output "
          f"{1e12 * drive.min():.2f} to {1e12 * drive.max():.2f} ps after a ck10 edge over {len(delays)} "
          "transitions", flush=True)
    return noise, spread, cpu


def ideal_codes():
    """Starting codes from the channel model alone, each tap an ideal current step."""
    time, remainder = channel.step_remainder()
    steps = np.array([scale * (1 - remainder) for scale in model.FULL_SCALE_MA])
    settled = np.array(model.FULL_SCALE_MA, dtype=float)
    choice = model.choose_codes(lambda phase: fit_cursors(time, steps, settled, phase),
                                scan_phases(time, steps, 5e-12))
    return choice["codes"], choice["signs"]


def scan_phases(time, steps, step):
    """Phases of cursor 0 that put the main cursor within half a UI of the main tap's largest symbol cursor."""
    symbol = steps[model.MAIN] - np.interp(time - UNIT, time, steps[model.MAIN], left=0.0)
    peak = time[int(np.argmax(symbol))] + model.MAIN * UNIT
    return peak - model.MAIN_INDEX * UNIT + measure.scan_phases(UNIT, step)


def fit_cursors(time, steps, settled, phase, count=None):
    """Cursors down to 0.1 % of each tap's peak, the rest of the tail folded into the last."""
    cursors = model.step_cursors(steps, settled, time, phase, CURSORS)
    return model.fold_tail(cursors, count or model.tail_count(cursors))


def trained_codes(cursors):
    """Codes that the tap trainer finds around the model."""
    result = training.train(cursors, model.MAIN_INDEX, mode="duobinary", seed=1)
    print(f"codes_source = trainer (done {int(result.done)}, cannot_open {int(result.cannot_open)}, "
          f"{result.messages} messages)", flush=True)
    return list(result.codes), list(result.signs)


def model_figures(corner, with_budgets=True):
    """Tap responses, codes, the peak-distortion eye and, with_budgets, its budgets at the corner."""
    start_codes, start_signs = ideal_codes()
    print(f"operating codes for the response runs {model.signed(start_codes, start_signs)} "
          "(channel model alone)", flush=True)
    time, steps, settled, static_offset, pad_crossing, delay, cpu = tap_responses(corner, start_codes, start_signs)

    # scan the main cursor over one UI about the main tap's largest symbol cursor
    reference = model.choose_codes(lambda phase: fit_cursors(time, steps, settled, phase),
                                   scan_phases(time, steps, 4e-12))
    count = model.tail_count(model.step_cursors(steps, settled, time, reference["phase"], CURSORS))

    def cursors_at(phase):
        return fit_cursors(time, steps, settled, phase, count)

    codes, signs = trained_codes(cursors_at(reference["phase"]))
    figures = {"codes": codes, "signs": signs, "reference": reference, "count": count, "static_offset": static_offset,
               "cpu": cpu, "delay": delay, "time": time, "steps": steps, "settled": settled}

    # The lane bench samples at the peak-distortion eye's centre, which needs no budget run or span study.
    if not with_budgets:
        phases, heights = model.eye_versus_phase(cursors_at, codes, signs, reference["phase"])
        pd_height, peak, pd_width = measure.eye_opening(phases, heights, UNIT)
        figures.update(pd_height=pd_height, pd_width=pd_width)
        return with_lane_alignment(figures, reference["phase"] + peak, pad_crossing)

    # span study and budget runs at the trained codes
    span_study(cursors_at(reference["phase"]))
    noise, spread, budget_cpu = budgets(corner, codes, signs)
    dac_point, dac_cpu = dac_operating_point_run(corner, codes, signs)
    cpu += budget_cpu + dac_cpu
    trained = budgeted_eye(corner, cursors_at, reference["phase"], codes, signs, spread, noise, static_offset,
                           dac_point)

    # The stretch figure is a statistical eye at the model's sampling phase over every cursor to 0.1 % of
    # the peak, none folded. The load offset, the tail DAC mismatch and the static offset are fixed for a
    # part, so they come off its height as in the eye figure, the main predriver's spread is taken at its
    # worst shift, and the circuit's noise enters the distribution only, with the 1 mV.
    def unfolded_at(phase):
        return model.step_cursors(steps, settled, time, phase, CURSORS)[:, :-1]

    sample = trained["sample"]
    stretch_budget = trained["static_budget"] + trained["offset_budget"] + trained["dac_budget"]
    stretch_noise = float(np.hypot(model.STRETCH_NOISE, noise))
    eyes = model.statistical_eyes(unfolded_at, codes, signs, sample, spread, stretch_noise, model.STRETCH_JITTER,
                                  stretch_budget)
    stretch = model.statistical_height(eyes, model.STRETCH_RATE)
    stretch_count = model.cursor_count(model.response(unfolded_at(sample), codes, signs))
    bathtub_phases = np.linspace(-UNIT / 2, UNIT / 2, int(round(UNIT / 1e-12)) + 1)
    bathtub_rates = model.bathtub(unfolded_at, codes, signs, sample + bathtub_phases, spread, stretch_noise,
                                  model.STRETCH_JITTER, stretch_budget)

    # The searched codes take the trained codes' spread and DAC operating point. Both are set by the
    # main flip-flop, predriver, quad and DAC, and the main tap is at full code in both sets, so the
    # side taps reach them only through the pads' common level, which the bench prints.
    searched_codes, searched_signs = reference["codes"], reference["signs"]
    if searched_codes[model.MAIN] != codes[model.MAIN]:
        raise MeasurementError("the searched and trained codes differ at the main tap, so the main tap's budget runs "
                               "do not carry over")
    common_shift = -0.5e-3 * (model.tap_sum_ma(searched_codes) - model.tap_sum_ma(codes)) * load_resistance(
        corner.res, corner.temp)
    searched_noise, noise_cpu = output_noise(corner, searched_codes, searched_signs, "searched_noise")
    cpu += noise_cpu
    searched = budgeted_eye(corner, cursors_at, reference["phase"], searched_codes, searched_signs, spread,
                            searched_noise, static_offset, dac_point)

    # keep the phase scan and the budgets for the margin plot, the offset at the chosen sampling phase
    np.savez(corner.folder / "model.npz", corner=corner.name, codes=codes, signs=signs, phases=trained["phases"],
             heights=trained["heights"], offset=trained["sample"] - reference["phase"], spread=spread,
             timed_height=trained["timed_height"], static_budget=trained["static_budget"],
             offset_budget=trained["offset_budget"], dac_budget=trained["dac_budget"], noise=noise,
             height=trained["height"], stretch=stretch, stretch_noise=stretch_noise, stretch_budget=stretch_budget,
             stretch_count=stretch_count, bathtub_phases=bathtub_phases, bathtub_rates=bathtub_rates,
             timed_heights=trained["timed_heights"],
             peak_offset=trained["centre"] - reference["phase"], searched_codes=searched_codes,
             searched_signs=searched_signs, searched_heights=searched["heights"],
             searched_timed_heights=searched["timed_heights"], searched_height=searched["height"],
             searched_width=searched["width"])

    figures.update({
        "sample": sample, "cpu": cpu,
        "pd_height": trained["pd_height"], "pd_width": trained["pd_width"], "timed_height": trained["timed_height"],
        "timed_width": trained["width"], "spread": spread,
        "offset_budget": trained["offset_budget"], "dac_budget": trained["dac_budget"],
        "dac_sigmas": trained["dac_sigmas"], "noise": noise, "noise_budget": trained["noise_budget"],
        "static_budget": trained["static_budget"],
        "height": trained["height"], "width": trained["width"], "stretch": stretch, "stretch_noise": stretch_noise,
        "stretch_budget": stretch_budget, "stretch_count": stretch_count,
        "searched": searched, "common_shift": common_shift,
    })
    return with_lane_alignment(figures, trained["centre"], pad_crossing)


def with_lane_alignment(figures, centre, pad_crossing):
    """The figures with the eye centre, the cursors there and the channel delay that the lane aligns on."""
    figures["centre"] = centre
    figures["full_cursors"] = model.step_cursors(figures["steps"], figures["settled"], figures["time"], centre,
                                                 CURSORS)
    figures["channel_delay"] = centre + model.MAIN_INDEX * UNIT - pad_crossing - UNIT / 2
    return figures


def budgeted_eye(corner, cursors_at, scan_centre, codes, signs, spread, noise, static_offset, dac_point):
    """Peak-distortion eye at one code set less every budget.

    The timing window moves the main tap's cursors alone and the sampling
    phase is the one whose worst height over it is largest. The DAC
    mismatch and the load offset follow from the codes, noise and
    static_offset come from runs at the corner, and dac_point holds the
    main DAC's currents and gm/Id.
    """
    phases, heights = model.eye_versus_phase(cursors_at, codes, signs, scan_centre)
    pd_height, peak, pd_width = measure.eye_opening(phases, heights, UNIT)
    timed = model.timed_eye(cursors_at, codes, signs, scan_centre, spread)
    sample = scan_centre + timed["phase"]

    # voltage budget: load mismatch offset on the magnitude eye, tail DAC mismatch and noise at 1e-12
    offset_budget = 2 * load_offset(corner, codes)
    sigmas = dac_sigmas(codes, *dac_point)
    dac_loss = dac_budget(cursors_at(sample), codes, signs, sigmas)
    noise_budget = -model.eye_at_rate(0.0, 0.0, noise, 0.0, 1e-12)
    static_budget = 2 * abs(static_offset)
    height = timed["height"] - static_budget - offset_budget - dac_loss - noise_budget
    return {"codes": list(codes), "signs": list(signs), "phases": phases, "heights": heights,
            "pd_height": pd_height, "pd_width": pd_width, "centre": scan_centre + peak, "sample": sample,
            "timed_heights": timed["heights"], "timed_height": timed["height"], "width": timed["width"],
            "offset_budget": offset_budget, "dac_budget": dac_loss, "dac_sigmas": sigmas, "noise": noise,
            "noise_budget": noise_budget, "static_budget": static_budget, "height": height}


# rppd load: sheet resistance by resistor corner, temperature coefficient and mismatch from the kit's cards
LOAD_OHM = 50.0
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_TC1 = 170e-6
RPPD_MISMATCH = 0.015
LOAD_AREA_UM2 = 30.0 * 5.5


def load_resistance(res, temp):
    """One rppd load at a resistor corner and temperature, ignoring its contact ends."""
    return LOAD_OHM * RPPD_SHEET[res] / RPPD_SHEET["typ"] * (1 + RPPD_TC1 * (temp - 27))


def load_offset(corner, codes):
    """Three-sigma far-end offset from the two load resistors' mismatch at half the tap sum a side."""
    load = load_resistance(corner.res, corner.temp)
    sigma = np.sqrt(2) * RPPD_MISMATCH / np.sqrt(LOAD_AREA_UM2)
    current = 0.5e-3 * model.tap_sum_ma(codes)
    return 3 * sigma * current * load * 100 / (2 * load + 100)


# Tail DAC mismatch from the kit's statistical card and the drawn DAC
MOS_MISMATCH_CARD = spice.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
MOS_MISMATCH_KEYS = ["delvto", "factuo", "dw", "dl"]
DAC_SCHEMATIC = spice.ROOT / "cells" / "tap_dac.sch"
FFE_NETLIST = spice.ROOT / "spice" / "ffe.spice"
DAC_SOURCES = ["MC0", "MC1", "MC2", "MC3"]
DAC_BLEEDS = ["MBP", "MBM"]


def kit_mismatch(path=MOS_MISMATCH_CARD, device="sg13g2_lv_nmos"):
    """One-sigma mismatch of a kit MOS: delvto (V um) and factuo (um) over sqrt(area), dw and dl (um)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the kit's mismatch card {path} is missing")
    values = {}
    for key in MOS_MISMATCH_KEYS:
        found = re.findall(rf"^\s*\.param\s+{device}_{key}_mm\s*=\s*(\S+)", path.read_text(), re.M | re.I)
        if len(found) != 1:
            raise MeasurementError(f"{path} gives {device}_{key}_mm {len(found)} times, not once")
        try:
            values[key] = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable {device}_{key}_mm '{found[0]}'") from error
    values["dw"] *= 1e6
    values["dl"] *= 1e6
    return values


def schematic_sizes(path=DAC_SCHEMATIC, names=DAC_SOURCES + DAC_BLEEDS):
    """Drawn width and length (um) of the named devices of an xschem cell, each with m=1."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the schematic {path} is missing")
    sizes = {}
    for line in path.read_text().splitlines():
        found = re.search(r"\{name=(\S+) ([^}]*)\}", line)
        if not found or found.group(1) not in names:
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", found.group(2)))
        try:
            width, length = (float(fields[key].removesuffix("u")) for key in ("w", "l"))
        except (KeyError, ValueError) as error:
            raise MeasurementError(f"{path}: {found.group(1)} has no readable w and l") from error
        if fields.get("m", "1") != "1":
            raise MeasurementError(f"{path}: {found.group(1)} sets m={fields['m']}, where only the instance's m counts")
        sizes[found.group(1)] = (width, length)
    missing = [name for name in names if name not in sizes]
    if missing:
        raise MeasurementError(f"{path} holds no {', '.join(missing)}")
    return sizes


def dac_multipliers(path=FFE_NETLIST):
    """The m of each tap's tail DAC instance in the FFE netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the FFE netlist {path} is missing")
    found = dict(re.findall(r"^xdac(\d)\s.*\btap_dac\s+m=(\d+)\s*$", path.read_text(), re.M))
    if sorted(found) != [str(tap) for tap in range(5)]:
        raise MeasurementError(f"{path} gives the m of tail DACs {sorted(found)}, not of all five taps")
    return [int(found[str(tap)]) for tap in range(5)]


def device_sigma(width, length, multiplier, gm_per_amp, card):
    """Relative one-sigma drain current error of one kit MOS, by the card's own area scaling."""
    area = multiplier * width * length
    threshold = gm_per_amp * card["delvto"] / np.sqrt(area)
    mobility = card["factuo"] / np.sqrt(area)
    return float(np.sqrt(threshold ** 2 + mobility ** 2 + (card["dw"] / width) ** 2 + (card["dl"] / length) ** 2))


def tap_current_sigma(code, multiplier, sizes, currents, gm_per_amp, card):
    """Relative one-sigma error of a tap's current at a code, from its bit sources and its two bleeds.

    currents holds each device's drain current in the main DAC, whose
    shares hold in every DAC because all sit at vbn. The bleeds add their
    difference to the tap's signed current. The sign switches stand in
    series with the bank and only move its drain voltage, and the gate
    switches carry no current, so neither counts.
    """
    if not 0 < code <= model.FULL_CODE:
        raise MeasurementError(f"a tap at code {code} has no current to scale")
    variance, current = 0.0, 0.0
    for bit, name in enumerate(DAC_SOURCES):
        if (code >> bit) & 1:
            current += currents[name]
            variance += (currents[name] * device_sigma(*sizes[name], multiplier, gm_per_amp, card)) ** 2
    for name in DAC_BLEEDS:
        variance += (currents[name] * device_sigma(*sizes[name], multiplier, gm_per_amp, card)) ** 2
    return float(np.sqrt(variance) / current)


def untrained_taps(codes):
    """Side taps that the sign-sign loop cannot raise: at full code, or one step short of the clamp."""
    blocked = []
    for tap, code in enumerate(codes):
        if tap == model.MAIN or code == 0:
            continue
        raised = list(codes)
        raised[tap] = code + 1

        # the trainer's own integer sum, so a step onto exactly the clamp stays allowed
        if code == model.FULL_CODE or not training.within_clamp(raised):
            blocked.append(tap)
    return blocked


def dac_budget(cursors, codes, signs, sigmas, step=1e-3):
    """Three-sigma loss of peak-distortion eye from tail DAC current errors that training leaves.

    A tap's current goes wholly to one pad, so a DAC error is a tap weight
    error. The trainer sees the real lane and moves every side tap that it
    can reach until its error is within one code step, which the model's
    quantised codes already carry, so those taps need no term. The main tap
    is held at code 15 and scales the whole response, which the retrained
    side taps follow, so it scales the eye. A side tap that the loop cannot
    raise keeps its own error against the main tap's. sigmas[k] is tap k's
    relative one-sigma current error; returns volts of eye height.
    """
    def eye(scales):
        return model.worst_sub_eye(model.response(cursors * np.asarray(scales)[:, None], codes, signs))

    height = eye(np.ones(len(codes)))
    main_weight = height
    terms = []
    for tap in untrained_taps(codes):
        up, down = np.ones(len(codes)), np.ones(len(codes))
        up[tap], down[tap] = 1 + step, 1 - step
        slope = (eye(up) - eye(down)) / (2 * step)
        main_weight -= slope
        terms.append(slope * sigmas[tap])
    terms.append(main_weight * sigmas[model.MAIN])
    return 3 * float(np.sqrt(np.sum(np.square(terms))))


def dac_deck(corner, codes, signs):
    """Operating point of the FFE at its codes, for the transconductance of the main DAC's devices."""
    lines = static_ffe(corner, codes, signs, f"tail DAC operating point at {corner.name}")
    lines += ["rline padp padn 100", ".control", "set num_threads=1", "op"]
    for name in DAC_SOURCES + DAC_BLEEDS:
        device = f"@n.xffe.xdac{model.MAIN}.x{name.lower()}.nsg13_lv_nmos"
        lines += [f"let gm_{name} = {device}[gm]", f"let id_{name} = {device}[ids]",
                  f"echo dac {name} gm $&gm_{name}", f"echo dac {name} id $&id_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_operating_point(path):
    """Drain currents of the main DAC's devices and their largest gm/Id, from the operating point's log."""
    names = DAC_SOURCES + DAC_BLEEDS
    values = read_echoes(path, "dac", 2 * len(names))
    currents = {name: values[(name, "id")] for name in names}
    ratios = [values[(name, "gm")] / currents[name] if currents[name] > 0 else np.nan for name in names]
    if not all(1.0 < ratio < 40.0 for ratio in ratios):
        raise MeasurementError(f"{path}: the main DAC's gm/Id {', '.join(f'{ratio:.3g}' for ratio in ratios)} /V "
                               "lies outside 1 to 40 /V")
    return currents, max(ratios)


def dac_operating_point_run(corner, codes, signs):
    """The main DAC's drain currents and largest gm/Id at the codes, and the run's CPU seconds."""
    folder = corner.folder / "budgets" / "dac"
    cpu = spice.run(dac_deck(corner, codes, signs), folder, "dac")
    currents, gm_per_amp = dac_operating_point(folder / "dac.log")
    print(f"tail DAC gm/Id {gm_per_amp:.2f} /V at the main tap", flush=True)
    return (currents, gm_per_amp), cpu


def dac_sigmas(codes, currents, gm_per_amp):
    """Relative one-sigma current error of every tap at its codes, from the main DAC's operating point."""
    card = kit_mismatch()
    sizes = schematic_sizes()
    multipliers = dac_multipliers()
    return [tap_current_sigma(code, multiplier, sizes, currents, gm_per_amp, card) if code else 0.0
            for code, multiplier in zip(codes, multipliers)]


def span_study(cursors):
    """Searched eye at the tap spans as built, and with each side tap's span widened by half."""
    eye, codes, signs = model.search_codes(cursors, model.MAIN_INDEX)
    spans = [weight / model.CODE_WEIGHTS[model.MAIN] for weight in model.CODE_WEIGHTS]
    pinned = [TAPS[tap] for tap in range(5) if tap != model.MAIN and codes[tap] == model.FULL_CODE]
    print(f"spans {' '.join(f'{span:.2f}' for span in spans)}: searched eye {1e3 * eye:.2f} mV at "
          f"{model.signed(codes, signs)}, at full code: {', '.join(pinned) or 'none'}")
    for tap in range(5):
        if tap == model.MAIN:
            continue
        wider = cursors.copy()
        wider[tap] *= 1.5
        weights = list(model.CODE_WEIGHTS)
        weights[tap] *= 1.5
        trial = model.search_codes(wider, model.MAIN_INDEX, code_weights=weights)
        print(f"span study: {TAPS[tap]} at {1.5 * spans[tap]:.2f} gives {1e3 * trial[0]:.2f} mV at "
              f"{model.signed(trial[1], trial[2])}", flush=True)


def print_model(figures, rows=True):
    reference = figures["reference"]
    fitted_codes, fitted_signs = reference["fitted"]
    print(f"least-squares weights {' '.join(f'{w:+.3f}' for w in reference['weights'])}")
    print(f"least-squares codes {model.signed(fitted_codes, fitted_signs)}, peak-distortion eye "
          f"{1e3 * reference['fitted_eye']:.2f} mV")
    print(f"searched codes {model.signed(reference['codes'], reference['signs'])}, peak-distortion eye "
          f"{1e3 * reference['eye']:.2f} mV")
    for name, value in zip(TAPS, model.signed(figures["codes"], figures["signs"])):
        print(f"code_{name} = {value}")
    print(f"tap sum {model.tap_sum_ma(figures['codes']):.1f} mA, {figures['count']} cursors to 0.1 % of the peak")
    print(f"peak-distortion eye at these codes {1e3 * figures['pd_height']:.2f} mV, {figures['pd_width']:.3f} UI")
    if "height" not in figures:
        print("budgets: not run in the lane bench, whose rows need none of them (the model bench prints them)")
        return
    print(f"timing budget: clock-to-output spread of the main tap {1e12 * figures['spread']:.1f} ps, moving the main "
          f"tap's cursors alone, {1e3 * (figures['pd_height'] - figures['timed_height']):.2f} mV and "
          f"{figures['pd_width'] - figures['width']:.3f} UI, sampled "
          f"{1e12 * (figures['sample'] - figures['centre']):+.0f} ps from the peak")
    print(f"voltage budget: static offset {1e3 * figures['static_budget']:.2f} mV "
          f"({1e3 * figures['static_offset']:+.2f} mV at the far end, on both sides of |y|)")
    print(f"voltage budget: offset {1e3 * figures['offset_budget']:.2f} mV (load mismatch, 3 sigma, both sides of "
          f"|y|), noise {1e3 * figures['noise_budget']:.2f} mV ({1e3 * figures['noise']:.3f} mV rms at 1e-12)")
    untrained = ", ".join(TAPS[tap] for tap in untrained_taps(figures["codes"])) or "none"
    print(f"voltage budget: tail DAC mismatch {1e3 * figures['dac_budget']:.2f} mV (3 sigma, current mismatch "
          f"{' '.join(f'{100 * sigma:.3f}' for sigma in figures['dac_sigmas'])} % one sigma, side taps the trainer "
          f"cannot raise: {untrained})")
    print_searched(figures["searched"], figures["common_shift"])

    # the lane bench prints its own rows under these names
    equals = "=" if rows else "(model)"
    print(f"dac_budget_mv {equals} {1e3 * figures['dac_budget']:.2f}")
    print(f"eye_height_mv {equals} {1e3 * figures['height']:.2f}")
    print(f"eye_width_ui {equals} {figures['width']:.3f}")
    print(f"eye_1e12_mv {equals} {1e3 * figures['stretch']:.2f}  (statistical eye over {figures['stretch_count']} "
          f"cursors, {1e3 * figures['stretch_noise']:.3f} mV rms noise of 1 mV and the circuit's, 1 ps rms jitter, "
          f"{1e3 * figures['stretch_budget']:.2f} mV of offsets and tail DAC mismatch off)")
    print(f"searched_eye_height_mv {equals} {1e3 * figures['searched']['height']:.2f}")
    print(f"searched_eye_width_ui {equals} {figures['searched']['width']:.3f}")
    if rows:
        print(f"cpu_s = {spice.spent['cpu']:.0f}", flush=True)


def print_searched(searched, common_shift):
    """The searched codes' eye and budgets, and why two budget runs carry over from the trained codes."""
    print(f"searched codes {model.signed(searched['codes'], searched['signs'])} with every budget: peak distortion "
          f"{1e3 * searched['pd_height']:.2f} mV, {searched['pd_width']:.3f} UI, timing "
          f"{1e3 * (searched['pd_height'] - searched['timed_height']):.2f} mV and "
          f"{searched['pd_width'] - searched['width']:.3f} UI (sampled "
          f"{1e12 * (searched['sample'] - searched['centre']):+.0f} ps from the peak), static offset "
          f"{1e3 * searched['static_budget']:.2f} mV, load offset {1e3 * searched['offset_budget']:.2f} mV, tail DAC "
          f"mismatch {1e3 * searched['dac_budget']:.2f} mV, noise {1e3 * searched['noise_budget']:.2f} mV "
          f"({1e3 * searched['noise']:.3f} mV rms, own run)")
    print("searched codes: the clock-to-output spread and the tail DAC operating point are those of the trained "
          "codes, because the main tap is at code 15 in both, so the main flip-flop, predriver, quad and DAC carry "
          f"the same current, and the side taps move the pads' common level by {1e3 * common_shift:+.1f} mV "
          f"(tap sum {model.tap_sum_ma(searched['codes']):.1f} mA)")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Leodub model bench")
    parser.parse_args(arguments)
    started = clock.time()
    try:
        corner = spice.Corner()
        print(f"model bench at {corner.name}: VCC {corner.vcc} V, VDD {corner.vdd} V, {corner.temp} C", flush=True)
        figures = model_figures(corner)
        print_model(figures)
    except (SimulationError, MeasurementError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"model bench took {clock.time() - started:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
