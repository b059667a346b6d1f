"""Logic bench"""

import argparse
import json
import os
import resource
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from leodub import channel, model, training
from leodub.rate import UNIT

STEP = 1e-12
MAIN_INDEX = 4
CURSORS = 300
SAMPLING_OFFSET = -20e-12
VOLTS_PER_MA = 0.05
OPEN_LOSS_DB = 16.0
CLOSED_LOSS_DB = 40.0
# The codes wander by 1 to 2 LSB, and the mean they are judged against is rounded by up to 1 more at the clamp
SETTLED_STEPS = 3
EYE_FRACTION = 0.7
SLOW_MESSAGE_CYCLES = 142
LONG_TIMEOUT = 20
UNIT_CASES = ["reset_outputs", "prbs_streams", "latency", "clamp_write", "word_phase",
              "trainer_reference", "message_overrun", "overrun_with_status_clear", "double_start",
              "tap_write_at_end", "codes_at_end", "silent_back_channel", "abort", "mode_write_in_training"]
TRACE_FILE = "training_trace.csv"
TRACE_COLUMNS = ["case", "messages"] + list(training.TAPS)
STREAM_COLUMNS = ["message", "kind", "above", "eye_open", "index", "reference"]
STREAM_MESSAGES = 2200


def line_sparams(freq_hz, length_factor):
    """S21 of the product's line with every section made length_factor times longer."""
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    total = None
    for section in channel.SECTIONS:
        longer = section._replace(length_m=section.length_m * length_factor)
        matrix = channel.section_abcd(freq, longer, channel.loss_scale())
        total = matrix if total is None else np.einsum("ijn,jkn->ikn", total, matrix)
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / channel.Z_REF + c * channel.Z_REF + d)


def length_for_loss(loss_db):
    """Length factor of the product's line that gives loss_db at 5 GHz."""
    def error(factor):
        return -20 * np.log10(abs(line_sparams(channel.LOSS_FREQ_HZ, factor)[0])) - loss_db
    return brentq(error, 0.2, 20.0, xtol=1e-6)


def longer_line_pulse(loss_db, n_ui):
    """Symbol pulse of a longer line, by the inverse FFT that channel.pulse_response uses."""
    factor = length_for_loss(loss_db)
    span = n_ui * UNIT
    count = int(round(span / STEP)) + 1
    size = 1 << int(np.ceil(np.log2(max(4 * span, 100e-9 * factor) / STEP)))
    freq = np.fft.rfftfreq(size, STEP)
    source = UNIT * np.sinc(freq * UNIT) * np.exp(-1j * np.pi * freq * UNIT)
    s21 = np.zeros_like(freq, dtype=complex)
    inside = freq <= channel.PULSE_BAND_HZ
    s21[inside] = line_sparams(freq[inside], factor)
    volts = np.fft.irfft(0.5 * source * s21, n=size) / STEP
    return np.arange(count) * STEP, volts[:count], factor


def tap_cursors(loss_db):
    """Cursors [tap, n] of ideal tap currents through the channel, main cursor at MAIN_INDEX."""
    n_ui = CURSORS + 200
    if loss_db == OPEN_LOSS_DB:
        time_grid, pulse = channel.pulse_response(UNIT, STEP, n_ui)
    else:
        time_grid, pulse, _ = longer_line_pulse(loss_db, n_ui)
    pulses = np.array([pulse * scale * VOLTS_PER_MA for scale in training.FULL_SCALE_MA])
    peak = time_grid[int(np.argmax(pulse))]
    phase = peak + SAMPLING_OFFSET + (model.MAIN - MAIN_INDEX) * UNIT
    return model.shifted_cursors(pulses, time_grid, phase, CURSORS)


def best_eye(cursors, chunk=20000, nrz=False):
    """Widest peak-distortion eye over every side-tap code and sign inside the clamp.

    The duobinary eye is the smaller sub-eye, the NRZ eye 2 (h0 - sum of |h| at every other cursor).
    """
    values = np.arange(-training.FULL_CODE, training.FULL_CODE + 1)
    grid = np.stack(np.meshgrid(values, values, values, values, indexing="ij"), -1).reshape(-1, 4)
    side = [0, 2, 3, 4]
    weights = np.array([training.CODE_WEIGHTS[tap] for tap in side])
    inside = np.abs(grid) @ weights <= training.TAP_LIMIT - training.FULL_CODE * training.CODE_WEIGHTS[model.MAIN]
    grid = grid[inside]
    others = np.ones(cursors.shape[1], dtype=bool)
    others[MAIN_INDEX] = False
    if not nrz:
        others[MAIN_INDEX + 1] = False
    best = -np.inf
    for first in range(0, len(grid), chunk):
        weights = grid[first:first + chunk] / training.FULL_CODE
        h = cursors[model.MAIN] + weights @ cursors[side]
        inner = h[:, MAIN_INDEX] if nrz else np.minimum(h[:, MAIN_INDEX], h[:, MAIN_INDEX + 1])
        eyes = 2 * inner - 2 * np.abs(h[:, others]).sum(axis=1)
        best = max(best, eyes.max())
    return best


