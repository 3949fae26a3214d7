# ---------------------------------------------------------------------------
# model.py  reset-noise model against the transistor estimate
# ---------------------------------------------------------------------------
"""Model bench: the reset-noise model and the transistor estimate at one corner.

Figures named model_* come from model/reset_noise.py, with its loop
parameters taken from simulations of the netlist that signoff hands over.
Figures named estimate_* are the noise bench's transistor estimate, made
here with M1 at nominal. All noise figures are estimates.
"""

import concurrent.futures
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)
import netlist  # noqa: E402
import noise  # noqa: E402
import reset_noise  # noqa: E402
import tracking  # noqa: E402
from noise import NoiseBenchError  # noqa: E402
from reset_noise import ModelInputError  # noqa: E402

LEVEL_STEP_V = 0.02
WORKERS = 2
SWEEP_US = (1, 2, 3, 4, 6, 10)
MODE_US = {"1us": 1.0, "6us": 6.0}
M1_MODEL = noise.M1_MODEL
FOLLOWER_MODEL = "sky130_fd_pr__nfet_03v3_nvt"

# Each level takes M1's current on the edge, so that M1 sits where the edge
# puts it, and a 1 A AC current drawn out of FD gives K(jw) and C_FD.
STEP = """alter vramp dc = {level:.4f}
alter ifd dc = {current:.6e}
op
let gds = {gds}
let fdop = v({fd})
let colop = v(col)
let vrefop = v(vref)
echo "{index} {level:.4f} {current:.6e} $&gds $&fdop $&colop $&vrefop" >> levels.txt
ac dec 10 1 10g
wrdata inject_{index} v({fd}) v(vrd) v(col)
destroy all
"""

LOOP = """model: loop parameters at quasi-static levels of the edge
{core}
{stepped}
.option gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""

# The devices other than M1 are read at the freeze as .noise gives them,
# because FD's variance there holds the follower's and select device's wide
# band noise, coupled in through the follower's gate, as well as what enters
# inside the loop.
OTHERS = """model: noise of the devices other than M1 at the freeze
{core}
{stepped}
.option gmin=1e-15
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
alter vramp dc = {level:.4f}
alter ifd dc = {current:.6e}
noise v({fd}) im1 dec 10 1 10g 1
setplot noise1
wrdata others all
.endc
.end
"""


class ModelBenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# results of the ngspice runs
# ---------------------------------------------------------------------------
def read_levels(path):
    """(index, level, current, g_ds, FD, COL, VREF) of each level run, in order."""
    try:
        rows = noise.read_rows(path, 7, "level")
    except NoiseBenchError as err:
        raise ModelBenchError(str(err)) from None
    if [row[0] for row in rows] != list(range(len(rows))):
        raise ModelBenchError(f"{path}: levels are not numbered from 0")
    if len(rows) < 3:
        raise ModelBenchError(f"{path}: {len(rows)} levels, three or more are needed")
    return rows


# ---------------------------------------------------------------------------
# device areas for the offset spread
# ---------------------------------------------------------------------------
def _area(device):
    """Gate area (m^2) of one device, its W and L being in um."""
    try:
        return (netlist.number(device.params["w"], device.where)
                * netlist.number(device.params["l"], device.where)
                * netlist.number(device.params.get("m", "1"), device.where) * 1e-12)
    except KeyError:
        raise ModelBenchError(f"{device.where} has no w or l") from None


def device_areas(path):
    """Gate areas (m^2) of one OTA input, of the follower and of M1 in the loop core."""
    try:
        blocks = netlist.read_subcircuits([path])
        if "loopcore" not in blocks:
            raise ModelBenchError(f"{path}: no loopcore subcircuit")

        # the loop core's devices, with those of the blocks it instantiates
        devices = []
        for instance in blocks["loopcore"]:
            devices += blocks.get(instance.master, [instance])

        # nets are drain, gate, source and body
        side = sum(_area(d) for d in devices if d.master == M1_MODEL and len(d.nets) == 4
                   and d.nets[1] in ("col", "inn") and "tail" in d.nets[2])
        followers = [_area(d) for d in devices if d.master == FOLLOWER_MODEL]
        resets = [_area(d) for d in devices
                  if d.master == M1_MODEL and len(d.nets) == 4 and d.nets[1] == "rst"]
    except netlist.NetlistError as err:
        raise ModelBenchError(str(err)) from None
    if not side > 0 or len(followers) != 1 or len(resets) != 1:
        raise ModelBenchError(f"{path}: found {side:.3g} m^2 on the OTA's column input, "
                              f"{len(followers)} followers and {len(resets)} reset devices")
    return side, followers[0], resets[0]


# ---------------------------------------------------------------------------
# one edge of the ramp generator
# ---------------------------------------------------------------------------
def slope_at(time, ramp, levels):
    """RST's slope (V/s) at each level of the falling edge, from the transient."""
    falling = time >= noise.RAMP_START_S
    t, v = time[falling], ramp[falling]
    order = np.argsort(v)
    return np.interp(levels, v[order], np.gradient(v, t)[order])


