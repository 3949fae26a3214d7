# ---------------------------------------------------------------------------
# test_tracking.py  known answers for the variance-tracking estimator
# ---------------------------------------------------------------------------
import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import solve_continuous_lyapunov

import loop
import tracking
from tracking import ContributionError, NoiseInputError

CASES = Path(__file__).resolve().parent / "cases"
K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
TEMP = 300.15
KT = K_BOLTZMANN * TEMP
C_FD = 4.5e-15
N_UT = 0.030
VDD = 3.3


def close(value, expected, rel):
    return abs(value / expected - 1) <= rel


def estimate(times, freq, psds, impedances, **kw):
    """Frozen variance by the estimator's own steps: variance, pole, track."""
    s2 = [tracking.variance(freq, psd) for psd in psds]
    tau = [tracking.slowest_pole(freq, z, **kw)[0] for z in impedances]
    return tracking.track(times, s2, tau)


def ramp(edge_s, r_start, r_stop, dv=0.01):
    """Step times and M1 resistances of a straight edge, R growing by e per n U_T."""
    slope = VDD / edge_s
    levels = np.arange(0.0, N_UT * math.log(r_stop / r_start), dv)
    return levels / slope, r_start * np.exp(levels / N_UT)


# ---------------------------------------------------------------------------
# closed-form nodes
# ---------------------------------------------------------------------------
WIDE = np.logspace(-3, 11, 281)


def rc_node(r, c, freq=WIDE):
    s = 2j * math.pi * freq
    z = r / (1 + s * r * c)
    return 4 * KT / r * np.abs(z) ** 2, z


def first_order_loop(r, c, gain, freq=WIDE):
    # FD's drain is driven to -K v_FD with no delay
    s = 2j * math.pi * freq
    g = 1 / r
    z = 1 / (g * (1 + gain) + s * c)
    return 4 * KT * g * np.abs(z) ** 2, z


def integrator_loop(r, c, unity_rad, freq=WIDE):
    # the drain is driven by an integrator of FD, v_rd = -(w_u / s) v_FD
    s = 2j * math.pi * freq
    g = 1 / r
    z = s / (c * s ** 2 + g * s + g * unity_rad)
    return 4 * KT * g * np.abs(z) ** 2, z


@pytest.mark.parametrize("edge_s", [6e-6, 1e-6])
def test_rc_node_freezes_at_ktc(edge_s):
    times, resistances = ramp(edge_s, 1e5, 1e11)
    nodes = [rc_node(r, C_FD) for r in resistances]
    frozen = estimate(times, WIDE, *zip(*nodes))
    assert close(frozen, KT / C_FD, 0.01)

    # the same check must catch a factor of two in C
    nodes = [rc_node(r, C_FD / 2) for r in resistances]
    frozen = estimate(times, WIDE, *zip(*nodes))
    assert not close(frozen, KT / C_FD, 0.01)
    assert close(frozen, 2 * KT / C_FD, 0.01)


def test_rc_node_pole():
    for r in (1e6, 1e9):
        tau, poles = tracking.slowest_pole(WIDE, rc_node(r, C_FD)[1])
        assert close(tau, r * C_FD, 0.02)
        assert max(share for _, share in poles) > 0.99


@pytest.mark.parametrize("gain", [4.5, 10.0, 20.0])
def test_first_order_loop(gain):
    times, resistances = ramp(6e-6, 1e5, 1e11)
    nodes = [first_order_loop(r, C_FD, gain) for r in resistances]
    expected = KT / ((1 + gain) * C_FD)
    frozen = estimate(times, WIDE, *zip(*nodes))
    assert close(frozen, expected, 0.01)
    assert not close(frozen, KT / (gain * C_FD), 0.01)
    assert not close(frozen, KT / ((1 + gain) ** 2 * C_FD), 0.01)

    r = 1e8
    tau, _ = tracking.slowest_pole(WIDE, first_order_loop(r, C_FD, gain)[1])
    assert close(tau, r * C_FD / (1 + gain), 0.02)


