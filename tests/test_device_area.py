# ---------------------------------------------------------------------------
# test_device_area.py  known answers for the device-area table
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import device_area  # noqa: E402
from device_area import AreaError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def area(name, *files):
    blocks = device_area.read_subcircuits([str(CASES / f) for f in files])
    return device_area.block_area(blocks, name)


def test_leaf_area():
    leaf = area("leaf", "area_small.spice")
    assert leaf["transistor"] == pytest.approx(6.0)
    assert leaf["resistor"] == pytest.approx(7.0)
    assert leaf["capacitor"] == 0.0


def test_top_counts_each_copy_of_its_children():
    # 100 um2 of MIM, 2 um2 of PMOS, and two leaves of 6 + 7 um2
    top = area("top", "area_small.spice")
    assert top["capacitor"] == pytest.approx(100.0)
    assert top["transistor"] == pytest.approx(2.0 + 12.0)
    assert top["resistor"] == pytest.approx(14.0)


def test_units_are_read():
    assert device_area.number("0.5", "here") == 0.5
    assert device_area.number("2u", "here") == pytest.approx(2e-6)
    assert device_area.number("1meg", "here") == pytest.approx(1e6)


def test_garbled_width_fails():
    with pytest.raises(AreaError, match="not a number"):
        area("bad", "area_garbled.spice")


def test_missing_length_fails():
    with pytest.raises(AreaError, match="no w or l"):
        area("short", "area_no_length.spice")


def test_missing_block_and_file_fail():
    with pytest.raises(AreaError, match="no subcircuit"):
        area("nothing", "area_small.spice")
    with pytest.raises(AreaError, match="no such file"):
        area("top", "area_missing.spice")


def test_unknown_kit_device_fails():
    with pytest.raises(AreaError, match="no area rule"):
        device_area.kind_of("sky130_fd_pr__diode_pw2nd_05v5")