def measure_loop(work, env, levels, currents):
    """Level records of the loop core, each with its DC operating point."""
    os.makedirs(work, exist_ok=True)
    if os.path.exists(os.path.join(work, "levels.txt")):
        os.remove(os.path.join(work, "levels.txt"))
    steps = "".join(STEP.format(level=level, current=current, index=k, fd=env["fd"],
                                gds=env["gds"])
                    for k, (level, current) in enumerate(zip(levels, currents)))
    core = noise.CORE.format(shift=0.0, **env)
    stepped = noise.STEPPED.format(vdd=env["vdd"], fd=env["fd"], vrd=noise.VRD)
    noise.ngspice(work, "loop.sp", LOOP.format(core=core, stepped=stepped, steps=steps))
    return read_loop(work, env["fd"], len(levels))


def read_loop(work, fd, count):
    """Level records and (FD, COL - VREF, follower gain) of each level of a loop run."""
    rows = read_levels(os.path.join(work, "levels.txt"))
    if len(rows) != count:
        raise ModelBenchError(f"{work}: {len(rows)} levels written of {count} run")
    points, operating = [], []
    for index, level, _, gds, fd_level, col, vref in rows:
        path = os.path.join(work, f"inject_{index}")
        freq, v_fd = tracking.read_ac_table(path, f"v({fd})")
        _, v_vrd = tracking.read_ac_table(path, "v(vrd)")
        _, v_col = tracking.read_ac_table(path, "v(col)")
        gain, capacitance = reset_noise.loop_from_injection(freq, v_fd, v_vrd, gds)
        points.append(reset_noise.level_point(level, freq, gain, capacitance, 1 / gds))
        operating.append((fd_level, col - vref, abs(v_col[0] / v_fd[0])))
    return points, np.array(operating)


def others_variance(work, env, level, current):
    """FD variance at one level from every device but M1."""
    core = noise.CORE.format(shift=0.0, **env)
    stepped = noise.STEPPED.format(vdd=env["vdd"], fd=env["fd"], vrd=noise.VRD)
    noise.ngspice(work, "others.sp", OTHERS.format(core=core, stepped=stepped, level=level,
                                                   current=current, fd=env["fd"]))
    freq, total, parts = tracking.read_noise_table(os.path.join(work, "others"))
    if env["m1"] not in parts:
        raise ModelBenchError(f"{work}/others has no contribution of {env['m1']}")
    return tracking.variance(freq, total - parts[env["m1"]])


def interpolate_at(points, values, level):
    levels = np.array([p.level for p in points])
    return np.array([np.interp(level, levels[::-1], column[::-1]) for column in values.T])


def run_edge(folder, env, c_fd, c_ov, edge):
    """Estimate and model of one edge, with the model's sweep from the same loop."""
    slow, _, stop, max_step = noise.EDGES[edge]
    temp_k = env["temp_k"]
    estimate_work = os.path.join(folder, "estimate", edge)
    frozen, _, figures = noise.estimate_edge(estimate_work, env, c_fd, c_ov, slow, stop,
                                             max_step, 0.0)
    estimate_db = tracking.reduction_db(noise.hard_reset_variance(c_fd, temp_k), frozen)

    # the loop along the edge that the estimate ran
    time, ramp, fd = noise.read_transient(estimate_work)
    levels = np.arange(figures["top_v"] - 1e-3, noise.STOP_V - 1e-9, -LEVEL_STEP_V)
    currents, times, _ = noise.edge_currents(time, ramp, fd, c_fd, c_ov, levels)
    slopes = slope_at(time, ramp, levels)
    work = os.path.join(folder, "model", edge)
    points, operating = measure_loop(work, env, levels, currents)
    freeze = reset_noise.find_freeze(points, slopes, temp_k)
    _, systematic, follower_gain = interpolate_at(points, operating, freeze.level)
    current = float(np.interp(freeze.level, levels[::-1], currents[::-1]))
    others = others_variance(work, env, freeze.level, current)
    m1 = reset_noise.m1_variance(freeze.gain, freeze.bandwidth, freeze.resistance,
                                 freeze.c_fd, temp_k)
    frozen_model = reset_noise.edge_variance(points, times, others, temp_k)

    # Edges the ramp generator does not make keep this mode's shape, with its
    # times (and so its slope) scaled by the edge time. M1's current, K and
    # the other devices' noise stay those of this mode's own levels.
    sweep = {}
    for edge_us in SWEEP_US:
        if _nearest_mode(edge_us) != edge:
            continue
        scaled = times * edge_us / MODE_US[edge]
        sweep[edge_us] = reset_noise.reduction_db(
            c_fd, temp_k, reset_noise.edge_variance(points, scaled, others, temp_k))

    injection = reset_noise.injection(c_ov, freeze.c_fd, freeze.level)
    return dict(estimate_db=estimate_db,
                model_db=reset_noise.reduction_db(c_fd, temp_k, frozen_model),
                freeze_db=reset_noise.reduction_db(c_fd, temp_k, m1 + others),
                freeze=freeze, m1=m1, others=others, sweep=sweep, injection=injection,
                mean_offset=systematic + follower_gain * injection,
                follower_gain=follower_gain, edge_us=figures["edge_us"])


