# ---------------------------------------------------------------------------
# loop.py  small-signal model of the feedback-reset loop
# ---------------------------------------------------------------------------
"""Linear time-varying model of the reset loop: OTA output, VRD, FD, column line.

The loop core is written as C dx/dt = -G(t) x + i_n, with i_n the white channel
noise of the reset transistor M1 (and optionally of the replica and K1).  The
FD variance is carried along the falling RST edge by exact exponential steps of
the covariance (Van Loan), and the phase margin is read at quasi-static
operating points at every unity-gain crossing at or above 25 kHz.
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys

import numpy as np
from scipy.linalg import expm, solve_continuous_lyapunov

K_BOLTZMANN = 1.380649e-23
F_MIN_CROSSING = 25e3

# state indices
OUT, VRD, FD, COL, HOLD, MIRROR, FOLD = range(7)
NAMES = ("out", "vrd", "fd", "col", "hold", "mirror", "fold")
STATES = len(NAMES)


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Loop:
    gm: float = 1e-3              # OTA effective transconductance
    k_max: float = 20.0           # OTA DC gain set by its output load
    alpha: float = 10.0           # replica pole ratio; 0 means no replica
    c_out: float = 0.3e-12        # OTA output node
    c_replica: float = 0.0        # replica channel and junction capacitance at OUT
    r_k1: float = 1e3             # K1 on resistance
    c_vrd: float = 2e-12          # reset-drain line
    c_fd: float = 4.5e-15         # floating diffusion
    gm_follower: float = 300e-6   # native follower with its select device
    c_col: float = 2.5e-12        # column line with the OTA input gate and wiring
    c_hold: float = 30e-12        # held node B
    mirror_pole_hz: float = 0.0   # recycling mirror pole; 0 means none
    mirror_ratio: float = 3.0     # recycling ratio k, zero at (1 + k) times the pole
    ota_pole_hz: float = 0.0      # folding and output-mirror nodes as one pole; 0 means none
    n_ut: float = 0.030           # subthreshold slope n kT/q of M1
    temp_k: float = 300.15
    g_spec: float = 1.1e-6        # M1 specific conductance (EKV interpolation)
    v_knee: float = 2.45          # RST where M1 leaves weak inversion
    vdd: float = 3.3
    replica_noise: bool = False
    k1_noise: bool = False

    # the scheduled conductance tracks M1 through the replica's geometry
    @property
    def c_v(self) -> float:
        return self.c_out + self.c_replica + self.c_vrd

    def g_reset(self, v_rst):
        u = (np.asarray(v_rst, dtype=float) - self.v_knee) / self.n_ut
        return self.g_spec * np.logaddexp(0.0, u)

    def g_replica(self, g_r: float) -> float:
        return self.alpha * g_r * self.c_v / self.c_fd

    def kt(self) -> float:
        return K_BOLTZMANN * self.temp_k

    def ktc(self) -> float:
        return self.kt() / self.c_fd


# ---------------------------------------------------------------------------
# matrices
# ---------------------------------------------------------------------------
def _stamp(matrix, a, b, g):
    matrix[a, a] += g
    if b is not None:
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g


def matrices(loop: Loop, g_r: float):
    """C, G (C dx/dt = -G x + N w), the noise map N and intensities W (2kTg)."""
    n = STATES
    cap = np.zeros((n, n))
    cond = np.zeros((n, n))
    cap[OUT, OUT] = loop.c_out + loop.c_replica
    cap[VRD, VRD] = loop.c_vrd
    cap[FD, FD] = loop.c_fd
    cap[COL, COL] = loop.c_col
    cap[HOLD, HOLD] = loop.c_hold
    cap[MIRROR, MIRROR] = 1.0
    cap[FOLD, FOLD] = 1.0

    g_rep = loop.g_replica(g_r) if loop.alpha > 0 else 0.0
    g_k1 = 1.0 / loop.r_k1

    # passive branches
    _stamp(cond, OUT, None, loop.gm / loop.k_max)
    if g_rep > 0:
        _stamp(cond, OUT, HOLD, g_rep)
    else:
        # an unused hold node gets a leak so that the system stays regular
        _stamp(cond, HOLD, None, 1e-12)
    _stamp(cond, OUT, VRD, g_k1)
    _stamp(cond, VRD, FD, g_r)

    # follower drives the column line
    cond[COL, COL] += loop.gm_follower
    cond[COL, FD] -= loop.gm_follower

    # OTA, inverting from the column line; part of gm through the recycling mirror
    _ota_stamp(loop, cond, COL)

    noise_map = [(VRD, FD, g_r)]
    if loop.replica_noise and g_rep > 0:
        noise_map.append((OUT, HOLD, g_rep))
    if loop.k1_noise:
        noise_map.append((OUT, VRD, g_k1))
    nmat = np.zeros((n, len(noise_map)))
    intensity = np.zeros(len(noise_map))
    for j, (a, b, g) in enumerate(noise_map):
        nmat[a, j] = 1.0
        nmat[b, j] = -1.0
        intensity[j] = 2.0 * loop.kt() * g
    return cap, cond, nmat, intensity


def _ota_stamp(loop: Loop, cond, source):
    # the OTA's inner nodes lag its input by one pole
    if loop.ota_pole_hz > 0:
        wf = 2 * math.pi * loop.ota_pole_hz
        cond[FOLD, FOLD] += wf
        cond[FOLD, source] -= wf
        source = FOLD
    else:
        cond[FOLD, FOLD] += 1.0
    if loop.mirror_pole_hz > 0:
        k = loop.mirror_ratio
        wp = 2 * math.pi * loop.mirror_pole_hz
        cond[OUT, source] += loop.gm / (1 + k)
        cond[OUT, MIRROR] += loop.gm * k / (1 + k)
        cond[MIRROR, MIRROR] += wp
        cond[MIRROR, source] -= wp
    else:
        cond[MIRROR, MIRROR] += 1.0
        cond[OUT, source] += loop.gm


# ---------------------------------------------------------------------------
# loop gain and phase margin
# ---------------------------------------------------------------------------
def loop_gain(loop: Loop, g_r: float, freq):
    """Return T(jw) with the loop broken at the OTA's column-line input."""
    cap, cond, _, _ = matrices(loop, g_r)
    opened = cond.copy()
    opened[:, COL] = 0.0
    opened[COL, COL] = loop.gm_follower
    probe = np.zeros((STATES, STATES))
    _ota_stamp(loop, probe, COL)
    # the probe column holds the OTA terms that the column line would have driven
    drive = -probe[:, COL]
    w = 2j * math.pi * np.asarray(freq, dtype=float)
    system = opened[None, :, :] + w[:, None, None] * cap[None, :, :]
    x = np.linalg.solve(system, np.broadcast_to(drive, (len(w), STATES))[..., None])
    return -x[:, COL, 0]


