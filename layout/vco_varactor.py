# vco_varactor layout

import pya

from sg13 import DrawError, box, device, layer, place, um

# schematic sizes
CAP_SIDE = 36.0
DECAP_SIDE = 26.0
MOS_FINGER_W = 4.0
MOS_L = 0.4
LOW_FINGERS = 30  # XMPL, XMNL
HIGH_FINGERS = 20  # XMPH, XMNH
RES_W = 0.5
RES_L = 25.0
RES_BENDS = 19

# The schematic leaves ps to the rhigh model, whose default is 0.18 um, so the PCell
# is given the same spacing to keep the extracted resistor equal to the schematic's.
RES_SPACE = 0.18

# floor plan, um (x from the left edge of a half)
COLUMN_MARGIN = 2.0
TIE_WIDTH = 1.0
DECAP_Y = 12.0
TANK_ROWS = 6
RING_GAP = 0.4

# The coupling capacitors sit at a fixed height, so that their tank paths can be
# declared without drawing.
CAP_Y = 36.08
PLATE_MARGIN = 0.6
TANK_PLATE = 0.36
TOP_VIA2_PITCH = 1.96
TOP_VIA2_SPACE = 1.06

# The varactor sits right under its coupling capacitor, so that the gate path is a
# short via field, and the gate resistor sits below the varactor, off the RF path.
MOS_Y = 26.5
MOS_RIGHT = 28.1
RES_X = 29.3
RES_Y = 8.5
LINK_X = (0.8, 1.6)
BIAS_OFFSET = 2.5
SHEET_LEFT = 3.2

# pmos PCell at l=0.4u: finger pitch and the gate's distance from the end of the active
FINGER_PITCH = 0.78
FINGER_EDGE = 0.34

# rhigh PCell heads turned by 90 degrees, boxes from its origin
BIAS_HEAD = (0.15, 0.02, 0.41, 0.48)
GATE_HEAD = (0.25, 12.94, 0.51, 13.4)

# gate bar, two rows of contacts over the fingers and the gaps between them
BAR_GAP = 0.5
BAR_HEIGHT = 0.64
CONTACT = 0.16
CONTACT_ROWS = (0.07, 0.41)

# Via1 to Via4 field over the gate bar, a group of cuts over every five fingers. The
# columns are 0.29 um apart, because an array of more than 3 by 3 cuts needs that space
# in one direction (V1.b1 to V4.b1).
CUT = 0.19
CUT_PITCH_X = 0.48
CUT_PITCH_Y = 0.41
CUT_MARGIN = 0.1
FIELD_GAP = 0.12
FIELD_ROWS = 9
GROUP_FINGERS = 5
GROUP_COLUMNS = 8
VIAS = ("Via1", "Via2", "Via3", "Via4")
FIELD_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# vcont tap row below the active
TAP_DROP = 2.6
TAP_ROWS = 4

# The varactors' differential current returns through vcont from one side to the other,
# and the Metal2 bus alone would put 1.3 to 2.1 ohm in series with each half. Each half's
# vcont therefore rises from the tap row's sheet to a TopMetal1 strap across the block,
# which also takes in the decoupling capacitor's top plate.
BAND_ROWS = 12
TOP_CUT = 0.42
TOP_CUT_PITCH = 0.84
TOP_CUT_MARGIN = 0.1
STRAP = (8.4, 26.1)
STRAP_LEFT = 2.6

# Largest tank current of one finger, as the capacitance of the coupling capacitor in
# series with the finger's share of its half, at ff_hot and vcont 1.0 V on the block
# testbench (fF)
FINGER_FF = {"low": 17.4, "high": 18.7}

# bottom buses
VSS_TOP = 1.4
VCONT_BUS = (2.2, 4.2)
VBLOW_BUS = (4.8, 5.8)
VBHIGH_BUS = (6.4, 7.4)


