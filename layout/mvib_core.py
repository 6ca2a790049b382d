#!/usr/bin/env python3
# mvib_core layout

import argparse
import json
import os
import sys

PYCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "ThickGateOx": (44, 0), "NWell": (31, 0), "Metal4.label": (50, 25), "Metal4.pin": (50, 2),
}

# Unit npn13G2 of Nx=4: terminal strips and the pSD ring, from the PCell
NPN_PITCH = 12.25
NPN_TOP, NPN_BOTTOM = 3.78, -3.33
C_STRIP, B_STRIP = (1.02, 1.46), (-1.26, -1.02)
C_X, B_X, E_X = 0.925, 2.775, 4.625

# Routing pitches
WIRE = 0.3
VIA = 0.19
TRACK_PITCH = 0.9
SPINE_PITCH = 0.8
CHANNEL_MARGIN = 0.8

# Plate bar of the range gates, below their PMOS
PLATE_BAR = -3.5

# Devices of the schematic: collector, base, emitter
NPN = {
    "QA": ("CA", "OUTP", "EA"), "QB": ("CB", "OUTN", "EB"),
    "FA": ("CFA", "XA", "OUTN"), "FB": ("CFB", "XB", "OUTP"),
    "T13A": ("C13A", "VREFH", "YA"), "T10A": ("XA", "XA", "HA1"),
    "T11A": ("HA1", "HA1", "HA2"), "T12A": ("HA2", "HA2", "YA"),
    "T18B": ("C18B", "VREFH", "YB"), "T15B": ("XB", "XB", "HB1"),
    "T16B": ("HB1", "HB1", "HB2"), "T17B": ("HB2", "HB2", "YB"),
    "D1": ("L1", "L1", "VREFL"), "D2": ("L2", "L2", "L1"), "D3": ("LTOP", "LTOP", "L2"),
    "T13S": ("C13A", "BA", "YA"), "T18S": ("C18B", "BB", "YB"), "D1S": ("L1", "BD", "VREFL"),
    "T21": ("C21", "LTOP", "XA"), "T22": ("C22", "LTOP", "XB"),
    "TR1": ("CR", "VREFH", "YR"), "DR1": ("R1", "R1", "YR"), "DR2": ("RQ", "RQ", "R1"),
}

# Drain, gate, source, and the isolated well or None for substrate bulk
MOS = {
    "MCA": ("XA", "GP", "CA", "10u", "1u", 1, None),
    "MCB": ("XB", "GP", "CB", "10u", "1u", 1, None),
    "M13A": ("VDDA", "GP", "C13A", "4u", "4u", 1, None),
    "M18B": ("VDDA", "GP", "C18B", "4u", "4u", 1, None),
    "MCR": ("VDDA", "GP", "CR", "2u", "4u", 1, None),
    "MFA": ("VDDA", "GQ", "CFA", "40u", "2u", 4, "CFA"),
    "MFB": ("VDDA", "GQ", "CFB", "40u", "2u", 4, "CFB"),
    "M21": ("VDDA", "GQ", "C21", "40u", "2u", 4, "C21"),
    "M22": ("VDDA", "GQ", "C22", "40u", "2u", 4, "C22"),
    "KFA": ("CFA", "ENAB", "VSS", "0.6u", "1u", 1, None),
    "KFB": ("CFB", "ENAB", "VSS", "0.6u", "1u", 1, None),
    "K21": ("C21", "ENAB", "VSS", "0.6u", "1u", 1, None),
    "K22": ("C22", "ENAB", "VSS", "0.6u", "1u", 1, None),
    "SA1": ("VREFH", "CON", "BA", "0.6u", "0.45u", 1, None),
    "SA0": ("BA", "HOLD", "YA", "0.6u", "0.45u", 1, None),
    "SB1": ("VREFH", "CON", "BB", "0.6u", "0.45u", 1, None),
    "SB0": ("BB", "HOLD", "YB", "0.6u", "0.45u", 1, None),
    "SD1": ("L1", "CON", "BD", "0.6u", "0.45u", 1, None),
    "SD0": ("BD", "HOLD", "VREFL", "0.6u", "0.45u", 1, None),
    "NA": ("EA", "CON", "PA", "10u", "0.45u", 2, None),
    "PA": ("EA", "CONB", "PA", "20u", "0.45u", 2, None),
    "HA": ("PA", "HOLD", "VSS", "1u", "0.45u", 1, None),
}

