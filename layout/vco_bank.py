# vco_bank layout

from sg13 import box, device, label, place, um

# sizes set by spice/vco_bank.spice
UNIT_CAP = 5.91  # XCP, XCN w = l
CENTRE_CAP = 8.5  # XCF1, XCF2 w = l
SWITCH_W = 2.0  # XSW, per finger
SWITCH_L = 0.13
SWITCH_FINGERS = 13
PULL_DOWN_W = 0.15  # XDA, XDB
PULL_DOWN_L = 1.0
PULL_UP_W = 0.15  # XUA, XUB
PULL_UP_L = 2.0
BUFFER_L = 0.13
BUFFER_N1_W = 0.5
BUFFER_P1_W = 1.0
BUFFER_N2_W = 1.0
BUFFER_P2_W = 2.0

# unit order about the centre, dummies at both ends
ROW = ("dummy", 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3, "dummy")
UNIT_PITCH = 18.0

# Metal5 margin of the cap_cmim PCell around its MIM
PLATE_MARGIN = 0.6

# tank tracks on TopMetal2, kept at 4.8 um to stay clear of the 5 um wide-line space
TRACK_W = 4.8
TRACK_GAP = 2.2
STRAP_W = 3.9
NARROW_STRAP_W = 2.0

# rows below the caps (unit y = 0 at the bottom of the unit MIM)
EN_BAR = (-0.61, -0.4)
PULL_DOWN_Y = -1.1
VSS_RAIL = (-1.9, -1.4)
WELL_TOP = -2.3
PULL_UP_Y = -2.91
VDD_RAIL = (-3.9, -3.4)
WELL_BOTTOM = -4.5
EN_LINES = {3: -5.1, 2: -5.9, 1: -6.7, 0: -7.5}
EN_LINE_W = 0.4