class Half:
    """Varactor half whose column starts at x0, as drawn on the tankp side."""

    def __init__(self, x0, high):
        self.x0 = x0
        self.name = "high" if high else "low"
        self.fingers = HIGH_FINGERS if high else LOW_FINGERS
        width = 2 * FINGER_EDGE + (self.fingers - 1) * FINGER_PITCH + MOS_L
        self.right = x0 + MOS_RIGHT
        self.left = self.right - width
        first = self.left + FINGER_EDGE + MOS_L / 2
        self.gates = [first + k * FINGER_PITCH for k in range(self.fingers)]
        self.bar = (self.gates[0] - MOS_L / 2, self.gates[-1] + MOS_L / 2)
        self.bar_bottom = MOS_Y + MOS_FINGER_W + BAR_GAP
        self.bar_top = self.bar_bottom + BAR_HEIGHT
        self.res_x = x0 + RES_X
        self.link = (self.res_x + LINK_X[0], self.res_x + LINK_X[1])

        # cut centres of the field, centred on the bar
        groups = self.fingers // GROUP_FINGERS
        count = groups * GROUP_COLUMNS
        centre = sum(self.bar) / 2
        self.columns = [centre + (k - (count - 1) / 2) * CUT_PITCH_X for k in range(count)]
        bottom = self.bar_top + FIELD_GAP + CUT / 2
        self.rows = [bottom + k * CUT_PITCH_Y for k in range(FIELD_ROWS)]
        self.groups = [self.columns[k * GROUP_COLUMNS:(k + 1) * GROUP_COLUMNS]
                       for k in range(groups)]

        # source and drain strips, and the tap row below the active
        self.strips = [gate - FINGER_PITCH / 2 for gate in self.gates] + \
            [self.gates[-1] + FINGER_PITCH / 2]
        self.row = (MOS_Y - TAP_DROP + 0.03, MOS_Y - 0.8)

    def field(self):
        """Box of the field's cuts grown by the metal margin."""
        grow = CUT / 2 + CUT_MARGIN
        return (self.columns[0] - grow, self.rows[0] - grow, self.columns[-1] + grow,
                self.rows[-1] + grow)

    def window(self, group):
        """Box of one group's cuts, reaching halfway into the gaps beside it."""
        grow = CUT_PITCH_X / 2
        columns = self.groups[group]
        return (columns[0] - grow, self.rows[0] - CUT, columns[-1] + grow, self.rows[-1] + CUT)

    def tap_cuts(self):
        """Column and row centres of the Via1 cuts from the tap row to the vcont sheet."""
        count = int((self.right - self.left - CUT - 2 * CUT_MARGIN) / CUT_PITCH_X) + 1
        centre = (self.left + self.right) / 2
        columns = [centre + (k - (count - 1) / 2) * CUT_PITCH_X for k in range(count)]
        middle = sum(self.row) / 2
        rows = [middle + (k - (TAP_ROWS - 1) / 2) * CUT_PITCH_Y for k in range(TAP_ROWS)]
        return columns, rows

    def band(self):
        """Box of the Metal3 to Metal5 plates that lift vcont to the strap."""
        top = MOS_Y - 0.8
        return (self.x0 + SHEET_LEFT, top - BAND_ROWS * CUT_PITCH_Y, self.right + 0.2, top)

    def band_cuts(self):
        """Column and row centres of the band's Via2 to Via4 cuts."""
        x1, y1, x2, y2 = self.band()
        inset = CUT / 2 + CUT_MARGIN
        count = int((x2 - x1 - 2 * inset) / CUT_PITCH_X) + 1
        columns = [(x1 + x2) / 2 + (k - (count - 1) / 2) * CUT_PITCH_X for k in range(count)]
        rows = [y2 - inset - k * CUT_PITCH_Y for k in range(BAND_ROWS)]
        return columns, rows

    def top_cuts(self):
        """Column and row centres of the band's TopVia1 cuts."""
        x1, y1, x2, y2 = self.band()
        inset = TOP_CUT / 2 + TOP_CUT_MARGIN
        columns = int((x2 - x1 - 2 * inset) / TOP_CUT_PITCH) + 1
        rows = int((y2 - y1 - 2 * inset) / TOP_CUT_PITCH) + 1
        return ([(x1 + x2) / 2 + (k - (columns - 1) / 2) * TOP_CUT_PITCH for k in range(columns)],
                [(y1 + y2) / 2 + (k - (rows - 1) / 2) * TOP_CUT_PITCH for k in range(rows)])

    def stub(self):
        """Gate resistor head and its Metal1 link, up to the gate plate."""
        return (self.res_x + GATE_HEAD[0] - 0.1, RES_Y + GATE_HEAD[1] - 0.1, self.link[1] + 0.1,
                self.bar_bottom)