def test_pure_integrator_leaves_ktc():
    # an integrator gives no reduction at any gain
    unity = 2 * math.pi * 100e3
    freq = np.logspace(-3, 11, 1401)
    # R C_FD from 0.45 ns to 4 / w_u, so that the pair is never sharper than Q = 2
    times, resistances = ramp(6e-6, 1e5, 4 / (unity * C_FD))
    nodes = [integrator_loop(r, C_FD, unity, freq) for r in resistances]
    for psd, _ in nodes:
        assert close(tracking.variance(freq, psd), KT / C_FD, 0.01)
    frozen = estimate(times, freq, *zip(*nodes))
    assert close(frozen, KT / C_FD, 0.01)
    assert abs(tracking.reduction_db(KT / C_FD, frozen)) < 0.05


# ---------------------------------------------------------------------------
# resonant loops computed exactly
# ---------------------------------------------------------------------------
def two_pole_loop(fd_rad, ota_rad, gain, freq):
    """FD through R to a drain driven by an OTA of one pole: exact s2, pole and z."""
    g = fd_rad * C_FD
    a_mat = np.array([[-fd_rad, fd_rad], [-ota_rad * gain, -ota_rad]])
    noise = np.array([[1 / C_FD], [0.0]])
    bwb = noise @ noise.T * 2 * KT * g
    s2 = solve_continuous_lyapunov(a_mat, -bwb)[0, 0]
    closed = (KT / C_FD) * (fd_rad * (1 + gain) + ota_rad) / ((1 + gain) * (fd_rad + ota_rad))
    assert close(s2, closed, 1e-9)
    s = 2j * math.pi * freq
    z = (s + ota_rad) / (C_FD * (s ** 2 + (fd_rad + ota_rad) * s + fd_rad * ota_rad * (1 + gain)))
    poles = np.linalg.eigvals(a_mat)
    return s2, 4 * KT * g * np.abs(z) ** 2, z, 1 / np.min(np.abs(poles.real))


def test_two_pole_loop_of_high_gain():
    freq = np.logspace(0, 10, 2001)
    for fd_rad, ota_rad in ((2.2e6, 2.2e6), (1e6, 5e6), (5e6, 1e6)):
        s2, psd, z, tau_exact = two_pole_loop(fd_rad, ota_rad, 1000.0, freq)
        assert close(tracking.variance(freq, psd), s2, 0.01)
        tau, poles = tracking.slowest_pole(freq, z)
        assert close(tau, tau_exact, 0.02)
        assert any(close(1 / abs(p.real), tau, 1e-9) and p.imag > 0 for p, _ in poles)
        # the single-pole formula is off by orders of magnitude here
        assert tau_exact / (psd[0] / (4 * s2)) > 10


def loop_point(model, resistance, freq):
    """Exact FD variance, density, transimpedance and visible poles of model/loop.py."""
    cap, cond, _, _ = loop.matrices(model, 1 / resistance)
    a_mat, bwb = loop._system(model, 1 / resistance)
    s2 = solve_continuous_lyapunov(a_mat, -bwb)[loop.FD, loop.FD]

    size = a_mat.shape[0]
    s = 2j * math.pi * freq
    eye = np.broadcast_to(np.eye(size), (len(s), size, size))
    transfer = np.linalg.solve(s[:, None, None] * np.eye(size) - a_mat, eye)[:, loop.FD, :]
    psd = 2 * np.einsum("fi,ij,fj->f", transfer, bwb, transfer.conj()).real
    z = np.linalg.solve(cond + s[:, None, None] * cap, eye)[:, loop.FD, loop.FD]

    # z(s) = sum r_k / (s - p_k), energy of each real pole or pair
    values, vectors = np.linalg.eig(a_mat)
    residues = vectors[loop.FD, :] * (np.linalg.inv(vectors) @ np.linalg.inv(cap))[:, loop.FD]
    groups = []
    for k in np.argsort(np.abs(values.real)):
        if values[k].imag < 0:
            continue
        members = [k]
        if values[k].imag > 0:
            members.append(int(np.argmin(np.abs(values - values[k].conjugate()))))
        p, r = values[members], residues[members]
        energy = np.sum(np.outer(r, r.conj()) / -(p[:, None] + p[None, :].conj())).real
        groups.append((values[k], energy))
    total = sum(energy for _, energy in groups)
    return s2, psd, z, [(p, energy / total) for p, energy in groups]


def slowest_visible(groups, significance=0.01):
    for p, share in groups:
        if share >= significance:
            return 1 / abs(p.real)


