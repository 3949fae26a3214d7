# ---------------------------------------------------------------------------
# tracking.py  frozen FD variance from quasi-static noise steps
# ---------------------------------------------------------------------------
"""Variance-tracking estimator for the reset noise of the loop core.

RST is stepped as a DC source down the edge.  Each step gives the stationary
FD variance s2 (the integral of the .noise density) and a relaxation time tau
(the slowest significant closed-loop pole in FD's AC transimpedance).  The
variance then follows dv/dt = 2 (s2 - v) / tau along the edge, and its value
when M1 has turned off is the frozen variance.

Tables are read as ngspice's ``wrdata`` writes them, with ``set wr_vecnames``
so that the first line names the columns, and then one row of numbers per
frequency, separated by whitespace.  Both of wrdata's layouts are read:

* with ``set wr_singlescale``, the frequency once and then every vector
  (``frequency onoise_spectrum onoise_r1 onoise_r2 ...``)
* by default, the frequency before every vector
  (``frequency onoise_spectrum frequency onoise_r1 ...``)

A complex vector takes two adjacent columns of the same name (real, then
imaginary part).  Columns named like the first (the frequency written again
by ``wrdata ... all``) must repeat it, or be zero as the imaginary part of the
complex frequency of an AC plot, and are dropped.

A noise table comes from ``set sqrnoise`` (every column a density in V^2/Hz),
``noise v(fd) SOURCE dec N FSTART FSTOP 1`` (the trailing points-per-summary
argument makes ngspice keep each device's contribution), ``setplot noise1``
and ``wrdata FILE all``.  The total is ``onoise_spectrum``.  Every other
``onoise_<device>`` or ``onoise.<device>`` column is a contribution, and a
column whose name extends another contribution's by ``_part`` or ``.part``
(``onoise_r1_thermal``, ``onoise.m.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5.id``)
is one of that device's parts.  ``inoise_*`` columns are ignored.

An AC table comes from a 1 A AC current source into FD, ``ac dec N FSTART
FSTOP`` and ``wrdata FILE v(fd)``, so that the vector is FD's transimpedance
in Ohm.

One device's part of a density can be raised to the thermal noise of its
conductance, 4kT g |H|^2, before the density is integrated, H being the AC
voltage at FD per ampere injected across the device.  |H|^2 comes from a
noise table whose input source is a current source across that device, as
onoise_spectrum / inoise_spectrum.  The kit's reset
transistor needs this near VDS = 0 in subthreshold, where its model gives
less than its conductance's thermal noise.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

K_BOLTZMANN = 1.380649e-23
TOTAL_NAME = "onoise_spectrum"
INPUT_NAME = "inoise_spectrum"
CONTRIBUTION_PREFIX = "onoise"
SUM_TOLERANCE = 0.01
NEGLIGIBLE_SHARE = 1e-3
FIT_TOLERANCE = 0.02


class NoiseInputError(Exception):
    """A noise or AC table, or an argument, that cannot give an estimate."""


class ContributionError(NoiseInputError):
    """A device's noise contribution is negative or not a number."""


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------
def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _read_columns(path):
    """Return (frequency, {vector name: list of column arrays}) of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise NoiseInputError(f"{path}: not a text table ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise NoiseInputError(f"{path}: empty file")

    header_line, names = lines[0]
    if all(_is_number(name) for name in names):
        raise NoiseInputError(f"{path}: line {header_line} holds numbers where the column "
                              "names belong (write the table with wr_vecnames set)")
    if len(lines) < 2:
        raise NoiseInputError(f"{path}: no numeric rows below the header")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise NoiseInputError(f"{path}: ragged row, line {number} has {len(tokens)} "
                                  f"columns where the header names {len(names)}")
        try:
            rows.append(np.array(tokens, dtype=float))
        except ValueError:
            column = next(k for k, token in enumerate(tokens) if not _is_number(token))
            raise NoiseInputError(f"{path}: line {number}, column {column + 1} "
                                  f"({names[column]}) holds '{tokens[column]}', "
                                  "not a number") from None
    data = np.array(rows)

    scale = names[0]
    if scale.lower() != "frequency":
        raise NoiseInputError(f"{path}: first column is '{scale}', not frequency")
    freq = data[:, 0]
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise NoiseInputError(f"{path}: frequency column holds a value that is not a "
                              "positive number")
    falling = np.flatnonzero(np.diff(freq) <= 0)
    if falling.size:
        number = lines[falling[0] + 2][0]
        raise NoiseInputError(f"{path}: frequencies not rising at line {number}")

    # scale columns repeated by wrdata
    kept = []
    for column in range(1, len(names)):
        if names[column] != scale:
            kept.append(column)
            continue
        values = data[:, column]
        if not (np.allclose(values, freq, rtol=1e-6, atol=0) or np.all(values == 0)):
            raise NoiseInputError(f"{path}: column {column + 1} is named {scale} but does "
                                  "not repeat the frequency")

    # runs of one name are a vector, two columns for a complex one
    vectors: dict[str, list[np.ndarray]] = {}
    previous = None
    for column in kept:
        name = names[column]
        if name != previous and name in vectors:
            raise NoiseInputError(f"{path}: vector {name} appears twice")
        vectors.setdefault(name, []).append(data[:, column])
        if len(vectors[name]) > 2:
            raise NoiseInputError(f"{path}: vector {name} has more than two columns")
        previous = name
    if not vectors:
        raise NoiseInputError(f"{path}: no vector besides the frequency")
    return freq, vectors


def _device_label(name: str) -> str:
    """Instance path of a contribution, as xloop.xota.xm5 for a kit device."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    # the kit wraps each device in a subcircuit whose inner instance is named
    # after the model, so that last part says nothing about where it is
    if len(parts) > 1 and parts[-1][1:].startswith("sky130_"):
        parts = parts[:-1]
    return ".".join(parts)


