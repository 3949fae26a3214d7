# ---------------------------------------------------------------------------
# test_netlist.py  the netlist reader shared by the model bench and the docs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import netlist  # noqa: E402
from netlist import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_instances_with_comments_and_continuation():
    blocks = netlist.read_subcircuits([str(CASES / "netlist_comments.spice")])
    assert list(blocks) == ["cell"]
    first, second = blocks["cell"]
    assert first.nets == ["a", "g", "b", "vss"]
    assert first.master == "sky130_fd_pr__nfet_g5v0d10v5"
    # the comment's "K = 4" is not read as a parameter, the continuation's m is
    assert first.params == {"w": "4", "l": "2", "m": "3"}
    assert second.params == {"w": "1u", "l": "0.5"}


def test_numbers():
    assert netlist.number("0.42", "here") == 0.42
    assert netlist.number("2u", "here") == pytest.approx(2e-6)
    assert netlist.number("1MEG", "here") == pytest.approx(1e6)
    with pytest.raises(NetlistError, match="not a number"):
        netlist.number("two", "here")


def test_bad_input_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        netlist.read_subcircuits([str(tmp_path / "absent.spice")])
    opening = tmp_path / "opening.spice"
    opening.write_text("+ w=1\n.subckt a x\n.ends\n")
    with pytest.raises(NetlistError, match="continuation"):
        netlist.read_subcircuits([str(opening)])
    nameless = tmp_path / "nameless.spice"
    nameless.write_text(".subckt\n.ends\n")
    with pytest.raises(NetlistError, match="without a name"):
        netlist.read_subcircuits([str(nameless)])
