# ---------------------------------------------------------------------------
# reset_noise.py  feedback-reset noise, offset and injection model
# ---------------------------------------------------------------------------
"""Reset noise of the column-level feedback reset, from loop parameters at the freeze.

The noise term is the feedback-reset expression of Li et al., "Reset noise
reduction through column-level feedback reset in CMOS image sensors",
Section 2.2, with its in-band term corrected: a flat loop gain K moves FD's
pole out by 1 + K as well as dividing its level, so the in-band variance is
kT / ((1 + K) C_FD), not kT / ((1 + K)^2 C_FD). Every input is a number that
a block simulation gives at the corner; this module holds no circuit figure
of its own.
"""

from __future__ import annotations

import dataclasses
import math

import numpy as np

import tracking

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
EULER_GAMMA = 0.5772156649015329

# Pelgrom coefficients of the kit's continuous models (sky130A)
AVT_NFET_G5V0D10V5 = 8.2e-3 * 1e-6       # V m
AVT_NFET_03V3_NVT = 14e-3 * math.sqrt(1e-6 * 0.5e-6)   # 14 mV at W/L = 1/0.5


class ModelInputError(Exception):
    """A block result or an argument that cannot give a model figure."""


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise ModelInputError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# ---------------------------------------------------------------------------
# noise at the freeze
# ---------------------------------------------------------------------------
def thermal_voltage(temp_k):
    return K_BOLTZMANN * _positive("temperature", temp_k) / Q_ELECTRON


def noise_ratio(gain, x):
    """v^2 / (kT/C_FD) = (2/pi) [atan(x/(1+K))/(1+K) + pi/2 - atan(x)], x = R C_FD w0."""
    if not (math.isfinite(gain) and gain >= 0):
        raise ModelInputError(f"loop gain must be zero or positive, got {gain!r}")
    _positive("x = R C_FD w0", x)
    return (2 / math.pi) * (math.atan(x / (1 + gain)) / (1 + gain) + math.pi / 2 - math.atan(x))


def m1_variance(gain, bandwidth, resistance, c_fd, temp_k):
    """M1's thermal noise left on FD by a loop of in-band gain K and bandwidth w0 (V^2)."""
    x = _positive("R", resistance) * _positive("C_FD", c_fd) * _positive("w0", bandwidth)
    return K_BOLTZMANN * _positive("temperature", temp_k) / c_fd * noise_ratio(gain, x)


def reduction_db(c_hard, temp_k, variance):
    """Reduction against the hard reset's kT/C of the same node."""
    ktc = K_BOLTZMANN * _positive("temperature", temp_k) / _positive("hard-reset C_FD", c_hard)
    return 10 * math.log10(ktc / _positive("frozen variance", variance))


# ---------------------------------------------------------------------------
# freeze point
# ---------------------------------------------------------------------------
def freeze_bandwidth(slope, n, temp_k):
    """slope / (n U_T) in rad/s: the rate at which M1's resistance grows on the edge."""
    return abs(slope) / (_positive("n", n) * thermal_voltage(temp_k)) if slope else 0.0


def frozen_bandwidth(slope, n, temp_k):
    """Closed-loop bandwidth at which the stationary variance equals the frozen one.

    The variance relaxes at 2 / tau while tau grows as exp(t / T), with
    1 / T the freeze bandwidth, so the frozen variance is the stationary one
    weighted by exp(-z) dz, z = 2 T / tau. Its weight is centred (in log)
    on z = exp(-gamma), which is a closed-loop bandwidth of
    1 / (2 exp(gamma) T), about 0.28 of the freeze bandwidth.
    """
    return freeze_bandwidth(slope, n, temp_k) / (2 * math.exp(EULER_GAMMA))


def freeze_resistance(gain, c_fd, slope, n, temp_k):
    """M1's resistance at the freeze: (1 + K) / (R C_FD) = frozen bandwidth."""
    target = frozen_bandwidth(_positive("slope", abs(slope)), n, temp_k)
    return (1 + gain) / (_positive("C_FD", c_fd) * target)