def via(parent, bottom, top, x, y, columns=2, rows=2):
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    if top in ("TopMetal1", "TopMetal2"):
        params.update(vt1_columns=columns, vt1_rows=rows)
    place(parent, device(parent.layout(), "via_stack", **params), x, y)


def cuts(cell, name, columns, rows, size=CUT):
    for x in columns:
        for y in rows:
            box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    boxes = [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.merged().each()]
    return sorted(boxes, key=lambda shape: (shape.left, shape.bottom))


def pin(cell, name, net, x1, y1, x2, y2):
    index = layer(cell.layout(), name + ".pin")
    cell.shapes(index).insert(pya.DBox(x1, y1, x2, y2))
    text = pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2)
    text.size = 0.5
    cell.shapes(index).insert(text)
    box(cell, name, x1, y1, x2, y2)


def tie(cell, x, top):
    strip = device(cell.layout(), "ptap1", w=um(TIE_WIDTH), l=um(top - VCONT_BUS[0]))
    place(cell, strip, x, VCONT_BUS[0])
    box(cell, "Metal1", x, 0.0, x + TIE_WIDTH, top)


def draw_pmos(cell, half):
    layout = cell.layout()
    mos = device(layout, "pmos", w=um(MOS_FINGER_W * half.fingers), l=um(MOS_L), ng=half.fingers)
    active = shapes_of(mos, "Activ")[0]
    px = half.right - active.right
    py = MOS_Y
    place(cell, mos, px, py)
    fingers = shapes_of(mos, "GatPoly")
    strips = shapes_of(mos, "Metal1")
    gates = [px + finger.center().x for finger in fingers]
    if abs(px + active.left - half.left) > 1e-3 or len(gates) != half.fingers or \
            any(abs(drawn - planned) > 1e-3 for drawn, planned in zip(gates, half.gates)):
        raise DrawError("vco_varactor: the pmos PCell's fingers moved, "
                        "update FINGER_PITCH and FINGER_EDGE")
    left, right = half.left, half.right
    top = py + active.top

    # join the gate fingers in a bar above the active
    for finger in fingers:
        box(cell, "GatPoly", px + finger.left, py + finger.top, px + finger.right, half.bar_bottom)
    box(cell, "GatPoly", half.bar[0], half.bar_bottom, half.bar[1], half.bar_top)
    steps = [x for gate in half.gates for x in (gate, gate + FINGER_PITCH / 2)][:-1]
    for x in steps:
        for row in CONTACT_ROWS:
            y = half.bar_bottom + row
            box(cell, "Cont", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)

    # stack the gate plates over the bar and stitch them with the via field
    field = half.field()
    box(cell, "Metal1", half.bar[0], half.bar_bottom, half.link[1], field[3])
    for metal in FIELD_METALS[1:4]:
        box(cell, metal, *field)
    box(cell, "Metal5", field[0], field[1], field[2], CAP_Y - PLATE_MARGIN + 0.1)
    for name in VIAS:
        cuts(cell, name, half.columns, half.rows)

    # tie source, drain and well below the active
    tap_bottom = py - TAP_DROP
    tap = device(layout, "ntap1", w=um(active.width()), l="1u")
    place(cell, tap, left, tap_bottom)
    for strip in strips:
        box(cell, "Metal1", px + strip.left, py + strip.bottom, px + strip.right, py - 0.8)
    row = half.row
    box(cell, "Metal1", left - 0.2, row[0], right + 0.2, row[1])
    box(cell, "NWell", left - 0.6, tap_bottom - 0.3, right + 0.6, top + 0.4)

    # drop vcont onto its bus over the gate resistor
    cuts(cell, "Via1", *half.tap_cuts())
    box(cell, "Metal2", half.x0 + SHEET_LEFT, VCONT_BUS[0], right + 0.2, row[1])

    # lift vcont from the sheet to the strap through a band under the tap row
    band = half.band()
    for name in ("Metal3", "Metal4", "Metal5"):
        box(cell, name, *band)
    for name in VIAS[1:]:
        cuts(cell, name, *half.band_cuts())
    cuts(cell, "TopVia1", *half.top_cuts(), TOP_CUT)
    return tap_bottom - 0.3


