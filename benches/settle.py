# ---------------------------------------------------------------------------
# settle.py  column settling, power and FD step figures
# ---------------------------------------------------------------------------
"""Reads column.dat, written by the column deck in $SIGNOFF_DIR.

Columns (ngspice wrdata, a time column before each vector) are named in
NAMES, in the deck's order. Every figure here is from the schematic.
"""

import os
import sys

import numpy as np

NAMES = ("col", "sel", "hold", "rstc", "vref", "fd", "tck",
         "idd", "iddl", "icore", "iramp", "ish", "ils", "rst", "b")
BLOCKS = (("core", "icore"), ("ramp", "iramp"), ("sampleholds", "ish"), ("shifters", "ils"))
STEP_TOLERANCE = 0.05
BAND_SHARE = 1e-3
FIT_S = 1e-6
SIGNAL_DELAY_S = 100e-9
READ_MARGIN_S = 30e-9


class ColumnDataError(Exception):
    pass


def read_columns(path):
    if not os.path.isfile(path):
        raise ColumnDataError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise ColumnDataError(f"{path}: empty file")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ColumnDataError(f"{path}: not a numeric table ({err})") from err
    if raw.shape[0] < 100 or raw.shape[1] != 2 * len(NAMES):
        raise ColumnDataError(f"{path}: expected {2 * len(NAMES)} columns of data, "
                              f"got {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise ColumnDataError(f"{path}: holds a nan or infinite value")
    time = raw[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise ColumnDataError(f"{path}: time is not rising")
    data = {name: raw[:, 2 * i + 1] for i, name in enumerate(NAMES)}
    data["time"] = time
    return data


def edges(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, interpolated."""
    above = signal > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    out = []
    for i in flips:
        if above[i + 1] == rising:
            t0, t1 = time[i], time[i + 1]
            v0, v1 = signal[i], signal[i + 1]
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t0)
    return out


def value_at(time, signal, t):
    if not time[0] <= t <= time[-1]:
        raise ColumnDataError(f"{t * 1e6:.3f} us lies outside the run")
    return float(np.interp(t, time, signal))


def settle_time(time, col, t_start, t_fit0, t_fit1, band):
    """Time from t_start to the last entry of col into band around its final line.

    The final line is fitted over [t_fit0, t_fit1]. Returns (settle time, slope).
    """
    if not band > 0:
        raise ColumnDataError(f"band of {band:.3g} V is not positive")
    fit = (time >= t_fit0) & (time <= t_fit1)
    if fit.sum() < 10:
        raise ColumnDataError("too few points in the fit window")
    slope, offset = np.polyfit(time[fit], col[fit], 1)
    window = (time >= t_start) & (time <= t_fit1)
    t = time[window]
    error = np.abs(col[window] - (slope * t + offset)) - band
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return 0.0, slope
    i = outside[-1]
    if i + 1 >= len(t) or t[i + 1] > t_fit0:
        raise ColumnDataError("the column line is still outside the band in the fit window")
    entry = t[i] + error[i] * (t[i + 1] - t[i]) / (error[i] - error[i + 1])
    return entry - t_start, slope


def measure(d, vdd, vdd_logic):
    """Figures of one column run, from the arrays of read_columns."""
    time = d["time"]

    # measured row: the last rise of its SEL line, and the clock hold inside it
    sel_rise = edges(time, d["sel"], vdd / 2, rising=True)
    sel_fall = edges(time, d["sel"], vdd / 2, rising=False)
    hold_rise = edges(time, d["hold"], vdd_logic / 2, rising=True)
    hold_fall = edges(time, d["hold"], vdd_logic / 2, rising=False)
    if len(sel_rise) < 2 or not hold_rise or not hold_fall:
        raise ColumnDataError("measured row or clock hold not found")
    t_sel = sel_rise[-1]
    t_h0, t_h1 = hold_rise[-1], hold_fall[-1]
    if not t_sel < t_h0 < t_h1:
        raise ColumnDataError("the clock hold does not lie inside the measured row")
    t_end = [t for t in sel_fall if t > t_h1]
    if not t_end:
        raise ColumnDataError("measured row does not end inside the run")
    t_end = t_end[0]

    # FD step made by the transfer before the measured row
    tck_rise = [t for t in edges(time, d["tck"], vdd / 2, rising=True) if t < t_sel]
    tck_fall = [t for t in edges(time, d["tck"], vdd / 2, rising=False) if t < t_sel]
    if not tck_rise or not tck_fall or tck_fall[-1] < tck_rise[-1]:
        raise ColumnDataError("charge transfer before the measured row not found")
    fd_dark = value_at(time, d["fd"], tck_rise[-1] - 20e-9)
    fd_signal = value_at(time, d["fd"], tck_fall[-1] + SIGNAL_DELAY_S)
    fd_step = fd_dark - fd_signal

    # follower gain: signal at the end of the hold against the row's reset read
    t_read = t_end - READ_MARGIN_S
    col_held = value_at(time, d["col"], t_h1)
    col_reset = value_at(time, d["col"], t_read)
    fd_held = value_at(time, d["fd"], t_h1)
    fd_reset = value_at(time, d["fd"], t_read)
    if abs(fd_reset - fd_held) < 1e-3:
        raise ColumnDataError("FD does not move between signal and reset, no follower gain")
    gain = (col_reset - col_held) / (fd_reset - fd_held)
    if not 0.3 < gain < 1.2:
        raise ColumnDataError(f"follower gain of {gain:.3f} is not plausible")

    # settling from the dark row's reset level
    band = BAND_SHARE * abs(fd_step) * gain
    settle, droop = settle_time(time, d["col"], t_sel, t_h1 - FIT_S, t_h1, band)
    col_before = value_at(time, d["col"], t_sel - 60e-9)
    col_step = col_held - col_before

    # hard reset of the measured row ends where RSTC falls
    rstc_fall = [t for t in edges(time, d["rstc"], vdd_logic / 2, rising=False) if t > t_h1]
    if not rstc_fall:
        raise ColumnDataError("hard reset of the measured row not found")
    vref_distance = (value_at(time, d["col"], rstc_fall[0])
                     - value_at(time, d["vref"], rstc_fall[0]))

    # power over the measured row, less the clock hold
    row = (time >= t_sel) & (time <= t_end)
    held = (time >= t_h0) & (time <= t_h1)
    duration = (t_end - t_sel) - (t_h1 - t_h0)

    def average(power):
        return (np.trapezoid(power[row], time[row])
                - np.trapezoid(power[held], time[held])) / duration

    total = average(-(d["idd"] * vdd + d["iddl"] * vdd_logic))
    blocks = {name: average(d[key] * vdd) for name, key in BLOCKS}
    logic = average(-d["iddl"] * vdd_logic)
    unaccounted = average(-d["idd"] * vdd) - sum(blocks.values())

    figures = {
        "settle_ns": settle * 1e9,
        "power_uw": total * 1e6,
    }
    for name, value in blocks.items():
        figures[f"power_{name}_uw"] = value * 1e6
    figures["power_logic_uw"] = logic * 1e6
    figures["power_unaccounted_uw"] = unaccounted * 1e6
    figures.update({
        "fd_step_mv": fd_step * 1e3,
        "follower_gain": gain,
        "col_step_mv": col_step * 1e3,
        "band_mv": band * 1e3,
        "droop_mv_per_us": droop * 1e-3,
        "vref_distance_mv": vref_distance * 1e3,
    })
    return figures


def check_step(fd_step_mv, target_mv):
    """The FD step must be the requested one within STEP_TOLERANCE."""
    if not target_mv > 0:
        raise ColumnDataError(f"requested FD step of {target_mv} mV is not positive")
    if abs(fd_step_mv / target_mv - 1) > STEP_TOLERANCE:
        raise ColumnDataError(f"FD step is {fd_step_mv:.1f} mV, not within "
                              f"{100 * STEP_TOLERANCE:.0f} % of {target_mv:.0f} mV")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    target = float(os.environ["SIGNOFF_STEP_MV"])
    figures = measure(read_columns(os.path.join(folder, "column.dat")), vdd, vdd_logic)

    # A run whose FD step misses its target prints no row figure.
    try:
        check_step(figures["fd_step_mv"], target)
    except ColumnDataError:
        for name in ("fd_step_mv", "follower_gain", "col_step_mv"):
            print(f"{name} = {figures[name]:.4f}")
        raise
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ColumnDataError, KeyError, ValueError) as err:
        print(f"settle.py: {err}", file=sys.stderr)
        sys.exit(1)