# trim buffers
BUFFER_Y = -13.2
BUFFER_CENTRES = {3: -12.0, 2: -4.0, 1: 4.0, 0: 12.0}
VSS_STRAP_X = 25.0
VDD_STRAP_X = 29.0
BOTTOM = -14.4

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

    def box(self, layer, x1, y1, x2, y2):
        box(self.top, layer, x1, y1, x2, y2)

    def pair(self, layer, centre, x1, y1, x2, y2):
        # draw a box and its mirror image about x = centre
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, 2 * centre - x1, y1, 2 * centre - x2, y2)

    def fill(self, layer, x1, y1, x2, y2):
        size, space = VIA[layer]
        pitch = size + space
        columns = int((x2 - x1 + space) / pitch + 1e-6)
        rows = int((y2 - y1 + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x1}, {y1}; {x2}, {y2})")
        left = snap(x1 + (x2 - x1 - columns * pitch + space) / 2)
        bottom = snap(y1 + (y2 - y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, layer, x, y):
        size = VIA[layer][0] / 2
        self.box(layer, x - size, y - size, x + size, y + size)

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = device(self.layout, name, **params)
        place(self.top, self.pcells[key], x, y, rotation, mirror)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(layer + ".pin", x1, y1, x2, y2)
        label(self.top, layer + ".pin", name, (x1 + x2) / 2, (y1 + y2) / 2)


def snap(value):
    return round(value * 200) / 200


def mos(width, length):
    # gate offset and active length of a one-finger PCell
    spacing = 0.14 if width < 0.3 else 0.11
    gate = 0.23 + spacing
    active = 2 * gate + length
    return gate, active


# unit geometry
CAP_GAP = SWITCH_W / 2 + PLATE_MARGIN
SWITCH_PITCH = 0.16 + 2 * 0.11 + SWITCH_L
SWITCH_LENGTH = 0.14 + 0.16 * (SWITCH_FINGERS + 1) + (0.22 + SWITCH_L) * SWITCH_FINGERS

# Align the switch with the bottom of the MIMs. A switch taller than the MIMs then grows
# upwards between the plate margins, and the rows below the caps keep their places.
SWITCH_Y = 0.0

# tank tracks, raised only when the switch comes within 1 um of them
TRACK_BOTTOM = max(UNIT_CAP + 3.09, snap(SWITCH_Y + SWITCH_LENGTH + 1.0))
TRACK_A = (TRACK_BOTTOM, TRACK_BOTTOM + TRACK_W)
TRACK_B = (TRACK_A[1] + TRACK_GAP, TRACK_A[1] + TRACK_GAP + TRACK_W)
TOP = TRACK_B[1]

STRAP_BOTTOM = UNIT_CAP - 1.5  # deep enough to land on any top plate inset
DRAIN_X = SWITCH_W / 2 - 0.145  # pull device drains sit under the via stacks

# Set the gate strips 0.6 um clear of the row ends. At the minimum space they added
# about 0.3 fF to each bottom-plate net.
GATE_STRIP = 0.74


def draw_unit(block, x0, bit):
    dummy = bit == "dummy"
    half = SWITCH_W / 2

    # place the two unit capacitors
    left_cap = x0 - CAP_GAP - UNIT_CAP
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

    # tie even rows to a on the left and odd rows to b on the right
    rows = [SWITCH_Y + 0.15 + k * SWITCH_PITCH for k in range(SWITCH_FINGERS + 1)]
    for k, y in enumerate(rows):
        side = -1 if k % 2 == 0 else 1
        outer = x0 + side * half
        inner = outer - side * 0.29
        block.box("Metal1", outer, y - 0.145, inner, y + 0.145)
        for layer in ("Via1", "Via2", "Via3", "Via4"):
            block.via(layer, x0 + side * (half - 0.145), y)

        # land the stack on small pads, to keep the bottom-plate nets small
        for layer in ("Metal2", "Metal3", "Metal4"):
            block.box(layer, outer, y - 0.25, inner, y + 0.25)
    a_rows = rows[0::2]
    b_rows = rows[1::2]
    block.box("Metal5", x0 - half - 0.2, a_rows[0] - 0.145, x0 - half + 0.29, a_rows[-1] + 0.145)
    block.box("Metal5", x0 + half + 0.2, b_rows[0] - 0.145, x0 + half - 0.29, b_rows[-1] + 0.145)

    # carry the bottom plates down to the pull devices on Metal2
    # Metal5 joins the rows, so Metal2 stops at the lowest row of each net.
    low = VSS_RAIL[0] if dummy else PULL_UP_Y + 0.005
    block.box("Metal2", x0 - half, low, x0 - half + 0.29, a_rows[0] + 0.145)
    block.box("Metal2", x0 + half, low, x0 + half - 0.29, b_rows[0] + 0.145)

    # join the gate fingers on both sides with poly bars
    bar_bottom = PULL_DOWN_Y + 0.405
    bar_top = SWITCH_Y + 0.34 + (SWITCH_FINGERS - 1) * SWITCH_PITCH + SWITCH_L
    strip = x0 - half - GATE_STRIP
    block.pair("GatPoly", x0, strip - 0.16, bar_bottom, x0 - half - 0.18, bar_top)
    contact = EN_BAR[0] + 0.05
    while contact + 0.16 <= bar_top - 0.07:
        block.pair("Cont", x0, strip - 0.08, contact, strip + 0.08, contact + 0.16)
        last = contact
        contact += 0.34
    block.pair("Metal1", x0, strip - 0.13, EN_BAR[0], strip + 0.13, last + 0.21)
    block.box("Metal1", strip - 0.13, EN_BAR[0], 2 * x0 - strip + 0.13, EN_BAR[1])
    block.via("Via1", x0, sum(EN_BAR) / 2)

    # tie substrate under the unit centre
    block.pcell("ptap1", x0 - 0.39, sum(VSS_RAIL) / 2 - 0.39, w="0.78u", l="0.78u")

    if dummy:
        # tie gate and bottom plates to vss
        block.box("Metal2", x0 - 0.15, VSS_RAIL[0], x0 + 0.15, EN_BAR[1])
        for x in (x0 - DRAIN_X, x0, x0 + DRAIN_X):
            block.via("Via1", x, sum(VSS_RAIL) / 2)
    else:
        draw_pulls(block, x0)

        # drop the enable to its line
        line = EN_LINES[bit]
        block.box("Metal2", x0 - 0.15, line - EN_LINE_W / 2, x0 + 0.15, EN_BAR[1])
        block.via("Via2", x0, line)

    # strap the top plates to the tank tracks, which swap over at the row centre
    left_centre = left_cap + UNIT_CAP / 2
    right_centre = x0 + CAP_GAP + UNIT_CAP / 2
    if dummy:
        for centre in (left_centre, right_centre):
            tie_dummy_plate(block, centre)
        return
    crossing = x0 == 0
    p_track = TRACK_B if left_centre < 0 else TRACK_A
    n_track = TRACK_A if right_centre < 0 or crossing else TRACK_B
    strap(block, left_centre, STRAP_BOTTOM, p_track, vias=not crossing)
    strap(block, right_centre, STRAP_BOTTOM, n_track)


def draw_pulls(block, x0):
    # place XDA/XDB and XUA/XUB as mirror pairs, drains under the bottom-plate links
    down_gate, down_active = mos(PULL_DOWN_W, PULL_DOWN_L)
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

    # link the pull-down and pull-up gates in poly
    gate_end = down_x + down_gate + PULL_DOWN_L
    block.pair(
        "GatPoly", x0, gate_end - 0.63, PULL_UP_Y + 0.405, gate_end - 0.33, PULL_DOWN_Y - 0.105
    )


def strap(block, centre, bottom, track, width=NARROW_STRAP_W, vias=True):
    # keep the strap narrow below its track, to cut the overlap with the other track
    block.box("TopMetal1", centre - width / 2, bottom, centre + width / 2, track[0])
    if not vias:
        return
    block.box("TopMetal1", centre - STRAP_W / 2, track[0], centre + STRAP_W / 2, track[1])
    block.fill(
        "TopVia2",
        centre - STRAP_W / 2 + 0.5,
        track[0] + 0.5,
        centre + STRAP_W / 2 - 0.5,
        track[1] - 0.5,
    )


def tie_dummy_plate(block, centre):
    # short the dummy top plate to its bottom plate beside the MIM
    top = UNIT_CAP + 2.5
    block.box("TopMetal1", centre - STRAP_W / 2, STRAP_BOTTOM, centre + STRAP_W / 2, top)
    block.box("Metal5", centre - STRAP_W / 2, UNIT_CAP, centre + STRAP_W / 2, top)
    block.fill(
        "TopVia1",
        centre - STRAP_W / 2 + 0.42,
        UNIT_CAP + 0.7,
        centre + STRAP_W / 2 - 0.42,
        top - 0.42,
    )


def draw_centring(block, side, row_end):
    # XCF2 on the right (tankn top, tankp bottom), XCF1 mirrored on the left
    gap = 2.0
    inner = row_end + gap + PLATE_MARGIN
    bottom = UNIT_CAP - CENTRE_CAP
    mim_left = inner if side > 0 else -inner - CENTRE_CAP
    block.pcell("cmim", mim_left, bottom, w=um(CENTRE_CAP), l=um(CENTRE_CAP))
    centre = side * (inner + CENTRE_CAP / 2)

    # strap the top plate to the outer end of the top track
    strap(block, centre, STRAP_BOTTOM, TRACK_B, width=STRAP_W)

    # bring the bottom plate out beside the MIM and up to TopMetal1
    outer = inner + CENTRE_CAP
    tab = (outer + 1.75, outer + 1.75 + STRAP_W)
    x1, x2 = side * (outer + PLATE_MARGIN - 0.1), side * (tab[1] + 0.1)
    block.box("Metal5", x1, bottom - PLATE_MARGIN, x2, UNIT_CAP + PLATE_MARGIN)
    tab_centre = side * (tab[0] + STRAP_W / 2)
    block.fill(
        "TopVia1",
        tab_centre - STRAP_W / 2 + 0.42,
        bottom + 0.42,
        tab_centre + STRAP_W / 2 - 0.42,
        UNIT_CAP + PLATE_MARGIN - 0.1,
    )
    strap(block, tab_centre, bottom, TRACK_A, width=STRAP_W)
    return tab[1] + 0.1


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

    # take the output up to its enable line
    out_x = x0 + second + 0.66
    out_y = y0 + p_row + BUFFER_P2_W / 2
    block.box("Metal1", out_x - 0.145, out_y - 0.145, out_x + 0.145, out_y + 0.145)
    block.via("Via1", out_x, out_y)
    line = EN_LINES[bit]
    block.box("Metal2", out_x - 0.145, out_y - 0.145, out_x + 0.145, line + EN_LINE_W / 2)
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


def draw(layout):
    block = Block(layout)
    count = len(ROW)
    centres = [(index - (count - 1) / 2) * UNIT_PITCH for index in range(count)]

    # place the units
    for x0, bit in zip(centres, ROW):
        draw_unit(block, x0, bit)

    # place the centring capacitors at the row ends
    row_end = centres[-1] + CAP_GAP + UNIT_CAP + PLATE_MARGIN
    edge = draw_centring(block, 1, row_end)
    draw_centring(block, -1, row_end)

    # run the tank tracks: tankp on B and tankn on A to the left, swapped to the right
    step = (CAP_GAP + UNIT_CAP / 2 - STRAP_W / 2, CAP_GAP + UNIT_CAP / 2 + STRAP_W / 2)
    block.box("TopMetal2", -edge, TRACK_A[0], step[1], TRACK_A[1])
    block.box("TopMetal2", step[0], TRACK_A[0], step[1], TOP)
    block.box("TopMetal2", step[0], TRACK_B[0], edge, TOP)
    block.box("TopMetal2", -edge, TRACK_B[0], step[0] - TRACK_GAP, TOP)
    block.box("TopMetal2", step[1] + TRACK_GAP, TRACK_A[0], edge, TRACK_A[1])

    # carry tankp under the tankn step, from unit 0's strap to unit 1's
    bar_left = -(CAP_GAP + UNIT_CAP / 2) - NARROW_STRAP_W / 2
    joint = UNIT_PITCH - CAP_GAP - UNIT_CAP / 2
    bar_top = TRACK_B[0] + 2.4
    block.box("TopMetal1", bar_left, TRACK_B[0], joint + STRAP_W / 2, bar_top)
    block.box("TopMetal1", joint - STRAP_W / 2, TRACK_A[1], joint + STRAP_W / 2, TRACK_B[0])
    block.fill("TopVia2", bar_left + 0.5, TRACK_B[0] + 0.5, step[0] - TRACK_GAP - 0.5, bar_top - 0.5)
    block.pin("TopMetal2", "tankp", step[0] - TRACK_GAP - 4.8, TOP - 2.0, step[0] - TRACK_GAP, TOP)
    block.pin("TopMetal2", "tankn", step[0], TOP - 2.0, step[1], TOP)

    # run the supply rails, the well and the enable lines along the row
    units = [x0 for x0, bit in zip(centres, ROW) if bit != "dummy"]
    rail_end = centres[-1] + UNIT_PITCH / 2
    well_end = units[-1] + UNIT_PITCH / 2 + 1.0
    block.box("Metal1", -rail_end, VSS_RAIL[0], rail_end, VSS_RAIL[1])
    block.box("Metal1", -well_end, VDD_RAIL[0], well_end, VDD_RAIL[1])
    block.box("NWell", -well_end, WELL_BOTTOM, well_end, WELL_TOP)
    for line in EN_LINES.values():
        block.box("Metal3", units[0] - 0.5, line - EN_LINE_W / 2, units[-1] + 0.5, line + EN_LINE_W / 2)

    # tie the well between units
    for boundary in [x0 - UNIT_PITCH / 2 for x0 in units] + [units[-1] + UNIT_PITCH / 2]:
        block.pcell("ntap1", boundary - 0.5, sum(VDD_RAIL) / 2 - 0.5, w="1u", l="1u")

    # place the trim buffers below the enable lines
    for bit, centre in BUFFER_CENTRES.items():
        vss_rail, vdd_rail = draw_buffer(block, centre - 2.06, bit)
    block.box("Metal1", -VSS_STRAP_X - 0.5, vss_rail[0], VSS_STRAP_X + 0.5, vss_rail[0] + vss_rail[1])
    block.box("Metal1", -VDD_STRAP_X - 0.5, vdd_rail[0], VDD_STRAP_X + 0.5, vdd_rail[0] + vdd_rail[1])

    # strap the supplies down to the bottom edge
    for side in (-1, 1):
        for x, rails in (
            (side * VSS_STRAP_X, (VSS_RAIL, (vss_rail[0], vss_rail[0] + vss_rail[1]))),
            (side * VDD_STRAP_X, (VDD_RAIL, (vdd_rail[0], vdd_rail[0] + vdd_rail[1]))),
        ):
            block.box("Metal2", x - 0.5, BOTTOM, x + 0.5, rails[0][1])
            for low, high in rails:
                block.fill("Via1", x - 0.45, low + 0.05, x + 0.45, high - 0.05)
    block.pin("Metal2", "vss", -VSS_STRAP_X - 0.5, BOTTOM, -VSS_STRAP_X + 0.5, BOTTOM + 0.5)
    block.pin("Metal2", "vdd", -VDD_STRAP_X - 0.5, BOTTOM, -VDD_STRAP_X + 0.5, BOTTOM + 0.5)
    return block.top
