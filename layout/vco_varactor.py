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

# floor plan, um
COLUMN_MARGIN = 2.0
TIE_WIDTH = 1.0
MOS_Y = 11.0
DECAP_Y = 12.0
TANK_ROWS = 6
RING_GAP = 0.4

# The coupling capacitors sit at a fixed height, so that their tank paths can be
# declared without drawing; the gate resistors must end 4.4 um below it.
CAP_Y = 36.08
CAP_CLEAR = 4.4
TANK_PLATE = 0.36
TOP_VIA2_PITCH = 1.96
TOP_VIA2_SPACE = 1.06

# bottom buses
VSS_TOP = 1.4
VCONT_BUS = (2.2, 4.2)
VBLOW_BUS = (4.8, 5.8)
VBHIGH_BUS = (6.4, 7.4)

def via(parent, bottom, top, x, y, columns=2, rows=2):
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    if top in ("TopMetal1", "TopMetal2"):
        params.update(vt1_columns=columns, vt1_rows=rows)
    place(parent, device(parent.layout(), "via_stack", **params), x, y)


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


def draw_pmos(cell, gate_x, fingers):
    layout = cell.layout()
    mos = device(layout, "pmos", w=um(MOS_FINGER_W * fingers), l=um(MOS_L), ng=fingers)
    active = shapes_of(mos, "Activ")[0]
    px = gate_x - 1.9 - active.right
    py = MOS_Y
    place(cell, mos, px, py)
    fingers = shapes_of(mos, "GatPoly")
    strips = shapes_of(mos, "Metal1")
    left = px + active.left
    right = px + active.right
    top = py + active.top

    # join the gate fingers above the active
    bar_bottom = top + 0.5
    bar_top = bar_bottom + 0.36
    for finger in fingers:
        box(cell, "GatPoly", px + finger.left, py + finger.top, px + finger.right, bar_bottom)
        centre = px + finger.center().x
        box(cell, "Cont", centre - 0.08, bar_bottom + 0.1, centre + 0.08, bar_bottom + 0.26)
    box(cell, "GatPoly", px + fingers[0].left, bar_bottom, px + fingers[-1].right, bar_top)
    box(cell, "Metal1", px + fingers[0].left, bar_bottom + 0.05, gate_x + 0.6, bar_top - 0.05)
    box(cell, "Metal1", gate_x - 0.6, bar_bottom + 0.05, gate_x + 0.6, bar_top + 0.6)
    via(cell, "Metal1", "Metal2", gate_x, bar_top + 0.2)

    # tie source, drain and well below the active
    tap_bottom = py - 2.6
    tap = device(layout, "ntap1", w=um(active.width()), l="1u")
    place(cell, tap, left, tap_bottom)
    for strip in strips:
        box(cell, "Metal1", px + strip.left, py + strip.bottom, px + strip.right, py - 0.8)
    box(cell, "Metal1", left - 0.2, tap_bottom + 0.03, right + 0.2, py - 0.8)
    box(cell, "NWell", left - 0.6, tap_bottom - 0.3, right + 0.6, top + 0.4)

    # drop vcont onto its bus
    box(cell, "Metal1", left + 1.0, VCONT_BUS[0], right - 1.0, tap_bottom + 0.1)
    columns = int((right - left - 2.6) / 0.48)
    via(cell, "Metal1", "Metal2", (left + right) / 2, sum(VCONT_BUS) / 2, columns, 4)
    return bar_top


