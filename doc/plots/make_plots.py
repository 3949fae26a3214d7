#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_plots.py  runs the benches at tt and draws every plot
# ---------------------------------------------------------------------------
"""Runs the plots' benches at tt into build/plots/ and then each plot script.

The reduction plot reads build/model/sweep.csv, which `make model-sweep`
writes, and is checked for before anything is simulated.
"""

import argparse
import glob
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CONFIG = "signoff/alpine_hush.toml"
OUT = "build/plots"
SWEEP = "build/model/sweep.csv"
CORES = "2"

# bench, its options and the folder under OUT
RUNS = {
    "column": ("column", ["--at", "speed=0", "--at", "step_mv=100,600"], "column"),
    "offset": ("offset", ["--samples", "0", "--at", "speed=0,1"], "offset"),
    "stability": ("stability", [], "stability"),
}

# plot, the runs it reads, and its command once they exist
PLOTS = {
    "reduction_vs_edge": ([], lambda: ["reduction_vs_edge.py", "--sweep", SWEEP]),
    "reset_edge": (["offset"], lambda: ["reset_edge.py"] + runs_of("offset", "offset")),
    "loop_margin": (["stability"], lambda: ["loop_margin.py", "--run",
                                            f"{OUT}/stability/spec/stability/tt"]),
    "column_settle": (["column"], lambda: ["column_settle.py"] + runs_of("column", "column")),
}


class DriverError(Exception):
    pass


def runs_of(folder, bench):
    """Run folders that one signoff sim left, in name order."""
    found = sorted(path for path in glob.glob(f"{OUT}/{folder}/spec/{bench}/tt_*")
                   if os.path.isdir(path))
    if not found:
        raise DriverError(f"no run folder under {OUT}/{folder}/spec/{bench}")
    return found


def call(command):
    print("+ " + " ".join(command), flush=True)
    if subprocess.run(command).returncode != 0:
        raise DriverError(f"failed: {' '.join(command)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)} (all by default)")
    parser.add_argument("--no-sim", action="store_true",
                        help="draw from the runs already in build/plots")
    args = parser.parse_args(argv)
    chosen = args.plots or list(PLOTS)
    unknown = [plot for plot in chosen if plot not in PLOTS]
    if unknown:
        raise DriverError(f"no plot named {', '.join(unknown)}")
    os.chdir(ROOT)

    if "reduction_vs_edge" in chosen and not os.path.isfile(SWEEP):
        raise DriverError(f"{SWEEP} is missing, run make model-sweep first")

    # simulations
    if not args.no_sim:
        needed = sorted({run for plot in chosen for run in PLOTS[plot][0]})
        for name in needed:
            bench, options, folder = RUNS[name]
            call(["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", CORES]
                 + options + ["--out", f"{OUT}/{folder}"])

    # plots
    for plot in chosen:
        script, *rest = PLOTS[plot][1]()
        call([sys.executable, os.path.join(HERE, script)] + rest
             + ["--out", f"doc/plots/{plot}.png"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DriverError as err:
        print(f"make_plots.py: {err}", file=sys.stderr)
        sys.exit(1)
