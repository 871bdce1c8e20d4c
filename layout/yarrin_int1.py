"""First integrator layout: switched-capacitor network, OTA, CMFB and the parent that wires them."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "tm2": (134, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64, "tm2": 2.0}
# cut above each metal: layer, size, space, enclosure below, enclosure above
CUT = {"m1": ((19, 0), 0.19, 0.29, 0.05, 0.05), "m2": ((29, 0), 0.19, 0.29, 0.05, 0.05),
       "m3": ((49, 0), 0.19, 0.29, 0.05, 0.05), "m4": ((66, 0), 0.19, 0.29, 0.05, 0.05),
       "m5": ((125, 0), 0.42, 0.42, 0.10, 0.42), "tm1": ((133, 0), 0.90, 1.06, 0.50, 0.50)}
LABEL_TYPE = 25
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# Kit devices

VARIANTS = {}


def variant(pcell, **params):
    key = pcell + "_" + "_".join(f"{name}{value}" for name, value in params.items()).replace(".", "p")
    VARIANTS.setdefault(key, {"name": key, "pcell": pcell, "params": params})
    return key


def make_devices(path):
    """Each variant comes from the kit's PCell, run one at a time under KLayout's Python."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, str(Path(__file__).with_name("pcells.py")), str(path)],
                   input=json.dumps(list(VARIANTS.values())), text=True, check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


# Drawing

class Cell:
    """A gdstk cell with the kit's layers and the placed device variants."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.devices = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      *LAYER[layer]))

    def label(self, text, metal, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[metal][0], texttype=LABEL_TYPE))

    def place(self, key, x, y):
        self.devices.append((key, snap(x), snap(y)))

    def wire(self, metal, points, width):
        """A Manhattan path drawn as rectangles, ends extended by half the width."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, lower, x0, y0, x1, y1):
        """Cuts from lower to the next metal over the box, both metals covering it."""
        layer, size, space, below, above = CUT[lower]
        upper = METALS[METALS.index(lower) + 1]
        margin = max(below, above)
        least = max(size + 2 * margin, WIDTH[lower], WIDTH[upper])
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        x0, x1 = min(x0, cx - least / 2), max(x1, cx + least / 2)
        y0, y1 = min(y0, cy - least / 2), max(y1, cy + least / 2)
        self.rect(lower, x0, y0, x1, y1)
        self.rect(upper, x0, y0, x1, y1)
        nx = max(1, int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6))
        left = snap(cx - (nx * size + (nx - 1) * space) / 2)
        bottom = snap(cy - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.cell.add(gdstk.rectangle((x, y), (x + size, y + size), *layer))

    def stack(self, bottom, top, x0, y0, x1, y1):
        for metal in METALS[METALS.index(bottom):METALS.index(top)]:
            self.via(metal, x0, y0, x1, y1)

    def tap(self, kind, x0, y0, x1, y1):
        """A well (n) or substrate (p) tie with a row of contacts along its length."""
        self.rect("activ", x0, y0, x1, y1)
        self.rect("m1", x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)
        if kind == "p":
            self.rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        along_x = x1 - x0 >= y1 - y0
        length = (x1 - x0) if along_x else (y1 - y0)
        count = max(1, int((length - 0.14 + 0.2) / 0.36))
        start = ((x0 if along_x else y0) + (x1 if along_x else y1)) / 2 - (count * 0.16 + (count - 1) * 0.2) / 2
        for n in range(count):
            a = snap(start + n * 0.36)
            if along_x:
                c = snap((y0 + y1) / 2 - 0.08)
                self.cell.add(gdstk.rectangle((a, c), (a + 0.16, c + 0.16), *LAYER["cont"]))
            else:
                c = snap((x0 + x1) / 2 - 0.08)
                self.cell.add(gdstk.rectangle((c, a), (c + 0.16, a + 0.16), *LAYER["cont"]))


class Mos:
    """A transistor from the kit's PCell, its gate fingers strapped below its active area.

    Strips are the source and drain columns, counted from the left; even ones are joined
    by a Metal2 bar near the bottom of the active area and odd ones by a bar near the top,
    unless the caller asks for the other way round.
    """

    def __init__(self, cell, kind, w, l, ng, x, y, pickup=True):
        self.kind, self.l, self.ng = kind, l, ng
        self.pitch = l + 0.38
        self.x0, self.y0 = snap(x), snap(y)
        self.x1, self.y1 = snap(x + ng * self.pitch + 0.30), snap(y + w / ng)
        self.strips = [snap(x + 0.15 + k * self.pitch) for k in range(ng + 1)]
        cell.place(variant(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)), x, y)

        # gate strap, contacts and pick-up to the right
        fingers = [x + 0.34 + k * self.pitch + l / 2 for k in range(ng)]
        cell.rect("poly", x + 0.24, y - 0.48, x + 0.44 + (ng - 1) * self.pitch + l, y - 0.18)
        for centre in fingers:
            cell.rect("cont", centre - 0.08, y - 0.41, centre + 0.08, y - 0.25)
        self.gate = (snap(self.x1 + 0.45), snap(y - 0.33))
        cell.rect("m1", fingers[0] - 0.13, y - 0.41, self.gate[0] + 0.145, y - 0.25)
        if pickup:
            cell.via("m1", self.gate[0] - 0.145, self.gate[1] - 0.105, self.gate[0] + 0.145, self.gate[1] + 0.105)

    def bar(self, cell, parity, extend=(0, 0), high=None):
        """Join the even (0) or odd (1) strips on Metal2; returns the height to connect at.

        A finger under 1 um has room for one via row only, so its two strips get pads that
        reach down (even) or up (odd) from the middle instead.
        """
        narrow = self.y1 - self.y0 < 1.0
        high = parity == 1 if high is None else high
        y = snap((self.y0 + self.y1) / 2) if narrow else snap(self.y1 - 0.25) if high else snap(self.y0 + 0.25)
        strips = self.strips[parity::2]
        for s in strips:
            cell.rect("m1", s - 0.105, y - 0.145, s + 0.105, y + 0.145)
            cell.cell.add(gdstk.rectangle((s - 0.095, y - 0.095), (s + 0.095, y + 0.095), *CUT["m1"][0]))
        if narrow:
            reach = -0.5 if parity == 0 else 0.5
            cell.rect("m2", strips[0] - 0.145, y - 0.145 * (1 if parity else -1), strips[0] + 0.145, y + reach)
            return snap(y + reach - 0.145 if parity else y)
        left = min(strips[0] - 0.145, strips[0] + extend[0])
        right = max(strips[-1] + 0.145, strips[-1] + extend[1], left + 0.5)
        cell.rect("m2", left, y - 0.145, right, y + 0.145)
        return y


