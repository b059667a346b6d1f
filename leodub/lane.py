"""Lane and model benches"""

import argparse
import sys
import time as clock

import numpy as np

from leodub import channel, clocks, measure, model, spice
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

UNIT = model.UNIT
SLOT = clocks.SLOT
HALF_WORD = clocks.HALF_WORD
IREF = clocks.IREF
DATA_EDGE = clocks.DATA_EDGE
CLOCK_EDGE = clocks.CLOCK_EDGE
RESET_RELEASE = clocks.RESET_RELEASE
FIRST_LOAD = clocks.FIRST_LOAD
COMPARED_BITS = 127
FILL_BITS = 16
SEARCH_BITS = 20
TREE_LATENCY_GUESS = 1.7e-9
TAP_NAMES = model.TAPS


def receiver(near_p, near_n, far_p, far_n):
    """Channel and far-end bench receiver: 200 fF per side and 100 ohm differential."""
    return [
        f"xchannel {near_p} {near_n} {far_p} {far_n} channel",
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


def tap_pulse_deck(corner, tap, channel_file, stop):
    """One tap at full code driven by a single-UI pulse at the collector level."""
    high, low = corner.vcc, corner.vcc - 0.3
    start = 1.0e-9
    lines = [f"tap {TAP_NAMES[tap]} pulse at {corner.name}"] + spice.preamble(corner, ["ffe"])
    lines.append(f".include {channel_file}")
    lines += supplies(corner)
    codes = [model.FULL_CODE if index == tap else 0 for index in range(5)]
    lines += code_sources(codes, [0] * 5, corner.vdd)
    drives = []
    for index in range(5):
        if index == tap:
            up = spice.bit_pwl([0, 1, 0], start - UNIT, UNIT, CLOCK_EDGE, low, high)
            down = spice.bit_pwl([0, 1, 0], start - UNIT, UNIT, CLOCK_EDGE, high, low)
        else:
            up, down = f"{low}", f"{high}"
        lines += [f"vdrive{index}p src{index}p 0 {up}", f"vdrive{index}n src{index}n 0 {down}",
                  f"rdrive{index}p src{index}p drive{index}p 75", f"rdrive{index}n src{index}n drive{index}n 75"]
        drives.append((f"drive{index}p", f"drive{index}n"))
    lines += output_taps(drives)
    lines += receiver("padp", "padn", "farp", "farn")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e}",
        "let far = v(farp) - v(farn)",
        "let pad = v(padp) - v(padn)",
        "wrdata pulse.txt far pad",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start


def tap_pulses(corner):
    """Far-end symbol pulse of every tap at full code, on a common time grid."""
    folder = corner.folder / "pulses"
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel.spice"
    delay = channel.write_spice(channel_file)
    stop = 1.0e-9 + delay + 2.5e-9
    grid = np.arange(0.0, stop, 1e-12)
    far_pulses, pad_pulses = [], []
    for tap in range(5):
        deck, start = tap_pulse_deck(corner, tap, channel_file, stop)
        spice.run(deck, folder / TAP_NAMES[tap], f"pulse_{TAP_NAMES[tap]}")
        table = spice.read_table(folder / TAP_NAMES[tap] / "pulse.txt", ["far", "pad"])
        far = np.interp(grid, table["time"], table["far"])
        pad = np.interp(grid, table["time"], table["pad"])

        # remove the static level and halve: the response to one symbol of +1 against -1 is half a 0-1-0 pulse
        far_pulses.append((far - far[grid < start].mean()) / 2)
        pad_pulses.append((pad - pad[grid < start].mean()) / 2)
        print(f"tap {TAP_NAMES[tap]}: far-end peak {1e3 * far_pulses[-1].max():.1f} mV, "
              f"pad peak {1e3 * pad_pulses[-1].max():.1f} mV", flush=True)
    return grid - 1.0e-9, np.array(far_pulses), np.array(pad_pulses)


def model_figures(grid, far_pulses, pad_pulses):
    """Codes, worst-case sub-eye, width and the 1e-12 estimate from the tap pulses."""
    eye, phase, codes, signs, weights = model.choose_codes(grid, far_pulses)
    phases, heights = model.eye_versus_phase(grid, far_pulses, codes, signs, phase)
    height, offset, width = measure.eye_opening(phases, heights, UNIT)
    centre = phase + offset
    cursors = model.shifted_cursors(far_pulses, grid, centre, 16)
    main_response = model.response(cursors, codes, signs)

    # slope of the worst-case outer level for the jitter term
    early = model.response(model.shifted_cursors(far_pulses, grid, centre - 1e-12, 16), codes, signs)
    late = model.response(model.shifted_cursors(far_pulses, grid, centre + 1e-12, 16), codes, signs)
    slope = np.abs((late - early) / 2e-12).sum()
    stretch = model.eye_at_rate(height, slope, 1e-3, 1e-12, 1e-12)

    # channel delay from the main tap's pad pulse centre to its sampled far-end cursor
    pad = pad_pulses[model.MAIN]
    pad_centre = np.sum(grid * np.clip(pad, 0, None)) / np.sum(np.clip(pad, 0, None))
    channel_delay = centre + (4 - model.MAIN) * UNIT - pad_centre
    return {
        "codes": codes, "signs": signs, "weights": weights, "centre": centre,
        "height": height, "width": width, "stretch": stretch, "response": main_response,
        "channel_delay": channel_delay,
    }


