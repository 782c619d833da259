#!/usr/bin/env python3
"""OTA and CMFB core of the amplifier, drawn for SKY130 into build/gds/ota.gds and build/gds/cmfb.gds."""

import argparse
import pathlib

import gdstk

# layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET2: 69, MET3: 70, MET4: 71}

GRID = 0.005
SD = 0.5            # source/drain stripe between gates
CUT = 0.17          # licon and mcon
TAP_H = 0.5         # tap stripe height
TAP_GAP = 0.4       # tap stripe to device diffusion
BUS_W = 0.4         # met2 bus
BUS_PITCH = 0.9
TRUNK_W = 0.6       # met3 trunk
TRUNK_PITCH = 1.4
CHANNEL_GAP = 8.5   # last device to first trunk
SUB_GAP = 0.6       # n-well to substrate ring


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(start, stop, size, pitch, margin):
    """Centres of a row of cuts between start and stop, kept margin inside and centred."""
    count = int((stop - start - 2 * margin - size) / pitch + 1e-9) + 1
    if count < 1:
        raise ValueError(f"no room for a cut between {start} and {stop}")
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [snap(first + k * pitch) for k in range(count)]


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    square(cell, MET1, x, y, 0.32)
    square(cell, MET2, x, y, 0.32)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    square(cell, MET2, x, y, 0.4)
    square(cell, MET3, x, y, 0.5)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET3, x, y, 0.5)
    square(cell, MET4, x, y, 0.5)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer], texttype=5))


def tap_box(cell, kind, x0, y0, x1, y1, reach=0.0):
    """Contacted tap (n-tap in a well for pmos, p-tap for nmos) with li on top, reaching past its ends if asked."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, NSDM if kind == "p" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = x1 - x0 >= y1 - y0
    if horizontal:
        yc = snap((y0 + y1) / 2)
        for x in cuts(x0, x1, CUT, 0.34, 0.12):
            square(cell, LICON, x, yc, CUT)
        rect(cell, LI, x0 + 0.04 - reach, yc - 0.165, x1 - 0.04 + reach, yc + 0.165)
    else:
        xc = snap((x0 + x1) / 2)
        for y in cuts(y0, y1, CUT, 0.34, 0.12):
            square(cell, LICON, xc, y, CUT)
        rect(cell, LI, xc - 0.165, y0 + 0.04 - reach, xc + 0.165, y1 - 0.04 + reach)


def ring(cell, kind, x0, y0, x1, y1, metal=False):
    """Tap ring whose outer edge is the box given, with li and, if asked, a met1 ring."""
    tap_box(cell, kind, x0, y0, x1, y0 + TAP_H)
    tap_box(cell, kind, x0, y1 - TAP_H, x1, y1)
    tap_box(cell, kind, x0, y0 + TAP_H, x0 + TAP_H, y1 - TAP_H, reach=0.3)
    tap_box(cell, kind, x1 - TAP_H, y0 + TAP_H, x1, y1 - TAP_H, reach=0.3)
    if metal:
        middle = TAP_H / 2
        for xa, ya, xb, yb in ((x0, y0, x1, y0 + TAP_H), (x0, y1 - TAP_H, x1, y1)):
            for x in cuts(xa + 0.3, xb - 0.3, CUT, 0.36, 0.0):
                square(cell, MCON, x, ya + middle, CUT)
        for xa, ya, xb, yb in ((x0, y0, x0 + TAP_H, y1), (x1 - TAP_H, y0, x1, y1)):
            for y in cuts(ya + 1.0, yb - 1.0, CUT, 0.36, 0.0):
                square(cell, MCON, xa + middle, y, CUT)
        inner = 0.045
        rect(cell, MET1, x0 + inner, y0 + inner, x1 - inner, y0 + TAP_H - inner)
        rect(cell, MET1, x0 + inner, y1 - TAP_H + inner, x1 - inner, y1 - inner)
        rect(cell, MET1, x0 + inner, y0 + inner, x0 + TAP_H - inner, y1 - inner)
        rect(cell, MET1, x1 - TAP_H + inner, y0 + inner, x1 - inner, y1 - inner)


class Device:
    """Where a drawn device's strips and gate groups ended up, for the routes."""

    def __init__(self, x, y, kind, w, l, nets, gates):
        self.x, self.y, self.kind, self.w, self.l = x, y, kind, w, l
        self.nets, self.gates = nets, gates
        self.pitch = l + SD
        self.width = len(gates) * self.pitch + SD
        self.strips = []        # (x, net, bottom of its met1)
        self.groups = []        # (stub x, net)
        self.strap_y = y + w + 0.45
        self.tap_y = y - TAP_GAP - TAP_H / 2
        self.top = y + w + 0.7
        self.left = x - TAP_GAP - TAP_H
        self.right = x + self.width
        self.bottom = y - TAP_GAP - TAP_H


