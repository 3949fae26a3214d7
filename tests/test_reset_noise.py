# ---------------------------------------------------------------------------
# test_reset_noise.py  known answers for the reset-noise model
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import reset_noise
from reset_noise import Level, ModelInputError

TEMP = 300.15
KT = reset_noise.K_BOLTZMANN * TEMP
C_FD = 5e-15
GAIN = 8.0
W0 = 6e6
SLOPE = -0.06e6
N = 2.0


def close(value, expected, rel):
    return abs(value / expected - 1) <= rel


def frozen(gain=GAIN, w0=W0, c_fd=C_FD, slope=SLOPE, n=N):
    r = reset_noise.freeze_resistance(gain, c_fd, slope, n, TEMP)
    return reset_noise.m1_variance(gain, w0, r, c_fd, TEMP)


def exponential_edge(levels, gain=GAIN, c_fd=C_FD, r_top=1e6, n=N):
    """Levels of an M1 whose resistance grows as exp(-V / n U_T) under a flat loop gain."""
    n_ut = n * reset_noise.thermal_voltage(TEMP)
    points = []
    for level in levels:
        r = r_top * math.exp((levels[0] - level) / n_ut)
        points.append(Level(level=level, resistance=r, c_fd=c_fd, gain=gain, bandwidth=W0,
                            closed_loop=(1 + gain) / (r * c_fd), dc_gain=gain))
    return points


# ---------------------------------------------------------------------------
# the corrected expression
# ---------------------------------------------------------------------------
def test_rc_limit():
    # no loop, or a loop too slow to act, leaves kT/C
    for x in (1e-6, 0.3, 40.0):
        assert close(reset_noise.noise_ratio(0.0, x), 1.0, 1e-9)
    for gain in (1.0, 8.0, 30.0):
        assert close(reset_noise.noise_ratio(gain, 1e-7), 1.0, 1e-6)
    assert close(reset_noise.m1_variance(0.0, W0, 1e9, C_FD, TEMP), KT / C_FD, 1e-9)


def test_flat_gain_limit():
    # a loop much faster than R C_FD divides the variance by 1 + K, not (1 + K)^2
    for gain in (1.0, 4.0, 15.0):
        assert close(reset_noise.noise_ratio(gain, 1e9), 1 / (1 + gain), 1e-6)


def test_partial_bandwidth_known_value():
    # K = 8, x = 9: (2/pi) [atan(1) / 9 + pi/2 - atan(9)] = 0.12600
    assert close(reset_noise.noise_ratio(8.0, 9.0), 0.126002, 1e-4)


@pytest.mark.parametrize("name,lower", [
    ("gain", True), ("w0", True), ("c_fd", True), ("slope", False), ("n", True)])
def test_parameter_off_by_two(name, lower):
    # a fast edge and a slow OTA, so that x = R C_FD w0 is near 3 at the freeze
    values = {"gain": GAIN, "w0": 1e6, "c_fd": C_FD, "slope": -0.5e6, "n": N}
    base = frozen(**values)
    for factor in (2.0, 0.5):
        moved = frozen(**dict(values, **{name: values[name] * factor}))
        # doubling a parameter that helps the loop must lower the variance
        assert (moved < base) == ((factor > 1) == lower)
        assert abs(math.log(moved / base)) > 0.02


def test_reduction_against_hard_reset():
    assert close(reset_noise.reduction_db(C_FD, TEMP, KT / C_FD / 10), 10.0, 1e-9)
    assert close(reset_noise.reduction_db(2 * C_FD, TEMP, KT / C_FD / 10), 10 - 10 * math.log10(2),
                 1e-9)


# ---------------------------------------------------------------------------
# freeze point
# ---------------------------------------------------------------------------
def test_freeze_point_by_hand():
    # U_T = 25.865 mV at 300.15 K, n U_T = 51.73 mV, 2 exp(gamma) = 3.5622:
    # R_f = 9 x 0.05173 x 3.5622 / (5 fF x 0.06 V/us) = 5.528 GOhm,
    # reached 0.05173 x ln(5528) = 0.4458 V under the 2.3 V top
    assert close(reset_noise.freeze_resistance(GAIN, C_FD, SLOPE, N, TEMP), 5.528e9, 2e-3)
    levels = np.arange(2.3, 1.5, -0.02)
    points = exponential_edge(levels)
    freeze = reset_noise.find_freeze(points, np.full(len(levels), SLOPE), TEMP)
    assert abs(freeze.level - 1.8542) < 2e-3
    assert close(freeze.resistance, 5.528e9, 0.02)
    assert close(freeze.n, N, 1e-3)


def test_freeze_after_fast_top():
    # a fast top segment outruns the loop, which catches up in the window
    levels = np.arange(2.3, 1.5, -0.02)
    points = exponential_edge(levels)
    slopes = np.full(len(levels), SLOPE)
    slopes[:3] = -1e9
    freeze = reset_noise.find_freeze(points, slopes, TEMP)
    assert abs(freeze.level - 1.8542) < 2e-3


def test_freeze_needs_a_crossing():
    levels = np.arange(2.3, 2.0, -0.02)
    points = exponential_edge(levels)
    with pytest.raises(ModelInputError):
        reset_noise.find_freeze(points, np.full(len(levels), SLOPE), TEMP)
    with pytest.raises(ModelInputError):
        reset_noise.find_freeze(points, np.full(len(levels), -1e12), TEMP)


