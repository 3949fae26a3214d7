#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep.py  generates build/model/sweep.csv from the model bench
# ---------------------------------------------------------------------------
"""Runs the model bench at each corner and writes the reduction against edge time.

Model figures come from model/reset_noise.py and the estimate from the
noise bench's estimator, both on the netlist that signoff hands over. A
corner whose run fails is written as a failure on every edge.
"""

import argparse
import csv
import os
import re
import subprocess
import sys

CONFIG = "signoff/alpine_hush.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
EDGES_US = (1, 2, 3, 4, 6, 10)
ESTIMATED_US = (1, 6)
HEADER = ["corner", "edge_us", "model_db", "estimate_db", "run"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SweepError(Exception):
    pass


def read_figures(path):
    """name = number lines of a bench's log, as floats."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SweepError(f"{path}: {match.group(1)} is '{match.group(2)}', "
                                     "not a number") from None
    return figures


def corner_rows(corner, figures, run):
    """Rows of one corner that ran; a missing figure is an error."""
    rows = []
    for edge_us in EDGES_US:
        name = f"model_reduction_{edge_us}us_db"
        if name not in figures:
            raise SweepError(f"{corner}: the bench printed no {name}")
        estimate = ""
        if edge_us in ESTIMATED_US:
            key = f"estimate_reduction_{edge_us}us_db"
            if key not in figures:
                raise SweepError(f"{corner}: the bench printed no {key}")
            estimate = f"{figures[key]:.3f}"
        rows.append([corner, str(edge_us), f"{figures[name]:.3f}", estimate, run])
    return rows


def failed_rows(corner, run):
    return [[corner, str(edge_us), "failed", "", run] for edge_us in EDGES_US]


def run_corner(corner, out):
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", out]
    print(" ".join(command), flush=True)
    result = subprocess.run(command)
    log = os.path.join(out, "spec", "model", corner, "command.log")
    if result.returncode != 0:
        raise SweepError(f"{corner}: signoff sim exited with {result.returncode}")
    return read_figures(log), os.path.dirname(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(argv)

    rows, failures = [], []
    for corner in CORNERS:
        out = os.path.join(args.out, corner)
        try:
            figures, run = run_corner(corner, out)
            rows += corner_rows(corner, figures, run)
        except SweepError as err:
            failures.append(str(err))
            rows += failed_rows(corner, out)

    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, "sweep.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(rows)

    print(f"\n{'corner':8s} {'edge_us':>7s} {'model_db':>9s} {'estimate_db':>11s}")
    for corner, edge, model, estimate, _ in rows:
        print(f"{corner:8s} {edge:>7s} {model:>9s} {estimate:>11s}")
    print(f"written to {path}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
