"""Lane bench"""

import argparse
import re
import sys
import time as clock

import numpy as np

from leodub import ami, clocks, measure, model, spice
from leodub.block_runs import (CURSORS, TRAN, code_sources, corner_ladder, model_figures, print_model, receiver,
                               with_channel_operating_point)
from leodub.clocks import DATA_EDGE, FIRST_LOAD, HALF_WORD, RESET_RELEASE, SLOT
from leodub.measure import MeasurementError
from leodub.model import TAPS
from leodub.rate import UNIT
from leodub.spice import SimulationError

COMPARED_BITS = 127
FILL_BITS = 16
SEARCH_BITS = 20
TREE_LATENCY_GUESS = 1.7e-9
CAPTURE_NAMES = ["ck1", "ck2", "d0", "r10"]

# Pseudo-transients to the lane deck's operating point, tried in turn before a seeded Newton solve. At
# 600 ns the far end starts 0.3 to 0.5 mV from its DC level, against 0.2 mV at 800 ns, and each 200 ns
# costs about 90 CPU s at 100 ps steps.
LANE_OPERATING_POINTS = ["optran 0 0 0 1n 1500n 0", "optran 0 0 0 100p 600n 0", "optran 0 0 0 200p 600n 0",
                         "optran 0 0 0 50p 600n 0"]

# first try at each corner, the step size that served there in CI
LANE_FIRST = {"tt": "optran 0 0 0 100p 600n 0", "slow": "optran 0 0 0 100p 600n 0",
              "fast": "optran 0 0 0 200p 600n 0", "cold": "optran 0 0 0 1n 1500n 0"}

# Latch nodes that a seeded Newton solve holds in the lane deck
LANE_LATCHES = r"^(xcore\.(q[1-5][pn]$|xchain\.|xtree\.|xclock\.)|xlane\d|xbranch\.|[pq]?q\d$|qb\d$|lane\d$)"


def far_table(table, delay):
    """The far-end waveform of a run, moved later by the channel's delay."""
    return {"time": table["time"] + delay, "far": table["far"]}


def serial_stream(count):
    """PRBS7 data and its precoded serial bits."""
    data = measure.prbs7(count)
    coded = measure.precode(data)
    return data, coded


def bench_inputs(coded, bit0_slot_start, vdd):
    """Tree inputs 1 to 7 as bench sources, slot m carrying serial bit 8m + j."""
    slots = len(coded) // 8
    lines = []
    for lane in range(1, 8):
        bits = [0] * 8 + [coded[8 * slot + lane] for slot in range(slots)]
        source = spice.bit_pwl(bits, bit0_slot_start - 8 * SLOT, SLOT, DATA_EDGE, 0.0, vdd)
        lines += [f"vinput{lane} input{lane}_source 0 {source}",
                  f"rinput{lane} input{lane}_source lane{lane} 200"]
    return lines


