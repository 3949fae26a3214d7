# ---------------------------------------------------------------------------
# netlist.py  subcircuits of a SPICE netlist, for the benches and the docs
# ---------------------------------------------------------------------------
"""Reads the instances of every .subckt in a netlist.

Comments (whole-line '*', inline ';' and ' $ ') are dropped and '+'
continuations joined. Names, nets and parameter names are lower-cased, as
SPICE reads them; parameter values are kept as text and read by number().
"""

import collections
import os
import re

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6}

# nets run from the name to the master, the last word without '='
Instance = collections.namedtuple("Instance", "name nets master params where")


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.lower())
    if match is None:
        raise NetlistError(f"{where}: '{text}' is not a number")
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
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """{name: [Instance]} of the X lines in every .subckt of the files."""
    blocks = {}
    for path in paths:
        if not os.path.isfile(path):
            raise NetlistError(f"{path}: no such file")
        current = None
        with open(path) as handle:
            for line in logical_lines(handle.read()):
                words = line.lower().split()
                if words[0] == ".subckt":
                    if len(words) < 2:
                        raise NetlistError(f"{path}: .subckt without a name")
                    current = words[1]
                    blocks[current] = []
                elif words[0] == ".ends":
                    current = None
                elif current is not None and words[0].startswith("x"):
                    nodes = [w for w in words[1:] if "=" not in w]
                    if not nodes:
                        raise NetlistError(f"{path}: {words[0]} has no master")
                    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                    blocks[current].append(Instance(words[0], nodes[:-1], nodes[-1], params,
                                                    f"{path}: {words[0]}"))
    return blocks