def unity_crossings(freq, gain, f_min=F_MIN_CROSSING):
    """Every unity-gain crossing of T at or above f_min, as (frequency, margin)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or len(freq) < 2 or len(freq) != len(gain):
        raise ValueError("crossing reader needs matching frequency and gain arrays")
    if not np.all(np.isfinite(gain)) or not np.all(np.diff(freq) > 0):
        raise ValueError("crossing reader needs finite gain on a rising frequency grid")
    mag_db = 20 * np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    # phase relative to the low-frequency sign of a negative-feedback loop
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    found = []
    for i in range(len(freq) - 1):
        a, b = mag_db[i], mag_db[i + 1]
        if (a >= 0) != (b >= 0):
            t = a / (a - b)
            lf = math.log(freq[i]) + t * (math.log(freq[i + 1]) - math.log(freq[i]))
            f_c = math.exp(lf)
            if f_c < f_min:
                continue
            ph = phase[i] + t * (phase[i + 1] - phase[i])
            margin = 180.0 + math.degrees(ph)
            margin = (margin + 180.0) % 360.0 - 180.0
            found.append((f_c, margin))
    return found


def worst_phase_margin(loop: Loop, points=160, freq=None):
    """Worst margin over quasi-static points from the top of the ramp downward."""
    if freq is None:
        freq = np.logspace(3, 11, 801)
    g_top = float(loop.g_reset(loop.vdd))
    worst = (math.inf, None, None)
    for g_r in np.logspace(math.log10(g_top), -16, points):
        t = loop_gain(loop, g_r, freq)
        hits = unity_crossings(freq, t)
        if not hits and np.max(np.abs(t[freq >= F_MIN_CROSSING])) < 1:
            break
        for f_c, pm in hits:
            if pm < worst[0]:
                worst = (pm, f_c, g_r)
    return worst


# ---------------------------------------------------------------------------
# covariance propagation along the ramp
# ---------------------------------------------------------------------------
def _step(a_mat, bwb, cov, h):
    # exact step for a constant system: relax towards the stationary covariance,
    # written this way because Van Loan's block exponential overflows on stiff loops
    stationary = solve_continuous_lyapunov(a_mat, -bwb)
    phi = expm(a_mat * h)
    return stationary + phi @ (cov - stationary) @ phi.T


def _system(loop: Loop, g_r: float):
    cap, cond, nmat, intensity = matrices(loop, g_r)
    cinv = np.linalg.inv(cap)
    a_mat = -cinv @ cond
    b_mat = cinv @ nmat
    return a_mat, b_mat @ np.diag(intensity) @ b_mat.T


def edge_slope(loop: Loop, edge_s: float, window=None, fast=4.0):
    """Slope of RST against its level, straight or shaped, VDD to 0 V in edge_s.

    A shaped edge falls `fast` times faster outside the window (v_high, v_low)
    and spends the rest of the edge time inside it.
    """
    if window is None:
        slope = loop.vdd / edge_s
        return lambda v: slope
    v_high, v_low = window
    span_in = v_high - v_low
    span_out = loop.vdd - span_in
    # t = span_in / s + span_out / (fast s)
    slow = (span_in + span_out / fast) / edge_s
    return lambda v: slow if v_low <= v <= v_high else fast * slow


def frozen_variance(loop: Loop, edge_s: float, r_start=1e5, r_stop=1e16, dv=1e-3,
                    window=None, fast=4.0):
    """FD variance left when M1 has turned off on a VDD-to-0 edge."""
    slope_of = edge_slope(loop, edge_s, window, fast)
    v = _v_for_resistance(loop, r_start)
    v_stop = _v_for_resistance(loop, r_stop)
    a_mat, bwb = _system(loop, float(loop.g_reset(v)))
    cov = solve_continuous_lyapunov(a_mat, -bwb)
    while v > v_stop:
        v_mid = v - dv / 2
        a_mat, bwb = _system(loop, float(loop.g_reset(v_mid)))
        cov = _step(a_mat, bwb, cov, dv / slope_of(v_mid))
        v -= dv
    return cov[FD, FD]


def _v_for_resistance(loop: Loop, r):
    g = 1.0 / r
    # inverse of the softplus interpolation
    return loop.v_knee + loop.n_ut * math.log(math.expm1(g / loop.g_spec))


def reduction_db(loop: Loop, edge_s: float, **kw) -> float:
    return 10 * math.log10(loop.ktc() / frozen_variance(loop, edge_s, **kw))


def freeze_bandwidth_hz(loop: Loop, edge_s: float) -> float:
    return loop.vdd / edge_s / loop.n_ut / (2 * math.pi)


# ---------------------------------------------------------------------------
# corners of the plan's budget
# ---------------------------------------------------------------------------
CORNERS = {
    "ss_cold": dict(scale=0.7, n_ut=0.024, temp_k=233.15),
    "tt": dict(scale=1.0, n_ut=0.030, temp_k=300.15),
    "ff_hot": dict(scale=1.3, n_ut=0.036, temp_k=358.15),
}


def at_corner(loop: Loop, corner: str) -> tuple[Loop, float]:
    """Scale currents, n U_T and temperature; return the loop and the edge factor."""
    c = CORNERS[corner]
    scaled = dataclasses.replace(
        loop,
        gm=loop.gm * c["scale"],
        gm_follower=loop.gm_follower * c["scale"],
        n_ut=c["n_ut"],
        temp_k=c["temp_k"],
    )
    return scaled, 1.0 / c["scale"]


TABLE_ROWS = {
    "fixed_4p5": dict(gm=300e-6, k_max=4.5, alpha=0.0),
    "fixed_15": dict(gm=500e-6, k_max=15.0, alpha=0.0),
    "scheduled_500u": dict(gm=500e-6, k_max=20.0, alpha=10.0),
    "scheduled_1m": dict(gm=1e-3, k_max=20.0, alpha=10.0),
}


# Second cut at tt, from the OTA block bench (gm 346 uS, gain 10.4, unity gain
# at 8.97 MHz with -132.6 degrees into 4 pF, which a single inner pole at
# 7.3 MHz reproduces) and the 6000-finger replica (alpha = 6000 C_FD / C_v).
SECOND_CUT = dict(gm=346e-6, k_max=10.4, alpha=9.2, c_out=0.3e-12, c_replica=0.6e-12,
                  c_fd=4.6e-15, c_col=3.1e-12, gm_follower=250e-6, ota_pole_hz=7.3e6)


def table(rows=TABLE_ROWS, corners=("ss_cold", "tt", "ff_hot"), base=None):
    base = base or Loop()
    result = {}
    for name, kw in rows.items():
        loop = dataclasses.replace(base, **kw)
        entry = {}
        for corner in corners:
            scaled, stretch = at_corner(loop, corner)
            pm = worst_phase_margin(scaled)[0]
            entry[corner] = dict(
                pm=pm,
                r6=reduction_db(scaled, 6e-6 * stretch),
                r1=reduction_db(scaled, 1e-6 * stretch),
            )
        result[name] = entry
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset-loop model")
    parser.add_argument("--table", action="store_true", help="the budget table")
    parser.add_argument("--second-cut", action="store_true",
                        help="the second cut's measured design point")
    parser.add_argument("--gm", type=float, default=1e-3)
    parser.add_argument("--k-max", type=float, default=20.0)
    parser.add_argument("--alpha", type=float, default=15.0)
    parser.add_argument("--mirror-hz", type=float, default=0.0)
    parser.add_argument("--c-replica", type=float, default=0.0)
    parser.add_argument("--ota-pole-hz", type=float, default=0.0)
    parser.add_argument("--c-col", type=float, default=2.5e-12)
    parser.add_argument("--gm-follower", type=float, default=300e-6)
    parser.add_argument("--window", type=float, nargs=2, default=None,
                        help="shaped edge: slow between these RST levels")
    args = parser.parse_args(argv)
    if args.table:
        for name, entry in table().items():
            cells = "  ".join(
                f"{c}: pm {v['pm']:5.1f} 6us {v['r6']:5.2f} 1us {v['r1']:5.2f}"
                for c, v in entry.items()
            )
            print(f"{name:16s} {cells}")
        return 0
    if args.second_cut:
        loop = Loop(**SECOND_CUT)
    else:
        loop = Loop(gm=args.gm, k_max=args.k_max, alpha=args.alpha,
                    mirror_pole_hz=args.mirror_hz, c_replica=args.c_replica,
                    ota_pole_hz=args.ota_pole_hz, c_col=args.c_col,
                    gm_follower=args.gm_follower)
    for corner in CORNERS:
        scaled, stretch = at_corner(loop, corner)
        pm, f_c, g_r = worst_phase_margin(scaled)
        print(f"{corner}: phase_margin_deg = {pm:.1f} at {f_c:.3g} Hz, R = {1 / g_r:.3g} Ohm")
        for edge in (6, 1):
            r = reduction_db(scaled, edge * 1e-6 * stretch, window=args.window)
            print(f"{corner}: reduction_{edge}us_db = {r:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
