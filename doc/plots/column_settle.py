#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# column_settle.py  generates column_settle.png from column runs
# ---------------------------------------------------------------------------
"""Column line after SEL for the FD steps of the whole-column bench.

Each run folder holds the column.dat of one run. The settle time, band and
final line are those of the bench's own measurement.
"""

import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
from plotting import (PlotInputError, execute, netlist_source, new_figure,  # noqa: E402
                      runs_command, save, shown_path)
import settle  # noqa: E402
from settle import ColumnDataError  # noqa: E402

# supplies of each corner, VDD and VDD_LOGIC
SUPPLIES = {"tt": (3.3, 1.8), "ss_cold": (3.0, 1.62), "ff_hot": (3.6, 1.98)}
SPEEDS = {0: "1 us edge", 1: "6 us edge"}
SHOWN_S = 1.2e-6
ZOOM_BANDS = 8


def run_name(folder):
    """Corner, speed and FD step from a run folder named as signoff names them."""
    name = os.path.basename(os.path.normpath(folder))
    found = re.fullmatch(r"(\w+?)_speed_([01])(?:\.0)?_step_mv_(\d+)(?:\.0)?", name)
    if not found:
        raise PlotInputError(f"{folder}: not a column run folder (CORNER_speed_S_step_mv_N)")
    corner, speed, step_mv = found.group(1), int(found.group(2)), int(found.group(3))
    if corner not in SUPPLIES:
        raise PlotInputError(f"{folder}: unknown corner {corner}")
    return corner, speed, step_mv


def settling(folder):
    """Time from SEL, column line, its final line, band and settle time of one run."""
    corner, speed, step_mv = run_name(folder)
    vdd, vdd_logic = SUPPLIES[corner]
    try:
        d = settle.read_columns(os.path.join(folder, "column.dat"))
        figures = settle.measure(d, vdd, vdd_logic)
        settle.check_step(figures["fd_step_mv"], step_mv)
    except ColumnDataError as err:
        raise PlotInputError(str(err)) from None

    time, col = d["time"], d["col"]
    t_sel = settle.edges(time, d["sel"], vdd / 2, rising=True)[-1]
    t_hold = settle.edges(time, d["hold"], vdd_logic / 2, rising=False)[-1]
    band = figures["band_mv"] * 1e-3

    # final line as the bench fits it, its offset taken from the bench's slope
    t_fit0 = t_hold - settle.FIT_S
    try:
        settle_s, slope = settle.settle_time(time, col, t_sel, t_fit0, t_hold, band)
    except ColumnDataError as err:
        raise PlotInputError(str(err)) from None
    fit = (time >= t_fit0) & (time <= t_hold)
    offset = np.mean(col[fit] - slope * time[fit])
    if abs(settle_s * 1e9 - figures["settle_ns"]) > 0.01:
        raise PlotInputError(f"{folder}: settle time {settle_s * 1e9:.2f} ns does not "
                             f"repeat the bench's {figures['settle_ns']:.2f} ns")

    shown = (time >= t_sel - 0.1e-6) & (time <= t_sel + SHOWN_S)
    return dict(corner=corner, speed=speed, step_mv=step_mv, figures=figures,
                time=time[shown] - t_sel, col=col[shown],
                error=col[shown] - (slope * time[shown] + offset),
                band=band, settle_s=settle_s, source=netlist_source(folder))


def plot(folders, out_path):
    runs = [settling(folder) for folder in folders]
    if not runs:
        raise PlotInputError("no column run folder given")
    figure, axes = new_figure(2, 1, sharex=True)
    colours = ("tab:blue", "tab:red", "tab:green", "tab:purple")

    # column line
    for run, colour in zip(runs, colours):
        label = f"{run['step_mv']} mV FD step, {SPEEDS[run['speed']]}"
        axes[0].plot(run["time"] * 1e9, run["col"], color=colour, label=label)
    axes[0].set_ylabel("column line (V)")
    axes[0].set_title("Column line after SEL, whole column with the sequencer")
    axes[0].grid(True, alpha=0.3)
    axes[0].legend(fontsize=7.5)

    # distance from the final line, in bands
    for run, colour in zip(runs, colours):
        settle_ns = run["settle_s"] * 1e9
        axes[1].plot(run["time"] * 1e9, run["error"] / run["band"], color=colour,
                     label=f"{run['step_mv']} mV: band {run['band'] * 1e3:.3f} mV, "
                           f"settled in {settle_ns:.1f} ns")
        axes[1].axvline(settle_ns, color=colour, linestyle=":", linewidth=1.2)
    axes[1].axhspan(-1, 1, color="grey", alpha=0.25, label="0.1 % band")
    axes[1].set_ylim(-ZOOM_BANDS, ZOOM_BANDS)
    axes[1].set_ylabel("from final level (bands)")
    axes[1].set_xlabel("time after SEL rises (ns)")
    axes[1].grid(True, alpha=0.3)
    axes[1].legend(fontsize=7.5, loc="upper right")

    corners = sorted({run["corner"] for run in runs})
    sources = sorted({run["source"] for run in runs})
    caption = (f"Column bench on the {' and '.join(sources)}, {', '.join(corners)}. "
               f"Band 0.1 % of the FD step times the follower gain. Run folders "
               + ", ".join(shown_path(folder) for folder in folders) + ".")
    return save(figure, out_path, caption, __file__)


main = runs_command(__doc__.splitlines()[0], plot, "column", "doc/plots/column_settle.png")


if __name__ == "__main__":
    execute(main, "column_settle.py")