def _split_contributions(names):
    """Map each device total to the names of its parts."""
    known = set(names)
    devices = {}
    owners = {}
    for name in names:
        # the shortest other name that this one extends by "." or "_"
        owners[name] = next((name[:i] for i, char in enumerate(name)
                             if char in "._" and name[:i] in known), None)
        if owners[name] is None:
            devices[name] = []
    for name, owner in owners.items():
        if owner is not None:
            devices[owner].append(name)
    return devices


def _integral(freq, psd):
    integrand = psd * freq
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(freq))))


def read_noise_table(path):
    """Read a .noise table; return (freq, total_psd, {device: psd}).

    Every contribution and every part of one is checked first: a negative or
    nan value raises ContributionError naming the device and the frequency,
    unless its negative part adds up to no more than 1e-3 of the total
    variance, in which case it is read as zero.
    The device totals must then add up to onoise_spectrum within 1 % at every
    frequency (mismatches below 1e-12 of the largest total are ignored), or
    NoiseInputError names the frequency and both values.
    """
    freq, vectors = _read_columns(path)
    for name, columns in vectors.items():
        if len(columns) != 1:
            raise NoiseInputError(f"{path}: vector {name} is complex, a noise table holds "
                                  "real densities (V^2/Hz)")
    if TOTAL_NAME not in vectors:
        raise NoiseInputError(f"{path}: no {TOTAL_NAME} column")
    total = vectors[TOTAL_NAME][0]

    names = [name for name in vectors
             if name != TOTAL_NAME and name.startswith(CONTRIBUTION_PREFIX)
             and name[len(CONTRIBUTION_PREFIX):len(CONTRIBUTION_PREFIX) + 1] in ("_", ".")]
    if not names:
        raise NoiseInputError(f"{path}: no device contributions (run .noise with a "
                              "points-per-summary argument of 1)")
    devices = _split_contributions(names)

    # every device and every part of one
    skip = len(CONTRIBUTION_PREFIX) + 1
    labels = {}
    for total_name, parts in devices.items():
        label = _device_label(total_name[skip:])
        labels[total_name] = label
        for name in [total_name] + parts:
            where = label if name == total_name else f"{label} ({name[len(total_name) + 1:]})"
            values = vectors[name][0]
            bad = np.flatnonzero(np.isnan(values))
            if bad.size:
                raise ContributionError(f"nan noise contribution from {where} "
                                        f"at {freq[bad[0]]:.3g} Hz")
            # A switch far outside the noise path (a level shifter's fully-on
            # pull-down) can come out below zero. Where that is a negligible
            # share of the variance it is read as zero.
            if np.any(values < 0) and np.all(np.isfinite(values)) and _integral(
                    freq, np.clip(-values, 0, None)) <= NEGLIGIBLE_SHARE * _integral(freq, total):
                values = vectors[name][0] = np.clip(values, 0, None)
            bad = np.flatnonzero(values < 0)
            if bad.size:
                raise ContributionError(f"negative noise contribution from {where} "
                                        f"at {freq[bad[0]]:.3g} Hz "
                                        f"({values[bad[0]]:.3g} V^2/Hz)")
            if not np.all(np.isfinite(values)):
                raise ContributionError(f"infinite noise contribution from {where}")

    if not np.all(np.isfinite(total)) or np.any(total < 0):
        raise NoiseInputError(f"{path}: {TOTAL_NAME} holds a negative or nan value")
    added = np.sum([vectors[name][0] for name in devices], axis=0)
    allowed = SUM_TOLERANCE * total + 1e-12 * np.max(total)
    wrong = np.flatnonzero(np.abs(added - total) > allowed)
    if wrong.size:
        k = wrong[0]
        raise NoiseInputError(f"{path}: contributions add up to {added[k]:.4g} against the "
                              f"total {total[k]:.4g} V^2/Hz at {freq[k]:.3g} Hz "
                              "(more than 1 % apart, check that sqrnoise is set)")

    if len(set(labels.values())) == len(labels):
        contributions = {labels[name]: vectors[name][0] for name in devices}
    else:
        contributions = {name[skip:]: vectors[name][0] for name in devices}
    return freq, total, contributions


