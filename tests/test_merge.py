# ---------------------------------------------------------------------------
# test_merge.py  tests of the finger merge for extracted netlists
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import NetlistError, merge  # noqa: E402


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_known_netlist_merges_to_m():
    merged, before, after = merge((CASES / "merge_small.spice").read_text())
    assert (before, after) == (5, 2)
    mos, cap = devices(merged)
    values = params(mos)
    assert mos[1:5] == ["A", "G", "B", "VSS"]
    assert values["m"] == "3" and values["mult"] == "3"
    assert float(values["as"]) == pytest.approx(0.08)
    assert float(values["ad"]) == pytest.approx(0.06)
    assert params(cap)["m"] == "2" and "mult" not in params(cap)
    assert "C0 A B 1.5e-15" in merged and "C1 G VSS 2f" in merged


def test_swapped_fingers_merge_in_either_order():
    text = (CASES / "merge_small.spice").read_text()
    lines = text.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    merged, _, after = merge("\n".join(lines))
    assert after == 2
    assert params(devices(merged)[0])["m"] == "3"


def test_unequal_sizes_or_nets_stay_apart():
    merged, before, after = merge((CASES / "merge_unequal.spice").read_text())
    assert before == after == 6
    assert all("m" not in params(fields) for fields in devices(merged))


def test_unequal_devices_stay_apart_in_reverse_order():
    lines = (CASES / "merge_unequal.spice").read_text().splitlines()
    body = lines[2:-1][::-1]
    _, before, after = merge("\n".join(lines[:2] + body + lines[-1:]))
    assert before == after == 6


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        merge((CASES / "merge_garbled.spice").read_text())


@pytest.mark.parametrize("text", ["", "* only a comment\n",
                                  ".subckt a A\nX0 A A A A nfet w=1 l=1\n",
                                  ".subckt a A\nC0 A 1f\n.ends a\n",
                                  ".subckt a A B\nX0 A B VSS VSS nfet w=x l=1\n.ends a\n",
                                  ".subckt a A\nQ0 A A A npn\n.ends a\n"])
def test_broken_input_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
