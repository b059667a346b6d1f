"""Model eye at the searched codes for the stage study"""

import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from leodub import lane, measure, model, spice
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

UNIT = model.UNIT
PRESENT_FINGER_UM = 6.67


def current_scale(netlist):
    """DAC current against the first design's, from the width of the LSB source in the run's netlist."""
    found = re.findall(r"^XMC0 sum gate0 vss vss sg13_lv_nmos w=([\d.]+)u", Path(netlist).read_text(), re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{netlist} holds {len(found)} DAC LSB sources, not one")
    return float(found[0]) / PRESENT_FINGER_UM


def best_placed_height(height_at, phases, shifts):
    """Largest over phases of the smallest height over the main tap's shifts, and the phase that gives it.

    height_at(phase, shift) is the eye with every tap sampled at phase and
    the main tap's response moved later by shift.
    """
    if len(phases) == 0 or len(shifts) == 0:
        raise MeasurementError("no phases or shifts to place the timing window over")
    best = None
    for phase in phases:
        worst = min(height_at(phase, shift) for shift in shifts)
        if best is None or worst > best[0]:
            best = (worst, phase)
    return best


def window_shifts(spread, step=0.5e-12):
    """Shifts from -spread/2 to spread/2, both ends included."""
    if not np.isfinite(spread) or spread < 0:
        raise MeasurementError(f"the spread {spread} is not a time")
    count = max(int(np.ceil(spread / step)), 1)
    return np.linspace(-spread / 2, spread / 2, count + 1)


def searched_figures(corner, figures, scale):
    """Eye height and width at the searched codes with the timing budget on the main tap alone."""
    reference = figures["reference"]
    codes, signs = reference["codes"], reference["signs"]
    time, steps, settled, count = figures["time"], figures["steps"], figures["settled"], figures["count"]

    def cursors_at(phase):
        return lane.fit_cursors(time, steps, settled, phase, count)

    def height_at(phase, shift):
        cursors = cursors_at(phase)
        cursors[model.MAIN] = cursors_at(phase - shift)[model.MAIN]
        return model.worst_sub_eye(model.response(cursors, codes, signs))

    phases, heights = model.eye_versus_phase(cursors_at, codes, signs, reference["phase"])
    height, offset, width = measure.eye_opening(phases, heights, UNIT)
    spread = figures["spread"]
    shifts = window_shifts(spread)
    near = phases[np.abs(phases - offset) <= UNIT / 4]
    timed, placed = best_placed_height(height_at, reference["phase"] + near, shifts)
    centred = heights[np.abs(phases - offset) <= spread / 2].min()

    # voltage budgets at the searched codes; the load current is scaled from the first design's mA
    offset_budget = 2 * lane.load_offset(corner, codes) * scale
    sigmas = [lane.tap_current_sigma(code, multiplier, lane.schematic_sizes(), *dac_state(corner), lane.kit_mismatch())
              if code else 0.0 for code, multiplier in zip(codes, lane.dac_multipliers())]
    dac_loss = lane.dac_budget(cursors_at(placed), codes, signs, sigmas)
    budgets = figures["static_budget"] + offset_budget + dac_loss + figures["noise_budget"]
    return {"codes": model.signed(codes, signs), "pd_height": height, "pd_width": width, "spread": spread,
            "timed": timed, "centred": centred, "offset_budget": offset_budget, "dac_budget": dac_loss,
            "height": timed - budgets, "width": max(width - spread / UNIT, 0.0), "placed": placed - reference["phase"]}


def dac_state(corner):
    """DAC currents and gm/Id from the model bench's own DAC run in this folder."""
    return lane.dac_operating_point(corner.folder / "budgets" / "dac" / "dac.log")


def main():
    started = clock.time()
    try:
        corner = spice.Corner()
        scale = current_scale(corner.netlist)
        print(f"stage study model at {corner.name}, DAC current {scale:.3f} times the first design's", flush=True)
        figures = lane.model_figures(corner)
        lane.print_model(figures, rows=False)
        found = searched_figures(corner, figures, scale)
        np.savez(corner.folder / "study.npz", time=figures["time"], steps=figures["steps"],
                 settled=figures["settled"], phase=figures["reference"]["phase"], count=figures["count"],
                 spread=figures["spread"], codes=found["codes"])
    except (SimulationError, MeasurementError) as problem:
        print(f"stage study model failed: {problem}", file=sys.stderr)
        return 1
    print(f"searched codes {found['codes']}: peak-distortion eye {1e3 * found['pd_height']:.2f} mV, "
          f"{found['pd_width']:.3f} UI; main tap moved over {1e12 * found['spread']:.1f} ps with the window placed "
          f"{1e12 * found['placed']:+.0f} ps from the search phase, {1e3 * found['timed']:.2f} mV (centred on the "
          f"peak with every tap moved, {1e3 * found['centred']:.2f} mV)")
    print(f"searched-code voltage budgets: offset {1e3 * found['offset_budget']:.2f} mV, tail DAC "
          f"{1e3 * found['dac_budget']:.2f} mV, with the static offset and noise of the trained codes")
    print(f"spread_ps = {1e12 * found['spread']:.2f}")
    print(f"searched_pd_mv = {1e3 * found['pd_height']:.2f}")
    print(f"searched_height_mv = {1e3 * found['height']:.2f}")
    print(f"searched_width_ui = {found['width']:.3f}")
    print(f"cpu_s = {spice.spent['cpu']:.0f}")
    print(f"stage study model took {clock.time() - started:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
