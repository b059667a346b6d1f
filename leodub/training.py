"""Far end and tap training loop"""

import functools
import json
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from leodub.measure import precode, prbs7

ROOT = Path(__file__).resolve().parent.parent
RTL = ["prbs_gen.sv", "precoder.sv", "word_split.sv", "tx_regs.sv", "tap_trainer.sv", "tx_logic.sv"]
BENCH_TOP = "logic_tb"
BENCH_SOURCE = ROOT / "benches" / "logic_tb.sv"
TEST_MODULE = "leodub.logic_cases"

PERIOD = 127
TAPS = ("pre", "main", "post1", "post2", "post3")
MAIN = 1
FULL_CODE = 15

# Tap full scales and the tap-sum clamp in the logic's code units, 1/15 mA of the first design's currents
# (TAP_LIMIT in the RTL). The clamp keeps its value in code units when the currents scale.
CODE_WEIGHTS = (4, 10, 6, 6, 4)
TAP_LIMIT = 360
CURRENT_SCALE = 1.1
FULL_SCALE_MA = tuple(round(CURRENT_SCALE * weight, 6) for weight in CODE_WEIGHTS)
TAP_SUM_LIMIT_MA = round(CURRENT_SCALE * TAP_LIMIT / FULL_CODE, 6)
VOTES = 16
VOTE_MARGIN = 6
LANE_BITS = 32
HISTORY_WORDS = 64
MESSAGE_CYCLES = 64
TIMEOUT_UNIT = 256
TIMEOUT_CYCLES = TIMEOUT_UNIT * MESSAGE_CYCLES

# Codes averaged over AVERAGED_MESSAGES after SETTLING_MESSAGES (SETTLING and WINDOW in the RTL),
# and tx_regs' reset time-out, which gives a full-rate back channel both with a 256-message margin
SETTLING_MESSAGES = 1024
AVERAGED_MESSAGES = 1024
RESET_TIMEOUT = 9
TAIL_OFFSETS = (3, 4, 5, 6, 7)

# Message fields, bit 16 down to bit 0
OUTER, MIDDLE = 0, 1
KIND_BIT, ABOVE_BIT, EYE_OPEN_BIT, INDEX_SHIFT = 16, 15, 14, 7


class TrainingError(ValueError):
    pass


SEQUENCE = prbs7(PERIOD)


def pack(kind, above, eye_open, index, reference=0):
    """Back-channel message as one 17-bit word."""
    if kind not in (OUTER, MIDDLE):
        raise TrainingError(f"message kind {kind} is neither outer nor middle")
    for name, value in (("index", index), ("reference", reference)):
        if not 0 <= value < PERIOD:
            raise TrainingError(f"message {name} {value} is outside the PRBS7 period")
    return (kind << KIND_BIT | int(bool(above)) << ABOVE_BIT | int(bool(eye_open)) << EYE_OPEN_BIT
            | index << INDEX_SHIFT | reference)


def unpack(message):
    if not 0 <= message < 1 << 17:
        raise TrainingError(f"message {message} does not fit 17 bits")
    index, reference = (message >> INDEX_SHIFT) & 0x7F, message & 0x7F
    if index >= PERIOD or reference >= PERIOD:
        raise TrainingError("message index outside the PRBS7 period")
    return {"kind": message >> KIND_BIT & 1, "above": message >> ABOVE_BIT & 1,
            "eye_open": message >> EYE_OPEN_BIT & 1, "index": index, "reference": reference}


def tap_sum_units(codes, weights=CODE_WEIGHTS):
    """Tap sum in the logic's code units, the integer that the clamp judges."""
    return sum(abs(code) * weight for code, weight in zip(codes, weights))


def within_clamp(codes, weights=CODE_WEIGHTS):
    return tap_sum_units(codes, weights) <= TAP_LIMIT


def tap_sum_ma(codes):
    return CURRENT_SCALE * tap_sum_units(codes) / FULL_CODE


