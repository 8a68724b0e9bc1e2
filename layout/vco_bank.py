# vco_bank layout

import pya

from sg13 import device, label, layer, um

# sizes set by spice/vco_bank.spice
UNIT_CAP = 5.91  # XCP, XCN w = l
CENTRE_CAP = (6.9, 6.44)  # XCF1, XCF2 w, l
SWITCH_W = 2.0  # XSW, per finger
SWITCH_L = 0.13
SWITCH_FINGERS = 13
PULL_DOWN_W = 0.15  # XDA, XDB
PULL_DOWN_L = 0.5
PULL_UP_W = 0.15  # XUA, XUB
PULL_UP_L = 0.5
DIODE_W = 0.3  # XBD1, XBD2, per finger
DIODE_L = 0.5
DIODE_FINGERS = 5
SINK_W = 0.15  # XBS1, XBS2
SINK_L = 10.0
BUFFER_L = 0.13
BUFFER_N1_W = 0.5
BUFFER_P1_W = 1.0
BUFFER_N2_W = 1.0
BUFFER_P2_W = 2.0

# rows mirrored about the trunk, centring capacitors in the middle slots
# Bit 1 and the lone bit 0 are placed point-symmetrically about the port. The bottom row
# carries bit 0's image, a unit held off, so that tankp and tankn see the same wiring.
TOP_ROW = ("dummy", 3, 2, 3, 1, "centre", 0, 3, 2, 3, "dummy")
BOTTOM_ROW = ("dummy", 3, 2, 3, "image", "centre", 1, 3, 2, 3, "dummy")
UNIT_PITCH = 16.7

# Metal5 margin of the cap_cmim PCell around its MIM
PLATE_MARGIN = 0.6

# Tank trunk on TopMetal2, tankp above the axis of the rows and tankn below it. The tracks
# are wider than 5 um, so they keep the 5 um wide-line space between them.
TRACK_W = 15.62
TRUNK_GAP = 5.0
TRACK_P = (TRUNK_GAP / 2, TRUNK_GAP / 2 + TRACK_W)
TRACK_N = (-TRUNK_GAP / 2 - TRACK_W, -TRUNK_GAP / 2)

# port pads where the macro's tank bus crosses the trunk (bus lines 4.8 um wide, 2.2 um apart)
BUS_W = 4.8
BUS_GAP = 2.2
PAD_P = (-BUS_GAP / 2 - BUS_W, -BUS_GAP / 2)
PAD_N = (BUS_GAP / 2, BUS_GAP / 2 + BUS_W)
PAD_SPACE = 2.2

# unit straps, wide enough for three TopVia2 across
STRAP_W = 5.86
NARROW_STRAP_W = 5.04  # the top plate TopMetal1 of the unit PCell
DUMMY_TIE_W = 3.9

# Stop a strap 1.2 um short of the far edge of its far track, so that it stays clear of a
# dummy's plate tie in the other row.
FAR_SHORT = 1.2

# XCF1 MIM over the tankp pad and its bottom plate tab under the tankn pad
CENTRE_X = -7.5
CENTRE_TAB = (2.0, PAD_N[1])

# rows below the caps (unit y = 0 at the bottom of the unit MIM)
EN_BAR = (-0.61, -0.4)
PULL_DOWN_Y = -1.1
VSS_RAIL = (-1.9, -1.4)
WELL_TOP = -2.3
PULL_UP_Y = -2.91
BIAS_RAIL = (PULL_UP_Y - 0.25, PULL_UP_Y - 0.07)  # poly, under the pull-up gates
BIAS_STRAP = (PULL_UP_Y + 0.49, PULL_UP_Y + 0.65)
VDD_RAIL = (-3.9, -3.4)
WELL_BOTTOM = -4.5
EN_LINES = {3: -5.1, 2: -5.9, 1: -6.7, 0: -7.5}
EN_LINE_W = 0.4
EDGE = -8.2

# trim buffers between the rows at their ends, bits 3 and 2 on the left, each with
# its input and output over the free part of a dummy
BUFFER_Y = -2.0
BUFFER_X = {3: -89.0, 2: -81.5, 1: 77.0, 0: 86.0}
VSS_STRAP_X = 92.8
VDD_STRAP_X = 94.4

# via size and space
VIA = {
    "Via1": (0.19, 0.22),
    "Via2": (0.19, 0.22),
    "Via3": (0.19, 0.22),
    "Via4": (0.19, 0.22),
    "TopVia1": (0.42, 0.42),
    "TopVia2": (0.9, 1.06),
}


class Block:
    def __init__(self, layout):
        self.layout = layout
        self.top = layout.create_cell("vco_bank")
        self.pcells = {}
        self.trans = pya.DCplxTrans()

    def box(self, name, x1, y1, x2, y2):
        corners = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(layer(self.layout, name)).insert(corners.transformed(self.trans))

    def pair(self, layer, centre, x1, y1, x2, y2):
        # draw a box and its mirror image about x = centre
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, 2 * centre - x1, y1, 2 * centre - x2, y2)

    def fill(self, layer, x1, y1, x2, y2, row_space=None):
        corners = cuts(layer, x1, y1, x2, y2, row_space)
        for x, y in corners:
            self.box(layer, x, y, x + VIA[layer][0], y + VIA[layer][0])
        return len(corners)

    def via(self, layer, x, y):
        size = VIA[layer][0] / 2
        self.box(layer, x - size, y - size, x + size, y + size)

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = device(self.layout, name, **params)
        trans = self.trans * pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(self.pcells[key].cell_index(), trans))

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(layer + ".pin", x1, y1, x2, y2)
        label(self.top, layer + ".pin", name, (x1 + x2) / 2, (y1 + y2) / 2)


def snap(value):
    return round(value * 200) / 200


