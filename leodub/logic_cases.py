"""Logic bench cases for cocotb"""

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange, with_timeout

from leodub import measure, training

PERIOD_PS = 3200
TAP_REGISTER, CONTROL, STATUS, TIMEOUT = 0, 5, 6, 7
PATTERN_WORD, PATTERN_PRBS7, PATTERN_PRBS31 = 0, 1, 2
TRAINING, DONE, CANNOT_OPEN, CLAMP_REFUSED, OVERRUN, STARVED, WRITE_REFUSED = (1 << bit for bit in range(7))
RESET_CHECK_CYCLES = 64
OUTPUTS = ["reg_read_data", "lane", "tap_codes", "tap_signs", "training", "done", "cannot_open",
           "clamp_refused"]


def record(name, value):
    """Add a figure to the bench's figure file."""
    path = os.environ.get("LEODUB_LOGIC_FIGURES")
    if not path:
        return
    figures = json.loads(open(path).read()) if os.path.exists(path) else {}
    figures[name] = value
    with open(path, "w") as handle:
        json.dump(figures, handle)


def unknown_bits(handle):
    return sum(character in "xXzZuUwW-" for character in str(handle.value))


async def cycles(count):
    await Timer(count * PERIOD_PS, "ps")


async def reset(dut, delay_ps=200):
    """Hold reset for ten cycles and leave the bench just after a falling edge."""
    dut.ck156_delay_ps.value = delay_ps
    dut.rst.value = 1
    dut.word.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.message_valid.value = 0
    dut.message.value = 0
    await FallingEdge(dut.ck312)
    await cycles(10)

    # Release on an even bench cycle so that every case sees one word phase
    if int(dut.cycle.value) % 2:
        await cycles(1)
    dut.rst.value = 0
    await cycles(4)


async def write(dut, address, value):
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await cycles(1)
    dut.reg_write.value = 0
    await cycles(1)


async def read(dut, address):
    dut.reg_address.value = address
    await Timer(100, "ps")
    value = int(dut.reg_read_data.value)
    await Timer(PERIOD_PS - 100, "ps")
    return value


def tap_value(code, sign):
    return (sign << 4) | code


def control_value(nrz=False, pattern=PATTERN_PRBS7, start=False):
    return int(nrz) | pattern << 1 | int(start) << 3


async def lane_stream(dut, words):
    """Lane words from the next rising edges, bit 0 of each word first."""
    bits = []
    for _ in range(words):
        await RisingEdge(dut.ck312)
        await ReadOnly()
        value = int(dut.lane.value)
        bits.extend((value >> bit) & 1 for bit in range(32))
    await FallingEdge(dut.ck312)
    return np.array(bits, dtype=np.int8)


def contiguous_prbs7(bits):
    """True when the bits are a contiguous run of the PRBS7 sequence."""
    try:
        training.prbs7_index(bits)
    except training.TrainingError:
        return False
    return True


def prbs31(count):
    state = (1 << 31) - 1
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | new) & ((1 << 31) - 1)
        bits[index] = new
    return bits


class Bench:
    """Simulator side of the training loop."""

    def __init__(self, dut):
        self.dut = dut

    async def start(self, codes, signs, nrz, timeout):
        await reset(self.dut)
        for tap, (code, sign) in enumerate(zip(codes, signs)):
            await write(self.dut, TAP_REGISTER + tap, tap_value(code, sign))
        await write(self.dut, TIMEOUT, timeout)
        await write(self.dut, CONTROL, control_value(nrz))
        await write(self.dut, CONTROL, control_value(nrz, start=True))
        self.dut.reg_address.value = STATUS

    async def wait(self, count):
        await cycles(count - 1)

    async def read(self):
        dut = self.dut
        return (int(dut.history.value), int(dut.tap_codes.value), int(dut.tap_signs.value),
                int(dut.training.value), int(dut.done.value), int(dut.cannot_open.value),
                int(dut.reg_read_data.value) & STARVED != 0)

    async def send(self, message):
        self.dut.message.value = message
        self.dut.message_valid.value = 1
        await cycles(1)
        self.dut.message_valid.value = 0

    async def cycle(self):
        return int(self.dut.cycle.value)


