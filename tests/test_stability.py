# ---------------------------------------------------------------------------
# test_stability.py  known answers for the phase-margin reader
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stability  # noqa: E402
from stability import StabilityError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQ = np.logspace(3, 10, 141)


def two_pole(gain, f1, f2, freq=FREQ):
    s = 1j * np.asarray(freq, dtype=float)
    return gain / ((1 + s / f1) * (1 + s / f2))


def two_pole_margin(gain, f1, f2):
    """Exact crossing and margin of two_pole."""
    f_c = 10 ** brentq(lambda u: abs(two_pole(gain, f1, f2, [10 ** u])[0]) - 1, 3, 10,
                       xtol=1e-13)
    return f_c, 180 - math.degrees(math.atan(f_c / f1)) - math.degrees(math.atan(f_c / f2))


# gain 10, pole at 100 kHz, zero at 3 MHz, pair at 10 MHz of Q 6: three crossings
def three_crossings(freq=FREQ):
    s = 1j * np.asarray(freq, dtype=float)
    return (10 / (1 + s / 100e3) * (1 + s / 3e6)
            / (1 + s / (6 * 10e6) + (s / 10e6) ** 2))


def three_crossings_exact():
    fine = np.logspace(3, 10, 70001)
    mag = np.abs(three_crossings(fine))
    found = []
    for k in np.flatnonzero((mag[1:] >= 1) != (mag[:-1] >= 1)):
        u = brentq(lambda x: abs(three_crossings([10 ** x])[0]) - 1,
                   math.log10(fine[k]), math.log10(fine[k + 1]), xtol=1e-13)
        f_c = 10 ** u
        phase = (-math.degrees(math.atan(f_c / 100e3)) + math.degrees(math.atan(f_c / 3e6))
                 - math.degrees(math.atan2(f_c / 60e6, 1 - (f_c / 10e6) ** 2)))
        found.append((f_c, 180 + phase))
    return found


def closed(loop):
    return loop / (1 + loop)


def sweep_of(loops, top=3.3):
    return [(top - 0.01 * k, FREQ, closed(loop)) for k, loop in enumerate(loops)]


UNDER = two_pole(0.5, 1e5, 1e7)
POINTS = [(100.0, 1e5, 1e9), (100.0, 1e6, 3e7), (100.0, 1e5, 3e7)]


# ---------------------------------------------------------------------------
# worst margin
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 0, 2], [1, 2, 0]])
def test_worst_margin_wins_in_any_order(order):
    loops = [two_pole(*POINTS[k]) for k in order] + [UNDER]
    exact = [two_pole_margin(*POINTS[k]) for k in order]
    margins = [m for _, m in exact]
    assert max(margins) - min(margins) > 20
    margin, f_c, level = stability.worst_margin(sweep_of(loops))
    k = int(np.argmin(margins))
    assert abs(margin - margins[k]) < 0.5
    assert abs(f_c / exact[k][0] - 1) < 0.01
    assert abs(level - (3.3 - 0.01 * k)) < 1e-9


def test_three_crossings_at_one_point():
    exact = three_crossings_exact()
    assert len(exact) == 3
    worst = min(m for _, m in exact)
    assert max(m for _, m in exact) - worst > 20
    for loops in ([three_crossings(), two_pole(*POINTS[0]), UNDER],
                  [two_pole(*POINTS[0]), three_crossings(), UNDER]):
        margin, f_c, _ = stability.worst_margin(sweep_of(loops))
        assert abs(margin - worst) < 1.0
        assert abs(f_c / min(exact, key=lambda e: e[1])[0] - 1) < 0.02


def test_sweep_stops_where_gain_stays_under_unity():
    # a point after the loop gain has fallen under unity is not read
    loops = [two_pole(*POINTS[0]), UNDER, two_pole(*POINTS[2])]
    margin, _, _ = stability.worst_margin(sweep_of(loops))
    assert abs(margin - two_pole_margin(*POINTS[0])[1]) < 0.5


def test_crossing_below_25_khz_is_not_read():
    # unity gain at about 10 kHz, under the ramp's own band, ends the sweep
    loops = [two_pole(*POINTS[1]), two_pole(100.0, 100.0, 1e9), two_pole(*POINTS[2])]
    margin, f_c, _ = stability.worst_margin(sweep_of(loops))
    assert f_c > 25e3
    assert abs(margin - two_pole_margin(*POINTS[1])[1]) < 0.5


