"""CMOS rank bench"""

import argparse
import sys
import time as clock

import numpy as np

from leodub import clocks, measure, rate, spice
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

UNIT = rate.UNIT
SLOT = clocks.SLOT
HALF_WORD = clocks.HALF_WORD
PERIOD = 4 * SLOT
BRANCHES = 8
DATA_EDGE = clocks.DATA_EDGE
CLOCK_START = 1.0e-9
RESET_RELEASE = 2.0e-9
FIRST_LOAD = CLOCK_START + PERIOD
COMPARED_HALF_WORDS = 8
SENT_HALF_WORDS = COMPARED_HALF_WORDS + 3
LAUNCH_DELAY = 3 * SLOT

# The CML clocks at lvl_down's inputs stand for the follower outputs of the ck625 and ck312 dividers:
# 0.3 V single-ended one Vbe under the collector level, 50 ps edges, ck312 a divider delay after ck625.
# They lead CLOCK_START by about lvl_down's loaded delay, so the CMOS clocks rise near it.
CML_EDGE = 50e-12
CML_HIGH_BELOW_VCC = 0.9
CML_SWING = 0.3
DIVIDER_DELAY = 25e-12
LVL_DOWN_DELAY = 400e-12

# The step cap is 50 ps, not the lane's 5 ps, because the 32 flip-flops and 24 latch-muxes cost about
# 27 ms a Newton iteration and a 5 ps cap would take half an hour a corner. Against a 5 ps run at tt
# the larger cap moved no decision (design notes, CMOS rank bench).
TRAN = "tran 5p {stop:.4e} 0 50p"

WAYS = {
    "Newton iteration": "",
    "pseudo-transient of 20 ns at 100 ps": "optran 0 0 0 100p 20n 0",
    "pseudo-transient of 10 ns at 20 ps": "optran 0 0 0 20p 10n 0",
}


def expected_bits(coded, branch, halfwords):
    """Bits that output branch emits for the first halfwords loaded: lanes j, j+8, j+16, j+24 of each."""
    bits = np.asarray(coded, dtype=np.int8)[branch::BRANCHES][:4 * halfwords]
    if len(bits) < 4 * halfwords:
        raise MeasurementError(f"too few bits were sent for {halfwords} half-words on output {branch}")
    return bits


def lane_register(coded, halfwords, vdd):
    """32 kit flip-flops loaded on ck312, each D input moving half a period before its edge."""
    lines = []
    for lane in range(HALF_WORD):
        bits = [coded[word * HALF_WORD + lane] for word in range(halfwords)]
        source = spice.bit_pwl(bits, FIRST_LOAD - PERIOD / 2, PERIOD, DATA_EDGE, 0.0, vdd)
        lines += [f"vlane{lane} lane{lane}_source 0 {source}",
                  f"rlane{lane} lane{lane}_source d{lane} 1k",
                  f"xlane{lane} l{lane} lb{lane} ck312 d{lane} resetb vrank 0 sg13g2_dfrbp_1"]
    return lines


def rank_deck(corner, coded, stop, control):
    lanes = " ".join(f"l{lane}" for lane in range(HALF_WORD))
    outputs = " ".join(f"y{branch}" for branch in range(BRANCHES))
    lines = [f"Leodub CMOS rank at {corner.name}"] + spice.preamble(corner, ["cmos_branch", "cmos_rank"])
    lines += [
        "",
        "* rank and lane register on their own supply, loads on theirs",
        f"vrank vrank 0 {corner.vdd}",
        f"vload_dd vload_dd 0 {corner.vdd}",
        f"vload_cc vload_cc 0 {corner.vcc}",
        "",
        "* bias the lvl_up tails with 100 uA into one unit device",
        f"vbias_supply bias_supply 0 {corner.vdd}",
        "ibias bias_supply vbn 100u",
        "xmbias vbn vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1",
        "",
        "* make ck625 and ck312 in lvl_down from CML clocks, on supplies and a bias of their own",
        f"vclock_cc clock_cc 0 {corner.vcc}",
        f"vclock_dd clock_dd 0 {corner.vdd}",
        "iclock_ref clock_dd clock_ref 100u",
        "xclock_bias clock_ref vbn_clock clock_cc clock_dd 0 bias",
    ]
    lines += cml_clock_sources(corner)
    lines += [
        "xdown625 c625p c625n ck625 clock_cc clock_dd 0 vbn_clock lvl_down",
        "xdown312 c312p c312n ck312 clock_cc clock_dd 0 vbn_clock lvl_down",
        "",
        "* complete the clocks' loads with the logic's clock input and the wires",
    ]
    lines += clocks.clock_loads({"ck312": (HALF_WORD, 2 * BRANCHES), "ck625": (0, BRANCHES)}, ("ck312", "ck625"))
    lines += [
        "",
        "* release the lane register between the first two ck312 edges",
        f"vresetb resetb_source 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {corner.vdd})",
        "rresetb resetb_source resetb 1k",
        "",
        "* load the lane register with precoded PRBS7",
    ]
    lines += lane_register(coded, SENT_HALF_WORDS, corner.vdd)
    lines += [
        "",
        "* serialise 32 to 8",
        f"xrank {lanes} ck312 ck625 {outputs} vrank 0 cmos_rank",
        "",
        "* load every output with the lvl_up that it drives in the core",
    ]
    for branch in range(BRANCHES):
        lines.append(f"xup{branch} y{branch} up{branch}p up{branch}n vload_cc vload_dd 0 vbn lvl_up")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save ck312 ck625 {outputs} vrank#branch",
        "option klu",
        control,
        TRAN.format(stop=stop),
        "let irank = -i(vrank)",
        f"wrdata rank.txt v(ck312) v(ck625) {' '.join(f'v(y{branch})' for branch in range(BRANCHES))} irank",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cml_clock_sources(corner):
    """Differential CML ck625 and ck312 at the divider followers' levels, through 50 ohm a side."""
    high = corner.vcc - CML_HIGH_BELOW_VCC
    low = high - CML_SWING
    lines = []
    for name, period, delay in (("c625", PERIOD / 2, 0.0), ("c312", PERIOD, DIVIDER_DELAY)):
        start = CLOCK_START - LVL_DOWN_DELAY + delay - CML_EDGE / 2
        width = period / 2 - CML_EDGE
        for side, first, second in (("p", low, high), ("n", high, low)):
            lines += [f"v{name}{side} {name}{side}_source 0 PULSE({first:.4f} {second:.4f} {start:.4e} {CML_EDGE:.4e} "
                      f"{CML_EDGE:.4e} {width:.4e} {period:.4e})",
                      f"r{name}{side} {name}{side}_source {name}{side} 50"]
    return lines