def cuts(layer, x1, y1, x2, y2, row_space=None):
    # lower left corners of an array of cuts centred in a box
    size, space = VIA[layer]
    rise = size + (space if row_space is None else row_space)
    pitch = size + space
    columns = int((x2 - x1 + space) / pitch + 1e-6)
    rows = int((y2 - y1 + rise - size) / rise + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in ({x1}, {y1}; {x2}, {y2})")
    left = snap(x1 + (x2 - x1 - columns * pitch + space) / 2)
    bottom = snap(y1 + (y2 - y1 - rows * rise + rise - size) / 2)
    return [(snap(left + column * pitch), snap(bottom + row * rise))
            for column in range(columns) for row in range(rows)]


def mos(width, length):
    # gate offset and active length of a one-finger PCell
    spacing = 0.14 if width < 0.3 else 0.11
    gate = 0.23 + spacing
    active = 2 * gate + length
    return gate, active


# unit geometry
CAP_GAP = SWITCH_W / 2 + PLATE_MARGIN
CAP_CENTRE = CAP_GAP + UNIT_CAP / 2
SWITCH_PITCH = 0.16 + 2 * 0.11 + SWITCH_L
SWITCH_LENGTH = 0.14 + 0.16 * (SWITCH_FINGERS + 1) + (0.22 + SWITCH_L) * SWITCH_FINGERS

# Align the switch with the bottom of the MIMs. A switch taller than the MIMs then grows
# upwards between the plate margins, and the rows below the caps keep their places.
SWITCH_Y = 0.0

# Put the near track at least 1 um above the switch.
TRACK_BOTTOM = max(UNIT_CAP + 3.09, snap(SWITCH_Y + SWITCH_LENGTH + 1.0))

# bottom row's unit origin; the top row is its mirror image about y = 0
ROW_Y = TRACK_N[0] - TRACK_BOTTOM
BOTTOM = ROW_Y + EDGE

STRAP_BOTTOM = UNIT_CAP - 1.5  # deep enough to land on any top plate inset
DRAIN_X = SWITCH_W / 2 - 0.145  # pull device drains sit under the plate links

# Contact the gate bars only at the enable bar, so that the plate rows can cross them on Metal1.
GATE_STRIP = 0.74

# Bottom-plate wiring of a unit half, as distances from the unit centre. Each row of the
# plate leaves the switch on Metal1 and widens under the plate for two rows of Via1. The
# bars stay outside the switch, and Metal3 to Metal5 reach only 0.9 um in, because each
# 0.3 um further in added about 0.5 fF between the two plates.
ROW_REACH = 3.3
WIDE_START = 1.2
ROW_NARROW = 0.29
ROW_WIDE = 0.7
BAR_INNER = 1.0
STACK_INNER = 0.9
BAR_Y = (-0.6, 7.2)
LINK_JOIN = 0.3  # pull device link turns into the bar's foot
SWITCH_ROWS = [SWITCH_Y + 0.15 + k * SWITCH_PITCH for k in range(SWITCH_FINGERS + 1)]


def plate_wiring(half):
    """Shapes from one plate to its switch rows, x mirrored to the a (-1) or b (1) half."""
    def turn(d1, y1, d2, y2):
        x1, x2 = sorted((half * d1, half * d2))
        return (x1, min(y1, y2), x2, max(y1, y2))

    def cut(layer, d, y):
        size = VIA[layer][0]
        return turn(d, y, d + size, y + size)

    rows = SWITCH_ROWS[0::2] if half < 0 else SWITCH_ROWS[1::2]
    low, high = BAR_Y
    size, space = VIA["Via1"]
    wiring = {"rows": rows, "row_metal": [], "via1": [], "bars": {}, "arrays": {}}

    # widen each row and put as many Via1 on it as the bar covers
    first = BAR_INNER + 0.005
    for y in rows:
        wiring["row_metal"].append([
            turn(first - 0.01, y - ROW_NARROW / 2, WIDE_START, y + ROW_NARROW / 2),
            turn(WIDE_START, y - ROW_WIDE / 2, ROW_REACH, y + ROW_WIDE / 2),
        ])
        row_cuts = []
        d = first
        while d + size <= ROW_REACH - 0.01:
            if d >= WIDE_START + 0.01:
                row_cuts += [cut("Via1", d, y - (size + space) / 2 - size / 2),
                             cut("Via1", d, y + (size + space) / 2 - size / 2)]
            else:
                row_cuts.append(cut("Via1", d, y - size / 2))
            d += size + space
        wiring["via1"].append(row_cuts)

    # bars on Metal2 to Metal5, Metal5 running into the plate's margin and over its top edge
    wiring["bars"] = {
        "Metal2": turn(BAR_INNER, low, ROW_REACH, high),
        "Metal3": turn(STACK_INNER, low, ROW_REACH, high),
        "Metal4": turn(STACK_INNER, low, ROW_REACH, high),
        "Metal5": turn(STACK_INNER, low, WIDE_START, high),
    }
    wiring["plate_top"] = turn(STACK_INNER, UNIT_CAP, ROW_REACH, high)

    # Via2 and Via3 over the whole bar, Via4 beside and above the MIM, never under it
    inner = STACK_INNER + 0.005
    outer = ROW_REACH - 0.005
    boxes = {
        "Via2": [(BAR_INNER + 0.005, low + 0.05, outer, high - 0.05, 0.29)],
        "Via3": [(inner, low + 0.05, outer, high - 0.05, 0.29)],
        "Via4": [(inner, low + 0.05, CAP_GAP, UNIT_CAP + 0.005 - space, None),
                 (inner, UNIT_CAP + 0.005, outer, high - 0.05, 0.29)],
    }
    for layer, regions in boxes.items():
        wiring["arrays"][layer] = [cut(layer, d, y) for *region, row_space in regions
                                   for d, y in cuts(layer, *region, row_space)]
    return wiring


def draw_unit(block, x0, bit):
    dummy = bit == "dummy"
    half = SWITCH_W / 2

    # place the two unit capacitors
    left_cap = x0 - CAP_CENTRE - UNIT_CAP / 2
    block.pcell("cmim", left_cap, 0, w=um(UNIT_CAP), l=um(UNIT_CAP))
    block.pcell("cmim", x0 + CAP_GAP, 0, w=um(UNIT_CAP), l=um(UNIT_CAP))

    # place the switch with its fingers across the unit
    block.pcell(
        "nmos",
        x0 + half,
        SWITCH_Y,
        rotation=90,
        w=um(SWITCH_W * SWITCH_FINGERS),
        l=um(SWITCH_L),
        ng=str(SWITCH_FINGERS),
    )

    # The trim lines cross the dummies on Metal2, so a dummy ties its rows through single
    # stacks at the row ends instead of bars.
    if dummy:
        tie_dummy_rows(block, x0)

    # wire even rows to a on the left and odd rows to b on the right
    for side in (() if dummy else (-1, 1)):
        wiring = plate_wiring(side)
        for shapes in wiring["row_metal"]:
            for x1, y1, x2, y2 in shapes:
                block.box("Metal1", x0 + x1, y1, x0 + x2, y2)
        for row_cuts in wiring["via1"]:
            for x1, y1, x2, y2 in row_cuts:
                block.box("Via1", x0 + x1, y1, x0 + x2, y2)
        for layer, (x1, y1, x2, y2) in wiring["bars"].items():
            block.box(layer, x0 + x1, y1, x0 + x2, y2)
        x1, y1, x2, y2 = wiring["plate_top"]
        block.box("Metal5", x0 + x1, y1, x0 + x2, y2)
        for layer, boxes in wiring["arrays"].items():
            for x1, y1, x2, y2 in boxes:
                block.box(layer, x0 + x1, y1, x0 + x2, y2)

    # carry the bottom plates down to the pull devices on Metal2
    low = VSS_RAIL[0] if dummy else PULL_UP_Y + 0.005
    for side, first in ((-1, SWITCH_ROWS[0]), (1, SWITCH_ROWS[1])):
        top = first + 0.145 if dummy else BAR_Y[0] + LINK_JOIN
        block.box("Metal2", x0 + side * half, low, x0 + side * (half - 0.29), top)
        if not dummy:
            foot = x0 + side * (BAR_INNER + LINK_JOIN)
            block.box("Metal2", x0 + side * (half - 0.29), BAR_Y[0], foot, BAR_Y[0] + LINK_JOIN)

    # join the gate fingers on both sides with poly bars, contacted at the enable bar
    bar_bottom = PULL_DOWN_Y + 0.405
    bar_top = SWITCH_Y + 0.34 + (SWITCH_FINGERS - 1) * SWITCH_PITCH + SWITCH_L
    strip = x0 - half - GATE_STRIP
    block.pair("GatPoly", x0, strip - 0.16, bar_bottom, x0 - half - 0.18, bar_top)
    contact = EN_BAR[0] + 0.05
    for x in (strip, strip + 0.34):
        block.pair("Cont", x0, x - 0.08, contact, x + 0.08, contact + 0.16)
    block.box("Metal1", strip - 0.13, EN_BAR[0], 2 * x0 - strip + 0.13, EN_BAR[1])
    block.via("Via1", x0, sum(EN_BAR) / 2)

    # tie substrate under the unit centre
    block.pcell("ptap1", x0 - 0.39, sum(VSS_RAIL) / 2 - 0.39, w="0.78u", l="0.78u")

    if dummy:
        # tie gate and bottom plates to vss
        block.box("Metal2", x0 - 0.15, VSS_RAIL[0], x0 + 0.15, EN_BAR[1])
        for x in (x0 - DRAIN_X, x0, x0 + DRAIN_X):
            block.via("Via1", x, sum(VSS_RAIL) / 2)
        for side in (-1, 1):
            tie_dummy_plate(block, x0 + side * CAP_CENTRE)
    elif bit == "image":
        # hold the image unit's enable low
        draw_pulls(block, x0)
        block.box("Metal2", x0 - 0.15, VSS_RAIL[0], x0 + 0.15, EN_BAR[1])
        block.via("Via1", x0, sum(VSS_RAIL) / 2)
    else:
        draw_pulls(block, x0)

        # drop the enable to its line
        line = EN_LINES[bit]
        block.box("Metal2", x0 - 0.15, line - EN_LINE_W / 2, x0 + 0.15, EN_BAR[1])
        block.via("Via2", x0, line)


def tie_dummy_rows(block, x0):
    # join each row to its plate through one stack at the row end
    half = SWITCH_W / 2
    for k, y in enumerate(SWITCH_ROWS):
        side = -1 if k % 2 == 0 else 1
        outer = x0 + side * half
        inner = outer - side * 0.29
        block.box("Metal1", outer, y - 0.145, inner, y + 0.145)
        for layer in ("Via1", "Via2", "Via3", "Via4"):
            block.via(layer, x0 + side * (half - 0.145), y)
        for layer in ("Metal2", "Metal3", "Metal4"):
            block.box(layer, outer, y - 0.25, inner, y + 0.25)
    a_rows = SWITCH_ROWS[0::2]
    b_rows = SWITCH_ROWS[1::2]
    block.box("Metal5", x0 - half - 0.2, a_rows[0] - 0.145, x0 - half + 0.29, a_rows[-1] + 0.145)
    block.box("Metal5", x0 + half + 0.2, b_rows[0] - 0.145, x0 + half - 0.29, b_rows[-1] + 0.145)


def draw_pulls(block, x0):
    # place XDA/XDB and XUA/XUB as mirror pairs, drains under the bottom-plate links
    _, down_active = mos(PULL_DOWN_W, PULL_DOWN_L)
    _, up_active = mos(PULL_UP_W, PULL_UP_L)
    down_x = x0 - DRAIN_X - (down_active - 0.15)
    up_x = x0 - DRAIN_X - (up_active - 0.15)
    params_down = dict(w=um(PULL_DOWN_W), l=um(PULL_DOWN_L), ng="1")
    params_up = dict(w=um(PULL_UP_W), l=um(PULL_UP_L), ng="1")
    block.pcell("nmos", down_x, PULL_DOWN_Y, **params_down)
    block.pcell("nmos", 2 * x0 - down_x, PULL_DOWN_Y, rotation=180, mirror=True, **params_down)
    block.pcell("pmos", up_x, PULL_UP_Y, **params_up)
    block.pcell("pmos", 2 * x0 - up_x, PULL_UP_Y, rotation=180, mirror=True, **params_up)

    # land the bottom-plate links on the drains
    for y in (PULL_DOWN_Y + 0.15, PULL_UP_Y + 0.15):
        block.pair("Metal1", x0, x0 - DRAIN_X - 0.155, y - 0.155, x0 - DRAIN_X + 0.155, y + 0.155)
        block.via("Via1", x0 - DRAIN_X, y)
        block.via("Via1", x0 + DRAIN_X, y)

    # run the sources to the rails
    block.pair("Metal1", x0, down_x + 0.07, VSS_RAIL[1], down_x + 0.23, PULL_DOWN_Y + 0.28)
    block.pair("Metal1", x0, up_x + 0.07, VDD_RAIL[1], up_x + 0.23, PULL_UP_Y + 0.02)


def draw_bias(block, x0, right):
    # place the diode and the sink in the row's first dummy, under its caps
    diode_active = 2 * 0.34 + DIODE_FINGERS * DIODE_L + (DIODE_FINGERS - 1) * 0.38
    sink_gate_offset, sink_active = mos(SINK_W, SINK_L)
    diode_x = x0 + UNIT_PITCH / 2 - 0.85 - diode_active
    sink_x = diode_x - 0.7 - sink_active
    block.pcell("pmos", diode_x, PULL_UP_Y, w=um(DIODE_W * DIODE_FINGERS), l=um(DIODE_L),
                ng=str(DIODE_FINGERS))
    block.pcell("pmos", sink_x, PULL_UP_Y, w=um(SINK_W), l=um(SINK_L), ng="1")
    block.box("NWell", sink_x - 0.31, WELL_BOTTOM, x0 + UNIT_PITCH / 2, WELL_TOP)

    # Run a poly rail from the diode's gates to the last unit. Every pull-up gate reaches
    # down onto it, so the rail needs no contacts in the units.
    block.box("GatPoly", diode_x, BIAS_RAIL[0], right, BIAS_RAIL[1])

    # join the diode's drains, one of its gates and the sink's source on a strap
    sink_source = sink_x + sink_active - 0.15
    contacts = [diode_x + 0.15 + k * (DIODE_L + 0.38) for k in range(DIODE_FINGERS + 1)]
    block.box("Metal1", sink_source - 0.08, BIAS_STRAP[0], contacts[-1] + 0.08, BIAS_STRAP[1])
    for x in [sink_source] + contacts[1::2]:
        block.box("Metal1", x - 0.08, PULL_UP_Y + 0.02, x + 0.08, BIAS_STRAP[1])
    gate = contacts[0] + 0.19
    block.box("GatPoly", gate, PULL_UP_Y + 0.3, gate + DIODE_L, BIAS_STRAP[1] + 0.07)
    block.box("Cont", gate + 0.17, BIAS_STRAP[0], gate + 0.33, BIAS_STRAP[1])

    # take the diode's sources to vdd, and the sink's drain and gate to vss
    for x in contacts[0::2]:
        block.box("Metal1", x - 0.08, VDD_RAIL[1], x + 0.08, PULL_UP_Y + 0.02)
    block.box("Metal1", sink_x + 0.07, PULL_UP_Y + 0.02, sink_x + 0.23, VSS_RAIL[0])
    sink_gate = sink_x + sink_gate_offset + 0.5
    block.box("GatPoly", sink_gate - 0.15, PULL_UP_Y + 0.3, sink_gate + 0.15,
              BIAS_STRAP[1] + 0.07)
    block.box("Cont", sink_gate - 0.08, BIAS_STRAP[0], sink_gate + 0.08, BIAS_STRAP[1])
    block.box("Metal1", sink_gate - 0.13, BIAS_STRAP[0] - 0.05, sink_gate + 0.13, VSS_RAIL[0])


def tie_dummy_plate(block, centre):
    # short the dummy top plate to its bottom plate beside the MIM
    top = UNIT_CAP + 2.5
    half = DUMMY_TIE_W / 2
    block.box("TopMetal1", centre - half, STRAP_BOTTOM, centre + half, top)
    block.box("Metal5", centre - half, UNIT_CAP, centre + half, top)
    block.fill("TopVia1", centre - half + 0.42, UNIT_CAP + 0.7, centre + half - 0.42, top - 0.42)


def row_y(side, y):
    # unit y in the top (side 1) or bottom (side -1) row to block y
    return -side * (ROW_Y + y)


def strap_span(net, side):
    # from the cap edge to the end of a strap, near track covered whole, far track short
    track = TRACK_P if net == "tankp" else TRACK_N
    cap_edge = row_y(side, UNIT_CAP + PLATE_MARGIN)
    if (side > 0) == (net == "tankp"):
        end = track[0] if side > 0 else track[1]
    else:
        end = track[0] + FAR_SHORT if side > 0 else track[1] - FAR_SHORT
    return cap_edge, end


def via_band(net, sides):
    # part of the own track that the straps of a column cover
    track = TRACK_P if net == "tankp" else TRACK_N
    ends = [y for side in sides for y in strap_span(net, side)]
    return max(track[0], min(ends)), min(track[1], max(ends))


def draw_straps(block, columns):
    # run each top plate strap from its cap over the trunk to its own track
    for x, (net, sides) in sorted(columns.items()):
        for side in sides:
            cap_edge, end = strap_span(net, side)
            block.box("TopMetal1", x - NARROW_STRAP_W / 2, row_y(side, STRAP_BOTTOM),
                      x + NARROW_STRAP_W / 2, cap_edge)
            block.box("TopMetal1", x - STRAP_W / 2, cap_edge, x + STRAP_W / 2, end)
        low, high = via_band(net, sides)
        block.fill("TopVia2", x - STRAP_W / 2 + 0.5, low + 0.5, x + STRAP_W / 2 - 0.5, high - 0.5)


CENTRE_Y = (TRACK_P[1] + FAR_SHORT + 0.5, TRACK_P[1] + FAR_SHORT + 0.5 + CENTRE_CAP[1])


def bridge(inner_column):
    # tankp bridge under the tankn pad, kept 1.7 um clear of the first tankn strap on the left
    left = -inner_column + STRAP_W / 2 + 1.7
    return left, inner_column + STRAP_W / 2, TRACK_P[0], TRACK_P[1] - FAR_SHORT


def draw_centring(block, side, inner_column):
    # XCF1 in the top row, XCF2 its image through the port
    block.trans = pya.DCplxTrans(1.0, 0 if side > 0 else 180, False, 0, 0)
    width, length = CENTRE_CAP
    bottom, top = CENTRE_Y
    block.pcell("cmim", CENTRE_X, bottom, w=um(width), l=um(length))

    # drop the top plate straight onto the tankp pad above it
    block.fill("TopVia2", PAD_P[0] + 0.5, bottom + 1.0, PAD_P[1] - 0.5, top - 1.0)

    # bring the bottom plate out beside the MIM and up to the tankn pad
    right = CENTRE_X + width
    block.box("Metal5", right, bottom - PLATE_MARGIN, CENTRE_TAB[1] + 0.1, top + PLATE_MARGIN)
    block.box("TopMetal1", CENTRE_TAB[0], bottom, CENTRE_TAB[1], top)
    block.fill("TopVia1", CENTRE_TAB[0] + 0.42, bottom + 0.42, CENTRE_TAB[1] - 0.42, top - 0.42)
    block.fill("TopVia2", PAD_N[0] + 1.4, bottom + 1.0, PAD_N[1] - 0.5, top - 1.0)

    # bridge tankp under the tankn pad, from the tankp pad to the first tankp strap on the right
    left, right, low, high = bridge(inner_column)
    block.box("TopMetal1", left, low, right, high)
    block.fill("TopVia2", left + 0.5, low + 0.5, PAD_P[1] - 0.5, high - 0.5)
    block.trans = pya.DCplxTrans()
    return top


def draw_buffer(block, x0, bit):
    # two inverters, NMOS below and PMOS above, gates joined in poly
    y0 = BUFFER_Y
    second = 1.8
    p_row = max(BUFFER_N1_W, BUFFER_N2_W) + 0.9
    stages = ((0.0, BUFFER_N1_W, BUFFER_P1_W), (second, BUFFER_N2_W, BUFFER_P2_W))
    vdd_rail = (y0 + p_row + max(BUFFER_P1_W, BUFFER_P2_W) + 0.4, 0.5)
    vss_rail = (y0 - 1.0, 0.5)
    for x, n_width, p_width in stages:
        block.pcell("nmos", x0 + x, y0, w=um(n_width), l=um(BUFFER_L), ng="1")
        block.pcell("pmos", x0 + x, y0 + p_row, w=um(p_width), l=um(BUFFER_L), ng="1")
        block.box("GatPoly", x0 + x + 0.34, y0 + n_width, x0 + x + 0.47, y0 + p_row)
        block.box("GatPoly", x0 + x - 0.3, y0 + p_row - 0.73, x0 + x + 0.47, y0 + p_row - 0.43)
        block.box("Cont", x0 + x - 0.23, y0 + p_row - 0.66, x0 + x - 0.07, y0 + p_row - 0.5)
        block.box("Metal1", x0 + x + 0.58, y0, x0 + x + 0.74, y0 + p_row + p_width)
        block.box("Metal1", x0 + x + 0.07, vss_rail[0] + vss_rail[1], x0 + x + 0.23, y0 + n_width)
        block.box("Metal1", x0 + x + 0.07, y0 + p_row, x0 + x + 0.23, vdd_rail[0])

    # connect the input pad to a trim pin at the bottom edge
    pad = y0 + p_row - 0.58
    block.box("Metal1", x0 - 0.62, pad - 0.145, x0 - 0.02, pad + 0.145)
    block.via("Via1", x0 - 0.475, pad)
    block.box("Metal2", x0 - 0.62, BOTTOM, x0 - 0.33, pad + 0.145)
    block.pin("Metal2", f"trim{bit}", x0 - 0.62, BOTTOM, x0 - 0.33, BOTTOM + 0.5)

    # join the first drain to the second gate pad
    block.box("Metal1", x0 + 0.58, pad - 0.13, x0 + second - 0.02, pad + 0.13)

    # take the output to its enable line in both rows
    out_x = x0 + second + 0.66
    out_y = y0 + p_row + BUFFER_P2_W / 2
    block.box("Metal1", out_x - 0.145, out_y - 0.145, out_x + 0.145, out_y + 0.145)
    block.via("Via1", out_x, out_y)
    lines = [row_y(side, EN_LINES[bit]) for side in (-1, 1)]
    block.box("Metal2", out_x - 0.145, lines[0] - EN_LINE_W / 2, out_x + 0.145,
              lines[1] + EN_LINE_W / 2)
    for line in lines:
        block.via("Via2", out_x, line)

    # tie the well and the substrate beside the inverters
    tie_x = x0 + second + 1.7
    p_top = y0 + p_row + max(BUFFER_P1_W, BUFFER_P2_W)
    tap_y = (y0 + p_row + p_top) / 2 - 0.5
    block.pcell("ntap1", tie_x, tap_y, w="1u", l="1u")
    block.box("Metal1", tie_x + 0.08, tap_y + 0.97, tie_x + 0.92, vdd_rail[0])
    block.pcell("ptap1", tie_x, vss_rail[0] + 0.25 - 0.39, w="0.78u", l="0.78u")

    # keep the well under 3 um tall, so the deck generates no buried layer in it
    block.box("NWell", x0 - 0.31, y0 + p_row - 0.31, tie_x + 1.24, p_top + 0.31)
    return vss_rail, vdd_rail


def row_units(row):
    count = len(row)
    return [((index - (count - 1) / 2) * UNIT_PITCH, bit) for index, bit in enumerate(row)]


def strap_columns():
    # top plate straps by x: tankp on the left cap and tankn on the right cap of every unit
    columns = {}
    for side, row in ((1, TOP_ROW), (-1, BOTTOM_ROW)):
        for x0, bit in row_units(row):
            if bit in ("dummy", "centre"):
                continue
            for x, net in ((x0 - CAP_CENTRE, "tankp"), (x0 + CAP_CENTRE, "tankn")):
                columns.setdefault(round(x, 3), (net, []))[1].append(side)
    return columns


def draw(layout):
    block = Block(layout)
    columns = strap_columns()

    # place the units of both rows, and each row's bias generator in its first dummy
    for side, row in ((1, TOP_ROW), (-1, BOTTOM_ROW)):
        block.trans = pya.DCplxTrans(1.0, 0, side > 0, 0, row_y(side, 0))
        for x0, bit in row_units(row):
            if bit != "centre":
                draw_unit(block, x0, bit)
        units = [x0 for x0, bit in row_units(row) if bit not in ("dummy", "centre")]
        draw_bias(block, row_units(row)[0][0], units[-1] + 2.3)
    block.trans = pya.DCplxTrans()
    draw_straps(block, columns)

    # place the centring capacitors and the bridges beside the port
    inner = min(x for x in columns if x > 0)
    top = draw_centring(block, 1, inner)
    draw_centring(block, -1, inner)

    # run the trunk and the port pads on TopMetal2
    end = max(columns) + STRAP_W / 2
    block.box("TopMetal2", -end, TRACK_P[0], PAD_P[1], TRACK_P[1])
    block.box("TopMetal2", PAD_N[1] + PAD_SPACE, TRACK_P[0], end, TRACK_P[1])
    block.box("TopMetal2", PAD_N[0], TRACK_N[0], end, TRACK_N[1])
    block.box("TopMetal2", -end, TRACK_N[0], PAD_P[0] - PAD_SPACE, TRACK_N[1])
    block.box("TopMetal2", PAD_P[0], -top, PAD_P[1], top)
    block.box("TopMetal2", PAD_N[0], -top, PAD_N[1], top)
    block.pin("TopMetal2", "tankp", PAD_P[0], -1.0, PAD_P[1], 1.0)
    block.pin("TopMetal2", "tankn", PAD_N[0], -1.0, PAD_N[1], 1.0)

    # run the supply rails, the well and the enable lines along both rows
    units = [x0 for x0, bit in row_units(TOP_ROW) if bit not in ("dummy", "centre")]
    well_end = units[-1] + UNIT_PITCH / 2 + 1.0
    line_end = max(BUFFER_X.values()) + 3.0
    for side in (-1, 1):
        block.box("Metal1", -VSS_STRAP_X - 0.5, row_y(side, VSS_RAIL[0]), VSS_STRAP_X + 0.5,
                  row_y(side, VSS_RAIL[1]))
        block.box("Metal1", -VDD_STRAP_X - 0.5, row_y(side, VDD_RAIL[0]), VDD_STRAP_X + 0.5,
                  row_y(side, VDD_RAIL[1]))
        block.box("NWell", -well_end, row_y(side, WELL_BOTTOM), well_end, row_y(side, WELL_TOP))
        for line in EN_LINES.values():
            block.box("Metal3", -line_end, row_y(side, line - EN_LINE_W / 2), line_end,
                      row_y(side, line + EN_LINE_W / 2))

    # tie the wells between units
    for side, row in ((1, TOP_ROW), (-1, BOTTOM_ROW)):
        active = [x0 for x0, bit in row_units(row) if bit not in ("dummy", "centre")]
        boundaries = sorted({round(x0 + step * UNIT_PITCH / 2, 3)
                             for x0 in active for step in (-1, 1)})
        # Keep the taps small, so that they stay clear of the poly bias rail.
        for boundary in boundaries:
            tap_y = row_y(side, sum(VDD_RAIL) / 2) - 0.39
            block.pcell("ntap1", boundary - 0.39, tap_y, w="0.78u", l="0.78u")

    # place the trim buffers between the rows at their ends
    for bit, x0 in BUFFER_X.items():
        vss_rail, vdd_rail = draw_buffer(block, x0, bit)
    for rail in (vss_rail, vdd_rail):
        strap_x = VSS_STRAP_X if rail is vss_rail else VDD_STRAP_X
        block.box("Metal1", -strap_x - 0.5, rail[0], strap_x + 0.5, rail[0] + rail[1])

    # strap the supplies at both ends and down to the bottom edge
    for side in (-1, 1):
        for x, rails in (
            (side * VSS_STRAP_X, [(row_y(s, VSS_RAIL[0]), row_y(s, VSS_RAIL[1])) for s in (-1, 1)]
             + [(vss_rail[0], vss_rail[0] + vss_rail[1])]),
            (side * VDD_STRAP_X, [(row_y(s, VDD_RAIL[0]), row_y(s, VDD_RAIL[1])) for s in (-1, 1)]
             + [(vdd_rail[0], vdd_rail[0] + vdd_rail[1])]),
        ):
            block.box("Metal2", x - 0.5, BOTTOM, x + 0.5, max(max(rail) for rail in rails))
            for rail in rails:
                low, high = sorted(rail)
                block.fill("Via1", x - 0.45, low + 0.05, x + 0.45, high - 0.05)
    block.pin("Metal2", "vss", -VSS_STRAP_X - 0.5, BOTTOM, -VSS_STRAP_X + 0.5, BOTTOM + 0.5)
    block.pin("Metal2", "vdd", -VDD_STRAP_X - 0.5, BOTTOM, -VDD_STRAP_X + 0.5, BOTTOM + 0.5)
    return block.top


def unit_names():
    # name the units of each bit by letter, top row first, left to right
    names, counts = {}, {}
    for side, row in ((1, TOP_ROW), (-1, BOTTOM_ROW)):
        for x0, bit in row_units(row):
            if bit in ("dummy", "centre"):
                continue
            if bit == "image":
                names[(round(x0, 3), side)] = ("image unit", "vss")
                continue
            letter = "ABCDEFGH"[counts.get(bit, 0)]
            counts[bit] = counts.get(bit, 0) + 1
            names[(round(x0, 3), side)] = (f"bit{1 << bit} unit {letter}", f"en{bit}")
    return names


def mim_ff(width, length):
    # typical MIM capacitance of the kit's model, area and edge terms
    return 1.5 * width * length + 0.04 * 2 * (width + length)


# Each plate carries the tank current of its MIM when the unit is on. A centring capacitor
# sits across the pair, so it carries the current of twice its capacitance at each side's swing.
UNIT_FF = mim_ff(UNIT_CAP, UNIT_CAP)
CENTRE_FF = 2 * mim_ff(*CENTRE_CAP)


def unit_point(x0, side, x, y):
    return (round(x0 + x, 4), round(row_y(side, y), 4))


def unit_window(x0, side, x1, y1, x2, y2):
    (a, b), (c, d) = unit_point(x0, side, x1, y1), unit_point(x0, side, x2, y2)
    return (min(a, c), min(b, d), max(a, c), max(b, d))


def bands(boxes, rows):
    # group cuts by the nearest switch row and frame each group
    groups = [[] for _ in rows]
    for box in boxes:
        centre = (box[1] + box[3]) / 2
        nearest = min(range(len(rows)), key=lambda index: abs(rows[index] - centre))
        groups[nearest].append(box)
    return [None if not group else
            (min(b[0] for b in group) - 0.01, min(b[1] for b in group) - 0.01,
             max(b[2] for b in group) + 0.01, max(b[3] for b in group) + 0.01)
            for group in groups]


def plate_network(x0, side, half, name, enable):
    """One unit plate from its MIM to its switch rows."""
    wiring = plate_wiring(half)
    rows = wiring["rows"]
    legs = []

    def point(x, y):
        return unit_point(x0, side, x, y)

    def window(box):
        return unit_window(x0, side, *box)

    # Metal5 from the MIM's edge across the margin to the Via4 column
    via4 = [box for box in wiring["arrays"]["Via4"] if abs(box[0]) < CAP_GAP]
    column = (min(min(abs(b[0]), abs(b[2])) for b in via4) + CAP_GAP) / 2
    legs.append(("strip", "plate", "metal5", "Metal5", point(half * CAP_GAP, UNIT_CAP / 2),
                 point(half * column, UNIT_CAP / 2)))

    # via bands down to each row, joined along the bars
    levels = (("Via4", "metal5", "metal4"), ("Via3", "metal4", "metal3"),
              ("Via2", "metal3", "metal2"))
    for layer, upper, lower in levels:
        for index, frame in enumerate(bands(wiring["arrays"][layer], rows)):
            if frame is not None:
                upper_node = upper if upper == "metal5" else f"{upper} {index}"
                legs.append(("via", upper_node, f"{lower} {index}", layer, window(frame)))
    for layer in ("Metal2", "Metal3", "Metal4"):
        x1, _, x2, _ = wiring["bars"][layer]
        middle = (x1 + x2) / 2
        for index in range(len(rows) - 1):
            legs.append(("strip", f"{layer.lower()} {index}", f"{layer.lower()} {index + 1}",
                         layer, point(middle, rows[index]), point(middle, rows[index + 1])))

    # Via1 onto each row, then along the row into the switch
    # The row feeds the channel evenly across the switch, which counts as a third of the way in.
    tap = half * (SWITCH_W / 2 - SWITCH_W / 3)
    for index, (y, row_cuts) in enumerate(zip(rows, wiring["via1"])):
        frame = (min(b[0] for b in row_cuts) - 0.01, min(b[1] for b in row_cuts) - 0.01,
                 max(b[2] for b in row_cuts) + 0.01, max(b[3] for b in row_cuts) + 0.01)
        legs.append(("via", f"metal2 {index}", f"metal1 {index}", "Via1", window(frame)))
        start = (frame[0] + frame[2]) / 2
        legs.append(("strip", f"metal1 {index}", f"row {index}", "Metal1", point(start, y),
                     point(tap, y)))

    # The pull devices' drain link carries only the plate's bias current.
    link = (half * SWITCH_W / 2, PULL_UP_Y + 0.005, half * (SWITCH_W / 2 - 0.29), BAR_Y[0])
    foot = (half * (SWITCH_W / 2 - 0.29), BAR_Y[0], half * BAR_INNER, BAR_Y[0] + LINK_JOIN)
    stubs = [("Metal2", window(link)), ("Metal2", window(foot))]
    for y in (PULL_DOWN_Y + 0.15, PULL_UP_Y + 0.15):
        drain = (half * DRAIN_X - 0.155, y - 0.155, half * DRAIN_X + 0.155, y + 0.155)
        stubs += [("Via1", window(drain)), ("Metal1", window(drain))]

    sources = {f"row {index}": f"row {index}" for index in range(len(rows))}
    tank = "tankp" if half < 0 else "tankn"
    switch = f"@switch:{enable}"
    return {
        "net": f"{name} plate {'a' if half < 0 else 'b'}",
        "port": "plate",
        "legs": legs,
        "sources": sources,
        "stubs": stubs,
        "c_ff": {source: UNIT_FF / len(rows) for source in sources},
        "branches": [{
            "name": f"{name} plate {'a' if half < 0 else 'b'}",
            "sources": list(sources),
            "element": {"model": "cap_cmim", "nets": [tank, switch], "at": switch},
            "merged": True,
        }],
    }


def tank_branches(net, names, sources):
    # top plates by enable, each unit its own value, and the centring capacitors
    branches = []
    for enable in sorted({enable for _, enable in names.values()}):
        group = [name for name, own in names.values() if own == enable]
        branches.append({
            "name": f"{net} top plates on {enable}",
            "sources": group,
            "element": {"model": "cap_cmim", "nets": [net, f"@switch:{enable}"], "at": net},
            "merged": False,
        })
    branches.append({
        "name": f"{net} centring capacitors",
        "sources": [name for name in sources if name.startswith("centring")],
        "element": {"model": "cap_cmim", "nets": ["tankp", "tankn"], "at": net},
        "merged": False,
    })
    return branches


def tank_paths():
    columns = strap_columns()
    names = unit_names()
    inner = min(x for x in columns if x > 0)
    left, right, low, high = bridge(inner)
    networks = []
    for net, sign in (("tankp", 1), ("tankn", -1)):
        track = TRACK_P if net == "tankp" else TRACK_N
        pad = PAD_P if net == "tankp" else PAD_N
        pad_x = sum(pad) / 2
        track_y = sum(track) / 2
        legs, sources = [], {}

        # drop from the trunk through the pad to the label
        legs.append(("strip", "pad", "port", "TopMetal2", (pad_x, track_y), (pad_x, 0.0)))

        # join each column's straps to its vias and its vias to the trunk
        own = sorted((x, sides) for x, (name, sides) in columns.items() if name == net)
        for x, sides in own:
            low_via, high_via = via_band(net, sides)
            via_y = (low_via + high_via) / 2
            legs.append(("via", f"strap {x:g}", f"trunk {x:g}", "TopVia2",
                         (x - STRAP_W / 2, low_via, x + STRAP_W / 2, high_via)))
            for side in sides:
                source = f"plate {x:g} {'top' if side > 0 else 'bottom'}"
                legs.append(("strip", source, f"strap {x:g}", "TopMetal1",
                             (x, row_y(side, STRAP_BOTTOM)), (x, via_y)))
                x0 = x + CAP_CENTRE if net == "tankp" else x - CAP_CENTRE
                sources[names[(round(x0, 3), side)][0]] = source

        # run the trunk out from the pad on the side that it reaches directly
        direct = sorted((x for x, _ in own if sign * x < 0), key=abs)
        previous = "pad"
        previous_x = pad_x
        for x in direct:
            legs.append(("strip", previous, f"trunk {x:g}", "TopMetal2", (previous_x, track_y),
                         (x, track_y)))
            previous, previous_x = f"trunk {x:g}", x

        # cross under the other pad on the bridge, then run the trunk out on the far side
        bridged = sorted((x for x, _ in own if sign * x > 0), key=abs)
        first = bridged[0]
        first_y = sum(via_band(net, columns[first][1])) / 2
        bridge_x = sign * (left + PAD_P[1]) / 2
        legs.append(("strip", f"strap {first:g}", "bridge", "TopMetal1", (first, first_y),
                     (bridge_x, first_y)))
        box = (left, low, pad[1], high) if net == "tankp" else (pad[0], -high, -left, -low)
        legs.append(("via", "bridge", "pad", "TopVia2", box))
        for outer, inner_x in zip(bridged[1:], bridged):
            legs.append(("strip", f"trunk {inner_x:g}", f"trunk {outer:g}", "TopMetal2",
                         (inner_x, track_y), (outer, track_y)))

        # take each centring capacitor straight to the pad above or below it
        bottom, top = CENTRE_Y
        for name, rotation in (("XCF1", 1), ("XCF2", -1)):
            y1, y2 = sorted((rotation * bottom, rotation * top))
            centre_y = (y1 + y2) / 2
            plate = rotation * sign > 0
            node = f"{name} {'top' if plate else 'bottom'} plate"
            if plate:
                legs.append(("via", node, f"{name} pad", "TopVia2", (pad[0], y1, pad[1], y2)))
            else:
                tab = sorted((rotation * CENTRE_TAB[0], rotation * CENTRE_TAB[1]))
                plate_x = rotation * (CENTRE_X + CENTRE_CAP[0] / 2)
                legs.append(("strip", node, f"{name} plate edge", "Metal5", (plate_x, centre_y),
                             (sum(tab) / 2, centre_y)))
                legs.append(("via", f"{name} plate edge", f"{name} tab", "TopVia1",
                             (tab[0], y1, tab[1], y2)))
                legs.append(("via", f"{name} tab", f"{name} pad", "TopVia2",
                             (pad[0], y1, pad[1], y2)))
            legs.append(("strip", f"{name} pad", "port", "TopMetal2", (pad_x, centre_y),
                         (pad_x, 0.0)))
            sources[f"centring capacitor {name}"] = node

        c_ff = {name: CENTRE_FF if name.startswith("centring") else UNIT_FF for name in sources}
        networks.append({"net": net, "port": "port", "legs": legs, "sources": sources,
                         "stubs": [], "c_ff": c_ff,
                         "branches": tank_branches(net, names, sources)})

    # every unit plate to its switch rows
    for (x0, side), (name, enable) in sorted(names.items()):
        for half in (-1, 1):
            networks.append(plate_network(x0, side, half, name, enable))
    return networks