def draw_half(side, x0, high):
    layout = side.layout()
    half = Half(x0, high)
    well_bottom = draw_pmos(side, half)

    # gate bias resistor, turned so that both heads face right
    resistor = device(layout, "rhigh", w=um(RES_W), l=um(RES_L), b=RES_BENDS, ps=um(RES_SPACE))
    res_x = half.res_x
    place(side, resistor, res_x, RES_Y, 90)
    turn = pya.DCplxTrans(1.0, 90, False, res_x, RES_Y)
    heads = sorted((head.transformed(turn) for head in shapes_of(resistor, "Metal1")),
                   key=lambda head: head.bottom)
    bias_head, gate_head = heads[0], heads[-1]
    for head, planned in ((bias_head, BIAS_HEAD), (gate_head, GATE_HEAD)):
        corners = (head.left - res_x, head.bottom - RES_Y, head.right - res_x, head.top - RES_Y)
        if any(abs(drawn - value) > 1e-3 for drawn, value in zip(corners, planned)):
            raise DrawError("vco_varactor: the rhigh PCell's heads moved, "
                            "update BIAS_HEAD and GATE_HEAD")
    res_top = RES_Y + resistor.dbbox().right
    if res_top + 1.0 > well_bottom:
        raise DrawError(f"vco_varactor: the gate resistor reaches {res_top:.2f} um, "
                        "too close to the varactor's well")

    # link the gate head up to the gate plate
    box(side, "Metal1", gate_head.left, gate_head.bottom, half.link[1], gate_head.top)
    box(side, "Metal1", half.link[0], gate_head.bottom, half.link[1], half.bar_bottom + 0.5)

    # substrate tie along the left edge
    tie(side, x0, CAP_Y - 2.0)

    # coupling capacitor
    cap = device(layout, "cmim", w=um(CAP_SIDE), l=um(CAP_SIDE))
    place(side, cap, x0 + COLUMN_MARGIN, CAP_Y)

    # bias drop onto its bus
    bias_x = res_x + BIAS_OFFSET
    box(side, "Metal1", bias_head.left, bias_head.bottom, bias_x + 0.6, bias_head.top)
    via(side, "Metal1", "Metal2", bias_x, bias_head.center().y, 2, 1)
    bus = VBHIGH_BUS if high else VBLOW_BUS
    box(side, "Metal2", bias_x - 0.5, bus[0], bias_x + 0.5, bias_head.center().y + 0.5)
    via(side, "Metal2", "Metal4" if high else "Metal3", bias_x, sum(bus) / 2)


def tank_columns():
    return int((CAP_SIDE - 2 * TANK_PLATE - 1.0 + TOP_VIA2_SPACE) / TOP_VIA2_PITCH)


def tank_bar():
    """Pitch of the halves, centre and height of the tank bar, and height of a side."""
    pitch = 2 * COLUMN_MARGIN + CAP_SIDE
    bar_height = TANK_ROWS * TOP_VIA2_PITCH - TOP_VIA2_SPACE + 1.0
    bar_y = CAP_Y + CAP_SIDE - TANK_PLATE - bar_height / 2
    return pitch, bar_y, bar_height, CAP_Y + CAP_SIDE + 0.6


def draw_side(layout):
    side = layout.create_cell("vco_varactor_side")
    pitch = 2 * COLUMN_MARGIN + CAP_SIDE
    draw_half(side, 0.0, False)
    draw_half(side, pitch, True)

    # tank bar across the upper edge of both top plates
    _, bar_y, bar_height, height = tank_bar()
    for x0 in (0.0, pitch):
        stack = device(layout, "via_stack", b_layer="TopMetal1", t_layer="TopMetal2",
                       vt2_columns=tank_columns(), vt2_rows=TANK_ROWS)
        place(side, stack, x0 + COLUMN_MARGIN + CAP_SIDE / 2, bar_y)
    box(side, "TopMetal2", COLUMN_MARGIN + TANK_PLATE, bar_y - bar_height / 2,
        pitch + COLUMN_MARGIN + CAP_SIDE - TANK_PLATE, height)
    return side, 2 * pitch, height