def test_subthreshold_n():
    levels = np.arange(2.3, 1.8, -0.02)
    r = 1e6 * np.exp((2.3 - levels) / (1.5 * reset_noise.thermal_voltage(TEMP)))
    assert np.allclose(reset_noise.subthreshold_n(levels, r, TEMP), 1.5, rtol=1e-6)
    with pytest.raises(ModelInputError):
        reset_noise.subthreshold_n(levels[::-1], r, TEMP)
    with pytest.raises(ModelInputError):
        reset_noise.subthreshold_n(levels, -r, TEMP)


# ---------------------------------------------------------------------------
# loop parameters from the injection run
# ---------------------------------------------------------------------------
def injection_results(gain, c_fd, conductance, w0=None, sign=-1):
    freq = np.logspace(0, 10, 101)
    w = 2 * math.pi * freq
    k = gain / (1 + 1j * w / w0) if w0 else np.full(len(freq), gain, dtype=complex)
    v_fd = sign / (conductance * (1 + k) + 1j * w * c_fd)
    return freq, v_fd, -k * v_fd


def test_loop_from_injection():
    freq, v_fd, v_vrd = injection_results(GAIN, C_FD, 1e-9, w0=W0)
    gain, capacitance = reset_noise.loop_from_injection(freq, v_fd, v_vrd, 1e-9)
    assert close(abs(gain[0]), GAIN, 1e-6)
    assert np.allclose(capacitance, C_FD, rtol=1e-6)


def test_level_point():
    freq, v_fd, v_vrd = injection_results(GAIN, C_FD, 1e-9, w0=W0)
    gain, capacitance = reset_noise.loop_from_injection(freq, v_fd, v_vrd, 1e-9)
    point = reset_noise.level_point(1.9, freq, gain, capacitance, 1e9)
    # (1 + K) / (R C) = 1.8e6 rad/s, where the single pole has lost 4 %
    assert close(point.closed_loop, 9 / (1e9 * C_FD), 0.05)
    assert close(point.gain, GAIN, 0.05)
    assert close(point.bandwidth, W0, 0.1)


def test_swapped_injection_fails():
    # a current pushed into FD instead of drawn out reads a negative C_FD
    freq, v_fd, v_vrd = injection_results(GAIN, C_FD, 1e-9, sign=1)
    gain, capacitance = reset_noise.loop_from_injection(freq, v_fd, v_vrd, 1e-9)
    assert np.all(capacitance < 0)
    with pytest.raises(ModelInputError):
        reset_noise.level_point(1.9, freq, gain, capacitance, 1e9)


def test_garbled_injection_fails():
    freq, v_fd, v_vrd = injection_results(GAIN, C_FD, 1e-9)
    v_fd[5] = math.nan
    with pytest.raises(ModelInputError):
        reset_noise.loop_from_injection(freq, v_fd, v_vrd, 1e-9)
    with pytest.raises(ModelInputError):
        reset_noise.loop_from_injection(freq[:-1], v_fd[1:], v_vrd[1:], 1e-9)


# ---------------------------------------------------------------------------
# the edge
# ---------------------------------------------------------------------------
def test_edge_variance_rc_limit():
    levels = np.arange(2.3, 1.5, -0.02)
    points = exponential_edge(levels, gain=0.0)
    times = (levels[0] - levels) / -SLOPE
    assert close(reset_noise.edge_variance(points, times, 0.0, TEMP), KT / C_FD, 1e-6)


def test_edge_variance_adds_others():
    levels = np.arange(2.3, 1.5, -0.02)
    points = exponential_edge(levels)
    times = (levels[0] - levels) / -SLOPE
    alone = reset_noise.edge_variance(points, times, 0.0, TEMP)
    assert close(reset_noise.edge_variance(points, times, alone, TEMP), 2 * alone, 1e-6)
    with pytest.raises(ModelInputError):
        reset_noise.edge_variance(points, times, math.nan, TEMP)
    with pytest.raises(ModelInputError):
        reset_noise.edge_variance(points, times[::-1], 0.0, TEMP)


# ---------------------------------------------------------------------------
# offset and injection
# ---------------------------------------------------------------------------
def test_injection():
    # 0.16 fF over 5 fF, RST falling from 1.9 V to 0 V
    assert close(reset_noise.injection(0.16e-15, C_FD, 1.9), -0.0608, 1e-9)
    with pytest.raises(ModelInputError):
        reset_noise.injection(0.16e-15, C_FD, -1.0)


def test_offset_sigma():
    # M1 at minimum size has 17.9 mV of threshold sigma
    assert close(reset_noise.pelgrom(reset_noise.AVT_NFET_G5V0D10V5, 0.42e-12 * 0.5), 0.0179,
                 3e-3)
    sigma, (pair, follower, m1) = reset_noise.offset_sigma(
        480e-12, 2e-12, 0.21e-12, 0.89, 8.9, 0.16e-15, C_FD)
    assert close(pair, math.sqrt(2) * 8.2e-3 / math.sqrt(480), 1e-6)
    assert close(follower, 14e-3 / 2 * 0.89 / 9.9, 1e-6)
    assert close(sigma, math.sqrt(pair ** 2 + follower ** 2 + m1 ** 2), 1e-12)


def test_bad_arguments_fail():
    for gain, x in ((-1.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)):
        with pytest.raises(ModelInputError):
            reset_noise.noise_ratio(gain, x)
    with pytest.raises(ModelInputError):
        reset_noise.m1_variance(GAIN, W0, 1e9, math.nan, TEMP)
    with pytest.raises(ModelInputError):
        reset_noise.reduction_db(C_FD, TEMP, 0.0)