def test_sweep_that_never_ends_fails():
    with pytest.raises(StabilityError, match="still above unity"):
        stability.worst_margin(sweep_of([two_pole(*p) for p in POINTS]))


def test_sweep_without_crossing_fails():
    with pytest.raises(StabilityError, match="never crossed"):
        stability.worst_margin(sweep_of([UNDER, UNDER]))


# ---------------------------------------------------------------------------
# files written by the sweep
# ---------------------------------------------------------------------------
def write_ac(path, freq, gain):
    lines = [f"{'frequency':<16s}{'gain':<16s}{'gain':<16s}"]
    for f, g in zip(freq, gain):
        lines.append(f"{f: .8e} {g.real: .8e} {g.imag: .8e}")
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, loops, tail="below unity\n"):
    steps = []
    for k, loop in enumerate(loops):
        write_ac(folder / f"ac_{k}", FREQ, closed(loop))
        steps.append(f"step {k} {3.3 - 0.01 * k}\n")
    (folder / "steps.txt").write_text("".join(steps) + tail)


def test_read_sweep(tmp_path):
    loops = [two_pole(*POINTS[1]), two_pole(*POINTS[0]), UNDER]
    write_sweep(tmp_path, loops)
    sweep = stability.read_sweep(tmp_path)
    assert [round(level, 6) for level, _, _ in sweep] == [3.3, 3.29, 3.28]
    margin, _, level = stability.worst_margin(sweep)
    assert abs(margin - two_pole_margin(*POINTS[1])[1]) < 0.5
    assert abs(level - 3.3) < 1e-9


def test_missing_steps(tmp_path):
    with pytest.raises(StabilityError, match="no such file"):
        stability.read_sweep(tmp_path)


def test_missing_ac_file(tmp_path):
    write_sweep(tmp_path, [two_pole(*POINTS[0]), UNDER])
    (tmp_path / "ac_1").unlink()
    with pytest.raises(StabilityError, match="no such file"):
        stability.read_sweep(tmp_path)


@pytest.mark.parametrize("text", ["step 0 3.3\nstep 1 3.2x\n", "step 0 3.3\n1 3.29\n",
                                  "step 0 3.3\nstep 2 3.29\n", ""])
def test_garbled_steps(tmp_path, text):
    write_sweep(tmp_path, [two_pole(*POINTS[0]), UNDER, UNDER])
    (tmp_path / "steps.txt").write_text(text)
    with pytest.raises(StabilityError):
        stability.read_sweep(tmp_path)


@pytest.mark.parametrize("case", ["ac_text_in_number.txt", "ac_ragged_row.txt",
                                  "ac_real_only.txt"])
def test_garbled_ac(tmp_path, case):
    write_sweep(tmp_path, [two_pole(*POINTS[0]), UNDER])
    (tmp_path / "ac_1").write_text((CASES / case).read_text().replace("v(fd)", "gain "))
    with pytest.raises(StabilityError):
        stability.read_sweep(tmp_path)


# ---------------------------------------------------------------------------
# coarse sweep refined around its worst point
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("fine_first", [True, False])
def test_refined_margin_takes_the_lower(fine_first):
    low, high = POINTS[1], POINTS[0]
    assert two_pole_margin(*low)[1] < two_pole_margin(*high)[1] - 20
    coarse_point, fine_point = (high, low) if fine_first else (low, high)
    coarse = sweep_of([two_pole(*coarse_point), UNDER])
    fine = [(3.31, FREQ, closed(two_pole(*fine_point)))]
    margin, f_c, level = stability.refined_margin(coarse, fine)
    assert abs(margin - two_pole_margin(*low)[1]) < 0.5
    assert abs(level - (3.31 if fine_first else 3.3)) < 1e-9


def test_refined_margin_needs_an_ended_coarse_sweep():
    with pytest.raises(StabilityError, match="still above unity"):
        stability.refined_margin(sweep_of([two_pole(*POINTS[0])]), [])


def test_fine_levels_around_the_worst():
    levels = stability.fine_levels(2.06, 3.3)
    assert len(levels) == 2 * stability.FINE_SPAN
    assert min(levels) == pytest.approx(2.06 - 0.03) and max(levels) == pytest.approx(2.09)
    assert 2.06 not in levels
    assert max(stability.fine_levels(3.3, 3.3)) <= 3.3 + 1e-9
