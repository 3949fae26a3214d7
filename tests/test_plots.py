# ---------------------------------------------------------------------------
# test_plots.py  known answers and bad input for the datasheet plots
# ---------------------------------------------------------------------------
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
sys.path.insert(0, str(ROOT / "benches"))
import column_settle  # noqa: E402
import loop_margin  # noqa: E402
import reduction_vs_edge  # noqa: E402
import reset_edge  # noqa: E402
from plotting import MAX_BYTES, PlotInputError  # noqa: E402
from test_settle import column, expected_settle, write_dat  # noqa: E402
from test_stability import two_pole, two_pole_margin  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED_CELLS = "* The cells of bench\n* loopcore, extracted by the project\n.subckt loopcore A\n.ends\n"


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def check_png(path):
    width, height = png_size(path)
    assert width <= 800 and height <= 500
    assert path.stat().st_size <= MAX_BYTES


# ---------------------------------------------------------------------------
# reduction against edge time
# ---------------------------------------------------------------------------
def test_sweep_known_values():
    sweep = reduction_vs_edge.read_sweep(str(CASES / "plots_sweep.csv"))
    assert sorted(sweep) == ["ff_hot", "ss_cold", "tt"]
    assert sweep["tt"][6.0][:2] == (7.40, 7.13)
    assert sweep["tt"][1.0][:2] == (4.90, 5.21)
    assert sweep["ss_cold"][1.0][:2] == (2.40, 2.76)
    assert sweep["ff_hot"][10.0][:2] == (8.30, None)
    assert sorted(sweep["ss_cold"]) == [1.0, 2.0, 3.0, 4.0, 6.0, 10.0]


@pytest.mark.parametrize("case, message", [
    ("plots_sweep_missing.csv", "no such file"),
    ("plots_sweep_no_ss_cold.csv", "no rows for corner ss_cold"),
    ("plots_sweep_garbled.csv", "line 5: model_db '6.8O' is not a number"),
    ("plots_sweep_short_row.csv", "line 18: 4 fields"),
])
def test_sweep_bad_input_fails(case, message):
    with pytest.raises(PlotInputError, match=message):
        reduction_vs_edge.read_sweep(str(CASES / case))


def test_sweep_plot(tmp_path):
    out = tmp_path / "reduction.png"
    assert reduction_vs_edge.main(["--sweep", str(CASES / "plots_sweep.csv"),
                                   "--out", str(out)]) == 0
    check_png(out)


def test_sweep_missing_file_makes_no_plot(tmp_path):
    out = tmp_path / "reduction.png"
    with pytest.raises(PlotInputError):
        reduction_vs_edge.main(["--sweep", str(tmp_path / "sweep.csv"), "--out", str(out)])
    assert not out.exists()


# ---------------------------------------------------------------------------
# loop margin along the ramp
# ---------------------------------------------------------------------------
def test_crossings_known_margin():
    points = [(100.0, 1e5, 1e9), (100.0, 1e6, 3e7)]
    freq = np.logspace(3, 10, 141)
    sweep = [(3.3 - 0.04 * k, freq, loop / (1 + loop))
             for k, loop in enumerate(two_pole(*p) for p in points)]
    found = loop_margin.crossings_along(sweep)
    assert len(found) == 2
    for (level, f_c, margin), p, k in zip(found, points, range(2)):
        exact_f, exact_margin = two_pole_margin(*p)
        assert abs(level - (3.3 - 0.04 * k)) < 1e-12
        assert abs(f_c / exact_f - 1) < 0.01
        assert abs(margin - exact_margin) < 0.5


def write_sweep(folder, loops, top):
    """Steps and AC tables as the stability bench writes them."""
    folder.mkdir(parents=True)
    freq = np.logspace(3, 10, 141)
    lines = []
    for k, loop in enumerate(loops):
        gain = loop / (1 + loop)
        table = np.column_stack([freq, gain.real, gain.imag])
        np.savetxt(folder / f"ac_{k}", table, fmt="%.10e",
                   header=" frequency gain gain", comments="")
        lines.append(f"step {k} {top - 0.04 * k:.4f}\n")
    (folder / "steps.txt").write_text("".join(lines))


