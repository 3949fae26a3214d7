# ---------------------------------------------------------------------------
# noise.py  reset-noise reduction of the loop core (estimate)
# ---------------------------------------------------------------------------
"""Transistor estimate of the feedback-reset noise at one corner.

1. A transient of the loop core with the ramp generator, RSTOFF held low,
   maps RST to time for each edge and gives FD, so that M1's current at each
   level is C_FD dFD/dt - C_ov dRST/dt. That current vanishes as M1 turns
   off, where a fixed overlap current times the slope would not.
2. RST is stepped as a DC source. At each step that current is drawn from
   FD, .noise gives FD's density with every device's part, and a 1 A AC
   current into FD gives its transimpedance.
3. The variance is tracked along the edge (model/tracking.py) up to the
   first step where FD's relaxation time is 50 times the edge time left,
   and compared with kT/C_FD, C_FD measured at FD with M1 off.
The kit's channel noise of M1 is checked on the pixel alone as an RC node
and printed as m1_noise_ratio beside the estimate. Every figure printed
here is an estimate.
"""

import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import tracking  # noqa: E402

K_BOLTZMANN = 1.380649e-23
EDGES_US = {"6us": (1, 6.0, 10.6e-6), "1us": (0, 1.0, 2.6e-6)}
STEP_V = 0.01
STOP_V = 1.0
FROZEN_TAU = 50.0
FROZEN_SHARE = 0.05
FD = "xcore.xpixel.fd"

CORE = """.include {header}
.include {netlist}
.include {root}/design/loopcore.spice

VDD      vdd     0  {vdd}
VREF     vref_s  0  1.4
RREF     vref_s  vref  100
VSEL     sel     0  {vdd}
VK1      k1      0  {vdd}
VK1B     k1b     0  0
VK2      k2      0  0
VK2B     k2b     0  {vdd}
VPR      pr      0  0
VTCK     tck     0  0
VPD      pd      0  1.0
xcore    vdd 0 vref col vrd pd pr tck ramp ramp sel k1 k1b k2 k2b
+        ibramp ibshs ibshr                                     loopcore
xpshs    ibshs  ibshs  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpshr    ibshr  ibshr  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
CCOL     col     0  2.5p
CVRD     vrd     0  2p
CRAMP    ramp    0  2.3p
"""

TRANSIENT = """noise: ramp transient of the loop core
{core}
VRSTC    rstc_s  0  PWL(0 {vdd} 1u {vdd} 1.005u 0)
RRSTC    rstc_s  rstc  1k
VSLOW    slow_s  0  {slow}
RSLOW    slow_s  slow  1k
VOFF     off     0  0
xramp    rstc slow off ramp ibramp vdd 0                        rampgen
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-15 method=gear
.control
set num_threads=1
tran 1n {stop}
wrdata ramp.dat v(ramp) v({fd})
.endc
.end
"""

