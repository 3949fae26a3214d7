# ---------------------------------------------------------------------------
# test_offset_stats.py  known answers for the offset table
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import offset_stats  # noqa: E402
from offset_stats import OffsetRunError  # noqa: E402


def write_runs(root, corner, speed, offsets, b=1.25):
    folder = root / "spec" / "offset"
    for number, offset in enumerate(offsets, 1):
        run = folder / f"{corner}_speed_{speed}_sample_{number}"
        run.mkdir(parents=True)
        # an earlier print is overwritten by the last one, as in a failed measure
        (run / "run.log").write_text(f"reset_offset_mv = 999\nreset_offset_mv = {offset}\n"
                                     f"held_b_v = {b}\n")
    return folder


def test_mean_and_sample_sigma(tmp_path):
    folder = write_runs(tmp_path, "tt", 1, [-40.0, -38.0, -36.0])
    runs = offset_stats.collect(str(folder))
    mean, sigma, low, high, b_mean = offset_stats.statistics(runs[("tt", 1)], 3)
    assert mean == pytest.approx(-38.0)
    assert sigma == pytest.approx(2.0)
    assert (low, high) == (-40.0, -36.0)
    assert b_mean == pytest.approx(1.25)


def test_speeds_are_kept_apart(tmp_path):
    write_runs(tmp_path, "ss_cold", 0, [-50.0, -30.0])
    folder = write_runs(tmp_path, "ss_cold", 1, [-20.0, -20.0])
    runs = offset_stats.collect(str(folder))
    assert offset_stats.statistics(runs[("ss_cold", 0)], 2)[1] == pytest.approx(
        math.sqrt(200.0))
    assert offset_stats.statistics(runs[("ss_cold", 1)], 2)[1] == 0.0


def test_missing_sample_fails(tmp_path):
    folder = write_runs(tmp_path, "tt", 0, [-1.0, -2.0, -3.0])
    runs = offset_stats.collect(str(folder))
    with pytest.raises(OffsetRunError, match="not 1 to 4"):
        offset_stats.statistics(runs[("tt", 0)], 4)


def test_garbled_and_absent_figures_fail(tmp_path):
    folder = write_runs(tmp_path, "tt", 0, ["nan"])
    with pytest.raises(OffsetRunError, match="nan"):
        offset_stats.collect(str(folder))
    run = tmp_path / "other" / "spec" / "offset" / "tt_speed_0_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("held_b_v = 1.2\n")
    with pytest.raises(OffsetRunError, match="no reset_offset_mv"):
        offset_stats.collect(str(run.parent))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(OffsetRunError, match="no such folder"):
        offset_stats.collect(str(tmp_path / "nothing"))
    (tmp_path / "empty").mkdir()
    with pytest.raises(OffsetRunError, match="no sample folders"):
        offset_stats.collect(str(tmp_path / "empty"))
