#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loopcore.py  loop core layout, drawn with klayout.db
# ---------------------------------------------------------------------------
"""Loop core layout of design/loopcore.spice, written to build/layout/.

Every source, drain and gate finger rises on metal1 into the channel above
its row, where each net has a metal2 track. Nets that leave a row run on a
metal3 spine at the left edge, which also carries the port labels.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# sizes, from design/*.spice
# ---------------------------------------------------------------------------
# Each entry is (finger width, length, fingers). A re-size of a block is a
# change of its line here.
OTA = {
    "bias":      (2.0,  10.0, 1),     # xpbias, xpref, xpcas
    "nref":      (4.0,  5.0,  1),     # xnref, xnlsb
    "ncas":      (1.0,  20.0, 1),
    "enable":    (10.0, 0.5,  2),     # xnen, under the tail
    "tail":      (4.0,  5.0,  29),
    "input":     (10.0, 2.0,  12),    # each device of the quad
    "diode":     (10.0, 4.0,  3),     # xpdl, xpdr
    "fold":      (10.0, 4.0,  6),     # xpfl, xpfr
    "pcascode":  (10.0, 1.0,  2),     # xpcl, xpcr
    "ncascode":  (10.0, 1.0,  1),     # xncl, xncr
    "mirror":    (10.0, 1.0,  10),    # xnml, xnmr
    "shift":     (10.0, 0.5,  2),     # xnls
    "rgain":     (0.35, 50.0, 8),     # width, length, segments
    "replica":   (0.42, 0.5,  6000),
    "hold":      (30.0, 30.0, 16),    # MIM w, l, units
}
TGATE = {"n": (4.0, 0.5, 4), "p": (8.0, 0.5, 4)}
COLLOAD = {
    "unit":      (4.0,  2.0,  1),     # XMS3
    "diode":     (4.0,  2.0,  2),     # XMN1
    "sink":      (4.0,  2.0,  21),    # XMK2
    "output":    (4.0,  2.0,  2),     # XMO0 to XMO3
    "beta":      (4.0,  2.0,  8),
    "cascode":   (4.0,  1.0,  10),
    "outcas":    (4.0,  1.0,  1),
    "pmirror":   (4.0,  4.0,  1),
    "pcascode":  (2.0,  4.0,  1),
    "pullup":    (0.42, 20.0, 1),
    "kick":      (0.42, 1.0,  1),
    "casbias":   (1.0,  8.0,  1),
    "resistor":  (0.69, 115.0, 10),
    "cap":       (5.0,  5.0,  1),
}
PIXEL = {"reset": (0.42, 0.5), "follower": (4.0, 0.5), "select": (2.0, 0.5),
         "fd_length": 4.2, "fd_bulge": 0.48}
REPLICA_PER_ROW = 150
# OUT's bus is held this far (um) beyond the minimum from the p-tap strip
# beside it, because that side coupling set most of OUT's wiring capacitance.
TAP_CLEARANCE = 0.7

# ---------------------------------------------------------------------------
# layers
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44),
    "lvid": (81, 60), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# ---------------------------------------------------------------------------
# rules used for spacing (um)
# ---------------------------------------------------------------------------
GRID = 0.005
SD = 0.29             # source/drain column between gates
ENDCAP = 0.13         # poly past diffusion
HEAD = 0.24           # gate contact above diffusion
GAP = 1.5             # between strips in a row
TAP_H = 0.41
DIFF_Y = 1.0          # diffusion above the row's tap strip
TRACK_PITCH = 0.8
TRACK_W = 0.4
SPINE_PITCH = 1.0
SPINE_W = 0.4


def nm(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


# ---------------------------------------------------------------------------
# canvas
# ---------------------------------------------------------------------------
class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("loopcore")
        self.index = {name: self.layout.layer(*gds) for name, gds in LAYERS.items()}
        self.regions = {name: db.Region() for name in
                        ("ndiff", "pdiff", "ptap", "ntap", "polycont", "nwell")}

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(shape)

    def region(self, name, x0, y0, x1, y1):
        self.regions[name].insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def diffusion(self, kind, x0, y0, x1, y1):
        self.box("tap" if kind.endswith("tap") else "diff", x0, y0, x1, y1)
        self.region(kind, x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(db.Text(text, nm(x), nm(y)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centred array of square cuts inside a box; at least one."""
        placed = []
        count_x = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
        count_y = max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
        start_x = snap(x0 + (x1 - x0 - count_x * size - (count_x - 1) * space) / 2)
        start_y = snap(y0 + (y1 - y0 - count_y * size - (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                cx = start_x + i * (size + space)
                cy = start_y + j * (size + space)
                self.box(layer, cx, cy, cx + size, cy + size)
                placed.append((cx, cy))
        return placed

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def finish(self):
        """Implants, wells and markers that follow from the drawn diffusion."""
        regions = self.regions
        n_active = regions["ndiff"] + regions["ntap"]
        p_active = regions["pdiff"] + regions["ptap"]
        self.insert("nsdm", closed(n_active.sized(nm(0.125)), 0.19))
        self.insert("psdm", closed(p_active.sized(nm(0.125)), 0.19))
        self.insert("hvntm", closed(regions["ndiff"].sized(nm(0.185)), 0.35))
        self.insert("npc", closed(regions["polycont"].sized(nm(0.1)), 0.135))
        self.insert("nwell", regions["nwell"].merged())
        for box in regions["polycont"].each():
            self.top.shapes(self.index["licon"]).insert(box)
        extent = self.top.bbox()
        self.top.shapes(self.index["hvi"]).insert(extent.enlarged(nm(1.0), nm(1.0)))

    def insert(self, layer, region):
        self.top.shapes(self.index[layer]).insert(region.merged())


def snap(value):
    return round(value / GRID) * GRID


def closed(region, distance):
    return region.merged().sized(nm(distance)).sized(-nm(distance))


# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
class Stub:
    """A metal1 riser from a device terminal to its net's track."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


def column(canvas, xc, y, w, net, stubs):
    cuts = canvas.cuts("licon", xc - 0.085, y + 0.06, xc + 0.085, y + w - 0.06, 0.17, 0.17)
    low = min(c[1] for c in cuts) - 0.08
    high = max(c[1] for c in cuts) + 0.17 + 0.08
    canvas.box("li", xc - 0.085, low, xc + 0.085, high)
    contacts = canvas.cuts("mcon", xc - 0.085, low + 0.08, xc + 0.085, high - 0.08, 0.17, 0.19)
    m_low = min(c[1] for c in contacts) - 0.06
    m_high = max(c[1] for c in contacts) + 0.17 + 0.06
    canvas.box("met1", xc - 0.115, m_low, xc + 0.115, m_high)
    stubs.append(Stub(net, xc, m_high))


def gate_contact(canvas, xc, y_contact, net, stubs):
    """Poly contact with its bottom edge at y_contact, and its riser."""
    canvas.region("polycont", xc - 0.085, y_contact, xc + 0.085, y_contact + 0.17)
    canvas.box("li", xc - 0.085, y_contact - 0.09, xc + 0.085, y_contact + 0.26)
    canvas.box("mcon", xc - 0.085, y_contact, xc + 0.085, y_contact + 0.17)
    canvas.box("met1", xc - 0.115, y_contact - 0.06, xc + 0.115, y_contact + 0.23)
    stubs.append(Stub(net, xc, y_contact + 0.23))


def strip(canvas, x, y, kind, w, l, columns, gates, stubs, widths=None):
    """Shared-diffusion fingers; columns and gates alternate from the left."""
    widths = widths or [SD] * len(columns)
    edges = []
    cx = x
    for i in range(len(columns)):
        edges.append(cx)
        cx += widths[i]
        if i < len(gates):
            cx += l
    x_end = cx
    canvas.diffusion("pdiff" if kind == "p" else "ndiff", x, y, x_end, y + w)
    for i, net in enumerate(columns):
        if net is not None:
            column(canvas, edges[i] + widths[i] / 2, y, w, net, stubs)
    for k, net in enumerate(gates):
        gx = edges[k] + widths[k]
        if net is None:
            canvas.box("poly", gx, y - ENDCAP, gx + l, y + w + ENDCAP)
            continue
        canvas.box("poly", gx, y - ENDCAP, gx + l, y + w + HEAD + 0.25)
        gate_contact(canvas, gx + l / 2, y + w + HEAD, net, stubs)
    return x_end, y + w + HEAD + 0.26


def resistor(canvas, x, y, width, length, segments, ends, stubs):
    """res_high_po in series segments with heads as the kit draws them."""
    body = length / segments
    # raised off the row's diffusion line to clear the tap strip's p implant
    y += 0.1
    pitch = snap(width + 0.6)
    head = 2.08
    total = body + 2 * head
    for s in range(segments):
        x0 = x + s * pitch
        canvas.box("poly", x0, y, x0 + width, y + total)
        canvas.box("polyres", x0, y + head, x0 + width, y + head + body)
        for y_cut in (y + head - 2.0, y + head + body):
            canvas.box("licon", x0 + width / 2 - 0.095, y_cut, x0 + width / 2 + 0.095, y_cut + 2.0)
        canvas.box("li", x0, y + 0.0, x0 + width, y + head + 0.08)
        canvas.box("li", x0, y + head + body - 0.08, x0 + width, y + total)
    # series links on li, alternating top and bottom
    for s in range(segments - 1):
        x0 = x + s * pitch
        if s % 2 == 0:
            canvas.box("li", x0, y + total - 0.5, x0 + pitch + width, y + total)
        else:
            canvas.box("li", x0, y, x0 + pitch + width, y + 0.5)
    last = segments - 1
    top_end = segments % 2 == 1
    terminals = [(x, y, ends[0]), (x + last * pitch, y + (head + body if top_end else 0), ends[1])]
    for tx, ty, net in terminals:
        xc = tx + width / 2
        contacts = canvas.cuts("mcon", xc - 0.085, ty + 0.1, xc + 0.085, ty + head - 0.1, 0.17, 0.19)
        m_low = min(c[1] for c in contacts) - 0.06
        m_high = max(c[1] for c in contacts) + 0.23
        canvas.box("met1", xc - 0.145, m_low, xc + 0.145, m_high)
        stubs.append(Stub(net, xc, m_high))
    x1 = x + last * pitch + width
    canvas.box("rpm", x - 0.29, y - 0.2, x1 + 0.29, y + total + 0.2)
    canvas.box("psdm", x - 0.11, y - 0.11, x1 + 0.11, y + total + 0.11)
    canvas.box("npc", x - 0.095, y - 0.095, x1 + 0.095, y + total + 0.095)
    return x1 + 0.3, y + total


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 top plate; the caller draws the metal3 bottom plate."""
    canvas.box("capm", x, y, x + w, y + l)
    canvas.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 1.0)
    canvas.box("met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)


# ---------------------------------------------------------------------------
# rows and channels
# ---------------------------------------------------------------------------
def tap_strip(canvas, x0, x1, y, kind):
    canvas.diffusion(kind, x0, y, x1, y + TAP_H)
    canvas.cuts("licon", x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29, 0.17, 0.17)
    canvas.box("li", x0 + 0.04, y + 0.04, x1 - 0.04, y + 0.37)
    canvas.cuts("mcon", x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29, 0.17, 0.19)
    canvas.box("met1", x0 + 0.03, y + 0.03, x1 - 0.03, y + 0.38)


def channel(canvas, y0, tracks, stubs, spine, reach):
    """Tracks above a row; every stub lands on its net's track."""
    centre = {net: y0 + 0.6 + i * TRACK_PITCH for i, net in enumerate(tracks)}
    span = {net: [] for net in tracks}
    for stub in stubs:
        if stub.net in LOCAL:
            canvas.box("met1", stub.x - 0.085, stub.y - 0.01, stub.x + 0.085, stub.y + 0.5)
            canvas.label("met1", stub.net, stub.x, stub.y + 0.25)
            continue
        if stub.net not in centre:
            raise ValueError(f"no track for {stub.net}")
        yc = centre[stub.net]
        canvas.box("met1", stub.x - 0.085, stub.y - 0.01, stub.x + 0.085, yc)
        canvas.box("met1", stub.x - 0.16, yc - 0.16, stub.x + 0.16, yc + 0.16)
        canvas.via1(stub.x, yc)
        span[stub.net].append(stub.x)
    for net, yc in centre.items():
        points = list(span[net])
        if net in spine:
            points.append(spine[net])
            canvas.via2(spine[net], yc)
        if net in reach:
            points.append(reach[net])
        if len(points) < 2:
            raise ValueError(f"track {net} joins nothing")
        canvas.box("met2", min(points) - 0.25, yc - TRACK_W / 2, max(points) + 0.25, yc + TRACK_W / 2)
    return centre, y0 + 1.2 + len(tracks) * TRACK_PITCH


def row(canvas, x0, y0, kind, items, tracks, spine, reach=None):
    """One row of strips with its tap strip below and its channel above."""
    stubs = []
    x = x0 + 0.5
    top = y0 + DIFF_Y
    for item in items:
        x_end, y_top = item(canvas, x, y0 + DIFF_Y, stubs)
        x, top = x_end + GAP, max(top, y_top)
    x_end = x - GAP + 0.5
    tap_strip(canvas, x0, x_end, y0, "ntap" if kind == "p" else "ptap")
    supply = "VDD" if kind == "p" else "VSS"
    rail_y = y0 + TAP_H / 2
    canvas.box("met1", spine[supply] - 0.2, rail_y - 0.175, x0 + 0.1, rail_y + 0.175)
    canvas.via1(spine[supply], rail_y)
    canvas.box("met2", spine[supply] - 0.2, rail_y - 0.2, spine[supply] + 0.2, rail_y + 0.2)
    canvas.via2(spine[supply], rail_y)
    if kind == "p":
        canvas.region("nwell", x0 - 0.33, y0 - 0.33, x_end + 0.33, top - 0.26 - HEAD + 0.33)
    centre, y_next = channel(canvas, top + 0.4, tracks, stubs, spine, reach or {})
    return centre, x_end, y_next


def device(kind, size, columns, gates):
    w, l = size[0], size[1]
    return lambda canvas, x, y, stubs: strip(canvas, x, y, kind, w, l, columns, gates, stubs)


def alternate(first, second, count):
    """Columns of a strip whose fingers alternate between two nets."""
    return [first if i % 2 == 0 else second for i in range(count + 1)]


# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------
def input_quad():
    """Common-centroid quad: pairs ABCD DCBA sharing TAIL, a dummy at each end."""
    w, l, fingers = OTA["input"]
    order = [("FL", "VREF"), ("FR", "COL"), ("DR", "VREF"), ("DL", "COL")]
    pairs = []
    for block in range(fingers // 2):
        pairs += order if block % 2 == 0 else order[::-1]
    columns, gates = ["TAIL"], ["TAIL"]
    columns.append("TAIL")
    for drain, gate in pairs:
        columns += [drain, "TAIL"]
        gates += [gate, gate]
    columns.append("TAIL")
    gates.append("TAIL")
    return device("n", (w, l), columns, gates)


def mirrors():
    """Recycling mirrors interdigitated, the right one the mirror image of the left."""
    w, l, diode = OTA["diode"]
    fold = OTA["fold"][2]
    left_drains = ["DL", "FL", "FL", "DL", "FL"]
    assert left_drains.count("DL") * 2 - 1 == diode and left_drains.count("FL") * 2 == fold
    columns, gates = [], []
    for drain in left_drains:
        columns += [drain, "VDD"]
    gates += ["DL"] * (2 * len(left_drains) - 1)
    right = {"DL": "DR", "FL": "FR"}
    for drain in left_drains[::-1]:
        columns += [right[drain], "VDD"]
    columns = columns[:-1]
    gates += ["DR"] * (2 * len(left_drains) - 1)
    return device("p", (w, l), columns, gates)


def output_mirror():
    w, l, fingers = OTA["mirror"]
    order = ["SL", "SR", "SR", "SL"]
    drains = [order[i % 4] for i in range(fingers)]
    columns = ["VSS"]
    for drain in drains:
        columns += [drain, "VSS"]
    return device("n", (w, l), columns, ["G"] * (2 * fingers))


def tail(fingers):
    w, l, _ = OTA["tail"]
    return device("n", (w, l), alternate("NTS", "TAIL", fingers), ["NBIAS"] * fingers)


def tgate(kind, a, b, gate):
    w, l, fingers = TGATE[kind]
    return device(kind, (w, l), alternate(a, b, fingers), [gate] * fingers)


def bias_sink():
    """VBN-gated units on VSS: start-up, beta-multiplier diode, column sink, outputs.

    Fingers pair up on a shared drain. The start-up unit and the sink's odd
    finger take the two ends, where a drain column has one finger.
    """
    w, l, _ = COLLOAD["unit"]
    diode, sink, output = COLLOAD["diode"][2], COLLOAD["sink"][2], COLLOAD["output"][2]
    assert diode % 2 == 0 and output % 2 == 0 and sink % 2 == 1
    columns = ["KICK", "VSS"]
    columns += ["VBN", "VSS"] * (diode // 2)
    columns += ["NK", "VSS"] * (sink // 2)
    for k in range(4):
        columns += [f"NO{k}", "VSS"] * (output // 2)
    columns.append("NK")
    return device("n", (w, l), columns, ["VBN"] * (len(columns) - 1))


def pixel(canvas, x, y, stubs):
    """5T pixel. FD is the bulged junction of M1 and M2 under the follower's gate."""
    w, l = PIXEL["reset"]
    fd = PIXEL["fd_length"]
    x_end, top = strip(canvas, x, y, "n", w, l, ["VRD", None, "PD", "VDD"],
                       ["RST", "TCK", "PR"], stubs, widths=[SD, fd, SD, SD])
    fd_x0 = x + SD + l
    fd_x1 = fd_x0 + fd
    xc = snap((fd_x0 + fd_x1) / 2)
    bulge_top = y + w + PIXEL["fd_bulge"]
    canvas.diffusion("ndiff", fd_x0 + 0.3, y, fd_x1 - 0.3, bulge_top)

    # follower above FD, its gate contacted between the two diffusions
    fw, fl = PIXEL["follower"]
    y_follower = bulge_top + 0.7
    strip(canvas, xc - SD - fl / 2, y_follower, "nvt", fw, fl, ["VDD", "SRC"], [None], stubs)
    canvas.box("poly", xc - fl / 2, bulge_top + 0.17, xc + fl / 2, y_follower)
    y_gate = bulge_top + 0.25
    canvas.region("polycont", xc - 0.085, y_gate, xc + 0.085, y_gate + 0.17)
    canvas.box("licon", xc + 0.515, y + 0.4, xc + 0.685, y + 0.57)
    canvas.box("li", xc - 0.165, y + 0.32, xc + 0.765, y + 0.65)
    canvas.box("li", xc - 0.165, y + 0.32, xc + 0.165, y_gate + 0.25)
    canvas.box("lvtn", xc - fl / 2 - 0.18, y_follower - 0.18, xc + fl / 2 + 0.18, y_follower + fw + 0.18)
    canvas.box("lvid", xc - fl / 2 - 0.1, y_follower - 0.1, xc + fl / 2 + 0.1, y_follower + fw + 0.1)

    sw, sl = PIXEL["select"]
    x_end, _ = strip(canvas, x_end + GAP, y, "n", sw, sl, ["SRC", "COL"], ["SEL"], stubs)
    return x_end, max(top, y_follower + fw + 0.2)


def replica(canvas, bx, by, spine_ramp_y, ramp_x):
    """Replica fingers in mirrored row pairs under the hold MIM.

    Rows share diffusion columns OUT, B, OUT, ... Each pair of rows has a
    p-tap strip below it that ties the metal2 shield to VSS, an OUT bus on
    li at each outer edge and a shared B bus on li between the rows. Gates
    of a row are one poly comb, contacted at the left on an li strap to RAMP.
    """
    w, l, fingers = OTA["replica"]
    per_row = REPLICA_PER_ROW
    rows = math.ceil(fingers / per_row)
    pitch = SD + l
    pair = 3.9 + 2 * TAP_CLEARANCE
    x_end = per_row * pitch + SD
    strap_out = (-1.8, -1.0)
    strap_ramp = (-2.6, -2.0)
    top = 0.0

    hold_w, hold_l, units = OTA["hold"]
    across = 4
    capm_x0 = bx + 0.3
    capm_y0 = by
    cap_span_x = across * hold_w + (across - 1) * 1.0
    cap_span_y = math.ceil(units / across) * (hold_l + 1.0) - 1.0
    plate = (capm_x0 - 1.0, capm_y0 - 1.0, capm_x0 + cap_span_x + 1.0, capm_y0 + cap_span_y + 1.0)
    b_strap = (plate[2] + 2.0 - bx, plate[2] + 2.8 - bx)

    def at(x0, y0, x1, y1, layer):
        canvas.box(layer, bx + x0, by + y0, bx + x1, by + y1)

    remaining = fingers
    for r in range(rows):
        count = min(per_row, remaining)
        remaining -= count
        base = (r // 2) * pair
        mirrored = r % 2 == 1
        row_end = count * pitch + SD

        def ry(value):
            value += TAP_CLEARANCE
            return base + (4.29 + 2 * TAP_CLEARANCE - value if mirrored else value)

        def rbox(x0, y0, x1, y1, layer):
            a, b = ry(y0), ry(y1)
            at(x0, min(a, b), x1, max(a, b), layer)

        if not mirrored:
            tap_strip(canvas, bx, bx + x_end, by + base, "ptap")
            for i in range(int(x_end // 2.0)):
                canvas.via1(bx + 1.0 + i * 2.0, by + base + 0.205)
        canvas.diffusion("ndiff", bx, by + min(ry(0.98), ry(1.40)), bx + row_end, by + max(ry(0.98), ry(1.40)))
        for j in range(count + 1):
            xc = j * pitch + SD / 2
            rbox(xc - 0.085, 1.105, xc + 0.085, 1.275, "licon")
            if j % 2 == 0:
                rbox(xc - 0.085, 0.56, xc + 0.085, 1.355, "li")
            else:
                rbox(xc - 0.085, 1.025, xc + 0.085, 2.29, "li")
        for k in range(count):
            gx = k * pitch + SD
            rbox(gx, 0.85, gx + l, 1.6, "poly")
        rbox(-0.75, 1.6, count * pitch, 1.9, "poly")
        a, b = ry(1.665), ry(1.835)
        canvas.region("polycont", bx - 0.6, by + min(a, b), bx - 0.43, by + max(a, b))
        rbox(-0.68, 1.6, -0.35, 1.9, "li")
        rbox(strap_ramp[0], 1.6, -0.35, 1.9, "li")
        rbox(strap_out[0], 0.56, row_end - SD / 2 + 0.085, 0.83, "li")
        rbox(strap_out[0] + 0.315, 0.61, strap_out[0] + 0.485, 0.78, "mcon")
        rbox(pitch + SD / 2 - 0.085, 2.0, b_strap[1], 2.29, "li")
        rbox(b_strap[0] + 0.315, 2.06, b_strap[0] + 0.485, 2.23, "mcon")
        top = max(top, base + 4.29 + 2 * TAP_CLEARANCE)

    at(strap_out[0], 0.5, strap_out[1], top - 0.5, "met1")
    at(b_strap[0], 1.9, b_strap[1], top + 1.5, "met1")
    at(strap_ramp[0], 0.5, strap_ramp[1], top + 1.5, "li")
    at(-0.7, -0.3, x_end + 0.3, top + 0.3, "met2")
    canvas.label("met1", "B", bx + (b_strap[0] + b_strap[1]) / 2, by + top)

    # RAMP: li strap up to metal2, over to the metal3 riser
    canvas.cuts("mcon", bx + strap_ramp[0], by + top + 1.0, bx + strap_ramp[1], by + top + 1.5, 0.17, 0.19)
    at(strap_ramp[0] - 0.03, top + 0.94, strap_ramp[1] + 0.03, top + 1.56, "met1")
    canvas.via1(bx - 2.3, by + top + 1.25)
    at(ramp_x - bx - 0.2, top + 1.05, -2.1, top + 1.45, "met2")
    canvas.via2(ramp_x, by + top + 1.25)
    canvas.box("met3", ramp_x - 0.2, spine_ramp_y - 0.2, ramp_x + 0.2, by + top + 1.45)
    canvas.via2(ramp_x, spine_ramp_y)

    # hold capacitor, bottom plate to the shield, top plate to B
    for unit in range(units):
        i, j = unit % across, unit // across
        mim(canvas, capm_x0 + i * (hold_w + 1.0), capm_y0 + j * (hold_l + 1.0), hold_w, hold_l)
    canvas.box("met3", *plate)
    canvas.box("met4", capm_x0, capm_y0, capm_x0 + cap_span_x, capm_y0 + cap_span_y)
    for i in range(int((top - 1.0) // 2.0)):
        canvas.via2(plate[0] + 0.3, by + 0.5 + i * 2.0)
    xb = bx + (b_strap[0] + b_strap[1]) / 2
    yb = by + top + 1.0
    canvas.via1(xb, yb)
    canvas.box("met2", xb - 0.3, yb - 0.3, xb + 0.3, yb + 0.3)
    canvas.via2(xb, yb)
    canvas.box("met3", xb - 0.4, yb - 0.4, xb + 0.4, yb + 0.4)
    canvas.box("via3", xb - 0.1, yb - 0.1, xb + 0.1, yb + 0.1)
    canvas.box("met4", plate[2] - 2.0, yb - 0.4, xb + 0.4, yb + 0.4)
    return bx + strap_out[0] + 0.4


# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
SPINE = [
    "VDD", "VSS", "VREF", "COL", "VRD", "PD", "PR", "TCK", "RST", "RAMP", "SEL",
    "K1", "K1B", "K2", "K2B", "OTAEN", "OTAENB", "IBRAMP", "IBSHS", "IBSHR",
    "OTAOUT", "IBOTA", "NBIAS", "NCAS", "NTS", "TAIL", "X", "FL", "FR", "DL", "DR",
    "VBN", "VP", "VBC", "KICK",
]
PORTS = SPINE[:20]

# PD stands in for the pinned photodiode, so it is labelled where M2 and M5
# meet and not wired out: a spine and a channel track put 12 to 30 fF on it,
# which the empty well would share with FD at every transfer.
LOCAL = {"PD"}


def draw():
    canvas = Canvas()
    spine = {net: 0.5 + i * SPINE_PITCH for i, net in enumerate(SPINE)}
    x0 = spine[SPINE[-1]] + 2.5

    # OTA: enable, bias sinks, output mirror and cascodes, gain resistor, K1, K2
    # and half of the tail
    rgain_w, rgain_l, rgain_segments = OTA["rgain"]
    tail_fingers = OTA["tail"][2]
    row_c = [
        device("n", OTA["enable"], ["NTS", "VSS", "NTS"], ["OTAEN", "OTAEN"]),
        device("n", OTA["nref"], ["NBIAS", "VSS", "G"], ["NBIAS", "NBIAS"]),
        device("n", OTA["ncas"], ["VSS", "NCAS"], ["NCAS"]),
        output_mirror(),
        device("n", OTA["ncascode"], ["SL", "X"], ["NCAS"]),
        device("n", OTA["ncascode"], ["SR", "OTAOUT"], ["NCAS"]),
        device("n", OTA["shift"], ["G", "VDD", "G"], ["X", "X"]),
        lambda c, x, y, s: resistor(c, x, y, rgain_w, rgain_l, rgain_segments, ("X", "OTAOUT"), s),
        tgate("n", "OTAOUT", "VRD", "K1"),
        tgate("n", "VDD", "VRD", "K2"),
        tail(tail_fingers - tail_fingers // 2),
    ]
    tracks_c = ["VSS", "RAMP", "OTAOUT", "VRD", "K1", "K2", "VDD", "X", "G", "SL", "SR",
                "NCAS", "NTS", "OTAEN", "NBIAS", "TAIL"]

    # OTA: input quad and the rest of the tail
    row_a = [input_quad(), tail(tail_fingers // 2)]
    tracks_a = ["TAIL", "NTS", "NBIAS", "VREF", "COL", "FL", "FR", "DL", "DR"]

    # PMOS: column load mirrors, OTA bias, recycling mirrors, cascodes, K1 and K2
    row_b = [
        device("p", COLLOAD["pmirror"], ["VBN", "VDD", "VP"], ["VP", "VP"]),
        device("p", COLLOAD["pcascode"], ["VDD", "VBC"], ["VP"]),
        device("p", COLLOAD["pullup"], ["VDD", "KICK"], ["VP"]),
        device("p", OTA["bias"], ["NBIAS", "VDD", "IBOTA"], ["IBOTA", "IBOTA"]),
        device("p", OTA["bias"], ["VDD", "NCAS"], ["IBOTA"]),
        mirrors(),
        device("p", OTA["pcascode"], ["FL", "X", "FL"], ["IBOTA", "IBOTA"]),
        device("p", OTA["pcascode"], ["FR", "OTAOUT", "FR"], ["IBOTA", "IBOTA"]),
        tgate("p", "OTAOUT", "VRD", "K1B"),
        tgate("p", "VDD", "VRD", "K2B"),
    ]
    tracks_b = ["VDD", "VBN", "VP", "VBC", "KICK", "NBIAS", "IBOTA", "NCAS", "DL", "FL",
                "DR", "FR", "X", "OTAOUT", "VRD", "K1B", "K2B"]

    # pixel and column load
    res_w, res_l, res_segments = COLLOAD["resistor"]
    beta = COLLOAD["beta"][2]
    cascodes = COLLOAD["cascode"][2]
    row_d = [
        pixel,
        device("n", COLLOAD["cascode"], alternate("NK", "COL", cascodes), ["VBC"] * cascodes),
        device("n", COLLOAD["outcas"], ["NO0", "IBOTA"], ["VBC"]),
        device("n", COLLOAD["outcas"], ["NO1", "IBRAMP"], ["VBC"]),
        device("n", COLLOAD["outcas"], ["NO2", "IBSHS"], ["VBC"]),
        device("n", COLLOAD["outcas"], ["NO3", "IBSHR"], ["VBC"]),
        bias_sink(),
        device("n", COLLOAD["beta"], alternate("NR", "VP", beta), ["VBN"] * beta),
        device("n", COLLOAD["kick"], ["VSS", "VP"], ["KICK"]),
        device("n", COLLOAD["casbias"], ["VSS", "VBC"], ["VBC"]),
        lambda c, x, y, s: resistor(c, x, y, res_w, res_l, res_segments, ("NR", "VSS"), s),
    ]
    tracks_d = ["VSS", "VRD", "RST", "TCK", "PR", "SRC", "SEL", "COL",
                "NK", "VBC", "NO0", "NO1", "NO2", "NO3", "IBOTA", "IBRAMP", "IBSHS",
                "IBSHR", "VBN", "NR", "VP", "VDD", "KICK"]

    # rows, bottom up; the replica block takes the right
    y = 0.0
    centre_c, end_c, y = row(canvas, x0, y, "n", row_c, tracks_c, spine, {"RAMP": x0})
    centre_a, end_a, y = row(canvas, x0, y, "n", row_a, tracks_a, spine)
    centre_b, end_b, y = row(canvas, x0, y, "p", row_b, tracks_b, spine)
    centre_d, end_d, y = row(canvas, x0, y, "n", row_d, tracks_d, spine, {"VDD": x0 + 12.0})
    rows_end = max(end_a, end_b, end_c, end_d)
    bx = rows_end + 8.0

    # replica joins row C's channel through OUT, VSS and RAMP
    ramp_x = bx - 3.5
    out_x = replica(canvas, bx, DIFF_Y, centre_c["RAMP"], ramp_x)
    for net, reach in (("OTAOUT", out_x), ("VSS", bx), ("RAMP", ramp_x)):
        yc = centre_c[net]
        canvas.box("met2", x0, yc - TRACK_W / 2, reach + 0.25, yc + TRACK_W / 2)
    canvas.via1(out_x, centre_c["OTAOUT"])
    canvas.box("met1", out_x - 0.2, centre_c["OTAOUT"] - 0.2, out_x + 0.2, centre_c["OTAOUT"] + 0.2)

    # column load's kick capacitor over row D's channel, near the spine
    cap_w, cap_l, _ = COLLOAD["cap"]
    kick_y, vdd_y = centre_d["KICK"], centre_d["VDD"]
    cx = x0 + 2.0
    cy = kick_y + 1.0
    mim(canvas, cx, cy, cap_w, cap_l)
    canvas.box("met3", cx - 0.5, kick_y - 0.4, cx + cap_w + 0.5, cy + cap_l + 0.5)
    canvas.via2(cx + 0.5, kick_y)
    canvas.via2(cx + 1.5, kick_y)
    island = cx + cap_w + 0.5 + 1.8
    canvas.box("met4", cx + 0.1, cy + 0.1, island + 0.9, cy + 1.0)
    canvas.box("met4", island + 0.1, vdd_y - 0.4, island + 0.9, cy + 1.0)
    canvas.box("met3", island - 0.4, vdd_y - 0.4, island + 0.9, vdd_y + 0.4)
    canvas.box("via3", island + 0.4, vdd_y - 0.1, island + 0.6, vdd_y + 0.1)
    canvas.via2(island, vdd_y)

    # spine and port labels
    y_low, y_high = -2.0, y
    for net, x in spine.items():
        if net in LOCAL:
            continue
        canvas.box("met3", x - SPINE_W / 2, y_low, x + SPINE_W / 2, y_high)
        if net in PORTS:
            canvas.label("met3", net, x, y_low + 0.3)

    canvas.finish()
    return canvas


# ---------------------------------------------------------------------------
# picture
# ---------------------------------------------------------------------------
def picture(gds, png, width=1200):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                         "klayout", "tech", "sky130A.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    hidden = {LAYERS[name] for name in ("hvi", "hvntm", "nsdm", "psdm", "npc", "lvtn", "lvid")}
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
    view.max_hier()
    extent = view.active_cellview().cell.dbbox()
    height = int(width * extent.height() / extent.width())
    view.resize(width, height)
    view.zoom_box(extent.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/layout/loopcore.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    canvas = draw()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    canvas.layout.write(args.out)
    box = canvas.top.bbox()
    print(f"loopcore {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um "
          f"= {box.width() * box.height() / 1e6:.0f} um2")
    if args.png:
        picture(args.out, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