def read_noise_gain(path):
    """Read a .noise table; return (freq, |H|^2) from its input source to the output.

    ngspice refers the output noise to the input source given to .noise, so
    onoise_spectrum / inoise_spectrum is the squared transfer from that
    source (V^2/A^2 for a current source).
    """
    freq, vectors = _read_columns(path)
    for name in (TOTAL_NAME, INPUT_NAME):
        if name not in vectors:
            raise NoiseInputError(f"{path}: no {name} column")
        if len(vectors[name]) != 1:
            raise NoiseInputError(f"{path}: vector {name} is complex")
    output, referred = vectors[TOTAL_NAME][0], vectors[INPUT_NAME][0]
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(referred))
            and np.all(output >= 0) and np.all(referred > 0)):
        raise NoiseInputError(f"{path}: {TOTAL_NAME} or {INPUT_NAME} is not a positive density")
    return freq, output / referred


def read_ac_table(path, vector=None):
    """Read an AC table; return (freq, complex z) of `vector`, or of its only vector."""
    freq, vectors = _read_columns(path)
    if vector is None:
        if len(vectors) != 1:
            raise NoiseInputError(f"{path}: {len(vectors)} vectors "
                                  f"({', '.join(vectors)}), name the one to read")
        vector = next(iter(vectors))
    if vector not in vectors:
        raise NoiseInputError(f"{path}: no vector {vector}")
    columns = vectors[vector]
    if len(columns) != 2:
        raise NoiseInputError(f"{path}: vector {vector} has one column, an AC result "
                              "needs its real and imaginary parts")
    z = columns[0] + 1j * columns[1]
    if not np.all(np.isfinite(z)):
        raise NoiseInputError(f"{path}: vector {vector} holds a nan or infinite value")
    return freq, z


# ---------------------------------------------------------------------------
# stationary variance
# ---------------------------------------------------------------------------
def _check_grid(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 2:
        raise NoiseInputError(f"{what} needs matching one-dimensional arrays of two or "
                              "more points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseInputError(f"{what} needs positive, rising frequencies")
    if not np.all(np.isfinite(values)):
        raise NoiseInputError(f"{what} got a nan or infinite value")
    return freq, values


def variance(freq, psd) -> float:
    """Integral of a one-sided density over frequency, trapezoid in ln f."""
    freq, psd = _check_grid(freq, psd, "variance")
    psd = np.asarray(psd, dtype=float)
    if np.any(psd < 0):
        raise NoiseInputError("variance got a negative density")
    integrand = psd * freq
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(freq))))


