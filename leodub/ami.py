"""IBIS-AMI model of the transmit FFE"""

from ctypes import c_double
from pathlib import Path

import numpy as np

from leodub import measure, model, rate
from leodub.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "ami" / "leodub_tx.so"
PARAMETERS = ROOT / "ami" / "leodub_tx.ami"
UNIT = rate.UNIT


def tap_values(codes, signs, delays=None):
    """Signed tap codes by parameter name, as the .ami file names them, and each tap's delay in ps if given."""
    values = dict(zip(model.TAPS, model.signed(codes, signs)))
    if delays is not None:
        if len(delays) != len(model.TAPS) or min(delays) < 0:
            raise MeasurementError(f"tap delays {list(delays)} are not one delay of at least 0 s a tap")
        values.update({f"{name}_delay": round(1e12 * float(delay), 3) for name, delay in zip(model.TAPS, delays)})
    return values


def step_delay(time, step, settled, share=0.5):
    """Time at which a step first reaches a share of its settled level, linearly interpolated.

    The step may have either sign. It must start below the share, so a
    step that is already past it at the first point fails.
    """
    time = np.asarray(time, dtype=float)
    step = np.asarray(step, dtype=float)
    if time.ndim != 1 or time.shape != step.shape or len(time) < 3:
        raise MeasurementError("a step needs matching one-dimensional time and value vectors")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(step)) or not np.isfinite(settled):
        raise MeasurementError("a step holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("a step's time does not increase")
    if settled == 0:
        raise MeasurementError("a step settles at zero, so it has no delay")
    normal = step / settled
    if normal[0] >= share:
        raise MeasurementError(f"the step starts at {normal[0]:.3g} of its settled level, past {share}")
    above = np.nonzero(normal >= share)[0]
    if len(above) == 0:
        raise MeasurementError(f"the step never reaches {share} of its settled level")
    index = above[0]
    part = (share - normal[index - 1]) / (normal[index] - normal[index - 1])
    return float(time[index - 1] + part * (time[index] - time[index - 1]))


def tap_delays(time, steps, settled, reference=model.MAIN):
    """Each tap's delay after its slot against the reference tap, in seconds, at half its settled step.

    steps holds each tap's far-end step already moved back by its k UI, so
    a tap exactly in its slot reads 0 and a tap that lags the reference
    reads a positive delay.
    """
    steps = np.asarray(steps, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if steps.ndim != 2 or steps.shape[0] != len(settled) or not 0 <= reference < len(settled):
        raise MeasurementError("tap steps and settled levels do not match")
    crossings = np.array([step_delay(time, step, level) for step, level in zip(steps, settled)])
    return crossings - crossings[reference]


def parameters(values, path=PARAMETERS):
    """AMI_parameters_in values from the .ami file, with each tap set and range-checked by pyibis-ami."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from traits.api import TraitError

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the AMI parameter file {path} is missing")
    try:
        configurator = AMIParamConfigurator(path.read_text())
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    for name, value in values.items():
        try:
            configurator.set_param_val(["Model_Specific", name], value)
        except (TraitError, ValueError, TypeError) as error:
            raise MeasurementError(f"{path} refuses {name} = {value}: {error}") from error
    return configurator.input_ami_params


def load(library=LIBRARY):
    """The compiled model, bound by pyibis-ami."""
    from pyibisami.ami.model import AMIModel

    library = Path(library)
    if not library.is_file():
        raise MeasurementError(f"the AMI library {library} is missing (make ami builds it)")
    return AMIModel(str(library))


def initialize(values, impulse, sample_interval, library=LIBRARY, bit_time=UNIT):
    """AMI_Init on one impulse response; returns the model, its filtered response and its message.

    values holds root_name and the parameters as AMI_parameters_in
    carries them. A refusal raises MeasurementError with the model's
    message.
    """
    from pyibisami.ami.model import AMIModelInitializer

    impulse = np.asarray(impulse, dtype=float)
    if impulse.ndim != 1 or len(impulse) < 2 or not np.all(np.isfinite(impulse)):
        raise MeasurementError("the impulse response must be a finite vector")
    ami = load(library)

    # pyibis-ami drops AMI_Init's return value, so the call is wrapped to keep it
    status = []
    bound = ami._amiInit
    ami._amiInit = lambda *arguments: status.append(bound(*arguments))
    setup = AMIModelInitializer(dict(values), bit_time=c_double(bit_time), sample_interval=c_double(sample_interval))
    setup.channel_response = impulse
    ami.initialize(setup)
    message = (ami.msg or b"").decode(errors="replace")
    if status != [1]:
        raise MeasurementError(f"AMI_Init refused the set-up: {message or 'no message'}")
    return ami, np.array(ami.initOut[:len(impulse)]), message


def filtered_wave(values, chunks, sample_interval, library=LIBRARY, bit_time=UNIT):
    """AMI_GetWave over the waveform chunks in turn, one call each, after AMI_Init on a unit impulse."""
    samples_per_bit = int(round(bit_time / sample_interval))
    impulse = np.zeros(8 * samples_per_bit)
    impulse[0] = 1.0 / sample_interval
    ami, _, _ = initialize(values, impulse, sample_interval, library, bit_time)
    output = []
    for chunk in chunks:
        chunk = np.asarray(chunk, dtype=float)
        wave, _, _ = ami.getWave(chunk, bits_per_call=max(1, int(np.ceil(len(chunk) / samples_per_bit))))
        if len(wave) != len(chunk):
            raise MeasurementError(f"AMI_GetWave returned {len(wave)} samples for {len(chunk)}")
        output.append(wave)
    return np.concatenate(output)


def filtered_step(time, step, settled, values, library=LIBRARY):
    """Step response of the analog channel after the AMI model, and its settled level.

    step is the main tap's far-end step at full code on a uniform grid
    (zero before the launch). Its derivative goes to AMI_Init as the
    impulse response, and the output is integrated back. The settled level
    is scaled by the model's own DC gain, read from its output.
    """
    time = np.asarray(time, dtype=float)
    step = np.asarray(step, dtype=float)
    if time.ndim != 1 or time.shape != step.shape or len(time) < 8:
        raise MeasurementError("the channel step needs matching time and value vectors")
    interval = time[1] - time[0]
    if not np.allclose(np.diff(time), interval, rtol=1e-6, atol=1e-18):
        raise MeasurementError("the channel step is not on a uniform grid")
    if abs(step[0]) > 1e-6 * abs(settled) or not np.isfinite(settled) or settled == 0:
        raise MeasurementError("the channel step must start from zero and settle to a finite nonzero level")
    impulse = np.diff(step, prepend=0.0) / interval
    _, output, message = initialize(values, impulse, interval, library)
    gain = output.sum() / impulse.sum()
    return np.cumsum(output) * interval, gain * settled, message


def cursors(time, step, settled, phase, count):
    """Symbol cursors of a filtered step at phase + n UI, the tail's remainder in the last one."""
    return model.step_cursors(np.array([step]), [settled], time, phase, count)[0]


def best_phase(time, step, settled, around, count, resolution=1e-12):
    """Phase within half a UI of around with the widest peak-distortion sub-eye of the filtered step."""
    phases = around + measure.scan_phases(UNIT, resolution)
    heights = [model.worst_sub_eye(model.fold_tail(cursors(time, step, settled, phase, count)[None, :],
                                                   count)[0]) for phase in phases]
    return float(phases[int(np.argmax(heights))])


def symbol_samples(response, held, symbols, first, count):
    """Far-end samples of symbols first to first + count - 1 at the FFE's input, from a held level.

    symbols is the stream entering the FFE (the pre tap's drive), held
    the symbol it held before the clocks ran, and response the cursors
    of the filtered step with the main cursor at model.MAIN_INDEX. Sample
    n holds symbol n of the stream at the main cursor, which the main tap
    carries one slot later than the pre tap.
    """
    end = first + count + model.MAIN_INDEX
    if first < 0 or end > len(symbols):
        raise MeasurementError("the symbol stream is too short for the AMI samples")
    return model.samples_from_rest(response, held, np.asarray(symbols)[:end])[first:first + count]
