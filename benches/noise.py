# ---------------------------------------------------------------------------
# noise.py  reset-noise reduction of the loop core (estimate)
# ---------------------------------------------------------------------------
"""Transistor estimate of the feedback-reset noise at one corner.

1. A transient of the loop core with the ramp generator, RSTOFF held low,
   maps RST to time for each edge and gives FD, so that M1's current at each
   level is C_FD dFD/dt - C_ov dRST/dt. That current vanishes as M1 turns
   off, where a fixed overlap current times the slope would not.
2. RST is stepped as a DC source. At each step that current is drawn from
   FD, .noise gives FD's density with every device's part, referred to a
   current source across M1, so that it also gives the transfer of M1's own
   noise current to FD, and a 1 A AC current into FD gives its
   transimpedance.
3. M1's part is taken as the larger of the kit's density and 4kT g_ds, g_ds
   from the operating point, because the kit's channel noise reads low near
   VDS = 0 in subthreshold. The kit-only estimate is printed beside it.
4. The variance is tracked along the edge (model/tracking.py) up to the
   first step where FD's relaxation time is 50 times the edge time left,
   and compared with kT/C_FD, C_FD measured at FD with M1 off and FD held
   at the level the loop sets. Steps are run in batches and stop there:
   first every 50 mV for the relaxation time alone, then every 10 mV with
   .noise over the stretch of the edge whose variance the frozen one still
   remembers to within exp(-8).
5. The whole estimate is repeated with M1's threshold shifted by -2 and +2
   sigma against the OTA's replica and the ramp generator's sensing fingers,
   by raising or lowering M1's gate against RAMP.
The kit's channel noise of M1 is checked on the pixel alone as an RC node
and printed as m1_noise_ratio beside the estimate. Every figure printed
here is an estimate, from the netlist that signoff hands over.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import tracking  # noqa: E402

K_BOLTZMANN = 1.380649e-23
# SLOW, longest edge in us, transient length, its maximum step
EDGES = {"6us": (1, 6.0, 10.6e-6, 5e-9), "1us": (0, 1.0, 2.6e-6, 1e-9)}
RAMP_START_S = 1e-6
STEP_V = 0.01
COARSE_STRIDE = 5
MEMORY_DEPTH = 8.0
STOP_V = 1.0
BATCH = 12
WORKERS = 2
FROZEN_TAU = 50.0
FROZEN_SHARE = 0.05
M1_SIGMA_V = 0.0179
CORE_PATH = "xfix.xcore"
VRD = "vrd"
M1_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"

# figure suffix and M1's threshold shift in sigma
SHIFTS = (("", 0), ("_m1_minus2sigma", -2), ("_m1_plus2sigma", 2))

CORE = """.include {header}
.include {netlist}
.include {root}/benches/ppd.spice
.include {root}/benches/loopcore_fixture.spice

