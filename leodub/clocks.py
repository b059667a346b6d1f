"""Clock path, lane register and reset of the lane decks"""

import argparse
import os
import sys

import numpy as np

from leodub import measure, spice
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

from leodub.rate import UNIT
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

# Stand-in clock loads
# A deck that does not simulate the whole load of an lvl_down output adds the rest as capacitance:
# flip-flop CLK pins, latch-mux ck inputs, the logic's clock input and a wire estimate. Pin figures
# are the largest over the corners, so the stand-in errs towards a late clock.
FLIP_FLOP_CLOCK_PIN = 3.02e-15  # sg13g2_dfrbp_1 CLK, kit Liberty, fast 1.32 V -40 C
MUX_CLOCK_INPUT = 25.15e-15  # cmos_mux2 ck, mux_clock bench, largest of tt, slow, fast and cold
ROOT_BUFFER_PIN = 18.41e-15  # sg13g2_buf_16 A, the flow's CTS root buffer on ck312, fast Liberty
INPUT_BUFFER_PIN = 2.45e-15  # sg13g2_buf_1 A, the flow's input buffer on ck156, fast Liberty

# Metal3 at 0.2 um from the kit's LEF (0.012 fF/um2 area, 0.0448 fF/um an edge) is 0.092 fF/um over
# substrate. The estimate doubles it for neighbours at minimum spacing on both sides.
WIRE_PER_UM = 0.2e-15

# Whole load of each lvl_down output. ck312 runs 250 um along the rank, 100 um of stubs and 250 um to
# the logic's clock pin, ck625 250 um along the second-rank latch-muxes, ck156 250 um to the logic.
CLOCK_LOADS = {
    "ck312": {"flip_flops": 32, "muxes": 16, "logic": ROOT_BUFFER_PIN, "wire_um": 600},
    "ck625": {"flip_flops": 0, "muxes": 8, "logic": 0.0, "wire_um": 250},
    "ck156": {"flip_flops": 0, "muxes": 0, "logic": INPUT_BUFFER_PIN, "wire_um": 250},
}


def stand_in_capacitance(clock, flip_flops=0, muxes=0):
    """Capacitance of the part of a clock's load that a deck leaves out, given what it simulates."""
    if clock not in CLOCK_LOADS:
        raise MeasurementError(f"{clock} is not an lvl_down output")
    load = CLOCK_LOADS[clock]
    if not (0 <= flip_flops <= load["flip_flops"] and 0 <= muxes <= load["muxes"]):
        raise MeasurementError(f"{clock} drives {load['flip_flops']} flip-flops and {load['muxes']} latch-muxes, "
                               f"not {flip_flops} and {muxes}")
    return ((load["flip_flops"] - flip_flops) * FLIP_FLOP_CLOCK_PIN + (load["muxes"] - muxes) * MUX_CLOCK_INPUT
            + load["logic"] + load["wire_um"] * WIRE_PER_UM)


def clock_loads(simulated, clocks=tuple(CLOCK_LOADS)):
    """Capacitors that complete the load of each named lvl_down output.

    simulated maps a clock to the (flip-flops, latch-muxes) on it that the deck holds as transistors.
    """
    lines = []
    for clock in clocks:
        flip_flops, muxes = simulated.get(clock, (0, 0))
        value = stand_in_capacitance(clock, flip_flops, muxes)
        lines.append(f"cload_{clock} {clock} 0 {1e15 * value:.2f}f")
    return lines

# The way that served the corner in CI goes first (at fast, where 20 ns at 100 ps failed), and the rest
# follow in order, so a crossing still tries every way.
FIRST_WAY = {"fast": "pseudo-transient of 40 ns at 200 ps"}.get(os.environ.get("SIGNOFF_CORNER"))
OPERATING_POINTS = dict(sorted(OPERATING_POINTS.items(), key=lambda way: way[0] != FIRST_WAY))

# clk_in's termination bias, from its rppd divider
CLOCK_COMMON_MODE = 0.744

# The bench clock is a sine, because ngspice stopped with "timestep too small" at a pulse source's
# corner on the slow corner's 24 ns clock run, in clk_in's second stage, whatever the method,
# rshunt or minbreak. A 10 GHz source is a sine in any case.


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


# Clock of each tree rank as its latch-muxes see it (ck, ckb), from tx_core's wiring. Each rank
# captures on the rising edge of ck minus ckb. tree8 swaps its c2 pair inside, so tx_core passes
# rank 2's pair to it reversed.
TREE_CLOCKS = {"rank1": ("c1n", "c1p"), "rank2": ("c2n", "c2p")}