# Rows from the bottom up. Each npn array is common-centroid with a dummy (D) at both ends.
# The V_HI cells interleave A and B about the centre of the pair cascodes' row, and each device of both
# cells and of the switching quad is point-symmetric about it, except two pairs of lone units on the
# axis: the fifth fixed units of T13A and T18B in the outer V_HI rows, and the switched units (T13S,
# T18S) in the inner ones. The two units of a pair stand at each other's mirror point, so in
# either range the thresholds of A and B move apart under a linear gradient but their sum, which sets
# the frequency, does not. The rows that hold T10A and T15B sit next to the pair, because XA and XB
# set the switching delay.
# The V_LO stack is one stack shared by both clamps. Its two rows stand outside the V_HI rows, each the
# other's point mirror about the same centre, so the stack and both clamps share the loop's centroid.
# T21 and T22 sit beside the axis. D2 and D3 have odd counts, and their lone units stand at each
# other's mirror point at the ends, where their offsets cancel in the stack voltage.
ROWS = [
    ("mos", ["SA1", "SA0", "SD1", "KFA", "K21", "K22", "KFB", "SD0", "SB0", "SB1"]),
    ("mos", ["MFA", "M21", "M22", "MFB"]),
    ("npn", ["D", "D1", "D2", "D1S", "T21", "T22", "D3", "D1", "D2", "D"]),
    ("npn", ["D", "T16B", "T11A", "D", "T18B", "D", "T12A", "T17B", "D"]),
    ("npn", ["D", "T13A", "T18B", "T10A", "T13S", "T15B", "T13A", "T18B", "D"]),
    ("npn", ["D", "QA", "QB", "FB", "FA", "D"]),
    ("mos", ["MCA", "MCB"]),
    ("npn", ["D", "FA", "FB", "QB", "QA", "D"]),
    ("npn", ["D", "T18B", "T13A", "T15B", "T18S", "T10A", "T18B", "T13A", "D"]),
    ("npn", ["D", "T17B", "T12A", "D", "T13A", "D", "T11A", "T16B", "D"]),
    ("npn", ["D", "D3", "D1", "D3", "T22", "T21", "D1S", "D2", "D1", "D"]),
    ("mos", ["M13A", "MCR", "M18B"]),
    ("npn", ["D", "TR1", "DR1", "DR2", "D"]),
]

# Rows mirrored about the centre of the middle one, whose channels are padded to equal heights
SYMMETRIC = (2, 10)

# Loop nodes, each on a short spine of its own near its devices
LOCAL = ["XA", "XB", "EA", "EB", "OUTP", "OUTN", "CA", "CB"]
LOCAL_SPACING = 2.4
COMPLEMENT_SPACING = 8.0
COMPLEMENT = {"XA": "XB", "XB": "XA", "EA": "EB", "EB": "EA", "OUTP": "OUTN", "OUTN": "OUTP", "CA": "CB", "CB": "CA"}

# Spine side of every other net, inner spines first: A-side nets left, B-side nets right
# The range gates stand right of the spines, so the nets they share come last on the right.
LEFT = ["CFA", "YA", "HA1", "HA2", "C13A", "C21", "VREFH", "LTOP", "L2", "GP", "BA"]
RIGHT = ["CFB", "YB", "HB1", "HB2", "C18B", "C22", "VREFL", "L1", "BB", "BD", "CR", "R1", "RQ", "YR", "GQ", "ENAB",
         "VSS", "VDDA", "HOLD", "CON", "CONB"]