def up(cell, x, y, top, metal="m4"):
    """A Metal3 riser from a Metal2 bar at (x, y) to a horizontal line of metal at height top."""
    cell.via("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    cell.rect("m3", x - 0.145, y - 0.145, x + 0.145, top)
    if metal == "m4":
        cell.via("m3", x - 0.145, top - 0.25, x + 0.145, top + 0.25)


def down(cell, x, y, line):
    """A Metal2 drop from (x, y) to a Metal3 bus line at height line."""
    cell.rect("m2", x - 0.15, line - 0.145, x + 0.15, y)
    cell.via("m2", x - 0.145, line - 0.145, x + 0.145, line + 0.145)


# Switched-capacitor network: one common-centroid array of Cs1 and Cf1 units in a ring of dummies

PX, PY = 15.0, 17.6     # unit pitch; the wide x gap holds the dummies' plate ties
UNIT = 11.95
# Rows from the top, inner eleven by eleven. P and M are Cs1 units of each side, p and m are Cf1
# units, and '.' is a dummy. Every group has its centroid on the centre unit, and the Cf1 units of
# the two sides mostly alternate.
PATTERN = """
    p m p m p m p m p m p
    m p m p m p m p m p m
    p m p p p P p m p m p
    m m m m M P P m m m m
    p m p m p M m M p m p
    p p M p m . P p M p m
    p m p m P m p M p p p
    m p m m m p p m m p m
    p m M P p m P m p m p
    m p m p m p m p m p m
    p m p m p m p m p m p
"""
UNIT_NETS = {"P": ("TOPP", "BOTP"), "M": ("TOPM", "BOTM"), "p": ("VGM", "OUTP"), "m": ("VGP", "OUTM")}
LEFT_NETS = {"TOPP", "BOTP", "VGM", "OUTP"}
TOP_SLOTS = [(1.0, 3.0), (5.0, 7.0), (9.0, 11.0), (13.4, 15.4)]     # TopMetal2, the last one over the channel
BOTTOM_SLOTS = [(0.3, 1.5), (2.3, 3.5), (4.3, 5.5)]                 # Metal4 under the row
CHANNEL = (13.975, 15.575)                                          # Metal5, above the row below

SC_BUS = [("VCMI", 1.0), ("REFP", 1.0), ("REFN", 1.0), ("INP", 0.5), ("P1", 0.5), ("P1D", 0.5), ("P1DB", 0.5),
          ("P2", 0.5), ("DP", 0.5), ("DPB", 0.5), ("DN", 0.5), ("DNB", 0.5), ("RST", 0.5), ("RSTB", 0.5),
          ("P1B", 0.5), ("P2B", 0.5), ("VDD", 1.0), ("VSS", 1.0)]


def bus_lines(names, top):
    """Centre heights of horizontal Metal3 lines at a 0.5 um spacing, from top down."""
    lines, y = {}, top
    for name, width in names:
        lines[name] = (snap(y - width / 2), width)
        y -= width + 0.5
    return lines


def array_grid():
    rows = [row.split() for row in PATTERN.strip().splitlines()]
    size = len(rows) + 2
    grid = {}
    for j in range(size):
        for i in range(size):
            inner = 0 < i < size - 1 and 0 < j < size - 1
            grid[i, j] = rows[size - 2 - j][i - 1] if inner else "."
    return grid, size


def draw_array(sc):
    """Units, their tracks and trunks; returns the trunk positions on each side."""
    grid, size = array_grid()
    centre = ((size - 1) * PX + UNIT) / 2
    left = {"OUTP": (-3.25, -1.25), "BOTP": (-5.0, -3.6), "VGM": (-8.2, -5.7), "TOPP": (-12.34, -9.84)}
    trunks = dict(left)
    for (net, (a, b)), other in zip(left.items(), ("OUTM", "BOTM", "VGP", "TOPM")):
        trunks[other] = (snap(2 * centre - b), snap(2 * centre - a))
    reach = {}

    for (i, j), kind in grid.items():
        x, y = i * PX, j * PY
        sc.place(variant("cmim", w=f"{UNIT}u", l=f"{UNIT}u"), x, y)
        if kind == ".":
            continue
        top, bottom = UNIT_NETS[kind]
        for net in (top, bottom):
            span = reach.setdefault((net, j), [x, x + UNIT])
            span[0], span[1] = min(span[0], x), max(span[1], x + UNIT)

    # top plates: TopMetal2 tracks over each row. A row with both Cs1 nets keeps each side's pair
    # together, and the Cs1 track of the pair above goes over the channel on tabs.
    tabs = {"TOPP": 0, "TOPM": 0}
    pairs = {"TOPP": ["VGM", "TOPP"], "TOPM": ["VGP", "TOPM"]}
    for j in range(1, size - 1):
        nets = {UNIT_NETS[grid[i, j]][0] for i in range(1, size - 1) if grid[i, j] != "."}
        if {"TOPP", "TOPM"} <= nets:
            later = min(tabs, key=tabs.get)
            order = pairs[({"TOPP", "TOPM"} - {later}).pop()] + pairs[later]
            tabs[later] += sum(grid[i, j] == ("P" if later == "TOPP" else "M") for i in range(size))
        else:
            order = ["VGM", None, "VGP"] if j % 2 else ["VGP", None, "VGM"]
            order[1] = next((net for net in nets if net.startswith("TOP")), None)
        for slot, net in enumerate(order):
            if net not in nets:
                continue
            y0, y1 = (j * PY + edge for edge in TOP_SLOTS[slot])
            x0, x1 = reach[net, j]
            a, b = trunks[net]
            x0, x1 = (a, x1) if net in LEFT_NETS else (x0, b)
            sc.rect("tm2", x0, y0, x1, y1)
            sc.via("tm1", a, y0, b, y1)
            for i in range(1, size - 1):
                if grid[i, j] != "." and UNIT_NETS[grid[i, j]][0] == net:
                    cx = i * PX + UNIT / 2
                    if slot == 3:
                        sc.rect("tm1", cx - 1.0, j * PY + 11.0, cx + 1.0, y1)
                    sc.via("tm1", cx - 0.95, y0, cx + 0.95, y1)

    # bottom plates: Cf1 on Metal5 stubs to a channel track, Cs1 on Metal4 under the row. Rows
    # alternate which output goes up, so each channel carries one output only.
    channels = {}
    for (i, j), kind in grid.items():
        if kind == ".":
            continue
        x, y, net = i * PX, j * PY, UNIT_NETS[kind][1]
        cx = x + UNIT / 2
        if net.startswith("OUT"):
            lower = (net == "OUTP") == (j % 2 == 0)
            sc.rect("m5", cx - 1.0, y - 3.0 if lower else y + UNIT, cx + 1.0, y if lower else y + 14.8)
            span = channels.setdefault(j - lower, [net, x, x + UNIT])
            span[1], span[2] = min(span[1], x), max(span[2], x + UNIT)
        else:
            y0, y1 = (y + edge for edge in BOTTOM_SLOTS[net == "BOTM"])
            sc.via("m4", x + 1.5, y0, x + UNIT - 1.5, y1)
    for row, (net, x0, x1) in channels.items():
        a, b = trunks[net]
        sc.rect("m5", a if net == "OUTP" else x0, row * PY + CHANNEL[0], x1 if net == "OUTP" else b, row * PY + CHANNEL[1])
    for (net, j), (x0, x1) in reach.items():
        if net.startswith("BOT"):
            y0, y1 = (j * PY + edge for edge in BOTTOM_SLOTS[net == "BOTM"])
            a, b = trunks[net]
            sc.rect("m4", a if net == "BOTP" else x0, y0, x1 if net == "BOTP" else b, y1)

    # dummies: plates tied in the gap towards the centre column, the ring joined on Metal5 and Metal3
    for (i, j), kind in grid.items():
        if kind != ".":
            continue
        x, y = i * PX, j * PY
        for side in ([1, -1] if i == (size - 1) // 2 else [1] if i < (size - 1) // 2 else [-1]):
            plate, tab, cut = ((x + a, x + b) if side > 0 else (x + UNIT - b, x + UNIT - a)
                               for a, b in ((12.5, 13.63), (11.0, 13.63), (12.6, 13.02)))
            sc.rect("m5", plate[0], y + 4.1, plate[1], y + 5.9)
            sc.rect("tm1", tab[0], y + 4.1, tab[1], y + 5.9)
            sc.via("m5", cut[0], y + 4.79, cut[1], y + 5.21)
        if j in (0, size - 1) and i < size - 1:
            sc.rect("m5", x + 12.5, y + 8.0, x + PX - 0.55, y + 10.0)
        if (i, j) in ((1, 1), (1, size - 2)):
            sc.rect("m5", x - PX + 12.5, y + 8.0, x - 0.55, y + 10.0)
        if (i, j) in ((size - 2, 1), (size - 2, size - 2)):
            sc.rect("m5", x + 12.5, y + 8.0, x + PX - 0.55, y + 10.0)
        if i in (0, size - 1):
            sc.stack("m3", "m5", x + 3.975, y + 7.5, x + 7.975, y + 10.5)
    for i in (0, size - 1):
        sc.rect("m3", i * PX + 4.975, -2.5, i * PX + 6.975, (size - 1) * PY + 10.5)
    middle = (size - 1) // 2
    y0, y1 = (middle * PY + edge for edge in BOTTOM_SLOTS[2])
    sc.rect("m4", 1.5, y0, middle * PX + UNIT - 1.5, y1)
    sc.via("m4", 1.5, y0, UNIT - 1.5, y1)
    sc.via("m4", middle * PX + 1.5, y0, middle * PX + UNIT - 1.5, y1)

    # trunks run from the top row with tracks to below the array
    for net, (a, b) in trunks.items():
        if net.startswith("OUT"):
            highest = max(row for row, (name, *_) in channels.items() if name == net) * PY + CHANNEL[1]
        else:
            highest = max(j for (name, j) in reach if name == net) * PY
            highest += BOTTOM_SLOTS[net == "BOTM"][1] if net.startswith("BOT") else TOP_SLOTS[3][1]
        metal = {"OUT": "m5", "BOT": "m4"}.get(net[:3], "tm1")
        sc.rect(metal, a, -3.5, b, highest)
    return trunks, centre, size


# Switches of the P side, placed mirrored for the M side: name, kind, w, l, ng, x, gate, even strips, odd strips.
# The even strips drop to a bus line, the odd ones rise to the array's nets (XTGP's both rise).
SC_SWITCHES = [
    ("XTCP", "nmos", 18, 0.13, 3, -11.5, "P1", "VCMI", "TOPP"),
    ("XTGP", "nmos", 8, 0.13, 2, -7.6, "P2", "TOPP", "VGM"),
    ("XRPN_N", "nmos", 8, 0.13, 2, -4.5, "DN", "REFN", "BOTP"),
    ("XSINP_N", "nmos", 48, 0.13, 8, -1.8, "P1D", "INP", "BOTP"),
    ("XSINP_P", "pmos", 48, 0.13, 8, 4.5, "P1DB", "INP", "BOTP"),
    ("XRPP_P", "pmos", 8, 0.13, 2, 10.5, "DPB", "REFP", "BOTP"),
]
SC_MIRROR = {"TOPP": "TOPM", "VGM": "VGP", "BOTP": "BOTM", "INP": "INN", "OUTP": "OUTM", "DN": "DP", "DPB": "DNB"}
SC_DEVICE_Y = -17.0
SC_WEST = -16.0                                              # west end of the bus
SC_LINES = {"TOPP": (-9.6, -8.6), "BOTP": (-8.0, -7.0)}     # Metal4 over the switches of each side
SC_RUN = (-6.0, -3.5)                                        # VGM on TopMetal1 over OUTP on Metal5


def draw_switches(sc, trunks, centre, inputs):
    lines = bus_lines(SC_BUS, -19.0)
    lines["INN"] = lines["INP"]
    west, east = SC_WEST, 2 * centre - SC_WEST
    bottom = min(y - w / 2 for y, w in lines.values()) - 1.0
    ends = {name: [west, east] for name in lines}
    ends["INP"], ends["INN"] = [west, west], [east, east]

    def drop(x, y, net):
        down(sc, x, y, lines[net][0])
        ends[net] = [min(ends[net][0], x - 0.15), max(ends[net][1], x + 0.15)]

    def box(metal, xa, ya, xb, yb):
        sc.rect(metal, min(xa, xb), ya, max(xa, xb), yb)

    for side in (-1, 1):
        def name(net):
            return net if side < 0 else SC_MIRROR.get(net, net)

        def at(x):
            return x if side < 0 else 2 * centre - x

        for label, kind, w, l, ng, x, gate, even, odd in SC_SWITCHES:
            width = ng * (l + 0.38) + 0.30
            device = Mos(sc, kind, w, l, ng, x if side < 0 else 2 * centre - x - width, SC_DEVICE_Y)
            drop(*device.gate, name(gate))
            low, high = device.bar(sc, 0), device.bar(sc, 1)
            if label == "XTGP":
                up(sc, device.strips[0 if side < 0 else 2], low, sum(SC_LINES["TOPP"]) / 2)
                up(sc, device.strips[1], high, -5.0, metal="m3")
                sc.stack("m3", "tm1", min(at(-7.9), at(-6.0)), -5.95, max(at(-7.9), at(-6.0)), -4.05)
                continue
            drop(device.strips[0], low, name(even))
            risers = device.strips[1::2]
            for strip in (risers if len(risers) < 3 else risers[::len(risers) - 1]):
                up(sc, strip, high, sum(SC_LINES[odd]) / 2)

        # ties: substrate beside the NMOS, well beside the PMOS
        for kind, x, net in (("p", -13.3, "VSS"), ("n", 13.3, "VDD")):
            sc.tap(kind, at(x) - 0.3, SC_DEVICE_Y, at(x) + 0.3, SC_DEVICE_Y + 6.0)
            sc.via("m1", at(x) - 0.15, SC_DEVICE_Y + 0.1, at(x) + 0.15, SC_DEVICE_Y + 0.4)
            down(sc, at(x), SC_DEVICE_Y + 0.25, lines[net][0])
        box("nwell", at(4.19), SC_DEVICE_Y - 0.8, at(13.84), SC_DEVICE_Y + 6.31)

        # trunks down to the switch lines
        a, b = trunks[name("TOPP")]
        sc.rect("tm1", a, SC_LINES["TOPP"][0] - 0.13, b, -3.5)
        sc.stack("m4", "tm1", a, SC_LINES["TOPP"][0], b, SC_LINES["TOPP"][1])
        box("m4", at(-12.34), SC_LINES["TOPP"][0], at(-7.3), SC_LINES["TOPP"][1])
        a, b = trunks[name("BOTP")]
        sc.rect("m4", a, SC_LINES["BOTP"][0], b, -3.5)
        box("m4", at(-5.0), SC_LINES["BOTP"][0], at(11.81), SC_LINES["BOTP"][1])

        # summing node and output: runs towards the centre, then down across the bus
        gate = centre + inputs[name("VGM")]
        box("tm1", at(-8.2), SC_RUN[0], gate - side * 1.25, SC_RUN[1])
        box("tm1", gate - 1.25, bottom, gate + 1.25, SC_RUN[1])
        box("m5", at(-3.25), SC_RUN[0], centre + side * 19.0, SC_RUN[1])
        box("m5", centre + side * 19.0, bottom, centre + side * 21.0, SC_RUN[1])
        sc.label(name("VGM"), "tm1", gate, bottom + 0.5)
        sc.label(name("OUTP"), "m5", centre + side * 20.0, bottom + 0.5)

        # to the reset switches in the middle
        lo, hi = gate - 1.25, gate + 1.25
        sc.stack("m4", "tm1", lo, -10.43, hi, -9.17)
        box("m4", centre + side * 1.11, -10.3, gate + side * 1.25, -9.3)
        lo, hi = sorted((centre + side * 19.0, centre + side * 21.0))
        y0, y1 = (-12.6, -11.6) if side < 0 else (-14.2, -13.2)
        sc.stack("m4", "m5", lo, y0, hi, y1)

        # array ties down to VSS beside the bus
        box("m3", at(-15.3), -2.5, at(6.975), -1.5)
        sc.via("m2", min(at(-15.15), at(-14.85)), -2.3, max(at(-15.15), at(-14.85)), -1.7)
        down(sc, at(-15.0), -2.0, lines["VSS"][0])

    # reset switches in the middle: Cf1 plates and the outputs shorted across
    reset = Mos(sc, "nmos", 2, 0.13, 1, centre - 0.405, SC_DEVICE_Y)
    drop(*reset.gate, "RST")
    up(sc, reset.strips[0] - 1.0, reset.bar(sc, 0, extend=(-1.0, 0)), -9.8)
    up(sc, reset.strips[1] + 1.0, reset.bar(sc, 1, extend=(0, 1.0)), -9.8)
    outputs = [Mos(sc, "nmos", 4, 0.13, 1, centre - 8.0, SC_DEVICE_Y), Mos(sc, "pmos", 4, 0.13, 1, centre + 7.19, SC_DEVICE_Y)]
    for device, gate in zip(outputs, ("RST", "RSTB")):
        drop(*device.gate, gate)
        up(sc, device.strips[0], device.bar(sc, 0), -12.1)
        up(sc, device.strips[1], device.bar(sc, 1), -13.7)
    sc.rect("m4", centre - 21.0, -12.6, centre + 7.49, -11.6)
    sc.rect("m4", centre - 7.49, -14.2, centre + 21.0, -13.2)
    for kind, x, net in (("p", centre - 10.5, "VSS"), ("n", centre + 9.9, "VDD")):
        sc.tap(kind, x - 0.3, SC_DEVICE_Y, x + 0.3, SC_DEVICE_Y + 4.0)
        sc.via("m1", x - 0.15, SC_DEVICE_Y + 0.1, x + 0.15, SC_DEVICE_Y + 0.4)
        down(sc, x, SC_DEVICE_Y + 0.25, lines[net][0])
    sc.rect("nwell", centre + 6.88, SC_DEVICE_Y - 0.8, centre + 10.44, SC_DEVICE_Y + 4.31)

    # bus lines, labelled at their ends
    for net, (y, width) in lines.items():
        x0, x1 = ends[net]
        sc.rect("m3", x0, y - width / 2, x1, y + width / 2)
        sc.label(net, "m3", x1 - 0.3 if net == "INN" else x0 + 0.3, y)
    return lines, bottom


def yarrin_int1_sc(inputs):
    """inputs: where the OTA takes VGM and VGP, from its axis."""
    sc = Cell("yarrin_int1_sc")
    trunks, centre, _ = draw_array(sc)
    sc.lines, sc.bottom = draw_switches(sc, trunks, centre, inputs)
    sc.centre = centre
    return sc


# Common-mode feedback: two switched capacitors a side, each with its own switches over a Metal3 bus

CMFB_BUS = [("OUTP", 0.5), ("OUTM", 0.5), ("CMC", 0.5), ("VCM", 0.5), ("VBN", 0.5), ("P1", 0.5), ("P1B", 0.5),
            ("P2", 0.5), ("P2B", 0.5), ("VDD", 1.0), ("VSS", 1.0)]
# One group for each switched capacitor: top plate, bottom plate, output, phase that puts it on the output.
# Switches: gate phase (on or off, and its complement), even strip's net, odd strip's plate.
CMFB_GROUPS = [("tap", "bap", "OUTP", "P1"), ("tbp", "bbp", "OUTP", "P2"), ("tbm", "bbm", "OUTM", "P2"), ("tam", "bam", "OUTM", "P1")]
CMFB_SWITCHES = [("nmos", 0.5, "on", "out", "bottom"), ("nmos", 0.5, "off", "VCM", "bottom"),
                 ("nmos", 0.5, "on", "CMC", "top"), ("nmos", 0.5, "off", "VBN", "top"),
                 ("pmos", 1.0, "on B", "out", "bottom"), ("pmos", 1.0, "off B", "VCM", "bottom")]
CMFB_WIDTH, CMFB_CENTRE = 74.0, 37.0
CMFB_PLATE_LINES = {"top": (2.0, 2.6), "bottom": (3.2, 3.8)}   # Metal4 over each group's switches


def yarrin_cmfb():
    cf = Cell("yarrin_cmfb")
    lines = bus_lines(CMFB_BUS, -1.5)

    def drop(x, y, net):
        down(cf, x, y, lines[net][0])

    for n, (top, bottom, out, on) in enumerate(CMFB_GROUPS):
        mirrored = n >= 2
        origin = (0.0, 17.0)[n % 3 != 0]

        def at(x):
            return origin + x if not mirrored else CMFB_WIDTH - origin - x

        off = "P2" if on == "P1" else "P1"
        phase = {"on": on, "off": off, "on B": on + "B", "off B": off + "B"}
        risers = {"top": [], "bottom": []}
        for k, (kind, w, gate, even, plate) in enumerate(CMFB_SWITCHES):
            x = 1.6 + 2.0 * k + (0.2 if kind == "pmos" else 0.0)
            device = Mos(cf, kind, w, 0.13, 1, at(x) if not mirrored else at(x) - 0.81, 0.0)
            drop(*device.gate, phase[gate])
            drop(device.strips[0], device.bar(cf, 0), out if even == "out" else even)
            riser = device.strips[1]
            up(cf, riser, device.bar(cf, 1), sum(CMFB_PLATE_LINES[plate]) / 2)
            risers[plate].append(riser)
        risers["top"].append(at(9.0))
        for plate, xs in risers.items():
            cf.rect("m4", min(xs) - 0.3, CMFB_PLATE_LINES[plate][0], max(xs) + 0.3, CMFB_PLATE_LINES[plate][1])

        # ties and the PMOS well
        for kind, x, net in (("p", 0.5, "VSS"), ("n", 14.1, "VDD")):
            cf.tap(kind, at(x) - 0.3, 0.0, at(x) + 0.3, 1.0)
            cf.via("m1", at(x) - 0.15, 0.1, at(x) + 0.15, 0.4)
            drop(at(x), 0.25, net)
        cf.rect("nwell", min(at(9.49), at(14.64)), -0.8, max(at(9.49), at(14.64)), 1.31)

        # the group's capacitor above it: bottom plate on Metal4, top plate up a stack beside it
        left = at(4.5) if not mirrored else at(11.5)
        cf.place(variant("cmim", w="7u", l="7u"), left, 7.5)
        x = at(5.0)
        cf.rect("m4", x - 0.3, CMFB_PLATE_LINES["bottom"][0], x + 0.3, 7.6)
        cf.via("m4", x - 0.3, 7.0, x + 0.3, 7.6)
        x = at(9.0)
        cf.via("m3", x - 0.145, CMFB_PLATE_LINES["top"][0], x + 0.145, CMFB_PLATE_LINES["top"][1])
        cf.rect("m3", x - 0.145, CMFB_PLATE_LINES["top"][0], x + 0.145, 5.2)
        cf.stack("m3", "tm1", x - 0.63, 4.6, x + 0.63, 5.86)
        cf.rect("tm1", x - 0.82, 4.6, x + 0.82, 8.5)

    # sensing capacitors from CMC to each output, above the middle
    for left, x in ((25.0, 32.8), (39.0, 41.2)):
        cf.place(variant("cmim", w="10u", l="10u"), left, 17.5)
        net = "OUTP" if x < CMFB_CENTRE else "OUTM"
        cf.via("m4", x - 0.3, 17.0, x + 0.3, 17.6)
        cf.rect("m4", x - 0.3, lines[net][0] - 0.25, x + 0.3, 17.6)
        cf.via("m3", x - 0.3, lines[net][0] - 0.25, x + 0.3, lines[net][0] + 0.25)
    cf.rect("tm1", 34.65, 14.0, 39.35, 24.0)
    cf.stack("m4", "tm1", CMFB_CENTRE - 0.82, 14.0, CMFB_CENTRE + 0.82, 15.26)
    cf.rect("m4", CMFB_CENTRE - 0.3, lines["CMC"][0] - 0.25, CMFB_CENTRE + 0.3, 15.26)
    cf.via("m3", CMFB_CENTRE - 0.3, lines["CMC"][0] - 0.25, CMFB_CENTRE + 0.3, lines["CMC"][0] + 0.25)

    for net, (y, width) in lines.items():
        cf.rect("m3", -0.5, y - width / 2, CMFB_WIDTH + 0.5, y + width / 2)
        cf.label(net, "m3", -0.2, y)
    cf.lines, cf.top = lines, 28.1
    cf.sensing = {"OUTP": (24.4, 35.6), "OUTM": (38.4, 49.6)}     # Metal5 bottom plates, from 16.9 up
    return cf


# OTA: folded cascode, P side left of its axis and M side right. The PMOS sources and cascodes share
# the top row, the input pair fills two rows under it, the NMOS cascodes and sinks follow below, and
# the load capacitors sit in the top corners.
# The sizes are those of spice/yarrin_ota.spice, one entry for each matched pair: kind, w, l, ng.
OTA_SIZES = {
    "TAIL": ("pmos", 168, 1, 28),       # XMTAIL
    "IN": ("pmos", 400, 0.5, 40),       # XMINP, XMINM
    "SRC": ("pmos", 48, 1, 8),          # XMSRCP, XMSRCM
    "PC": ("pmos", 48, 0.5, 8),         # XMPCP, XMPCM
    "NC": ("nmos", 40, 1.5, 8),         # XMNCP, XMNCM
    "SF": ("nmos", 57.2, 6, 11),        # XMSFP, XMSFM
    "SC": ("nmos", 57.2, 6, 11),        # XMSCP, XMSCM
}
OTA_LOAD = 27.0                         # XCLP, XCLM
OTA_OUT_X = 20.0                        # outputs leave the top on Metal5 at this distance from the axis
OTA_FOLD_X = 24.0                       # fold node trunks on Metal5
# Input pair in two-finger units, A for XMINP and B for XMINM. Each row reads ABBA from both of its
# ends inwards and the lower row swaps A and B, so both centroids sit on the axis between the rows.
PAIR_ROWS = ("", ".lower")


def yarrin_ota():
    ota = Cell("yarrin_ota")
    lines, risers, gates, caps = {}, [], {}, []

    def size(name):
        kind, w, l, ng = OTA_SIZES[name]
        return ng * (l + 0.38) + 0.30, w / ng

    def line(key, metal, y0, y1):
        lines[key] = [metal, snap(y0), snap(y1), float("inf"), float("-inf")]

    def reach(key, *xs):
        lines[key][3] = min(lines[key][3], *xs)
        lines[key][4] = max(lines[key][4], *xs)

    def connect(x, y, key):
        """Metal3 from a strip's bar at height y to a Metal4 line, landing on the line's near edge.

        Risers from below and drops from above then keep their vias apart on a shared line. On a
        supply line the landing also takes the tie row underneath. A strip whose riser would pass
        too close to another line's is left to its bar; returns whether it was connected.
        """
        _, y0, y1, _, _ = lines[key]
        pad = (y1 - 0.29, y1) if y > y1 else (y0, y0 + 0.29)
        low, high = min(y - 0.145, pad[0]), max(y + 0.145, pad[1])
        if any(abs(x - other) < 0.5 and low < top and bottom < high and key != name for other, bottom, top, name in risers):
            return False
        risers.append((x, low, high, key))
        ota.via("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        ota.rect("m3", x - 0.145, low, x + 0.145, high)
        if key.startswith(("VDD", "VSS")):
            ota.stack("m1", "m3", x - 0.25, pad[0], x + 0.25, pad[1])
        ota.via("m3", x - 0.145, pad[0], x + 0.145, pad[1])
        reach(key, x - 0.3, x + 0.3)
        return True

    def device(name, x, y, even, odd, kind=None, w=None, ng=None):
        base, width, l, count = OTA_SIZES[name]
        one = Mos(ota, kind or base, w or width, l, ng or count, x, y, pickup=False)

        # Each bar takes the edge towards its line where the two lines lie on opposite sides, so
        # that no riser runs the length of a finger beside the other net's strips.
        above = [lines[key][1] > one.y1 for key in (even, odd)]
        highs = above if above[0] != above[1] else [False, True]
        low, high = one.bar(ota, 0, high=highs[0]), one.bar(ota, 1, high=highs[1])
        for strips, bar, key in ((one.strips[0::2], low, even), (one.strips[1::2], high, odd)):
            if not [strip for strip in strips if connect(strip, bar, key)]:
                sys.exit(f"no strip of {name} at x = {x:g} could reach {key}")
        return one

    def gate_line(net, devices, west, east):
        y = devices[0].y0
        ota.rect("m1", west, y - 0.41, east, y - 0.25)
        ota.label(net, "m1", west + 0.3, y - 0.33)
        gates[net] = (west + 0.3, snap(y - 0.33))

    def mirrored(name, x, y, nets):
        """The P half at x and the M half mirrored across the axis.

        With an odd finger count a device has a source strip at one end and a drain strip at the
        other, so the M half takes its nets the other way round to stay a mirror image.
        """
        width = size(name)[0]
        right = nets[1] if OTA_SIZES[name][3] % 2 == 0 else nets[1][::-1]
        return [device(name, x, y, *nets[0]), device(name, -x - width, y, *right)]

    # lines of the input pair's rows: a tail line over each row, gate lines and fold lines under it.
    # The lower row takes each pair of lines in the other order, to even out the coupling.
    rows, top = [], -4.0
    for row, suffix in enumerate(PAIR_ROWS):
        bottom = top - size("IN")[1]
        first, second = ("P", "M") if row % 2 == 0 else ("M", "P")
        line("tail" + suffix, "m4", top + 0.2, top + 1.0)
        line("IN" + first + suffix, "m2", bottom - 1.15, bottom - 0.85)
        line("IN" + second + suffix, "m2", bottom - 2.05, bottom - 1.75)
        line("fold" + first.lower() + suffix, "m4", bottom - 3.6, bottom - 2.8)
        line("fold" + second.lower() + suffix, "m4", bottom - 5.0, bottom - 4.2)
        rows.append((top, bottom))
        top = bottom - 7.4

    # top row: tail, then the sources and cascodes of each side, all on the VDD well
    h1 = size("TAIL")[1]
    if size("SRC")[1] != h1 or size("PC")[1] != h1:
        sys.exit("the top row needs one finger width for the tail, sources and cascodes")
    tail_width = size("TAIL")[0]
    source_x = -tail_width / 2 - 2.0 - size("SRC")[0]
    cascode_x = source_x - 1.6 - size("PC")[0]
    line("VDD", "m4", h1 + 2.6, h1 + 3.4)
    for net in ("OUTP.top", "OUTM.top"):
        line(net, "m4", h1 + 1.0, h1 + 1.8)
    for net in ("srcp", "srcm"):
        line(net, "m4", -2.6, -1.8)
    line("VBPC", "m2", -1.45, -1.15)

    first = [device("TAIL", -tail_width / 2, 0.0, "VDD", "tail")]
    first += mirrored("SRC", source_x, 0.0, (("VDD", "srcp"), ("VDD", "srcm")))
    gate_line("VBP", first, source_x - 0.4, 0.4 - source_x)
    for one in mirrored("PC", cascode_x, 0.0, (("srcp", "OUTP.top"), ("srcm", "OUTM.top"))):
        x, y = one.gate
        ota.via("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        ota.rect("m2", x - 0.145, lines["VBPC"][1], x + 0.145, y)
        reach("VBPC", x - 0.145, x + 0.145)
    edge = cascode_x - 0.4
    ota.rect("nwell", edge - 0.3, -0.8, 0.3 - edge, h1 + 3.45)
    ota.tap("n", edge, h1 + 2.55, -edge, h1 + 3.15)
    reach("VDD", edge, -edge)

    # input pair
    in_kind, in_w, in_l, in_ng = OTA_SIZES["IN"]
    if in_ng % 8:
        sys.exit("the input pair is laid out in two rows of two-finger units, ABBA from each end: give it a multiple of eight fingers")
    unit = 2 * (in_l + 0.38) + 0.30
    pitch, middle, half = unit + 1.3, 2.4, in_ng // 4
    units = [-middle / 2 - (half - k) * pitch + 1.3 for k in range(half)] + [middle / 2 + k * pitch for k in range(half)]
    taps = [units[0] - 1.0, 0.0, 1.0 - units[0]]
    pair = []
    for row, (suffix, (top, bottom)) in enumerate(zip(PAIR_ROWS, rows)):
        for k, x in enumerate(units):
            side = "ABBA"[min(k, 2 * half - 1 - k) % 4]
            if row % 2:
                side = "B" if side == "A" else "A"
            drain, target = ("foldm", "INP") if side == "A" else ("foldp", "INM")
            one = device("IN", x, bottom, "tail" + suffix, drain + suffix, w=2 * in_w / in_ng, ng=2)
            target += suffix
            ota.rect("m1", one.gate[0] - 0.1, lines[target][1], one.gate[0] + 0.1, one.gate[1])
            ota.via("m1", one.gate[0] - 0.145, lines[target][1], one.gate[0] + 0.145, lines[target][2])
            reach(target, one.gate[0] - 0.3, one.gate[0] + 0.3)
            pair.append(one)
        for x in taps:
            ota.tap("n", x - 0.3, bottom, x + 0.3, top)
            ota.rect("m1", x - 0.27, top - 0.1, x + 0.27, top + 1.0)
            ota.stack("m1", "m4", x - 0.3, top + 0.2, x + 0.3, top + 1.0)
            reach("tail" + suffix, x - 0.3, x + 0.3)
    for x in taps:
        ota.rect("m3", x - 0.25, lines["tail" + PAIR_ROWS[-1]][1], x + 0.25, lines["tail"][2])
    ota.rect("nwell", taps[0] - 0.54, rows[-1][1] - 0.8, taps[-1] + 0.54, rows[0][0] + 0.31)

    # NMOS cascodes with the output lines under them, then the sinks in two rows. Lines of the
    # two sides share a height wherever each stays on its own side.
    nc_bottom = rows[-1][1] - 5.8 - size("NC")[1]
    sf_bottom = nc_bottom - 4.0 - size("SF")[1]
    sc_bottom = sf_bottom - 3.9 - size("SC")[1]
    for net in ("OUTP", "OUTM"):
        line(net, "m4", nc_bottom - 2.2, nc_bottom - 1.4)
    for net in ("foldp1", "foldm1"):
        line(net, "m4", nc_bottom - 3.4, nc_bottom - 2.6)
    line("VSS1", "m4", sf_bottom - 2.1, sf_bottom - 1.3)
    for net in ("foldp2", "foldm2"):
        line(net, "m4", sf_bottom - 3.3, sf_bottom - 2.5)
    line("VSS2", "m4", sc_bottom - 2.1, sc_bottom - 1.3)
    nc = mirrored("NC", -0.6 - size("NC")[0], nc_bottom, (("foldp.lower", "OUTP"), ("foldm.lower", "OUTM")))
    sf = mirrored("SF", -0.6 - size("SF")[0], sf_bottom, (("VSS1", "foldp1"), ("VSS1", "foldm1")))
    sc = mirrored("SC", -0.6 - size("SC")[0], sc_bottom, (("VSS2", "foldp2"), ("VSS2", "foldm2")))

    # load capacitors in the top corners, top plates reached from the cascodes' output lines
    cap_top = h1 + 4.0
    cap_x = edge - 3.8 - OTA_LOAD
    west = min(-0.6 - size("SF")[0], cap_x - 0.6) - 1.0
    for net, row in (("VBNC", nc), ("VBN", sf), ("CMC", sc)):
        gate_line(net, row, west, -west)
    for net in ("VSS1", "VSS2"):
        ota.tap("p", west, lines[net][2] - 0.55, -west, lines[net][2] + 0.05)
        reach(net, west, -west)
    for side, net in ((-1, "OUTP"), (1, "OUTM")):
        left = cap_x if side < 0 else -cap_x - OTA_LOAD
        ota.place(variant("cmim", w=f"{OTA_LOAD:g}u", l=f"{OTA_LOAD:g}u"), left, cap_top - OTA_LOAD)
        caps.append((left, cap_top - OTA_LOAD))
        key, x = net + ".top", side * (1.3 - edge)
        reach(key, x - 0.82, x + 0.82)
        ota.stack("m4", "tm1", x - 0.82, lines[key][1] - 0.5, x + 0.82, lines[key][2] + 0.5)
        plate = left + OTA_LOAD - 3.0 if side < 0 else left + 3.0
        ota.rect("tm1", min(x, plate), lines[key][1] - 0.5, max(x, plate), lines[key][2] + 0.5)
        trunk = (left - 0.6, left + 1.4) if side < 0 else (left + OTA_LOAD - 1.4, left + OTA_LOAD + 0.6)
        ota.rect("m5", trunk[0], lines["VSS2"][1], trunk[1], cap_top - OTA_LOAD)
        for vss in ("VSS1", "VSS2"):
            reach(vss, *trunk)
            ota.via("m4", trunk[0], lines[vss][1], trunk[1], lines[vss][2])

    # fold nodes: Metal5 trunks join the pair, cascode and sink lines of each side
    for side, keys in ((-1, ("foldp", "foldp.lower", "foldp1", "foldp2")), (1, ("foldm", "foldm.lower", "foldm1", "foldm2"))):
        x = side * OTA_FOLD_X
        for key in keys:
            reach(key, x - 0.5, x + 0.5)
            ota.via("m4", x - 0.5, lines[key][1], x + 0.5, lines[key][2])
        ota.rect("m5", x - 0.5, lines[keys[-1]][1], x + 0.5, lines[keys[0]][2])

    # outputs: Metal5 from both output lines up to the top edge
    top_edge = cap_top + 1.0
    for side, net in ((-1, "OUTP"), (1, "OUTM")):
        x = side * OTA_OUT_X
        for key in (net, net + ".top"):
            ota.via("m4", x - 1.0, lines[key][1], x + 1.0, lines[key][2])
            reach(key, x - 1.0, x + 1.0)
        ota.rect("m5", x - 1.0, lines[net][1], x + 1.0, top_edge)
        ota.label(net, "m5", x, top_edge - 0.5)

    # inputs down from the top edge on TopMetal1 to the gate lines of both rows, between drain risers
    drains = sorted({one.strips[1] for one in pair})
    gaps = [(a + b) / 2 for a, b in zip(drains, drains[1:])]
    inputs = {}
    for side, net in ((-1, "INM"), (1, "INP")):
        x = min((g for g in gaps if g * side > 0), key=lambda g: abs(abs(g) - 8.0))
        for key in (net + suffix for suffix in PAIR_ROWS):
            y = sum(lines[key][1:3]) / 2
            ota.stack("m2", "m5", x - 0.25, y - 0.145, x + 0.25, y + 0.145)
            ota.stack("m5", "tm1", x - 0.82, y - 0.63, x + 0.82, y + 0.63)
            reach(key, x - 0.3, x + 0.3)
        ota.rect("tm1", x - 1.25, sum(lines[net + PAIR_ROWS[-1]][1:3]) / 2 - 0.63, x + 1.25, top_edge)
        ota.label(net, "tm1", x, top_edge - 0.5)
        inputs[net] = x

    # lines, and labels for the supplies and the cascode bias
    for key, (metal, y0, y1, x0, x1) in lines.items():
        if x0 > x1:
            sys.exit(f"nothing reaches the line {key}")
        ota.rect(metal, x0, y0, x1, y1)
    ota.label("VDD", "m4", lines["VDD"][3] + 0.3, sum(lines["VDD"][1:3]) / 2)
    ota.label("VSS", "m4", lines["VSS2"][3] + 0.3, sum(lines["VSS2"][1:3]) / 2)
    ota.label("VBPC", "m2", lines["VBPC"][3] + 0.2, sum(lines["VBPC"][1:3]) / 2)
    ota.inputs, ota.top_edge, ota.west, ota.lines, ota.gates, ota.caps = inputs, top_edge, west, lines, gates, caps
    ota.bottom = lines["VSS2"][1] - 0.6
    return ota


# Parent: the OTA under the array's summing-node and output drops, the CMFB under the OTA

PARENT_LINKS = ["P1", "P1B", "P2", "P2B", "VDD", "VSS", "VBN", "CMC"]   # west of the bus, down to the CMFB
LINK_X = SC_WEST - 1.0
PARENT_PORTS = {"V1P": "OUTP", "V1M": "OUTM"}


def yarrin_int1(sc, ota, cmfb):
    top = Cell("yarrin_int1")
    centre = sc.centre
    ota_y = sc.bottom - ota.top_edge
    cmfb_y = ota_y + ota.bottom - 5.0 - cmfb.top
    cmfb_x = centre - CMFB_CENTRE
    top.children = [(sc, 0.0, 0.0), (ota, centre, ota_y), (cmfb, cmfb_x, cmfb_y)]

    # supplies between the array's bus and the OTA: VDD on Metal4 stubs, VSS up from the load plates
    vdd = sc.lines["VDD"][0]
    y0, y1 = (ota_y + edge for edge in ota.lines["VDD"][1:3])
    for x in (centre - 14.0, centre + 14.0):
        top.via("m3", x - 0.5, vdd - 0.5, x + 0.5, vdd + 0.5)
        top.rect("m4", x - 0.5, y0, x + 0.5, vdd + 0.5)
    vss = sc.lines["VSS"][0]
    for left, bottom in ota.caps:
        x = centre + left + OTA_LOAD / 2
        top.rect("m5", x - 1.0, ota_y + bottom + OTA_LOAD, x + 1.0, vss + 0.5)
        top.stack("m3", "m5", x - 1.0, vss - 0.5, x + 1.0, vss + 0.5)

    # outputs on down through the OTA to the CMFB's sensing plates
    for net, side in (("OUTP", -1), ("OUTM", 1)):
        x = centre + side * OTA_OUT_X
        jog = cmfb_y + cmfb.top + 2.0
        plate = [cmfb_x + edge for edge in cmfb.sensing[net]]
        reach = (plate[0] + 1.0, plate[0] + 3.0) if side < 0 else (plate[1] - 3.0, plate[1] - 1.0)
        top.rect("m5", x - 1.0, jog - 1.0, x + 1.0, ota_y + ota.lines[net][2])
        top.rect("m5", min(x - 1.0, reach[0]), jog - 1.0, max(x + 1.0, reach[1]), jog + 1.0)
        top.rect("m5", reach[0], cmfb_y + cmfb.top - 1.0, reach[1], jog + 1.0)

    # clocks and supplies from the array's bus, and the OTA's CMFB nets, down to the CMFB's bus
    for k, net in enumerate(PARENT_LINKS):
        x = LINK_X - 0.8 * k
        bottom = cmfb_y + cmfb.lines[net][0]
        if net in sc.lines:
            start, width = sc.lines[net]
            top.rect("m3", x - 0.145, start - width / 2, SC_WEST, start + width / 2)
            top.via("m2", x - 0.145, start - 0.145, x + 0.145, start + 0.145)
        else:
            start = ota_y + ota.gates[net][1]
            top.rect("m1", x - 0.145, start - 0.08, centre + ota.west + 0.5, start + 0.08)
            top.via("m1", x - 0.145, start - 0.145, x + 0.145, start + 0.145)
        top.rect("m2", x - 0.15, bottom - 0.145, x + 0.15, start + 0.145)
        top.via("m2", x - 0.145, bottom - 0.145, x + 0.145, bottom + 0.145)
        width = cmfb.lines[net][1]
        top.rect("m3", x - 0.145, bottom - width / 2, cmfb_x, bottom + width / 2)

    # ports
    for net, (y, width) in sc.lines.items():
        top.label(net, "m3", 2 * centre + 15.7 if net == "INN" else -15.7, y)
    top.label("VCM", "m3", cmfb_x - 0.2, cmfb_y + cmfb.lines["VCM"][0])
    for net in ("VBP", "VBNC", "VBN"):
        top.label(net, "m1", centre + ota.gates[net][0], ota_y + ota.gates[net][1])
    vbpc = ota.lines["VBPC"]
    top.label("VBPC", "m2", centre + vbpc[3] + 0.2, ota_y + (vbpc[1] + vbpc[2]) / 2)
    for port, net in PARENT_PORTS.items():
        top.label(port, "m5", centre + (-1 if net == "OUTP" else 1) * OTA_OUT_X, sc.bottom + 0.5)
    return top


def build(cells):
    """Place the device variants and write every cell to one GDS."""
    OUT.mkdir(parents=True, exist_ok=True)
    devices = make_devices(OUT / "devices.gds")
    library = gdstk.Library("yarrin_int1", unit=1e-6, precision=1e-9)
    for device in {key for one in cells for key, _, _ in one.devices}:
        library.add(devices[device])
    for one in cells:
        for key, x, y in one.devices:
            one.cell.add(gdstk.Reference(devices[key], (x, y)))
        library.add(one.cell)
    for one in cells:
        for child, x, y in getattr(one, "children", []):
            one.cell.add(gdstk.Reference(child.cell, (snap(x), snap(y))))
    library.write_gds(str(OUT / "yarrin_int1.gds"))


if __name__ == "__main__":
    ota = yarrin_ota()
    sc = yarrin_int1_sc({"VGM": ota.inputs["INM"], "VGP": ota.inputs["INP"]})
    cmfb = yarrin_cmfb()
    build([sc, ota, cmfb, yarrin_int1(sc, ota, cmfb)])