def thermal_floor(gain, conductance, temp_k):
    """Density at FD of a conductance's thermal noise, 4kT g |H|^2.

    gain is |H|^2, H being the AC voltage at FD per ampere injected across
    the device (V/A), and conductance its g_ds in siemens.
    """
    gain = np.asarray(gain)
    if (gain.ndim != 1 or len(gain) < 2 or not np.all(np.isfinite(gain))
            or np.any(gain < 0)):
        raise NoiseInputError("thermal floor needs a finite |H|^2 on a frequency grid")
    if not (math.isfinite(conductance) and conductance >= 0):
        raise NoiseInputError(f"thermal floor got a conductance of {conductance} S")
    if not (math.isfinite(temp_k) and temp_k > 0):
        raise NoiseInputError(f"thermal floor got a temperature of {temp_k} K")
    return 4 * K_BOLTZMANN * temp_k * conductance * gain


def floor_contribution(total, part, floor):
    """Total density with one device's part raised to at least floor, per frequency."""
    total, part, floor = (np.asarray(x, dtype=float) for x in (total, part, floor))
    if not (total.ndim == 1 and total.shape == part.shape == floor.shape):
        raise NoiseInputError("floor needs total, part and floor on one frequency grid")
    for values, what in ((total, "total"), (part, "part"), (floor, "floor")):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseInputError(f"floor got a negative or nan {what} density")
    if np.any(part > total * (1 + SUM_TOLERANCE)):
        raise NoiseInputError("floor got a part larger than the total density")
    return total - part + np.maximum(part, floor)


# ---------------------------------------------------------------------------
# relaxation time from the transimpedance
# ---------------------------------------------------------------------------
def _basis(s, poles):
    """Real-coefficient partial fractions: 1/(s-a), or a pair's two real forms."""
    columns = []
    k = 0
    while k < len(poles):
        p = poles[k]
        if p.imag == 0:
            columns.append(1 / (s - p))
            k += 1
        else:
            columns.append(1 / (s - p) + 1 / (s - p.conjugate()))
            columns.append(1j / (s - p) - 1j / (s - p.conjugate()))
            k += 2
    return np.array(columns).T


def _solve_scaled(a, b):
    norms = np.linalg.norm(a, axis=0)
    norms[norms == 0] = 1
    x = np.linalg.lstsq(a / norms, b, rcond=None)[0]
    return x / norms


def _real_rows(a):
    return np.vstack([a.real, a.imag])


def _tidy_poles(values):
    """Stable poles, real ones first and each pair as (p, conj p) with Im p > 0."""
    values = np.where(values.real > 0, -values.real + 1j * values.imag, values)
    real = sorted(v.real for v in values if abs(v.imag) <= 1e-9 * abs(v))
    upper = sorted((v for v in values if v.imag > 1e-9 * abs(v)), key=abs)
    poles = [complex(v) for v in real]
    for p in upper:
        poles += [complex(p), complex(p).conjugate()]
    return np.array(poles)