def read_run(path):
    names = ["ck312", "ck625"] + [f"y{branch}" for branch in range(BRANCHES)] + ["irank"]
    try:
        return spice.read_table(path, names)
    except ValueError as problem:
        raise SimulationError(f"{path} cannot be read: {problem}") from problem


def run_deck(build, folder):
    """Run the deck that build(control) returns with each way to its operating point until one works."""
    for way, control in WAYS.items():
        try:
            return spice.run(build(control), folder, "rank")
        except SimulationError as problem:
            text = str(problem).lower()
            if "operating point" not in text and "no convergence" not in text:
                raise
            print(f"rank: no operating point by {way}", flush=True)
    raise SimulationError("rank: no way found the operating point")


def load_edge(time, ck312, vdd):
    """The measured ck312 rising edge that loads the first compared half-word."""
    edges = measure.edge_times(time, ck312, vdd / 2, rising=True)
    if len(edges) == 0:
        raise MeasurementError("ck312 never rises through VDD/2")
    edge = edges[np.argmin(np.abs(edges - FIRST_LOAD))]
    if abs(edge - FIRST_LOAD) > SLOT / 4:
        raise MeasurementError(f"no ck312 rising edge near {1e9 * FIRST_LOAD:.2f} ns, where the lane register "
                               "loads its first half-word")
    return edge


def launch_edges(time, ck625, vdd):
    """Every ck625 crossing of VDD/2, both ways, in time order."""
    edges = clocks.crossings(time, ck625, vdd / 2)
    if len(edges) < 2:
        raise MeasurementError("ck625 does not toggle")
    return edges


def first_launch_edge(launches, load):
    """Index of the ck625 edge that launches lane j of the first half-word on output j."""
    index = int(np.argmin(np.abs(launches - (load + LAUNCH_DELAY))))
    if abs(launches[index] - load - LAUNCH_DELAY) > SLOT / 4:
        raise MeasurementError(f"no ck625 edge near {1e9 * (load + LAUNCH_DELAY):.2f} ns, three slots after the "
                               "first load")
    return index


def supply_power(time, current, volts, start, stop):
    """Mean power of one supply over [start, stop], integrated over every simulated point.

    current flows out of the source's positive terminal into the circuit.
    """
    if not stop > start:
        raise MeasurementError("power window is empty")
    ends = measure.sample(time, current, [start, stop])
    time = np.asarray(time, dtype=float)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([ends[0]], np.asarray(current, dtype=float)[inside], [ends[1]]))
    return volts * np.trapezoid(values, points) / (stop - start)


def output_delay(time, value, launches, vdd):
    """Median delay from the latest ck625 edge to each transition of an output."""
    transitions = clocks.crossings(time, value, vdd / 2)
    transitions = transitions[transitions > launches[0]]
    if len(transitions) == 0:
        raise MeasurementError("the output never crosses VDD/2 after the clocks start")
    latest = launches[np.searchsorted(launches, transitions) - 1]
    return float(np.median(transitions - latest))


