# ---------------------------------------------------------------------------
# test_model_bench.py  the model bench's readers, worst pick and sweep rows
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import sweep  # noqa: E402
from model import ModelBenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------------------
# worse of the two edges
# ---------------------------------------------------------------------------
def test_worst_error_both_orders():
    # 6 us off by 0.4 dB, 1 us by 0.8 dB, with the model on either side
    assert model.worst_error({"6us": (7.5, 7.1), "1us": (6.0, 5.2)}) == pytest.approx((0.8, "1us"))
    assert model.worst_error({"1us": (6.0, 5.2), "6us": (7.5, 7.1)}) == pytest.approx((0.8, "1us"))
    assert model.worst_error({"6us": (6.3, 7.1), "1us": (5.0, 5.2)}) == pytest.approx((0.8, "6us"))
    assert model.worst_error({"1us": (5.0, 5.2), "6us": (6.3, 7.1)}) == pytest.approx((0.8, "6us"))


def test_worst_error_bad_input():
    with pytest.raises(ModelBenchError):
        model.worst_error({})
    with pytest.raises(ModelBenchError):
        model.worst_error({"6us": (7.5, math.nan), "1us": (6.0, 5.2)})


# ---------------------------------------------------------------------------
# block results
# ---------------------------------------------------------------------------
def test_read_levels():
    rows = model.read_levels(CASES / "model_levels.txt")
    assert [row[0] for row in rows] == [0, 1, 2]
    assert rows[2][2] == pytest.approx(1.2e-11)
    assert rows[1][3] == pytest.approx(6.1495e-8)


@pytest.mark.parametrize("name", ["model_levels_garbled.txt", "model_levels_ragged.txt",
                                  "model_levels_nan.txt", "model_levels_skipped.txt",
                                  "model_levels_absent.txt"])
def test_read_levels_fails(name):
    with pytest.raises(ModelBenchError):
        model.read_levels(CASES / name)


def test_read_loop_without_injection_fails(tmp_path):
    (tmp_path / "levels.txt").write_text((CASES / "model_levels.txt").read_text())
    with pytest.raises(Exception) as caught:
        model.read_loop(str(tmp_path), "fd", 3)
    assert "inject_0" in str(caught.value)
    with pytest.raises(ModelBenchError):
        model.read_loop(str(tmp_path), "fd", 4)


def test_device_areas():
    side, follower, m1 = model.device_areas(str(CASES / "model_netlist.spice"))
    assert side == pytest.approx(2 * 12 * 10 * 2 * 1e-12)
    assert follower == pytest.approx(4 * 0.5 * 1e-12)
    assert m1 == pytest.approx(0.42 * 0.5 * 1e-12)


@pytest.mark.parametrize("name", ["model_netlist_no_follower.spice",
                                  "model_netlist_garbled.spice", "model_netlist_absent.spice"])
def test_device_areas_fails(name):
    with pytest.raises(ModelBenchError):
        model.device_areas(str(CASES / name))


def test_slope_at():
    # RST falls at 0.5 V/us from 3 V after the start of the edge
    time = np.linspace(0, 6e-6, 601)
    ramp = np.where(time < 1e-6, 3.0, 3.0 - 0.5e6 * (time - 1e-6))
    assert model.slope_at(time, ramp, np.array([2.5, 1.5])) == pytest.approx([-0.5e6] * 2,
                                                                             rel=1e-6)


# ---------------------------------------------------------------------------
# sweep rows
# ---------------------------------------------------------------------------
def test_sweep_rows():
    figures = sweep.read_figures(CASES / "model_log.txt")
    rows = sweep.corner_rows("tt", figures, "build/model/tt")
    assert [row[1] for row in rows] == ["1", "2", "3", "4", "6", "10"]
    assert rows[0][2:4] == ["5.989", "5.209"]
    assert rows[1][3] == ""
    assert rows[4][2:4] == ["7.399", "7.128"]


@pytest.mark.parametrize("name", ["model_log_missing.txt", "model_log_garbled.txt",
                                  "model_log_absent.txt"])
def test_sweep_rows_fail(name):
    with pytest.raises(sweep.SweepError):
        sweep.corner_rows("tt", sweep.read_figures(CASES / name), "run")


def test_failed_corner_is_written():
    rows = sweep.failed_rows("ss_cold", "build/model/ss_cold")
    assert len(rows) == 6 and all(row[2] == "failed" for row in rows)