def _relocate(s, h, weight, poles):
    """One relaxed vector-fitting step: the zeros of the weighting function."""
    n_samples = len(s)
    phi = _basis(s, poles)
    n = phi.shape[1]
    ones = np.ones((n_samples, 1))
    rows = weight[:, None] * np.hstack([phi, ones, -h[:, None] * phi, -h[:, None] * ones])
    a = _real_rows(rows)
    b = np.zeros(2 * n_samples)
    # relaxation: the weighting function's mean real part is held at one
    scale = np.linalg.norm(weight * h) / n_samples
    extra = np.zeros(2 * n + 2)
    extra[n + 1:] = scale * np.concatenate([np.sum(phi, axis=0).real, [n_samples]])
    a = np.vstack([a, extra])
    b = np.append(b, scale * n_samples)
    x = _solve_scaled(a, b)
    c_sigma, d_sigma = x[n + 1:2 * n + 1], x[2 * n + 1]
    if abs(d_sigma) < 1e-8:
        d_sigma = math.copysign(1e-8, d_sigma)

    # state-space form of the weighting function, zeros by eigenvalues
    lam = np.zeros((n, n))
    vec = np.zeros(n)
    k = 0
    while k < n:
        p = poles[k]
        if p.imag == 0:
            lam[k, k] = p.real
            vec[k] = 1
            k += 1
        else:
            lam[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            vec[k:k + 2] = [2, 0]
            k += 2
    return _tidy_poles(np.linalg.eigvals(lam - np.outer(vec, c_sigma) / d_sigma))


def _residues(s, h, weight, poles):
    """Complex residues (one per pole), the constant term and the fitted values."""
    phi = _basis(s, poles)
    n = phi.shape[1]
    a = _real_rows(weight[:, None] * np.hstack([phi, np.ones((len(s), 1))]))
    b = np.concatenate([(weight * h).real, (weight * h).imag])
    x = _solve_scaled(a, b)
    fit = phi @ x[:n] + x[n]
    residues = np.zeros(n, dtype=complex)
    k = 0
    while k < n:
        if poles[k].imag == 0:
            residues[k] = x[k]
            k += 1
        else:
            residues[k] = x[k] + 1j * x[k + 1]
            residues[k + 1] = x[k] - 1j * x[k + 1]
            k += 2
    return residues, x[n], fit


def vector_fit(freq, h, n_poles=10, iterations=8):
    """Fit h(j 2 pi f) with n_poles stable poles (Gustavsen's relaxed vector fitting).

    Returns (poles, residues, constant, relative rms error), the error being
    the rms of |fit - h| / |h| over the grid.
    """
    freq, h = _check_grid(freq, h, "vector fit")
    h = np.asarray(h, dtype=complex)
    if np.any(h == 0):
        raise NoiseInputError("vector fit got a zero transimpedance")
    s = 2j * math.pi * freq
    weight = 1 / np.abs(h)
    beta = 2 * math.pi * np.logspace(math.log10(freq[0]), math.log10(freq[-1]), n_poles // 2)
    poles = _tidy_poles(np.concatenate([-beta / 100 + 1j * beta, -beta / 100 - 1j * beta]))
    for _ in range(iterations):
        poles = _relocate(s, h, weight, poles)
    residues, constant, fit = _residues(s, h, weight, poles)
    error = float(np.sqrt(np.mean(np.abs((fit - h) / h) ** 2)))
    return poles, residues, constant, error


def _pole_groups(poles, residues):
    """(pole, share of the impulse response's energy) per real pole or pair."""
    groups = []
    k = 0
    while k < len(poles):
        size = 1 if poles[k].imag == 0 else 2
        p = poles[k:k + size]
        r = residues[k:k + size]
        energy = np.sum(np.outer(r, r.conj()) / -(p[:, None] + p[None, :].conj())).real
        groups.append((complex(p[0]), max(float(energy), 0.0)))
        k += size
    total = sum(energy for _, energy in groups)
    if not total > 0:
        raise NoiseInputError("the fitted transimpedance has no impulse-response energy")
    return [(p, energy / total) for p, energy in groups]


def slowest_pole(freq, z, significance=0.01, n_poles=10, iterations=8):
    """Relaxation time of the FD variance from FD's transimpedance z(j 2 pi f).

    z is fitted by relaxed vector fitting (n_poles stable poles, starting as
    complex pairs log-spaced over the band, real-symmetric).  A fit whose
    relative rms error exceeds 2 % raises NoiseInputError.  Each real pole or
    complex pair is weighed by its own share of the energy of the impulse
    response, the integral of h(t)^2, that is of the stationary variance for
    noise entering at FD.  The slowest pole holding at least `significance`
    of it sets tau = 1 / |Re p|, so that the variance relaxes as
    exp(-2 t / tau).  Poles outside the band are not resolved, so a pole
    fitted below the lowest frequency only says that the node is that slow.

    The threshold is 1 % because the held node B of the scheduled loop adds
    a slow pole whose share stays near 5 % along the edge.  Skipping it
    overstates the reduction by up to 1 dB against exact covariance
    propagation of the same loop.

    Returns (tau, poles), poles being a list of (pole, share) from the
    slowest, one entry (Im p >= 0) per pair.
    """
    poles, residues, _, error = vector_fit(freq, z, n_poles, iterations)
    if error > FIT_TOLERANCE:
        raise NoiseInputError(f"vector fit of the transimpedance is {100 * error:.1f} % rms "
                              f"off, above {100 * FIT_TOLERANCE:.0f} %")
    groups = sorted(_pole_groups(poles, residues), key=lambda g: abs(g[0].real))
    for pole, share in groups:
        if share >= significance:
            return 1 / abs(pole.real), groups
    raise NoiseInputError("no pole holds the significant share of the transimpedance")


# ---------------------------------------------------------------------------
# tracking along the edge
# ---------------------------------------------------------------------------
def _mean_rate(rate_a, rate_b):
    """Logarithmic mean of two relaxation rates, exact for tau exponential in time."""
    if rate_a == rate_b:
        return rate_a
    if rate_a > 0 and rate_b > 0 and math.isfinite(rate_a) and math.isfinite(rate_b):
        return (rate_a - rate_b) / math.log(rate_a / rate_b)
    return 0.5 * (rate_a + rate_b)


def _interval_decays(name, times, tau):
    """2 dt / tau of each interval, with the log-mean rate of its ends."""
    times = np.asarray(times, dtype=float)
    tau = np.asarray(tau, dtype=float)
    if times.ndim != 1 or len(times) < 1 or times.shape != tau.shape:
        raise NoiseInputError(f"{name} needs times and tau of one length")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise NoiseInputError(f"{name} needs finite, rising times")
    if np.any(np.isnan(tau)) or np.any(tau < 0):
        raise NoiseInputError(f"{name} got a negative or nan relaxation time")
    with np.errstate(divide="ignore"):
        rates = 1.0 / tau
    return np.array([2.0 * _mean_rate(float(rates[k]), float(rates[k + 1])) * (times[k + 1] - times[k])
                     for k in range(len(times) - 1)])


def track(times, s2, tau, v0=None) -> float:
    """FD variance at the last operating point, tracked from the first.

    Between points k and k + 1 the variance relaxes towards the mean of s2_k
    and s2_k+1 by the exact exponential step of dv/dt = 2 (s2 - v) / tau.
    The interval's rate 1/tau is the logarithmic mean of its end rates,
    which is exact when tau grows exponentially with time as M1's resistance
    does along the edge.  An end with tau = 0 or inf uses the arithmetic mean
    of the rates instead (inf, M1 off, is allowed).  The start is v0, or s2 at
    the top of the edge.
    """
    s2 = np.asarray(s2, dtype=float)
    if s2.ndim != 1 or np.shape(times) != s2.shape:
        raise NoiseInputError("track needs times, s2 and tau of one length")
    decays = _interval_decays("track", times, tau)
    if not np.all(np.isfinite(s2)) or np.any(s2 < 0):
        raise NoiseInputError("track got a negative or nan stationary variance")
    v = float(s2[0]) if v0 is None else float(v0)
    if not math.isfinite(v) or v < 0:
        raise NoiseInputError("track got a negative or nan starting variance")

    for k, decay in enumerate(decays):
        target = 0.5 * (s2[k] + s2[k + 1])
        v = target + (v - target) * math.exp(-decay)
    return v


def memory_start(times, tau, depth) -> int:
    """Last point before the end from which the end keeps exp(-depth) of the variance.

    Walking back from the last point, the decays 2 dt / tau of the intervals
    (log-mean rates, as in track) are summed until they reach depth. A track
    that starts there from the stationary variance differs from one started
    earlier by at most exp(-depth) of the starting error.
    """
    if not depth > 0:
        raise NoiseInputError("memory_start needs a positive depth")
    decays = _interval_decays("memory_start", times, tau)
    total = 0.0
    for k in range(len(decays) - 1, -1, -1):
        total += decays[k]
        if total >= depth:
            return k
    return 0


def reduction_db(ktc, frozen) -> float:
    """Reduction of the frozen variance against the hard reset's kT/C."""
    if not (math.isfinite(ktc) and math.isfinite(frozen) and ktc > 0 and frozen > 0):
        raise NoiseInputError("reduction needs two positive variances")
    return 10 * math.log10(ktc / frozen)
