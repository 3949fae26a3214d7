# ---------------------------------------------------------------------------
# test_settle.py  known answers for the column bench's measurement
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402
from settle import ColumnDataError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD, VDD_LOGIC = 3.3, 1.8

# column of one measured row, in seconds and volts
T_SEL, T_HOLD0, T_HOLD1, T_RSTC0, T_RSTC1, T_END = 10e-6, 10.6e-6, 12.6e-6, 13.7e-6, 14.7e-6, 18e-6
T_TCK0, T_TCK1 = 6e-6, 7e-6
FD_RESET, FD_NEW_RESET = 1.55, 1.56
VREF = 1.4
GAIN = 0.85
TAU = 50e-9
DELAY = 20e-9
DROOP = -0.5e-3 / 1e-6
CURRENTS = {"icore": 52e-6, "iramp": 5e-6, "ish": 6e-6, "ils": 1e-6}
I_LOGIC = 2e-6


def fd_level(time, step, droop):
    """FD: reset level, lifted by TCK's overlap while TCK is high, then the
    signal drooping by junction leakage, then the measured row's new reset."""
    fd = np.full(len(time), FD_RESET)
    fd[(time > T_TCK0) & (time < T_TCK1)] = FD_RESET + 0.3
    after = time >= T_TCK1
    fd[after] = FD_RESET - step + droop / GAIN * (time[after] - T_TCK1)
    fd[time >= T_RSTC0] = FD_NEW_RESET
    return fd


def column(step, tau=TAU, droop=DROOP):
    """Arrays of one column run with an exponential settle of known time."""
    time = np.arange(0.0, 20e-6, 0.5e-9)
    d = {"time": time}
    d["sel"] = np.where(((time > 1e-6) & (time < 5e-6)) | ((time > T_SEL) & (time < T_END)),
                        VDD, 0.0)
    d["hold"] = np.where((time > T_HOLD0) & (time < T_HOLD1), VDD_LOGIC, 0.0)
    d["rstc"] = np.where((time > T_RSTC0) & (time < T_RSTC1), VDD_LOGIC, 0.0)
    d["tck"] = np.where((time > T_TCK0) & (time < T_TCK1), VDD, 0.0)
    d["vref"] = np.full(len(time), VREF)
    d["fd"] = fd_level(time, step, droop)

    # the column falls from the dark row's reset level onto FD's drooping line
    final = VREF + GAIN * (d["fd"] - FD_RESET)
    run = np.clip(time - T_SEL - DELAY, 0.0, None)
    col = np.where(time < T_SEL + DELAY, VREF, final + (VREF - final) * np.exp(-run / tau))
    col[time >= T_RSTC0] = VREF + GAIN * (FD_NEW_RESET - FD_RESET)
    d["col"] = col

    for name, value in CURRENTS.items():
        d[name] = np.full(len(time), value)
    d["idd"] = np.full(len(time), -sum(CURRENTS.values()))
    d["iddl"] = np.full(len(time), -I_LOGIC)
    d["rst"] = np.zeros(len(time))
    d["b"] = np.full(len(time), 1.3)
    return d


def expected_settle(step, tau=TAU, droop=DROOP):
    """Delay plus tau ln(start error / band), the band from the FD step made."""
    times = np.array([T_TCK1 + settle.SIGNAL_DELAY_S, T_SEL + DELAY])
    fd = fd_level(times, step, droop)
    band = settle.BAND_SHARE * GAIN * (FD_RESET - fd[0])
    start = GAIN * (FD_RESET - fd[1])
    return DELAY + tau * math.log(start / band)


def write_dat(path, d):
    columns = []
    for name in settle.NAMES:
        columns += [d["time"], d[name]]
    np.savetxt(path, np.array(columns).T, fmt="%.12e")
    return path


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("step", [0.1, 0.6])
def test_settle_time(step):
    figures = settle.measure(column(step), VDD, VDD_LOGIC)
    # a band off by two would move the answer by tau ln 2, 35 ns
    assert abs(figures["settle_ns"] - expected_settle(step) * 1e9) < 2.0
    assert abs(figures["fd_step_mv"] - 1e3 * step) < 0.1
    assert abs(figures["follower_gain"] - GAIN) < 1e-4
    assert abs(figures["band_mv"] - 1e3 * settle.BAND_SHARE * step * GAIN) < 1e-3
    held = GAIN * (fd_level(np.array([T_HOLD1]), step, DROOP)[0] - FD_RESET)
    assert abs(figures["col_step_mv"] - 1e3 * held) < 0.01
    assert abs(figures["droop_mv_per_us"] - DROOP * 1e-3) < 1e-6
    assert abs(figures["vref_distance_mv"] - 1e3 * GAIN * (FD_NEW_RESET - FD_RESET)) < 1e-6


def test_settle_scales_with_tau():
    slow = settle.measure(column(0.1, tau=100e-9), VDD, VDD_LOGIC)
    assert abs(slow["settle_ns"] - expected_settle(0.1, tau=100e-9) * 1e9) < 2.0


def test_settle_time_band():
    time = np.linspace(0, 2e-6, 4001)
    col = 1.0 - 0.5 * np.exp(-time / 100e-9)
    for band, expected in ((0.5e-3, 100e-9 * math.log(1000)), (1e-3, 100e-9 * math.log(500))):
        found, slope = settle.settle_time(time, col, 0.0, 1.5e-6, 2e-6, band)
        assert abs(found - expected) < 0.5e-9
        assert abs(slope) < 1.0
    with pytest.raises(ColumnDataError):
        settle.settle_time(time, col, 0.0, 1.5e-6, 2e-6, 0.0)


