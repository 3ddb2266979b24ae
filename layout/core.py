# slicesteer core layout

import math
import pathlib

import gdstk

# device sizes (um)
UNIT_W, UNIT_L = 10.0, 1.0
CASCODE_L = 0.3
SWITCH_L = 0.15
LOAD_W, LOAD_L = 8.0, 0.5
REPLICA_W, REPLICA_L = 0.42, 0.3
TRIODE_W, TRIODE_L = 0.42, 1.25
DECAP_W, DECAP_L = 4.0, 4.0
WEIGHTS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1)

# strip width of each cell, as the core passes it to the cell; the row is as tall as the widest
FINGERS = (4, 4, 4, 4, 4, 4, 4, 4, 2, 2)
STRIP = max(FINGERS)

# unit sources, top row first: a digit is the cell, d the grounded 64th site
PLACEMENT = (
    "06543210",
    "37216574",
    "54061032",
    "213d8465",
    "56489312",
    "23016045",
    "47561273",
    "01234560",
)

# diffusion lengths beside a gate (um); a cs region under 0.415 um breaks lvtn.3b in Magic
CONTACTED = 0.3
COMMON_SOURCE = 0.42
OUTPUT = 0.36

# contact rows along a finger (um)
CUT_MARGIN = 0.06
ISLAND_PITCH = 1.0
ISLAND = 0.33
CS_OPEN = 1.5
CS_ROW_MIN = 0.51

# array pitch and wiring
SITE_X = UNIT_W + 1.2
SITES = 10
TRACKS = 8
TRACK_PITCH = 0.6
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 2.0
BUS_WIDTH = 4.0
ZONE = 0.5 + 4 * TRUNK_PITCH + TRUNK_WIDTH + 0.6
VSS_OUT = ZONE + 2.2
VBN_OUT = VSS_OUT + 1.6

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
VIA4, MET5 = (71, 44), (72, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
CUT = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.2, 0.2), VIA3: (0.2, 0.2),
       VIA4: (0.8, 0.8)}

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = gdstk.Library("slicesteer", unit=1e-6, precision=1e-9)
TOP = LIBRARY.new_cell("slicesteer_core")


def snap(value):
    return round(value * 200) / 200


def rect(layer, x0, y0, x1, y1):
    TOP.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1):
    size, space = CUT[layer]

    def starts(low, high):
        count = max(1, int((high - low - size) / (size + space) + 1e-6) + 1)
        spare = high - low - count * size - (count - 1) * space
        first = low + math.floor(spare / 2 * 200 + 1e-6) / 200
        return [first + step * (size + space) for step in range(count)]

    for x in starts(x0, x1):
        for y in starts(y0, y1):
            rect(layer, x, y, x + size, y + size)


def plate_stack(x0, y0, x1, y1):
    """Vias from a met2 strap up to the met5 plate, through met3 and met4 landings."""
    rect(MET3, x0, y0, x1, y1)
    rect(MET4, x0, y0, x1, y1)
    cuts(VIA2, x0 + 0.2, y0 + 0.1, x1 - 0.2, y0 + 0.9)
    cuts(VIA3, x0 + 0.2, y0 + 0.1, x1 - 0.2, y0 + 0.9)
    cuts(VIA4, x0 + 0.35, y0 + 0.35, x1 - 0.35, y1 - 0.35)


