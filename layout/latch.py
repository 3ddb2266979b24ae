# slicesteer latch layout

import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "latch.spice"
CELLS = ("slicesteer_latch8", "slicesteer_latch4", "slicesteer_latch2", "slicesteer_latch1")

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
POLYRES, RPM = (66, 13), (86, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# diffusion beside a gate (um)
END = 0.30
INNER = 0.36

# shared sources of the track and hold pairs, wide so that their li stays far from the outputs' li beside them
SOURCE = 1.0

# gate pads below a strip: licon centre and poly pad, from the strip's bottom edge
PAD_Y = -0.395
PAD_LOW, PAD_HIGH = -0.53, -0.26

# rails (met2) and trunks (met3)
RAIL = 0.3
RAIL_PITCH = 0.5
TRUNK = 0.4
FIRST_RAIL = 0.55
ROW_ABOVE_RAIL = 0.85

# loads
RES_GAP = 0.48
RES_END = 2.08

# gap between the lying clock devices, room for the track side's gate pad
CLOCK_GAP = 0.9

# the inverter of the mode section
INVERTER_GAP = 0.4
WELL_GAP = 0.52

# part of a track or hold region under met1; drain metal stays clear of source metal beside it
COVER = 0.45

# outputs contacted at the top of the track, hold and neutraliser rows, sources at the bottom,
# so that no output li runs beside a source li
STAGGER = {"qp": "top", "qn": "top", "ntrack": "bottom", "nhold": "bottom"}

# depth of a region contacted at one end only: two licons and their li, from the diffusion edge
CONTACT_DEPTH = 0.63

# output regions at the least contacted length; where a regular gate meets an lvt one, lvtn stays 0.415 from the regular gate
OUT_END = 0.29
OUT_INNER = 0.28
OUT_EDGE = 0.6

# gap between the track pair and the neutralisers beside it
NEUTRAL_GAP = 0.9


def snap(value):
    return round(value * 200) / 200


class Drawing:
    """One latch cell with its rails and trunks."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wanted = {}
        self.vias = set()
        self.lying = False

    def rect(self, layer, x0, y0, x1, y1):
        if self.lying:
            x0, y0, x1, y1 = y0, x0, y1, x1
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def column_of_cuts(self, layer, size, pitch, x, y0, y1):
        """Cuts of one size centred on x, spread evenly from y0 to y1."""
        count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        first = snap((y0 + y1) / 2 - ((count - 1) * pitch + size) / 2)
        for step in range(count):
            y = first + step * pitch
            self.rect(layer, x - size / 2, y, x + size / 2, y + size)

    def via1(self, x, y):
        """A via1 on a rail; a column closer than a met1 space to another on the same rail is joined to it instead."""
        x, y = snap(x), snap(y)
        for other, level in self.vias:
            if abs(y - level) < 0.01 and abs(x - other) < 0.4:
                self.rect(MET1, min(x, other) - 0.13, y - 0.16, max(x, other) + 0.13, y + 0.16)
                return
        self.vias.add((x, y))
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def stack(self, x, y):
        """Via1 and via2 on a met2 landing, from met1 up to a trunk."""
        self.via1(x, y)
        self.rect(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.via2(x, y)

    def need(self, net, y, x):
        self.wanted.setdefault((net, round(y, 3)), []).append(x)

    def column(self, net, x, y_from, rail_y):
        """A met1 column from a contact at y_from to a rail, with its via."""
        if rail_y < y_from:
            self.rect(MET1, x - 0.13, rail_y - 0.16, x + 0.13, y_from)
        else:
            self.rect(MET1, x - 0.13, y_from, x + 0.13, rail_y + 0.16)
        self.via1(x, rail_y)
        self.need(net, rail_y, x)

    def trunk(self, net, x, y0, y1, width=TRUNK):
        """A met3 trunk at x through every rail of its net."""
        self.rect(MET3, x - width / 2, y0, x + width / 2, y1)
        for y in self.levels(net):
            if y0 < y < y1:
                self.via2(x, y)
                self.need(net, y, x)

    def levels(self, net):
        return sorted(y for (rail_net, y) in self.wanted if rail_net == net)

    def draw_rails(self):
        """Each rail from its first to its last connection; rails sharing a level must not meet."""
        spans = {}
        for (net, y), xs in self.wanted.items():
            x0, x1 = min(xs) - 0.25, max(xs) + 0.25
            for other, (a, b) in spans.get(y, {}).items():
                assert x1 + 0.14 <= a or b + 0.14 <= x0, f"rails {net} and {other} meet at y = {y}"
            spans.setdefault(y, {})[net] = (x0, x1)
            self.rect(MET2, x0, y - RAIL / 2, x1, y + RAIL / 2)


class Strip:
    """A row of fingers on one diffusion: regions[k] lies left of gates[k]."""

    def __init__(self, drawing, x0, y0, width, regions, gates, length=0.15, wide=None, ends=None, sizes=None):
        self.drawing = drawing
        self.y0, self.width, self.length = y0, width, length
        self.y1 = y0 + width
        self.regions, self.gates = regions, gates
        self.ends = ends or {}
        self.centres, self.fingers = [], []
        x = x0
        for k, net in enumerate(regions):
            size = END if k in (0, len(regions) - 1) else SOURCE if net == wide else INNER
            if sizes:
                size = sizes[k]
            self.centres.append(x + size / 2)
            x += size
            if k < len(gates):
                self.fingers.append(x)
                x += length
        self.x0, self.x1 = x0, x
        self.draw()

    @property
    def box(self):
        return self.x0, self.y0, self.x1, self.y1

    def draw(self):
        d = self.drawing
        d.rect(DIFF, self.x0, self.y0, self.x1, self.y1)
        for x in self.fingers:
            d.rect(POLY, x, self.y0 + PAD_LOW, x + self.length, self.y1 + 0.13)
        for k, x in enumerate(self.centres):
            low, high = self.contacted(k)
            d.column_of_cuts(LICON, 0.17, 0.34, x, low + 0.06, high - 0.06)
            d.rect(LI, x - 0.085, low - 0.02, x + 0.085, high + 0.02)

    def contacted(self, region):
        """The span of a region under licons: all of it, or its top or bottom end."""
        end = self.ends.get(self.regions[region])
        depth = min(self.width, CONTACT_DEPTH)
        if end == "top":
            return self.y1 - depth, self.y1
        if end == "bottom":
            return self.y0, self.y0 + depth
        return self.y0, self.y1

    def metal(self, region, low, high):
        """Met1 over part of a region, with its mcons."""
        x = self.centres[region]
        self.drawing.column_of_cuts(MCON, 0.17, 0.36, x, low + 0.06, high - 0.06)
        self.drawing.rect(MET1, x - 0.13, low, x + 0.13, high)

    def reach(self, cover, region=None):
        """Depth of a region's met1 from the strip's edge, never past its licons."""
        depth = self.width if cover is None else min(self.width, max(0.32, cover * self.width))
        if region is not None and self.regions[region] in self.ends:
            depth = min(depth, CONTACT_DEPTH)
        return depth

    def up(self, region, rail_y, cover=None):
        """Region to a rail above the strip, its metal over the top part of the region only."""
        low = self.y1 - self.reach(cover, region)
        self.metal(region, low, self.y1)
        self.drawing.column(self.regions[region], self.centres[region], low, rail_y)

    def down(self, region, rail_y, cover=None):
        """Region to a rail below the strip, its metal over the bottom part of the region only."""
        high = self.y0 + self.reach(cover, region)
        self.metal(region, self.y0, high)
        self.drawing.column(self.regions[region], self.centres[region], high, rail_y)

    def pad(self, x, fingers, rail_y=None):
        """Gate pad at x below the strip, joined to the fingers by a poly bar, and its column to a rail."""
        d, yc = self.drawing, self.y0 + PAD_Y
        left = min([x - 0.165] + [self.fingers[f] for f in fingers])
        right = max([x + 0.165] + [self.fingers[f] + self.length for f in fingers])
        d.rect(POLY, left, self.y0 + PAD_LOW, right, self.y0 + PAD_HIGH)
        d.rect(LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        d.rect(LI, x - 0.085, yc - 0.165, x + 0.085, yc + 0.165)
        d.rect(MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        d.rect(MET1, x - 0.13, yc - 0.145, x + 0.13, yc + 0.145)
        if rail_y is not None:
            d.column(self.gates[fingers[0]], x, yc + 0.145, rail_y)
        return x

    def pads_under(self, net, rail_y=None):
        """One pad under every region of net, joining the fingers on either side."""
        placed = []
        for k, region in enumerate(self.regions):
            if region == net:
                fingers = [f for f in (k - 1, k) if 0 <= f < len(self.gates)]
                placed.append(self.pad(self.centres[k], fingers, rail_y))
        return placed

    def npc(self, xs):
        yc = self.y0 + PAD_Y
        self.drawing.rect(NPC, min(xs) - 0.185, yc - 0.185, max(xs) + 0.185, yc + 0.185)


class Lying:
    """A strip drawn with its gates along x: regions stack upwards and gate pads sit left of the diffusion."""

    def __init__(self, drawing, x0, y0, width, regions, gates, length=0.15):
        self.drawing = drawing
        drawing.lying = True
        self.strip = Strip(drawing, y0, x0, width, regions, gates, length=length)
        drawing.lying = False
        self.x0, self.x1 = x0, x0 + width
        self.y0, self.y1 = self.strip.x0, self.strip.x1

    @property
    def box(self):
        return self.x0, self.y0, self.x1, self.y1

    def region_y(self, region):
        return self.strip.centres[region]

    def spread(self, count):
        return spread(self.x0 + 0.3, self.x1 - 0.3, count)

    def metal(self, region, low, high):
        self.drawing.lying = True
        self.strip.metal(region, low, high)
        self.drawing.lying = False

    def gate(self, net, rail_y):
        """One pad for every finger: between two fingers, or beside a single one; and its column to a rail."""
        strip = self.strip
        if len(strip.gates) == 2:
            at, fingers = strip.centres[1], [0, 1]
        else:
            at, fingers = strip.fingers[0] + strip.length / 2, [0]
        self.drawing.lying = True
        strip.npc([strip.pad(at, fingers)])
        self.drawing.lying = False
        self.drawing.column(net, self.x0 + PAD_Y, at, rail_y)


def spread(low, high, count):
    if count == 1:
        return [(low + high) / 2]
    return [low + k * (high - low) / (count - 1) for k in range(count)]


def implant_over(drawing, boxes, layer=NSDM, grow=0.125):
    drawing.rect(layer, min(b[0] for b in boxes) - grow, min(b[1] for b in boxes) - grow,
                 max(b[2] for b in boxes) + grow, max(b[3] for b in boxes) + grow)


def read_schematic():
    """Device sizes of every latch cell, by instance name."""
    cells, current = {}, None
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower().startswith("x"):
            sizes = dict(re.findall(r"(\w+)=([\d.]+)", line.split("$")[0]))
            current[words[0].lower()] = {key: float(value) for key, value in sizes.items()}
    return cells


def finger(width, count):
    """Finger width on the 5 nm grid; the fingers together stay within LVS's 1 % of the schematic."""
    chosen = snap(width / count)
    assert abs(chosen * count / width - 1) < 0.007, f"{count} fingers of {chosen} do not make {width}"
    return chosen


def common_centroid(outer_drain, inner_drain, source, outer_gate, inner_gate):
    """Regions and gates of a pair in ABBA order, the outer device's drains at both ends."""
    regions = [outer_drain, source, inner_drain, source, outer_drain]
    gates = [outer_gate, inner_gate, inner_gate, outer_gate]
    return regions, gates


def implant(drawing, strips, layer=NSDM, grow=0.125):
    """One implant over the strips, grown past their diffusion."""
    boxes = [strip.box for strip in strips]
    drawing.rect(layer, min(b[0] for b in boxes) - grow, min(b[1] for b in boxes) - grow,
                 max(b[2] for b in boxes) + grow, max(b[3] for b in boxes) + grow)


def load(drawing, xc, y0, width, length):
    """One res_high_po body of the kit's width, from its bottom poly edge; returns terminal met1 spans."""
    d = drawing
    top = y0 + 2 * RES_END + length
    body = (y0 + RES_END, y0 + RES_END + length)
    d.rect(POLY, xc - width / 2, y0, xc + width / 2, top)
    d.rect(POLYRES, xc - width / 2, body[0], xc + width / 2, body[1])
    slots = [0.0] if width < 1.0 else [-(width / 2 - 0.355), width / 2 - 0.355]
    cuts = {0.35: [0.0], 0.69: [-0.18, 0.18], 1.41: [-0.54, -0.18, 0.18, 0.54]}[round(width, 2)]
    metal_half = {0.35: 0.13, 0.69: 0.295, 1.41: 0.655}[round(width, 2)]
    spans = []
    for low, high in ((y0 + 0.08, body[0]), (body[1], top - 0.08)):
        for slot in slots:
            d.rect(LICON, xc + slot - 0.095, low, xc + slot + 0.095, high)
        d.rect(LI, xc - width / 2, low - 0.08, xc + width / 2, high + 0.08)
        for x in cuts:
            d.column_of_cuts(MCON, 0.17, 0.36, xc + x, low + 0.01, high - 0.01)
        d.rect(MET1, xc - metal_half, low - 0.055, xc + metal_half, high + 0.05)
        spans.append((low - 0.055, high + 0.05))
    return spans


def span(count, length, wide=0):
    """Length of a strip of count fingers, wide of its inner regions being shared sources."""
    return 2 * END + (count - 1 - wide) * INNER + wide * SOURCE + count * length


def row_of_cuts(drawing, layer, pitch, margin, x0, x1, y):
    """Cuts 0.17 square along y, centred between x0 and x1; returns the span they cover."""
    count = int((x1 - x0 - 2 * margin - 0.17) / pitch) + 1
    first = snap((x0 + x1) / 2 - ((count - 1) * pitch + 0.17) / 2)
    for k in range(count):
        drawing.rect(layer, first + k * pitch, y, first + k * pitch + 0.17, y + 0.17)
    return first, first + (count - 1) * pitch + 0.17


def tap_strap(drawing, x0, x1, y, implant_layer=PSDM):
    """A tap along x, 0.41 high, with li and a met1 strap over it."""
    d = drawing
    d.rect(TAP, x0, y, x1, y + 0.41)
    d.rect(implant_layer, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    first, last = row_of_cuts(d, LICON, 0.34, 0.12, x0, x1, y + 0.12)
    cut_first, cut_last = row_of_cuts(d, MCON, 0.36, 0.15, x0, x1, y + 0.12)
    d.rect(LI, min(first, cut_first) - 0.08, y + 0.12, max(last, cut_last) + 0.08, y + 0.29)
    d.rect(MET1, x0, y - 0.1, x1, y + 0.51)


def side_tap(drawing, x, y0, y1):
    """A p-tap up one side of the cell, strapped on li and met1."""
    d = drawing
    d.rect(TAP, x, y0, x + 0.41, y1)
    d.rect(PSDM, x - 0.125, y0 - 0.125, x + 0.535, y1 + 0.125)
    d.column_of_cuts(LICON, 0.17, 0.34, x + 0.205, y0 + 0.7, y1 - 0.7)
    d.rect(LI, x + 0.12, y0 + 0.04, x + 0.29, y1 - 0.04)
    d.column_of_cuts(MCON, 0.17, 0.36, x + 0.205, y0 + 0.7, y1 - 0.7)
    d.rect(MET1, x + 0.06, y0, x + 0.35, y1)


def draw_cell(name, sizes):
    d = Drawing(name)

    def size(device):
        return sizes[device]["w"], sizes[device]["l"]

    # choose the fingers
    track_f = finger(size("xtrackp")[0], 2)
    hold_f = finger(size("xholdp")[0], 2)
    neutral_f = finger(size("xneutralp")[0], 2)
    track_clock_f = finger(size("xclockp")[0], 1)
    hold_clock_f = finger(size("xclockn")[0], 2)
    tail_w, tail_l = size("xtail")
    keep_w, keep_l = size("xkeephold")
    tail_f, keep_f = finger(tail_w, 2), finger(keep_w, 1)
    mode_f = finger(size("xmode")[0], 1)
    invert_p, invert_n = size("xinvertp")[0], size("xinvertn")[0]
    res_w, res_l = size("xloadp")

    # trunk columns of the bottom pins
    trunk_x = {"ckp": -3.3, "dp": -2.5, "rz": -1.7, "vtail": 1.7, "dn": 2.5, "ckn": 3.3}

    # left edge of the lying devices, their gate pads to the left of it
    block = max(tail_f, hold_clock_f + CLOCK_GAP + track_clock_f)
    x0 = snap(-block / 2 + 0.3)
    x1 = x0 + block

    # draw the mode device lying at the bottom, away from the outputs, and the inverter that drives it
    y_mode = 2.8
    rail_rz, rail_nhold_mode, rail_rzb = (y_mode - ROW_ABOVE_RAIL - k * RAIL_PITCH for k in (2, 1, 0))
    mode = Lying(d, x1 - 0.4 - mode_f, y_mode, mode_f, ["nhold", "vdd"], ["rzb"])
    x_invert = mode.x0 - 0.53 - INVERTER_GAP - span(1, 0.15)
    invert_high = Strip(d, x_invert, y_mode, invert_p, ["vdd", "rzb"], ["rz"])
    invert_low = Strip(d, x_invert, y_mode - WELL_GAP - invert_n, invert_n, ["vss", "rzb"], ["rz"])
    implant_over(d, [mode.box, invert_high.box], PSDM)
    implant(d, [invert_low])
    invert_low.npc(invert_low.pads_under("rzb", rail_rz))
    mode.gate("rzb", rail_rzb)
    mode.metal(0, mode.x0 + 0.03, mode.x1 - 0.03)
    mode.metal(1, mode.x0 + 0.03, mode.x1 - 0.03)
    for x in mode.spread(2):
        d.column("nhold", x, mode.region_y(0), rail_nhold_mode)

    # join the inverter's drains to the mode gate's rail, and tie its nfet source to the bottom strap
    for strip in (invert_low, invert_high):
        strip.metal(1, strip.y0, strip.y1)
    x = invert_low.centres[1]
    d.rect(MET1, x - 0.13, rail_rzb - 0.16, x + 0.13, invert_high.y1)
    d.via1(x, rail_rzb)
    d.need("rzb", rail_rzb, x)
    invert_low.metal(0, invert_low.y0, invert_low.y1)
    x = invert_low.centres[0]
    d.rect(MET1, x - 0.13, 0.5, x + 0.13, invert_low.y0)

    # draw the n-tap across the well top and the low vdd rail on it
    y_ntap = max(mode.y1, invert_high.y1) + 0.27
    rail_vdd_low = y_ntap + 0.205
    well_left, well_right = snap(invert_high.x0 - 0.36), snap(mode.x1 + 0.36)
    tap_strap(d, well_left + 0.18, well_right - 0.18, y_ntap, NSDM)
    d.rect(NWELL, well_left, y_mode - 0.18, well_right, y_ntap + 0.59)
    invert_high.up(0, rail_vdd_low)
    for x in mode.spread(2):
        d.column("vdd", x, mode.region_y(1), rail_vdd_low)

    # draw the tail as two lying fingers with their sources outside, and the keephold finger above its left end
    rail_vtail = rail_vdd_low + 0.65
    y_tail = rail_vtail + ROW_ABOVE_RAIL
    tail = Lying(d, x0, y_tail, tail_f, ["vss", "ntail", "vss"], ["vtail"] * 2, length=tail_l)
    keep = Lying(d, x0, tail.y1 + 0.27, keep_f, ["vss", "nhold"], ["vtail"], length=keep_l)
    implant_over(d, [tail.box, keep.box])
    rail_vtail_high, rail_ntail, rail_keep, rail_ckp, rail_ckn = (keep.y1 + FIRST_RAIL + k * RAIL_PITCH for k in range(5))
    tail.gate("vtail", rail_vtail)
    keep.gate("vtail", rail_vtail_high)

    # tie the sources to the side taps: the lower one to the right, the upper one and the keephold's to the left
    split = keep.x1 - 0.03
    tail.metal(0, x0 + 0.03, tail.x1 - 0.03)
    tail.metal(1, x0 + 0.03, tail.x1 - 0.03)
    tail.metal(2, x0 + 0.03, split)
    keep.metal(0, x0 + 0.03, split)
    keep.metal(1, x0 + 0.03, keep.x1 - 0.03)
    d.rect(MET1, x0 + 0.03, tail.region_y(2) - 0.13, split, keep.region_y(0) + 0.13)
    vss_low, vss_high = tail.region_y(0), tail.region_y(2)
    d.column("nhold", (x0 + keep.x1) / 2, keep.region_y(1), rail_keep)

    # take the tail's drains up past the keephold's end to their rail
    for x in spread(split + 0.4, tail.x1 - 0.16, 2):
        d.column("ntail", x, tail.region_y(1), rail_ntail)

    # draw the clock pair lying: the hold side as two fingers with nhold at both ends, the track side as one
    y_clock = rail_ckn + ROW_ABOVE_RAIL
    hold_clock = Lying(d, x0, y_clock, hold_clock_f, ["nhold", "ntail", "nhold"], ["ckn"] * 2)
    track_clock = Lying(d, x0 + hold_clock_f + CLOCK_GAP, y_clock, track_clock_f, ["ntail", "ntrack"], ["ckp"])
    implant_over(d, [hold_clock.box, track_clock.box])
    clock_top = max(hold_clock.y1, track_clock.y1)
    rail_nhold_low, rail_ntrack, rail_ckn_high, rail_dp, rail_dn = (clock_top + FIRST_RAIL + k * RAIL_PITCH for k in range(5))
    hold_clock.gate("ckn", rail_ckn)
    track_clock.gate("ckp", rail_ckp)

    # route the hold side: lower drain down on its left part, tail node down past it, upper drain up
    lower_end = x0 + hold_clock_f / 2 - 0.3
    hold_clock.metal(0, x0 + 0.03, lower_end)
    hold_clock.metal(1, x0 + 0.03, hold_clock.x1 - 0.03)
    hold_clock.metal(2, x0 + 0.03, hold_clock.x1 - 0.03)
    d.column("nhold", (x0 + lower_end) / 2, hold_clock.region_y(0), rail_keep)
    d.column("ntail", (lower_end + hold_clock.x1) / 2 + 0.07, hold_clock.region_y(1), rail_ntail)
    for x in hold_clock.spread(2):
        d.column("nhold", x, hold_clock.region_y(2), rail_nhold_low)

    # route the track side: tail node down, drain up
    track_clock.metal(0, track_clock.x0 + 0.03, track_clock.x1 - 0.03)
    track_clock.metal(1, track_clock.x0 + 0.03, track_clock.x1 - 0.03)
    x = (track_clock.x0 + track_clock.x1) / 2
    d.column("ntail", x, track_clock.region_y(0), rail_ntail)
    d.column("ntrack", x, track_clock.region_y(1), rail_ntrack)

    # draw the track pair (qn drains at the ends), output regions at their least length
    y_track = rail_dn + ROW_ABOVE_RAIL
    regions, gates = common_centroid("qn", "qp", "ntrack", "dp", "dn")
    pair_sizes = [OUT_END, SOURCE, OUT_INNER, SOURCE, OUT_END]
    pair_span = sum(pair_sizes) + 4 * 0.15
    track = Strip(d, -pair_span / 2, y_track, track_f, regions, gates, ends=STAGGER, sizes=pair_sizes)
    riser = track.centres[1]

    # draw each output's two neutralisers as one strip of four fingers on shared output regions,
    # the clock fingers next to the pair so that the high ckn rail stays short
    neutral_sizes = [OUT_END, OUT_INNER, OUT_EDGE, OUT_INNER, OUT_END]
    neutral_span = sum(neutral_sizes) + 4 * 0.15
    neutral_left = Strip(d, track.x0 - NEUTRAL_GAP - neutral_span, y_track, neutral_f, ["qn"] * 5,
                         ["ntrack"] * 2 + ["ckn"] * 2, ends=STAGGER, sizes=neutral_sizes)
    neutral_right = Strip(d, track.x1 + NEUTRAL_GAP, y_track, neutral_f, ["qp"] * 5,
                          ["ckn"] * 2 + ["ntrack"] * 2, ends=STAGGER, sizes=neutral_sizes)
    implant(d, [track, neutral_left, neutral_right])
    lvt_low = min(track.y0, neutral_left.y0) - 0.18
    lvt_high = max(track.y1, neutral_left.y1) + 0.18
    d.rect(LVTN, neutral_left.x0 - 0.18, lvt_low, neutral_left.fingers[1] + 0.15 + 0.18, lvt_high)
    d.rect(LVTN, track.x0 - 0.18, lvt_low, track.x1 + 0.18, lvt_high)
    d.rect(LVTN, neutral_right.fingers[2] - 0.18, lvt_low, neutral_right.x1 + 0.18, lvt_high)
    pads = track.pads_under("qn", rail_dp) + track.pads_under("qp", rail_dn)
    for strip, order in ((neutral_left, (("ntrack", rail_ntrack, 1), ("ckn", rail_ckn_high, 3))),
                         (neutral_right, (("ckn", rail_ckn_high, 1), ("ntrack", rail_ntrack, 3)))):
        for net, rail, region in order:
            pads.append(strip.pad(strip.centres[region], [region - 1, region], rail))
    track.npc(pads)
    track.down(1, rail_ntrack, COVER)
    track.down(3, rail_ntrack, COVER)

    # join each neutraliser strip's regions with met1 above its gate ends
    for strip in (neutral_left, neutral_right):
        for k in range(5):
            strip.metal(k, strip.y1 - strip.reach(COVER, k), strip.y1)
            d.rect(MET1, strip.centres[k] - 0.13, strip.y1 - 0.1, strip.centres[k] + 0.13, strip.y1 + 0.14)
        d.rect(MET1, strip.centres[0] - 0.13, strip.y1 + 0.14, strip.centres[4] + 0.13, strip.y1 + 0.4)

    # take the track's drains up to the hold gates, the qn drains out past the ends of the pair
    # The pair's left source carries the nhold riser on met3, so no output route crosses between the drains.
    bar = max(track.y1, neutral_left.y1) + 0.75
    y_high = bar + 0.45
    for k in (0, 2, 4):
        track.metal(k, track.y1 - track.reach(COVER, k), track.y1)
    x_left, x_right = neutral_left.centres[4], neutral_right.centres[0]
    lane = (track.centres[4] + x_right) / 2
    d.rect(MET1, x_left - 0.13, bar - 0.13, track.centres[0] + 0.13, bar + 0.13)
    d.rect(MET1, track.centres[4] - 0.13, bar - 0.13, lane + 0.13, bar + 0.13)
    x = track.centres[2]
    d.via1(x, y_high)
    d.need("qp", y_high, x)
    d.via1(x_right, y_high)
    d.need("qp", y_high, x_right)

    # draw the hold pair in the opposite order (qp drains at the ends), its gates over the track drains
    y_hold = y_high + 0.16 + 0.14 + 0.54 + 0.05
    regions, gates = common_centroid("qp", "qn", "nhold", "qn", "qp")
    hold = Strip(d, track.x0, y_hold, hold_f, regions, gates, ends=STAGGER, sizes=pair_sizes)
    implant(d, [hold])
    implant(d, [hold], LVTN, 0.18)
    hold.npc(hold.pads_under("qp") + hold.pads_under("qn"))
    for k in (0, 2, 4):
        d.rect(MET1, track.centres[k] - 0.13, track.y1, track.centres[k] + 0.13, hold.y0 + PAD_Y)
    rail_qp_high, rail_qn_high = (hold.y1 + FIRST_RAIL + k * RAIL_PITCH for k in range(2))
    for k, net in enumerate(regions):
        if net != "nhold":
            hold.up(k, rail_qp_high if net == "qp" else rail_qn_high, COVER)

    # take each neutraliser strip up beside the hold pair to its output's high rail
    d.column("qn", x_left, neutral_left.y1 + 0.4, rail_qn_high)
    d.column("qn", lane, bar - 0.13, rail_qn_high)
    d.column("qp", x_right, neutral_right.y1 + 0.4, rail_qp_high)

    # join the hold pair's sources on met3, clear of the outputs' met2 rails, and drop them onto the riser
    high = hold.y0 + hold.reach(COVER, 1)
    y_join = (hold.y0 + high) / 2
    for k in (1, 3):
        hold.metal(k, hold.y0, high)
        d.stack(hold.centres[k], y_join)
    d.rect(MET3, hold.centres[1] - 0.17, y_join - 0.17, hold.centres[3] + 0.17, y_join + 0.17)

    # draw the loads between dummies tied to vss, the outputs at their lower ends next to the pairs
    y_res = rail_qn_high + 0.7
    pitch = res_w + RES_GAP
    centres = {"dummy_left": -1.5 * pitch, "qn": -0.5 * pitch, "qp": 0.5 * pitch, "dummy_right": 1.5 * pitch}
    res_top = y_res + 2 * RES_END + res_l
    outer = 1.5 * pitch + res_w / 2
    d.rect(RPM, -outer - 0.2, y_res - 0.2, outer + 0.2, res_top + 0.2)
    d.rect(PSDM, -outer - 0.11, y_res - 0.11, outer + 0.11, res_top + 0.11)
    d.rect(NPC, -outer - 0.095, y_res - 0.095, outer + 0.095, res_top + 0.095)
    y_tap = res_top + 0.8
    top_edge = y_tap + 0.61
    rail_vdd = None
    for net, x in centres.items():
        bottom, top = load(d, x, y_res, res_w, res_l)
        if net.startswith("dummy"):
            d.rect(MET1, x - 0.13, bottom[0], x + 0.13, y_tap)
            continue
        rail_vdd = (top[0] + top[1]) / 2
        d.via1(x, rail_vdd)
        d.need("vdd", rail_vdd, x)
        d.column(net, x, bottom[0], rail_qp_high if net == "qp" else rail_qn_high)

        # carry the output from the load's lower end straight up to its pin on met3
        # A minimum-width trunk over the load's own body is the shortest way to the top edge.
        middle = (bottom[0] + bottom[1]) / 2
        d.stack(x, middle)
        d.rect(MET3, x - 0.17, middle - 0.17, x + 0.17, middle + 0.17)
        d.rect(MET3, x - 0.15, middle, x + 0.15, top_edge)
        d.label(MET3, net, x, top_edge - 0.25)

    # find the cell's extent and draw the supplies across it
    left = min(neutral_left.x0 - 1.1, -outer - 1.1, x0 - 1.35, well_left - 0.5)
    right = max(neutral_right.x1 + 1.1, outer + 1.1, x1 + 1.15, well_right + 0.5)
    tap_strap(d, left + 0.2, right - 0.2, 0.1)
    tap_strap(d, left + 0.2, right - 0.2, y_tap)
    for x in (left + 0.2, right - 0.61):
        side_tap(d, x, 0.1, y_tap + 0.41)

    # strap the tail's and the keephold's sources to the side taps
    d.rect(MET1, tail.x1 - 0.2, vss_low - 0.13, right - 0.35, vss_low + 0.13)
    d.rect(MET1, left + 0.35, vss_high - 0.13, x0 + 0.2, vss_high + 0.13)
    for x in (left + 0.9, right - 0.9):
        d.trunk("vdd", x, rail_vdd_low - 0.25, rail_vdd + 0.25)

    # run the trunks of the bottom pins and close every rail
    for net, x in trunk_x.items():
        d.trunk(net, x, 0.0, d.levels(net)[-1] + 0.25)
        d.label(MET3, net, x, 0.25)
    d.trunk("nhold", riser, d.levels("nhold")[0] - 0.25, y_join + 0.2, width=0.34)
    d.draw_rails()
    d.label(MET1, "vss", 0.0, 0.3)
    d.label(MET2, "vdd", 0.0, rail_vdd)
    print(f"{name}: {right - left:.2f} by {top_edge:.2f} um, track 2 x {track_f}, hold 2 x {hold_f}, "
          f"clock {track_clock_f} + 2 x {hold_clock_f}, tail 2 x {tail_f}, mode {mode_f}")
    return d


def main():
    sizes = read_schematic()
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        library = gdstk.Library("slicesteer", unit=1e-6, precision=1e-9)
        library.add(draw_cell(name, sizes[name]).cell)
        path = out / f"{name}.gds"
        library.write_gds(path)
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