# flip-flops and latch-muxes of branch 0 that the clock and lane decks simulate on each clock
BRANCH_ZERO_LOADS = {"ck312": (4, 2), "ck625": (0, 1)}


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
    """10 GHz sine clock, 0.8 Vppd open circuit through 50 ohm per side, and the reset lines.

    The clock is DC-coupled at clk_in's own common mode, so the operating point needs no long
    settling of a coupling network. Its rising zero crossings fall 12.5 ps after each 100 ps.
    """
    common = CLOCK_COMMON_MODE * corner.vcc
    release = f"PWL(0 {corner.vdd} {RESET_RELEASE:.4e} {corner.vdd} {RESET_RELEASE + 50e-12:.4e} 0)"
    restore = f"PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {corner.vdd})"
    return [
        f"vck10p ck_source_p 0 SIN({common:.4f} 0.2 {1 / UNIT:.4e} 0 0 -45)",
        f"vck10n ck_source_n 0 SIN({common:.4f} 0.2 {1 / UNIT:.4e} 0 0 135)",
        "rck10p ck_source_p ckinp 50", "rck10n ck_source_n ckinn 50",
        f"vrst rst_source 0 {release}", "rrst rst_source rst 100",
        f"vresetb resetb_source 0 {restore}", "rresetb resetb_source resetb 100",
        f"vref_supply ref_supply 0 {corner.vdd}",
        f"iref ref_supply iref {IREF}",
    ]


