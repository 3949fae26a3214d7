# ---------------------------------------------------------------------------
# sequencer.py  sequencer bench and reset test in Icarus
# ---------------------------------------------------------------------------
"""Builds both testbenches into $SIGNOFF_DIR and prints their counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name, top module, sources, printed count, end marker
BENCHES = (
    ("sequencer_tb", "sequencer_tb", ("rtl/sequencer_tb.sv", "rtl/sequencer.sv"),
     "failures", "sequencer_tb finished"),
    ("sequencer_reset_tb", "sequencer_reset_tb", ("rtl/sequencer_reset_tb.sv", "rtl/sequencer.sv"),
     "unknown_outputs", "sequencer_reset_tb finished"),
)


class BenchError(Exception):
    pass


def parse_count(text, name, marker):
    """The one count printed as 'name = N' by a run that reached its marker."""
    lines = text.splitlines()
    if not any(line.strip() == marker for line in lines):
        raise BenchError(f"the simulation did not reach '{marker}'")
    counts = [line for line in lines if line.strip().startswith(name)]
    if len(counts) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(counts)}")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", counts[0].strip())
    if not match:
        raise BenchError(f"unparsed count line: {counts[0].strip()!r}")
    return int(match.group(1))


def run(command, what, log):
    """Runs one tool with its output kept in log. Only its FAIL and UNKNOWN
    lines and its errors are echoed, so that no count is printed twice."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    sys.stdout.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode} (log in {log})")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, top, sources, count, marker in BENCHES:
        image = work / f"{name}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources],
            f"iverilog for {name}", work / f"{name}_build.log")
        log = run(["vvp", "-n", str(image)], f"vvp for {name}", work / f"{name}.log")
        figures[count] = parse_count(log, count, marker)

    for count, value in figures.items():
        print(f"{count} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as err:
        print(f"sequencer bench: {err}", file=sys.stderr)
        sys.exit(1)