def draw_half(side, x0, high):
    layout = side.layout()
    gate_x = x0 + COLUMN_MARGIN + CAP_SIDE - 4.0
    bias_x = gate_x + 3.0

    # varactor
    gate_bar = draw_pmos(side, gate_x, HIGH_FINGERS if high else LOW_FINGERS)

    # gate bias resistor, turned so that both heads face the trunks
    resistor = device(layout, "rhigh", w=um(RES_W), l=um(RES_L), b=RES_BENDS, ps=um(RES_SPACE))
    res_y = gate_bar + 2.2
    res_x = gate_x - 2.0
    place(side, resistor, res_x, res_y, 90)
    turn = pya.DCplxTrans(1.0, 90, False, res_x, res_y)
    heads = sorted((head.transformed(turn) for head in shapes_of(resistor, "Metal1")),
                   key=lambda head: head.bottom)
    bias_head, gate_head = heads[0], heads[-1]
    res_top = res_y + resistor.dbbox().right

    # substrate tie along the left edge
    tie(side, x0, res_top + 2.0)

    # coupling capacitor
    cap = device(layout, "cmim", w=um(CAP_SIDE), l=um(CAP_SIDE))
    if res_top + CAP_CLEAR > CAP_Y + 1e-6:
        raise DrawError(f"vco_varactor: the gate resistor reaches {res_top:.2f} um, too close to the capacitor")
    cap_y = CAP_Y
    place(side, cap, x0 + COLUMN_MARGIN, cap_y)

    # gate trunk from the bottom plate down to the fingers
    tab_y = cap_y - 0.6 - 1.6
    box(side, "Metal5", gate_x - 1.0, tab_y - 0.8, gate_x + 1.0, cap_y)
    via(side, "Metal2", "Metal5", gate_x, tab_y, 3, 3)
    box(side, "Metal2", gate_x - 0.5, gate_bar - 0.3, gate_x + 0.5, tab_y)
    box(side, "Metal1", gate_head.left, gate_head.bottom, gate_x + 0.6, gate_head.top)
    via(side, "Metal1", "Metal2", gate_x, gate_head.center().y, 2, 1)

    # bias drop onto its bus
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

    # buses along the bottom
    box(top, "Metal2", 0.0, VCONT_BUS[0], width, VCONT_BUS[1])
    box(top, "Metal3", 0.0, VBLOW_BUS[0], width, VBLOW_BUS[1])
    box(top, "Metal4", 0.0, VBHIGH_BUS[0], width, VBHIGH_BUS[1])

    # ports
    pin(top, "Metal1", "vss", axis - 5.0, 0.0, axis - 3.0, VSS_TOP)
    pin(top, "Metal3", "vblow", axis + 3.0, 0.0, axis + 4.5, VBLOW_BUS[1])
    pin(top, "Metal4", "vbhigh", axis + 5.5, 0.0, axis + 7.0, VBHIGH_BUS[1])
    for net, x in (("tankp", side_width / 2), ("tankn", width - side_width / 2)):
        pin(top, "TopMetal2", net, x - 2.0, height - 2.0, x + 2.0, ring_top)
    return top


def tank_paths():
    """Coupling-capacitor top plates to the tank ports, for the tank-path check."""
    pitch, bar_y, _, height = tank_bar()
    side_width = 2 * pitch
    width = 2 * side_width + 2 * COLUMN_MARGIN + DECAP_SIDE
    ring_top = height + RING_GAP + TIE_WIDTH
    port_y = (height - 2.0 + ring_top) / 2
    half_w = (tank_columns() - 1) * TOP_VIA2_PITCH / 2 + 0.5
    half_h = (TANK_ROWS - 1) * TOP_VIA2_PITCH / 2 + 0.5
    networks = []
    for net, mirrored in (("tankp", False), ("tankn", True)):
        def x_of(x):
            return width - x if mirrored else x

        port_x = x_of(side_width / 2)
        legs = [("strip", "bar", "port", "TopMetal2", (port_x, bar_y), (port_x, port_y))]
        sources = {}
        for name, x0 in (("low", 0.0), ("high", pitch)):
            centre = x_of(x0 + COLUMN_MARGIN + CAP_SIDE / 2)
            legs.append(("via", f"plate_{name}", f"over_{name}", "TopVia2",
                         (centre - half_w, bar_y - half_h, centre + half_w, bar_y + half_h)))
            legs.append(("strip", f"over_{name}", "bar", "TopMetal2", (centre, bar_y), (port_x, bar_y)))
            sources[f"coupling capacitor {name}"] = f"plate_{name}"
        networks.append({"net": net, "port": "port", "legs": legs, "sources": sources})
    return networks