PORTS = ["VDDA", "VSS", "VREFH", "VREFL", "EA", "EB", "OUTP", "OUTN", "XA", "XB", "YA", "YB", "LTOP", "RQ", "YR",
         "GQ", "GP", "ENAB", "CON", "CONB", "HOLD"]


class Stub:
    """A vertical Metal2 run from a terminal to its net's track in the channel above or below."""

    def __init__(self, net, x, y, up, via1=True):
        self.net, self.x, self.y, self.up, self.via1 = net, x, y, up, via1


class Core:

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mvib_core")
        self.target = self.top
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.stubs = []
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.target.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.target.insert(pya.DCellInstArray(self.cells[key].cell_index(), pya.DTrans(x, y)))
        return self.cells[key]

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)
                      for box in (polygon.bbox() for polygon in region.each()))

    # Unit npn with its three stubs, or a dummy with all terminals on VSS
    def npn(self, device, x, y):
        self.pcell("npn13G2", {"Nx": 4}, x, y)
        if device == "D":
            self.box("Metal1", x + C_X - WIRE / 2, y + B_STRIP[0], x + C_X + WIRE / 2, y + C_STRIP[1])
            self.via("Via1", x + C_X, y - 0.1)
            self.stubs.append(Stub("VSS", x + E_X, y, True, via1=False))
            return
        collector, base, emitter = NPN[device]
        self.stubs.append(Stub(collector, x + C_X, y + sum(C_STRIP) / 2, True))
        self.stubs.append(Stub(emitter, x + E_X, y, True, via1=False))
        self.stubs.append(Stub(base, x + B_X, y + B_STRIP[0] + 0.11, False))

    # Substrate or well tie drawn plainly, so that both extractors read it as a wire
    def tie(self, x, y, implant="pSD"):
        self.box("Activ", x, y, x + 0.78, y + 0.78)
        if implant:
            self.box(implant, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
        for cx in (0.14, 0.48):
            for cy in (0.14, 0.48):
                self.box("Cont", x + cx, y + cy, x + cx + 0.16, y + cy + 0.16)
        self.box("Metal1", x + 0.09, y + 0.09, x + 0.69, y + 0.69)

    def ptap(self, x, y, net="VSS"):
        self.tie(x, y)
        self.stubs.append(Stub(net, x + 0.39, y + 0.39, True))

    # HV MOS with a gate bar and pad below, sources joined under it and drains joined above
    def mos(self, name, x, y, kind="nmosHV"):
        drain, gate, source, width, length, fingers, _ = MOS[name]
        cell = self.pcell(kind, {"w": width, "l": length, "ng": fingers}, x, y)
        strips = [(left + right) / 2 for left, _, right, _ in self.shapes(cell, "Metal1")]
        gates = [(left, right) for left, _, right, _ in self.shapes(cell, "GatPoly")]
        finger = float(width[:-1]) / fingers
        sources, drains = strips[0::2], strips[1::2]

        # gate bar and pad
        self.box("GatPoly", x - 1.4, y - 0.9, x + gates[-1][1], y - 0.5)
        for left, right in gates:
            self.box("GatPoly", x + left, y - 0.5, x + right, y - 0.18)
        self.box("Cont", x - 1.23, y - 0.78, x - 1.07, y - 0.62)
        self.box("Metal1", x - 1.4, y - 0.95, x - 0.9, y - 0.45)
        self.box("ThickGateOx", x - 1.8, y - 1.2, x + strips[-1] + 0.35, y + finger + 0.52)
        self.stubs.append(Stub(gate, x - 1.15, y - 0.7, True))

        # sources below
        end = x + strips[-1] + 1.0
        for strip in sources:
            self.box("Metal1", x + strip - 0.08, y - 1.6, x + strip + 0.08, y)
        self.box("Metal1", x + sources[0] - 0.08, y - 1.6, end + 0.2, y - 1.3)
        self.stubs.append(Stub(source, end, y - 1.45, True))

        # drains above
        top = y + finger + 0.5
        for strip in drains:
            self.box("Metal1", x + strip - 0.08, y + finger, x + strip + 0.08, top + 0.3)
        self.box("Metal1", x + drains[0] - 0.15, top, x + drains[-1] + 0.15, top + 0.3)
        self.stubs.append(Stub(drain, x + (drains[0] + drains[-1]) / 2, top + 0.15, True))
        return end + 0.2

    # Cascode in its isolated well, bulk tied to source inside the well
    def isolated(self, name, x, y):
        inner_x, inner_y = x + 1.05, y + 1.05
        self.pcell("isolbox", {"l": "16u", "w": "16u", "cont_ring": "O"}, inner_x, inner_y)
        right = self.mos(name, inner_x + 1.9, inner_y + 2.0)
        self.tie(inner_x + 12.4, inner_y + 0.8)
        self.box("Metal1", inner_x + 12.54, inner_y + 0.4, inner_x + 13.04, inner_y + 1.5)
        self.box("Metal1", right - 0.2, inner_y + 0.4, inner_x + 13.04, inner_y + 0.7)
        self.stubs.append(Stub("VDDA", inner_x + 6.0, inner_y + 14.44, True))

    # One row in its own cell, drawn with its bottom at y = 0
    def row(self, number, kind, items):
        self.target = self.layout.create_cell(f"row{number}")
        first = len(self.stubs)
        if kind == "npn":
            x = -len(items) * NPN_PITCH / 2 + 3.35
            base = -NPN_BOTTOM
            self.ptap(x - 3.35 - 1.6, base - 0.39)
            for item in items:
                self.npn(item, x, base)
                x += NPN_PITCH
            self.ptap(x - 3.35 + 0.8, base - 0.39)
        elif MOS[items[0]][6]:
            x = -(18.0 * len(items) - 2.0) / 2
            for item in items:
                self.isolated(item, x, 0.0)
                x += 18.0
            self.ptap(x - 2.0 + 0.6, 7.6)
        else:
            x = 0.0
            for item in items:
                self.ptap(x, 0.6)
                x = self.mos(item, x + 3.2, 2.6) + 1.6
            self.ptap(x, 0.6)
        cell, self.target = self.target, self.top
        return cell, self.stubs[first:]

    # Channel heights, with mirrored channels of the symmetric block padded to the same height
    def channels(self, rows):
        counts = []
        for number, (_, stubs, *_) in enumerate(rows):
            above = rows[number + 1][1] if number + 1 < len(rows) else []
            counts.append(len({stub.net for stub in stubs if stub.up}) + len({stub.net for stub in above if not stub.up}))
        heights = [2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH + WIRE for count in counts]
        first, last = SYMMETRIC
        for number in range(first, last):
            mirror = first + last - 1 - number
            heights[number] = max(heights[number], heights[mirror])
        return heights

    # Spine x of each loop node, near the middle of its devices. A node and its complement stay
    # apart, because their coupling acts twice over when both swing.
    def local_spines(self, rows):
        spine_x = {}
        for net in LOCAL:
            xs = sorted(stub.x for _, stubs, *_ in rows for stub in stubs if stub.net == net)
            middle = round(xs[len(xs) // 2] / 0.05) * 0.05

            def clash(x):
                return any(abs(x - spine) < (COMPLEMENT_SPACING if other == COMPLEMENT[net] else LOCAL_SPACING)
                           for other, spine in spine_x.items())

            spine_x[net] = min((middle + 0.5 * step for step in range(-80, 81) if not clash(middle + 0.5 * step)),
                               key=lambda x: abs(x - middle))
        return spine_x

    # Track order in a channel: loop nodes nearest their stubs, kept apart from their complement
    def order(self, up, down):
        def interleave(loop, others):
            result = []
            for net in loop:
                if result and result[-1] == COMPLEMENT[net] and others:
                    result.append(others.pop(0))
                result.append(net)
            return result, others

        loop_up, rest_up = interleave([net for net in up if net in LOCAL], [net for net in up if net not in LOCAL])
        loop_down, rest_down = interleave([net for net in down if net in LOCAL][::-1], [net for net in down if net not in LOCAL])
        return [(net, True) for net in loop_up + rest_up] + [(net, False) for net in rest_down + loop_down[::-1]]

    def build(self):
        rows = []
        for number, (kind, items) in enumerate(ROWS):
            cell, stubs = self.row(number, kind, items)
            box = cell.dbbox()
            rows.append((cell, stubs, box.bottom, box.top, (box.left + box.right) / 2))
        heights = self.channels(rows)

        # stack the rows, centred, with a routing channel above each
        y, tracks = 0.0, {}
        self.row_middle = []
        for number, (cell, stubs, bottom, top, middle) in enumerate(rows):
            shift = y - bottom
            self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(-middle, shift)))
            for stub in stubs:
                stub.x -= middle
                stub.y += shift
            self.row_middle.append(y + (top - bottom) / 2)
            level = y + (top - bottom) + CHANNEL_MARGIN + WIRE / 2
            above = rows[number + 1][1] if number + 1 < len(rows) else []
            up = list(dict.fromkeys(stub.net for stub in stubs if stub.up))
            down = list(dict.fromkeys(stub.net for stub in above if not stub.up))
            for net, rising in self.order(up, down):
                tracks[(number if rising else number + 1, rising, net)] = level
                level += TRACK_PITCH
            y += (top - bottom) + heights[number]

        # spines beside the arrays, and short ones for the loop nodes
        self.edge = max(max(abs(cell.dbbox().left), abs(cell.dbbox().right)) for cell, *_ in rows) + 1.5
        spine_x = {net: -self.edge - k * SPINE_PITCH for k, net in enumerate(LEFT)}
        spine_x |= {net: self.edge + k * SPINE_PITCH for k, net in enumerate(RIGHT)}
        spine_x |= self.local_spines(rows)
        self.right = self.edge + (len(RIGHT) - 1) * SPINE_PITCH
        reach, self.labels = {}, []

        # stubs to tracks, tracks to spines
        for number, (_, stubs, *_) in enumerate(rows):
            for stub in stubs:
                level = tracks[(number, stub.up, stub.net)]
                if stub.via1:
                    self.via("Via1", stub.x, stub.y)
                low, high = sorted((stub.y, level))
                self.box("Metal2", stub.x - WIRE / 2, low - 0.145, stub.x + WIRE / 2, high + 0.145)
                self.via("Via2", stub.x, level)
            for (where, up, net), level in tracks.items():
                if where != number:
                    continue
                xs = [stub.x for stub in stubs if stub.net == net and stub.up == up] + [spine_x[net]]
                self.box("Metal3", min(xs) - 0.25, level - WIRE / 2, max(xs) + 0.25, level + WIRE / 2)
                self.via("Via3", spine_x[net], level)
                reach.setdefault(net, []).append(level)
                if not any(label[0] == net for label in self.labels):
                    self.labels.append((net, "Metal3", (min(xs) + max(xs)) / 2, level))
        self.spine_x, self.reach = spine_x, reach
        self.capacitor()

        for net, levels in reach.items():
            x = spine_x[net]
            low, high = min(levels) - 0.25, max(levels) + 0.25
            if high - low < 1.0:
                high = low + 1.0
            self.box("Metal4", x - WIRE / 2, low, x + WIRE / 2, high)
            if net in PORTS:
                self.box("Metal4.pin", x - WIRE / 2, high - 0.6, x + WIRE / 2, high)
                self.top.shapes(self.index["Metal4.label"]).insert(pya.DText(net, x, high - 0.3))

    # Spine to Metal5 through a pad of four Via4
    def spine_up(self, net, level):
        x = self.spine_x[net]
        self.reach[net].append(level)
        self.box("Metal4", x - 0.5, level - 0.5, x + 0.5, level + 0.5)
        for column in range(2):
            for line in range(2):
                self.via("Via4", x - 0.24 + column * 0.48, level - 0.24 + line * 0.48)
        return x, level

    # Timing capacitor beside the pair, EA on the top plate and EB on the bottom plate
    def capacitor(self):
        side = 40.9
        x = self.right + 14.0
        y = self.row_middle[sum(SYMMETRIC) // 2] - side / 2
        self.pcell("cmim", {"w": "40.9u", "l": "40.9u"}, x, y)

        # EB: Metal5 strap from its spine into the bottom plate
        eb, level = self.spine_up("EB", y + 28.0)
        self.box("Metal5", eb - 0.5, level - 0.5, x, level + 0.5)

        # EA: Metal5 strap to an island, TopVia1 up to a TopMetal1 tab on the top plate
        ea, level = self.spine_up("EA", y + 12.0)
        self.box("Metal5", ea - 0.5, level - 0.5, x - 4.0, level + 0.5)
        self.box("TopMetal1", x - 8.0, y + 10.0, x + 2.0, y + 14.0)
        self.box("Metal5", x - 8.0, y + 10.5, x - 4.0, y + 13.5)
        for column in range(3):
            for line in range(2):
                self.via("TopVia1", x - 7.0 + column * 1.0, y + 11.4 + line * 1.2, 0.42)
        self.range_capacitor(x + side / 2, y)

    # Via stack from a metal up to a Metal5 pad, two by two at every level
    def stack(self, x, y, first=1):
        for level in range(first, 5):
            self.box(f"Metal{level}", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            for dx in (-0.24, 0.24):
                for dy in (-0.24, 0.24):
                    self.via(f"Via{level}", x + dx, y + dy)
        self.box("Metal5", x - 0.45, y - 0.45, x + 0.45, y + 0.45)

    # Metal5 island with four TopVia1 under a TopMetal1 strap that runs to a plate edge
    def top_strap(self, x, y, edge):
        self.box("Metal5", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        for dx in (-0.5, 0.5):
            for dy in (-0.5, 0.5):
                self.via("TopVia1", x + dx, y + dy, 0.42)
        self.box("TopMetal1", x - 1.3, y - 1.3 if edge > y else y + 1.3, x + 1.3, edge)

    # One side of the range gates, drawn left of x = 0: the PMOS in the well shared at the axis, then
    # the NMOS and the hold device. The emitter takes the middle strip of each gate, the smaller
    # diffusion, and the plate the outer ones.
    def gate_side(self):
        self.target = self.layout.create_cell("range_gate")
        first = len(self.stubs)
        self.mos("PA", -5.0, 0.0, "pmosHV")
        self.mos("NA", -8.4, 5.0)
        self.mos("HA", -13.4, 9.0)
        pmos_gate, pmos_source, pmos_drain, nmos_gate, nmos_source, nmos_drain, hold_gate, hold_source, hold_drain = \
            self.stubs[first:]
        del self.stubs[first:]

        # draw the well with its tap and the substrate tie
        self.box("NWell", -5.65, -2.2, 0.0, 11.6)
        self.tie(-2.0, 1.41, implant=None)
        self.tie(-11.8, 5.8)
        self.box("Metal1", -11.57, 6.3, -11.27, 7.55)

        # join both drains and stack them up under C
        self.box("Metal1", nmos_drain.x - 0.15, nmos_drain.y - 0.15, pmos_drain.x + 0.15, nmos_drain.y + 0.15)
        self.stack(pmos_drain.x, pmos_drain.y + 0.3)

        # take the sources and the hold drain down to a Metal2 bar, and stack it up over C2
        for stub in (pmos_source, nmos_source, hold_drain):
            self.via("Via1", stub.x, stub.y)
            self.box("Metal2", stub.x - WIRE / 2, PLATE_BAR - WIRE / 2, stub.x + WIRE / 2, stub.y + 0.145)
        self.box("Metal2", hold_drain.x - WIRE / 2, PLATE_BAR - WIRE / 2, pmos_source.x + WIRE / 2,
                 PLATE_BAR + WIRE / 2)
        self.stack(nmos_source.x, PLATE_BAR, first=2)

        # land every gate, the hold source and the well tap on Metal3
        landings = [(pmos_gate.net, pmos_gate.x, pmos_gate.y), (nmos_gate.net, nmos_gate.x, nmos_gate.y),
                    (hold_gate.net, hold_gate.x, hold_gate.y), (hold_source.net, hold_source.x, hold_source.y),
                    ("VDDA", -1.61, 1.8)]
        for net, x, y in landings:
            self.via("Via1", x, y)
            self.box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            self.via("Via2", x, y)
        cell, self.target = self.target, self.top
        return cell, pmos_drain.x, pmos_drain.y + 0.3, nmos_source.x, landings

    # Range capacitor C2 below C, its gates between the two and mirrored about C's centre line
    def range_capacitor(self, axis, bottom):
        base = bottom - 14.0
        cell, emitter_x, emitter_y, plate_x, landings = self.gate_side()
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(axis, base)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, axis, base)))

        # bring EA from the top plate through TopMetal1, EB from the bottom plate through Metal5
        self.top_strap(axis + emitter_x, base + emitter_y, bottom + 2.0)
        self.box("Metal5", axis - emitter_x - 1.0, base + emitter_y - 0.45, axis - emitter_x + 1.0, bottom)

        # place C2 clear of the spines, PB on the top plate, so that its bottom plate loads EA as C's loads EB
        side = 70.7
        low = base + PLATE_BAR - 6.0 - side
        self.pcell("cmim", {"w": "70.7u", "l": "70.7u"}, max(axis - side / 2, self.right + 3.0), low)
        self.top_strap(axis - plate_x, base + PLATE_BAR, low + side - 2.0)
        self.box("Metal5", axis + plate_x - 1.0, low + side, axis + plate_x + 1.0, base + PLATE_BAR + 0.45)
        self.labels += [("PA", "Metal5", axis + plate_x, base + PLATE_BAR),
                        ("PB", "Metal5", axis - plate_x, base + PLATE_BAR)]

        # run the control lines across both sides and out to their spines
        for net, x, y in landings:
            level = base + y
            self.box("Metal3", self.spine_x[net] - 0.25, level - WIRE / 2, axis - x + 0.25, level + WIRE / 2)
            self.via("Via3", self.spine_x[net], level)
            self.reach.setdefault(net, []).append(level)
            if not any(label[0] == net for label in self.labels):
                self.labels.append((net, "Metal3", axis + x, level))


def picture(gds, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 640, 680)


def main():
    parser = argparse.ArgumentParser(description="Draw the mvib_core layout")
    parser.add_argument("--gds", default="build/layout/mvib_core.gds")
    parser.add_argument("--png", help="also draw a picture of the layout")
    args = parser.parse_args()

    print("drawing mvib_core")
    core = Core()
    core.build()
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    core.layout.write(args.gds)

    # Net names for the capacitance extraction, one point on each net's routing
    names = os.path.splitext(args.gds)[0] + ".nets.json"
    with open(names, "w") as handle:
        json.dump([{"net": net, "layer": LAYERS[layer], "x": round(x, 3), "y": round(y, 3)}
                   for net, layer, x, y in core.labels], handle, indent=1)
    box = core.top.dbbox()
    print(f"wrote {args.gds}: {box.width():.1f} x {box.height():.1f} um")
    if args.png:
        picture(args.gds, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
