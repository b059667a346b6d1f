"""Clock path, lane register and reset of the lane decks"""

import numpy as np

from leodub import measure, spice
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

UNIT = 100e-12
SLOT = 8 * UNIT
HALF_WORD = 32
IREF = 100e-6
DATA_EDGE = 100e-12
CLOCK_EDGE = 25e-12
RESET_RELEASE = 1.0e-9
FIRST_LOAD = RESET_RELEASE + 0.5e-9


# Ways to the operating point of the clock and lane runs, tried in turn. Newton iteration fails on
# these decks with the kit's flip-flops inside, so each way is a pseudo-transient. No one setting
# served every corner of the lane's deck: 20 ns at 100 ps steps served at tt, 40 ns at 200 ps at
# fast and 10 ns at 20 ps at cold.
OPERATING_POINTS = {
    "pseudo-transient of 20 ns at 100 ps": {"nodeset": False, "control": "optran 0 0 0 100p 20n 0"},
    "pseudo-transient of 40 ns at 200 ps": {"nodeset": False, "control": "optran 0 0 0 200p 40n 0"},
    "pseudo-transient of 10 ns at 20 ps": {"nodeset": False, "control": "optran 0 0 0 20p 10n 0"},
    "nodeset and stepping": {"nodeset": True, "control": "optran 1 1 1 100p 40n 0"},
}

# clk_in's termination bias, from its rppd divider
CLOCK_COMMON_MODE = 0.744


def with_operating_point(build, folder, name):
    """Run the deck that build(way) returns with each way to its operating point until one works."""
    for way, setting in OPERATING_POINTS.items():
        try:
            return spice.run(build(setting), folder, name)
        except SimulationError as problem:
            if "operating point" not in str(problem):
                raise
            print(f"{name}: no operating point by {way}", flush=True)
    raise SimulationError(f"{name}: no way found the operating point")


def lane_register(coded, first_edge, period, vdd, prefix, nodeset):
    """Four kit flip-flops of branch 0 fed with lanes 0, 8, 16 and 24 of each half-word.

    Each D input changes half a ck312 period before the edge that loads it.
    """
    words = len(coded) // HALF_WORD
    lines = []
    for index, lane in enumerate((0, 8, 16, 24)):
        bits = [coded[word * HALF_WORD + lane] for word in range(words)]
        source = spice.bit_pwl(bits, first_edge - period / 2, period, DATA_EDGE, 0.0, vdd)
        lines += [f"vlane{index} {prefix}src{index} 0 {source}",
                  f"rlane{index} {prefix}src{index} {prefix}d{index} 1k",
                  f"xlane{index} {prefix}q{index} {prefix}qb{index} ck312 {prefix}d{index} resetb vdd 0 sg13g2_dfrbp_1"]

    # start Newton with the flip-flops in their reset state
    if nodeset:
        outputs = " ".join(f"v({prefix}q{index})=0 v({prefix}qb{index})={vdd}" for index in range(4))
        lines.append(f".nodeset {outputs}")
    lines.append(f"xbranch {prefix}q0 {prefix}q1 {prefix}q2 {prefix}q3 ck312 ck625 lane0 vdd 0 cmos_branch")
    return lines


def bench_clock_and_reset(corner):
    """10 GHz clock, 0.8 Vppd open circuit through 50 ohm per side, and the reset lines.

    The clock is DC-coupled at clk_in's own common mode, so the operating point needs no long
    settling of a coupling network.
    """
    swing = 0.4
    period = UNIT
    common = CLOCK_COMMON_MODE * corner.vcc
    width = f"{CLOCK_EDGE} {CLOCK_EDGE} {period / 2 - CLOCK_EDGE:.4e} {period:.4e}"
    release = f"PWL(0 {corner.vdd} {RESET_RELEASE:.4e} {corner.vdd} {RESET_RELEASE + 50e-12:.4e} 0)"
    restore = f"PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {corner.vdd})"
    return [
        f"vck10p ck_source_p 0 PULSE({common - swing / 2:.4f} {common + swing / 2:.4f} 0.2n {width})",
        f"vck10n ck_source_n 0 PULSE({common + swing / 2:.4f} {common - swing / 2:.4f} 0.2n {width})",
        "rck10p ck_source_p ckinp 50", "rck10n ck_source_n ckinn 50",
        f"vrst rst_source 0 {release}", "rrst rst_source rst 100",
        f"vresetb resetb_source 0 {restore}", "rresetb resetb_source resetb 100",
        f"vref_supply ref_supply 0 {corner.vdd}",
        f"iref ref_supply iref {IREF}",
    ]


