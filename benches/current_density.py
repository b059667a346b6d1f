"""Current density of the drawn output stage at the clamp"""

import re
import sys
import time
from pathlib import Path

from layout.current_density import DensityError, check_points, read_netlist
from leodub.spice import ROOT, Corner, SimulationError, run

CELL = "out_stage"
GDS = ROOT / "build" / "gds" / "out_stage.gds"
BLOCKS = ["tap_pre", "tap_dac", "bias", "pad_esd"]
NETS = [f"{side}{tap}" for tap in range(5) for side in ("tp", "tm")] + ["padp", "padn", "vcc"]
PADS = ("padp", "padn")
SWING_V = 0.3

# every tap at the clamp, as the tap headroom bench holds it
CLAMP_CODES = [8, 15, 15, 8, 10]

# Four static patterns, so that each quad device and each trunk carries the clamp current in one of them.
PATTERNS = {"sign0_data1": (0, 1), "sign0_data0": (0, 0), "sign1_data1": (1, 1), "sign1_data0": (1, 0)}
OPERATING_FILE = "operating_{}.txt"
FFE_PORTS = ("q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n "
             + " ".join(f"code{tap}_0 code{tap}_1 code{tap}_2 code{tap}_3 sign{tap}" for tap in range(5))
             + " padp padn vcc vdd 0 vbn")


def sensed_ffe(text):
    """The FFE level with a 0 V source in series with each pad pin of the output stage."""
    pattern = re.compile(r"(xout\b[^\n]*(?:\n\+[^\n]*)*?)\bpadp\s+padn\s+vcc\s+vss\s+out_stage\b")
    text, found = pattern.subn(r"\1padp_stage padn_stage vcc vss out_stage", text)
    if found != 1:
        raise SimulationError("spice/ffe.spice has no output stage instance with padp padn vcc vss")
    sense = "vsense_padp padp padp_stage 0\nvsense_padn padn padn_stage 0\n"
    text, found = re.subn(r"^\.ends ffe\b", sense + ".ends ffe", text, flags=re.M)
    if found != 1:
        raise SimulationError("spice/ffe.spice does not end its ffe subcircuit")
    return text


def probes(devices):
    """Vectors of every quad terminal current on the checked nets, and the pad currents into the stage."""
    lines = []
    for instance, model, pins in devices:
        if model == "npn13g2v":
            for pin in ("c", "e"):
                lines.append(f"let i_{instance}_{pin} = @q.xffe.xout.{instance}.qnpn13g2v[i{pin}]")
    for pad in PADS:
        lines.append(f"let pad_{pad} = i(v.xffe.vsense_{pad})")
    return lines


def deck(corner, devices):
    lines = [f"* Output stage current density at {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'build' / 'xschem' / (block + '.spice')}" for block in BLOCKS]
    lines += [sensed_ffe((ROOT / "spice" / "ffe.spice").read_text())]

    # supplies, bias and the far-end termination
    lines += ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Iref 0 iref 100u", "Xbias iref vbn vcc vdd 0 bias",
              "Rload padp padn 100"]

    # data through 50 ohm at collector levels, codes at the clamp
    for tap, code in enumerate(CLAMP_CODES):
        lines += [f"Vd{tap}p src{tap}p 0 {{vcc}}", f"Vd{tap}n src{tap}n 0 {{vcc-{SWING_V}}}",
                  f"Rd{tap}p src{tap}p q{tap + 1}p 50", f"Rd{tap}n src{tap}n q{tap + 1}n 50"]
        lines += [f"Vc{tap}_{bit} code{tap}_{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(4)]
        lines.append(f"Vs{tap} sign{tap} 0 0")
    lines.append(f"xffe {FFE_PORTS} ffe")

    control = [".control", "set num_threads=1"]
    for name, (sign, data) in PATTERNS.items():
        high, low = (corner.vcc, corner.vcc - SWING_V) if data else (corner.vcc - SWING_V, corner.vcc)
        for tap in range(5):
            control += [f"alter @vd{tap}p[dc] = {high:.4f}", f"alter @vd{tap}n[dc] = {low:.4f}",
                        f"alter @vs{tap}[dc] = {corner.vdd if sign else 0:.4f}"]
        control += ["op", f"echo current_density: pattern {name}"]
        control += probes(devices)
        names = [line.split()[1] for line in probes(devices)]
        control += [f"print {name}" for name in names]
    control += ["rusage time", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def operating_points(log, devices):
    """Terminal currents of each pattern from the run's log, the loads' from the pad currents."""
    blocks = {}
    current = None
    for line in Path(log).read_text(errors="replace").splitlines():
        marker = re.match(r"current_density: pattern (\w+)", line.strip())
        if marker:
            current = marker.group(1)
            blocks[current] = {}
            continue
        value = re.match(r"^\s*(i_\w+|pad_\w+)\s*=\s*(\S+)\s*$", line)
        if value and current:
            blocks[current][value.group(1).lower()] = float(value.group(2))
    if sorted(blocks) != sorted(PATTERNS):
        raise SimulationError(f"the run printed the patterns {sorted(blocks)}, not {sorted(PATTERNS)}")

    points = {}
    for name, values in blocks.items():
        expected = [f"i_{instance}_{pin}" for instance, model, _ in devices if model == "npn13g2v"
                    for pin in ("c", "e")] + [f"pad_{pad}" for pad in PADS]
        missing = [key for key in expected if key not in values]
        if missing:
            raise SimulationError(f"pattern {name} lacks {', '.join(missing[:4])}")

        # Each load's pad current is what enters the pad pin less what the collectors on it take.
        lines = [f"{key} = {values[key]:.6e}" for key in expected if key.startswith("i_")]
        for instance, model, pins in devices:
            if model != "rppd":
                continue
            pads = [pin for pin in ("1", "2") if pins[pin] in PADS]
            if len(pads) != 1:
                raise SimulationError(f"{instance} does not end on exactly one pad")
            pad = pins[pads[0]]
            collectors = sum(values[f"i_{other}_c"] for other, kind, nets in devices
                             if kind == "npn13g2v" and nets["c"] == pad)
            load = values[f"pad_{pad}"] - collectors
            other = "1" if pads[0] == "2" else "2"
            lines += [f"i_{instance}_{pads[0]} = {load:.6e}", f"i_{instance}_{other} = {-load:.6e}"]
        points[name] = "\n".join(lines) + "\n"
    return points


def main():
    corner = Corner()
    started = time.process_time()
    devices = read_netlist(corner.netlist, CELL)
    print(f"current_density: {len(devices)} devices in the stage's netlist", flush=True)
    cpu = run(deck(corner, devices), corner.folder, "current_density")

    paths = []
    for name, text in operating_points(corner.folder / "current_density.log", devices).items():
        path = corner.folder / OPERATING_FILE.format(name)
        path.write_text(text)
        paths.append((name, path))
    checked = check_points(GDS, CELL, corner.netlist, [path for _, path in paths], NETS)

    worst = None
    for (name, _), results in zip(paths, checked):
        top = max(results, key=lambda result: result.ratio)
        print(f"current_density: {name}: worst {top.text}, ratio {top.ratio:.3f}", flush=True)
        if worst is None or top.ratio > worst[1].ratio:
            worst = (name, top)
    name, top = worst
    print(f"current_density: worst over the patterns in {name}: {top.text}")
    print(f"current_density_ratio = {top.ratio:.4f}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, DensityError, OSError) as error:
        print(f"current_density: {error}", file=sys.stderr)
        sys.exit(1)