def subthreshold_n(levels, resistance, temp_k):
    """Local n of M1 from R(V): n U_T = -dV / d ln R, at each level.

    Where R does not rise as RST falls the slope is returned as inf, so
    that the freeze bandwidth there is zero.
    """
    levels = np.asarray(levels, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if levels.ndim != 1 or levels.shape != resistance.shape or len(levels) < 3:
        raise ModelInputError("R(V) needs three or more levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.diff(levels) < 0)):
        raise ModelInputError("R(V) levels must fall along the edge")
    if not (np.all(np.isfinite(resistance)) and np.all(resistance > 0)):
        raise ModelInputError("R(V) holds a resistance that is not positive")
    rise = -np.gradient(np.log(resistance), levels)
    with np.errstate(divide="ignore"):
        n_ut = np.where(rise > 0, 1 / np.where(rise > 0, rise, 1), np.inf)
    return n_ut / thermal_voltage(temp_k)


# ---------------------------------------------------------------------------
# loop parameters of one quasi-static level
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Level:
    level: float          # RST, V
    resistance: float     # M1, Ohm
    c_fd: float           # FD at its reset operating point, F
    gain: float           # |K| at the closed-loop bandwidth
    bandwidth: float      # w0, where |K| has fallen by 3 dB, rad/s
    closed_loop: float    # (1 + K) / (R C_FD), rad/s
    dc_gain: float        # |K| at the lowest frequency


def loop_from_injection(freq, v_fd, v_vrd, conductance):
    """K(jw) = -VRD / FD and FD's capacitance from a 1 A AC current drawn out of FD.

    FD's admittance is g (1 + K) + jw C_FD, M1's conductance g being
    between FD and the reset drain, which the loop drives at -K FD.
    """
    freq = np.asarray(freq, dtype=float)
    v_fd = np.asarray(v_fd, dtype=complex)
    v_vrd = np.asarray(v_vrd, dtype=complex)
    if not (freq.ndim == 1 and freq.shape == v_fd.shape == v_vrd.shape and len(freq) >= 3):
        raise ModelInputError("injection results need FD and VRD on one frequency grid")
    if not (np.all(np.isfinite(v_fd)) and np.all(np.isfinite(v_vrd)) and np.all(v_fd != 0)):
        raise ModelInputError("injection results hold a zero, nan or infinite value")
    _positive("M1 conductance", conductance)
    gain = -v_vrd / v_fd
    admittance = -1 / v_fd
    capacitance = (admittance - conductance * (1 + gain)).imag / (2 * math.pi * freq)
    return gain, capacitance


def _log_interp(w, freq, values):
    return float(np.interp(math.log(w), np.log(2 * math.pi * freq), values))


def level_point(level, freq, gain, capacitance, resistance, iterations=40):
    """Closed-loop bandwidth, in-band K, w0 and C_FD of one level, found together.

    K is read where FD's closed-loop pole sits, because the replica's gain
    schedule and the held node's shelf make |K| depend on frequency.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    capacitance = np.asarray(capacitance, dtype=float)
    _positive("R", resistance)
    w_low, w_high = 2 * math.pi * freq[0], 2 * math.pi * freq[-1]

    w = (1 + magnitude[0]) / (resistance * capacitance[0])
    for _ in range(iterations):
        w_read = min(max(w, w_low), w_high)
        k = _log_interp(w_read, freq, magnitude)
        c = _log_interp(w_read, freq, capacitance)
        if not c > 0:
            raise ModelInputError(f"FD's capacitance reads {c:.3g} F at RST = {level:.3f} V")
        w_new = (1 + k) / (resistance * c)
        if abs(math.log(w_new / w)) < 1e-6:
            break
        w = math.sqrt(w * w_new)
    else:
        raise ModelInputError(f"closed-loop bandwidth does not settle at RST = {level:.3f} V")
    w = w_new

    # w0: where |K| first falls 3 dB under its in-band value, above the pole
    w_read = min(max(w, w_low), w_high)
    above = np.flatnonzero((2 * math.pi * freq > w_read) & (magnitude < k / math.sqrt(2)))
    if k <= 0 or not len(above):
        bandwidth = w_high
    else:
        j = above[0]
        lo = max(j - 1, 0)
        span = math.log(magnitude[lo] / magnitude[j]) if magnitude[lo] > magnitude[j] else 0
        t = math.log(magnitude[lo] / (k / math.sqrt(2))) / span if span else 1.0
        bandwidth = 2 * math.pi * math.exp(math.log(freq[lo]) + min(max(t, 0), 1)
                                           * (math.log(freq[j]) - math.log(freq[lo])))
    return Level(level=level, resistance=resistance, c_fd=c, gain=k, bandwidth=bandwidth,
                 closed_loop=w, dc_gain=float(magnitude[0]))


# ---------------------------------------------------------------------------
# the edge
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Freeze:
    level: float
    resistance: float
    c_fd: float
    gain: float
    bandwidth: float
    closed_loop: float
    dc_gain: float
    slope: float          # V/s, negative on a falling edge
    n: float


def find_freeze(points, slopes, temp_k):
    """The level where FD's closed-loop bandwidth falls for good under the frozen bandwidth.

    points are Level records from the top of the edge down, slopes RST's
    slope at each. Every value at the freeze is interpolated between the
    two levels that bracket it, linearly in log where it grows
    exponentially along the edge.
    """
    if len(points) < 3 or len(slopes) != len(points):
        raise ModelInputError("the freeze needs three or more levels, each with its slope")
    levels = np.array([p.level for p in points])
    resistance = np.array([p.resistance for p in points])
    n = subthreshold_n(levels, resistance, temp_k)
    target = np.array([frozen_bandwidth(s, nk, temp_k) if math.isfinite(nk) else 0.0
                       for s, nk in zip(slopes, n)])
    closed = np.array([p.closed_loop for p in points])
    with np.errstate(divide="ignore"):
        margin = np.log(closed) - np.log(target)
    # The fast top segment can outrun the loop for a while, so the freeze is
    # the crossing below which the loop never catches up again.
    following = np.flatnonzero(margin > 0)
    if not len(following):
        raise ModelInputError(f"FD is already frozen at the top of the edge ({levels[0]:.3f} V)")
    k = following[-1] + 1
    if k == len(points):
        raise ModelInputError(f"FD does not freeze above RST = {levels[-1]:.3f} V")
    t = margin[k - 1] / (margin[k - 1] - margin[k])
    a, b = points[k - 1], points[k]

    def lin(x, y):
        return x + t * (y - x)

    def log(x, y):
        return math.exp(lin(math.log(x), math.log(y)))

    return Freeze(level=lin(a.level, b.level), resistance=log(a.resistance, b.resistance),
                  c_fd=lin(a.c_fd, b.c_fd), gain=lin(a.gain, b.gain),
                  bandwidth=log(a.bandwidth, b.bandwidth),
                  closed_loop=log(a.closed_loop, b.closed_loop),
                  dc_gain=lin(a.dc_gain, b.dc_gain), slope=lin(slopes[k - 1], slopes[k]),
                  n=lin(n[k - 1], n[k]) if math.isfinite(n[k]) else n[k - 1])


def edge_variance(points, times, others, temp_k):
    """Variance the edge leaves on FD, carried from the top of the edge.

    Each level's stationary variance is M1's noise by the expression plus
    the other devices' (others, V^2, taken as the same at every level). It
    relaxes at twice FD's closed-loop bandwidth, so where the loop lags the
    edge over a long stretch (the 1 us window, with M1 still carrying the
    loop's recovery current) the frozen variance keeps part of the levels
    above the freeze point.
    """
    if len(points) < 2 or len(times) != len(points):
        raise ModelInputError("the edge needs two or more levels, each with its time")
    if not (math.isfinite(others) and others >= 0):
        raise ModelInputError(f"other devices' variance of {others!r} V^2")
    stationary = np.array([m1_variance(p.gain, p.bandwidth, p.resistance, p.c_fd, temp_k)
                           for p in points]) + others
    tau = np.array([1 / p.closed_loop for p in points])
    try:
        return tracking.track(np.asarray(times, dtype=float) - times[0], stationary, tau)
    except tracking.NoiseInputError as err:
        raise ModelInputError(str(err)) from None


# ---------------------------------------------------------------------------
# offset and charge injection
# ---------------------------------------------------------------------------
def injection(c_ov, c_fd, freeze_level):
    """FD's step as RST falls from the freeze level to 0 V through M1's overlap (V)."""
    if not (math.isfinite(freeze_level) and freeze_level > 0):
        raise ModelInputError(f"freeze level of {freeze_level!r} V")
    return -_positive("C_ov", c_ov) / _positive("C_FD", c_fd) * freeze_level


def pelgrom(avt, area):
    """Threshold sigma of one device of gate area W L (m^2)."""
    return _positive("A_VT", avt) / math.sqrt(_positive("gate area", area))


def offset_sigma(side_area, follower_area, m1_area, follower_gain, dc_gain, c_ov, c_fd):
    """Spread of the reset level at the column line (V), and its three parts.

    side_area is the gate area on each input of the OTA. The follower's VT
    error is divided by one plus the loop's DC gain at the freeze. M1's VT
    error moves the freeze level, and so the charge that the rest of the
    edge couples onto FD.
    """
    pair = math.sqrt(2) * pelgrom(AVT_NFET_G5V0D10V5, side_area)
    follower = pelgrom(AVT_NFET_03V3_NVT, follower_area) * follower_gain / (1 + dc_gain)
    m1 = pelgrom(AVT_NFET_G5V0D10V5, m1_area) * follower_gain * c_ov / c_fd
    return math.sqrt(pair ** 2 + follower ** 2 + m1 ** 2), (pair, follower, m1)