def duobinary_eye(h):
    return model.worst_sub_eye(h, MAIN_INDEX)


def nrz_eye(h):
    h = np.asarray(h)
    return 2 * (h[MAIN_INDEX] - np.abs(np.delete(h, MAIN_INDEX)).sum())


def settled(result, first=training.SETTLING_MESSAGES,
            last=training.SETTLING_MESSAGES + training.AVERAGED_MESSAGES, steps=SETTLED_STEPS):
    """True when no code in force from message first to message last was more than steps LSB off the final."""
    if not result.trace or result.trace[-1][1] != result.signed():
        raise ValueError("the code trace is missing or does not end at the final codes")
    final = np.array(result.signed())
    inside = [np.array(codes) for sent, codes in result.trace if first <= sent < last]
    before = [codes for sent, codes in result.trace if sent < first]
    if before:
        inside.append(np.array(before[-1]))
    return all(np.abs(codes - final).max() <= steps for codes in inside)


class Case:
    def __init__(self, name):
        self.name = name
        self.misses = []

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)

    def report(self):
        state = "pass" if not self.misses else "FAIL: " + "; ".join(self.misses)
        print(f"case {self.name}: {state}", flush=True)
        return not self.misses


def describe(result, h, eye):
    print(f"  codes {result.signed()} after {result.messages} messages "
          f"({result.outer_messages} outer, {result.middle_messages} middle), "
          f"tap sum {training.tap_sum_ma(result.codes):.1f} mA", flush=True)
    print(f"  h0 {1e3 * h[MAIN_INDEX]:.1f} mV, h1 {1e3 * h[MAIN_INDEX + 1]:.1f} mV, "
          f"peak-distortion eye {1e3 * eye:.1f} mV, done {result.done}, starved {result.starved}, "
          f"cannot_open {result.cannot_open}, eye-open bit {result.eye_open}, {result.cycles} cycles", flush=True)


def write_traces(path, results):
    """Signed tap codes against messages sent, one row for each change and one at the end."""
    rows = ["# written by leodub/logic.py (python3 -m leodub.logic)", ",".join(TRACE_COLUMNS)]
    for name, result in results.items():
        for sent, codes in result.trace + [[result.messages, result.signed()]]:
            rows.append(",".join([name, str(sent)] + [str(code) for code in codes]))
    Path(path).write_text("\n".join(rows) + "\n")


def write_stream(path, messages=STREAM_MESSAGES, seed=1):
    """Messages of the Python reference closed around the 16 dB channel, for the RTL's reference test."""
    trainer, sent, codes = training.reference_run(tap_cursors(OPEN_LOSS_DB), MAIN_INDEX, messages, seed=seed)
    rows = [f"# written by leodub/logic.py (python3 -m leodub.logic --stream {path}), the trainer's Python "
            f"reference closed around the 16 dB channel, seed {seed}, from main alone at code 15",
            ",".join(STREAM_COLUMNS)]
    for count, message in enumerate(sent):
        fields = training.unpack(message)
        rows.append(",".join(str(value) for value in [count] + [fields[name] for name in STREAM_COLUMNS[1:]]))
    Path(path).write_text("\n".join(rows) + "\n")
    return trainer.finish()


