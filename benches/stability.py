# ---------------------------------------------------------------------------
# stability.py  reset-loop phase margin along the ramp
# ---------------------------------------------------------------------------
"""Phase margin of the reset loop at quasi-static points of the ramp.

RST is stepped as a DC level from VDD down. At each step an AC source on VREF
gives the closed-loop response G = COL / VREF. Because the column line is the
OTA's inverting input, G = T / (1 + T), so the loop gain broken at that input
is T = G / (1 - G), read without cutting the loop core. Every unity crossing
at or above 25 kHz counts, and the worst margin is printed. The pixel's M1 is
then shifted by -1 and -2 sigma of its threshold mismatch against the OTA's
replica by raising its gate above RAMP.
"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from loop import unity_crossings  # noqa: E402

# nfet_g5v0d10v5 at 8.2 mV um over sqrt(0.42 um x 0.5 um)
M1_SIGMA_V = 0.0179
STEP_V = 0.01
F_START, F_STOP, POINTS_PER_DECADE = 1e3, 1e10, 20

DECK = """stability: reset loop at quasi-static points of the ramp
.include {header}
.include {netlist}
.include {root}/design/loopcore.spice

VDD      vdd     0  {vdd}
VREF     vref_s  0  dc 1.4 ac 1
RREF     vref_s  vref  100
VRAMP    ramp    0  {vdd}
VSHIFT   rst     ramp  {shift}
VSEL     sel     0  {vdd}
VK1      k1      0  {vdd}
VK1B     k1b     0  0
VK2      k2      0  0
VK2B     k2b     0  {vdd}
VPR      pr      0  0
VTCK     tck     0  0
VPD      pd      0  1.0

xcore    vdd 0 vref col vrd pd pr tck rst ramp sel k1 k1b k2 k2b
+        ibramp ibshs ibshr                                     loopcore
xpramp   ibramp ibramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpshs    ibshs  ibshs  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpshr    ibshr  ibshr  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

CCOL     col     0  2.5p
CVRD     vrd     0  2p
CRAMP    ramp    0  2.3p

.control
set num_threads=1
set wr_singlescale
let level = {vdd}
let index = 0
while level > {stop}
  alter vramp dc = level
  op
  ac dec {ppd} {fstart} {fstop}
  let gain = v(col) / v(vref)
  wrdata ac_$&index gain
  echo "step $&index $&level" >> steps.txt
  let level = level - {step}
  let index = index + 1
end
.endc
.end
"""


class StabilityError(Exception):
    pass


def run_sweep(folder, shift, stop):
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=os.getcwd(), vdd=vdd, shift=shift, stop=stop, step=STEP_V,
        ppd=POINTS_PER_DECADE, fstart=F_START, fstop=F_STOP)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "stability.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise StabilityError(f"ngspice failed in {folder}")
    return read_sweep(folder)


def read_sweep(folder):
    steps = []
    with open(os.path.join(folder, "steps.txt")) as handle:
        for line in handle:
            _, index, level = line.split()
            steps.append((int(index), float(level)))
    if not steps:
        raise StabilityError(f"no steps in {folder}")
    sweep = []
    for index, level in steps:
        data = np.loadtxt(os.path.join(folder, f"ac_{index}"), skiprows=1)
        freq, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
        sweep.append((level, freq, gain))
    return sweep


def worst_margin(sweep):
    """Worst margin from the top of the ramp until the loop gain stays below unity."""
    worst = (np.inf, None, None)
    for level, freq, closed in sweep:
        loop = closed / (1 - closed)
        above = freq >= 25e3
        hits = unity_crossings(freq, loop)
        for f_c, margin in hits:
            if margin < worst[0]:
                worst = (margin, f_c, level)
        if not hits and np.max(np.abs(loop[above])) < 1:
            break
    if worst[1] is None:
        raise StabilityError("the loop never crossed unity gain")
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = 0.8
    for name, sigmas in (("", 0), ("_m1_1sigma", 1), ("_m1_2sigma", 2)):
        sweep = run_sweep(os.path.join(folder, f"shift{sigmas}"), sigmas * M1_SIGMA_V, stop)
        margin, f_c, level = worst_margin(sweep)
        print(f"phase_margin{name}_deg = {margin:.2f}")
        print(f"crossing{name}_mhz = {f_c / 1e6:.4g}")
        print(f"crossing{name}_rst_v = {level:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StabilityError, OSError, ValueError, KeyError) as err:
        print(f"stability.py: {err}", file=sys.stderr)
        sys.exit(1)