def mos(cell, x, y, kind, w, l, nets, gates, tap, lvt=False, sides=False, top_tap=False):
    """One multi-finger device with its diffusion at (x, y): a stripe per source/drain in nets, a gate per entry
    of gates, a tap stripe under it (tap side columns and a top side make a guard ring)."""
    assert len(nets) == len(gates) + 1
    dev = Device(x, y, kind, w, l, nets, gates)
    right = x + dev.width

    # diffusion and implant
    rect(cell, DIFF, x, y, right, y + w)
    rect(cell, PSDM if kind == "p" else NSDM, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if lvt:
        rect(cell, LVTN, x - 0.18, y - 0.31, right + 0.18, dev.top + 0.18)

    # source and drain stripes
    for index, net in enumerate(nets):
        xc = snap(x + index * dev.pitch + SD / 2)
        rows = cuts(y, y + w, CUT, 0.34, 0.06)
        for yc in rows:
            square(cell, LICON, xc, yc, CUT)
        li_bottom, li_top = rows[0] - 0.165, rows[-1] + 0.165
        rect(cell, LI, xc - 0.125, li_bottom, xc + 0.125, li_top)
        for yc in cuts(li_bottom, li_top, CUT, 0.36, 0.0):
            square(cell, MCON, xc, yc, CUT)
        rect(cell, MET1, xc - 0.16, li_bottom, xc + 0.16, li_top)
        dev.strips.append((xc, net, li_bottom))

    # gates, poly contacts on top
    for index in range(len(gates)):
        gx = x + SD + index * dev.pitch
        rect(cell, POLY, gx, y - 0.13, gx + l, dev.top)
        for xc in cuts(gx, gx + l, CUT, 0.34, 0.08):
            square(cell, LICON, xc, dev.strap_y, CUT)
    rect(cell, NPC, x + SD - 0.1, dev.strap_y - 0.185, right - SD + 0.1, dev.strap_y + 0.185)

    # gate straps, one per run of equal gate nets, tied to a stripe of the same net
    start = 0
    while start < len(gates):
        end = start
        while end + 1 < len(gates) and gates[end + 1] == gates[start]:
            end += 1
        net = gates[start]
        x0 = x + SD + start * dev.pitch
        x1 = x + SD + end * dev.pitch + l
        for index in range(start, end + 2):
            # a stripe is tied only where no gate of another net sits beside it
            neighbours = [gates[k] for k in (index - 1, index) if 0 <= k < len(gates)]
            if nets[index] == net and all(g == net for g in neighbours):
                xc = snap(x + index * dev.pitch + SD / 2)
                x0, x1 = min(x0, xc - 0.125), max(x1, xc + 0.125)
                rect(cell, LI, xc - 0.125, y + w - 0.3, xc + 0.125, dev.strap_y)
        rect(cell, LI, x0, dev.strap_y - 0.165, x1, dev.strap_y + 0.165)
        stub = snap(x + SD + start * dev.pitch + l / 2)
        dev.groups.append((stub, net))
        start = end + 1

    # tap stripe, contacted where a stripe of its net crosses it
    tap_bottom = y - TAP_GAP - TAP_H
    left = dev.left
    tap_box(cell, kind, left, tap_bottom, right + TAP_GAP + TAP_H if sides else right, y - TAP_GAP)
    if tap not in nets:
        xc = snap(left + 0.25)
        dev.strips.append((xc, tap, dev.tap_y - 0.2))
        rect(cell, MET1, xc - 0.16, dev.tap_y - 0.2, xc + 0.16, dev.tap_y + 0.2)
    for xc, net, _ in dev.strips:
        if net == tap:
            square(cell, MCON, xc, dev.tap_y, CUT)
    if sides:
        ceiling = dev.top + 0.35 + (TAP_H if top_tap else 0)
        tap_box(cell, kind, left, y - TAP_GAP, left + TAP_H, ceiling, reach=0.3)
        tap_box(cell, kind, right + TAP_GAP, y - TAP_GAP, right + TAP_GAP + TAP_H, ceiling, reach=0.3)
        if top_tap:
            tap_box(cell, kind, left + TAP_H, ceiling - TAP_H, right + TAP_GAP, ceiling, reach=0.3)
            dev.top = ceiling
        dev.right = right + TAP_GAP + TAP_H
    return dev


class Band:
    """A row of devices sharing a tap net and met2 buses under them (source/drain) and over them (gates). A net
    may have more than one bus, and its stripes or gates then go to the one nearest the devices."""

    def __init__(self, y, below, above, wide=4.0, top_tap=False, short=()):
        self.below, self.above = below, above
        self.bus = [(net, snap(y + 0.3 + (len(below) - 1 - k) * BUS_PITCH)) for k, net in enumerate(below)]
        self.diff_y = snap(y + 0.3 + (len(below) - 1) * BUS_PITCH + 0.6 + TAP_H + TAP_GAP)
        self.gate_base = self.diff_y + wide + 1.3 + (0.85 if top_tap else 0)
        self.gate_bus = [(net, snap(self.gate_base + k * BUS_PITCH)) for k, net in enumerate(above)]
        self.top = snap(self.gate_base + (len(above) - 1) * BUS_PITCH + BUS_W / 2) if above else \
            snap(self.diff_y + wide + 0.7 + (0.85 if top_tap else 0))
        self.short = set(short)
        self.devices = []
        self.start = -1.2

    @staticmethod
    def level(buses, net):
        return next((yb for name, yb in buses if name == net), None)

    def add(self, cell, x, kind, w, l, nets, gates, tap, **options):
        dev = mos(cell, x, self.diff_y, kind, w, l, nets, gates, tap, **options)
        self.devices.append(dev)
        return dev

    def route(self, cell, channel):
        """Buses out to the channel (or across the band for a net without a trunk), every stripe dropped onto its
        bus, every gate group raised to its bus."""
        local = max(dev.right for dev in self.devices) + 0.5
        for net, yb in self.bus + self.gate_bus:
            x0, x1 = self.start, channel.end if net in channel.x else local
            if net in self.short and (net, yb) in self.gate_bus:
                # A gate bus listed as short runs from its first stub to its trunk only, because a bus across
                # the whole band on a small gate breaks the antenna ratio.
                x0 = min(xc for dev in self.devices for xc, name in dev.groups if name == net) - 0.2
                x1 = channel.x[net] + 0.25
            rect(cell, MET2, x0, yb - BUS_W / 2, x1, yb + BUS_W / 2)
        for dev in self.devices:
            for xc, net, bottom in dev.strips:
                yb = self.level(self.bus, net)
                if yb is not None:
                    rect(cell, MET1, xc - 0.16, yb, xc + 0.16, bottom)
                    via1(cell, xc, yb)
                else:
                    # a net that only meets the tap (a well tied to its own source)
                    rect(cell, MET1, xc - 0.16, dev.tap_y - 0.2, xc + 0.16, bottom)
            for xc, net in dev.groups:
                yb = self.level(self.gate_bus, net)
                if yb is not None:
                    square(cell, MCON, xc, dev.strap_y, CUT)
                    rect(cell, MET1, xc - 0.16, dev.strap_y - 0.16, xc + 0.16, yb)
                    via1(cell, xc, yb)


class Rail:
    """A lone met2 bus out to the channel, for a ring or a shield."""

    def __init__(self, net, y, start):
        self.bus, self.gate_bus, self.devices = [(net, snap(y))], [], []
        self.start = start

    def route(self, cell, channel):
        net, yb = self.bus[0]
        rect(cell, MET2, self.start, yb - BUS_W / 2, channel.end, yb + BUS_W / 2)


class Channel:
    """Vertical met3 trunks on the right, one or more per net, reached by the bands' buses through via2."""

    def __init__(self, x, order):
        self.xs = {}
        for k, net in enumerate(order):
            if net:
                self.xs.setdefault(net, []).append(snap(x + k * TRUNK_PITCH))
        self.x = {net: places[0] for net, places in self.xs.items()}
        self.points = {net: [] for net in self.xs}
        self.end = x + len(order) * TRUNK_PITCH

    def tie(self, cell, band, nets=None):
        for net, yb in band.bus + band.gate_bus:
            if net in self.x and (nets is None or net in nets):
                self.tie_at(cell, net, yb)

    def tie_at(self, cell, net, y):
        for xc in self.xs[net]:
            via2(cell, xc, y)
        self.points[net].append(y)

    def span(self, net):
        points = self.points[net]
        return (min(points), max(points)) if points else (0.0, 0.0)

    def draw(self, cell, ports, pairs=(), cover=None):
        """Trunks over their ties; each pair of trunks is drawn over the same span, and a net in cover reaches
        over the span of the nets given for it (a shield)."""
        spans = {net: self.span(net) for net in self.points}
        for a, b in pairs:
            low, high = min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1])
            spans[a] = spans[b] = (low, high)
        for net, others in (cover or {}).items():
            low = min([spans[net][0]] + [spans[other][0] for other in others])
            high = max([spans[net][1]] + [spans[other][1] for other in others])
            spans[net] = (low, high)
        for net, points in self.points.items():
            if not points and net not in ports:
                continue
            low, high = spans[net]
            if net in ports and high - low < 2.0:
                high = low + 2.0
            for xc in self.xs[net]:
                rect(cell, MET3, xc - TRUNK_W / 2, low - 0.25, xc + TRUNK_W / 2, high + 0.25)
            if net in ports:
                label(cell, MET3, net, self.x[net], (low + high) / 2)