def label(layer, text, x, y):
    TOP.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def poly_contact(x, y):
    """One licon on poly at (x, y), with its nitride cut."""
    rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def check_placement():
    assert REPLICA_W == TRIODE_W, "devices that share a strip need one width"
    for cell, (weight, finger) in enumerate(zip(WEIGHTS, FINGERS)):
        assert finger <= STRIP and 2 * weight % finger == 0, f"cell {cell} needs a whole number of slices"
    assert 3 * CONTACTED + TRIODE_L + REPLICA_L < DECAP_W - 0.5, "the replica strip must fit beside the MOS capacitor"
    sites = {}
    for row, line in enumerate(reversed(PLACEMENT)):
        for column, mark in enumerate(line):
            sites[row, column] = mark
    for (row, column), mark in sites.items():
        image = sites[7 - row, 7 - column]
        assert image == mark or {mark, image} == {"9", "d"}, f"site {row},{column} breaks the point symmetry"
    for cell, weight in enumerate(WEIGHTS):
        quadrants = [sum(sites[row, column] == str(cell) for row in rows for column in columns)
                     for rows in (range(4), range(4, 8)) for columns in (range(4), range(4, 8))]
        assert sum(quadrants) == weight, f"cell {cell} has {sum(quadrants)} units"
        if weight >= 4:
            assert set(quadrants) == {weight // 4}, f"cell {cell} is not spread over the quadrants"
    return sites


# row geometry, relative to the bottom of the row's p-tap
SOURCE_Y = 0.68
GATE_Y = SOURCE_Y + CONTACTED
DRAIN_Y = GATE_Y + UNIT_L
ROW_TOP = DRAIN_Y + CONTACTED
TRACK_Y = ROW_TOP + 0.27
TRACKS_TOP = TRACK_Y + (TRACKS - 1) * TRACK_PITCH + 0.3
STRAP_BELOW = 1.1
SITE_Y = snap(TRACKS_TOP + 0.25 + STRAP_BELOW)
STRAP_TOP = SOURCE_Y + 0.265
ARRAY_X = SITES * SITE_X
GATE_CONTACT = GATE_Y + 0.3
GATE_LINE = (GATE_Y + 0.15, GATE_CONTACT + 0.145)


def track_y(slot):
    return TRACK_Y + slot * TRACK_PITCH


def draw_row(row, marks):
    """One row of ten sites: marks[j] is a cell digit, 'd' for a grounded site."""
    y0 = row * SITE_Y
    gate_centre = y0 + GATE_CONTACT

    # draw the tap, the sources and their strap
    rect(TAP, -0.45, y0, ARRAY_X + 0.45, y0 + 0.41)
    rect(PSDM, -0.575, y0 - 0.125, ARRAY_X + 0.575, y0 + 0.535)
    rect(NSDM, 0.475, y0 + 0.535, ARRAY_X - 0.475, y0 + ROW_TOP + 0.125)
    cuts(LICON, -0.33, y0 + 0.12, ARRAY_X + 0.33, y0 + 0.29)
    rect(LI, -0.41, y0 + 0.12, ARRAY_X + 0.41, y0 + SOURCE_Y + 0.235)
    cuts(MCON, -0.35, y0 + 0.12, ARRAY_X + 0.35, y0 + SOURCE_Y + 0.235)
    for layer in (MET1, MET2):
        rect(layer, -VSS_OUT, y0 - STRAP_BELOW, ARRAY_X + VSS_OUT, y0 + STRAP_TOP)
    cuts(VIA1, -VSS_OUT + 0.1, y0 - 1.0, ARRAY_X + VSS_OUT - 0.1, y0 - 0.3)
    plate_stack(0.1, y0 - STRAP_BELOW, ARRAY_X - 0.1, y0 + STRAP_TOP)

    # draw the devices
    for column, mark in enumerate(marks):
        x0 = column * SITE_X + 0.6
        rect(DIFF, x0, y0 + SOURCE_Y, x0 + UNIT_W, y0 + ROW_TOP)
        cuts(LICON, x0 + 0.06, y0 + SOURCE_Y + 0.065, x0 + UNIT_W - 0.06, y0 + SOURCE_Y + 0.235)
        cuts(LICON, x0 + 0.06, y0 + DRAIN_Y + 0.065, x0 + UNIT_W - 0.06, y0 + DRAIN_Y + 0.235)
        if mark in "0123456789":
            # keep the drain on li and put metal only at the spur, because src wiring shows at cs through the cascode
            rect(LI, x0 + 0.075, y0 + DRAIN_Y + 0.065, x0 + UNIT_W - 0.075, y0 + DRAIN_Y + 0.235)
            spur = x0 + UNIT_W / 2
            cuts(MCON, spur - 0.6, y0 + DRAIN_Y + 0.065, spur + 0.6, y0 + DRAIN_Y + 0.235)
            rect(MET1, spur - 0.66, y0 + DRAIN_Y + 0.035, spur + 0.66, y0 + DRAIN_Y + 0.265)

    # share one gate line along a run of active sites; a dummy has its own
    segments, taken = [], set()
    if all(mark == "d" for mark in marks):
        segments.append((0, SITES - 1, False, list(range(SITES + 1))))
    else:
        for column, mark in enumerate(marks):
            if mark == "d":
                gap = SITES if column == SITES - 1 else column
                segments.append((column, column, False, [gap]))
                taken.add(gap)
        column = 0
        while column < SITES:
            if marks[column] == "d":
                column += 1
                continue
            last = column
            while last + 1 < SITES and marks[last + 1] != "d":
                last += 1
            gaps = [gap for gap in range(column, last + 2) if gap not in taken]
            segments.append((column, last, True, gaps))
            column = last + 1
    for first, last, active, gaps in segments:
        left = first * SITE_X - 0.135 if first in gaps else first * SITE_X + 0.6 - 0.13
        right = (last + 1) * SITE_X + 0.135 if last + 1 in gaps else last * SITE_X + 0.6 + UNIT_W + 0.13
        rect(POLY, left, y0 + GATE_Y, right, y0 + DRAIN_Y)
        for gap in gaps:
            x = gap * SITE_X
            poly_contact(x, gate_centre)
            if active:
                rect(LI, x - 0.095, gate_centre - 0.165, x + 0.095, gate_centre + 0.165)
                rect(MCON, x - 0.085, gate_centre - 0.085, x + 0.085, gate_centre + 0.085)
            else:
                # tie the dummy's gate and drain to the source strap
                rect(LI, x - 0.085, y0 + 0.12, x + 0.085, y0 + DRAIN_Y + 0.235)
        if not active:
            reach_left = first * SITE_X - 0.085 if first in gaps else first * SITE_X + 0.675
            reach_right = (last + 1) * SITE_X + 0.085 if last + 1 in gaps else last * SITE_X + 0.6 + UNIT_W - 0.075
            rect(LI, reach_left, y0 + DRAIN_Y + 0.065, reach_right, y0 + DRAIN_Y + 0.235)

    # run vbn over the gates out to both columns
    if any(mark != "d" for mark in marks):
        rect(MET1, -VBN_OUT, y0 + GATE_LINE[0], ARRAY_X + VBN_OUT, y0 + GATE_LINE[1])


def draw_array(sites):
    rows = {}
    for row in range(SITES):
        if row in (0, SITES - 1):
            marks = "d" * SITES
        else:
            marks = "d" + "".join(sites[row - 1, column] for column in range(8)) + "d"
        draw_row(row, marks)
        rows[row] = marks
    return rows


END = CONTACTED


def slices(weight, finger):
    return 2 * weight // finger


def strip_plan(count, flip=False):
    """Regions and gates of a strip of count mirrored slices, left to right: (kind, net, x0, x1)."""
    parts = [("out", "outn" if flip else "outp", END)]
    for number in range(count):
        first, last = ("sp", "sn") if (number + flip) % 2 == 0 else ("sn", "sp")
        parts += [("switch", first, SWITCH_L), ("cs", None, COMMON_SOURCE), ("cascode", None, CASCODE_L),
                  ("src", None, CONTACTED), ("cascode", None, CASCODE_L), ("cs", None, COMMON_SOURCE),
                  ("switch", last, SWITCH_L)]
        parts.append(("out", "outn" if (number + flip) % 2 == 0 else "outp", OUTPUT if number < count - 1 else END))
    placed, x = [], 0.0
    for kind, net, length in parts:
        placed.append((kind, net, x, x + length))
        x += length
    return placed, x


# cell row levels: below the strip from its own bottom, above it from the row's strip top
# The cs line straddles the strip's top edge, so that much of its fringe lands on its own diffusion.
CS_LINE = (STRIP - 0.16, STRIP + 0.01)
PAD = (STRIP + 0.53, STRIP + 0.86)
SP_LINE = (PAD[1] + 0.14, PAD[1] + 0.54)
SN_LINE = (SP_LINE[1] + 0.3, SP_LINE[1] + 0.7)
STUB_TOP = SN_LINE[1] + 0.03
COLUMN_TOP = STUB_TOP + 0.605
OUTN_BUS = (STUB_TOP + 0.87, STUB_TOP + 0.87 + BUS_WIDTH)
OUTP_BUS = (OUTN_BUS[1] + 0.6, OUTN_BUS[1] + 0.6 + BUS_WIDTH)
PIN_TOP = OUTP_BUS[1] + 0.8

# Contact the switch gates below the strip as well, through a head of two licons, because a 4 um finger
# contacted at one end has about 0.8 kohm in series with its gate. The heads push the bar and src line down.
HEAD = (-0.82, -0.1)
HEAD_CUTS = (-0.295, -0.655)
SN_LOW = (-0.55, -0.25)
SP_LOW = (-1.05, -0.75)
STUB_BOTTOM = SP_LOW[0] - 0.03
BAR = (-1.62, -1.29)
VCAS_LINE = (-1.7, -1.21)
SRC_LINE = (-2.4, -1.9)

# row-wide levels, relative to the bottom of the tallest strip
PTAP = (SRC_LINE[0] - 0.7, SRC_LINE[0] - 0.29)
VSS_LINE = (PTAP[0] + 0.05, PTAP[1] - 0.05)
DECAP_TOP = PTAP[0] - 0.3
DECAP_BOTTOM = DECAP_TOP - DECAP_W
VBP_LINE = (DECAP_BOTTOM - 1.15, DECAP_BOTTOM - 0.75)
LOAD_DRAIN = VBP_LINE[0] - 0.2
LOAD_GATE = (LOAD_DRAIN - CONTACTED - LOAD_L, LOAD_DRAIN - CONTACTED)
LOAD_BOTTOM = LOAD_GATE[0] - CONTACTED
NTAP = (LOAD_BOTTOM - 0.68, LOAD_BOTTOM - 0.27)
NWELL_BAND = (NTAP[0] - 0.18, LOAD_DRAIN + 0.18)
VDD_LINE = (NTAP[0] + 0.06, LOAD_BOTTOM + 0.265)
ROW_BOTTOM = NWELL_BAND[0]

# slot layout: bias start and the src trunk's rise, from the slot's left edge
BIAS_X = 0.5
RISE_X = BIAS_X + 6.0

# sp and sn feeds beside a strip of 1, 2 or 4 slices: clearance from the strip's end and width (um)
# A four-slice cell keeps its feeds 0.3 um from the strip, so that the row stays narrower than the array, as the
# trunks need. From 0.5 um to 0.2 um the extracted cs moves by 6 aF. FEED_GAP keeps the neighbours' sn and sp apart.
FEEDS = {1: (1.5, 0.4), 2: (1.5, 0.4), 4: (0.3, 0.25)}
FEED_GAP = 0.64


def islands(finger):
    """Centres of the contact pads along an output or src region, all at least 0.17 um below the cs line."""
    span = finger - (STRIP - CS_LINE[0]) - 0.17
    count = max(2, int(round(span / ISLAND_PITCH)))
    return [(number + 0.5) * span / count for number in range(count)]


def slot_width(weight, finger):
    clear, width = FEEDS[slices(weight, finger)]
    bias = 1.4 + max(LOAD_W, 2.6 + DECAP_L) + 0.7
    return max(strip_plan(slices(weight, finger))[1] + 2 * (clear + width) + FEED_GAP, bias)


def slot_origins():
    widths = [slot_width(weight, finger) for weight, finger in zip(WEIGHTS, FINGERS)]
    x = snap(ARRAY_X / 2 - sum(widths) / 2)
    origins = []
    for width in widths:
        origins.append(x)
        x += width
    return origins, x


def draw_cell(index, sx, base):
    """One cell: strip of cascodes and switches, local cascode bias below it. Returns its src line's y span."""
    weight, finger = WEIGHTS[index], FINGERS[index]

    # start odd cells with outn, so the unshared end regions fall evenly on both outputs
    plan, length = strip_plan(slices(weight, finger), flip=index % 2 == 1)
    xs = sx + (slot_width(weight, finger) - length) / 2
    x1 = xs + length

    # align the strip tops, so that a narrow cell's bar, vcas and src lines rise with its strip
    lift = STRIP - finger

    def at(y):
        return base + y

    def own(y):
        return base + lift + y

    # draw the strip
    rect(DIFF, xs, own(0), x1, own(finger))
    rect(NSDM, xs - 0.125, own(-0.125), x1 + 0.125, own(finger + 0.125))
    rect(POLY, xs, own(BAR[0]), x1, own(BAR[1]))
    rect(NPC, xs - 0.05, own(BAR[0] - 0.02), x1 + 0.05, own(BAR[1] + 0.02))
    centres = {"out": [], "cs": [], "src": []}
    stubs = {"sp": [], "sn": []}
    feet = {"sp": [], "sn": []}
    top_cuts = []
    switch_edges = []
    for number, (kind, net, a, b) in enumerate(plan):
        a, b, middle = xs + a, xs + b, xs + (a + b) / 2
        if kind in centres:
            centres[kind].append((middle, net))
            if kind == "cs":
                # Leave up to CS_OPEN at the foot of a cs region bare. Its li column would add about 90 aF
                # per um to cs, while the bare diffusion drops about 5 mV.
                low = min(max(CUT_MARGIN, CS_OPEN), finger - CUT_MARGIN - CS_ROW_MIN)
                cuts(LICON, middle - 0.085, own(low), middle + 0.085, own(finger - CUT_MARGIN))
                rect(LI, middle - 0.085, own(low - 0.08), middle + 0.085, max(at(CS_LINE[1]), own(finger + 0.02)))
            else:
                # contact outputs and src through separate li pads under one met1 column
                for y in islands(finger):
                    rect(LICON, middle - 0.085, own(y - 0.085), middle + 0.085, own(y + 0.085))
                    rect(LI, middle - 0.085, own(y - ISLAND / 2), middle + 0.085, own(y + ISLAND / 2))
                    rect(MCON, middle - 0.085, own(y - 0.085), middle + 0.085, own(y + 0.085))
        if kind == "switch":
            toward = 1 if plan[number + 1][0] == "cs" else -1
            contact = middle + 0.3 * toward
            rect(POLY, a, own(HEAD[1]), b, at(PAD[0]))

            # contact the top pad twice, the second cut right over the finger
            pair = sorted((middle, middle + 0.34 * toward))
            rect(POLY, pair[0] - 0.135, at(PAD[0]), pair[1] + 0.135, at(PAD[1]))
            for x in pair:
                rect(LICON, x - 0.085, at(PAD[0] + 0.08), x + 0.085, at(PAD[1] - 0.08))
                top_cuts.append(x)
            rect(LI, pair[0] - 0.095, at(PAD[0]), pair[1] + 0.095, at(PAD[1]))
            rect(MCON, contact - 0.085, at(PAD[0] + 0.08), contact + 0.085, at(PAD[1] - 0.08))
            rect(MET1, contact - 0.16, at(PAD[0]), contact + 0.16, at(STUB_TOP))
            line = SP_LINE if net == "sp" else SN_LINE
            centre = (line[0] + line[1]) / 2
            rect(VIA1, contact - 0.075, at(centre - 0.075), contact + 0.075, at(centre + 0.075))
            stubs[net].append(contact)
            switch_edges.append((a, b))

            # contact the foot of the finger through a head below the strip
            rect(POLY, middle - 0.15, own(HEAD[0]), middle + 0.15, own(HEAD[1]))
            for y in HEAD_CUTS:
                rect(LICON, middle - 0.085, own(y - 0.085), middle + 0.085, own(y + 0.085))
                rect(MCON, middle - 0.085, own(y - 0.085), middle + 0.085, own(y + 0.085))
            rect(LI, middle - 0.085, own(HEAD[0]), middle + 0.085, own(HEAD_CUTS[0] + 0.165))
            rect(MET1, middle - 0.13, own(STUB_BOTTOM), middle + 0.13, own(HEAD_CUTS[0] + 0.145))
            line = SP_LOW if net == "sp" else SN_LOW
            centre = (line[0] + line[1]) / 2
            rect(VIA1, middle - 0.075, own(centre - 0.075), middle + 0.075, own(centre + 0.075))
            feet[net].append(middle)
        if kind == "cascode":
            rect(POLY, a, own(BAR[1]), b, own(finger + 0.13))
    rect(NPC, min(top_cuts) - 0.185, at(PAD[0] - 0.02), max(top_cuts) + 0.185, at(PAD[1] + 0.02))
    bottom_cuts = [foot for net in feet.values() for foot in net]
    rect(NPC, min(bottom_cuts) - 0.185, own(HEAD_CUTS[1] - 0.185), max(bottom_cuts) + 0.185,
         own(HEAD_CUTS[0] + 0.185))

    # cover each pair of switch gates around an output region with lvtn
    for middle, net in centres["out"]:
        near = [(a, b) for a, b in switch_edges if abs((a + b) / 2 - middle) < 0.5]
        left = min(a for a, b in near) - 0.18
        right = max(b for a, b in near) + 0.18
        rect(LVTN, min(left, middle - 0.33), own(-0.18), max(right, middle + 0.33), own(finger + 0.18))

    # take the outputs up to the buses and vcas down to the bar
    for middle, net in centres["out"]:
        rect(MET1, middle - 0.13, own(0), middle + 0.13, at(COLUMN_TOP))
        rect(VIA1, middle - 0.075, at(COLUMN_TOP - 0.235), middle + 0.075, at(COLUMN_TOP - 0.085))
        rect(MET2, middle - 0.15, at(COLUMN_TOP - 0.32), middle + 0.15, at(OUTP_BUS[1]))
        bus = OUTP_BUS if net == "outp" else OUTN_BUS
        cuts(VIA2, middle - 0.1, at(bus[0] + 0.1), middle + 0.1, at(bus[1] - 0.1))
        bar = (BAR[0] + BAR[1]) / 2
        rect(LICON, middle - 0.085, own(bar - 0.085), middle + 0.085, own(bar + 0.085))
        rect(LI, middle - 0.115, own(BAR[0]), middle + 0.115, own(BAR[1]))
        rect(MCON, middle - 0.085, own(bar - 0.085), middle + 0.085, own(bar + 0.085))
        rect(MET1, middle - 0.16, own(BAR[0]), middle + 0.16, own(BAR[1]))
        rect(VIA1, middle - 0.075, own(bar - 0.075), middle + 0.075, own(bar + 0.075))

    # join the common-source columns on li along the strip's top edge
    cs = [middle for middle, _ in centres["cs"]]
    rect(LI, min(cs) - 0.085, at(CS_LINE[0]), max(cs) + 0.085, at(CS_LINE[1]))

    # take the unit drains down to the src line
    for middle, _ in centres["src"]:
        rect(MET1, middle - 0.13, own(SRC_LINE[0]), middle + 0.13, own(islands(finger)[-1] + 0.17))

    # bring the switch gates to their pins through a feed at each end of the strip
    clear, width = FEEDS[slices(weight, finger)]
    sp_feed = (xs - clear - width, xs - clear)
    sn_feed = (x1 + clear, x1 + clear + width)
    rect(MET2, sp_feed[0], at(SP_LINE[0]), max(stubs["sp"]) + 0.16, at(SP_LINE[1]))
    rect(MET2, min(stubs["sn"]) - 0.16, at(SN_LINE[0]), sn_feed[1], at(SN_LINE[1]))
    rect(MET2, sp_feed[0], own(SP_LOW[0]), max(feet["sp"]) + 0.16, own(SP_LOW[1]))
    rect(MET2, min(feet["sn"]) - 0.16, own(SN_LOW[0]), sn_feed[1], own(SN_LOW[1]))
    for feed, low, name in ((sp_feed, SP_LOW, f"sp{index}"), (sn_feed, SN_LOW, f"sn{index}")):
        rect(MET2, feed[0], own(low[0]), feed[1], at(PIN_TOP))
        label(MET2, name, (feed[0] + feed[1]) / 2, at(PIN_TOP - 0.2))

    # place the local cascode bias below the strip
    bx = sx + BIAS_X
    px = bx + 0.9
    riser = bx + 1.2 + REPLICA_W + 0.465
    rise = sx + RISE_X

    # draw the load pfet: vbp on its gate, vdd on its source, vcas on its drain
    rect(DIFF, px, at(LOAD_BOTTOM), px + LOAD_W, at(LOAD_DRAIN))
    rect(PSDM, px - 0.125, at(LOAD_BOTTOM - 0.135), px + LOAD_W + 0.125, at(LOAD_DRAIN + 0.125))
    rect(POLY, px - 0.55, at(LOAD_GATE[0]), px + LOAD_W + 0.13, at(LOAD_GATE[1]))
    gate = (LOAD_GATE[0] + LOAD_GATE[1]) / 2
    poly_contact(px - 0.415, at(gate))
    rect(LI, px - 0.58, at(gate - 0.085), px - 0.25, at(gate + 0.085))
    rect(MCON, px - 0.5, at(gate - 0.085), px - 0.33, at(gate + 0.085))
    rect(MET1, px - 0.575, at(gate - 0.115), px - 0.255, at(VBP_LINE[1]))
    cuts(LICON, px + 0.06, at(LOAD_BOTTOM + 0.065), px + LOAD_W - 0.06, at(LOAD_BOTTOM + 0.235))
    cuts(LICON, px + 0.06, at(LOAD_DRAIN - 0.235), px + LOAD_W - 0.06, at(LOAD_DRAIN - 0.065))
    rect(LI, px - 0.02, at(NTAP[0] + 0.12), px + LOAD_W + 0.02, at(LOAD_BOTTOM + 0.235))
    cuts(MCON, px + 0.1, at(LOAD_BOTTOM + 0.065), px + LOAD_W - 0.1, at(LOAD_BOTTOM + 0.235))
    rect(LI, px - 0.02, at(LOAD_DRAIN - 0.235), px + LOAD_W + 0.02, at(LOAD_DRAIN - 0.065))
    rect(MCON, riser - 0.085, at(LOAD_DRAIN - 0.235), riser + 0.085, at(LOAD_DRAIN - 0.065))
    rect(MET1, riser - 0.16, at(LOAD_DRAIN - 0.32), riser + 0.16, at(LOAD_DRAIN + 0.02))
    rect(VIA1, riser - 0.075, at(LOAD_DRAIN - 0.225), riser + 0.075, at(LOAD_DRAIN - 0.075))

    # draw the replica and triode devices in one strip, both gates on vcas, vss at the top
    cx = bx + 1.2
    bottom = DECAP_TOP - 3 * CONTACTED - TRIODE_L - REPLICA_L
    rect(DIFF, cx, at(bottom), cx + REPLICA_W, at(DECAP_TOP))
    triode = (DECAP_TOP - CONTACTED - TRIODE_L, DECAP_TOP - CONTACTED)
    replica = (bottom + CONTACTED, bottom + CONTACTED + REPLICA_L)
    for gate_y in (triode, replica):
        rect(POLY, cx - 0.13, at(gate_y[0]), cx + REPLICA_W + 0.3, at(gate_y[1]))
    join = cx + REPLICA_W + 0.3
    rect(POLY, join, at(replica[0]), join + 0.33, at(triode[1]))
    joint = (triode[0] + triode[1]) / 2
    poly_contact(riser, at(joint))
    rect(LICON, cx + 0.125, at(bottom + 0.065), cx + 0.295, at(bottom + 0.235))
    rect(LICON, cx + 0.125, at(DECAP_TOP - 0.235), cx + 0.295, at(DECAP_TOP - 0.065))
    rect(LI, cx + 0.045, at(bottom + 0.065), join + 0.25, at(bottom + 0.235))
    rect(LI, riser - 0.085, at(DECAP_BOTTOM - 0.42), riser + 0.085, at(joint + 0.165))
    rect(LI, cx + 0.125, at(DECAP_TOP - 0.315), cx + 0.295, at(PTAP[1] - 0.12))

    # draw the MOS capacitor: gate on vcas, drain and source on vss
    dx = bx + 2.9
    rect(DIFF, dx, at(DECAP_BOTTOM), dx + 2 * CONTACTED + DECAP_L, at(DECAP_TOP))
    rect(POLY, dx + CONTACTED, at(DECAP_BOTTOM - 0.5), dx + CONTACTED + DECAP_L, at(DECAP_TOP + 0.13))
    cuts(LICON, dx + CONTACTED + 0.05, at(DECAP_BOTTOM - 0.42), dx + CONTACTED + DECAP_L - 0.1, at(DECAP_BOTTOM - 0.25))
    rect(NPC, dx + CONTACTED - 0.1, at(DECAP_BOTTOM - 0.52), dx + CONTACTED + DECAP_L + 0.1, at(DECAP_BOTTOM - 0.15))
    rect(LI, riser - 0.085, at(DECAP_BOTTOM - 0.42), dx + CONTACTED + DECAP_L, at(DECAP_BOTTOM - 0.25))
    for side in (dx, dx + CONTACTED + DECAP_L):
        cuts(LICON, side + 0.065, at(DECAP_BOTTOM + 0.06), side + 0.235, at(DECAP_TOP - 0.06))
        rect(LI, side + 0.065, at(DECAP_BOTTOM + 0.13), side + 0.235, at(PTAP[1] - 0.12))
    rect(MCON, riser - 0.085, at(DECAP_BOTTOM - 0.42), riser + 0.085, at(DECAP_BOTTOM - 0.25))
    rect(MET1, riser - 0.16, at(DECAP_BOTTOM - 0.505), riser + 0.16, at(DECAP_BOTTOM - 0.165))
    rect(VIA1, riser - 0.075, at(DECAP_BOTTOM - 0.41), riser + 0.075, at(DECAP_BOTTOM - 0.26))

    # join vcas up to the cascode gates
    rect(MET2, riser - 0.2, at(LOAD_DRAIN - 0.32), riser + 0.2, own(VCAS_LINE[1]))
    outs = [middle for middle, _ in centres["out"]]
    rect(MET2, min(outs + [riser]) - 0.2, own(VCAS_LINE[0]), max(outs + [riser]) + 0.2, own(VCAS_LINE[1]))

    # land the trunk on the src line
    srcs = [middle for middle, _ in centres["src"]]
    src_line = (own(SRC_LINE[0]), own(SRC_LINE[1]))
    rect(MET1, min(srcs + [rise - 0.5]) - 0.13, src_line[0], max(srcs + [rise + 0.5]) + 0.13, src_line[1])
    rect(MET2, rise - 0.5, src_line[0], rise + 0.5, src_line[1])
    cuts(VIA1, rise - 0.415, src_line[0] + 0.085, rise + 0.415, src_line[1] - 0.085)
    cuts(VIA2, rise - 0.415, src_line[0] + 0.085, rise + 0.415, src_line[1] - 0.085)
    return src_line


def draw_cell_row(base):
    origins, end = slot_origins()
    src_lines = [draw_cell(index, origin, base) for index, origin in enumerate(origins)]

    def at(y):
        return base + y

    # draw the n-well band with its taps and vdd
    x0, x1 = origins[0], end
    rect(NWELL, x0, at(NWELL_BAND[0]), x1, at(NWELL_BAND[1]))
    rect(TAP, x0 + 0.3, at(NTAP[0]), x1 - 0.3, at(NTAP[1]))
    boundary = LOAD_BOTTOM - 0.135
    rect(NSDM, x0 + 0.175, at(NTAP[0] - 0.125), x1 - 0.175, at(boundary))
    cuts(LICON, x0 + 0.42, at(NTAP[0] + 0.12), x1 - 0.42, at(NTAP[1] - 0.12))
    rect(LI, x0 + 0.34, at(NTAP[0] + 0.12), x1 - 0.34, at(NTAP[1] - 0.12))
    cuts(MCON, x0 + 0.4, at(NTAP[0] + 0.12), x1 - 0.4, at(NTAP[1] - 0.12))
    rect(MET1, x0, at(VDD_LINE[0]), x1, at(VDD_LINE[1]))
    rect(MET1, x0, at(VBP_LINE[0]), x1, at(VBP_LINE[1]))
    label(MET1, "vdd", x0 + 0.3, at((VDD_LINE[0] + VDD_LINE[1]) / 2))
    label(MET1, "vbp", x0 + 0.3, at((VBP_LINE[0] + VBP_LINE[1]) / 2))

    # draw the p-tap and vss between the strips and the nfets
    rect(NSDM, x0 + 0.175, at(DECAP_BOTTOM - 0.125), x1 - 0.175, at(PTAP[0] - 0.135))
    rect(TAP, x0 + 0.3, at(PTAP[0]), x1 - 0.3, at(PTAP[1]))
    rect(PSDM, x0 + 0.175, at(PTAP[0] - 0.135), x1 - 0.175, at(PTAP[1] + 0.125))
    cuts(LICON, x0 + 0.42, at(PTAP[0] + 0.12), x1 - 0.42, at(PTAP[1] - 0.12))
    rect(LI, x0 + 0.34, at(PTAP[0] + 0.12), x1 - 0.34, at(PTAP[1] - 0.12))
    cuts(MCON, x0 + 0.4, at(PTAP[0] + 0.12), x1 - 0.4, at(PTAP[1] - 0.12))

    # run the vss line out over the vss columns, which may lie outside a narrow row
    rect(MET1, min(x0, -VSS_OUT), at(VSS_LINE[0]), max(x1, ARRAY_X + VSS_OUT), at(VSS_LINE[1]))

    # draw the output buses, met3 and met4 alike
    for bus, name in ((OUTN_BUS, "outn"), (OUTP_BUS, "outp")):
        for layer in (MET3, MET4):
            rect(layer, x0, at(bus[0]), x1, at(bus[1]))
        for x in range(int(x0) + 1, int(x1), 1):
            cuts(VIA3, x, at(bus[0] + 0.15), x + 0.2, at(bus[1] - 0.15))
        label(MET4, name, x0 + 1.0, at((bus[0] + bus[1]) / 2))
    return src_lines


def trunk_x(side, slot):
    if side == "left":
        return -0.5 - TRUNK_WIDTH - TRUNK_PITCH * slot
    return ARRAY_X + 0.5 + TRUNK_PITCH * slot


def plan_trunks(rises):
    plan = {}
    for side, cells in (("left", range(0, 5)), ("right", range(5, 10))):
        zone = trunk_x(side, 2) + TRUNK_WIDTH / 2
        toward = [cell for cell in cells if (rises[cell] - zone) * (1 if side == "left" else -1) > 0]
        away = [cell for cell in cells if cell not in toward]
        toward.sort(key=lambda cell: -abs(rises[cell] - zone))
        away.sort(key=lambda cell: -abs(rises[cell] - zone))
        for level, cell in enumerate(toward):
            plan[cell] = (side, level, level)
        for level, cell in enumerate(away):
            plan[cell] = (side, 4 - level, level)
    return plan


def draw_tracks_and_trunks(rows, rises, src_lines, plan, level_y):
    lowest = {}
    for row, marks in rows.items():
        present = sorted({mark for mark in marks if mark in "0123456789"})
        y0 = row * SITE_Y
        for slot, mark in enumerate(present):
            cell = int(mark)
            side, trunk_slot, level = plan[cell]
            columns = [column for column, other in enumerate(marks) if other == mark]
            y = y0 + track_y(slot)
            for column in columns:
                spur = column * SITE_X + 0.6 + UNIT_W / 2
                rect(MET1, spur - 0.16, y0 + DRAIN_Y + 0.035, spur + 0.16, y + 0.3)
                rect(VIA1, spur - 0.075, y + 0.075, spur + 0.075, y + 0.225)
            tx = trunk_x(side, trunk_slot)
            if side == "left":
                rect(MET2, tx, y, max(columns) * SITE_X + 0.6 + UNIT_W / 2 + 0.16, y + 0.3)
            else:
                rect(MET2, min(columns) * SITE_X + 0.6 + UNIT_W / 2 - 0.16, y, tx + TRUNK_WIDTH, y + 0.3)
            cuts(VIA2, tx + 0.065, y + 0.05, tx + TRUNK_WIDTH - 0.065, y + 0.25)
            lowest[cell] = min(lowest.get(cell, y), y)

    for cell, (side, trunk_slot, level) in plan.items():
        tx = trunk_x(side, trunk_slot)
        low, high = level_y(level)
        rect(MET3, tx, lowest[cell] - 0.1, tx + TRUNK_WIDTH, high)
        rise = rises[cell]
        half = TRUNK_WIDTH / 2
        rect(MET3, min(tx, rise - half), low, max(tx + TRUNK_WIDTH, rise + half), high)
        bottom, top = src_lines[cell]
        rect(MET3, rise - half, low, rise + half, bottom)
        rect(MET3, rise - 0.5, bottom, rise + 0.5, top)


def draw_supplies(base):
    top = (SITES - 1) * SITE_Y + 2.6

    # put the vss plate on met5, well above the drain tracks, and the vss bus below the array
    rect(MET5, 0.1, -3.6, ARRAY_X - 0.1, top)
    rect(MET3, -VSS_OUT, -3.6, ARRAY_X + VSS_OUT, -1.5)
    rect(MET2, -VSS_OUT, -3.6, ARRAY_X + VSS_OUT, -1.5)
    cuts(VIA2, -VSS_OUT + 0.2, -3.5, ARRAY_X + VSS_OUT - 0.2, -1.6)
    rect(MET4, 0.1, -3.6, ARRAY_X - 0.1, -1.5)
    cuts(VIA3, 0.3, -3.5, ARRAY_X - 0.3, -1.6)
    cuts(VIA4, 0.45, -3.25, ARRAY_X - 0.45, -1.85)
    label(MET3, "vss", ARRAY_X / 2, -2.5)

    # tie the straps at both ends into the vss columns, up to the cell row
    for x0 in (-VSS_OUT, ARRAY_X + ZONE):
        rect(MET2, x0, -3.6, x0 + VSS_OUT - ZONE, base + VSS_LINE[1])
        cuts(VIA1, x0 + 0.1, base + VSS_LINE[0] + 0.1, x0 + VSS_OUT - ZONE - 0.1, base + VSS_LINE[1] - 0.1)

    # feed vbn from columns outside them, joined below the array
    rows_top = (SITES - 2) * SITE_Y + GATE_LINE[1]
    for x0 in (-VBN_OUT, ARRAY_X + VBN_OUT - 1.2):
        rect(MET1, x0, -5.0, x0 + 1.2, rows_top)
    rect(MET1, -VBN_OUT, -5.0, ARRAY_X + VBN_OUT, -4.0)
    label(MET1, "vbn", ARRAY_X / 2, -4.5)


def main():
    sites = check_placement()
    rows = draw_array(sites)
    plate_top = (SITES - 1) * SITE_Y + 2.6

    def level_y(level):
        low = plate_top + 0.6 + level * TRUNK_PITCH
        return low, low + TRUNK_WIDTH

    # plan the trunks first, because their highest turn sets the height of the cell row
    rises = [origin + RISE_X for origin in slot_origins()[0]]
    plan = plan_trunks(rises)
    highest = max(level for _, _, level in plan.values())
    base = snap(level_y(highest)[1] - ROW_BOTTOM + 0.6)
    src_lines = draw_cell_row(base)
    draw_tracks_and_trunks(rows, rises, src_lines, plan, level_y)
    draw_supplies(base)

    out = ROOT / "build" / "gds" / "slicesteer_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    LIBRARY.write_gds(out)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
