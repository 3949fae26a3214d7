# ---------------------------------------------------------------------------
# test_sequencer_bench.py  counts read from the sequencer testbenches
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sequencer  # noqa: E402
from sequencer import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MAIN_MARKER = "sequencer_tb finished"
RESET_MARKER = "sequencer_reset_tb finished"


def text(name):
    return (CASES / name).read_text()


def test_passing_run():
    assert sequencer.parse_count(text("sequencer_tb_pass.log"), "failures", MAIN_MARKER) == 0


def test_failing_run():
    log = text("sequencer_tb_three_failures.log")
    assert sequencer.parse_count(log, "failures", MAIN_MARKER) == 3


def test_reset_run():
    log = text("sequencer_reset_two_unknown.log")
    assert sequencer.parse_count(log, "unknown_outputs", RESET_MARKER) == 2


def test_marker_of_the_other_bench_is_not_enough():
    with pytest.raises(BenchError, match="did not reach"):
        sequencer.parse_count(text("sequencer_tb_pass.log"), "failures", RESET_MARKER)


@pytest.mark.parametrize("name", [
    "sequencer_tb_no_marker.log",
    "sequencer_tb_garbled_count.log",
    "sequencer_tb_two_counts.log",
    "sequencer_tb_no_count.log",
    "sequencer_tb_empty.log",
])
def test_bad_log_fails(name):
    with pytest.raises(BenchError):
        sequencer.parse_count(text(name), "failures", MAIN_MARKER)


def test_benches_name_their_own_sources():
    for name, top, sources, _, marker in sequencer.BENCHES:
        assert f"rtl/{name}.sv" in sources
        assert "rtl/sequencer.sv" in sources
        assert marker == f"{top} finished"