def test_loop_margin_plot(tmp_path):
    points = [(100.0, 1e5, 1e9), (100.0, 1e6, 3e7)]
    loops = [two_pole(*p) for p in points] + [two_pole(0.5, 1e5, 1e7)]
    run = tmp_path / "tt"
    write_sweep(run / "nominal" / "coarse", loops, 3.3)
    write_sweep(run / "nominal" / "fine", loops[1:2], 3.26)
    (run / "cells.spice").write_text(EXTRACTED_CELLS)
    coarse, fine, (worst, f_c, level) = loop_margin.read_run(str(run))
    exact = [two_pole_margin(*p) for p in points]
    assert len(coarse) == 2 and len(fine) == 1
    assert abs(worst - exact[1][1]) < 0.5 and abs(worst - exact[0][1]) > 20
    assert abs(f_c / exact[1][0] - 1) < 0.01
    assert abs(level - 3.26) < 1e-9
    out = tmp_path / "margin.png"
    assert loop_margin.main(["--run", str(run), "--out", str(out)]) == 0
    check_png(out)


def test_loop_margin_missing_run_fails(tmp_path):
    with pytest.raises(PlotInputError, match="no such run folder"):
        loop_margin.read_run(str(tmp_path / "tt"))
    (tmp_path / "tt" / "nominal" / "coarse").mkdir(parents=True)
    with pytest.raises(PlotInputError, match="steps.txt: no such file"):
        loop_margin.read_run(str(tmp_path / "tt"))


# ---------------------------------------------------------------------------
# column settling
# ---------------------------------------------------------------------------
def column_run(tmp_path, step, name):
    folder = tmp_path / name
    folder.mkdir()
    d = {key: value[::4] for key, value in column(step).items()}
    write_dat(folder / "column.dat", d)
    (folder / "cells.spice").write_text(EXTRACTED_CELLS)
    return folder


def test_run_names():
    assert column_settle.run_name("x/tt_speed_0.0_step_mv_600.0") == ("tt", 0, 600)
    assert column_settle.run_name("ss_cold_speed_1_step_mv_100/") == ("ss_cold", 1, 100)
    with pytest.raises(PlotInputError):
        column_settle.run_name("tt_speed_0.0")


@pytest.mark.parametrize("step", [0.1, 0.6])
def test_settling_known_answer(tmp_path, step):
    folder = column_run(tmp_path, step, f"tt_speed_0_step_mv_{round(step * 1000)}")
    run = column_settle.settling(str(folder))
    # a band off by two moves the answer by tau ln 2, 35 ns
    assert abs(run["settle_s"] - expected_settle(step)) < 3e-9
    assert abs(run["band"] - 1e-3 * step * 0.85) < 1e-6
    assert run["source"] == "extracted loop core"
    # the column line falls, so it starts above its final level
    assert run["error"][np.searchsorted(run["time"], 30e-9)] / run["band"] > 10


def test_settle_plot(tmp_path):
    folders = [str(column_run(tmp_path, s, f"tt_speed_0_step_mv_{n}"))
               for s, n in ((0.1, 100), (0.6, 600))]
    out = tmp_path / "settle.png"
    assert column_settle.main(folders + ["--out", str(out)]) == 0
    check_png(out)


def test_settling_bad_input_fails(tmp_path):
    folder = tmp_path / "tt_speed_0_step_mv_100"
    folder.mkdir()
    with pytest.raises(PlotInputError, match="no such file"):
        column_settle.settling(str(folder))
    shutil.copy(CASES / "column_ragged_row.dat", folder / "column.dat")
    with pytest.raises(PlotInputError):
        column_settle.settling(str(folder))


def test_settling_wrong_step_fails(tmp_path):
    folder = column_run(tmp_path, 0.1, "tt_speed_0_step_mv_600")
    with pytest.raises(PlotInputError, match="not within"):
        column_settle.settling(str(folder))