@pytest.mark.parametrize("resistance", [1e6, 3e6, 1e7])
def test_loop_model_resonant_points(resistance):
    # the fixed gain of 15 has about 3 degrees of margin, so FD rings
    model = dataclasses.replace(loop.Loop(), **loop.TABLE_ROWS["fixed_15"])
    freq = np.logspace(0, 10, 1001)
    s2, psd, z, groups = loop_point(model, resistance, freq)
    assert s2 > 1.5 * model.ktc()
    assert close(tracking.variance(freq, psd), s2, 0.01)
    tau, _ = tracking.slowest_pole(freq, z)
    assert close(tau, slowest_visible(groups), 0.02)
    assert tau / (psd[0] / (4 * s2)) > 10


def track_loop_model(model, edge_s, formula=False):
    """Reduction by the estimator on model/loop.py's own edge, R from 1e5 to 1e12 Ohm."""
    freq = np.logspace(0, 10, 201)
    v_top = loop._v_for_resistance(model, 1e5)
    levels = np.arange(v_top, loop._v_for_resistance(model, 1e12), -0.01)
    times = (v_top - levels) / (model.vdd / edge_s)
    s2, tau = [], []
    for level in levels:
        _, psd, z, _ = loop_point(model, 1 / float(model.g_reset(level)), freq)
        s2.append(tracking.variance(freq, psd))
        if formula:
            tau.append(psd[0] / (4 * s2[-1]))
        else:
            tau.append(tracking.slowest_pole(freq, z)[0])
    return tracking.reduction_db(model.ktc(), tracking.track(times, s2, tau))


@pytest.mark.parametrize("row", ["fixed_4p5", "scheduled_500u", "scheduled_1m"])
@pytest.mark.parametrize("edge_s", [6e-6, 1e-6])
def test_track_against_covariance_propagation(row, edge_s):
    model = dataclasses.replace(loop.Loop(), **loop.TABLE_ROWS[row])
    exact = loop.reduction_db(model, edge_s)
    estimated = track_loop_model(model, edge_s)
    assert abs(estimated - exact) < 1.0


def test_single_pole_formula_overstates_reduction():
    model = dataclasses.replace(loop.Loop(), **loop.TABLE_ROWS["scheduled_500u"])
    exact = loop.reduction_db(model, 1e-6)
    assert track_loop_model(model, 1e-6, formula=True) - exact > 3.0


# ---------------------------------------------------------------------------
# coupled ramp through M1
# ---------------------------------------------------------------------------
C_OVERLAP = 0.125e-15


def coupled_ramp(edge_s, from_transient):
    """Frozen variance of FD with the ramp's overlap current through M1.

    M1 is taken in weak inversion with n = 1, FD as its source: the current
    from the reset drain is I = I_s (exp(x / U_T) - 1), x being the drop across
    it and I_s falling by e every U_T of RST.  Its conductance is (I + I_s) / U_T
    and its shot noise 2 q (I + 2 I_s), so s2 = kT/C (I + 2 I_s) / (2 (I + I_s))
    and tau = C U_T / (I + I_s).  The overlap current I_c = C_ov slope flows
    through M1 only while M1 can follow, and the transient gives I(t).
    """
    ut = KT / Q_ELECTRON
    slope = VDD / edge_s
    rate = slope / ut
    current = C_OVERLAP * slope
    i_top = 1e-6

    def saturation(t):
        return i_top * np.exp(-rate * t)

    steps = np.arange(0.0, VDD / slope, 0.01 / slope)
    if from_transient:
        # y = exp(-x / U_T) obeys the linear y' = -(I_c + I_s) y / (C U_T) + I_s / (C U_T)
        fine = np.linspace(0.0, steps[-1], 40 * len(steps) + 1)
        y = np.empty_like(fine)
        y[0] = saturation(0.0) / (current + saturation(0.0))
        for n in range(len(fine) - 1):
            i_s = saturation(0.5 * (fine[n] + fine[n + 1]))
            a = (current + i_s) / (C_FD * ut)
            y[n + 1] = i_s / (C_FD * ut * a) + (y[n] - i_s / (C_FD * ut * a)) * math.exp(
                -a * (fine[n + 1] - fine[n]))
        i_m1 = saturation(steps) * (1 / np.interp(steps, fine, y) - 1)
    else:
        # the current is forced through M1 at every step, as a DC source would
        i_m1 = np.full(len(steps), current)

    i_s = saturation(steps)
    s2 = KT / C_FD * (i_m1 + 2 * i_s) / (2 * (i_m1 + i_s))
    tau = C_FD * ut / (i_m1 + i_s)
    return tracking.track(steps, s2, tau)


