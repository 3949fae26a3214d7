# ---------------------------------------------------------------------------
# stability.py  reset-loop phase margin along the ramp
# ---------------------------------------------------------------------------
"""Phase margin of the reset loop at quasi-static points of the ramp.

RST is stepped as a DC level from VDD down. At each step an AC source on VREF
gives the closed-loop response G = COL / VREF. Because the column line is the
OTA's inverting input, G = T / (1 + T), so the loop gain broken at that input
is T = G / (1 - G), read without cutting the loop core. Every unity crossing
at or above 25 kHz counts, and the worst margin is printed. The sweep stops
once the loop gain has stayed under unity above 25 kHz for a few steps.

The pixel's M1 is then shifted against the OTA's replica by -1, -2 and +2
sigma of its threshold mismatch, by raising or lowering its gate against
RAMP. Every figure is from the netlist that signoff hands over (schematic
until the core is drawn).

Each sweep is read at 40 mV steps to its end, then again at 10 mV around
its worst point.
"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from loop import F_MIN_CROSSING, unity_crossings  # noqa: E402
from tracking import NoiseInputError, read_ac_table  # noqa: E402

# nfet_g5v0d10v5 at 8.2 mV um over sqrt(0.42 um x 0.5 um)
M1_SIGMA_V = 0.0179
COARSE_STEP_V = 0.04
STEP_V = 0.01
FINE_SPAN = 3
FLOOR_V = 0.3
BELOW_STEPS = 3
F_START, F_STOP, POINTS_PER_DECADE = 1e3, 1e10, 20

# figure suffix and M1's threshold shift in sigma
SHIFTS = (("", 0), ("_m1_minus1sigma", -1), ("_m1_minus2sigma", -2), ("_m1_plus2sigma", 2))

DECK = """stability: reset loop at quasi-static points of the ramp
.include {header}
.include {netlist}
.include {root}/benches/ppd.spice
.include {root}/benches/loopcore_fixture.spice

VDD      vdd     0  {vdd}
VDDL     vddl    0  {vdd_logic}
VREF     vref_s  0  dc 1.4 ac 1
RREF     vref_s  vref  100
VRAMP    ramp    0  {vdd}
VSHIFT   rst     ramp  {shift}
VK1      k1s     0  {vdd_logic}
VK2      k2s     0  0
VSEL     sels    0  {vdd_logic}
VOTAEN   otaens  0  {vdd_logic}

xfix     vdd vddl 0 vref col vrd rst ramp b ibramp k1s k2s sels otaens    fixture_core
xbias    vdd ibramp                                                        fixture_rampbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
.endc
.end
"""

# one quasi-static point at the RST level in {value}
STEP = """  alter vramp dc = {value}
  ac dec {ppd} {fstart} {fstop}
  let gain = v(col) / v(vref)
  wrdata ac_$&index gain
  echo "step $&index {value}" >> steps.txt"""

# down from VDD until the loop gain has stayed under unity for a few steps
COARSE = """let level = {vdd}
let index = 0
let below = 0
while level > {floor}
{step}
  let loop = gain / (1 - gain)
  let band = real(frequency) ge {fmin}
  let peak = vecmax(mag(loop) * band)
  if peak < 1
    let below = below + 1
  else
    let below = 0
  end
  if below >= {below_steps}
    echo "below unity" >> steps.txt
    break
  end
  let level = level - {decrement}
  let index = index + 1
end"""

# listed levels
FINE = """let index = 0
foreach level {levels}
{step}
  let index = index + 1