def signed_outputs(dut):
    codes, signs = training.unpack_codes(int(dut.tap_codes.value), int(dut.tap_signs.value))
    return [(-1 if sign else 1) * code for code, sign in zip(codes, signs)]


def signed_trainer(dut):
    codes, signs = training.unpack_codes(int(dut.dut.trainer_codes.value), int(dut.dut.trainer_signs.value))
    return [(-1 if sign else 1) * code for code, sign in zip(codes, signs)]


async def start_training(dut, timeout, codes=(0, 15, 0, 0, 0), signs=(0, 0, 0, 0, 0), nrz=False):
    """Reset, write the start codes, the time-out and the mode, and start; returns the start edge's cycle."""
    await reset(dut)
    for tap, (code, sign) in enumerate(zip(codes, signs)):
        if tap != 1:
            await write(dut, TAP_REGISTER + tap, tap_value(code, sign))
    await write(dut, TIMEOUT, timeout)
    await write(dut, CONTROL, control_value(nrz))
    await write(dut, CONTROL, control_value(nrz, start=True))
    return int(dut.cycle.value)


def biased_message(random, count):
    """A message whose votes push post3 up and post1 up, as trainer_reference sends."""
    kind = training.MIDDLE if count % 3 == 2 else training.OUTER
    index = int(random.integers(training.PERIOD))
    reference = int((index - 1 - random.integers(6)) % training.PERIOD)
    message = training.pack(kind, 0, 1, index, reference)
    wanted = training.votes(message, False)[4 if kind == training.OUTER else 2]
    if wanted < 0:
        message = training.pack(kind, 1, 1, index, reference)
    return message


async def watch_training(dut, edges):
    """Record the cycle of each rise and fall of training."""
    while True:
        await ValueChange(dut.training)
        await ReadOnly()
        edges.append((int(dut.training.value), int(dut.cycle.value)))


async def strobe_write(dut, edge, address, value):
    """Drive a register write so that the rising edge that makes the bench's cycle count edge samples it."""
    await Timer((edge - 1 - int(dut.cycle.value)) * PERIOD_PS, "ps")
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await cycles(1)
    dut.reg_write.value = 0


@cocotb.test()
async def training_run(dut):
    """One training run closed around the far end of a job file, judged by the caller."""
    job = training.job_settings(os.environ["LEODUB_TRAINING_JOB"])
    result = await training.serve(job, Bench(dut))
    training.write_result(os.environ["LEODUB_TRAINING_RESULT"], result)


async def checked_cycles(dut, count, writes=None):
    """Unknown output bits on each of count ck312 cycles, read back stepping through every register.

    writes maps a cycle to a register write (address, data) driven in it.
    """
    writes = writes or {}
    unknown = 0
    for cycle in range(count):
        await FallingEdge(dut.ck312)
        if cycle in writes:
            dut.reg_address.value, dut.reg_write_data.value = writes[cycle]
            dut.reg_write.value = 1
        else:
            dut.reg_write.value = 0
            dut.reg_address.value = cycle % 8
        await RisingEdge(dut.ck312)
        await ReadOnly()
        seen = sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS)
        if seen:
            dut._log.info(f"cycle {cycle}: {seen} unknown output bits")
        unknown += seen
    await FallingEdge(dut.ck312)
    dut.reg_write.value = 0
    return unknown


@cocotb.test()
async def reset_outputs(dut):
    """No output bit is unknown on any cycle from reset to 64 cycles after release, in both modes."""
    dut.ck156_delay_ps.value = 200
    for name in ("word", "reg_write", "reg_address", "reg_write_data", "message_valid", "message"):
        getattr(dut, name).value = 0
    dut.rst.value = 1
    unknown = 0
    for nrz in (False, True, False):
        # Hold reset for ten cycles, checked from the first edge
        dut.rst.value = 1
        unknown += await checked_cycles(dut, 10)
        if int(dut.cycle.value) % 2:
            unknown += await checked_cycles(dut, 1)

        # Release, select the mode once the synchroniser lets go, and check 64 cycles
        dut.rst.value = 0
        mode = (CONTROL, control_value(nrz=nrz, pattern=PATTERN_PRBS7))
        unknown += await checked_cycles(dut, RESET_CHECK_CYCLES, {4: mode})
        assert await read(dut, CONTROL) == mode[1], f"the mode write after release was lost (nrz {nrz})"
        dut._log.info(f"{'NRZ' if nrz else 'duobinary'}: {unknown} unknown output bits so far")
    record("unknown_outputs", unknown)
    dut._log.info(f"unknown output bits {unknown}")
    assert unknown == 0, f"{unknown} output bits unknown around reset"
    assert int(dut.tap_codes.value) == 15 << 4 and int(dut.tap_signs.value) == 0, "reset codes"
    assert int(dut.training.value) == 0 and int(dut.done.value) == 0


