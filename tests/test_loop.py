# ---------------------------------------------------------------------------
# test_loop.py  loop model against known answers and its budget
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.optimize import brentq

import loop

CORNERS = ("ss_cold", "tt", "ff_hot")


# ---------------------------------------------------------------------------
# crossing reader
# ---------------------------------------------------------------------------
# DC zero at 1 kHz, gain 10, pole at 100 kHz, zero at 3 MHz, pair at 10 MHz (Q 6)
GAIN, F_LOW, F_POLE, F_ZERO, F_PAIR, Q_PAIR = 10.0, 1e3, 100e3, 3e6, 10e6, 6.0


def three_crossings(freq):
    x = np.asarray(freq, dtype=float)
    s = 1j * x
    return (GAIN * (s / F_LOW) / (1 + s / F_LOW) / (1 + s / F_POLE) * (1 + s / F_ZERO)
            / (1 + s / (Q_PAIR * F_PAIR) + (s / F_PAIR) ** 2))


def three_crossings_phase_deg(freq):
    return (90 - math.degrees(math.atan(freq / F_LOW)) - math.degrees(math.atan(freq / F_POLE))
            + math.degrees(math.atan(freq / F_ZERO))
            - math.degrees(math.atan2(freq / (Q_PAIR * F_PAIR), 1 - (freq / F_PAIR) ** 2)))


def exact_crossings():
    fine = np.logspace(0, 10, 100001)
    above = np.abs(three_crossings(fine)) >= 1
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        log_f = brentq(lambda u: abs(three_crossings(10 ** u)) - 1,
                       math.log10(fine[k]), math.log10(fine[k + 1]), xtol=1e-13)
        f_c = 10 ** log_f
        margin = (180 + three_crossings_phase_deg(f_c) + 180) % 360 - 180
        found.append((f_c, margin))
    return found


def test_three_crossings():
    expected = exact_crossings()
    # one crossing near 100 Hz that the reader must skip, three above 25 kHz
    assert len(expected) == 4 and expected[0][0] < 25e3
    expected = expected[1:]
    assert min(m for _, m in expected) < 30 < max(m for _, m in expected)

    freq = np.logspace(0, 10, 1001)
    found = loop.unity_crossings(freq, three_crossings(freq))
    assert len(found) == 3
    for (f_found, m_found), (f_exact, m_exact) in zip(found, expected):
        assert abs(f_found / f_exact - 1) < 0.01
        assert abs(m_found - m_exact) < 1.0

    assert len(loop.unity_crossings(freq, three_crossings(freq), f_min=1.0)) == 4


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(3, 9, 7), np.array([10, 5, np.nan, 1, 0.5, 0.1, 0.01])),
    (np.logspace(3, 9, 7)[::-1], np.array([10, 5, 2, 1, 0.5, 0.1, 0.01])),
    (np.array([1e3, 1e4, 1e4, 1e5]), np.array([10, 2, 1, 0.5])),
    (np.logspace(3, 9, 7), np.array([10, 5, 2])),
])
def test_crossing_reader_rejects(freq, gain):
    with pytest.raises(ValueError):
        loop.unity_crossings(freq, gain.astype(complex))


# ---------------------------------------------------------------------------
# known answers of the covariance model
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("edge_s", [6e-6, 1e-6])
def test_no_loop(edge_s):
    # a loop gain of 1e-3, the OTA output held by its own 1 S load
    model = loop.Loop(gm=1e-3, k_max=1e-3, alpha=0.0)
    assert abs(loop.reduction_db(model, edge_s)) < 0.05


@pytest.mark.parametrize("edge_s", [6e-6, 1e-6])
def test_fast_flat_gain(edge_s):
    # every node of the loop far faster than the freeze, so kT / ((1 + K) C)
    model = loop.Loop(gm=10.0, k_max=10.0, alpha=0.0, gm_follower=1.0, r_k1=1.0)
    assert abs(loop.reduction_db(model, edge_s) - 10 * math.log10(11)) < 0.05


# ---------------------------------------------------------------------------
# budget table (alpine-hush architecture, 4.3 Loop dynamics)
# ---------------------------------------------------------------------------
# figures by corner, a (low, high) pair for a range, corners the table leaves out absent
PLAN = {
    "fixed_4p5": {
        "pm": {c: (28, 31) for c in CORNERS},
        "r6": {c: (5.2, 5.9) for c in CORNERS},
        "r1": {c: (1.4, 1.9) for c in CORNERS},
    },
    "fixed_15": {
        "pm": {c: (5, 13) for c in CORNERS},
        "r6": {"tt": 7.7},
        "r1": {"tt": 2.2},
    },
    "scheduled_500u": {
        "pm": {c: 66 for c in CORNERS},
        "r6": dict(zip(CORNERS, (8.3, 9.0, 9.5))),
        "r1": dict(zip(CORNERS, (1.7, 2.2, 2.7))),
    },
    "scheduled_1m": {
        "pm": {c: 61 for c in CORNERS},
        "r6": dict(zip(CORNERS, (10.1, 10.6, 11.0))),
        "r1": dict(zip(CORNERS, (3.1, 3.9, 4.6))),
    },
}
ENTRIES = [(row, figure, corner, value)
           for row, figures in PLAN.items()
           for figure, corners in figures.items()
           for corner, value in corners.items()]


@pytest.fixture(scope="module")
def table():
    return loop.table()


@pytest.mark.parametrize("row, figure, corner, planned", ENTRIES)
def test_plan_table(table, row, figure, corner, planned):
    low, high = planned if isinstance(planned, tuple) else (planned, planned)
    allowed = 5.0 if figure == "pm" else 1.0
    value = table[row][corner][figure]
    assert low - allowed <= value <= high + allowed, f"{row} {corner} {figure} = {value:.2f}"


# ---------------------------------------------------------------------------
# calibration against the transistors
# ---------------------------------------------------------------------------
# The stability bench read 65.6 degrees at tt on the second cut's schematic.
# Without the OTA's inner pole the model reads about 13 degrees high.
def test_second_cut_phase_margin_near_transistors():
    scaled, _ = loop.at_corner(loop.Loop(**loop.SECOND_CUT), "tt")
    assert abs(loop.worst_phase_margin(scaled)[0] - 65.6) < 5.0


def test_inner_pole_costs_phase_margin():
    point = dict(loop.SECOND_CUT)
    with_pole = loop.worst_phase_margin(loop.Loop(**point))[0]
    point["ota_pole_hz"] = 0.0
    without = loop.worst_phase_margin(loop.Loop(**point))[0]
    assert without - with_pole > 5.0