end"""


class StabilityError(Exception):
    pass


def run_sweep(folder, shift, levels=None):
    """Coarse sweep from VDD down, or the listed RST levels."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    common = dict(ppd=POINTS_PER_DECADE, fstart=F_START, fstop=F_STOP)
    if levels is None:
        sweep = COARSE.format(vdd=vdd, floor=FLOOR_V, decrement=COARSE_STEP_V,
                              fmin=F_MIN_CROSSING, below_steps=BELOW_STEPS,
                              step=STEP.format(value="$&level", **common))
    else:
        sweep = FINE.format(levels=" ".join(f"{level:.4f}" for level in levels),
                            step=STEP.format(value="$level", **common))
    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=os.getcwd(), vdd=vdd, vdd_logic=float(os.environ["SIGNOFF_VDD_LOGIC"]),
        shift=shift, sweep=sweep)
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name == "steps.txt" or name.startswith("ac_"):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "stability.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise StabilityError(f"ngspice failed in {folder}")
    return read_sweep(folder)


def fine_levels(worst_level, vdd):
    """10 mV steps on both sides of the coarse sweep's worst level, below VDD."""
    offsets = [k for k in range(-FINE_SPAN, FINE_SPAN + 1) if k]
    return [worst_level + k * STEP_V for k in offsets if worst_level + k * STEP_V <= vdd + 1e-9]


def read_sweep(folder):
    """[(RST level, freq, closed-loop gain)] of one sweep, from the top of the ramp."""
    path = os.path.join(folder, "steps.txt")
    if not os.path.isfile(path):
        raise StabilityError(f"{path}: no such file")
    steps = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if words == ["below", "unity"]:
                continue
            try:
                tag, index, level = words
                if tag != "step":
                    raise ValueError(tag)
                steps.append((int(index), float(level)))
            except ValueError:
                raise StabilityError(f"{path}: line {number} is not a step") from None
    if not steps:
        raise StabilityError(f"{path}: no steps")
    if [index for index, _ in steps] != list(range(len(steps))):
        raise StabilityError(f"{path}: steps are not numbered from 0")
    sweep = []
    for index, level in steps:
        try:
            freq, gain = read_ac_table(os.path.join(folder, f"ac_{index}"), "gain")
        except NoiseInputError as err:
            raise StabilityError(str(err)) from None
        sweep.append((level, freq, gain))
    return sweep


def lower(worst, level, hits):
    """worst, or the lowest of these crossings at this level if it is lower."""
    for f_c, margin in hits:
        if margin < worst[0]:
            worst = (margin, f_c, level)
    return worst


def worst_margin(sweep):
    """Worst margin from the top of the ramp until the loop gain stays under unity.

    Returns (margin in degrees, crossing frequency, RST level). A sweep whose
    loop gain never falls under unity above 25 kHz has not been read to its
    end and fails.
    """
    worst = (np.inf, None, None)
    ended = False
    for level, freq, closed in sweep:
        loop = closed / (1 - closed)
        hits = unity_crossings(freq, loop)
        worst = lower(worst, level, hits)
        if not hits and np.max(np.abs(loop[freq >= F_MIN_CROSSING])) < 1:
            ended = True
            break
    if worst[1] is None:
        raise StabilityError("the loop never crossed unity gain")
    if not ended:
        raise StabilityError(f"the loop gain is still above unity at RST = {sweep[-1][0]:.3f} V")
    return worst


def refined_margin(coarse, fine):
    """Worst margin of the coarse sweep, or of the fine points around it if lower."""
    worst = worst_margin(coarse)
    for level, freq, closed in fine:
        worst = lower(worst, level, unity_crossings(freq, closed / (1 - closed)))
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the drawn core's own row is judged at nominal alone
    shifts = SHIFTS[:1] if "--nominal" in sys.argv[1:] else SHIFTS
    for name, sigmas in shifts:
        # a threshold shifted down is a gate raised against RAMP
        shift = -sigmas * M1_SIGMA_V
        label = f"shift{sigmas:+d}" if sigmas else "nominal"
        coarse = run_sweep(os.path.join(folder, label, "coarse"), shift)
        levels = fine_levels(worst_margin(coarse)[2], vdd)
        fine = run_sweep(os.path.join(folder, label, "fine"), shift, levels)
        margin, f_c, level = refined_margin(coarse, fine)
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
