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
import re
import sys

KINDS = {
    "nfet": "transistor",
    "pfet": "transistor",
    "res": "resistor",
    "cap_mim": "capacitor",
}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6}


class AreaError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.lower())
    if match is None:
        raise AreaError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw + " ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """{name: [(master, {parameter: value})]} of every .subckt in the files."""
    blocks = {}
    for path in paths:
        if not os.path.isfile(path):
            raise AreaError(f"{path}: no such file")
        current = None
        with open(path) as handle:
            for line in logical_lines(handle.read()):
                words = line.split()
                head = words[0].lower()
                if head == ".subckt":
                    if len(words) < 2:
                        raise AreaError(f"{path}: .subckt without a name")
                    current = words[1].lower()
                    blocks[current] = []
                elif head == ".ends":
                    current = None
                elif current is not None and head.startswith("x"):
                    nodes = [w for w in words[1:] if "=" not in w]
                    if not nodes:
                        raise AreaError(f"{path}: {words[0]} has no master")
                    params = {}
                    for word in words[1:]:
                        if "=" in word:
                            key, value = word.split("=", 1)
                            params[key.lower()] = value
                    blocks[current].append((nodes[-1].lower(), params, f"{path}: {words[0]}"))
    return blocks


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
    for master, params, where in blocks[name]:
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