CAPACITANCE = """noise: C_FD and RST coupling with M1 off
{core}
xpramp   ibramp ibramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
.control
set num_threads=1
alter vramp dc = 0.5
op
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
xpramp   ibramp ibramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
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

STEP = """alter vramp dc = {level:.4f}
alter ifd dc = {current:.6e}
op
noise v({fd}) ifd dec 10 1 10g 1
setplot noise1
wrdata noise_{index} all
setplot const
ac dec 10 1 10g
wrdata z_{index} v({fd})
echo "{index} {level:.4f} {current:.6e}" >> steps.txt
destroy all
"""


class NoiseBenchError(Exception):
    pass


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


def edge_time(time, ramp, vdd):
    """Time from RST = 0.99 VDD to RST = 0.01 VDD on the falling edge."""
    start = np.flatnonzero(ramp < 0.99 * vdd)
    end = np.flatnonzero(ramp < 0.01 * vdd)
    if len(start) == 0 or len(end) == 0:
        raise NoiseBenchError("the edge did not reach 0.01 VDD inside the transient")
    return time[end[0]] - time[start[0]]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    core_args = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                     root=os.getcwd(), vdd=vdd)
    fixed = CORE.format(**core_args)
    stepped = fixed.replace("xcore ", "VRAMP    ramp    0  dc {vdd} ac 0\nIFD      {fd}  0  dc 0 ac 1\nxcore ".format(vdd=vdd, fd=FD), 1)

    # C_FD and the overlap coupling, M1 off
    ngspice(folder, "capacitance.sp", CAPACITANCE.format(core=stepped, fd=FD))
    values = dict(line.split() for line in open(os.path.join(folder, "cap.txt")))
    c_fd, ratio = float(values["cfd"]), float(values["ratio"])
    if not (1e-15 < c_fd < 20e-15) or not (0 <= ratio < 0.5):
        raise NoiseBenchError(f"implausible C_FD {c_fd:.3e} F or coupling ratio {ratio:.3e}")
    c_ov = ratio * c_fd
    ktc = K_BOLTZMANN * temp_k / c_fd
    print(f"cfd_ff = {c_fd * 1e15:.3f}")
    print(f"ktc_mv = {math.sqrt(ktc) * 1e3:.4f}")

    # the kit's M1 noise, checked on the pixel alone as an RC node
    check_levels = (2.6, 2.4, 2.2, 2.0, 1.8)
    ngspice(folder, "m1check.sp", M1CHECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd,
        fd="xpixel.fd", levels="".join(M1LEVEL.format(level=v, index=k, fd="xpixel.fd")
                                      for k, v in enumerate(check_levels))))
    c_node = float(open(os.path.join(folder, "m1check.txt")).read().split()[1])
    for k, level in enumerate(check_levels):
        text = open(os.path.join(folder, f"m1_{k}.txt")).read()
        value = float(text.split("=")[1].split()[0])
        ratio = value / (K_BOLTZMANN * temp_k / c_node)
        print(f"m1_noise_ratio_{int(level * 1000)}mv = {ratio:.3f}")

    failed_edges = []
    for label, (slow, limit_us, stop) in EDGES_US.items():
        work = os.path.join(folder, label)
        os.makedirs(work, exist_ok=True)

        # ramp transient
        ngspice(work, "transient.sp", TRANSIENT.format(core=fixed, vdd=vdd, slow=slow * vdd,
                                                       stop=stop, fd=FD))
        data = np.loadtxt(os.path.join(work, "ramp.dat"))
        time, ramp, fd = data[:, 0], data[:, 1], data[:, 3]
        edge = edge_time(time, ramp, vdd)
        print(f"edge_{label}_us = {edge * 1e6:.3f}")
        if edge > limit_us * 1e-6:
            failed_edges.append(f"{label} edge is {edge * 1e6:.3f} us, longer than {limit_us} us")
            continue

        # M1's current along the falling edge
        falling = time >= 1e-6
        t, v, f = time[falling], ramp[falling], fd[falling]
        current = c_fd * np.gradient(f, t) - c_ov * np.gradient(v, t)
        levels = np.arange(vdd, STOP_V - 1e-9, -STEP_V)
        order = np.argsort(v)
        coupled = -c_ov * np.gradient(v, t)
        current_at = m1_current(np.interp(levels, v[order], current[order]),
                                np.interp(levels, v[order], coupled[order]))
        time_at = np.interp(levels, v[order], t[order])
        peak = np.max(np.abs(current_at))
        print(f"coupling_{label}_pa = {c_ov * np.median(-np.gradient(v, t)[v > 1.5]) * 1e12:.2f}")

        # quasi-static steps
        steps = "".join(STEP.format(level=level, current=i, index=k, fd=FD)
                        for k, (level, i) in enumerate(zip(levels, current_at)))
        ngspice(work, "steps.sp", STEPS.format(core=stepped, steps=steps))
        # the estimate ends at the first step where FD is frozen for the rest
        # of the edge; later steps are not read
        edge_end = t[np.flatnonzero(v < 0.01 * vdd)[0]]
        tau, cut = [], None
        for k in range(len(levels)):
            freq, z = tracking.read_ac_table(os.path.join(work, f"z_{k}"))
            tau.append(tracking.slowest_pole(freq, z)[0])
            if tau[-1] >= FROZEN_TAU * (edge_end - time_at[k]):
                cut = k
                break
        if cut is None:
            raise NoiseBenchError(f"{label}: FD is not frozen at RST = {levels[-1]:.2f} V "
                                  f"(tau {tau[-1]:.3g} s against "
                                  f"{edge_end - time_at[-1]:.3g} s of edge left)")
        s2 = []
        for k in range(cut + 1):
            freq, total, _ = tracking.read_noise_table(os.path.join(work, f"noise_{k}"))
            s2.append(tracking.variance(freq, total))
        time_at = time_at[:cut + 1]
        print(f"frozen_rst_{label}_v = {levels[cut]:.3f}")
        frozen = tracking.track(time_at - time_at[0], np.array(s2), np.array(tau))
        print(f"reduction_{label}_db = {tracking.reduction_db(ktc, frozen):.3f}")
        print(f"frozen_{label}_mv = {math.sqrt(frozen) * 1e3:.4f}")
        print(f"m1_current_peak_{label}_pa = {peak * 1e12:.2f}")

    if failed_edges:
        raise NoiseBenchError("; ".join(failed_edges))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseBenchError, tracking.NoiseInputError, OSError, ValueError, KeyError) as err:
        print(f"noise.py: {err}", file=sys.stderr)
        sys.exit(1)
