"""Routed logic layout plot"""

import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from klayout import lay
from PIL import Image

from flow import run

BASE = Path("ihp-sg13g2") / "tx_logic" / "base"
LAYERS = run.FLOW_HOME / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
PIXELS = 900


def summary(work):
    """Cell count, area and the five figures of a finished run."""
    reports, logs = work / "reports" / BASE, work / "logs" / BASE
    metrics_path = logs / "6_report.json"
    if not metrics_path.is_file():
        raise run.FlowError(f"{metrics_path} is missing")
    metrics = json.loads(metrics_path.read_text())
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"):
        if key not in metrics:
            raise run.FlowError(f"{metrics_path} has no {key}")
    timing = {corner: run.read_timing(reports / f"7_timing_{corner}.rpt", corner) for corner in run.LIBERTY}
    return {
        "cells": metrics["finish__design__instance__count__stdcell"],
        "area": metrics["finish__design__instance__area__stdcell"],
        "violations": run.read_route(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
        "timing": timing,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=run.WORK)
    parser.add_argument("--out", type=Path, default=run.PROJECT / "doc" / "plots" / "logic_layout.png")
    parser.add_argument("--run", default="make flow", help="name of the run for the title")
    options = parser.parse_args()

    gds = options.work / "results" / BASE / "6_final.gds"
    try:
        if not gds.is_file():
            raise run.FlowError(f"{gds} is missing")
        figures = summary(options.work)
    except (run.FlowError, json.JSONDecodeError) as error:
        print(f"layout plot failed: {error}")
        return 1

    # draw the routed block with the platform's layer colours
    print(f"drawing {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    picture = plt.imread(io.BytesIO(view.get_pixels_with_options(PIXELS, PIXELS).to_png_data()), format="png")

    # title with the run and its figures
    timing = figures["timing"]
    title = (f"tx_logic routed layout (6_final.gds), ORFS on ihp-sg13g2, {options.run}\n"
             f"{figures['cells']} cells, {figures['area']:.0f} um2 of cells, "
             f"{figures['violations']} route violations\n"
             f"slack with 5% derate: setup {timing['slow']['setup']:.3f} / {timing['fast']['setup']:.3f} ns, "
             f"hold {timing['slow']['hold']:.3f} / {timing['fast']['hold']:.3f} ns (slow / fast)")
    figure, axes = plt.subplots(figsize=(7, 7.6), dpi=110)
    axes.imshow(picture, interpolation="none")
    axes.set_axis_off()
    axes.set_title(title, fontsize=8.5)
    figure.tight_layout()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out)

    # Keep the picture small with a palette of 128 colours
    Image.open(options.out).convert("RGB").quantize(colors=128).save(options.out, optimize=True)
    print(f"wrote {options.out} ({options.out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