def channel_start(bands):
    return snap(max(dev.right for band in bands for dev in band.devices) + CHANNEL_GAP)


def well(cell, devices, margin=0.3):
    """One n-well over the devices and their taps."""
    rect(cell, NWELL, min(d.left for d in devices) - margin, min(d.bottom for d in devices) - margin,
         max(d.right for d in devices) + margin, max(d.top for d in devices) + margin)


def centroid_pair(cell, bands, y, device, unit, rows, ring_right):
    """Rows of two-finger units sharing a drain, with a shorted dummy at each row end, in one well at tail inside
    a metal tap ring, and a substrate ring at vss around the well. unit maps A and B to (gate, drain). Returns the
    next y."""
    assert sum(row.count("A") for row in rows) * 2 == device["nf"]
    gates_ab = [unit["A"][0], unit["B"][0]]
    drains_ab = [unit["A"][1], unit["B"][1]]
    ring_left = -2.6
    outer_left, outer_right = ring_left - 0.2 - SUB_GAP - TAP_H, ring_right + 0.2 + SUB_GAP + TAP_H
    outer_bottom = y
    ring_bottom = snap(y + TAP_H + SUB_GAP + 0.2)
    y = ring_bottom + 1.0
    pair_bands = []
    for index, units in enumerate(rows):
        nets, gates = ["tail", "tail"], ["tail"]
        for letter in units:
            gate, drain = unit[letter]
            gates += [gate, gate]
            nets += [drain, "tail"]
        gates.append("tail")
        nets.append("tail")
        # the bus order flips from row to row, so each drain and gate bus sees the same neighbours
        below = (drains_ab if index % 2 == 0 else drains_ab[::-1]) + ["tail"]
        above = gates_ab if index % 2 == 0 else gates_ab[::-1]
        band = Band(y, below, above, wide=device["w"])
        band.add(cell, 0.0, "p", device["w"], device["l"], nets, gates, "tail", lvt=True)
        pair_bands.append(band)
        bands.append(band)
        y = band.top + 0.7

    # The top gate bus gets a tail bus above it where the next row's would be, so neither gate bus is outermost.
    shield = Rail("tail", y + 0.3, ring_left)
    bands.append(shield)
    ring_top = snap(y + 1.0 + TAP_H)
    ring(cell, "p", ring_left, ring_bottom, ring_right, ring_top, metal=True)
    rect(cell, NWELL, ring_left - 0.2, ring_bottom - 0.2, ring_right + 0.2, ring_top + 0.2)
    for band in pair_bands + [shield]:
        band.start = ring_left
        tail_y = Band.level(band.bus, "tail")
        via1(cell, ring_right - TAP_H / 2, tail_y)
        via1(cell, ring_left + TAP_H / 2, tail_y)

    # substrate ring, tied to vss by a rail along its bottom and top sides
    outer_top = snap(ring_top + 0.2 + SUB_GAP + TAP_H)
    ring(cell, "n", outer_left, outer_bottom, outer_right, outer_top, metal=True)
    for side in (outer_bottom + TAP_H / 2, outer_top - TAP_H / 2):
        for x in cuts(outer_left, outer_right, 0.32, 6.0, 0.2):
            via1(cell, x, side)
        bands.append(Rail("vss", side, outer_left + 0.09))
    return outer_top + 2.0


