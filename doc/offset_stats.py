# ---------------------------------------------------------------------------
# offset_stats.py  mean and sigma of the reset-level offset runs
# ---------------------------------------------------------------------------
"""Prints the datasheet's table of the reset-level offset.

Reads every sample folder of the offset bench in a sign-off run
(spec/offset/CORNER_speed_S_sample_N/run.log) and prints the mean, the sigma
(n - 1), the extremes and the held level of B for each corner and speed.
"""

import argparse
import math
import os
import re
import sys

FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_speed_(?P<speed>[01])_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^(reset_offset_mv|held_b_v) = (\S+)\s*$", re.M)


class OffsetRunError(Exception):
    pass


def read_run(path):
    """(offset in mV, B in V) printed by one offset run; the last print counts."""
    if not os.path.isfile(path):
        raise OffsetRunError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise OffsetRunError(f"{path}: {name} is '{value}', not a number") from None
        if not math.isfinite(values[name]):
            raise OffsetRunError(f"{path}: {name} is {value}")
    for name in ("reset_offset_mv", "held_b_v"):
        if name not in values:
            raise OffsetRunError(f"{path}: no {name}")
    return values["reset_offset_mv"], values["held_b_v"]


def collect(offset_dir):
    """{(corner, speed): [(sample, offset, b)]} of every sample folder."""
    if not os.path.isdir(offset_dir):
        raise OffsetRunError(f"{offset_dir}: no such folder")
    runs = {}
    for name in sorted(os.listdir(offset_dir)):
        match = FOLDER.match(name)
        if match is None:
            continue
        offset, b = read_run(os.path.join(offset_dir, name, "run.log"))
        key = (match["corner"], int(match["speed"]))
        runs.setdefault(key, []).append((int(match["sample"]), offset, b))
    if not runs:
        raise OffsetRunError(f"{offset_dir}: no sample folders")
    return runs


def statistics(samples, expected):
    """Mean, sigma, minimum, maximum of the offsets and the mean of B."""
    numbers = sorted(sample for sample, _, _ in samples)
    if numbers != list(range(1, expected + 1)):
        raise OffsetRunError(f"samples {numbers[:3]}... are not 1 to {expected}")
    offsets = [offset for _, offset, _ in samples]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    b_mean = sum(b for _, _, b in samples) / len(samples)
    return mean, sigma, min(offsets), max(offsets), b_mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a sign-off run folder, e.g. build/signoff/alpine_hush")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    runs = collect(os.path.join(args.run, "spec", "offset"))
    print(f"{'corner':8s} {'edge':>5s} {'mean':>8s} {'sigma':>7s} {'min':>8s} {'max':>8s} "
          f"{'B':>6s}  (mV, V)")
    for (corner, speed), samples in sorted(runs.items()):
        mean, sigma, low, high, b_mean = statistics(samples, args.samples)
        edge = "6us" if speed else "1us"
        print(f"{corner:8s} {edge:>5s} {mean:8.2f} {sigma:7.2f} {low:8.2f} {high:8.2f} "
              f"{b_mean:6.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OffsetRunError as err:
        print(f"offset_stats.py: {err}", file=sys.stderr)
        sys.exit(1)