VDD      vdd     0  {vdd}
VDDL     vddl    0  {vdd_logic}
VREF     vref_s  0  1.4
RREF     vref_s  vref  100
VK1      k1s     0  {vdd_logic}
VK2      k2s     0  0
VSEL     sels    0  {vdd_logic}
VOTAEN   otaens  0  {vdd_logic}
VSHIFT   rst     ramp  {shift}
xfix     vdd vddl 0 vref col vrd rst ramp b ibramp k1s k2s sels otaens    fixture_core
"""

STEPPED = """VRAMP    ramp    0  dc {vdd} ac 0
IFD      {fd}  0  dc 0 ac 1
IM1      {vrd}  {fd}  dc 0 ac 0
xbias    vdd ibramp                                                        fixture_rampbias
"""

TRANSIENT = """noise: ramp transient of the loop core
{core}
VRSTC    rstcs   0  PWL(0 {vdd_logic} {start} {vdd_logic} {start_edge} 0)
VSLOW    slows   0  {slow}
VOFF     offs    0  0
xgen     vdd vddl 0 ramp ibramp b rstcs slows offs                         fixture_ramp
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-15 method=gear
.control
set num_threads=1
save v(ramp) v({fd})
tran 1n {stop} 0 {max_step}
wrdata ramp.dat v(ramp) v({fd})
.endc
.end
"""

# C_FD is bias dependent, mostly through the follower's gate, so it is read
# with FD held at the level the loop sets with M1 on. RHOLD only adds a real
# part to FD's admittance, so the imaginary part still gives C_FD exactly.
CAPACITANCE = """noise: C_FD and RST coupling at the loop's level, M1 off
{core}
{stepped}
RHOLD    {fd}  fdhold  1g
VHOLD    fdhold  0  0
.control
set num_threads=1
op
let level = v({fd})
echo "level $&level" > level.txt
alter vhold dc = $&level
alter vramp dc = 0.5
op
let held = v({fd})
echo "held $&held" >> level.txt
ac lin 1 1meg 1meg
let cfd = -imag(1 / v({fd})) / (2 * pi * 1e6)
echo "cfd $&cfd" > cap.txt
alter ifd ac = 0
alter vramp ac = 1
ac lin 1 1meg 1meg
let ratio = real(v({fd}))
echo "ratio $&ratio" >> cap.txt
.endc
.end
"""

STEPS = """noise: quasi-static steps of the ramp
{core}
{stepped}
.option gmin=1e-15
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""

# Each analysis finds its own operating point, so g_ds is read after the
# last one rather than from an .op of its own.
STEP = """alter vramp dc = {level:.4f}
alter ifd dc = {current:.6e}
{noise}ac dec 5 1 10g
let gds = {gds}
echo "{index} {level:.4f} {current:.6e} $&gds" >> steps.txt
wrdata z_{index} v({fd})
destroy all
"""

NOISE = """noise v({fd}) im1 dec 5 1 10g 1
setplot noise1
wrdata noise_{index} all
setplot const
"""

M1CHECK = """noise: the kit's channel noise of M1 against kT/C
.include {header}
.include {netlist}
VDD      vdd     0  {vdd}
VRD      vrd     0  dc 1.4 ac 0
VCOL     col     0  1.4
VRST     rst     0  0
VSEL     sel     0  {vdd}
VPR      pr      0  0
VTCK     tck     0  0
VPD      pd      0  1.0
IFD      {fd}  0  dc 0 ac 1
xpixel   vdd vrd col pd pr tck rst sel 0                       pixel5t
.control
set num_threads=1
set sqrnoise
op
ac lin 1 1meg 1meg
let cnode = -imag(1 / v({fd})) / (2 * pi * 1e6)
echo "cnode $&cnode" > m1check.txt
alter ifd ac = 0
{levels}
.endc
.end
"""

M1LEVEL = """alter vrst dc = {level:.3f}
op
noise v({fd}) vrd dec 20 1 1e12
print onoise_total > m1_{index}.txt
destroy all
"""


class NoiseBenchError(Exception):
    pass


def locate_reset(netlist):
    """FD's net and M1's instance inside the loop core, as (net, instance).

    The schematic level places the pixel as xpixel. An extraction is flat,
    so M1 is found as the device with its gate on RST between VRD and FD.
    """
    if not os.path.isfile(netlist):
        raise NoiseBenchError(f"{netlist}: no such file")
    with open(netlist) as handle:
        text = handle.read().lower()
    block = re.search(r"^\.subckt\s+loopcore\b(.*?)^\.ends", text, re.S | re.M)
    if block is None or re.search(r"^xpixel\s", block.group(1), re.M):
        return "xpixel.fd", "xpixel.xm1"
    found = []
    for line in block.group(1).splitlines():
        words = line.split()
        if (len(words) >= 6 and words[0].startswith("x") and words[2] == "rst"
                and words[4] == "vss" and words[5] == M1_MODEL and VRD in (words[1], words[3])):
            found.append((words[3] if words[1] == VRD else words[1], words[0]))
    if len(found) != 1:
        raise NoiseBenchError(f"{netlist}: {len(found)} devices between VRD and FD with "
                              "their gate on RST, where the reset transistor is one")
    return found[0]