@cocotb.test()
async def prbs_streams(dut):
    """PRBS7 precoded as measure.precode, PRBS7 in NRZ and PRBS31, bit 0 first."""
    await reset(dut)

    # Check duobinary PRBS7 against the precoder of measure.py
    await write(dut, CONTROL, control_value(pattern=PATTERN_PRBS7))
    await cycles(6)
    coded = await lane_stream(dut, 40)
    start = training.prbs7_index(training.data_bits(coded, nrz=False))
    data = measure.prbs7(start + len(coded))[start:]
    expected = measure.precode(data[1:], previous=int(coded[0]))
    assert np.array_equal(coded[1:], expected), "duobinary PRBS7 differs from measure.precode"

    # Check that the precoder inverts every 127 bits
    assert np.array_equal(coded[1:128] ^ 1, coded[128:255]), "precoded PRBS7 does not invert each period"

    # Check NRZ PRBS7
    await write(dut, CONTROL, control_value(nrz=True, pattern=PATTERN_PRBS7))
    await cycles(6)
    plain = await lane_stream(dut, 40)
    assert contiguous_prbs7(plain), "NRZ PRBS7 is not a run of measure.prbs7"

    # Check NRZ PRBS31 against a reference that runs from reset
    await write(dut, CONTROL, control_value(nrz=True, pattern=PATTERN_PRBS31))
    await cycles(6)
    long_bits = await lane_stream(dut, 40)
    reference = prbs31(64 * 200)
    text, pattern = reference.tobytes(), long_bits.tobytes()
    position = text.find(pattern)
    assert position >= 0 and position % 32 == 0, "NRZ PRBS31 is not a word-aligned run of x^31 + x^28 + 1"


