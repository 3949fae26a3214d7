# ---------------------------------------------------------------------------
# test_noise.py  known answers for the noise bench's normalisation and floor
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402
import tracking  # noqa: E402
from noise import NoiseBenchError  # noqa: E402
from tracking import NoiseInputError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
K_BOLTZMANN = 1.380649e-23
TEMP = 300.15
KT = K_BOLTZMANN * TEMP
C_FD = 4.5e-15
WIDE = np.logspace(-3, 11, 281)
VDD = 3.3
N_UT = 0.030


def close(value, expected, rel):
    return abs(value / expected - 1) <= rel


def rc_transfer(r, c, freq=WIDE):
    """FD's voltage per ampere injected into it, through R to ground and C."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return r / (1 + s * r * c)


# ---------------------------------------------------------------------------
# kT/C of the hard reset
# ---------------------------------------------------------------------------
def test_capacitance_from_transimpedance():
    # the bench's source draws current out of FD, so its transimpedance is -z
    for r in (1e9, 1e15):
        z = -rc_transfer(r, C_FD, [1e6])[0]
        assert close(noise.capacitance(1e6, z), C_FD, 1e-3)
    with pytest.raises(NoiseBenchError):
        noise.capacitance(1e6, 0.0)
    with pytest.raises(NoiseBenchError):
        noise.capacitance(1e6, complex(math.nan, 0))


def test_hard_reset_variance():
    # 4.5 fF at 27 C is 0.96 mV rms
    ktc = noise.hard_reset_variance(C_FD, TEMP)
    assert close(math.sqrt(ktc), 0.9596e-3, 1e-3)
    assert close(noise.hard_reset_variance(C_FD / 2, TEMP), 2 * ktc, 1e-12)
    for c_fd, temp in ((0.0, TEMP), (50e-15, TEMP), (C_FD, 0.0), (-C_FD, TEMP)):
        with pytest.raises(NoiseBenchError):
            noise.hard_reset_variance(c_fd, temp)


@pytest.mark.parametrize("edge_s", [6e-6, 1e-6])
def test_rc_node_reads_no_reduction(edge_s):
    # an RC node frozen by a falling edge keeps kT/C, so the bench's
    # normalisation must read 0 dB; kT/C off by two would read 3 dB
    levels = np.arange(0.0, N_UT * math.log(1e6), 0.01)
    times = levels / (VDD / edge_s)
    resistances = 1e5 * np.exp(levels / N_UT)
    s2, tau = [], []
    for r in resistances:
        z = rc_transfer(r, C_FD)
        s2.append(tracking.variance(WIDE, 4 * KT / r * np.abs(z) ** 2))
        tau.append(tracking.slowest_pole(WIDE, z)[0])
    frozen = tracking.track(times, s2, tau)
    c_fd = noise.capacitance(1e6, -rc_transfer(1e15, C_FD, [1e6])[0])
    reduction = tracking.reduction_db(noise.hard_reset_variance(c_fd, TEMP), frozen)
    assert abs(reduction) < 0.05


# ---------------------------------------------------------------------------
# M1's thermal floor
# ---------------------------------------------------------------------------
def test_thermal_floor_of_a_resistor():
    r = 1e8
    z = rc_transfer(r, C_FD)
    floor = tracking.thermal_floor(np.abs(z) ** 2, 1 / r, TEMP)
    assert close(tracking.variance(WIDE, floor), KT / C_FD, 0.01)
    assert close(tracking.thermal_floor(np.abs(z) ** 2, 2 / r, TEMP)[0], 2 * floor[0], 1e-12)


@pytest.mark.parametrize("share", [0.44, 0.60])
def test_floor_lifts_a_low_kit_density(share):
    # the kit's M1 gives 0.44 to 0.60 of 4kT g_ds; the floor restores kT/C
    r = 1e8
    z = rc_transfer(r, C_FD)
    thermal = 4 * KT / r * np.abs(z) ** 2
    other = 0.1 * thermal
    kit = share * thermal
    total = kit + other
    floor = tracking.thermal_floor(np.abs(z) ** 2, 1 / r, TEMP)
    floored = tracking.floor_contribution(total, kit, floor)
    assert close(tracking.variance(WIDE, floored), 1.1 * KT / C_FD, 0.01)
    assert close(tracking.variance(WIDE, total), (share + 0.1) * KT / C_FD, 0.01)


def test_floor_keeps_a_higher_kit_density():
    # flicker noise above the thermal floor at low frequency is kept
    r = 1e8
    z = rc_transfer(r, C_FD)
    floor = tracking.thermal_floor(np.abs(z) ** 2, 1 / r, TEMP)
    kit = floor * (1 + 1e4 / WIDE)
    floored = tracking.floor_contribution(kit, kit, floor)
    assert np.allclose(floored, kit, rtol=1e-12)
    low = tracking.floor_contribution(kit, 0.5 * floor, floor)
    assert np.allclose(low, kit + 0.5 * floor, rtol=1e-12)


def test_floor_rejects_bad_input():
    z = np.abs(rc_transfer(1e8, C_FD)) ** 2
    good = np.ones(len(WIDE))
    with pytest.raises(NoiseInputError):
        tracking.thermal_floor(np.abs(z) ** 2, -1e-8, TEMP)
    with pytest.raises(NoiseInputError):
        tracking.thermal_floor(np.abs(z) ** 2, math.nan, TEMP)
    with pytest.raises(NoiseInputError):
        tracking.thermal_floor(np.abs(z) ** 2, 1e-8, 0.0)
    with pytest.raises(NoiseInputError):
        tracking.floor_contribution(good, good[:-1], good)
    with pytest.raises(NoiseInputError):
        tracking.floor_contribution(good, -good, good)
    with pytest.raises(NoiseInputError):
        tracking.floor_contribution(good, 2 * good, good)
    with pytest.raises(NoiseInputError):
        tracking.floor_contribution(good, good, good * math.nan)


def write_noise_table(path, freq, columns):
    names = ["frequency"] + list(columns)
    lines = [" ".join(f"{name:<16s}" for name in names)]
    for row in np.array([freq] + list(columns.values())).T:
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_gain_from_referred_noise(tmp_path):
    # .noise refers the output to its input source: onoise / inoise = |H|^2
    freq = np.logspace(0, 10, 101)
    gain = np.abs(rc_transfer(1e8, C_FD, freq)) ** 2
    output = 4 * KT / 1e8 * gain
    path = write_noise_table(tmp_path / "noise.txt", freq, {
        "inoise_spectrum": output / gain, "onoise_r1": output, "onoise_spectrum": output})
    read_freq, read_gain = tracking.read_noise_gain(path)
    assert np.allclose(read_freq, freq, rtol=1e-8)
    assert np.allclose(read_gain, gain, rtol=1e-6)


@pytest.mark.parametrize("columns", [
    {"onoise_r1": [1.0, 1.0], "onoise_spectrum": [1.0, 1.0]},
    {"inoise_spectrum": [0.0, 1.0], "onoise_spectrum": [1.0, 1.0]},
    {"inoise_spectrum": [1.0, math.nan], "onoise_spectrum": [1.0, 1.0]},
])
def test_noise_gain_rejects(tmp_path, columns):
    path = write_noise_table(tmp_path / "noise.txt", np.array([1.0, 10.0]),
                             {name: np.array(v) for name, v in columns.items()})
    with pytest.raises(NoiseInputError):
        tracking.read_noise_gain(path)


# ---------------------------------------------------------------------------
# reset transistor in the schematic and in an extraction
# ---------------------------------------------------------------------------
def test_locate_reset_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota INP INN OUT\n.ends\n")
    assert noise.locate_reset(path) == ("xpixel.fd", "xpixel.xm1")
    path.write_text(".subckt loopcore VDD VSS VRD RST\nxpixel VDD VRD COL pixel5t\n"
                    ".ends loopcore\n")
    assert noise.locate_reset(path) == ("xpixel.fd", "xpixel.xm1")


def test_locate_reset_extracted():
    assert noise.locate_reset(CASES / "loopcore_extracted.spice") == ("xpixel_fd", "x2348")


@pytest.mark.parametrize("body", [
    "X1 VRD K1 xpixel_fd VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n",
    "X1 VRD RST a VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n"
    "X2 b RST VRD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n",
])
def test_locate_reset_fails(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt loopcore VDD VSS VRD RST\n" + body + ".ends loopcore\n")
    with pytest.raises(NoiseBenchError):
        noise.locate_reset(path)
    with pytest.raises(NoiseBenchError, match="no such file"):
        noise.locate_reset(tmp_path / "none.spice")


# ---------------------------------------------------------------------------
# files written by the decks
# ---------------------------------------------------------------------------
def test_read_values(tmp_path):
    path = tmp_path / "cap.txt"
    path.write_text("cfd 4.6e-15\nratio 0.0271\n")
    assert noise.read_values(path, ("cfd", "ratio")) == [4.6e-15, 0.0271]


@pytest.mark.parametrize("text, match", [
    ("cfd 4.6e-15\n", "no ratio"),
    ("cfd 4.6e-15\nratio\n", "not a name and a value"),
    ("cfd 4.6e-15\nratio 0.02x\n", "not a number"),
    ("", "no cfd"),
])
def test_garbled_values(tmp_path, text, match):
    path = tmp_path / "cap.txt"
    path.write_text(text)
    with pytest.raises(NoiseBenchError, match=match):
        noise.read_values(path, ("cfd", "ratio"))


def test_missing_values(tmp_path):
    with pytest.raises(NoiseBenchError, match="no such file"):
        noise.read_values(tmp_path / "cap.txt", ("cfd",))


def test_read_steps(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("0 3.3000 1.0e-12 2.5e-4\n1 3.2900 1.1e-12 2.4e-4\n")
    assert noise.read_steps(path) == [(0, 3.3, 1e-12, 2.5e-4), (1, 3.29, 1.1e-12, 2.4e-4)]
    path.write_text("0 3.3000 1.0e-12\n")
    with pytest.raises(NoiseBenchError, match="not a step"):
        noise.read_steps(path)
    path.write_text("0 3.3000 1.0e-12 nope\n")
    with pytest.raises(NoiseBenchError, match="not a step"):
        noise.read_steps(path)
    with pytest.raises(NoiseBenchError, match="no such file"):
        noise.read_steps(tmp_path / "other.txt")