@pytest.mark.parametrize("edge_s", [6e-6, 1e-6])
def test_coupled_ramp_freezes_at_ktc(edge_s):
    frozen = coupled_ramp(edge_s, from_transient=True)
    assert abs(tracking.reduction_db(KT / C_FD, frozen)) < 0.2


@pytest.mark.parametrize("edge_s", [6e-6, 1e-6])
def test_coupled_ramp_forced_current_reads_three_db(edge_s):
    # with no loop at all, forcing the current reports about 3 dB (kT/2C)
    frozen = coupled_ramp(edge_s, from_transient=False)
    assert tracking.reduction_db(KT / C_FD, frozen) > 2.5
    assert close(frozen, KT / (2 * C_FD), 0.05)


# ---------------------------------------------------------------------------
# tracking arithmetic
# ---------------------------------------------------------------------------
def test_track_single_relaxation():
    # a step of s2 at t = 0 relaxes as exp(-2 t / tau)
    times = np.linspace(0, 1e-6, 11)
    s2 = np.full(11, 2.0)
    tau = np.full(11, 1e-6)
    v = tracking.track(times, s2, tau, v0=1.0)
    assert close(v, 2.0 - math.exp(-2.0), 1e-12)


def test_track_frozen_and_instant():
    times = [0.0, 1.0, 2.0]
    assert tracking.track(times, [1.0, 0.5, 0.25], [math.inf] * 3) == 1.0
    assert close(tracking.track(times, [1.0, 0.5, 0.25], [0.0] * 3), 0.375, 1e-12)


@pytest.mark.parametrize("times, s2, tau, v0", [
    ([0.0, 1.0, 1.0], [1, 1, 1], [1, 1, 1], None),
    ([0.0, 2.0, 1.0], [1, 1, 1], [1, 1, 1], None),
    ([0.0, 1.0, 2.0], [1, -1, 1], [1, 1, 1], None),
    ([0.0, 1.0, 2.0], [1, math.nan, 1], [1, 1, 1], None),
    ([0.0, 1.0, 2.0], [1, 1, 1], [1, -1, 1], None),
    ([0.0, 1.0, 2.0], [1, 1, 1], [1, math.nan, 1], None),
    ([0.0, math.nan, 2.0], [1, 1, 1], [1, 1, 1], None),
    ([0.0, 1.0, 2.0], [1, 1, 1], [1, 1, 1], -1.0),
    ([0.0, 1.0], [1, 1, 1], [1, 1, 1], None),
])
def test_track_rejects(times, s2, tau, v0):
    with pytest.raises(NoiseInputError):
        tracking.track(times, s2, tau, v0)


def test_reduction_db():
    assert close(tracking.reduction_db(11.0, 1.0), 10.4139, 1e-4)
    for ktc, frozen in ((1.0, 0.0), (0.0, 1.0), (1.0, math.nan), (-1.0, 1.0)):
        with pytest.raises(NoiseInputError):
            tracking.reduction_db(ktc, frozen)


def test_variance_of_flat_density():
    freq = np.logspace(0, 6, 601)
    assert close(tracking.variance(freq, np.full(601, 2.0)), 2.0 * (1e6 - 1), 1e-4)
    with pytest.raises(NoiseInputError):
        tracking.variance(freq[::-1], np.ones(601))
    with pytest.raises(NoiseInputError):
        tracking.variance(freq, np.full(601, -1.0))