def ota():
    cell = gdstk.Cell("ota")

    # device sizes as in spice/ota.spice: total W, L, fingers
    size = {
        "xtail": dict(w=384, l=8, nf=24),
        "xin": dict(w=320, l=4, nf=32),         # xin1 and xin2
        "xsink": dict(w=36, l=20, nf=8),        # xsinkn1/2 and xsinkp1/2
        "xctrl": dict(w=8.4, l=16, nf=1),       # xctrln and xctrlp
        "xcasn": dict(w=4, l=8, nf=1),
        "xcasp": dict(w=16, l=8, nf=1),
        "xsrc": dict(w=7, l=8, nf=1),
    }
    for entry in size.values():
        entry["w"] = entry["w"] / entry["nf"]

    # gp and gn side by side between two tail trunks, outn and outp each between two vss trunks
    order = ["tail", "gp", "gn", "tail", "foldn", "foldp", "sinkn", "sinkp", "vbn", "cmfb", "vcn",
             "vss", "outn", "vss", "outp", "vss", "vcp", "vbp", "vbt", "vdd"]
    bands = []
    y = 0.0

    # NMOS sinks: series stacks foldX-[X1]-sinkX-[X2]-vss, one stack a row with a shorted dummy at each end,
    # rows of the n and p stacks in the order pnnppnnp so both centroids sit at the middle
    sink = size["xsink"]
    assert sink["nf"] == 8
    stack = {side: ["vss", "vss", "sink" + side, "fold" + side, "sink" + side, "vss", "vss"] for side in "np"}
    for side in "pnnppnnp":
        band = Band(y, ["sinkn", "foldn", "foldp", "sinkp", "vss"], ["vbn"], wide=sink["w"])
        band.add(cell, 0.0, "n", sink["w"], sink["l"], stack[side], ["vss", "vbn", "vbn", "vbn", "vbn", "vss"], "vss")
        bands.append(band)
        y = band.top + 0.7

    # controlled sinks and NMOS cascodes
    ctrl, casn = size["xctrl"], size["xcasn"]
    band = Band(y, ["vss", "foldn", "outn", "vss", "outp", "foldp", "vss"], ["cmfb", "vcn"], wide=ctrl["w"])
    dev = band.add(cell, 0.0, "n", ctrl["w"], ctrl["l"], ["foldn", "vss", "foldp"], ["cmfb", "cmfb"], "vss")
    dev = band.add(cell, dev.right + 6.5, "n", casn["w"], casn["l"], ["foldn", "outn"], ["vcn"], "vss")
    band.add(cell, dev.right + 3.5, "n", casn["w"], casn["l"], ["outp", "foldp"], ["vcn"], "vss")
    bands.append(band)
    y = band.top + 2.0

    # input pair: ABBA over BAAB
    y = centroid_pair(cell, bands, y, size["xin"], {"A": ("gp", "foldn"), "B": ("gn", "foldp")},
                      ["ABBAABBA", "BAABBAAB", "ABBAABBA", "BAABBAAB"], 84.6)

    # PMOS tail in two rows of 16 um fingers, tap on three sides like the cascodes
    tail = size["xtail"]
    fingers = tail["nf"] // 2
    supply_bands = []
    for _ in range(2):
        band = Band(y, ["tail", "vdd"], ["vbt"], wide=tail["w"], top_tap=True)
        tail_nets = ["vdd" if k % 2 == 0 else "tail" for k in range(fingers + 1)]
        band.add(cell, 0.0, "p", tail["w"], tail["l"], tail_nets, ["vbt"] * fingers, "vdd", lvt=True, sides=True,
                 top_tap=True)
        supply_bands.append(band)
        y = band.top + 0.7

    # PMOS cascodes with the sources between them, sharing srcn and srcp stripes
    casp, src = size["xcasp"], size["xsrc"]
    band = Band(y, ["vdd", "srcn", "outn", "vdd", "outp", "srcp", "vdd"], ["vcp", "vbp"], wide=casp["w"], top_tap=True)
    dev = band.add(cell, 0.0, "p", casp["w"], casp["l"], ["outn", "srcn"], ["vcp"], "vdd", lvt=True, sides=True,
                   top_tap=True)
    dev = band.add(cell, dev.right + 2.1, "p", src["w"], src["l"], ["srcn", "vdd", "srcp"], ["vbp", "vbp"], "vdd",
                   lvt=True)
    band.add(cell, dev.right + 2.1, "p", casp["w"], casp["l"], ["srcp", "outp"], ["vcp"], "vdd", lvt=True, sides=True,
             top_tap=True)
    supply_bands.append(band)
    bands += supply_bands
    well(cell, [dev for band in supply_bands for dev in band.devices])

    channel = Channel(channel_start(bands), order)
    for band in bands:
        band.route(cell, channel)
        channel.tie(cell, band)
    channel.draw(cell, ["gp", "gn", "outp", "outn", "cmfb", "vbt", "vbp", "vcp", "vcn", "vbn", "vdd", "vss"],
                 pairs=[("gp", "gn"), ("outp", "outn"), ("foldp", "foldn"), ("sinkp", "sinkn")])
    return cell