def read_stream(path):
    """Packed messages of a stream file written by write_stream."""
    path = Path(path)
    if not path.is_file():
        raise training.TrainingError(f"no message stream at {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != STREAM_COLUMNS:
        raise training.TrainingError(f"{path} does not begin with the columns {','.join(STREAM_COLUMNS)}")
    messages = []
    for number, line in enumerate(lines[1:]):
        fields = line.split(",")
        try:
            values = [int(field) for field in fields]
        except ValueError as error:
            raise training.TrainingError(f"{path}: unreadable line '{line}'") from error
        if len(values) != len(STREAM_COLUMNS) or values[0] != number:
            raise training.TrainingError(f"{path}: line '{line}' is not message {number}")
        messages.append(training.pack(*values[1:]))
    if not messages:
        raise training.TrainingError(f"{path} holds no message")
    return messages


def cpu_seconds():
    """CPU time of this process and the simulators it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def trained_case(name, cursors, build_dir, **options):
    case = Case(name)
    start = cpu_seconds()
    result = training.train(cursors, MAIN_INDEX, build_dir=build_dir, **options)
    h = training.response(cursors, result.codes, result.signs)
    eye = nrz_eye(h) if options.get("mode") == "nrz" else duobinary_eye(h)
    describe(result, h, eye)
    print(f"  {cpu_seconds() - start:.1f} CPU s", flush=True)
    case.check(result.done, "training did not end")
    timeout = options.get("timeout", training.RESET_TIMEOUT)
    case.check(abs(result.cycles - timeout * training.TIMEOUT_CYCLES) <= options.get("message_cycles", 64),
               f"training ended after {result.cycles} cycles, not at the time-out")
    case.check(training.within_clamp(result.codes), f"tap sum past {training.TAP_SUM_LIMIT_MA:.1f} mA")
    case.check(result.codes[model.MAIN] == 15 and not result.signs[model.MAIN], "main left 15")
    return case, result, h, eye


def open_checks(case, result, eye, best):
    case.check(not result.starved, "starved raised")
    case.check(not result.cannot_open, "cannot_open raised")
    case.check(result.eye_open, "the far end's eye-open bit is clear")
    case.check(eye >= EYE_FRACTION * best,
               f"the peak-distortion eye is {eye / best:.2f} of the best code's, under {EYE_FRACTION}")
    case.check(settled(result), f"the codes moved more than {SETTLED_STEPS} LSB from their mean in the window")


def starved_checks(case, result, start_codes):
    case.check(result.starved, "starved not raised")
    case.check(not result.cannot_open, "cannot_open raised")
    case.check(result.signed() == list(start_codes), "the codes are not those before the start")


def run(build_dir):
    failures = 0
    cases = 0

    # Run the unit cases in one simulation
    print("running the unit cases in Icarus", flush=True)
    figures_file = Path(build_dir) / "figures.json"
    if figures_file.exists():
        figures_file.unlink()
    outcome = training.run_cases(build_dir, UNIT_CASES, {"LEODUB_LOGIC_FIGURES": str(figures_file)},
                                 name="cases")
    for name in UNIT_CASES:
        passed = outcome.get(name, False)
        print(f"case {name}: {'pass' if passed else 'FAIL (see cases.log)'}", flush=True)
        cases += 1
        failures += not passed
    figures = json.loads(figures_file.read_text()) if figures_file.exists() else {}

    # Build the channels
    print("computing the tap cursors of the 16 dB and 40 dB channels", flush=True)
    open_cursors = tap_cursors(OPEN_LOSS_DB)
    closed_cursors = tap_cursors(CLOSED_LOSS_DB)
    print(f"40 dB line is {length_for_loss(CLOSED_LOSS_DB):.2f} times the product's", flush=True)
    open_best, closed_best = best_eye(open_cursors), best_eye(closed_cursors)
    nrz_best = best_eye(open_cursors, nrz=True)
    print(f"widest peak-distortion eye over all codes: {1e3 * open_best:.1f} mV at 16 dB, "
          f"{1e3 * closed_best:.1f} mV at 40 dB, {1e3 * nrz_best:.1f} mV in NRZ at 16 dB", flush=True)

    def finish(case):
        nonlocal failures, cases
        cases += 1
        failures += not case.report()

    # Train the 16 dB channel
    print("training the 16 dB channel, duobinary", flush=True)
    case, result, h, eye = trained_case("trainable_16db", open_cursors, build_dir, seed=1)
    open_checks(case, result, eye, open_best)
    case.check(open_best > 0, "no code setting opens the 16 dB channel")
    finish(case)
    trained_codes = np.array(result.signed())
    traces = {"trainable_16db": result}

    # Straddle the precoder's inversion
    print("training with messages that alternate the precoder's polarity", flush=True)
    case, result, h, eye = trained_case("straddled_inversion", open_cursors, build_dir, seed=2,
                                        straddle=True)
    open_checks(case, result, eye, open_best)
    case.check(np.abs(np.array(result.signed()) - trained_codes).max() <= 3,
               "codes differ from the plain run by more than 3 LSB")
    finish(case)

    # Start with h0 well above h1
    print("training from post1 at -10, h0 well above h1", flush=True)
    low = training.response(open_cursors, [0, 15, 10, 0, 0], [0, 0, 1, 0, 0])
    print(f"  start: h0 {1e3 * low[MAIN_INDEX]:.1f} mV, h1 {1e3 * low[MAIN_INDEX + 1]:.1f} mV", flush=True)
    case, result, h, eye = trained_case("h0_above_h1", open_cursors, build_dir, seed=3,
                                        start_codes=[0, 15, 10, 0, 0], start_signs=[0, 0, 1, 0, 0])
    case.check(low[MAIN_INDEX] > 2 * low[MAIN_INDEX + 1], "the start does not have h0 well above h1")
    case.check(abs(h[MAIN_INDEX] - h[MAIN_INDEX + 1]) < 0.1 * h[MAIN_INDEX], "h1 did not reach h0")
    open_checks(case, result, eye, open_best)
    finish(case)
    traces["h0_above_h1"] = result

    # Keep the code traces for the training plot
    write_traces(Path(build_dir) / TRACE_FILE, traces)
    print(f"code traces of {' and '.join(traces)} in {Path(build_dir) / TRACE_FILE}", flush=True)

    # Give up on the 40 dB channel
    print("training the 40 dB channel", flush=True)
    case, result, h, eye = trained_case("closed_40db", closed_cursors, build_dir, seed=4)
    case.check(closed_best <= 0, "a code setting opens the 40 dB channel")
    case.check(not result.starved, "starved raised")
    case.check(result.cannot_open, "cannot_open not raised")
    case.check(not result.eye_open, "the far end's eye-open bit is set")
    case.check(eye <= 0, "the peak-distortion eye is open")
    finish(case)

    # Train in NRZ
    print("training the 16 dB channel, NRZ", flush=True)
    case, result, h, eye = trained_case("nrz", open_cursors, build_dir, seed=5, mode="nrz")
    open_checks(case, result, eye, nrz_best)
    case.check(result.signs[2] == 1 and result.codes[2] > 0, "post1 is not negative in NRZ")
    case.check(abs(h[MAIN_INDEX + 1]) < 0.1 * h[MAIN_INDEX], "h1 is not near zero in NRZ")
    finish(case)

    # Starve the trainer with a back channel at 45 % of the full rate in the reset time-out
    print(f"training the 16 dB channel with a message every {SLOW_MESSAGE_CYCLES} cycles, "
          f"time-out {training.RESET_TIMEOUT}", flush=True)
    start_codes = [0, 15, 3, -4, 0]
    case, result, h, eye = trained_case("slow_channel_short", open_cursors, build_dir, seed=6,
                                        start_codes=[abs(code) for code in start_codes],
                                        start_signs=[int(code < 0) for code in start_codes],
                                        message_cycles=SLOW_MESSAGE_CYCLES, allow_starved=True)
    starved_checks(case, result, start_codes)
    finish(case)

    # Train at 45 % of the full rate in a long enough time-out
    print(f"training the 16 dB channel with a message every {SLOW_MESSAGE_CYCLES} cycles, "
          f"time-out {LONG_TIMEOUT}", flush=True)
    case, result, h, eye = trained_case("slow_channel_long", open_cursors, build_dir, seed=7,
                                        message_cycles=SLOW_MESSAGE_CYCLES, timeout=LONG_TIMEOUT)
    open_checks(case, result, eye, open_best)
    finish(case)

    return failures, cases, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m leodub.logic")
    parser.add_argument("--build", help="folder for the Icarus build, default $SIGNOFF_DIR or a temporary one")
    parser.add_argument("--stream", help="write the reference's message stream to this file and stop")
    options = parser.parse_args(arguments)
    if options.stream:
        print(f"writing {STREAM_MESSAGES} messages of the Python reference to {options.stream}", flush=True)
        final = write_stream(options.stream)
        print(f"the reference ends at {final['codes']}, starved {final['starved']}, "
              f"cannot_open {final['cannot_open']}", flush=True)
        return 0
    folder = options.build or (Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR")
                               else None)
    temporary = folder is None
    # the simulator runs inside the folder, so a relative path would name a folder below it
    folder = Path(tempfile.mkdtemp(prefix="leodub_logic_")) if temporary else Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    try:
        failures, cases, figures = run(folder)
    except (Exception, SystemExit) as error:
        print(f"logic bench could not run: {error}", flush=True)
        return 1
    finally:
        if temporary:
            shutil.rmtree(folder, ignore_errors=True)
    for name in ("unknown_outputs", "latency_word_clocks"):
        if name not in figures:
            print(f"logic bench: the {name} figure was not measured", flush=True)
            return 1
    print(f"logic bench took {cpu_seconds() - start:.1f} CPU s", flush=True)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"latency_word_clocks = {figures['latency_word_clocks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