def draw_decap(top, x0):
    layout = top.layout()
    width = 2 * COLUMN_MARGIN + DECAP_SIDE
    axis = x0 + width / 2
    cap_x = x0 + COLUMN_MARGIN
    cap = device(layout, "cmim", w=um(DECAP_SIDE), l=um(DECAP_SIDE))
    place(top, cap, cap_x, DECAP_Y)

    # bottom plate to the ties on both sides
    tie_top = DECAP_Y + DECAP_SIDE
    middle = DECAP_Y + DECAP_SIDE / 2
    for x, edge in ((x0, cap_x), (x0 + width - TIE_WIDTH, cap_x + DECAP_SIDE)):
        tie(top, x, tie_top)
        box(top, "Metal5", min(x, edge), middle - 2.0, max(x + TIE_WIDTH, edge), middle + 2.0)
        via(top, "Metal1", "Metal5", x + TIE_WIDTH / 2, middle, 1, 6)

    # top plate down to the vcont bus, which also carries the vcont port
    stack_y = DECAP_Y - 3.0
    box(top, "TopMetal1", axis - 2.0, stack_y - 1.0, axis + 2.0, DECAP_Y + 1.0)
    via(top, "Metal2", "TopMetal1", axis, stack_y, 2, 2)
    pin(top, "Metal2", "vcont", axis - 1.0, 0.0, axis + 1.0, stack_y)
    return width


def draw(layout):
    top = layout.create_cell("vco_varactor")
    side, side_width, height = draw_side(layout)
    middle = 2 * COLUMN_MARGIN + DECAP_SIDE
    width = 2 * side_width + middle
    axis = width / 2

    # place the tankp side and its mirror image
    place(top, side, 0.0, 0.0)
    place(top, side, width, 0.0, 180, True)
    draw_decap(top, side_width)

    # Ring the block with substrate ties, the bottom strip under the vss bar. The side
    # strips abut the full-width strips, so the Activ has no gap at the corners.
    left, right = -RING_GAP - TIE_WIDTH, width + RING_GAP + TIE_WIDTH
    ring_top = height + RING_GAP + TIE_WIDTH
    bottom = 0.2
    for y in (bottom, ring_top - TIE_WIDTH):
        place(top, device(layout, "ptap1", w=um(right - left), l=um(TIE_WIDTH)), left, y)
    side_l = ring_top - bottom - 2 * TIE_WIDTH
    for x in (left, right - TIE_WIDTH):
        place(top, device(layout, "ptap1", w=um(TIE_WIDTH), l=um(side_l)), x, bottom + TIE_WIDTH)
        box(top, "Metal1", x + 0.08, bottom + 0.08, x + TIE_WIDTH - 0.08, ring_top - 0.08)
    box(top, "Metal1", left + 0.08, ring_top - TIE_WIDTH + 0.08, right - 0.08, ring_top - 0.08)
    box(top, "Metal1", left + 0.08, 0.0, right - 0.08, VSS_TOP)

    # buses along the bottom, and the vcont strap over both sides and the decoupling capacitor
    box(top, "Metal2", 0.0, VCONT_BUS[0], width, VCONT_BUS[1])
    box(top, "TopMetal1", STRAP_LEFT, STRAP[0], width - STRAP_LEFT, STRAP[1])
    box(top, "Metal3", 0.0, VBLOW_BUS[0], width, VBLOW_BUS[1])
    box(top, "Metal4", 0.0, VBHIGH_BUS[0], width, VBHIGH_BUS[1])

    # ports
    pin(top, "Metal1", "vss", axis - 5.0, 0.0, axis - 3.0, VSS_TOP)
    pin(top, "Metal3", "vblow", axis + 3.0, 0.0, axis + 4.5, VBLOW_BUS[1])
    pin(top, "Metal4", "vbhigh", axis + 5.5, 0.0, axis + 7.0, VBHIGH_BUS[1])
    for net, x in (("tankp", side_width / 2), ("tankn", width - side_width / 2)):
        pin(top, "TopMetal2", net, x - 2.0, height - 2.0, x + 2.0, ring_top)
    return top


