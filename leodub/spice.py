"""ngspice runs for the lane and model"""

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
LEVELS = ["mux2", "tree8", "ff_chain", "div_chain", "cmos_branch", "ffe", "tx_core"]


class SimulationError(RuntimeError):
    pass


# CPU seconds of every ngspice run in this process, for the bench's cpu_s
spent = {"cpu": 0.0}


class Corner:
    """The sign-off corner this run belongs to, from the environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset "
                                  "(use 'signoff sim signoff/leodub.toml BENCH --corner tt')")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.res = resistor_corner(self.header.read_text())


def resistor_corner(header):
    """The kit's resistor corner (typ, wcs or bcs) that a run header loads."""
    found = re.findall(r"cornerRES\.lib\s+res_(\w+)", header)
    if len(found) != 1:
        raise SimulationError(f"the run header loads {len(found)} resistor corners, not one")
    return found[0]


def preamble(corner, levels=()):
    """Deck lines that load the corner's models, the cells and the hand-written levels."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    for level in levels:
        lines.append(f".include {ROOT / 'spice' / (level + '.spice')}")
    return lines


def run(deck_text, folder, name):
    """Run one ngspice deck in batch mode, one thread; returns its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not KIT_SPICEINIT.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing: {KIT_SPICEINIT}")
    shutil.copy(KIT_SPICEINIT, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=environment)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    spent["cpu"] += cpu
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"^\s*error|fatal|timestep too small|simulation interrupted|"
                             r"could not find|unknown subckt|no such vector|aborted", line, re.I)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"ngspice run {name} failed ({detail}), see {log}")
    print(f"{name}: ngspice took {cpu:.1f} CPU s", flush=True)
    return cpu


def read_table(path, names):
    """Vectors written by 'wrdata' (time and value column pairs) as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"simulation output {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")

    # drop the repeated time points that ngspice writes at source breakpoints
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path} has time running backwards")
    data = data[np.append(step > 0, True)]
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def pwl(times, values):
    """A PWL source body from matching time and value lists."""
    points = " ".join(f"{time:.6e} {value:.6g}" for time, value in zip(times, values))
    return f"PWL({points})"


def bit_pwl(bits, start, period, edge, low, high):
    """PWL of a bit stream, each bit held one period after start, with linear edges."""
    times = [0.0]
    values = [high if bits[0] else low]
    level = values[0]
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            moment = start + index * period
            times += [moment - edge / 2, moment + edge / 2]
            values += [level, target]
            level = target
    return pwl(times, values)