def clock_run(corner, coded):
    """Clock path, lane register and branch 0 alone, to place the other seven inputs.

    Returns the ck312 rising edges, the start of the slot that carries
    serial bit 0 at the branch output, and the falling ck1g25 edges that the tree captures on.
    """
    folder = corner.folder / "clocks"
    stop = RESET_RELEASE + 13.5e-9

    def build(setting):
        lines = [f"clock path and branch 0 at {corner.name}"] + spice.preamble(corner, spice.LEVELS)
        lines += [f"vcc vcc 0 {corner.vcc}", f"vdd vdd 0 {corner.vdd}", "xbias iref vbn vcc vdd 0 bias"]
        lines += bench_clock_and_reset(corner)
        lines.append("xclock ckinp ckinn rst ckffp ckffn c5p c5n c2p c2n c1p c1n ck625 ck312 ck156 vcc vdd 0 vbn "
                     "tx_clock")
        lines += lane_register(coded[:6 * HALF_WORD], FIRST_LOAD, 32 * UNIT, corner.vdd, "", setting["nodeset"])
        lines.append("cload_lane0 lane0 0 20f")
        lines += [
            ".control",
            "set num_threads=1",
            setting["control"],
            f"tran 2p {stop:.4e}",
            "let ck1 = v(c1p) - v(c1n)",
            "wrdata clocks.txt v(ck312) v(lane0) ck1",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    with_operating_point(build, folder, "clocks")
    return clock_timing(spice.read_table(folder / "clocks.txt", ["ck312", "lane0", "ck1"]), coded, corner.vdd)


def clock_timing(table, coded, vdd):
    """ck312 edges, the slot start of serial bit 0 at branch 0, and ck1g25 edges, from the clock run."""
    time = table["time"]
    edges = measure.edge_times(time, table["ck312"], vdd / 2, rising=True)
    edges = edges[edges > RESET_RELEASE]
    if len(edges) < 2:
        raise MeasurementError("ck312 does not toggle after reset release")
    if abs(edges[0] - FIRST_LOAD) > 1.0e-9:
        raise MeasurementError(f"the first ck312 edge at {1e9 * edges[0]:.2f} ns is too far from the lane register's "
                               f"data timing, which assumes {1e9 * FIRST_LOAD:.2f} ns")
    # the tree captures on the falling ck1g25 edge
    ck1_edges = measure.edge_times(time, table["ck1"], 0.0, rising=False)
    if len(ck1_edges) < 4:
        raise MeasurementError("ck1g25 does not toggle after reset release")

    # find the branch output's slot phase from its transitions
    transitions = np.sort(np.concatenate([
        measure.edge_times(time, table["lane0"], vdd / 2, rising=True),
        measure.edge_times(time, table["lane0"], vdd / 2, rising=False)]))
    transitions = transitions[transitions > edges[0]]
    if len(transitions) < 3:
        raise MeasurementError("branch 0 output does not switch")
    phase = np.angle(np.mean(np.exp(2j * np.pi * transitions / SLOT))) / (2 * np.pi) * SLOT % SLOT

    # decode the branch output slot by slot and find lanes 0, 8, 16, 24 of the first half-words;
    # the latch-mux ranks have no reset, so what they show before the first load is not compared
    first_slot = int(np.ceil((edges[0] - phase) / SLOT))
    slot_starts = phase + np.arange(first_slot, int((time[-1] - phase) / SLOT) - 1) * SLOT
    bits = (measure.sample(time, table["lane0"], slot_starts + SLOT / 2) > vdd / 2).astype(np.int8)
    expected = coded[0:6 * HALF_WORD:8][:10]
    if len(bits) < len(expected):
        raise MeasurementError("the clock run is too short to find bit 0 at branch 0")
    errors, offset = measure.align_and_count(expected, bits, range(0, len(bits) - len(expected) + 1))
    if errors:
        raise MeasurementError(f"branch 0 output has {errors} errors against the lane register pattern")
    bit0_slot_start = slot_starts[offset]
    margin = ((ck1_edges[-1] - phase + SLOT / 2) % SLOT) - SLOT / 2
    print(f"ck312 first edge {1e9 * edges[0]:.3f} ns, branch 0 bit 0 slot starts {1e9 * bit0_slot_start:.3f} ns, "
          f"capturing ck1g25 edge {1e12 * margin:+.0f} ps from the nearest branch transition", flush=True)
    return edges, bit0_slot_start, ck1_edges