def cmfb():
    cell = gdstk.Cell("cmfb")

    # device sizes as in spice/cmfb.spice: total W, L, fingers
    size = {
        "xtail": dict(w=56, l=8, nf=8),
        "xsense": dict(w=80, l=2, nf=4),        # xsense and xref
        "xdiode": dict(w=8, l=16, nf=1),        # xdiode and xdump
        "xrst": dict(w=0.42, l=0.35, nf=1),     # xrstp and xrstn
        "xleak": dict(w=0.42, l=0.37, nf=1),    # xleakp1 to xleakn2
        "xavg": dict(w=30, l=30, nf=1),         # MIM, xavgp1 to xavgn2
    }
    for entry in size.values():
        entry["w"] = entry["w"] / entry["nf"]

    # avg keeps its bottom plate's met3 clear of the other trunks, hence the two empty places; outp and outn
    # each sit between two vss trunks, and rstb comes early to keep its gate bus short
    order = ["avg", "", "", "vss", "outp", "vss", "outn", "vss", "rstb", "tail", "dump", "cmfb", "vcm", "vbp",
             "vdd", "rst", "vbn"]
    bands = []
    y = 0.0

    # diode loads
    diode = size["xdiode"]
    band = Band(y, ["dump", "cmfb", "vss"], [], wide=diode["w"])
    band.add(cell, 0.0, "n", diode["w"], diode["l"], ["dump", "vss", "cmfb"], ["dump", "cmfb"], "vss")
    bands.append(band)
    y = band.top + 2.0

    # sense pair: AB over BA
    y = centroid_pair(cell, bands, y, size["xsense"], {"A": ("avg", "dump"), "B": ("vcm", "cmfb")},
                      ["AB", "BA"], 18.6)

    # tail, averager reset switch and its dummy in the supply well
    tail, reset = size["xtail"], size["xrst"]
    band = Band(y, ["tail", "outp", "avg", "outn", "tail", "vdd"], ["vbp", "rstb", "vdd"], wide=tail["w"],
                short=["rstb", "vdd"])
    tail_nets = ["vdd" if k % 2 == 0 else "tail" for k in range(tail["nf"] + 1)]
    dev = band.add(cell, 0.0, "p", tail["w"], tail["l"], tail_nets, ["vbp"] * tail["nf"], "vdd", lvt=True)
    band.add(cell, dev.right + 3.5, "p", reset["w"], reset["l"], ["outp", "avg", "outn"], ["rstb", "vdd"], "vdd", lvt=True)
    well(cell, band.devices)
    bands.append(band)
    y = band.top + 0.7

    # averager pairs, one a side, each in its own well tied to its middle node (a port, for its diode)
    leak = size["xleak"]
    band = Band(y, ["outp", "avg", "outn", "wellp", "welln"], [], wide=leak["w"])
    for x, nets, middle in ((4.0, ["outp", "wellp", "avg"], "wellp"), (12.0, ["avg", "welln", "outn"], "welln")):
        dev = band.add(cell, x, "p", leak["w"], leak["l"], nets, [middle, middle], middle)
        well(cell, [dev])
    bands.append(band)
    y = band.top + 4.0

    channel = Channel(channel_start(bands), order)

    # averager capacitors, two in series a side: a bottom plate (wellp below, welln above) under the
    # output's top plate on the left and avg's on the right
    side = size["xavg"]["w"]
    plate_left = 2.0
    lefts = (plate_left, plate_left + side + 2.0)
    bottoms = (y, snap(y + side + 4.0))
    for bottom in bottoms:
        rect(cell, MET3, plate_left - 0.14, bottom - 0.14, lefts[1] + side + 0.14, bottom + side + 0.14)
        for left in lefts:
            rect(cell, CAPM, left, bottom, left + side, bottom + side)
            rect(cell, MET4, left, bottom, left + side, bottom + side)
            for x in cuts(left, left + side, 0.2, 2.0, 0.6):
                for yc in cuts(bottom, bottom + side, 0.2, 2.0, 0.6):
                    square(cell, VIA3, x, yc, 0.2)

    # plates down to the pairs' middle buses: wellp straight below, welln up the left side
    strap_p, strap_n = 10.0, -0.5
    rect(cell, MET3, strap_p - 0.3, Band.level(band.bus, "wellp"), strap_p + 0.3, bottoms[0])
    via2(cell, strap_p, Band.level(band.bus, "wellp"))
    label(cell, MET3, "wellp", strap_p, (Band.level(band.bus, "wellp") + bottoms[0]) / 2)
    rect(cell, MET3, strap_n - 0.3, Band.level(band.bus, "welln"), strap_n + 0.3, bottoms[1] + side / 2 + 0.3)
    rect(cell, MET3, strap_n - 0.3, bottoms[1] + side / 2 - 0.3, plate_left, bottoms[1] + side / 2 + 0.3)
    via2(cell, strap_n, Band.level(band.bus, "welln"))
    label(cell, MET3, "welln", strap_n, (Band.level(band.bus, "welln") + bottoms[0]) / 2)

    # avg's two top plates joined on the right, out to the avg trunk
    xc = lefts[1] + side / 2
    rect(cell, MET4, xc - 1.0, bottoms[0] + side / 2, xc + 1.0, bottoms[1] + side / 2)
    middle = snap(bottoms[0] + side / 2)
    rect(cell, MET4, lefts[1] + side, middle - 0.5, channel.x["avg"] + 0.5, middle + 0.5)
    via3(cell, channel.x["avg"], middle)
    channel.points["avg"].append(middle)

    # output top plates out to their trunks, outp below the array and outn above it
    high, low = snap(bottoms[1] + side + 2.0), snap(bottoms[0] - 2.0)
    for bottom, net, yc in ((bottoms[0], "outp", low), (bottoms[1], "outn", high)):
        xc = lefts[0] + side / 2
        rect(cell, MET4, xc - 1.0, yc, xc + 1.0, bottom + side / 2)
        rect(cell, MET4, xc - 1.0, yc - 0.5, channel.x[net] + 0.5, yc + 0.5)
        via3(cell, channel.x[net], yc)
        channel.points[net].append(yc)

    for band in bands:
        band.route(cell, channel)
        channel.tie(cell, band)
    channel.draw(cell, ["outp", "outn", "vcm", "cmfb", "vbp", "vbn", "vdd", "vss", "rst", "rstb"],
                 pairs=[("outp", "outn")], cover={"vss": ["outp"]})
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for build in (ota, cmfb):
        cell = build()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