def response(cursors, codes, signs):
    """h = sum_k (+/-c_k/15) cursors[k] for taps pre, main, post1, post2, post3."""
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 2 or cursors.shape[0] != len(TAPS):
        raise TrainingError("cursors must be an array [tap, n] of the five taps")
    if not np.all(np.isfinite(cursors)):
        raise TrainingError("cursors hold a value that is not finite")
    if len(codes) != len(TAPS) or len(signs) != len(TAPS):
        raise TrainingError("codes and signs need one entry a tap")
    weights = np.array([(-1 if sign else 1) * code / FULL_CODE for code, sign in zip(codes, signs)])
    return weights @ cursors


def samples(h, symbols, main_index):
    """Far-end samples y[n] = sum_j h[j] s[n + main_index - j] of +1/-1 symbols.

    Returns the indices n with a full history inside the symbols and their samples.
    """
    h = np.asarray(h, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if not 0 <= main_index < len(h) - 1:
        raise TrainingError(f"main index {main_index} leaves no h1 in {len(h)} cursors")
    if len(symbols) < len(h):
        raise TrainingError(f"{len(symbols)} symbols are fewer than the {len(h)} cursors")
    full = np.convolve(symbols, h)
    indices = np.arange(len(h) - 1 - main_index, len(symbols) - main_index)
    return indices, full[indices + main_index]


def data_bits(bits, nrz):
    """Received data bits of the sent symbols: the magnitude decision in duobinary.

    The first bit has no predecessor in duobinary and is returned as -1.
    """
    bits = np.asarray(bits, dtype=np.int8)
    if nrz:
        return bits.copy()
    data = np.empty(len(bits), dtype=np.int8)
    data[0] = -1
    data[1:] = 1 - (bits[1:] ^ bits[:-1])
    return data


# PRBS7 index of each 7-bit run of the sequence, which names the index uniquely
RUN_INDEX = {tuple(SEQUENCE[(start + np.arange(7)) % PERIOD]): start for start in range(PERIOD)}


def prbs7_index(data):
    """PRBS7 index of data[0], found from 7 consecutive known bits and checked against every known bit."""
    data = np.asarray(data)
    known = np.flatnonzero(data >= 0)
    if len(known) < 2 * 7:
        raise TrainingError("too few data bits to find the PRBS7 index")
    runs = np.flatnonzero(known[6:] - known[:-6] == 6)
    if len(runs):
        first = known[runs[0]]
        start = RUN_INDEX.get(tuple(data[first:first + 7]))
        candidates = [] if start is None else [(start - first) % PERIOD]
    else:
        candidates = range(PERIOD)
    for start in candidates:
        if np.array_equal(SEQUENCE[(start + known) % PERIOD], data[known]):
            return start
    raise TrainingError("the sent data is not PRBS7")


@functools.lru_cache(maxsize=None)
def symbol_product(index, offset, nrz):
    """x[n]x[n-offset] as +1 or -1 for the sample at PRBS7 index n, whatever the precoder's polarity.

    A duobinary symbol changes on every zero data bit, so the product is the
    parity of zeros from n - offset + 1 to n (from n + 1 to n for offset -1).
    """
    def plus_minus(position):
        return 2 * int(SEQUENCE[position % PERIOD]) - 1

    if nrz:
        return plus_minus(index) * plus_minus(index - offset)
    span = [index + 1] if offset < 0 else [index - back for back in range(offset)]
    return int(np.prod([plus_minus(position) for position in span]))


@functools.lru_cache(maxsize=None)
def tail_sign(index, nrz):
    """Sign of x[n](x[n-3] + ... + x[n-7]), five +/-1 terms, so never zero."""
    return int(np.sign(sum(symbol_product(index, offset, nrz) for offset in TAIL_OFFSETS)))


def votes(message, nrz):
    """Step direction (+1, -1 or 0) that the trainer takes from one message for each tap."""
    fields = unpack(message)
    index = fields["index"]
    result = [0] * len(TAPS)
    if fields["kind"] == OUTER:
        above = 1 if fields["above"] else -1
        for tap in range(len(TAPS)):
            if tap == MAIN or (tap == 2 and not nrz):
                continue
            product = tail_sign(index, nrz) if tap == 4 else symbol_product(index, tap - 1, nrz)
            result[tap] = -above * product
    elif not nrz:
        reference = fields["reference"]
        between = (np.arange(reference + 1, reference + 1 + (index - reference) % PERIOD)) % PERIOD
        product = int(np.prod(2 * SEQUENCE[between].astype(int) - 1))
        result[2] = (1 if fields["above"] else -1) * product
    return result


def toward_zero(total, count):
    """total / count rounded towards zero."""
    return -(-total // count) if total < 0 else total // count


def nearest(total, count):
    """total / count rounded to the nearest code, halves away from zero."""
    magnitude = (abs(total) + count // 2) // count
    return -magnitude if total < 0 else magnitude


def window_mean(sums, count):
    """Codes left by the averaging window: nearest, or towards zero where the nearest pass the clamp.

    Means of codes inside the clamp, each rounded towards zero, never pass it.
    """
    codes = [nearest(total, count) for total in sums]
    if within_clamp(codes):
        return codes
    return [toward_zero(total, count) for total in sums]


class TrainerModel:
    """Reference of the tap trainer, one message a call.

    It follows the RTL's votes, rounds and clamp, averages the codes over
    AVERAGED_MESSAGES after SETTLING_MESSAGES and then holds the mean, and
    finish() gives the codes and flags at the time-out.
    """

    def __init__(self, codes=(0, FULL_CODE, 0, 0, 0), signs=(0, 0, 0, 0, 0), nrz=False):
        self.before = [(-1 if sign else 1) * code for code, sign in zip(codes, signs)]
        self.weights = list(self.before)
        self.weights[MAIN] = FULL_CODE
        if not within_clamp(self.weights):
            self.weights = [0, FULL_CODE, 0, 0, 0]
        self.nrz = nrz
        self.votes = [0] * len(TAPS)
        self.outer_count = 0
        self.middle_count = 0
        self.refused = 0
        self.messages = 0
        self.sums = [0] * len(TAPS)
        self.averaged = False
        self.eye_open = False

    def step(self, message):
        fields = unpack(message)
        self.eye_open = bool(fields["eye_open"])
        if self.averaged:
            self.messages += 1
            return
        if self.messages >= SETTLING_MESSAGES:
            self.sums = [total + weight for total, weight in zip(self.sums, self.weights)]
        self.vote(fields, votes(message, self.nrz))
        self.messages += 1
        if self.messages == SETTLING_MESSAGES + AVERAGED_MESSAGES:
            self.weights = window_mean(self.sums, AVERAGED_MESSAGES)
            self.averaged = True

    def vote(self, fields, directions):
        if fields["kind"] == OUTER:
            taps = [0, 2, 3, 4] if self.nrz else [0, 3, 4]
            self.outer_count += 1
            finished = self.outer_count == VOTES
            if finished:
                self.outer_count = 0
        elif not self.nrz:
            taps = [2]
            self.middle_count += 1
            finished = self.middle_count == VOTES
            if finished:
                self.middle_count = 0
        else:
            return
        for tap in taps:
            self.votes[tap] += directions[tap]
        if finished:
            for tap in taps:
                stepped = list(self.weights)
                if abs(self.votes[tap]) >= VOTE_MARGIN:
                    stepped[tap] += int(np.sign(self.votes[tap]))
                self.votes[tap] = 0
                if abs(stepped[tap]) > FULL_CODE:
                    continue
                if not within_clamp(stepped):
                    self.refused += 1
                    continue
                self.weights = stepped

    def finish(self):
        """Signed codes left on the taps and the starved and cannot_open flags at the time-out."""
        if not self.averaged:
            return {"codes": list(self.before), "starved": True, "cannot_open": False}
        return {"codes": list(self.weights), "starved": False, "cannot_open": not self.eye_open}


class FarEnd:
    """Receiver that samples the far end and forms one message a call.

    Outer samples report the sign of |y| against the outer target, which
    follows them by its own sign-sign loop. Middle samples report the sign of
    y against the nearest outer sample before them. The eye-open bit says that
    every magnitude decision in the window was right.
    """

    def __init__(self, main_index, nrz=False, seed=1, straddle=False, target_steps=64):
        self.main_index = main_index
        self.nrz = nrz
        self.random = np.random.default_rng(seed)
        self.straddle = straddle
        self.target = None
        self.target_step = None
        self.target_steps = target_steps
        self.sent = 0
        self.outer = 0
        self.middle = 0
        self.eye_open = False
        self.reference_coding = precode(SEQUENCE)

    def message(self, h, bits):
        """Message for a window of sent bits (0/1, first sent first) at response h."""
        bits = np.asarray(bits, dtype=np.int8)
        if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
            raise TrainingError("the window must hold bits 0 and 1")
        symbols = 2.0 * bits - 1
        indices, values = samples(h, symbols, self.main_index)
        data = data_bits(bits, self.nrz)
        start = prbs7_index(data)
        outer = (data[indices] == 1) if not self.nrz else np.ones(len(indices), dtype=bool)

        # Start the target at the median outer level
        if self.target is None:
            self.target = float(np.median(np.abs(values[outer])))
            self.target_step = self.target / self.target_steps

        # Judge the whole window against half the target, or by sign in NRZ
        if self.nrz:
            polarity = 1.0 if np.dot(values, symbols[indices]) >= 0 else -1.0
            self.eye_open = bool(np.all(polarity * values * symbols[indices] > 0))
        else:
            decided = np.abs(values) > self.target / 2
            self.eye_open = bool(np.all(decided == outer))

        # Pick the sample, alternating the precoder's polarity when straddling
        candidates = np.arange(len(indices))
        if not self.nrz:
            candidates = candidates[candidates > np.argmax(outer)]
        if self.straddle and not self.nrz:
            inverted = self.polarity(bits, indices[candidates], start)
            wanted = candidates[inverted == (self.sent % 2)]
            if len(wanted):
                candidates = wanted
        choice = int(self.random.choice(candidates))
        position = indices[choice]
        index = int((start + position) % PERIOD)
        self.sent += 1

        if outer[choice]:
            magnitude = abs(values[choice])
            above = magnitude > self.target
            self.target += self.target_step if above else -self.target_step
            self.outer += 1
            return pack(OUTER, above, self.eye_open, index)

        earlier = np.flatnonzero(outer[:choice])[-1]
        same = values[choice] * values[earlier] > 0
        self.middle += 1
        return pack(MIDDLE, same, self.eye_open, index, int((start + indices[earlier]) % PERIOD))

    def polarity(self, bits, positions, start):
        """1 where a precoded bit is the inverse of the first period's coding of its index."""
        index = (start + positions) % PERIOD
        return (bits[positions] != self.reference_coding[index]).astype(int)


@dataclass
class TrainingResult:
    codes: list
    signs: list
    done: bool
    cannot_open: bool
    messages: int
    trace: list = field(default_factory=list)
    eye_open: bool = False
    outer_messages: int = 0
    middle_messages: int = 0
    starved: bool = False
    cycles: int = 0

    def signed(self):
        return [(-1 if sign else 1) * code for code, sign in zip(self.codes, self.signs)]


def lane_period(nrz):
    """One period of the lane's training pattern: PRBS7 in NRZ, precoded PRBS7 (254 bits) in duobinary."""
    if nrz:
        return prbs7(PERIOD)
    return precode(prbs7(2 * PERIOD))


def reference_run(cursors, main_index, messages, seed=1, nrz=False, straddle=False, start_codes=None,
                  start_signs=None, message_cycles=MESSAGE_CYCLES):
    """Trainer reference closed around the far end without the simulator.

    The lane sends its training pattern without a break, and each message
    judges the last HISTORY_WORDS words at the codes then in force, as the
    logic bench does. Returns the reference trainer, the messages and the
    signed codes in force at each message.
    """
    start_codes = [0, FULL_CODE, 0, 0, 0] if start_codes is None else list(start_codes)
    start_signs = [0] * len(TAPS) if start_signs is None else list(start_signs)
    trainer = TrainerModel(start_codes, start_signs, nrz)
    far_end = FarEnd(main_index, nrz, seed, straddle)
    period = lane_period(nrz)
    window = np.arange(HISTORY_WORDS * LANE_BITS)
    offset = int(np.random.default_rng(seed).integers(len(period)))
    sent, codes = [], []
    for count in range(messages):
        weights = trainer.weights
        h = response(cursors, [abs(weight) for weight in weights], [int(weight < 0) for weight in weights])
        first = offset + count * message_cycles * LANE_BITS
        message = far_end.message(h, period[(first + window) % len(period)])
        codes.append(list(weights))
        trainer.step(message)
        sent.append(message)
    return trainer, sent, codes


def build(build_dir):
    """Compile the logic and its bench wrapper for Icarus in build_dir."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise TrainingError("Icarus Verilog (iverilog, vvp) is not installed")
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / name for name in RTL] + [BENCH_SOURCE]
    runner.build(sources=sources, hdl_toplevel=BENCH_TOP, build_dir=build_dir,
                 timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=Path(build_dir) / "build.log")
    return runner


def run_cases(build_dir, testcase, environment, name=None):
    """Run cocotb cases of the logic bench; returns {case: passed}."""
    import xml.etree.ElementTree as ElementTree

    runner = build(build_dir)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    name = name or testcase
    results = Path(build_dir) / f"results_{name}.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=TEST_MODULE, hdl_toplevel=BENCH_TOP, build_dir=build_dir,
                test_dir=build_dir, testcase=testcase, extra_env=environment,
                results_xml=str(results), timescale=("1ns", "1ps"),
                log_file=Path(build_dir) / f"{name}.log")
    if not results.exists():
        raise TrainingError("the simulator wrote no results")
    outcome = {}
    for case in ElementTree.parse(results).iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    if not outcome:
        raise TrainingError("the simulator ran no case")
    return outcome


def train(cursors, main_index, mode="duobinary", seed=1, build_dir=None, start_codes=None,
          start_signs=None, timeout=RESET_TIMEOUT, straddle=False, message_cycles=MESSAGE_CYCLES,
          allow_starved=False):
    """Train the taps on the RTL in Icarus around the far end of these cursors.

    cursors[tap, n] are the far-end cursors of taps pre, main, post1, post2
    and post3 at full positive code, h[main_index] being h0. Training starts
    from start_codes and start_signs (main forced to 15), the far end sends a
    message every message_cycles ck312 cycles, and the trainer ends at its
    time-out of timeout x 256 x 64 cycles. A run that ends starved raises
    TrainingError unless allow_starved. Returns a TrainingResult.
    """
    if mode not in ("duobinary", "nrz"):
        raise TrainingError(f"mode {mode!r} is neither duobinary nor nrz")
    cursors = np.asarray(cursors, dtype=float)
    response(cursors, [0] * 5, [0] * 5)
    if not 0 <= main_index < cursors.shape[1] - 1:
        raise TrainingError(f"main index {main_index} leaves no h1 in {cursors.shape[1]} cursors")
    if cursors.shape[1] > HISTORY_WORDS * LANE_BITS // 2:
        raise TrainingError(f"{cursors.shape[1]} cursors do not fit the far end's window")
    start_codes = [0, FULL_CODE, 0, 0, 0] if start_codes is None else list(start_codes)
    start_signs = [0] * 5 if start_signs is None else list(start_signs)
    if not 1 <= timeout <= 255:
        raise TrainingError(f"timeout is counted in units of {TIMEOUT_CYCLES} cycles, 1 to 255")
    if message_cycles < MESSAGE_CYCLES:
        raise TrainingError(f"messages {message_cycles} cycles apart overrun the trainer's {MESSAGE_CYCLES}")

    folder = Path(build_dir) if build_dir else Path(tempfile.mkdtemp(prefix="leodub_training_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        job = folder / f"training_job_{seed}.npz"
        result_file = folder / f"training_result_{seed}.json"
        if result_file.exists():
            result_file.unlink()
        np.savez(job, cursors=cursors, main_index=main_index, nrz=mode == "nrz", seed=seed,
                 start_codes=start_codes, start_signs=start_signs, timeout=timeout, straddle=straddle,
                 message_cycles=message_cycles)
        environment = {"LEODUB_TRAINING_JOB": str(job), "LEODUB_TRAINING_RESULT": str(result_file)}
        outcome = run_cases(folder, "training_run", environment, name=f"training_{seed}")
        if not all(outcome.values()) or not result_file.exists():
            raise TrainingError(f"the training simulation failed, see {folder}")
        result = TrainingResult(**json.loads(result_file.read_text()))
        if result.starved and not allow_starved:
            raise TrainingError(f"training ended starved after {result.messages} messages, "
                                f"fewer than the {SETTLING_MESSAGES + AVERAGED_MESSAGES} it needs")
        return result
    finally:
        if not build_dir:
            shutil.rmtree(folder, ignore_errors=True)


async def serve(job, bench):
    """Close the loop of one training run around the far end.

    bench supplies the simulator side as coroutines: wait(cycles),
    read() giving (history, codes word, signs word, training, done,
    cannot_open, starved), send(message), start(codes, signs, nrz, timeout)
    and cycle() giving the ck312 cycle count.
    """
    far_end = FarEnd(job["main_index"], job["nrz"], job["seed"], job["straddle"])
    await bench.start(job["start_codes"], job["start_signs"], job["nrz"], job["timeout"])
    first = await bench.cycle()
    trace = []
    gap = job["message_cycles"]
    budget = job["timeout"] * TIMEOUT_CYCLES // gap + 8
    for _ in range(budget):
        await bench.wait(gap)
        history, codes_word, signs_word, training, done, cannot_open, starved = await bench.read()
        codes, signs = unpack_codes(codes_word, signs_word)
        signed = [(-1 if sign else 1) * code for code, sign in zip(codes, signs)]
        if not trace or trace[-1][1] != signed:
            trace.append([far_end.sent, signed])
        if done and not training:
            return TrainingResult(codes, signs, True, bool(cannot_open), far_end.sent, trace,
                                  far_end.eye_open, far_end.outer, far_end.middle, bool(starved),
                                  await bench.cycle() - first)
        h = response(job["cursors"], codes, signs)
        await bench.send(far_end.message(h, window_bits(history)))
    return TrainingResult(codes, signs, False, False, far_end.sent, trace, far_end.eye_open,
                          far_end.outer, far_end.middle, False, await bench.cycle() - first)


def job_settings(path):
    data = np.load(path)
    return {
        "cursors": data["cursors"], "main_index": int(data["main_index"]), "nrz": bool(data["nrz"]),
        "seed": int(data["seed"]), "start_codes": [int(c) for c in data["start_codes"]],
        "start_signs": [int(s) for s in data["start_signs"]], "timeout": int(data["timeout"]),
        "straddle": bool(data["straddle"]), "message_cycles": int(data["message_cycles"]),
    }


def write_result(path, result):
    Path(path).write_text(json.dumps(result.__dict__))


def window_bits(history, words=HISTORY_WORDS):
    """Bits of the bench's lane history, oldest word first and bit 0 of each word first."""
    raw = np.frombuffer(int(history).to_bytes(words * LANE_BITS // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little").astype(np.int8)


def unpack_codes(codes_word, signs_word):
    codes = [(codes_word >> (4 * tap)) & 0xF for tap in range(len(TAPS))]
    signs = [(signs_word >> tap) & 1 for tap in range(len(TAPS))]
    return codes, signs