@cocotb.test()
async def latency(dut):
    """Word clocks from the load edge that takes a word to the lane register holding bits 0 to 31."""
    await reset(dut)
    await write(dut, CONTROL, control_value(nrz=True, pattern=PATTERN_WORD))
    marker = 0x8421_F00D_5A5A_C3C3

    # Find a cycle whose next rising edge loads a word
    for _ in range(4):
        await Timer(200, "ps")
        if int(dut.dut.load.value):
            break
        await cycles(1)
    else:
        assert False, "the word phase never loads"
    dut.word.value = marker
    await RisingEdge(dut.ck312)
    capture_edge = 0
    await FallingEdge(dut.ck312)
    dut.word.value = 0

    edges = 0
    found = None
    while edges < 12 and found is None:
        await RisingEdge(dut.ck312)
        edges += 1
        await ReadOnly()
        if int(dut.lane.value) == marker & 0xFFFF_FFFF:
            found = edges
    assert found is not None, "bits 0 to 31 of the word never reached the lane register"
    await RisingEdge(dut.ck312)
    await ReadOnly()
    assert int(dut.lane.value) == marker >> 32, "bits 32 to 63 did not follow bits 0 to 31"
    clocks = -(-(found - capture_edge) // 2)
    record("latency_word_clocks", clocks)
    dut._log.info(f"lane register holds bits 0 to 31 {found} ck312 edges after the load edge "
                  f"({clocks} word clocks)")
    await FallingEdge(dut.ck312)


@cocotb.test()
async def clamp_write(dut):
    """A tap write that would take the sum past the clamp is refused and flagged."""
    await reset(dut)
    codes = lambda: int(dut.tap_codes.value)
    limit = training.TAP_SUM_LIMIT_MA

    # Check each write's side of the clamp against the reference before driving it
    def tap_sum(pre, post3):
        present = [pre, 15, 15, 15, post3]
        dut._log.info(f"pre {pre}, post3 {post3}: {training.tap_sum_ma(present):.2f} mA against {limit:.1f} mA")
        return present

    await write(dut, TAP_REGISTER + 2, tap_value(15, 0))
    await write(dut, TAP_REGISTER + 3, tap_value(15, 1))
    assert int(dut.clamp_refused.value) == 0, "a write inside the clamp was flagged"
    before = codes()

    # Refuse pre at 15 and keep the register
    assert not training.within_clamp(tap_sum(15, 0))
    await write(dut, TAP_REGISTER + 0, tap_value(15, 1))
    assert int(dut.clamp_refused.value) == 1, "the over-clamp write was not flagged"
    assert codes() == before, "the over-clamp write changed the codes"
    assert await read(dut, TAP_REGISTER + 0) == 0, "pre reads back changed"
    status = await read(dut, STATUS)
    assert status & 0x08, "status does not show the refusal"

    # Accept pre at 7, two code units under the clamp, and keep the flag until status is written
    assert training.tap_sum_units(tap_sum(7, 0)) == training.TAP_LIMIT - 2
    await write(dut, TAP_REGISTER + 0, tap_value(7, 1))
    assert await read(dut, TAP_REGISTER + 0) == tap_value(7, 1), "pre at 7 was refused"
    assert int(dut.clamp_refused.value) == 1, "the flag did not hold"
    await write(dut, STATUS, 0)
    assert int(dut.clamp_refused.value) == 0, "writing status did not clear the flag"

    # Refuse post3 at 1, two code units past the clamp
    assert training.tap_sum_units(tap_sum(7, 1)) == training.TAP_LIMIT + 2
    await write(dut, TAP_REGISTER + 4, tap_value(1, 0))
    assert int(dut.clamp_refused.value) == 1 and await read(dut, TAP_REGISTER + 4) == 0, \
        "post3 at 1 past the clamp was accepted"


@cocotb.test()
async def word_phase(dut):
    """ck156 arriving just after, well after or just before the ck312 rise gives one stream."""
    streams = {}
    for delay in (20, 800, -20, -800):
        await reset(dut, delay_ps=delay)
        await write(dut, CONTROL, control_value(nrz=True, pattern=PATTERN_PRBS7))
        streams[delay] = await lane_stream(dut, 24)
        assert contiguous_prbs7(streams[delay]), f"lane bits out of order with ck156 at {delay} ps"
        dut._log.info(f"ck156 {delay:+d} ps from the ck312 rise: lane stream in order")
    for delay, stream in streams.items():
        assert np.array_equal(stream, streams[20]), f"ck156 at {delay} ps moved the word boundary"


@cocotb.test()
async def trainer_reference(dut):
    """Trainer codes follow the reference votes, rounds and clamp message by message."""
    await reset(dut)
    random = np.random.default_rng(7)
    start = [0, 15, 15, 15, 6]
    signs = [0, 0, 0, 1, 0]
    for tap, (code, sign) in enumerate(zip(start, signs)):
        await write(dut, TAP_REGISTER + tap, tap_value(code, sign))
    await write(dut, TIMEOUT, 1)
    await write(dut, CONTROL, control_value(start=True))
    model = training.TrainerModel(start, signs)
    bench = Bench(dut)
    for count in range(192):
        # Bias the votes so that post3 and post1 press against the clamp
        message = biased_message(random, count)
        await cycles(training.MESSAGE_CYCLES - 1)
        await bench.send(message)
        model.step(message)
        await cycles(8)
        codes, code_signs = training.unpack_codes(int(dut.tap_codes.value), int(dut.tap_signs.value))
        signed = [(-1 if sign else 1) * code for code, sign in zip(codes, code_signs)]
        assert signed == model.weights, f"message {count}: codes {signed}, reference {model.weights}"
        assert training.within_clamp(codes), f"message {count}: codes {codes} pass the clamp"
    assert model.refused > 0, "no update pressed against the clamp"
    dut._log.info(f"codes {model.weights}, {model.refused} updates refused at the clamp")


@cocotb.test()
async def message_overrun(dut):
    """A message sooner than 64 cycles after the last is dropped and flagged."""
    await reset(dut)
    await write(dut, TIMEOUT, 1)
    await write(dut, CONTROL, control_value(start=True))
    bench = Bench(dut)
    await bench.send(training.pack(training.OUTER, 1, 1, 5))
    await cycles(10)
    assert not (await read(dut, STATUS)) & 0x10, "overrun flagged before it happened"
    await bench.send(training.pack(training.OUTER, 1, 1, 6))
    await cycles(2)
    assert (await read(dut, STATUS)) & 0x10, "a message 12 cycles after the last was not flagged"
    await write(dut, STATUS, 0)
    assert not (await read(dut, STATUS)) & 0x10, "writing status did not clear the overrun flag"


@cocotb.test()
async def overrun_with_status_clear(dut):
    """An overrun in the same cycle as a status write still sets the overrun flag."""
    await start_training(dut, 1)
    bench = Bench(dut)
    await bench.send(training.pack(training.OUTER, 1, 1, 5))
    await cycles(10)

    # Strobe the early message and the clearing status write together
    dut.message.value = training.pack(training.OUTER, 1, 1, 6)
    dut.message_valid.value = 1
    dut.reg_address.value = STATUS
    dut.reg_write_data.value = 0
    dut.reg_write.value = 1
    await cycles(1)
    dut.message_valid.value = 0
    dut.reg_write.value = 0
    await cycles(1)
    assert (await read(dut, STATUS)) & OVERRUN, "the status write cleared an overrun of the same cycle"
    await write(dut, STATUS, 0)
    assert not (await read(dut, STATUS)) & OVERRUN, "writing status did not clear the overrun flag"


@cocotb.test()
async def double_start(dut):
    """Start strobes on two consecutive cycles start training once and keep the first message."""
    await reset(dut)
    await write(dut, TIMEOUT, 1)
    await write(dut, CONTROL, control_value())

    # Strobe start on two edges, then a message on the edge where the second would restart
    dut.reg_address.value = CONTROL
    dut.reg_write_data.value = control_value(start=True)
    dut.reg_write.value = 1
    await cycles(2)
    dut.reg_write.value = 0
    dut.message.value = training.pack(training.OUTER, 1, 1, 9)
    dut.message_valid.value = 1
    await cycles(1)
    dut.message_valid.value = 0
    await cycles(8)
    count = int(dut.dut.trainer.message_count.value)
    dut._log.info(f"messages counted after the double start: {count}")
    assert count == 1, f"the trainer counted {count} messages, not the one sent after the second start"

    # A message 12 cycles later overruns, so the first one was taken
    await Bench(dut).send(training.pack(training.OUTER, 1, 1, 10))
    status = await read(dut, STATUS)
    assert status & OVERRUN, "the second message was taken, so the first was dropped"
    assert status & WRITE_REFUSED, "the second start was not flagged as refused"


async def end_run(dut, write_edge=None):
    """Train with time-out 1 and a message every 64 cycles, optionally with a tap write at a given edge.

    Returns the start edge's cycle and the edges of training.
    """
    edges = []
    watcher = cocotb.start_soon(watch_training(dut, edges))
    start = await start_training(dut, 1, codes=(0, 15, 0, 5, 0), signs=(0, 0, 0, 1, 0))
    if write_edge is not None:
        cocotb.start_soon(strobe_write(dut, start + write_edge, TAP_REGISTER + 3, tap_value(2, 0)))
    bench = Bench(dut)
    for count in range(training.TIMEOUT_UNIT + 4):
        await bench.wait(training.MESSAGE_CYCLES)
        await bench.send(training.pack(training.OUTER, 1, 1, count % training.PERIOD))
    await cycles(16)
    watcher.kill()
    return start, edges


@cocotb.test()
async def tap_write_at_end(dut):
    """A tap write strobed on the edge where training falls is refused and flagged."""
    start, edges = await end_run(dut)
    falls = [cycle for level, cycle in edges if level == 0 and cycle > start]
    assert falls, "training never ended"
    offset = falls[0] - start
    dut._log.info(f"training fell {offset} cycles after the start edge")

    # Repeat the run with the write on that edge
    start, edges = await end_run(dut, write_edge=offset)
    falls = [cycle for level, cycle in edges if level == 0 and cycle > start]
    assert falls and falls[0] - start == offset, "the repeated run ended on another edge"
    post2 = await read(dut, TAP_REGISTER + 3)
    status = await read(dut, STATUS)
    dut._log.info(f"post2 reads {post2:#04x}, status {status:#04x}")
    assert post2 != tap_value(2, 0), "the tap write on the edge where training fell was applied"
    assert status & WRITE_REFUSED, "the tap write on the edge where training fell was not flagged"


async def outputs_at_fall(dut, count=3):
    """The trainer's codes where training falls, and the tap outputs there and on the next count edges."""
    await FallingEdge(dut.training)
    await ReadOnly()
    held = signed_trainer(dut)
    outputs = [signed_outputs(dut)]
    for _ in range(count):
        await RisingEdge(dut.ck312)
        await ReadOnly()
        outputs.append(signed_outputs(dut))
    return held, outputs


@cocotb.test()
async def codes_at_end(dut):
    """The taps go from the trainer's codes to the same codes in the registers, with no cycle between."""
    random = np.random.default_rng(11)
    start_codes, start_signs = (0, 15, 0, 5, 0), (0, 0, 0, 1, 0)
    await start_training(dut, training.RESET_TIMEOUT, start_codes, start_signs)
    watcher = cocotb.start_soon(outputs_at_fall(dut))
    model = training.TrainerModel(start_codes, start_signs)
    bench = Bench(dut)
    needed = training.SETTLING_MESSAGES + training.AVERAGED_MESSAGES
    for count in range(needed + 16):
        # Push the codes away from the start, then let them wander through the window
        if count < training.SETTLING_MESSAGES // 2:
            message = biased_message(random, count)
        else:
            kind = training.MIDDLE if count % 2 else training.OUTER
            index = int(random.integers(training.PERIOD))
            message = training.pack(kind, int(random.integers(2)), 1, index, (index - 1) % training.PERIOD)
        await bench.send(message)
        model.step(message)
        await cycles(8)
        assert signed_outputs(dut) == model.weights, \
            f"message {count}: codes {signed_outputs(dut)}, reference {model.weights}"
        await cycles(training.MESSAGE_CYCLES - 9)

    # Hold the tap outputs on the edge where training falls and the cycles after it
    held, outputs = await with_timeout(watcher, 2 * training.TIMEOUT_CYCLES * PERIOD_PS, "ps")
    await FallingEdge(dut.ck312)
    expected = model.finish()
    dut._log.info(f"trainer codes {held}, tap outputs {outputs}, reference {expected['codes']}")
    before = [(-1 if sign else 1) * code for code, sign in zip(start_codes, start_signs)]
    assert held != before, "the trainer left the start codes, so the case shows nothing"
    assert all(codes == held for codes in outputs), "the tap outputs left the trained codes at the end"
    assert held == expected["codes"], "the averaged codes differ from the reference"
    status = await read(dut, STATUS)
    assert status & DONE and not status & (STARVED | CANNOT_OPEN), f"status {status:#04x}"


@cocotb.test()
async def silent_back_channel(dut):
    """No message: training ends at the time-out, starved, without cannot_open, codes as before."""
    edges = []
    watcher = cocotb.start_soon(watch_training(dut, edges))
    start_codes, start_signs = (0, 15, 0, 5, 0), (0, 0, 0, 1, 0)
    await start_training(dut, 1, start_codes, start_signs)
    dut.reg_address.value = STATUS
    await cycles(training.TIMEOUT_CYCLES + 16)
    watcher.kill()
    rises = [cycle for level, cycle in edges if level == 1]
    falls = [cycle for level, cycle in edges if level == 0 and rises and cycle > rises[0]]
    assert rises and falls, "training did not start and end"
    length = falls[0] - rises[0]
    dut._log.info(f"training lasted {length} cycles against {training.TIMEOUT_CYCLES}")
    assert length == training.TIMEOUT_CYCLES, f"training lasted {length} cycles"
    status = await read(dut, STATUS)
    assert status & DONE and status & STARVED, f"status {status:#04x} lacks done and starved"
    assert not status & CANNOT_OPEN, "cannot_open raised on a silent back channel"
    before = [(-1 if sign else 1) * code for code, sign in zip(start_codes, start_signs)]
    assert signed_outputs(dut) == before, "the codes changed"


@cocotb.test()
async def abort(dut):
    """Start written as 0 ends training with done, no cannot_open and the codes before the start."""
    random = np.random.default_rng(12)
    start_codes, start_signs = (0, 15, 0, 5, 0), (0, 0, 0, 1, 0)
    await start_training(dut, training.RESET_TIMEOUT, start_codes, start_signs)
    bench = Bench(dut)
    for count in range(160):
        await bench.wait(training.MESSAGE_CYCLES)
        await bench.send(biased_message(random, count))
    await cycles(8)
    before = [(-1 if sign else 1) * code for code, sign in zip(start_codes, start_signs)]
    moved = signed_outputs(dut)
    assert moved != before, "the trainer did not move the codes, so the case shows nothing"

    await write(dut, CONTROL, control_value(start=False))
    status = await read(dut, STATUS)
    dut._log.info(f"codes {moved} in training, {signed_outputs(dut)} after the abort, status {status:#04x}")
    assert status & DONE and not status & (TRAINING | CANNOT_OPEN | STARVED), f"status {status:#04x}"
    assert signed_outputs(dut) == before, "the abort did not leave the codes before the start"
    assert await read(dut, TAP_REGISTER + 3) == tap_value(5, 1), "post2 reads back changed"


@cocotb.test()
async def mode_write_in_training(dut):
    """Mode and tap writes during training are refused and flagged, and training goes on."""
    await start_training(dut, training.RESET_TIMEOUT)
    await write(dut, STATUS, 0)

    # Refuse NRZ and PRBS31 with start held
    await write(dut, CONTROL, control_value(nrz=True, pattern=PATTERN_PRBS31, start=True))
    status = await read(dut, STATUS)
    assert status & TRAINING, "a mode write stopped training"
    assert status & WRITE_REFUSED, "the mode write was not flagged"
    assert await read(dut, CONTROL) == control_value(), "the mode changed during training"
    assert int(dut.dut.nrz.value) == 0 and int(dut.dut.pattern.value) == PATTERN_PRBS7

    # Refuse a tap write
    await write(dut, STATUS, 0)
    await write(dut, TAP_REGISTER + 2, tap_value(4, 0))
    status = await read(dut, STATUS)
    assert status & WRITE_REFUSED and not status & CLAMP_REFUSED, f"status {status:#04x} after a tap write"
    assert await read(dut, TAP_REGISTER + 2) == 0, "the tap write was applied during training"

    # Abort with another mode, which is flagged and not applied
    await write(dut, STATUS, 0)
    await write(dut, CONTROL, control_value(nrz=True, start=False))
    status = await read(dut, STATUS)
    assert not status & TRAINING and status & DONE, "start written as 0 did not abort"
    assert status & WRITE_REFUSED, "the abort's mode change was not flagged"
    assert await read(dut, CONTROL) == control_value(), "the abort's mode change was applied"


@cocotb.test()
async def stream_run(dut):
    """Feed a fixed message stream at the full rate and record the codes after each message and at the end."""
    stream = json.loads(open(os.environ["LEODUB_STREAM"]).read())
    codes, signs = stream["start_codes"], stream["start_signs"]
    await start_training(dut, stream["timeout"], codes, signs, stream["nrz"])
    bench = Bench(dut)
    after = []
    for message in stream["messages"]:
        await bench.send(message)
        await cycles(8)
        after.append(signed_outputs(dut))
        await cycles(training.MESSAGE_CYCLES - 9)
    if int(dut.training.value):
        await FallingEdge(dut.training)
    await cycles(2)
    status = await read(dut, STATUS)
    result = {"codes": after, "final": signed_outputs(dut), "done": bool(status & DONE),
              "starved": bool(status & STARVED), "cannot_open": bool(status & CANNOT_OPEN)}
    with open(os.environ["LEODUB_STREAM_RESULT"], "w") as handle:
        json.dump(result, handle)