def gate_path(net, half, x_of):
    """Coupling capacitor's bottom plate down to each gate finger of one half."""
    def window(corners):
        x1, y1, x2, y2 = corners
        return (min(x_of(x1), x_of(x2)), y1, max(x_of(x1), x_of(x2)), y2)

    def chain(points, metal, y):
        points = sorted(points)
        return [("strip", a, b, metal, (x_of(xa), y), (x_of(xb), y))
                for (xa, a), (xb, b) in zip(points, points[1:])]

    fingers = [f"finger {k + 1}" for k in range(half.fingers)]
    feet = [(columns[0] + columns[-1]) / 2 for columns in half.groups]
    centre = sum(half.bar) / 2
    middle = (half.rows[0] + half.rows[-1]) / 2

    # chain the fingers and the feet of the via stacks along the Metal1 plate
    points = list(zip(half.gates, fingers)) + [(x, f"Metal1 {k + 1}") for k, x in enumerate(feet)]
    legs = chain(points, "Metal1", half.bar_bottom + BAR_HEIGHT / 2)

    # climb each group's stack to Metal5
    for k in range(len(feet)):
        for level, cut in enumerate(VIAS):
            legs.append(("via", f"{FIELD_METALS[level]} {k + 1}", f"{FIELD_METALS[level + 1]} {k + 1}",
                         cut, window(half.window(k))))

    # join the stacks on each plate, then rise on Metal5 to the capacitor
    for metal in FIELD_METALS[1:]:
        points = [(x, f"{metal} {k + 1}") for k, x in enumerate(feet)]
        if metal == "Metal5":
            points.append((centre, "Metal5 centre"))
        legs += chain(points, metal, middle)
    legs.append(("strip", "Metal5 centre", "plate", "Metal5", (x_of(centre), middle),
                 (x_of(centre), CAP_Y)))

    share = FINGER_FF[half.name]
    return {
        "net": net,
        "port": "plate",
        "legs": legs,
        "sources": {name: name for name in fingers},
        # The gate resistor carries only the bias, so its head and link are left out.
        "stubs": [("Metal1", window(half.stub()))],
        "c_ff": {name: share for name in fingers},
        "branches": [{"name": f"{net} fingers", "sources": fingers, "merged": True,
                      "element": {"model": "sg13_lv_pmos", "terminal": "g", "net": net}}],
    }


def vcont_path(halves, x_of, axis):
    """Varactor strips of one side up through each half's vcont band and along the strap."""
    # Nodes are named by level and position, so that a cut column right under a strip
    # or under a column of the next level shares its node.
    def node(level, x):
        return f"{level} at {x:.3f}"

    def window(x1, y1, x2, y2):
        return (min(x_of(x1), x_of(x2)), y1, max(x_of(x1), x_of(x2)), y2)

    def chain(level, metal, xs, y):
        xs = sorted({round(x, 3) for x in xs})
        return [("strip", node(level, a), node(level, b), metal, (x_of(a), y), (x_of(b), y))
                for a, b in zip(xs, xs[1:])]

    def columns(cut, xs, pitch, y1, y2, below, above):
        return [("via", node(below, x), node(above, x), cut,
                 window(x - pitch / 2, y1, x + pitch / 2, y2)) for x in xs]

    legs, sources, c_ff, branches, strap_columns = [], {}, {}, [], []
    for half, gate in halves:
        strips = [f"{half.name} strip {k + 1}" for k in range(len(half.strips))]
        tap_columns, _ = half.tap_cuts()
        band_columns, _ = half.band_cuts()
        top_columns, _ = half.top_cuts()
        band = half.band()
        row_middle = sum(half.row) / 2
        band_middle = (band[1] + band[3]) / 2

        # strips from the active edge into the tap row
        legs += [("strip", name, node("row", x), "Metal1", (x_of(x), MOS_Y), (x_of(x), row_middle))
                 for x, name in zip(half.strips, strips)]

        # tap row down to the sheet
        legs += chain("row", "Metal1", half.strips + tap_columns, row_middle)
        legs += columns("Via1", tap_columns, CUT_PITCH_X, *half.row, "row", "sheet")

        # sheet up through the band, whose Via2 to Via4 columns line up
        legs += chain("sheet", "Metal2", tap_columns + band_columns, row_middle)
        levels = ("sheet", "Metal3", "Metal4", "Metal5")
        for cut, below, above in zip(VIAS[1:], levels, levels[1:]):
            legs += columns(cut, band_columns, CUT_PITCH_X, band[1], band[3], below, above)
        for metal in ("Metal3", "Metal4"):
            legs += chain(metal, metal, band_columns, band_middle)

        # Metal5 across to the TopVia1 columns and up to the strap
        legs += chain("Metal5", "Metal5", band_columns + top_columns, band_middle)
        legs += columns("TopVia1", top_columns, TOP_CUT_PITCH, band[1], band[3], "Metal5",
                        "strap")
        strap_columns += top_columns

        # The two end strips carry half a finger each but take a whole share, because the
        # merged branch averages its sources as if they drew equal currents.
        sources.update((name, name) for name in strips)
        c_ff.update((name, FINGER_FF[half.name]) for name in strips)
        branches.append({"name": f"{half.name} channel", "sources": strips, "merged": True,
                         "element": {"model": "sg13_lv_pmos", "terminal": "channel",
                                     "net": "vcont", "gate": gate}})

    # The low half's current passes over the high half's band, so both halves share
    # one strap and one network.
    middle = sum(STRAP) / 2
    legs += chain("strap", "TopMetal1", strap_columns, middle)
    nearest = max(strap_columns)
    legs.append(("strip", node("strap", nearest), "axis", "TopMetal1", (x_of(nearest), middle),
                 (axis, middle)))
    return {
        "port": "axis",
        "legs": legs,
        "sources": sources,
        "c_ff": c_ff,
        "branches": branches,
    }