def lane_deck(corner, coded, codes, signs, bit0_slot_start, channel_file, stop, control):
    lines = [f"Leodub lane at {corner.name}"] + spice.preamble(corner, spice.LEVELS)
    lines.append(f".include {channel_file}")
    lines += [f"vcc vcc 0 {corner.vcc}", f"vdd vdd 0 {corner.vdd}"]
    lines += clocks.bench_clock_and_reset(corner)
    lines += code_sources(codes, signs, corner.vdd)
    lines += clocks.lane_register(coded, FIRST_LOAD, 32 * UNIT, corner.vdd, "", False)
    lines += clocks.clock_loads(clocks.BRANCH_ZERO_LOADS)
    lines += bench_inputs(coded, bit0_slot_start, corner.vdd)
    lanes = " ".join(f"lane{lane}" for lane in range(8))
    code_nets = " ".join(f"code{tap}_0 code{tap}_1 code{tap}_2 code{tap}_3 sign{tap}" for tap in range(5))
    lines.append(f"xcore ckinp ckinn rst iref {lanes} {code_nets} ck625 ck312 ck156 padp padn vcc vdd 0 tx_core")
    lines += receiver("padp", "padn", "farp", "farn")
    chain = " ".join(f"xcore.q{index}p xcore.q{index}n" for index in range(1, 6))
    drives = [f"v(xcore.q{index}p)-v(xcore.q{index}n)" for index in range(1, 6)]
    capture = clocks.capture_vectors("xcore.")
    probes = " ".join(sorted(set(re.findall(r"v\(([^)]+)\)", " ".join(capture.values())))))
    lines += [
        ".control",
        "set num_threads=1",
        f"save farp farn padp padn ck312 lane0 vcc#branch vdd#branch {chain} {probes}",
        "option klu",
        control,
        TRAN.format(stop=stop),
        "let far = v(farp) - v(farn)",
        "let pad = v(padp) - v(padn)",
        "let icc = -i(vcc)",
        "let idd = -i(vdd)",
        f"wrdata lane.txt far pad v(ck312) icc idd {' '.join(drives)} v(lane0) "
        f"{' '.join(capture[name] for name in CAPTURE_NAMES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(table, data, coded, first_sample, expected_offset):
    """Eye, decisions and errors of the far-end waveform.

    first_sample is a guess of the far-end instant of the first compared
    bit, expected_offset its serial index; both are refined by locking to
    the data.
    """
    time, far = table["time"], table["far"]

    # blind eye centre: the phase where |y| splits best into two levels
    count = COMPARED_BITS + 16
    best = None
    for phase in np.arange(0.0, UNIT, 2e-12):
        magnitudes = np.abs(measure.sample(time, far, first_sample + phase + np.arange(count) * UNIT))
        outer = measure.outer_level(magnitudes)
        gap = magnitudes[magnitudes >= outer / 2].min() - magnitudes[magnitudes < outer / 2].max()
        if best is None or gap > best[0]:
            best = (gap, phase)
    start = first_sample + best[1]

    # lock to the data near the expected serial index
    samples = measure.sample(time, far, start + np.arange(count) * UNIT)
    decided = measure.decide(samples)
    low = max(FILL_BITS, expected_offset - SEARCH_BITS)
    errors, offset = measure.align_and_count(decided, data, range(low, expected_offset + SEARCH_BITS + 1))
    print(f"locked at serial bit {offset} with {errors} errors before centring", flush=True)

    # compare a fixed run of serial bits, whatever the lock, so every corner judges the same bits
    first = expected_offset
    if first + COMPARED_BITS > len(data):
        raise MeasurementError("too few bits were sent for the compared run")
    instants = start + (np.arange(first, first + COMPARED_BITS) - offset) * UNIT
    levels = measure.duobinary_levels(coded[first:first + COMPARED_BITS], previous=coded[first - 1])

    # data-aided eye about the blind centre; decisions stay at the blind centre, as a receiver's would
    phases, heights = measure.eye_scan(time, far, instants[0], UNIT, levels, 1e-12)
    shift = phases[int(np.argmax(heights))]
    phases, heights = measure.eye_scan(time, far, instants[0] + shift, UNIT, levels, 1e-12)
    height, phase, width = measure.eye_opening(phases, heights, UNIT)
    centre = start + shift + phase
    decided = measure.decide(measure.sample(time, far, instants))
    errors = int(np.count_nonzero(decided != data[first:first + COMPARED_BITS]))
    return {"errors": errors, "bits": COMPARED_BITS, "height": height, "width": width,
            "centre": centre, "instant": start, "offset": offset, "first_compared": first, "phases": phases,
            "heights": heights}


def chain_symbols(table):
    """Symbols on the five tap drives, slot by slot, and the symbol each held before the clocks ran.

    Returns (held, symbols, instants): held[k] in {-1, 1}, symbols[k, s]
    the symbol of tap k in slot s, and the mid-slot instants.
    """
    time = table["time"]
    crossings = np.concatenate([measure.edge_times(time, table[f"drive{tap}"], 0.0, rising=rising)
                                for tap in range(5) for rising in (True, False)])
    if len(crossings) < 20:
        raise MeasurementError("the tap drives do not switch in the lane run")
    phase = np.angle(np.mean(np.exp(2j * np.pi * crossings / UNIT))) / (2 * np.pi) * UNIT % UNIT
    instants = phase + UNIT / 2 + np.arange(int((time[-1] - phase) / UNIT) - 1) * UNIT
    held = np.array([1 if table[f"drive{tap}"][0] > 0 else -1 for tap in range(5)])
    symbols = np.array([np.where(measure.sample(time, table[f"drive{tap}"], instants) > 0, 1, -1)
                        for tap in range(5)])
    return held, symbols, instants


def model_samples(cursors, codes, signs, held, symbols, first, count):
    """The model's far-end samples for symbols first to first + count - 1 at the main tap's input.

    Tap k carries symbol n in slot n + k. Each tap held its own symbol
    for ever before the clocks ran and then the slots read from the lane,
    so the superposition starts from the settled level.
    """
    weights = [(-1 if sign else 1) * code / model.FULL_CODE for code, sign in zip(codes, signs)]
    total = np.zeros(count)
    for tap in range(5):
        end = first + count + tap + model.MAIN_INDEX
        if first + tap < 0 or end > symbols.shape[1]:
            raise MeasurementError("the lane run is too short for the model's samples")
        samples = model.samples_from_rest(cursors[tap], held[tap], symbols[tap, :end])
        total += weights[tap] * samples[first + tap:first + tap + count]
    return total


def compared_slot(table, coded, first_compared, count):
    """Tap drives of the lane run and the main tap's slot that carries the first compared bit.

    Returns (held, symbols, slot, polarity) as chain_symbols gives them,
    with the polarity of the drives against the sent bits.
    """
    held, symbols, _ = chain_symbols(table)
    main = symbols[model.MAIN]

    # find the slot of serial bit 0 at the main tap's input from the pattern
    sent = 2 * coded.astype(int) - 1
    window = sent[first_compared:first_compared + count]
    matches = []
    for slot in range(0, symbols.shape[1] - count):
        agreement = int(np.dot(main[slot:slot + count], window))
        matches.append((abs(agreement), slot, int(np.sign(agreement))))
    agreement, slot, polarity = max(matches)
    if agreement != count:
        raise MeasurementError(f"the main tap's drive matches the compared bits in {(agreement + count) // 2} of "
                               f"{count} slots at best")
    for tap in range(5):
        shifted = symbols[tap, slot - model.MAIN + tap:slot - model.MAIN + tap + count]
        if not np.array_equal(shifted, main[slot:slot + count]):
            raise MeasurementError(f"tap {TAPS[tap]} does not carry the main tap's symbols one UI apart")
    return held, symbols, slot, polarity


def model_agreement(figures, table, coded, first_compared, count, lane_height):
    """Superposition eye of the model over the bits the lane compared, against the lane's."""
    held, symbols, slot, polarity = compared_slot(table, coded, first_compared, count)
    print(f"tap drives held {' '.join(f'{value:+d}' for value in held)} before the clocks ran; serial bit "
          f"{first_compared} is slot {slot} of the main tap", flush=True)
    samples = model_samples(figures["full_cursors"], figures["codes"], figures["signs"], held, symbols,
                            slot - model.MAIN, count)
    levels = measure.duobinary_levels(coded[first_compared:first_compared + count],
                                      previous=coded[first_compared - 1])
    height = min(measure.sub_eyes(polarity * samples + figures["static_offset"], levels))
    return height, 100.0 * abs(height - lane_height) / abs(lane_height)


def ami_eye(figures, held, symbols, first, count, library=ami.LIBRARY):
    """The AMI model's far-end samples for stream symbols first to first + count - 1, and its sampling phase.

    The analog channel is the main tap's far-end step at full code from
    the response runs, driver included. Its impulse response on the 1 ps
    grid goes through AMI_Init at the lane's codes and with each tap's
    delay against main from the same runs, and the result is sampled at
    its own widest peak-distortion phase, from the held symbol's settled
    level and then every symbol of the FFE's input stream.
    """
    if len(set(int(value) for value in held)) != 1:
        raise MeasurementError(f"the tap drives held {list(held)}, which no single FFE input stream gives")
    time = figures["time"]
    skew = ami.tap_delays(time, figures["steps"], figures["settled"])
    print("tap delays against main " + ", ".join(f"{name} {1e12 * value:+.1f} ps"
                                                 for name, value in zip(TAPS, skew)), flush=True)

    # The model delays a tap by zero or more, so every tap is delayed by the earliest one's lead and the
    # filtered step's time axis is moved back by the same amount.
    lead = skew.min()
    values = ami.parameters(ami.tap_values(figures["codes"], figures["signs"], skew - lead))
    step, settled, message = ami.filtered_step(time, figures["steps"][model.MAIN], figures["settled"][model.MAIN],
                                               values, library)
    print(message, flush=True)
    time = time + lead
    centre = ami.best_phase(time, step, settled, figures["centre"], figures["count"])
    response = ami.cursors(time, step, settled, centre, CURSORS)
    return ami.symbol_samples(response, int(held[0]), symbols[0], first, count), centre


def ami_agreement(figures, table, coded, first_compared, count, lane_height, library=ami.LIBRARY):
    """Sub-eye of the AMI model over the bits the lane compared, against the lane's."""
    started = clock.process_time()
    held, symbols, slot, polarity = compared_slot(table, coded, first_compared, count)
    samples, centre = ami_eye(figures, held, symbols, slot - model.MAIN, count, library)
    levels = measure.duobinary_levels(coded[first_compared:first_compared + count],
                                      previous=coded[first_compared - 1])
    height = min(measure.sub_eyes(polarity * samples + figures["static_offset"], levels))
    print(f"AMI eye sampled {1e12 * (centre - figures['centre']):+.0f} ps from the model's centre, "
          f"{clock.process_time() - started:.1f} CPU s", flush=True)
    return height, 100.0 * abs(height - lane_height) / abs(lane_height)


def run_lane(corner, figures):
    started = clock.time()
    if not ami.LIBRARY.is_file():
        raise MeasurementError(f"the AMI library {ami.LIBRARY} is missing (make ami builds it)")
    total_bits = 64 * 6
    data, coded = serial_stream(total_bits)
    edges, bit0_slot_start = clocks.clock_run(corner, coded)

    # stop time from the pipeline and the channel's delay; the response runs wrote the channel's view
    channel_file = corner.folder / "responses" / "channel.spice"
    expected_offset = FILL_BITS + SEARCH_BITS + 4
    far_bit0 = bit0_slot_start + TREE_LATENCY_GUESS + figures["channel_delay"]
    first_sample = far_bit0 + (expected_offset - 0.5) * UNIT
    stop = first_sample + (COMPARED_BITS + SEARCH_BITS + 6) * UNIT - figures["delay"]
    print(f"lane run to {1e9 * stop:.2f} ns, the far end {1e9 * figures['delay']:.2f} ns later "
          f"({1e9 * figures['channel_delay']:.2f} ns of channel delay)", flush=True)

    cpu = with_channel_operating_point(lambda control: lane_deck(corner, coded, figures["codes"], figures["signs"],
                                                                 bit0_slot_start, channel_file, stop, control),
                                       corner.folder / "lane", "lane",
                                       corner_ladder(LANE_OPERATING_POINTS, LANE_FIRST, corner.name), LANE_LATCHES)
    names = ["far", "pad", "ck312", "icc", "idd"] + [f"drive{tap}" for tap in range(5)] + ["lane0"] + CAPTURE_NAMES
    table = spice.read_table(corner.folder / "lane" / "lane.txt", names)

    # time the tree's first two ranks against their data in the lane's own transient
    capture = clocks.clock_timing(table, coded, corner.vdd)
    far = far_table(table, figures["delay"])
    result = analyse(far, data, coded, first_sample, expected_offset)

    # latency of the first word's bit 0 inside the compared bits
    word_bit0 = 64 * int(np.ceil(result["offset"] / 64))
    lane_edges = measure.edge_times(table["time"], table["ck312"], corner.vdd / 2, rising=True)
    lane_edges = lane_edges[lane_edges > RESET_RELEASE]
    far_instant = result["instant"] + (word_bit0 - result["offset"]) * UNIT
    pad_start = far_instant - figures["channel_delay"] - UNIT / 2
    latency = pad_start - lane_edges[word_bit0 // HALF_WORD]

    # power over the compared bits at the pad
    window_start = result["instant"] + (result["first_compared"] - result["offset"]) * UNIT - figures["channel_delay"]
    power = measure.average_power(table["time"], [table["icc"], table["idd"]], [corner.vcc, corner.vdd],
                                  window_start, window_start + COMPARED_BITS * UNIT)
    model_height, error_pct = model_agreement(figures, table, coded, result["first_compared"], COMPARED_BITS,
                                              result["height"])
    ami_height, ami_error_pct = ami_agreement(figures, table, coded, result["first_compared"], COMPARED_BITS,
                                              result["height"])
    simulated = table["time"][-1]

    print(f"lane transient: {cpu:.0f} CPU s for {1e9 * simulated:.1f} ns, {cpu / (simulated / UNIT):.2f} CPU s a "
          "simulated bit", flush=True)
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_height_mv = {1e3 * result['height']:.2f}")
    print(f"eye_width_ui = {result['width']:.3f}")
    print(f"latency_ns = {1e9 * latency:.3f}")
    print(f"power_mw = {1e3 * power:.2f}")
    print(f"model_eye_mv = {1e3 * model_height:.2f}")
    print(f"model_eye_error_pct = {error_pct:.1f}")
    print(f"ami_eye_mv = {1e3 * ami_height:.2f}")
    print(f"ami_eye_error_pct = {ami_error_pct:.1f}")
    print(f"ck312_first_edge_ns = {1e9 * capture['ck312_edges'][0]:.3f}")
    for name in clocks.CAPTURE_FIGURES:
        print(f"{name} = {capture[name]:.1f}")
    print(f"cpu_s = {spice.spent['cpu']:.0f}")
    np.savez(corner.folder / "lane" / "eye.npz", time=far["time"], far=far["far"], centre=result["centre"],
             phases=result["phases"], heights=result["heights"], first=result["first_compared"] - result["offset"])
    print(f"lane run took {clock.time() - started:.0f} s of wall time", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Leodub lane bench")
    parser.add_argument("--bench", choices=["lane"], required=True,
                        help="the lane bench; the model bench runs from leodub.block_runs")
    parser.parse_args(arguments)
    started = clock.time()
    try:
        corner = spice.Corner()
        print(f"lane bench at {corner.name}: VCC {corner.vcc} V, VDD {corner.vdd} V, {corner.temp} C", flush=True)
        figures = model_figures(corner, with_budgets=False)
        print_model(figures, rows=False)
        run_lane(corner, figures)
    except (SimulationError, MeasurementError) as problem:
        print(f"lane bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"lane bench took {clock.time() - started:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