def test_unsettled_column_fails():
    # a column still moving inside the fit window has no settle time
    with pytest.raises(ColumnDataError, match="still outside"):
        settle.measure(column(0.1, tau=600e-9), VDD, VDD_LOGIC)


def test_power_per_block():
    figures = settle.measure(column(0.1), VDD, VDD_LOGIC)
    total = sum(CURRENTS.values()) * VDD + I_LOGIC * VDD_LOGIC
    assert abs(figures["power_uw"] - total * 1e6) < 1e-6
    assert abs(figures["power_core_uw"] - CURRENTS["icore"] * VDD * 1e6) < 1e-6
    assert abs(figures["power_ramp_uw"] - CURRENTS["iramp"] * VDD * 1e6) < 1e-6
    assert abs(figures["power_sampleholds_uw"] - CURRENTS["ish"] * VDD * 1e6) < 1e-6
    assert abs(figures["power_shifters_uw"] - CURRENTS["ils"] * VDD * 1e6) < 1e-6
    assert abs(figures["power_logic_uw"] - I_LOGIC * VDD_LOGIC * 1e6) < 1e-6
    assert abs(figures["power_unaccounted_uw"]) < 1e-6


def test_power_leaves_out_the_hold():
    d = column(0.1)
    held = (d["time"] > T_HOLD0) & (d["time"] < T_HOLD1)
    d["icore"] = np.where(held, 1e-3, d["icore"])
    d["idd"] = np.where(held, -1e-3, d["idd"])
    figures = settle.measure(d, VDD, VDD_LOGIC)
    assert abs(figures["power_core_uw"] - CURRENTS["icore"] * VDD * 1e6) < 0.5


def test_current_into_the_supply_is_shown():
    # a block that feeds current back into VDD leaves the sum of blocks short
    d = column(0.1)
    d["idd"] = d["idd"] + 0.69e-3
    figures = settle.measure(d, VDD, VDD_LOGIC)
    assert figures["power_unaccounted_uw"] < -2000


# ---------------------------------------------------------------------------
# edges must be the right ones
# ---------------------------------------------------------------------------
def test_swapped_select_edge():
    # with SEL inverted the row starts at its falling edge, and no answer
    # may come out as the settle time
    d = column(0.1)
    d["sel"] = VDD - d["sel"]
    try:
        figures = settle.measure(d, VDD, VDD_LOGIC)
    except ColumnDataError:
        return
    assert abs(figures["settle_ns"] - expected_settle(0.1) * 1e9) > 10


def test_swapped_transfer_edge():
    # FD read inside the TCK pulse gives a step 0.3 V off
    d = column(0.1)
    d["tck"] = VDD - d["tck"]
    try:
        figures = settle.measure(d, VDD, VDD_LOGIC)
    except ColumnDataError:
        return
    assert abs(figures["fd_step_mv"] - 100) > 5


def test_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert settle.edges(time, signal, 1.0, rising=True) == [0.5]
    assert settle.edges(time, signal, 1.0, rising=False) == [2.5]


# ---------------------------------------------------------------------------
# FD step against its target
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("found, target, good", [
    (100.0, 100.0, True), (104.9, 100.0, True), (95.1, 100.0, True),
    (105.5, 100.0, False), (94.0, 100.0, False), (235.0, 100.0, False),
    (600.0, 100.0, False), (571.0, 600.0, True), (560.0, 600.0, False),
])
def test_check_step(found, target, good):
    if good:
        settle.check_step(found, target)
    else:
        with pytest.raises(ColumnDataError):
            settle.check_step(found, target)


# ---------------------------------------------------------------------------
# missing or garbled input
# ---------------------------------------------------------------------------
def test_read_round_trip(tmp_path):
    d = column(0.1)
    read = settle.read_columns(write_dat(tmp_path / "column.dat", d))
    figures = settle.measure(read, VDD, VDD_LOGIC)
    assert abs(figures["settle_ns"] - expected_settle(0.1) * 1e9) < 2.0


@pytest.mark.parametrize("name", ["column_text_in_number.dat", "column_ragged_row.dat",
                                  "column_too_few_columns.dat", "column_empty.dat"])
def test_garbled_files(name):
    with pytest.raises(ColumnDataError):
        settle.read_columns(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(ColumnDataError, match="no such file"):
        settle.read_columns(tmp_path / "column.dat")


def test_time_running_back(tmp_path):
    d = column(0.1)
    d["time"] = d["time"].copy()
    d["time"][500] = d["time"][400]
    with pytest.raises(ColumnDataError, match="not rising"):
        settle.read_columns(write_dat(tmp_path / "column.dat", d))


def test_nan_in_file(tmp_path):
    d = column(0.1)
    d["col"] = d["col"].copy()
    d["col"][700] = math.nan
    with pytest.raises(ColumnDataError, match="nan"):
        settle.read_columns(write_dat(tmp_path / "column.dat", d))


def test_no_measured_row():
    d = column(0.1)
    d["hold"] = np.zeros(len(d["time"]))
    with pytest.raises(ColumnDataError):
        settle.measure(d, VDD, VDD_LOGIC)