def _nearest_mode(edge_us):
    return min(MODE_US, key=lambda mode: abs(math.log(edge_us / MODE_US[mode])))


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def worst_error(pairs):
    """Largest |model - estimate| over the edges, as (error, edge)."""
    if not pairs:
        raise ModelBenchError("no edge to compare")
    worst = None
    for edge, (model_db, estimate_db) in pairs.items():
        if not (math.isfinite(model_db) and math.isfinite(estimate_db)):
            raise ModelBenchError(f"{edge}: model {model_db} dB against estimate {estimate_db} dB")
        error = abs(model_db - estimate_db)
        if worst is None or error > worst[0]:
            worst = (error, edge)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    env, c_fd, c_ov, _ = noise.setup(folder)
    side, follower, m1_area = device_areas(env["netlist"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {edge: pool.submit(run_edge, folder, env, c_fd, c_ov, edge) for edge in MODE_US}
    results = {edge: job.result() for edge, job in jobs.items()}

    error, _ = worst_error({edge: (r["model_db"], r["estimate_db"])
                            for edge, r in results.items()})
    print(f"error_db = {error:.3f}")
    for edge in ("6us", "1us"):
        r = results[edge]
        print(f"model_reduction_{edge}_db = {r['model_db']:.3f}")
        print(f"estimate_reduction_{edge}_db = {r['estimate_db']:.3f}")
    sweep = {}
    for r in results.values():
        sweep.update(r["sweep"])
    for edge_us in SWEEP_US:
        if edge_us not in MODE_US.values():
            print(f"model_reduction_{edge_us}us_db = {sweep[edge_us]:.3f}")

    print(f"model_cfd_hard_ff = {c_fd * 1e15:.3f}")
    for edge in ("6us", "1us"):
        r, f = results[edge], results[edge]["freeze"]
        print(f"model_edge_{edge}_us = {r['edge_us']:.3f}")
        print(f"model_freeze_rst_{edge}_v = {f.level:.3f}")
        print(f"model_slope_{edge}_v_per_us = {-f.slope * 1e-6:.4f}")
        print(f"model_n_{edge} = {f.n:.3f}")
        print(f"model_gain_{edge} = {f.gain:.3f}")
        print(f"model_dc_gain_{edge} = {f.dc_gain:.3f}")
        print(f"model_w0_{edge}_mhz = {f.bandwidth / (2 * math.pi) * 1e-6:.4f}")
        print(f"model_closed_loop_{edge}_khz = {f.closed_loop / (2 * math.pi) * 1e-3:.3f}")
        print(f"model_r_{edge}_gohm = {f.resistance * 1e-9:.4f}")
        print(f"model_cfd_loop_{edge}_ff = {f.c_fd * 1e15:.3f}")
        print(f"model_m1_noise_{edge}_mv = {math.sqrt(r['m1']) * 1e3:.4f}")
        print(f"model_others_noise_{edge}_mv = {math.sqrt(r['others']) * 1e3:.4f}")
        print(f"model_at_freeze_reduction_{edge}_db = {r['freeze_db']:.3f}")
        print(f"model_m1_only_reduction_{edge}_db = "
              f"{reset_noise.reduction_db(c_fd, env['temp_k'], r['m1']):.3f}")
        print(f"model_injection_{edge}_mv = {r['injection'] * 1e3:.3f}")
        print(f"model_offset_mean_{edge}_mv = {r['mean_offset'] * 1e3:.3f}")
        sigma, parts = reset_noise.offset_sigma(side, follower, m1_area, r["follower_gain"],
                                                f.dc_gain, c_ov, f.c_fd)
        print(f"model_offset_sigma_{edge}_mv = {sigma * 1e3:.3f}")
        for name, part in zip(("pair", "follower", "m1"), parts):
            print(f"model_offset_sigma_{name}_{edge}_mv = {part * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelBenchError, ModelInputError, NoiseBenchError, tracking.NoiseInputError,
            OSError, ValueError, KeyError) as err:
        print(f"model.py: {err}", file=sys.stderr)
        sys.exit(1)