def print_model(figures):
    for name, code, sign, weight in zip(TAP_NAMES, figures["codes"], figures["signs"], figures["weights"]):
        print(f"code_{name} = {(-1 if sign else 1) * code}")
        print(f"{name}: fitted weight {weight:+.3f}", flush=True)
    print(f"tap sum {model.tap_sum_ma(figures['codes']):.1f} mA")
    print(f"eye_height_mv = {1e3 * figures['height']:.2f}")
    print(f"eye_width_ui = {figures['width']:.3f}")
    print(f"eye_1e12_mv = {1e3 * figures['stretch']:.2f}")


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


def lane_deck(corner, coded, codes, signs, bit0_slot_start, channel_file, stop, setting):
    lines = [f"Leodub lane at {corner.name}"] + spice.preamble(corner, spice.LEVELS)
    lines.append(f".include {channel_file}")
    lines += [f"vcc vcc 0 {corner.vcc}", f"vdd vdd 0 {corner.vdd}"]
    lines += clocks.bench_clock_and_reset(corner)
    lines += code_sources(codes, signs, corner.vdd)
    lines += clocks.lane_register(coded, FIRST_LOAD, 32 * UNIT, corner.vdd, "", setting["nodeset"])
    lines += bench_inputs(coded, bit0_slot_start, corner.vdd)
    lanes = " ".join(f"lane{lane}" for lane in range(8))
    code_nets = " ".join(f"code{tap}_0 code{tap}_1 code{tap}_2 code{tap}_3 sign{tap}" for tap in range(5))
    lines.append(f"xcore ckinp ckinn rst iref {lanes} {code_nets} ck625 ck312 ck156 padp padn vcc vdd 0 tx_core")
    lines += receiver("padp", "padn", "farp", "farn")
    lines += [
        ".control",
        "set num_threads=1",
        "save farp farn padp padn ck312 vcc#branch vdd#branch",
        setting["control"],
        f"tran 2p {stop:.4e}",
        "let far = v(farp) - v(farn)",
        "let pad = v(padp) - v(padn)",
        "let icc = -i(vcc)",
        "let idd = -i(vdd)",
        "wrdata lane.txt far pad v(ck312) icc idd",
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


def model_agreement(figures, coded, offset, count, lane_height):
    """Superposition eye of the model over the bits the lane compared, against the lane's."""
    symbols = 2.0 * coded[:offset + count] - 1
    indices, samples = model.superposed_samples(figures["response"], symbols, 4)
    keep = indices >= offset
    levels = measure.duobinary_levels(coded[offset:offset + count], previous=coded[offset - 1])
    height = min(measure.sub_eyes(samples[keep], levels[:keep.sum()]))
    return height, 100.0 * abs(height - lane_height) / abs(lane_height)


def run_lane(corner, figures):
    started = clock.time()
    total_bits = 64 * 6
    data, coded = serial_stream(total_bits)
    edges, bit0_slot_start, _ = clocks.clock_run(corner, coded)

    # stop time from the pipeline and the channel's delay; the pulse runs wrote the channel's view
    channel_file = corner.folder / "pulses" / "channel.spice"
    expected_offset = FILL_BITS + SEARCH_BITS + 4
    far_bit0 = bit0_slot_start + TREE_LATENCY_GUESS + figures["channel_delay"]
    first_sample = far_bit0 + (expected_offset - 0.5) * UNIT
    stop = first_sample + (COMPARED_BITS + SEARCH_BITS + 6) * UNIT
    print(f"lane run to {1e9 * stop:.2f} ns ({1e9 * figures['channel_delay']:.2f} ns of channel delay)", flush=True)

    cpu = clocks.with_operating_point(lambda setting: lane_deck(corner, coded, figures["codes"], figures["signs"],
                                                         bit0_slot_start, channel_file, stop, setting),
                               corner.folder / "lane", "lane")
    table = spice.read_table(corner.folder / "lane" / "lane.txt", ["far", "pad", "ck312", "icc", "idd"])
    result = analyse(table, data, coded, first_sample, expected_offset)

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
    model_height, error_pct = model_agreement(figures, coded, result["first_compared"], COMPARED_BITS,
                                              result["height"])

    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_height_mv = {1e3 * result['height']:.2f}")
    print(f"eye_width_ui = {result['width']:.3f}")
    print(f"latency_ns = {1e9 * latency:.3f}")
    print(f"power_mw = {1e3 * power:.2f}")
    print(f"model_eye_mv = {1e3 * model_height:.2f}")
    print(f"model_eye_error_pct = {error_pct:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    np.savez(corner.folder / "lane" / "eye.npz", time=table["time"], far=table["far"], centre=result["centre"],
             phases=result["phases"], heights=result["heights"], first=result["first_compared"] - result["offset"])
    print(f"lane bench took {clock.time() - started:.0f} s of wall time", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Leodub lane and model benches")
    parser.add_argument("--bench", choices=["lane", "model"], required=True)
    options = parser.parse_args(arguments)
    try:
        corner = spice.Corner()
        print(f"{options.bench} bench at {corner.name}: VCC {corner.vcc} V, VDD {corner.vdd} V, {corner.temp} C",
              flush=True)
        grid, far_pulses, pad_pulses = tap_pulses(corner)
        figures = model_figures(grid, far_pulses, pad_pulses)
        if options.bench == "model":
            print_model(figures)
        else:
            for name, code, sign in zip(TAP_NAMES, figures["codes"], figures["signs"]):
                print(f"code_{name} = {(-1 if sign else 1) * code}")
            run_lane(corner, figures)
    except (SimulationError, MeasurementError) as problem:
        print(f"{options.bench} bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