def ngspice(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                            text=True, timeout=3600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log or "error" in log.lower().replace("abstol", ""):
        raise NoiseBenchError(f"ngspice failed on {name}, see {name}.log")


# ---------------------------------------------------------------------------
# hard reset
# ---------------------------------------------------------------------------
def capacitance(freq, z):
    """Node capacitance from its transimpedance to a source that draws current."""
    if not (freq > 0 and np.isfinite(z) and z != 0):
        raise NoiseBenchError(f"no capacitance from {z} Ohm at {freq} Hz")
    return -(1 / z).imag / (2 * math.pi * freq)


def hard_reset_variance(c_fd, temp_k):
    """kT/C of the hard reset of FD, in V^2."""
    if not (1e-15 < c_fd < 20e-15):
        raise NoiseBenchError(f"implausible C_FD of {c_fd:.3e} F")
    if not temp_k > 0:
        raise NoiseBenchError(f"temperature of {temp_k} K")
    return K_BOLTZMANN * temp_k / c_fd


def read_values(path, names):
    """Lines of 'name value' written by echo, as floats."""
    if not os.path.isfile(path):
        raise NoiseBenchError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != 2:
                raise NoiseBenchError(f"{path}: line {number} is not a name and a value")
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise NoiseBenchError(f"{path}: line {number} holds '{words[1]}', "
                                      "not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseBenchError(f"{path}: no {', '.join(missing)}")
    return [values[name] for name in names]


def read_rows(path, width, what):
    """Rows of an index and width - 1 finite numbers, as tuples, in file order."""
    if not os.path.isfile(path):
        raise NoiseBenchError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if len(words) != width:
                    raise ValueError(line)
                row = (int(words[0]),) + tuple(float(word) for word in words[1:])
            except ValueError:
                raise NoiseBenchError(f"{path}: line {number} is not a {what}") from None
            if not all(math.isfinite(value) for value in row[1:]):
                raise NoiseBenchError(f"{path}: line {number} holds a nan or infinite value")
            rows.append(row)
    return rows


def read_steps(path):
    """(index, RST level, drawn current, M1's g_ds) of each step run, in order."""
    return read_rows(path, 4, "step")


# ---------------------------------------------------------------------------
# ramp transient
# ---------------------------------------------------------------------------
def m1_current(current, coupled):
    """M1's current along the falling edge, zero once M1 has let FD go.

    While the loop holds FD, M1 carries the overlap current C_ov dRST/dt.
    After the freeze FD follows RST through the overlap, so the transient's
    difference C_FD dFD/dt - C_ov dRST/dt is only what is left of two equal
    terms. Drawn in .op it would push pA through a tera-ohm M1 and rail the
    OTA, so the current is clipped at zero and set to zero from the first
    level, after it has carried the overlap current, where it falls under
    5 % of it.
    """
    current = np.clip(current, 0.0, None)
    share = current / np.maximum(coupled, 1e-18)
    held = np.flatnonzero(share > 0.5)
    if len(held):
        below = np.flatnonzero(share[held[0]:] < FROZEN_SHARE)
        if len(below):
            current[held[0] + below[0]:] = 0.0
    return current


def edge_time(time, ramp, vdd, t_start):
    """Time from the first 1 % of VDD of the fall after t_start to RST = 0.01 VDD.

    The edge starts from RST's high level during the hard reset, which is
    VDD or the level the ramp generator clamps it to.
    """
    if not time[0] <= t_start < time[-1]:
        raise NoiseBenchError("the transient does not reach the start of the edge")
    top = float(np.interp(t_start, time, ramp))
    after = time >= t_start
    start = np.flatnonzero(after & (ramp < top - 0.01 * vdd))
    end = np.flatnonzero(after & (ramp < 0.01 * vdd))
    if len(start) == 0 or len(end) == 0:
        raise NoiseBenchError("the edge did not reach 0.01 VDD inside the transient")
    return time[end[0]] - time[start[0]], top


def read_transient(work):
    """Time, RST and FD of the ramp transient left in a work folder."""
    path = os.path.join(work, "ramp.dat")
    if not os.path.isfile(path):
        raise NoiseBenchError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise NoiseBenchError(f"{path}: not a table of numbers ({err})") from None
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 100:
        raise NoiseBenchError(f"{work}/ramp.dat holds {data.shape}, not a transient")
    if not np.all(np.isfinite(data)):
        raise NoiseBenchError(f"{path}: holds a nan or infinite value")
    return data[:, 0], data[:, 1], data[:, 3]


def edge_currents(time, ramp, fd, c_fd, c_ov, levels):
    """M1's current, time and RST's slope of the falling edge at each level.

    The slope is returned on the transient's own points after the start of
    the edge, the current and time at the levels.
    """
    falling = time >= RAMP_START_S
    t, v, f = time[falling], ramp[falling], fd[falling]
    slope = np.gradient(v, t)
    current = c_fd * np.gradient(f, t) - c_ov * slope
    order = np.argsort(v)
    coupled = -c_ov * slope
    current_at = m1_current(np.interp(levels, v[order], current[order]),
                            np.interp(levels, v[order], coupled[order]))
    time_at = np.interp(levels, v[order], t[order])
    return current_at, time_at, slope


# ---------------------------------------------------------------------------
# quasi-static steps
# ---------------------------------------------------------------------------
class Runner:
    """Batches of .ac (and .noise) steps on the grid of RST levels.

    Every step run gets the next index, so a level run twice (coarse, then
    with noise) keeps two sets of files.
    """

    def __init__(self, work, env, deck, levels, currents, time_left):
        self.work, self.env, self.deck = work, env, deck
        self.levels, self.currents, self.time_left = levels, currents, time_left
        self.count = 0

    def until_frozen(self, start, stride, noise):
        """Grid positions, relaxation times and run indices up to the first frozen step."""
        positions, taus, indices = [], [], []
        for first in range(start, len(self.levels), stride * BATCH):
            batch = list(range(first, min(first + stride * BATCH, len(self.levels)), stride))
            base = self.count
            text = "".join(STEP.format(
                level=self.levels[k], current=self.currents[k], index=base + j,
                fd=self.env["fd"], gds=self.env["gds"],
                noise=NOISE.format(fd=self.env["fd"], index=base + j) if noise else "")
                for j, k in enumerate(batch))
            ngspice(self.work, f"steps_{base}.sp", self.deck(text))
            self.count += len(batch)
            for j, k in enumerate(batch):
                freq, z = tracking.read_ac_table(os.path.join(self.work, f"z_{base + j}"))
                positions.append(k)
                taus.append(tracking.slowest_pole(freq, z)[0])
                indices.append(base + j)
                if taus[-1] >= FROZEN_TAU * self.time_left(k):
                    return np.array(positions), np.array(taus), indices
        raise NoiseBenchError(f"FD is not frozen at RST = {self.levels[-1]:.2f} V "
                              f"(tau {taus[-1]:.3g} s against "
                              f"{self.time_left(len(self.levels) - 1):.3g} s of edge left)")


# ---------------------------------------------------------------------------
# one edge
# ---------------------------------------------------------------------------
def estimate_edge(work, env, c_fd, c_ov, slow, stop, max_step, shift):
    """Frozen variances (M1 floored, kit only) and figures of one edge."""
    os.makedirs(work, exist_ok=True)
    core = CORE.format(shift=shift, **env)
    vdd = env["vdd"]

    # ramp transient
    ngspice(work, "transient.sp", TRANSIENT.format(
        core=core, vdd_logic=env["vdd_logic"], slow=slow * env["vdd_logic"], stop=stop,
        max_step=max_step, fd=env["fd"], start=RAMP_START_S, start_edge=RAMP_START_S + 1e-9))
    time, ramp, fd = read_transient(work)
    edge, top = edge_time(time, ramp, vdd, RAMP_START_S)
    figures = {"edge_us": edge * 1e6, "top_v": top}

    # M1's current along the falling edge, from the top of the edge down
    levels = np.arange(top - 1e-3, STOP_V - 1e-9, -STEP_V)
    current_at, time_at, slope = edge_currents(time, ramp, fd, c_fd, c_ov, levels)
    falling = time >= RAMP_START_S
    t, v = time[falling], ramp[falling]
    figures["m1_current_peak_pa"] = np.max(np.abs(current_at)) * 1e12
    figures["coupling_pa"] = c_ov * np.median(-slope[v > 1.5]) * 1e12
    edge_end = t[np.flatnonzero(v < 0.01 * vdd)[0]]

    # coarse steps for the relaxation time alone, then noise steps over the
    # stretch the frozen variance still remembers
    stepped = STEPPED.format(vdd=vdd, fd=env["fd"], vrd=VRD)
    if os.path.exists(os.path.join(work, "steps.txt")):
        os.remove(os.path.join(work, "steps.txt"))
    runs = Runner(work, env, lambda text: STEPS.format(core=core, stepped=stepped, steps=text),
                  levels, current_at, lambda k: edge_end - time_at[k])
    coarse, coarse_tau, _ = runs.until_frozen(0, COARSE_STRIDE, noise=False)
    start = coarse[tracking.memory_start(time_at[coarse], coarse_tau, MEMORY_DEPTH)]
    fine, tau, indices = runs.until_frozen(start, 1, noise=True)
    cut = len(fine) - 1

    # stationary variances, M1 floored at 4kT g_ds and as the kit gives it
    steps = {step[0]: step for step in read_steps(os.path.join(work, "steps.txt"))}
    if sorted(steps) != list(range(runs.count)):
        raise NoiseBenchError(f"{work}/steps.txt does not list the steps run")
    s2_floor, s2_kit, lifted = [], [], []
    for k in indices:
        freq, total, parts = tracking.read_noise_table(os.path.join(work, f"noise_{k}"))
        if env["m1"] not in parts:
            raise NoiseBenchError(f"noise_{k} has no contribution of {env['m1']}")
        _, gain = tracking.read_noise_gain(os.path.join(work, f"noise_{k}"))
        floor = tracking.thermal_floor(gain, steps[k][3], env["temp_k"])
        floored = tracking.floor_contribution(total, parts[env["m1"]], floor)
        s2_floor.append(tracking.variance(freq, floored))
        s2_kit.append(tracking.variance(freq, total))
        lifted.append(s2_floor[-1] / s2_kit[-1])
    times = time_at[fine] - time_at[fine[0]]
    figures["frozen_rst_v"] = levels[fine[cut]]
    figures["steps"] = runs.count
    figures["m1_floor_lift_max"] = max(lifted)
    return (tracking.track(times, np.array(s2_floor), np.array(tau)),
            tracking.track(times, np.array(s2_kit), np.array(tau)), figures)


# ---------------------------------------------------------------------------
# corner setup
# ---------------------------------------------------------------------------
def setup(folder):
    """Netlist paths and nodes, C_FD, C_ov and kT/C_FD of the corner signoff names.

    C_FD and the overlap coupling are measured with M1 off and FD held at
    the loop's level, in a run of its own in folder.
    """
    env = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
               root=os.getcwd(), vdd=float(os.environ["SIGNOFF_VDD"]),
               vdd_logic=float(os.environ["SIGNOFF_VDD_LOGIC"]),
               temp_k=float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    fd, m1 = locate_reset(env["netlist"])
    env.update(fd=f"{CORE_PATH}.{fd}", m1=f"{CORE_PATH}.{m1}",
               gds=f"@m.{CORE_PATH}.{m1}.m{M1_MODEL}[gds]")

    core = CORE.format(shift=0.0, **env)
    stepped = STEPPED.format(vdd=env["vdd"], fd=env["fd"], vrd=VRD)
    ngspice(folder, "capacitance.sp", CAPACITANCE.format(core=core, stepped=stepped,
                                                         fd=env["fd"]))
    c_fd, ratio = read_values(os.path.join(folder, "cap.txt"), ("cfd", "ratio"))
    level, held = read_values(os.path.join(folder, "level.txt"), ("level", "held"))
    if abs(held - level) > 0.01:
        raise NoiseBenchError(f"FD held at {held:.3f} V, not at the loop's {level:.3f} V")
    env["fd_level"] = level
    if not 0 <= ratio < 0.5:
        raise NoiseBenchError(f"implausible RST coupling ratio {ratio:.3e}")
    return env, c_fd, ratio * c_fd, hard_reset_variance(c_fd, env["temp_k"])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    env, c_fd, c_ov, ktc = setup(folder)
    print(f"cfd_ff = {c_fd * 1e15:.3f}")
    print(f"cfd_level_v = {env['fd_level']:.3f}")
    print(f"ktc_mv = {math.sqrt(ktc) * 1e3:.4f}")

    # the kit's M1 noise, checked on the pixel alone as an RC node
    check_levels = (2.6, 2.4, 2.2, 2.0, 1.8)
    ngspice(folder, "m1check.sp", M1CHECK.format(
        header=env["header"], netlist=env["netlist"], vdd=env["vdd"], fd="xpixel.fd",
        levels="".join(M1LEVEL.format(level=v, index=k, fd="xpixel.fd")
                       for k, v in enumerate(check_levels))))
    (c_node,) = read_values(os.path.join(folder, "m1check.txt"), ("cnode",))
    for k, level in enumerate(check_levels):
        text = open(os.path.join(folder, f"m1_{k}.txt")).read()
        value = float(text.split("=")[1].split()[0])
        ratio = value / (K_BOLTZMANN * env["temp_k"] / c_node)
        print(f"m1_noise_ratio_{int(level * 1000)}mv = {ratio:.3f}")

    # every edge and shift in its own folder, two ngspice runs at a time
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, sigmas in SHIFTS:
            # a threshold shifted down is a gate raised against RAMP
            shift = -sigmas * M1_SIGMA_V
            label = f"shift{sigmas:+d}" if sigmas else "nominal"
            for edge, (slow, limit_us, stop, max_step) in EDGES.items():
                work = os.path.join(folder, label, edge)
                jobs.append((name, sigmas, edge, limit_us, pool.submit(
                    estimate_edge, work, env, c_fd, c_ov, slow, stop, max_step, shift)))

    failed_edges = []
    for name, sigmas, edge, limit_us, job in jobs:
        try:
            frozen, frozen_kit, figures = job.result()
        except NoiseBenchError as err:
            failed_edges.append(f"{edge}{name}: {err}")
            continue
        if not sigmas:
            print(f"edge_{edge}_us = {figures['edge_us']:.3f}")
            print(f"ramp_top_{edge}_v = {figures['top_v']:.3f}")
            print(f"coupling_{edge}_pa = {figures['coupling_pa']:.2f}")
        # An edge longer than its limit is estimated and printed, and fails the bench.
        if figures["edge_us"] > limit_us:
            failed_edges.append(f"{edge}{name}: edge is {figures['edge_us']:.3f} us, "
                                f"longer than {limit_us} us")
        print(f"reduction_{edge}{name}_db = {tracking.reduction_db(ktc, frozen):.3f}")
        print(f"reduction_{edge}{name}_kit_db = {tracking.reduction_db(ktc, frozen_kit):.3f}")
        print(f"frozen_rst_{edge}{name}_v = {figures['frozen_rst_v']:.3f}")
        if not sigmas:
            print(f"frozen_{edge}_mv = {math.sqrt(frozen) * 1e3:.4f}")
            print(f"m1_floor_lift_{edge} = {figures['m1_floor_lift_max']:.3f}")
            print(f"m1_current_peak_{edge}_pa = {figures['m1_current_peak_pa']:.2f}")
            print(f"steps_{edge} = {figures['steps']}")

    if failed_edges:
        raise NoiseBenchError("; ".join(failed_edges))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseBenchError, tracking.NoiseInputError, OSError, ValueError, KeyError) as err:
        print(f"noise.py: {err}", file=sys.stderr)
        sys.exit(1)
