"""Comparator core layout"""

import argparse
import datetime
import math
import os

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# wide wires on the upper metals, ends squared off to their vias
WIDTH = {"met3": 0.38, "met4": 0.4}

# track pitch in a routing channel, met2 tracks 0.3 tall
TRACK = 0.3
PITCH = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """A flat cell drawn through a movable, mirrorable frame."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.origin = (0.0, 0.0)
        self.flip = 1

    def at(self, x, y, flip=1):
        self.origin = (x, y)
        self.flip = flip
        return self

    def point(self, x, y):
        return snap(self.origin[0] + x), snap(self.origin[1] + self.flip * y)

    def rect(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((min(ax, bx), min(ay, by)), (max(ax, bx), max(ay, by)),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, net, pin=False):
        px, py = self.point(x, y)
        number, datatype = (PINS if pin else LABELS)[layer]
        self.cell.add(gdstk.Label(net, (px, py), layer=number, texttype=datatype))
        if pin:
            self.cell.add(gdstk.rectangle((px - 0.07, py - 0.07), (px + 0.07, py + 0.07),
                                          layer=number, datatype=datatype))

    # cuts with their landing pads

    def mcon(self, x, y):
        """li1 to met1, met1 pad 0.23 by 0.29."""
        self.square("mcon", x, y, 0.17)
        self.rect("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # wires

    def vwire(self, layer, x, y0, y1, width=None):
        """Vertical wire between two points, running on past each by half its width."""
        width = width or WIDTH[layer]
        end = width / 2 if layer in WIDTH else 0
        self.rect(layer, x - width / 2, min(y0, y1) - end, x + width / 2, max(y0, y1) + end)

    def hwire(self, layer, y, x0, x1, width=None):
        width = width or WIDTH[layer]
        end = width / 2 if layer in WIDTH else 0
        self.rect(layer, min(x0, x1) - end, y - width / 2, max(x0, x1) + end, y + width / 2)


def side_width(length):
    """Source and drain width that leaves room for a met1 stub beside each gate stub."""
    return snap(max(0.29, math.ceil((0.78 - length) / 2 / GRID) * GRID * 2))


class Row:
    """Devices side by side, every terminal brought out by a met1 stub to the channel above."""

    def __init__(self, sheet, x, y, flip, kind):
        self.sheet = sheet
        self.x, self.y, self.flip = x, y, flip
        self.kind = kind
        self.cursor = 0.0
        self.stubs = []
        self.diffs = []
        self.lvt = []
        self.top = 0.0
        self.gates_below = False
        self.gate_stubs = []

    def frame(self):
        return self.sheet.at(self.x, self.y, self.flip)

    def gap(self, width):
        self.cursor = snap(self.cursor + width)

    def mos(self, w, l, sources, gates, lvt=False, gap=0.4):
        """Fingers along x, with nets of every source or drain and every gate in order."""
        assert len(sources) == len(gates) + 1
        s = self.frame()
        sd = side_width(l)
        x0 = self.cursor
        x1 = snap(x0 + len(gates) * l + len(sources) * sd)
        s.rect("diff", x0, 0, x1, w)
        self.diffs.append((x0, x1, w))
        if lvt:
            self.lvt.append((x0, x1, w))

        # sources and drains, contacted along the finger
        count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
        first = w / 2 - (count - 1) * 0.34 / 2
        for index, net in enumerate(sources):
            x = snap(x0 + sd / 2 + index * (l + sd))
            for k in range(count):
                s.square("licon", x, first + k * 0.34, 0.17)
            low = min(first - 0.165, w / 2 - 0.175)
            high = max(first + (count - 1) * 0.34 + 0.165, w / 2 + 0.175)
            s.rect("li", x - 0.085, low, x + 0.085, high)
            # one mcon at the channel end, so that little met1 runs beside the gate
            mcons = 1
            start = snap(high - 0.085)
            s.mcon(x, start)
            if index and net == sources[0] and len(set(sources)) == 1:
                # a shorted dummy: joined across its gate in met1, one stub
                s.rect("met1", x0 + sd / 2, start - 0.145, x, start + 0.145)
                continue
            self.stubs.append((net, snap(self.x + x), start + (mcons - 1) * 0.36))

        # gates, each with its own contact above the diffusion, or below it
        pad = -0.32 if self.gates_below else w + 0.32
        for index, net in enumerate(gates):
            gx = snap(x0 + sd + index * (l + sd) + l / 2)
            half = max(l, 0.27) / 2
            s.rect("poly", gx - l / 2, min(pad, -0.13), gx + l / 2, max(pad, w + 0.13))
            s.rect("poly", gx - half, pad - 0.165, gx + half, pad + 0.165)
            s.square("licon", gx, pad, 0.17)
            s.rect("npc", gx - 0.185, pad - 0.185, gx + 0.185, pad + 0.185)
            s.rect("li", gx - 0.085, pad - 0.175, gx + 0.085, pad + 0.175)
            s.mcon(gx, pad)
            if self.gates_below:
                self.gate_stubs.append((net, snap(self.x + gx), -pad))
            else:
                self.stubs.append((net, snap(self.x + gx), pad))
        self.top = max(self.top, w + 0.52 if not self.gates_below else w + 0.2)
        self.cursor = snap(x1 + gap)
        return x0, x1

    def implants(self):
        """Implant over the row, threshold implant over runs of lvt devices."""
        s = self.frame()
        left = min(d[0] for d in self.diffs)
        right = max(d[1] for d in self.diffs)
        height = max(d[2] for d in self.diffs)
        implant = "nsdm" if self.kind == "n" else "psdm"
        s.rect(implant, left - 0.13, -0.13, right + 0.13, height + 0.13)
        self.extent = (left, right, height)
        runs = []
        for x0, x1, w in self.lvt:
            if runs and x0 - runs[-1][1] < 0.9:
                runs[-1] = (runs[-1][0], x1, max(runs[-1][2], w))
            else:
                runs.append((x0, x1, w))
        for x0, x1, w in runs:
            s.rect("lvtn", x0 - 0.1, -0.2, x1 + 0.1, w + 0.2)

    def tap(self, net, depth=0.45):
        """Tap strip below the row, at depth from the diffusion, with a met1 rail."""
        s = self.frame()
        left, right, _ = self.extent
        y1 = -depth
        y0 = y1 - 0.41
        s.rect("tap", left, y0, right, y1)
        implant = "psdm" if self.kind == "n" else "nsdm"
        split = -depth / 2
        s.rect(implant, left - 0.13, y0 - 0.13, right + 0.13, split)
        own = "nsdm" if self.kind == "n" else "psdm"
        s.rect(own, left - 0.13, split, right + 0.13, -0.13)
        yc = (y0 + y1) / 2
        count = int((right - left - 0.24 - 0.17) / 0.34) + 1
        start = (left + right) / 2 - (count - 1) * 0.34 / 2
        for k in range(count):
            s.square("licon", start + k * 0.34, yc, 0.17)
        s.rect("li", left + 0.04, yc - 0.085, right - 0.04, yc + 0.085)
        mcons = int((right - left - 0.08 - 0.17) / 0.36) + 1
        start = (left + right) / 2 - (mcons - 1) * 0.36 / 2
        for k in range(mcons):
            s.mcon(start + k * 0.36, yc)
        s.rect("met1", left + 0.04, yc - 0.145, right - 0.04, yc + 0.145)
        self.rail = (net, yc, y0)
        return yc

    def route(self, order, links=None, clearance=0.45):
        """Tracks above the row in the given order; stubs and vias onto them.

        links maps a net to x positions where a met3 wire leaves its track. An
        entry "shield" is a track of the tap's net across the whole row, and
        "space" leaves a track empty.
        Returns each net's track height in sheet coordinates.
        """
        s = self.frame()
        links = links or {}
        base = snap(self.top + clearance)
        heights = {}
        shields = []
        for index, nets in enumerate(order):
            if nets == "shield":
                shields.append(snap(base + index * PITCH))
                continue
            if nets == "space":
                continue
            for net in nets.split():
                heights[net] = snap(base + index * PITCH)
        spans = {}
        for net, x, y0 in self.stubs:
            if net not in heights:
                raise ValueError(f"net {net} has no track above row at y {self.y}")
            local = x - self.x
            s.vwire("met1", local, y0, heights[net], 0.23)
            s.via1(local, heights[net])
            spans.setdefault(net, []).append(local)

        # rail up past the row's end
        if hasattr(self, "rail"):
            net, yc, _ = self.rail
            left, right, _ = self.extent
            x = right + 0.6
            s.hwire("met1", yc, right - 0.5, x + 0.115, 0.29)
            s.vwire("met1", x, yc, max([heights[net]] + shields), 0.23)
            s.via1(x, heights[net])
            spans.setdefault(net, []).append(x)
            for height in shields:
                s.via1(x, height)
                s.hwire("met2", height, left - 0.185, x + 0.185, TRACK)
        for net, xs in links.items():
            for x in xs:
                s.via2(x - self.x, heights[net])
                spans.setdefault(net, []).append(x - self.x)
        for net, xs in spans.items():
            s.hwire("met2", heights[net], min(xs) - 0.185, max(xs) + 0.185, TRACK)

        # nets that share a track height must not meet
        for nets in order:
            ranges = sorted((min(spans[n]), max(spans[n]), n) for n in nets.split() if n in spans)
            for (_, end, first), (start, _, second) in zip(ranges, ranges[1:]):
                if start - end < 0.6:
                    raise ValueError(f"{first} and {second} overlap on one track above row at y {self.y}")
        self.heights = {net: s.point(0, y)[1] for net, y in heights.items()}
        self.channel_top = s.point(0, base + (len(order) - 1) * PITCH + 0.3)[1]
        return self.heights

    def route_gates(self, order, links=None):
        """Tracks below the row for gates contacted below it."""
        below = Row(self.sheet, self.x, self.y, -self.flip, self.kind)
        below.stubs = self.gate_stubs
        below.top = 0.52
        return below.route(order, links), below


def mim(sheet, x, y, w, l):
    """cap_mim_m3_1 of w by l with its lower left corner at x, y: met3 plate, capm, via3 to met4."""
    sheet.rect("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    sheet.rect("capm", x, y, x + w, y + l)
    sheet.rect("met4", x, y, x + w, y + l)
    nx = max(1, int((w - 0.28 - 0.2) / 0.8) + 1)
    ny = max(1, int((l - 0.28 - 0.2) / 0.8) + 1)
    for i in range(nx):
        for j in range(ny):
            sheet.square("via3", x + w / 2 + (i - (nx - 1) / 2) * 0.8,
                         y + l / 2 + (j - (ny - 1) / 2) * 0.8, 0.2)


def device_width(w, l, sources, gates, *rest):
    return snap(len(gates) * l + len(sources) * side_width(l))


def place(sheet, x, y, flip, kind, devices, gap=0.4, gates_below=False):
    """A row of devices from x, each (w, l, sources, gates, lvt), or a float for extra space."""
    row = Row(sheet, x, y, flip, kind)
    row.gates_below = gates_below
    for device in devices:
        if isinstance(device, float):
            row.gap(device)
        else:
            row.mos(*device, gap=gap)
    row.implants()
    return row


def centred(devices, centre, gap=0.4):
    """Start of a row whose device number centre has its middle on x = 0."""
    before = sum(device_width(*d) + gap if not isinstance(d, float) else d for d in devices[:centre])
    return snap(-before - device_width(*devices[centre]) / 2)


def links_for(nets, rows, pitch=0.75, avoid=(), pairs=()):
    """x of a met3 wire for each net joining rows, taken at one of its stubs, kept a pitch apart.

    Each pair of nets gets two wires mirrored about the axis, the first on the left.
    """
    chosen = {}
    taken = list(avoid)
    for net in list(pairs) + [(net,) for net in nets]:
        stubs = sorted({x for row in rows for n, x, _ in row.stubs if n == net[0]})
        candidates = [snap(x + step * pitch) for step in (0, -1, 1, -2, 2, -3, 3, -4, 4) for x in stubs]
        if len(net) == 2:
            candidates = [x for x in candidates if x < -pitch / 2]
        for x in candidates:
            places = [x] if len(net) == 1 else [x, -x]
            if all(abs(place - other) >= pitch for place in places for other in taken):
                chosen.update(zip(net, places))
                taken.extend(places)
                break
        else:
            raise ValueError(f"no free place for the met3 wire of {' and '.join(net)}")
    return chosen


def latch(sheet, y):
    """StrongARM latch, its SR output and the switch logic, n row below the p row."""
    # n row, channel below it
    n_devices = [
        (0.5, 0.15, ["vss", "q", "vss", "q"], ["pd", "qb", "reset"]),
        (0.42, 0.15, ["vss", "reset"], ["loseb"]),
        (0.42, 0.15, ["vss", "loseb"], ["lose"]),
        (0.5, 0.15, ["vss", "lose"], ["clkb"]),
        (2.0, 0.3, ["lose", "vss"], ["decide"]),
        (0.5, 0.15, ["vss", "drainp"], ["clkb"]),
        0.4,
        (0.5, 0.15, ["drainn", "vss"], ["clkb"]),
        (2.0, 0.3, ["vss", "decide"], ["lose"]),
        (0.5, 0.15, ["decide", "vss"], ["clkb"]),
        (0.42, 0.15, ["decideb", "vss"], ["decide"]),
        (0.42, 0.15, ["set", "vss"], ["decideb"]),
        (0.5, 0.15, ["vss", "qb", "vss"], ["set", "q"]),
        0.6,
        (0.42, 0.15, ["azhb", "vss"], ["azh"]),
        (0.42, 0.15, ["pdb", "vss"], ["pd"]),
        (0.42, 0.15, ["settleb", "vss"], ["settle"]),
        (0.42, 0.5, ["vbp", "vhold"], ["settle"]),
    ]
    p_devices = [
        (1.5, 0.5, ["vdd", "clearmid"], ["pd"]),
        (1.5, 0.15, ["clearmid", "resmid"], ["qb"]),
        (1.5, 0.15, ["resmid", "q"], ["reset"]),
        (0.84, 0.5, ["vdd", "reset"], ["loseb"]),
        (0.84, 0.15, ["vdd", "loseb"], ["lose"]),
        (2.0, 0.35, ["lose", "drainp"], ["decide"], True),
        (2.0, 0.35, ["drainp", "source"], ["out"], True),
        (0.75, 0.5, ["source", "vdd", "source"], ["clkb", "clkb"]),
        (2.0, 0.35, ["source", "drainn"], ["ref"], True),
        (2.0, 0.35, ["drainn", "decide"], ["lose"], True),
        (0.84, 0.15, ["decideb", "vdd"], ["decide"]),
        (0.84, 0.5, ["set", "vdd"], ["decideb"]),
        (1.0, 0.15, ["setmid", "vdd"], ["set"]),
        (1.0, 0.15, ["qb", "setmid"], ["q"]),
        0.6,
        (0.42, 0.5, ["azhb", "vdd"], ["azh"]),
        (0.42, 0.5, ["pdb", "vdd"], ["pd"]),
        (0.42, 0.5, ["settleb", "vdd"], ["settle"]),
        (0.42, 0.5, ["vbp", "vhold"], ["settleb"]),
        (0.42, 0.5, ["vhold", "vdd"], ["pdb"]),
    ]

    # centre the latch on the axis: the n row's middle gap, the p row's tail
    before = sum(device_width(*d) + 0.4 if not isinstance(d, float) else d for d in n_devices[:6])
    n_row = place(sheet, snap(-before), y + 8.0, -1, "n", n_devices)
    n_row.tap("vss")
    p_row = place(sheet, centred(p_devices, 7), y + 10.3, 1, "p", p_devices)
    p_row.tap("vdd")
    left, right, height = p_row.extent
    sheet.at(p_row.x, p_row.y).rect("nwell", left - 0.4, -1.1, right + 1.0, height + 0.3)
    return n_row, p_row


# met3 wires between regions, mirrored about the axis where the nets pair up
OUT_X = 12.8          # out on the left, mirror and ref on the right
GATE_X = 18.8         # gcol left, gramp right, straight down from the capacitor array
SHIELD_X = 20.0       # vdd, between vhold's link across the latch and az
AZ_X = 20.8           # both sides, the switch lines kept outside every sensitive net
AZH_X = 21.6
AZHB_X = 22.4
TAIL_X = -22.2
VDD_X = 23.2          # between the switch lines and the held tail bias
VHOLD_X = 24.0
VSS_X = -23.8

# rows of the input capacitor array, each with two Ccol and two Cramp units
INPUT_ROWS = 4


def end_tap(sheet, x, y0, y1):
    """An upright ntap strip centred on x, contacted along its length in met1."""
    sheet.rect("tap", x - 0.205, y0, x + 0.205, y1)
    sheet.rect("nsdm", x - 0.335, y0 - 0.13, x + 0.335, y1 + 0.13)
    count = int((y1 - y0 - 0.24 - 0.17) / 0.34) + 1
    start = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
    for k in range(count):
        sheet.square("licon", x, start + k * 0.34, 0.17)
    sheet.rect("li", x - 0.085, y0 + 0.04, x + 0.085, y1 - 0.04)
    count = int((y1 - y0 - 0.08 - 0.17) / 0.36) + 1
    start = (y0 + y1) / 2 - (count - 1) * 0.36 / 2
    for k in range(count):
        sheet.mcon(x, start + k * 0.36)
    sheet.rect("met1", x - 0.115, y0 + 0.04, x + 0.115, y1 - 0.04)


def unit_row(sheet, x, y, nets, unit, pitch):
    """MIM units on one met3 plate, top plates strapped above or below by net."""
    for index, net in enumerate(nets):
        ux = x + index * pitch
        sheet.rect("capm", ux, y, ux + unit, y + unit)
        sheet.rect("met4", ux, y, ux + unit, y + unit)
        count = max(1, int((unit - 0.48) / 0.45) + 1)
        for i in range(count):
            for j in range(count):
                sheet.square("via3", ux + unit / 2 + (i - (count - 1) / 2) * 0.45,
                             y + unit / 2 + (j - (count - 1) / 2) * 0.45, 0.2)
    sheet.rect("met3", x - 0.14, y - 0.5, x + (len(nets) - 1) * pitch + unit + 0.14, y + unit + 0.14)


def hold_caps(sheet, y):
    """Chold, two units side by side on one vss plate; returns the height of its ref strap."""
    unit, pitch = 2.335, 3.175
    nets = ["ref", "ref"]
    x0 = snap(-(len(nets) - 1) * pitch / 2 - unit / 2)
    s = sheet.at(0, 0)
    unit_row(s, x0, y, nets, unit, pitch)

    # plate contacts below the units, onto a vss wire in met2
    x1 = x0 + (len(nets) - 1) * pitch + unit
    count = int((x1 - x0 - 0.4) / 0.4) + 1
    for k in range(count):
        s.via2(x0 + 0.2 + k * 0.4, y - 0.3)
    s.hwire("met2", y - 0.3, VSS_X, x1 - 0.2, 0.3)
    s.via2(VSS_X, y - 0.3)

    # top plates strapped above the units, out to the ref wire
    # out has no capacitor here: its own drain and wiring capacitance balances Chold.
    high = snap(y + unit + 0.5)
    for index in range(len(nets)):
        ux = x0 + index * pitch
        s.rect("met4", ux, y + unit, ux + unit, high)
    s.hwire("met4", high, x0 + unit / 2, OUT_X)
    s.via3(OUT_X, high)
    return high


def input_caps(sheet, y):
    """Ccol and Cramp, INPUT_ROWS by 4 units in a checkerboard, in a ring of dummy units on vss.

    Ccol's units (A) have their plates extended down and Cramp's (B) up, onto
    col and ramp wires in met2. The gcol and gramp trunks leave the array at the
    bottom, at -GATE_X and GATE_X. Returns the top of the array.
    """
    # The rows stand further apart than the columns, so that the gcol and gramp
    # straps in each gap between active rows stay 1.4 um apart.
    unit, pitch, row_pitch = 7.0, 9.4, 10.4
    columns = [snap((i - 2.5) * pitch) for i in range(6)]
    rows = [snap(y + j * row_pitch) for j in range(INPUT_ROWS + 2)]
    # checkerboard, B first in the lowest active row
    plan = {(i, j): "BA"[(i + j) % 2] for i in range(1, 5) for j in range(1, INPUT_ROWS + 1)}
    last = INPUT_ROWS + 1
    active = rows[1:last]
    s = sheet.at(0, 0)
    for i, cx in enumerate(columns):
        for j, ry in enumerate(rows):
            x = cx - unit / 2
            kind = plan.get((i, j), "D")
            s.rect("capm", x, ry, x + unit, ry + unit)
            s.rect("met4", x, ry, x + unit, ry + unit)
            for a in range(8):
                for b in range(8):
                    s.square("via3", x + 0.5 + a * 0.857, ry + 0.5 + b * 0.857, 0.2)
            if kind == "D":
                # dummy: its top plate tied to its own plate on the outer side
                plate = [x - 0.14, ry - 0.14, x + unit + 0.14, ry + unit + 0.14]
                if j in (0, last):
                    edge = ry - 0.6 if j == 0 else ry + unit + 0.6
                    s.rect("met4", x, min(ry, edge), x + unit, max(ry + unit, edge))
                    plate[1 if j == 0 else 3] = ry - 0.74 if j == 0 else ry + unit + 0.74
                    for k in range(12):
                        s.square("via3", x + 0.5 + k * 0.545, ry - 0.39 if j == 0 else ry + unit + 0.39, 0.2)
                else:
                    edge = x - 0.6 if i == 0 else x + unit + 0.6
                    s.rect("met4", min(x, edge), ry, max(x + unit, edge), ry + unit)
                    plate[0 if i == 0 else 2] = x - 0.74 if i == 0 else x + unit + 0.74
                    for k in range(12):
                        s.square("via3", x - 0.39 if i == 0 else x + unit + 0.39, ry + 0.5 + k * 0.545, 0.2)
                s.rect("met3", *plate)
                continue

            # active unit: plate runs on past the capm, A down and B up, for its via2 row
            down = kind == "A"
            edge = ry - 0.5 if down else ry + unit + 0.5
            s.rect("met3", x - 0.14, min(ry - 0.14, edge), x + unit + 0.14, max(ry + unit + 0.14, edge))
            vy = ry - 0.3 if down else ry + unit + 0.3
            for k in range(16):
                s.via2(x + 0.3 + k * 0.427, vy)

            # top plate out to its strap: gcol above A units, gramp below B units
            if kind == "A":
                s.rect("met4", x, ry + unit, x + unit, ry + unit + 1.0)
            else:
                s.rect("met4", x, ry - 1.0, x + unit, ry)

    # dummy ring joined in met3 and fed from vss below its corner
    ring = [(i, j) for i in range(len(columns)) for j in range(len(rows)) if (i, j) not in plan]
    for i, j in ring:
        if (i + 1, j) in ring and j in (0, last):
            s.rect("met3", columns[i] + 3.5, rows[j] + 3.0, columns[i + 1] - 3.5, rows[j] + 4.0)
        if (i, j + 1) in ring and i in (0, 5):
            s.rect("met3", columns[i] - 0.5, rows[j] + unit, columns[i] + 0.5, rows[j + 1])

    # col and ramp wires under the array, out to the top edge
    left, right = -GATE_X, GATE_X
    top = rows[last] + unit + 1.5
    # each active row: col wire below and gcol strap above, from the left edge
    # to its last A unit, ramp wire above and gramp strap below, from its
    # first B unit to the right edge
    for j, ry in enumerate(active, start=1):
        last_a = max(i for i in range(1, 5) if plan[(i, j)] == "A")
        first_b = min(i for i in range(1, 5) if plan[(i, j)] == "B")
        s.hwire("met2", ry - 0.3, left, columns[last_a] + 3.5 - 0.3, 0.3)
        s.hwire("met2", ry + unit + 0.3, columns[first_b] - 3.5 + 0.3, right, 0.3)
        s.hwire("met4", ry + unit + 0.8, left, columns[last_a] + 3.5 - 0.2)
        s.hwire("met4", ry - 0.8, columns[first_b] - 3.5 + 0.2, right)
    s.vwire("met2", left, active[0] - 0.3, top, 0.3)
    s.vwire("met2", right, active[0] + unit + 0.3, top, 0.3)

    # gcol and gramp trunks
    exit_y = rows[0] - 2.2
    s.vwire("met4", left, exit_y, active[-1] + unit + 0.8)
    s.vwire("met4", right, exit_y, active[-1] - 0.8)
    s.via3(left, exit_y)
    s.via3(right, exit_y)
    return exit_y, top


def preamp_rows(sheet, y):
    """Mirror row with the az switches, the input pair in two rows and the tail row."""
    # mirror, interdigitated ABBA with end dummies, az switches mirrored at its ends
    diode, sink = "mirror", "out"
    mirror = (3.0, 2.0, ["vss", "vss", diode, "vss", sink, "vss", sink, "vss", diode, "vss", "vss"],
              ["vss"] + ["mirror"] * 8 + ["vss"], True)
    devices = [(0.84, 0.5, ["gcol", "out"], ["azl"]), 2.0, mirror, 2.0,
               (0.84, 0.5, ["mirror", "gramp"], ["azr"])]
    mirror_row = place(sheet, centred(devices, 2), y + 0.9, 1, "n", devices)
    mirror_row.tap("vss")

    # input pair, ABBA over BAAB with end dummies, both rows in one well on the tail
    a, b = "gcol", "gramp"
    upper = (4.5, 1.2, ["tail", "tail", "out", "tail", "mirror", "tail", "mirror", "tail", "out", "tail", "tail"],
             ["taill", a, a, b, b, b, b, a, a, "tailr"], True)
    lower = (4.5, 1.2, ["tail", "tail", "mirror", "tail", "out", "tail", "out", "tail", "mirror", "tail", "tail"],
             ["taill", b, b, a, a, a, a, b, b, "tailr"], True)
    return mirror_row, upper, lower


def draw():
    sheet = Sheet("comparator")

    # latch, with the bus of control lines below it
    n_row, p_row = latch(sheet, 0.0)
    # vhold joins the rows at the outer end, so that no settle line crosses its tracks
    hold = max(x for net, x, _ in n_row.stubs + p_row.stubs if net == "vhold")
    # the latch's two sides join their rows at mirrored places
    # azh and azhb join them beyond the latch, at their inverter
    pairs = [("drainp", "drainn"), ("lose", "decide"), ("loseb", "decideb"), ("reset", "set")]
    joined = ["pdb", "settleb", "settle", "vbp", "pd", "q", "qb"]
    azhb = max(x for net, x, _ in n_row.stubs if net == "azhb")
    fixed = [0.0, hold, azhb, azhb + 0.75, -OUT_X, OUT_X, SHIELD_X, VHOLD_X, AZH_X, AZHB_X, VDD_X, VSS_X,
             -AZ_X, AZ_X]
    links = links_for(joined, [n_row, p_row], pairs=pairs, avoid=fixed)
    links["azhb"] = azhb
    links["azh"] = snap(azhb + 0.75)
    links["clkb"] = 0.0
    links["vhold"] = hold
    long_wires = {"vhold": VHOLD_X, "azh": AZH_X, "azhb": AZHB_X, "vdd": VDD_X, "vss": VSS_X,
                  "out": -OUT_X, "ref": OUT_X}
    p_links = {net: [x] for net, x in links.items()}
    n_links = {net: [x] for net, x in links.items()}
    for net in ("azh", "azhb"):
        p_links[net].append(long_wires[net])
        n_links[net].append(long_wires[net])
    p_links["vdd"] = [VDD_X]
    p_links["out"] = [-OUT_X]
    p_links["ref"] = [OUT_X]
    n_links["vss"] = [VSS_X]
    n_links["az"] = [-AZ_X, AZ_X]

    # vhold's contacts go straight up to met2 and its link, so that no vhold stub
    # runs beside the gate lines of its own switches (settle, settleb, pdb).
    del n_links["vhold"]
    feet = {}
    for row in (n_row, p_row):
        for stub in [stub for stub in row.stubs if stub[0] == "vhold"]:
            row.stubs.remove(stub)
            feet.setdefault(row, []).append((stub[1], snap(row.y + row.flip * stub[2])))
    # The latch's own nets take the tracks nearest the rows, to keep their
    # switched capacitance low. lose and decide lie between empty tracks, so that
    # neither clkb nor q couples more into one than into the other. vhold lies
    # next to the vdd rail, and out and ref on top, where nothing crosses them.
    p_order = ["vdd", "vhold source", "clkb", "drainp drainn", "loseb decideb", "reset set",
               "space", "lose", "space", "decide", "space", "q", "qb", "clearmid setmid", "resmid",
               "pdb", "pd", "settleb", "settle", "vbp", "azhb", "azh", "out ref"]
    n_order = ["vss", "clkb", "drainp drainn", "reset set", "loseb decideb", "space", "decide", "space",
               "lose", "space", "q", "qb", "pdb", "settleb", "settle", "vbp", "azhb", "azh", "pd", "az"]
    p_tracks = p_row.route(p_order, p_links)
    n_tracks = n_row.route(n_order, n_links)
    s = sheet.at(0, 0)

    # lift vhold's contacts onto its link
    for x, y in feet[n_row] + feet[p_row]:
        s.via1(x, y)
    n_foot = feet[n_row][0][1]
    p_foot = feet[p_row][0][1]
    n_tracks["vhold"] = n_foot
    s.via2(hold, n_foot)
    s.hwire("met2", p_foot, min(x for x, _ in feet[p_row]), hold, TRACK)
    s.via2(hold, p_foot)

    # links across the latch
    for net, x in links.items():
        s.vwire("met3", x, p_tracks[net], n_tracks[net])
    for net in ("azh", "azhb"):
        s.vwire("met3", long_wires[net], n_tracks[net], p_tracks[net])
    for net in ("az",):
        for x in (-AZ_X, AZ_X):
            s.via2(x, n_tracks[net])

    # vhold out under the switch lines to its long wire
    # vhold floats while the row is converted, so every edge coupled into it stays.
    # It leaves the latch in met1 under a vdd plate in met2, which screens it from
    # the az, azh and azhb wires above, and a vdd wire in met3 screens its link
    # across the latch from az.
    drop = snap(SHIELD_X - 0.55)
    held = p_tracks["vhold"]
    s.hwire("met2", held, hold, drop + 0.16, TRACK)
    s.via1(drop, held)
    s.hwire("met1", held, drop, VHOLD_X, 0.29)
    s.via1(VHOLD_X, held)
    s.via2(VHOLD_X, held)
    s.rect("met2", drop + 0.3, p_tracks["vdd"] - 0.15, VHOLD_X - 0.325, held + 0.45)
    s.vwire("met3", SHIELD_X, n_foot, held + 0.3)
    s.via2(SHIELD_X, p_tracks["vdd"])
    y = p_row.channel_top

    # Chold
    ref_strap = hold_caps(sheet, y + 1.6)
    y = ref_strap + 1.0

    # azh switch and its dummy, channel above
    # The dummy sits past the ref wire, so that its gate line does not cross ref.
    devices = [(0.84, 0.15, ["out", "ref"], ["azh"]), 13.0, (0.5, 0.15, ["ref", "ref"], ["azhb"])]
    hold_row = place(sheet, centred(devices, 0), y + 1.0, 1, "n", devices)
    hold_row.tap("vss")
    hold_tracks = hold_row.route(["out ref", "vss", "azhb", "azh"],
                                 {"vss": [VSS_X], "out": [-OUT_X], "ref": [OUT_X],
                                  "azh": [AZH_X], "azhb": [AZHB_X]})
    s = sheet.at(0, 0)
    s.vwire("met3", OUT_X, p_tracks["ref"], hold_tracks["ref"], 0.3)
    for net in ("azh", "azhb"):
        s.vwire("met3", long_wires[net], p_tracks[net], hold_tracks[net])
    y = hold_row.channel_top

    # preamp
    mirror_row, upper, lower = preamp_rows(sheet, y)
    mirror_tracks = mirror_row.route(["azl azr", "vss", "mirror", "out", "gcol gramp"],
                                     {"azl": [-AZ_X], "azr": [AZ_X], "vss": [VSS_X], "out": [-OUT_X],
                                      "mirror": [OUT_X], "gcol": [-GATE_X], "gramp": [GATE_X]})
    s = sheet.at(0, 0)
    for x, net in ((-AZ_X, "azl"), (AZ_X, "azr")):
        s.vwire("met3", x, n_tracks["az"], mirror_tracks[net])
    y = mirror_row.channel_top

    # The pair's gates are contacted on the inner side of each row and its
    # drains on the outer side, so that no gate wire runs beside out or mirror.
    pair_order = ["tail", "out", "mirror"]
    pair_links = {"tail": [TAIL_X], "out": [-OUT_X], "mirror": [OUT_X]}
    gate_links = {"gcol": [-GATE_X], "gramp": [GATE_X]}
    y_lower = snap(y + 0.6 + 3 * PITCH + 0.45 + 0.2 + 4.5)
    y_upper = snap(y_lower + 2 * (0.52 + 0.45 + 3 * PITCH + 0.15) + 0.6)
    lower_row = place(sheet, snap(-device_width(*lower) / 2), y_lower, -1, "p", [lower], gates_below=True)
    upper_row = place(sheet, snap(-device_width(*upper) / 2), y_upper, 1, "p", [upper], gates_below=True)

    # well taps at both ends of the pair, on the tail
    left, right, _ = upper_row.extent
    s = sheet.at(0, 0)
    # The end dummies' gates (taill, tailr) meet the taps in the gate channels.
    for x, dummy in ((upper_row.x + left - 0.4 - 0.205, "taill"), (upper_row.x + right + 0.4 + 0.205, "tailr")):
        end_tap(s, x, y_lower - 4.5, y_upper + 4.5)
        upper_row.stubs.append(("tail", snap(x), 4.5 - 0.2))
        for row in (upper_row, lower_row):
            row.gate_stubs.append((dummy, snap(x), 0.2))
    s.rect("nwell", upper_row.x + left - 1.2, y_lower - 4.5 - 0.3, upper_row.x + right + 1.2, y_upper + 4.5 + 0.3)
    lower_tracks = lower_row.route(pair_order, pair_links)
    upper_tracks = upper_row.route(pair_order, pair_links)
    lower_gates, _ = lower_row.route_gates(["taill tailr", "gcol", "space", "gramp"], gate_links)
    upper_gates, _ = upper_row.route_gates(["taill tailr", "gcol", "space", "gramp"], gate_links)
    y = upper_row.channel_top

    # tail row, ten units between end dummies
    # As in the pair, the gates (vhold) are contacted below the row and the
    # drains (tail) above it, so that the held node sees no tail wire beside it.
    tail = (2.0, 1.0, ["vdd"] + ["vdd", "tail"] * 5 + ["vdd", "vdd"], ["vddl"] + ["vhold"] * 10 + ["vddr"])
    y_tail = snap(y + 0.6 + 2 * PITCH + 0.45 + 0.52 + 0.3)
    tail_row = place(sheet, snap(-device_width(*tail) / 2), y_tail, 1, "p", [tail], gates_below=True)
    left, right, height = tail_row.extent
    s = sheet.at(0, 0)
    for x, dummy in ((tail_row.x + left - 0.4 - 0.205, "vddl"), (tail_row.x + right + 0.4 + 0.205, "vddr")):
        end_tap(s, x, y_tail, y_tail + height)
        tail_row.stubs.append(("vdd", snap(x), height - 0.2))
        tail_row.gate_stubs.append((dummy, snap(x), -0.2))
    s.rect("nwell", tail_row.x + left - 1.2, y_tail - 0.3, tail_row.x + right + 1.2, y_tail + height + 0.3)
    tail_tracks = tail_row.route(["tail", "vdd"], {"vdd": [VDD_X], "tail": [TAIL_X]})
    hold_tracks_tail, _ = tail_row.route_gates(["vddl vddr", "vhold"], {"vhold": [VHOLD_X]})
    tail_tracks["vhold"] = hold_tracks_tail["vhold"]
    y = tail_row.channel_top

    # long wires between the regions
    s = sheet.at(0, 0)
    s.vwire("met3", -OUT_X, p_tracks["out"], upper_tracks["out"], 0.3)
    s.vwire("met3", OUT_X, mirror_tracks["mirror"], upper_tracks["mirror"], 0.3)
    s.vwire("met3", OUT_X, p_tracks["ref"], ref_strap, 0.3)
    s.vwire("met3", TAIL_X, lower_tracks["tail"], tail_tracks["tail"])
    s.vwire("met3", VHOLD_X, p_tracks["vhold"], tail_tracks["vhold"])
    s.vwire("met3", VDD_X, p_tracks["vdd"], tail_tracks["vdd"])

    # Ccol and Cramp above, their trunks down onto the preamp tracks
    exit_y, top = input_caps(sheet, y + 4.0)
    s = sheet.at(0, 0)
    s.vwire("met3", -GATE_X, mirror_tracks["gcol"], exit_y, 0.3)
    s.vwire("met3", GATE_X, mirror_tracks["gramp"], exit_y, 0.3)
    s.vwire("met3", VSS_X, n_tracks["vss"], y + 4.0 - 0.74)

    # hold capacitor beside the preamp, its plate on vdd, its top on vhold
    cy = snap(lower_tracks["tail"])
    x0 = VHOLD_X + 2.2
    side = 12.4
    mim(s, x0, cy, side, side)
    s.rect("met3", x0 - 0.14, cy - 0.5, x0 + side + 0.14, cy)
    for k in range(int((side - 0.6) / 0.427) + 1):
        s.via2(x0 + 0.3 + k * 0.427, cy - 0.3)
    s.hwire("met2", cy - 0.3, VDD_X, x0 + side - 0.2, 0.3)
    s.via2(VDD_X, cy - 0.3)
    s.hwire("met4", cy + 8.0, VHOLD_X, x0 + 0.2)
    s.via3(VHOLD_X, cy + 8.0)

    # ports, and the inner nets that benches probe
    s.label("met2", -GATE_X, top - 0.2, "col", pin=True)
    s.label("met2", GATE_X, top - 0.2, "ramp", pin=True)
    for net in ("pd", "settle", "q", "vbp"):
        s.label("met2", links[net], n_tracks[net], net, pin=True)
    s.label("met2", -AZ_X, n_tracks["az"], "az", pin=True)
    s.label("met2", AZH_X, n_tracks["azh"], "azh", pin=True)
    s.label("met2", 0.0, n_tracks["clkb"], "clkb", pin=True)
    s.label("met2", VDD_X, p_tracks["vdd"], "vdd", pin=True)
    s.label("met2", VSS_X, n_tracks["vss"], "vss", pin=True)
    for net, x, height in (("gcol", -GATE_X, mirror_tracks["gcol"]), ("gramp", GATE_X, mirror_tracks["gramp"]),
                           ("out", -OUT_X, p_tracks["out"]), ("ref", OUT_X, p_tracks["ref"]),
                           ("mirror", OUT_X, mirror_tracks["mirror"]), ("vhold", VHOLD_X, tail_tracks["vhold"]),
                           ("tail", TAIL_X, tail_tracks["tail"])):
        s.label("met2", x, height, net)
    return sheet, locals()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/comparator.gds")
    args = parser.parse_args()
    sheet, _ = draw()
    library = gdstk.Library()
    library.add(sheet.cell)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    # a fixed time stamp, so that the same script always writes the same file
    library.write_gds(args.out, timestamp=datetime.datetime(2026, 1, 1))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