def test_poor_fit_is_refused():
    # a delay is no rational function of few poles
    freq = np.logspace(3, 9, 301)
    z = 1e6 / (1 + 2j * math.pi * freq * 1e-6) * np.exp(-2j * math.pi * freq * 1e-7)
    with pytest.raises(NoiseInputError, match="vector fit"):
        tracking.slowest_pole(freq, z, n_poles=4)


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------
def write_table(path, freq, vectors, single_scale=True):
    """A table as wrdata writes it, complex vectors as two columns."""
    names, columns = [], []
    for name, values in vectors.items():
        values = np.asarray(values)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        if not single_scale:
            names.append("frequency")
            columns.append(freq)
        names += [name] * len(parts)
        columns += parts
    if single_scale:
        names.insert(0, "frequency")
        columns.insert(0, freq)
    lines = [" ".join(f"{name:<15s}" for name in names)]
    for row in np.array(columns).T:
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("single_scale", [True, False])
def test_read_noise_table(tmp_path, single_scale):
    freq = np.logspace(0, 10, 101)
    psd, _ = rc_node(1e6, C_FD, freq)
    vectors = {
        "inoise_spectrum": psd * 3,
        "onoise.m.xloop.xrst.msky130_fd_pr__nfet_g5v0d10v5": 0.75 * psd,
        "onoise.m.xloop.xrst.msky130_fd_pr__nfet_g5v0d10v5.id": 0.5 * psd,
        "onoise.m.xloop.xrst.msky130_fd_pr__nfet_g5v0d10v5.1overf": 0.25 * psd,
        "onoise_r1": 0.25 * psd,
        "onoise_r1_thermal": 0.25 * psd,
        "onoise_r1_1overf": 0 * psd,
        "onoise_spectrum": psd,
    }
    path = write_table(tmp_path / "noise.txt", freq, vectors, single_scale)
    read_freq, total, contributions = tracking.read_noise_table(path)
    assert np.allclose(read_freq, freq, rtol=1e-8)
    assert np.allclose(total, psd, rtol=1e-8)
    assert sorted(contributions) == ["r1", "xloop.xrst"]
    assert np.allclose(contributions["xloop.xrst"], 0.75 * psd, rtol=1e-8)


def test_read_ac_table_layouts(tmp_path):
    freq = np.logspace(0, 10, 101)
    _, z = rc_node(1e6, C_FD, freq)
    for single_scale in (True, False):
        path = write_table(tmp_path / "ac.txt", freq, {"v(fd)": z, "v(vrd)": 0 * z},
                           single_scale)
        read_freq, read_z = tracking.read_ac_table(path, "v(fd)")
        assert np.allclose(read_z, z, rtol=1e-7)
        with pytest.raises(NoiseInputError, match="name the one"):
            tracking.read_ac_table(path)


def run_ngspice(folder, name, body):
    deck = folder / f"{name}.cir"
    deck.write_text(f"{name} of an RC node\n{body}\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True,
                   capture_output=True, timeout=60)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_tables_from_ngspice(tmp_path):
    node = f"R1 vrd fd 1meg\nC1 fd 0 {C_FD}\n"
    run_ngspice(tmp_path, "noise", f"""V1 vrd 0 dc 0 ac 1
{node}.control
set num_threads=1
set sqrnoise
noise v(fd) V1 dec 50 1 1e10 1
setplot noise1
set wr_vecnames
wrdata pairs.txt all
set wr_singlescale
wrdata single.txt all
.endc""")
    run_ngspice(tmp_path, "transimpedance", f"""V1 vrd 0 dc 0
I1 0 fd dc 0 ac 1
{node}.control
set num_threads=1
ac dec 20 1 1e10
set wr_vecnames
set wr_singlescale
wrdata ac.txt v(fd)
.endc""")
    for name in ("pairs.txt", "single.txt"):
        freq, total, contributions = tracking.read_noise_table(tmp_path / name)
        assert list(contributions) == ["r1"]
        # ngspice runs at 27 C
        assert close(tracking.variance(freq, total), K_BOLTZMANN * 300.15 / C_FD, 0.01)
    freq, z = tracking.read_ac_table(tmp_path / "ac.txt")
    assert close(tracking.slowest_pole(freq, z)[0], 1e6 * C_FD, 0.02)


