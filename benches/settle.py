# ---------------------------------------------------------------------------
# settle.py  column settling, power and reset figures
# ---------------------------------------------------------------------------
"""Reads column.dat written by the column deck in $SIGNOFF_DIR.

Columns (ngspice wrdata, a time column before each vector): col, sel1, hold_a,
rstc_d, vref, fd, i(vdd), i(vddl), rst.
"""

import os
import sys

import numpy as np

NAMES = ("col", "sel", "hold", "rstc", "vref", "fd", "idd", "iddl", "rst")


class ColumnDataError(Exception):
    pass


def read_columns(path):
    if not os.path.isfile(path):
        raise ColumnDataError(f"{path}: no such file")
    try:
        raw = np.loadtxt(path)
    except ValueError as err:
        raise ColumnDataError(f"{path}: not a numeric table ({err})") from err
    if raw.ndim != 2 or raw.shape[0] < 100 or raw.shape[1] != 2 * len(NAMES):
        raise ColumnDataError(f"{path}: expected {2 * len(NAMES)} columns of data, got {raw.shape}")
    time = raw[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise ColumnDataError(f"{path}: time is not rising")
    data = {name: raw[:, 2 * i + 1] for i, name in enumerate(NAMES)}
    data["time"] = time
    return data


def edges(time, signal, level, rising=True):
    above = signal > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    out = []
    for i in flips:
        if above[i + 1] == rising:
            t0, t1 = time[i], time[i + 1]
            v0, v1 = signal[i], signal[i + 1]
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t0)
    return out


def settle_time(time, col, t_start, t_fit0, t_fit1, step):
    """Last entry into a band of 0.1% of the step around the fitted final line."""
    fit = (time >= t_fit0) & (time <= t_fit1)
    if fit.sum() < 10:
        raise ColumnDataError("too few points in the fit window")
    slope, offset = np.polyfit(time[fit], col[fit], 1)
    band = 1e-3 * abs(step)
    window = (time >= t_start) & (time <= t_fit1)
    t = time[window]
    error = np.abs(col[window] - (slope * t + offset))
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return 0.0, slope, band
    i = outside[-1]
    if i + 1 >= len(t):
        return float("inf"), slope, band
    return t[i + 1] - t_start, slope, band


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    d = read_columns(os.path.join(folder, "column.dat"))
    time = d["time"]

    # measured row: the last rise of its SEL line
    sel_rise = edges(time, d["sel"], vdd / 2, rising=True)
    sel_fall = edges(time, d["sel"], vdd / 2, rising=False)
    hold_rise = edges(time, d["hold"], vdd_logic / 2, rising=True)
    hold_fall = edges(time, d["hold"], vdd_logic / 2, rising=False)
    if len(sel_rise) < 2 or not hold_rise or not hold_fall:
        raise ColumnDataError("measured row or clock hold not found")
    t_sel = sel_rise[-1]
    t_end = [t for t in sel_fall if t > t_sel]
    if not t_end:
        raise ColumnDataError("measured row does not end inside the run")
    t_end = t_end[0]
    t_h0, t_h1 = hold_rise[-1], hold_fall[-1]

    # level before the select edge: the dark row's reset level
    before = time < t_sel - 60e-9
    col_before = d["col"][before][-1]
    fit = (time >= t_h1 - 1e-6) & (time <= t_h1)
    col_final = np.mean(d["col"][fit])
    step = col_final - col_before
    settle, droop, band = settle_time(time, d["col"], t_sel, t_h1 - 1e-6, t_h1, step)

    # hard reset of the measured row ends where RSTC falls
    rstc_fall = [t for t in edges(time, d["rstc"], vdd_logic / 2, rising=False) if t > t_sel]
    if not rstc_fall:
        raise ColumnDataError("hard reset of the measured row not found")
    k = np.searchsorted(time, rstc_fall[0])
    vref_distance = d["col"][k] - d["vref"][k]

    # power over the measured row, less the clock hold
    row = (time >= t_sel) & (time <= t_end)
    held = (time >= t_h0) & (time <= t_h1)
    power = -(d["idd"] * vdd + d["iddl"] * vdd_logic)
    energy = np.trapezoid(power[row], time[row]) - np.trapezoid(power[held], time[held])
    duration = (t_end - t_sel) - (t_h1 - t_h0)

    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"power_uw = {energy / duration * 1e6:.2f}")
    print(f"col_step_mv = {step * 1e3:.2f}")
    print(f"band_mv = {band * 1e3:.4f}")
    print(f"droop_mv_per_us = {droop * 1e-3:.4f}")
    print(f"vref_distance_mv = {vref_distance * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ColumnDataError, KeyError) as err:
        print(f"settle.py: {err}", file=sys.stderr)
        sys.exit(1)
