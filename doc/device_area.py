# ---------------------------------------------------------------------------
# device_area.py  device area of each block from its schematic
# ---------------------------------------------------------------------------
"""Prints the datasheet's table of device area by block.

Gate area (W L) of every transistor, body area (W L) of every poly resistor
and plate area of every MIM capacitor, multiplied by m, summed through the
project's own subcircuits. It is a lower bound on a block's drawn area,
because it leaves out diffusion, contacts, wells, spacing and wiring.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
# one error for a netlist that gives no area, found by the reader or the rules below
from netlist import NetlistError as AreaError  # noqa: E402
from netlist import number, read_subcircuits  # noqa: E402

KINDS = {
    "nfet": "transistor",
    "pfet": "transistor",
    "res": "resistor",
    "cap_mim": "capacitor",
}


def kind_of(master):
    if not master.startswith("sky130_fd_pr__"):
        return None
    device = master[len("sky130_fd_pr__"):]
    for prefix, kind in KINDS.items():
        if device.startswith(prefix):
            return kind
    raise AreaError(f"{master}: no area rule for this device")


def block_area(blocks, name, seen=()):
    """{kind: um2} of one block and everything it instantiates."""
    if name not in blocks:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    total = {"transistor": 0.0, "resistor": 0.0, "capacitor": 0.0}
    for _, _, master, params, where in blocks[name]:
        count = number(params.get("m", "1"), where)
        kind = kind_of(master)
        if kind is None:
            for key, value in block_area(blocks, master, seen + (name,)).items():
                total[key] += count * value
            continue
        if "w" not in params or "l" not in params:
            raise AreaError(f"{where}: no w or l")
        total[kind] += count * number(params["w"], where) * number(params["l"], where)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("blocks", nargs="+", help="subcircuit names")
    parser.add_argument("--design", default=os.path.join(os.path.dirname(
        os.path.abspath(__file__)), "..", "design"))
    args = parser.parse_args(argv)
    paths = sorted(os.path.join(args.design, f) for f in os.listdir(args.design)
                   if f.endswith(".spice"))
    blocks = read_subcircuits(paths)
    print(f"{'block':12s} {'transistors':>12s} {'resistors':>10s} {'capacitors':>11s} "
          f"{'total':>9s}  (um2)")
    for name in args.blocks:
        area = block_area(blocks, name.lower())
        print(f"{name:12s} {area['transistor']:12.0f} {area['resistor']:10.0f} "
              f"{area['capacitor']:11.0f} {sum(area.values()):9.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AreaError as err:
        print(f"device_area.py: {err}", file=sys.stderr)
        sys.exit(1)