# ---------------------------------------------------------------------------
# reset edge
# ---------------------------------------------------------------------------
VDD = 3.3
T_HARD, T_RAMP, T_FREEZE, T_K2, T_END = 5e-6, 6e-6, 6.6e-6, 7.3e-6, 8.7e-6


def reset_waves(path, fd_name="xfix.xcore.xpixel_fd"):
    """Second row of a reset: RST up at T_HARD, ramp from T_RAMP, FD on VRD
    until T_FREEZE, then VRD running up at 2 V/us, back at VDD from T_K2."""
    time = np.arange(0.0, T_END + 1e-12, 10e-9)
    rst = np.where(time < T_HARD, 0.0, VDD)
    falling = time >= T_RAMP
    rst[falling] = np.maximum(VDD - 3.0e6 * (time[falling] - T_RAMP), 0.0)
    vrd = np.full(len(time), VDD)
    vrd[(time >= T_HARD) & (time < T_K2)] = 1.55
    running = (time >= T_FREEZE) & (time < T_K2)
    vrd[running] = 1.55 + 2e6 * (time[running] - T_FREEZE)
    fd = np.where(time < T_HARD, 1.2, 1.55)
    col = fd - 0.15
    vref = np.full(len(time), 1.4)
    b = np.full(len(time), 1.5)
    names = ["time", "b", "col", "ramp", "time", fd_name, "vrd", "vref"]
    table = np.column_stack([time, b, col, rst, time, fd, vrd, vref])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, table, fmt="%.8e", header=header, comments="")
    return path


def test_reset_events_known_answer(tmp_path):
    waves = reset_edge.read_waves(str(reset_waves(tmp_path / "reset_waves.dat")))
    marks = reset_edge.events(waves, VDD)
    assert abs(marks["hard"] - T_HARD) < 10e-9
    assert abs(marks["top"] - T_RAMP) < 20e-9
    # FD stands 50 mV from VRD 25 ns after the freeze
    assert abs(marks["freeze"] - (T_FREEZE + 25e-9)) < 2e-9
    assert abs(marks["k2"] - T_K2) < 10e-9
    assert abs(marks["read"] - (T_END - 20e-9)) < 1e-12


def test_reset_waves_schematic_name(tmp_path):
    path = reset_waves(tmp_path / "reset_waves.dat", fd_name="xfix.xcore.xpixel.fd")
    assert abs(reset_edge.read_waves(str(path))["fd"][-1] - 1.55) < 1e-9


@pytest.mark.parametrize("case, message", [
    ("plots_waves_missing.dat", "no such file"),
    ("plots_waves_no_fd.dat", "expected one FD column"),
    ("plots_waves_ragged.dat", "line 3 has 6 fields"),
    ("plots_waves_text.dat", "line 2 is not numeric"),
    ("plots_waves_short.dat", "fewer than 100"),
])
def test_reset_waves_bad_input_fails(case, message):
    with pytest.raises(PlotInputError, match=message):
        reset_edge.read_waves(str(CASES / case))


def test_reset_plot(tmp_path):
    folders = []
    for speed in (0, 1):
        folder = tmp_path / f"tt_speed_{speed}.0"
        folder.mkdir()
        reset_waves(folder / "reset_waves.dat")
        (folder / "cells.spice").write_text(EXTRACTED_CELLS)
        folders.append(str(folder))
    out = tmp_path / "reset.png"
    assert reset_edge.main(folders + ["--out", str(out)]) == 0
    check_png(out)
    with pytest.raises(PlotInputError, match="not an offset run folder"):
        reset_edge.run_name(str(tmp_path / "speed_0"))


def test_unknown_netlist_fails(tmp_path):
    folder = tmp_path / "tt_speed_0.0"
    folder.mkdir()
    reset_waves(folder / "reset_waves.dat")
    with pytest.raises(PlotInputError, match="cells.spice: no such file"):
        reset_edge.main([str(folder), "--out", str(tmp_path / "reset.png")])
