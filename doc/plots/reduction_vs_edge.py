#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reduction_vs_edge.py  generates reduction_vs_edge.png from the model sweep
# ---------------------------------------------------------------------------
"""Reset-noise reduction against edge time, from the model sweep's CSV.

The CSV has the header corner,edge_us,model_db,estimate_db,run. estimate_db
is empty where no transistor estimate was made. Every corner must carry the
model and the estimate at 1 us and 6 us.
"""

import argparse
import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plotting import (PlotInputError, execute, netlist_source, new_figure,  # noqa: E402
                      save, shown_path)

HEADER = ["corner", "edge_us", "model_db", "estimate_db", "run"]
CORNERS = (("ss_cold", "tab:blue"), ("tt", "tab:green"), ("ff_hot", "tab:red"))
REQUIRED_EDGES_US = (1.0, 6.0)
EDGE_TICKS_US = (1, 2, 3, 4, 6, 10)

# specification limits, edge in us and reduction in dB
LIMITS = ((1.0, 4.0), (6.0, 9.0))


def number(text, path, line, name):
    try:
        value = float(text)
    except ValueError:
        raise PlotInputError(f"{path}: line {line}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotInputError(f"{path}: line {line}: {name} is not finite")
    return value


def read_sweep(path):
    """{corner: {edge_us: (model_db, estimate_db or None, run)}}"""
    if not os.path.isfile(path):
        raise PlotInputError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise PlotInputError(f"{path}: empty file")
    if [field.strip() for field in rows[0]] != HEADER:
        raise PlotInputError(f"{path}: header is not {','.join(HEADER)}")

    known = {name for name, _ in CORNERS}
    sweep = {}
    for line, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise PlotInputError(f"{path}: line {line}: {len(fields)} fields, not {len(HEADER)}")
        corner, edge, model, estimate, run = (field.strip() for field in fields)
        if corner not in known:
            raise PlotInputError(f"{path}: line {line}: unknown corner '{corner}'")
        edge_us = number(edge, path, line, "edge_us")
        if edge_us <= 0:
            raise PlotInputError(f"{path}: line {line}: edge of {edge_us} us")
        model_db = number(model, path, line, "model_db")
        estimate_db = number(estimate, path, line, "estimate_db") if estimate else None
        if estimate_db is not None and not run:
            raise PlotInputError(f"{path}: line {line}: estimate without its run")
        points = sweep.setdefault(corner, {})
        if edge_us in points:
            raise PlotInputError(f"{path}: line {line}: {corner} at {edge_us:g} us twice")
        points[edge_us] = (model_db, estimate_db, run)

    for corner in sorted(known):
        points = sweep.get(corner)
        if not points:
            raise PlotInputError(f"{path}: no rows for corner {corner}")
        for edge_us in REQUIRED_EDGES_US:
            if edge_us not in points:
                raise PlotInputError(f"{path}: {corner} has no row at {edge_us:g} us")
            if points[edge_us][1] is None:
                raise PlotInputError(f"{path}: {corner} has no estimate at {edge_us:g} us")
    return sweep


def estimate_sources(sweep):
    """Caption words for the runs behind the estimates."""
    runs = sorted({run for points in sweep.values() for _, estimate, run in points.values()
                   if estimate is not None})
    sources = set()
    for run in runs:
        try:
            sources.add("on the " + netlist_source(os.path.join(os.getcwd(), run)))
        except PlotInputError:
            sources.add("(netlist not recorded in the sweep)")
    return " and ".join(sorted(sources)), runs


def plot(sweep, source_path, out_path):
    figure, axes = new_figure()

    # model and estimates
    for corner, colour in CORNERS:
        points = sweep[corner]
        edges = sorted(points)
        axes.plot(edges, [points[e][0] for e in edges], "-", color=colour,
                  label=f"model, {corner}")
        marked = [e for e in edges if points[e][1] is not None]
        axes.plot(marked, [points[e][1] for e in marked], "o", color=colour,
                  markersize=7, markeredgecolor="black",
                  label=f"transistor estimate, {corner}")

    # limits
    for edge_us, limit_db in LIMITS:
        axes.hlines(limit_db, edge_us / 1.12, edge_us * 1.12, colors="black", linewidth=2.5)
        axes.annotate(f"limit {limit_db:g} dB", (edge_us * 1.12, limit_db),
                      xytext=(4, -3), textcoords="offset points", fontsize=8)

    axes.set_xscale("log")
    axes.set_xticks(EDGE_TICKS_US)
    axes.set_xticklabels([str(t) for t in EDGE_TICKS_US])
    axes.minorticks_off()
    axes.set_xlabel("RST edge time (us)")
    axes.set_ylabel("reset-noise reduction against hard reset (dB)")
    axes.set_title("Reset-noise reduction against edge time (noise figures are estimates)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7.5, ncol=2, loc="lower right")

    source, runs = estimate_sources(sweep)
    shown_runs = runs[0] if len(runs) == 1 else f"{runs[0]} and {len(runs) - 1} more"
    caption = (f"Lines from the reset-noise model (make model-sweep), markers from .noise "
               f"{source}, corners ss_cold, tt, ff_hot. Read from {shown_path(source_path)} "
               f"(estimate runs {shown_runs}).")
    return save(figure, out_path, caption, __file__)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", default="build/model/sweep.csv")
    parser.add_argument("--out", default="doc/plots/reduction_vs_edge.png")
    args = parser.parse_args(argv)
    size = plot(read_sweep(args.sweep), args.sweep, args.out)
    print(f"{args.out}: {size} bytes")
    return 0


if __name__ == "__main__":
    execute(main, "reduction_vs_edge.py")
