#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  equal parallel devices of an extraction as one
# ---------------------------------------------------------------------------
"""Merges equal parallel devices of Magic's extracted netlist into one with m.

Devices merge when they have the same model, the same nets and the same w, l
and other sizes. Drain and source may be swapped between MOS fingers. A merged MOS device
carries the kit's mult equal to m, so that its mismatch scales with the
array's area, and the mean of its fingers' junction areas and perimeters,
because ngspice multiplies those by m. Capacitors and every other line are
kept as they are.
"""

import argparse
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    lower = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lower.endswith(suffix) and lower[: -len(suffix)]:
            try:
                return float(lower[: -len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(lower)
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    tokens = line.split()
    pairs = []
    while tokens and "=" in tokens[-1]:
        key, _, value = tokens.pop().partition("=")
        if not key or not value:
            raise NetlistError(f"bad parameter in: {line}")
        pairs.append((key.lower(), number(value)))
    params = dict(reversed(pairs))
    if len(tokens) < 4:
        raise NetlistError(f"device with too few fields: {line}")
    name, nets, model = tokens[0], tokens[1:-1], tokens[-1]
    return name, nets, model, params


def is_mos(model, nets):
    return "fet" in model.lower() and len(nets) == 4


def key_of(nets, model, params):
    nets = list(nets)
    swapped = False
    if is_mos(model, nets) and nets[0] > nets[2]:
        nets[0], nets[2] = nets[2], nets[0]
        swapped = True
    size = tuple(sorted((k, round(v, 9)) for k, v in params.items()
                        if k not in JUNCTION and k not in ("m", "mult")))
    return (model, tuple(nets), size), swapped


def merge(text):
    """Returns the merged netlist and the number of devices before and after."""
    lines = join_lines(text)
    groups = {}
    order = []
    inside = False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            order.append(("text", line))
        elif word == ".ends":
            if not inside:
                raise NetlistError(".ends with no .subckt")
            inside = False
            order.append(("text", line))
        elif word == "" or word.startswith("*") or word in (".end", ".option", ".options"):
            order.append(("text", line))
        elif word[0] == "x":
            name, nets, model, params = parse_device(line)
            key, swapped = key_of(nets, model, params)
            if swapped:
                for a, b in (("ad", "as"), ("pd", "ps")):
                    params[a], params[b] = params.get(b, 0.0), params.get(a, 0.0)
            if key not in groups:
                groups[key] = {"name": name, "params": params, "count": 0, "sums": {}}
                order.append(("device", key))
            group = groups[key]
            copies = params.get("m", 1.0)
            if copies != int(copies) or copies < 1:
                raise NetlistError(f"m is not a whole number in: {line}")
            group["count"] += int(copies)
            for item in JUNCTION:
                group["sums"][item] = group["sums"].get(item, 0.0) + params.get(item, 0.0) * copies
        elif word[0] in "crl":
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"passive with other than two nets: {line}")
            number(fields[3])
            order.append(("text", line))
        else:
            raise NetlistError(f"unknown line: {line}")
    if inside:
        raise NetlistError(".subckt with no .ends")
    if not groups:
        raise NetlistError("no devices")

    out = []
    for kind, item in order:
        if kind == "text":
            out.append(item)
            continue
        model, nets, _ = item
        group = groups[item]
        params = dict(group["params"])
        count = group["count"]
        for name in JUNCTION:
            if name in params:
                params[name] = group["sums"][name] / count
        params.pop("m", None)
        params.pop("mult", None)
        if count > 1:
            params["m"] = count
            if is_mos(model, nets):
                params["mult"] = count
        fields = [group["name"], *nets, model]
        fields += [f"{k}={format_value(v)}" for k, v in params.items()]
        out.append(" ".join(fields))
    before = sum(g["count"] for g in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def format_value(value):
    if float(value).is_integer() and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.6g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="Magic's extracted netlist")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            merged, before, after = merge(handle.read())
    except (OSError, NetlistError) as err:
        print(f"merge_fingers.py: {err}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(merged)
    print(f"{args.source}: {before} devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