def compare_output(time, value, launches, first_launch, expected, vdd):
    """Errors of one output against its expected bits, each decided at the middle of its UI against VDD/2.

    The UI of bit n runs from launch edge first_launch + n to the next one, both moved by the output's
    own median delay. Returns (errors, bits, delay).
    """
    expected = np.asarray(expected, dtype=np.int8)
    if len(expected) == 0:
        raise MeasurementError("no bits to compare")
    last = first_launch + len(expected)
    if first_launch < 0 or last >= len(launches):
        raise MeasurementError(f"the run has {len(launches)} ck625 edges, and the compare needs edges "
                               f"{first_launch} to {last}")
    delay = output_delay(time, value, launches, vdd)
    instants = 0.5 * (launches[first_launch:last] + launches[first_launch + 1:last + 1]) + delay
    decided = (measure.sample(time, value, instants) > vdd / 2).astype(np.int8)
    return int(np.count_nonzero(decided != expected)), len(expected), delay


def summary(results):
    """Errors summed over every output, bits compared through the whole rank, and the fewest on one output."""
    if not results:
        raise MeasurementError("no output was compared")
    counts = [bits for _, bits in results]
    return sum(errors for errors, _ in results), sum(counts), min(counts)


def transitions(bits):
    """Rising and falling transitions in a bit stream."""
    bits = np.asarray(bits, dtype=np.int8)
    if len(bits) < 2:
        raise MeasurementError(f"a stream of {len(bits)} bits has no transitions to count")
    steps = np.diff(bits)
    return int(np.count_nonzero(steps > 0)), int(np.count_nonzero(steps < 0))


def mux_coverage(streams):
    """Fewest rising and fewest falling transitions that any latch-mux passes over the compared bits.

    streams maps each output to its expected bits. The even mux carries lanes j and j+16, the odd mux
    lanes j+8 and j+24, and the output mux all four.
    """
    if not streams:
        raise MeasurementError("no output streams to count transitions in")
    counts = []
    for bits in streams:
        bits = np.asarray(bits, dtype=np.int8)
        counts += [transitions(bits[0::2]), transitions(bits[1::2]), transitions(bits)]
    rising = min(count[0] for count in counts)
    falling = min(count[1] for count in counts)
    if rising == 0 or falling == 0:
        raise MeasurementError(f"a latch-mux passes {rising} rising and {falling} falling transitions, "
                               "so the pattern does not cover it")
    return rising, falling


def analyse(table, coded, vdd, halfwords=COMPARED_HALF_WORDS):
    time = table["time"]
    load = load_edge(time, table["ck312"], vdd)
    launches = launch_edges(time, table["ck625"], vdd)
    first_launch = first_launch_edge(launches, load)

    # compare each output over the same half-words
    results = []
    delays = []
    streams = []
    for branch in range(BRANCHES):
        expected = expected_bits(coded, branch, halfwords)
        streams.append(expected)
        errors, bits, delay = compare_output(time, table[f"y{branch}"], launches, first_launch, expected, vdd)
        print(f"output y{branch}: {errors} errors in {bits} bits, {1e12 * delay:.0f} ps after ck625", flush=True)
        results.append((errors, bits))
        delays.append(delay)
    errors, bits, bits_per_output = summary(results)
    rising, falling = mux_coverage(streams)
    print(f"every latch-mux passes at least {rising} rising and {falling} falling transitions", flush=True)

    # average the rank's own supply over the compared UIs of output 0
    start = launches[first_launch] + delays[0]
    stop = launches[first_launch + 4 * halfwords] + delays[0]
    power = supply_power(time, table["irank"], vdd, start, stop)
    return {"errors": errors, "bits": bits, "bits_per_output": bits_per_output, "power": power, "delays": delays, "window": (start, stop)}


def stop_time(halfwords=COMPARED_HALF_WORDS):
    """End of the run: the last compared UI and the launch edge after it, with half a slot for the delay."""
    return FIRST_LOAD + LAUNCH_DELAY + (4 * halfwords + 1.5) * SLOT


def run(corner):
    coded = measure.precode(measure.prbs7(SENT_HALF_WORDS * HALF_WORD))
    folder = corner.folder / "rank"
    stop = stop_time()
    print(f"rank run to {1e9 * stop:.1f} ns, {COMPARED_HALF_WORDS} half-words compared", flush=True)

    cpu = run_deck(lambda control: rank_deck(corner, coded, stop, control), folder)
    table = read_run(folder / "rank.txt")
    figures = analyse(table, coded, corner.vdd)
    print(f"rank transient: {cpu:.0f} CPU s for {1e9 * table['time'][-1]:.1f} ns", flush=True)
    print(f"power window {1e9 * figures['window'][0]:.3f} to {1e9 * figures['window'][1]:.3f} ns", flush=True)
    return figures


def main(arguments=None):
    argparse.ArgumentParser(description="Leodub CMOS rank bench").parse_args(arguments)
    started = clock.time()
    try:
        corner = spice.Corner()
        print(f"cmos_rank bench at {corner.name}: VDD {corner.vdd} V, {corner.temp} C", flush=True)
        figures = run(corner)
    except (SimulationError, MeasurementError) as problem:
        print(f"cmos_rank bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"bits_per_output = {figures['bits_per_output']}")
    print(f"power_mw = {1e3 * figures['power']:.3f}")
    print(f"cpu_s = {spice.spent['cpu']:.0f}")
    print(f"cmos_rank bench took {clock.time() - started:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
