#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reset_edge.py  generates reset_edge.png from offset runs
# ---------------------------------------------------------------------------
"""RST, the reset drain, FD and the column line through the second row's reset.

Each run folder holds reset_waves.dat, written by the offset bench with
wr_singlescale and wr_vecnames. FD is xfix.xcore.xpixel.fd in the schematic
and xfix.xcore.xpixel_fd in the extraction.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plotting import (PlotInputError, execute, netlist_source, new_figure,  # noqa: E402
                      runs_command, save, shown_path)

WAVES = "reset_waves.dat"
VECTORS = ("ramp", "vrd", "col", "vref", "b")
FD_NAMES = ("xfix.xcore.xpixel.fd", "xfix.xcore.xpixel_fd")
SPEEDS = {0: "1 us edge", 1: "6 us edge"}
SUPPLIES = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}
READ_BEFORE_END_S = 20e-9
LEAD_S = 0.2e-6
MIN_ROWS = 100

# FD is taken as frozen once it stands this far (about 2 U_T) from the reset
# drain, because M1 has then left its linear region and no longer ties FD to
# the loop. The search starts once RST has left VDD.
FREEZE_SEPARATION_V = 0.05
SETTLE_AFTER_TOP_S = 50e-9


def read_waves(path):
    """{name: array} of one run, FD under the name 'fd'."""
    if not os.path.isfile(path):
        raise PlotInputError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise PlotInputError(f"{path}: empty file")
        if header[0] != "time":
            raise PlotInputError(f"{path}: first column is {header[0]}, not time")
        missing = [name for name in VECTORS if name not in header]
        if missing:
            raise PlotInputError(f"{path}: no column for {', '.join(missing)}")
        fd = [name for name in FD_NAMES if name in header]
        if len(fd) != 1:
            raise PlotInputError(f"{path}: expected one FD column of {', '.join(FD_NAMES)}")
        rows = []
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(header):
                raise PlotInputError(f"{path}: line {number} has {len(words)} fields, "
                                     f"not {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise PlotInputError(f"{path}: line {number} is not numeric") from None
    if len(rows) < MIN_ROWS:
        raise PlotInputError(f"{path}: {len(rows)} rows of data, fewer than {MIN_ROWS}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotInputError(f"{path}: holds a nan or infinite value")

    waves = {"time": table[:, 0]}
    for k, name in enumerate(header[1:], 1):
        if name == "time":
            if not np.array_equal(table[:, k], table[:, 0]):
                raise PlotInputError(f"{path}: column {k + 1} is named time but differs")
            continue
        waves[name] = table[:, k]
    if not np.all(np.diff(waves["time"]) > 0):
        raise PlotInputError(f"{path}: time is not rising")
    waves["fd"] = waves.pop(fd[0])
    return waves


def rising(time, signal, level):
    """Times at which signal rises through level, interpolated."""
    above = signal > level
    out = []
    for i in np.flatnonzero(~above[:-1] & above[1:]):
        t0, t1, v0, v1 = time[i], time[i + 1], signal[i], signal[i + 1]
        out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def events(waves, vdd):
    """Hard reset, end of RST's top, freeze, K2's return and the read of the second row."""
    time, rst, vrd, fd = waves["time"], waves["ramp"], waves["vrd"], waves["fd"]
    resets = rising(time, rst, vdd / 2)
    if not resets:
        raise PlotInputError("no hard reset (RST rising through VDD/2) in the run")
    t_hard = resets[-1]
    t_read = time[-1] - READ_BEFORE_END_S

    # RST leaves its top where it last stood within 20 mV of it
    after = time > t_hard
    rst_top = np.max(rst[after])
    t_top = time[np.flatnonzero(after & (rst > rst_top - 0.02))[-1]]

    # K2 returns the reset drain to VDD after the ramp
    returns = [t for t in rising(time, vrd, vdd - 0.2) if t > t_top]
    if not returns:
        raise PlotInputError("the reset drain never returns to VDD after the ramp")
    t_k2 = returns[0]

    # freeze, the first time FD stands FREEZE_SEPARATION_V from VRD
    span = (time > t_top + SETTLE_AFTER_TOP_S) & (time < t_k2)
    apart = rising(time[span], np.abs(vrd[span] - fd[span]), FREEZE_SEPARATION_V)
    t_freeze = apart[0] if apart else math.nan
    return dict(hard=t_hard, top=t_top, freeze=t_freeze, k2=t_k2, read=t_read)


def run_name(folder):
    """Corner and speed from an offset run folder named as signoff names them."""
    name = os.path.basename(os.path.normpath(folder))
    found = re.match(r"(tt|ss_cold|ff_hot)_speed_([01])(?:\.0)?(?:_|$)", name)
    if not found:
        raise PlotInputError(f"{folder}: not an offset run folder (CORNER_speed_S)")
    return found.group(1), int(found.group(2))


def plot(folders, out_path):
    if not folders:
        raise PlotInputError("no offset run folder given")
    runs = []
    for folder in folders:
        corner, speed = run_name(folder)
        waves = read_waves(os.path.join(folder, WAVES))
        runs.append((folder, corner, speed, waves, events(waves, SUPPLIES[corner]),
                     netlist_source(folder)))
    runs.sort(key=lambda run: run[2])

    figure, axes = new_figure(2, len(runs), sharey="row", squeeze=False)
    for column, (folder, corner, speed, waves, marks, source) in enumerate(runs):
        top, bottom = axes[0][column], axes[1][column]
        shown = waves["time"] >= marks["hard"] - LEAD_S
        t = (waves["time"][shown] - marks["hard"]) * 1e6

        # gate and drain
        top.plot(t, waves["ramp"][shown], color="tab:blue", label="RST")
        top.plot(t, waves["vrd"][shown], color="tab:orange", label="VRD")
        top.set_title(f"{SPEEDS[speed]}, {corner}", fontsize=10)

        # FD and the column line
        bottom.plot(t, waves["fd"][shown], color="tab:red", label="FD")
        bottom.plot(t, waves["col"][shown], color="tab:green", label="COL")
        bottom.plot(t, waves["vref"][shown], color="black", linestyle="--", linewidth=0.8,
                    label="VREF")
        bottom.set_xlabel("time after the hard reset starts (us)")

        for name, colour in (("freeze", "tab:purple"), ("read", "grey")):
            if math.isfinite(marks[name]):
                x = (marks[name] - marks["hard"]) * 1e6
                for ax in (top, bottom):
                    ax.axvline(x, color=colour, linestyle=":", linewidth=1.2)
                top.annotate(name, (x, 0.02), xycoords=("data", "axes fraction"),
                             fontsize=7.5, color=colour, rotation=90, ha="right")
        for ax in (top, bottom):
            ax.grid(True, alpha=0.3)

    axes[0][0].set_ylabel("RST, VRD (V)")
    axes[1][0].set_ylabel("FD, COL (V)")
    axes[0][-1].legend(fontsize=7.5, loc="upper right")
    axes[1][-1].legend(fontsize=7.5, loc="lower right")
    # FD and COL from the end of RST's top, where the hard reset has settled
    levels = np.concatenate([r[3][name][r[3]["time"] > r[4]["top"] + SETTLE_AFTER_TOP_S]
                             for r in runs for name in ("fd", "col", "vref")])
    axes[1][0].set_ylim(levels.min() - 0.02, levels.max() + 0.02)

    sources = sorted({run[5] for run in runs})
    unfrozen = [SPEEDS[run[2]] for run in runs if not math.isfinite(run[4]["freeze"])]
    freeze = (f"The freeze is marked where FD first stands {1e3 * FREEZE_SEPARATION_V:.0f} mV "
              f"from VRD" + (f" (not found at the {', '.join(unfrozen)})" if unfrozen else ""))
    caption = (f"Offset bench on the {' and '.join(sources)}, "
               f"{', '.join(sorted({run[1] for run in runs}))}, second of two rows, "
               f"ramp generator through the level shifters. {freeze}. Run folders "
               + ", ".join(shown_path(run[0]) for run in runs) + ".")
    return save(figure, out_path, caption, __file__)


main = runs_command(__doc__.splitlines()[0], plot, "offset", "doc/plots/reset_edge.png")


if __name__ == "__main__":
    execute(main, "reset_edge.py")