@pytest.mark.parametrize("name, message", [
    ("noise_empty.txt", "empty file"),
    ("noise_header_only.txt", "no numeric rows"),
    ("noise_no_header.txt", "column names"),
    ("noise_text_in_number.txt",
     "line 3, column 3 .onoise_r1. holds '7.3671405O-18', not a number"),
    ("noise_ragged_row.txt", "ragged row, line 3"),
    ("noise_falling_frequency.txt", "frequencies not rising at line 4"),
    ("noise_no_total.txt", "no onoise_spectrum"),
    ("noise_sum_mismatch.txt", "add up to .* at 1.26 Hz"),
    ("ac_text_in_number.txt", "holds 'overflow', not a number"),
    ("ac_ragged_row.txt", "ragged row, line 3"),
    ("ac_real_only.txt", "real and imaginary"),
])
def test_garbled_input(name, message):
    reader = tracking.read_ac_table if name.startswith("ac_") else tracking.read_noise_table
    with pytest.raises(NoiseInputError, match=message) as caught:
        reader(CASES / name)
    assert not isinstance(caught.value, ContributionError)


def test_missing_file(tmp_path):
    for reader in (tracking.read_noise_table, tracking.read_ac_table):
        with pytest.raises(NoiseInputError, match="no such file"):
            reader(tmp_path / "absent.txt")


def test_negative_contribution_names_device():
    with pytest.raises(ContributionError,
                       match=r"negative noise contribution from xloop\.xota\.xm5 \(id\) "
                             r"at 1\.26e\+06 Hz"):
        tracking.read_noise_table(CASES / "noise_negative_contribution.txt")


def test_nan_contribution_names_device():
    with pytest.raises(ContributionError,
                       match=r"nan noise contribution from xloop\.xrst\.rbody at 1e\+04 Hz"):
        tracking.read_noise_table(CASES / "noise_nan_contribution.txt")


@pytest.mark.parametrize("share, fails", [(1e-9, False), (2.4e-4, False), (5e-3, True),
                                          (0.04, True)])
def test_negligible_negative_contribution(tmp_path, share, fails):
    # a level shifter's fully-on pull-down comes out slightly below zero
    freq = np.logspace(0, 10, 101)
    psd, _ = rc_node(1e6, C_FD, freq)
    vectors = {"onoise_r1": psd, "onoise.m.xfix.xlk1.xmn1.msky130_fd_pr__nfet_g5v0d10v5":
               -share * psd, "onoise_spectrum": psd}
    path = write_table(tmp_path / "noise.txt", freq, vectors)
    if fails:
        with pytest.raises(ContributionError, match=r"xfix\.xlk1\.xmn1"):
            tracking.read_noise_table(path)
    else:
        _, total, contributions = tracking.read_noise_table(path)
        assert np.all(contributions["xfix.xlk1.xmn1"] == 0)
        assert np.allclose(total, psd, rtol=1e-12)


# ---------------------------------------------------------------------------
# where the frozen variance stops remembering
# ---------------------------------------------------------------------------
def test_memory_start_of_a_constant_tau():
    # each interval forgets 2 dt / tau = 2, so depth 4 needs the last two
    times = np.arange(10.0)
    assert tracking.memory_start(times, np.ones(10), 4.0) == 7
    assert tracking.memory_start(times, np.full(10, 2.0), 4.0) == 5
    assert tracking.memory_start(times, np.ones(10), 100.0) == 0


def test_memory_start_keeps_the_end_within_depth():
    times = np.linspace(0, 1e-6, 200)
    tau = 1e-8 * np.exp(times / 2e-7)
    s2 = 1e-7 * (1 + times / 1e-6)
    start = tracking.memory_start(times, tau, 8.0)
    assert 0 < start < 199
    full = tracking.track(times, s2, tau, v0=0.0)
    late = tracking.track(times[start:], s2[start:], tau[start:])
    assert abs(late / full - 1) < 1e-3
    # started from zero well after it, the end still remembers the start
    short = tracking.track(times[start + 20:], s2[start + 20:], tau[start + 20:], v0=0.0)
    assert abs(short / full - 1) > 1e-3


@pytest.mark.parametrize("times, tau, depth", [
    ([0.0, 1.0], [1.0], 1.0),
    ([0.0, 0.0], [1.0, 1.0], 1.0),
    ([0.0, 1.0], [1.0, -1.0], 1.0),
    ([0.0, 1.0], [1.0, math.nan], 1.0),
    ([0.0, 1.0], [1.0, 1.0], 0.0),
])
def test_memory_start_rejects(times, tau, depth):
    with pytest.raises(NoiseInputError):
        tracking.memory_start(times, tau, depth)