def tank_paths():
    """Tank, gate and vcont paths of both sides, for the tank-path check."""
    pitch, bar_y, _, height = tank_bar()
    side_width = 2 * pitch
    width = 2 * side_width + 2 * COLUMN_MARGIN + DECAP_SIDE
    ring_top = height + RING_GAP + TIE_WIDTH
    port_y = (height - 2.0 + ring_top) / 2
    half_w = (tank_columns() - 1) * TOP_VIA2_PITCH / 2 + 0.5
    half_h = (TANK_ROWS - 1) * TOP_VIA2_PITCH / 2 + 0.5
    networks = []
    for net, mirrored, gates in (("tankp", False, ("gatepl", "gateph")),
                                 ("tankn", True, ("gatenl", "gatenh"))):
        def x_of(x, mirrored=mirrored):
            return width - x if mirrored else x

        # take the top plates through the tank bar to the port
        port_x = x_of(side_width / 2)
        legs = [("strip", "bar", "port", "TopMetal2", (port_x, bar_y), (port_x, port_y))]
        sources, c_ff, branches = {}, {}, []
        for name, x0, gate in (("low", 0.0, gates[0]), ("high", pitch, gates[1])):
            centre = x_of(x0 + COLUMN_MARGIN + CAP_SIDE / 2)
            legs.append(("via", f"plate_{name}", f"over_{name}", "TopVia2",
                         (centre - half_w, bar_y - half_h, centre + half_w, bar_y + half_h)))
            legs.append(("strip", f"over_{name}", "bar", "TopMetal2", (centre, bar_y), (port_x, bar_y)))
            source = f"coupling capacitor {name}"
            sources[source] = f"plate_{name}"
            c_ff[source] = FINGER_FF[name] * (HIGH_FINGERS if name == "high" else LOW_FINGERS)
            branches.append({"name": source, "sources": [source], "merged": False,
                             "element": {"model": "cap_cmim", "nets": [net, gate], "at": net}})
        networks.append({"net": net, "port": "port", "legs": legs, "sources": sources,
                         "c_ff": c_ff, "branches": branches})

        # feed the gates from the bottom plates
        halves = [(Half(0.0, False), gates[0]), (Half(pitch, True), gates[1])]
        for half, gate in halves:
            networks.append(gate_path(gate, half, x_of))

        # return the channels through vcont to the axis
        networks.append({"net": f"vcont {net}", **vcont_path(halves, x_of, width / 2)})
    return networks
