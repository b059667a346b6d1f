"""Model eye at the searched codes for the stage study"""

import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from leodub import block_runs, model, spice
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

PRESENT_FINGER_UM = 6.67


def current_scale(netlist):
    """DAC current against the first design's, from the width of the LSB source in the run's netlist."""
    found = re.findall(r"^XMC0 sum gate0 vss vss sg13_lv_nmos w=([\d.]+)u", Path(netlist).read_text(), re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{netlist} holds {len(found)} DAC LSB sources, not one")
    return float(found[0]) / PRESENT_FINGER_UM


def main():
    started = clock.time()
    try:
        corner = spice.Corner()
        scale = current_scale(corner.netlist)
        print(f"stage study model at {corner.name}, DAC current {scale:.3f} times the first design's", flush=True)
        figures = block_runs.model_figures(corner)
        block_runs.print_model(figures, rows=False)
        searched = figures["searched"]
        codes = model.signed(searched["codes"], searched["signs"])
        np.savez(corner.folder / "study.npz", time=figures["time"], steps=figures["steps"],
                 settled=figures["settled"], phase=figures["reference"]["phase"], count=figures["count"],
                 spread=figures["spread"], codes=codes)
    except (SimulationError, MeasurementError) as problem:
        print(f"stage study model failed: {problem}", file=sys.stderr)
        return 1
    print(f"spread_ps = {1e12 * figures['spread']:.2f}")
    print(f"searched_pd_mv = {1e3 * searched['pd_height']:.2f}")
    print(f"searched_height_mv = {1e3 * searched['height']:.2f}")
    print(f"searched_width_ui = {searched['width']:.3f}")
    print(f"cpu_s = {spice.spent['cpu']:.0f}")
    print(f"stage study model took {clock.time() - started:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
