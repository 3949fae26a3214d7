#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_margin.py  generates loop_margin.png from a stability run
# ---------------------------------------------------------------------------
"""Unity crossings and phase margin of the reset loop along the ramp.

Reads the nominal sweeps that the stability bench leaves in its run folder
(nominal/coarse and nominal/fine) with the bench's own reader.
"""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
from plotting import (PlotInputError, execute, netlist_source, new_figure,  # noqa: E402
                      save, shown_path)
import stability  # noqa: E402
from stability import StabilityError  # noqa: E402

LIMIT_DEG = 55.0


def crossings_along(sweep):
    """[(RST level, crossing frequency, margin)] for every crossing of every step."""
    points = []
    for level, freq, closed in sweep:
        loop = closed / (1 - closed)
        for f_c, margin in stability.unity_crossings(freq, loop):
            points.append((level, f_c, margin))
    return points


def read_run(folder):
    """Coarse and fine nominal sweeps, their crossings and the bench's worst point."""
    if not os.path.isdir(folder):
        raise PlotInputError(f"{folder}: no such run folder")
    try:
        coarse = stability.read_sweep(os.path.join(folder, "nominal", "coarse"))
        fine = stability.read_sweep(os.path.join(folder, "nominal", "fine"))
        worst = stability.refined_margin(coarse, fine)
    except StabilityError as err:
        raise PlotInputError(str(err)) from None
    return crossings_along(coarse), crossings_along(fine), worst


def plot(folder, corner, out_path):
    coarse, fine, (worst_deg, worst_hz, worst_level) = read_run(folder)
    source = netlist_source(folder)
    if not coarse:
        raise PlotInputError(f"{folder}: no unity crossing in the coarse sweep")

    figure, (top, bottom) = new_figure(2, 1, sharex=True)

    # crossing frequencies
    for points, style, label in ((coarse, "o", "40 mV steps"), (fine, "x", "10 mV steps")):
        if not points:
            continue
        level, f_c, margin = np.array(points).T
        top.semilogy(level, f_c / 1e6, style, color="tab:blue", markersize=4, label=label)
        bottom.plot(level, margin, style, color="tab:blue", markersize=4, label=label)

    # worst point and limit
    top.semilogy([worst_level], [worst_hz / 1e6], "s", mfc="none", mec="tab:red", markersize=9)
    bottom.plot([worst_level], [worst_deg], "s", mfc="none", mec="tab:red", markersize=9,
                label=f"worst {worst_deg:.1f} deg at {worst_hz / 1e6:.3g} MHz")
    bottom.axhline(LIMIT_DEG, color="black", linewidth=1.5, linestyle="--",
                   label=f"limit {LIMIT_DEG:g} deg")

    top.set_ylabel("unity crossing (MHz)")
    top.set_title(f"Reset-loop gain along the ramp, nominal M1, {corner}")
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=7.5, loc="best")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("RST level (V), ramp falls to the right")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=7.5, loc="best")
    top.invert_xaxis()

    caption = (f"Stability bench on the {source}, {corner}, quasi-static AC at each RST level, "
               f"crossings at or above 25 kHz. Run folder {shown_path(folder)}.")
    return save(figure, out_path, caption, __file__)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/plots/stability/spec/stability/tt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/plots/loop_margin.png")
    args = parser.parse_args(argv)
    size = plot(args.run, args.corner, args.out)
    print(f"{args.out}: {size} bytes")
    return 0


if __name__ == "__main__":
    execute(main, "loop_margin.py")