def tree_clock_wiring(text):
    """The (ck, ckb) pair of each tree rank from the xtree line of tx_core's SPICE text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [line.split() for line in lines if line.split()[:1] == ["xtree"]]
    if len(found) != 1 or len(found[0]) != 29 or found[0][-1] != "tree8":
        raise MeasurementError("tx_core holds no single xtree instance of tree8 with its 27 nets")
    nets = found[0][1:]
    return {"rank1": (nets[16], nets[17]), "rank2": (nets[19], nets[18])}


def tree_clock_ports():
    """The c1 and c2 port nets of tree8 as tx_core wires them."""
    rank1, rank2 = TREE_CLOCKS["rank1"], TREE_CLOCKS["rank2"]
    return f"{rank1[0]} {rank1[1]} {rank2[1]} {rank2[0]}"


def capture_vectors(prefix=""):
    """ngspice expressions for the two ranks' clocks, the tree input 0 and the first rank's output 0."""
    rank1, rank2 = TREE_CLOCKS["rank1"], TREE_CLOCKS["rank2"]
    return {
        "ck1": f"v({prefix}{rank1[0]})-v({prefix}{rank1[1]})",
        "ck2": f"v({prefix}{rank2[0]})-v({prefix}{rank2[1]})",
        "d0": f"v({prefix}d0p)-v({prefix}d0n)",
        "r10": f"v({prefix}xtree.r10p)-v({prefix}xtree.r10n)",
    }


def tree_under_test(prefix=""):
    """lvl_up shifters and the whole 8:1 tree as tx_core wires them, branch 0 on input 0.

    The other seven inputs are held by one shifter with its input grounded, so the clocks see the
    tree's whole load and the first two ranks can be timed.
    """
    inputs = ["d0p d0n"] + ["held_p held_n"] * 7
    return [
        f"xup0 {prefix}lane0 d0p d0n vcc vdd 0 vbn lvl_up",
        "xheld 0 held_p held_n vcc vdd 0 vbn lvl_up",
        f"xtree {' '.join(inputs)} {tree_clock_ports()} c5p c5n serp sern vcc 0 vbn tree8",
    ]


CAPTURE_FIGURES = ["capture_ps", "capture_offset_ps", "branch_capture_ps", "branch_offset_ps", "rank2_capture_ps",
                   "rank2_offset_ps"]


def clock_path(corner, coded, tree=True):
    """Clock path, lane register and branch 0 with its lvl_up, and the whole tree if asked for.

    Without the tree the capturing clock drives no load, so its edges are only a guide, and the
    rank 2 figures are left out.
    """
    folder = corner.folder / "clocks"

    # run the tree through the lane register's first six half-words, to time enough transitions
    stop = RESET_RELEASE + (23.0e-9 if tree else 13.5e-9)

    vectors = capture_vectors()

    def build(setting):
        lines = [f"clock path and branch 0 at {corner.name}"] + spice.preamble(corner, spice.LEVELS)
        lines += [f"vcc vcc 0 {corner.vcc}", f"vdd vdd 0 {corner.vdd}", "xbias iref vbn vcc vdd 0 bias"]
        lines += bench_clock_and_reset(corner)
        lines.append("xclock ckinp ckinn rst ckffp ckffn c5p c5n c2p c2n c1p c1n c1qp c1qn ck625 ck312 ck156 "
                     "vcc vdd 0 vbn tx_clock")
        lines += lane_register(coded[:6 * HALF_WORD], FIRST_LOAD, 32 * UNIT, corner.vdd, "", setting["nodeset"])
        lines += clock_loads(BRANCH_ZERO_LOADS)
        lines += tree_under_test() if tree else ["xup0 lane0 d0p d0n vcc vdd 0 vbn lvl_up"]
        lines += [
            ".control",
            "set num_threads=1",
            "option klu",
            setting["control"],
            f"tran 2p {stop:.4e} 0 5p",
            f"let ck1 = {vectors['ck1']}",
            f"let ck2 = {vectors['ck2']}",
            f"let d0 = {vectors['d0']}",
            f"let r10 = {vectors['r10']}" if tree else "let r10 = 0 * d0",
            "wrdata clocks.txt v(ck312) v(lane0) ck1 ck2 d0 r10",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    cpu = with_operating_point(build, folder, "clocks")
    names = ["ck312", "lane0", "ck1", "ck2", "d0", "r10"]
    table = spice.read_table(folder / "clocks.txt", names)
    if not tree:
        del table["r10"]
    figures = clock_timing(table, coded, corner.vdd)
    figures["cpu_s"] = cpu
    return figures


def clock_run(corner, coded):
    """The ck312 rising edges and the start of the slot that carries serial bit 0 at the branch output,
    from a run without the tree.

    The lane takes only the branch timing from here and times the tree's capture in its own
    transient. The tree's first rank loads c1, which also clocks the ck625 divider, so the branch
    runs about 40 ps earlier here than in the lane at slow, and the lane's bench inputs with it.
    """
    figures = clock_path(corner, coded, tree=False)
    print(f"clock run without the tree: {figures['cpu_s']:.0f} CPU s", flush=True)
    return figures["ck312_edges"], figures["bit0_slot_start"]


def crossings(time, value, level):
    """Every crossing of level, rising and falling, in time order."""
    return np.sort(np.concatenate([measure.edge_times(time, value, level, rising=True),
                                   measure.edge_times(time, value, level, rising=False)]))


def capture_offsets(captures, transitions):
    """Signed distance of each capturing edge from the nearest data transition, negative before it.

    Only the edges with a transition on either side are judged, so the ends of the record, where
    the data may not switch, are left out.
    """
    captures = np.asarray(captures, dtype=float)
    transitions = np.sort(np.asarray(transitions, dtype=float))
    if captures.ndim != 1 or transitions.ndim != 1:
        raise MeasurementError("capturing edges and transitions must be lists of times")
    if not (np.all(np.isfinite(captures)) and np.all(np.isfinite(transitions))):
        raise MeasurementError("a capturing edge or transition time is not finite")
    if len(transitions) < 2:
        raise MeasurementError("too few data transitions to time a capture")
    inside = captures[(captures > transitions[0]) & (captures < transitions[-1])]
    if len(inside) == 0:
        raise MeasurementError("no capturing edge lies between two data transitions")
    following = np.searchsorted(transitions, inside)
    later = transitions[following] - inside
    earlier = inside - transitions[following - 1]
    return np.where(later < earlier, -later, earlier)


def clock_timing(table, coded, vdd):
    """ck312 edges, the slot of serial bit 0 at branch 0, and the capture margins of the first two ranks."""
    time = table["time"]
    edges = measure.edge_times(time, table["ck312"], vdd / 2, rising=True)
    edges = edges[edges > RESET_RELEASE]
    if len(edges) < 2:
        raise MeasurementError("ck312 does not toggle after reset release")
    if abs(edges[0] - FIRST_LOAD) > 1.0e-9:
        raise MeasurementError(f"the first ck312 edge at {1e9 * edges[0]:.2f} ns is too far from the lane register's "
                               f"data timing, which assumes {1e9 * FIRST_LOAD:.2f} ns")

    # each rank captures on the rising edge of its own clock
    captures = measure.edge_times(time, table["ck1"], 0.0, rising=True)
    if len(captures) < 4:
        raise MeasurementError("ck1g25 does not toggle after reset release")
    rank2_captures = measure.edge_times(time, table["ck2"], 0.0, rising=True)

    # find the branch output's slot phase from its transitions
    transitions = crossings(time, table["lane0"], vdd / 2)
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

    # time both ranks' captures against the data they take, once the lane register has loaded
    branch = capture_offsets(captures, transitions)
    tree_input = crossings(time, table["d0"], 0.0)
    tree_input = capture_offsets(captures, tree_input[tree_input > edges[0]])
    figures = {
        "ck312_edges": edges,
        "bit0_slot_start": bit0_slot_start,
        "capture_edges": captures,
        "capture_ps": 1e12 * np.abs(tree_input).min(),
        "capture_offset_ps": 1e12 * np.median(tree_input),
        "branch_capture_ps": 1e12 * np.abs(branch).min(),
        "branch_offset_ps": 1e12 * np.median(branch),
    }
    if "r10" in table:
        rank1_output = crossings(time, table["r10"], 0.0)
        rank2 = capture_offsets(rank2_captures, rank1_output[rank1_output > edges[0]])
        figures["rank2_capture_ps"] = 1e12 * np.abs(rank2).min()
        figures["rank2_offset_ps"] = 1e12 * np.median(rank2)
    print(f"ck312 first edge {1e9 * edges[0]:.3f} ns, branch 0 bit 0 slot starts {1e9 * bit0_slot_start:.3f} ns, "
          f"capturing ck1g25 edge {figures['branch_offset_ps']:+.0f} ps from the nearest branch transition", flush=True)
    return figures


def switched_capacitance(time, current, start, stop, swing):
    """Charge that a source delivers over [start, stop] for one edge of the given swing, as a capacitance."""
    time, current = measure._check_waveform(time, current)
    if not stop > start:
        raise MeasurementError("the charge window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the charge window lies outside the simulated time")
    if not abs(swing) > 0:
        raise MeasurementError("the edge has no swing")
    grid = np.linspace(start, stop, 4001)
    return abs(np.trapezoid(np.interp(grid, time, current), grid) / swing)


MUX_CLOCK_PERIOD = 4e-9


def mux_clock_input(corner):
    """Rising and falling ck input capacitance of one cmos_mux2, its ck driven from a 50 ps ramp."""
    folder = corner.folder / "mux_clock"
    half = MUX_CLOCK_PERIOD / 2
    lines = [f"cmos_mux2 clock input at {corner.name}"] + spice.preamble(corner)
    lines += [
        f"vdd vdd 0 {corner.vdd}",
        f"vck ck 0 PULSE(0 {corner.vdd} {half / 2:.4e} 50p 50p {half - 50e-12:.4e} {MUX_CLOCK_PERIOD:.4e})",
        f"va a 0 {corner.vdd}",
        "vb b 0 0",
        "xmux a b ck y vdd 0 cmos_mux2",
        "cy y 0 10f",
        ".control",
        "set num_threads=1",
        f"tran 1p {1.25 * MUX_CLOCK_PERIOD:.4e} 0 2p",
        "let ick = -i(vck)",
        "wrdata mux_clock.txt ick",
        ".endc",
        ".end",
    ]
    cpu = spice.run("\n".join(lines) + "\n", folder, "mux_clock")
    table = spice.read_table(folder / "mux_clock.txt", ["ick"])
    rise = switched_capacitance(table["time"], table["ick"], half / 4, half / 4 + half, corner.vdd)
    fall = switched_capacitance(table["time"], table["ick"], half / 4 + half, half / 4 + 2 * half, corner.vdd)
    return {"rise_ff": 1e15 * rise, "fall_ff": 1e15 * fall, "cpu_s": cpu}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Leodub clock path benches")
    parser.add_argument("--bench", choices=["capture", "mux_clock"], required=True)
    options = parser.parse_args(arguments)
    try:
        corner = spice.Corner()
        print(f"{options.bench} bench at {corner.name}: VCC {corner.vcc} V, VDD {corner.vdd} V, {corner.temp} C",
              flush=True)
        if options.bench == "mux_clock":
            figures = mux_clock_input(corner)
            print(f"ck_rise_ff = {figures['rise_ff']:.2f}")
            print(f"ck_fall_ff = {figures['fall_ff']:.2f}")
            print(f"cpu_s = {figures['cpu_s']:.1f}")
            return 0
        coded = measure.precode(measure.prbs7(6 * 2 * HALF_WORD))
        figures = clock_path(corner, coded)
    except (SimulationError, MeasurementError) as problem:
        print(f"{options.bench} bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"ck312_first_edge_ns = {1e9 * figures['ck312_edges'][0]:.3f}")
    for name in CAPTURE_FIGURES:
        print(f"{name} = {figures[name]:.1f}")
    print(f"cpu_s = {figures['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
