# vco_pair layout

import functools

import sg13

# schematic sizes (XM1, XM2)
FINGER_W = 2.0
FINGER_L = 0.13
FINGERS = 36

# arrangement
UNIT_FINGERS = 2
STRAP_W = 0.6
STRAP_GAP = 0.6
TAIL_W = 0.6
LEG_W = 2.0
PORT_OFFSET = 5.0
PORT_W = 2.0
TIE_W = 1.0
TIE_GAP = 2.0
DUMMY_GAP = 0.21

# Metal2 pads on the sources are taller than their via for the minimum area (M2.d)
PAD_H = 0.5

# kit geometry of the nmos PCell
CONT = 0.16
CONT_SPACE = 0.18
CONT_ACTIV = 0.07
GATE_CONT = 0.11
POLY_CONT = 0.07
VIA = 0.19
VIA_SPACE = 0.22
VIA_ARRAY_SPACE = 0.29
PSD_OVER = 0.03
ENDCAP = 0.05

# gate bars above and below the row
BAR_GAP = 0.08
BAR_CONT_Y = 0.40

def draw(layout):
    top = layout.create_cell("vco_pair")

    box = functools.partial(sg13.box, top)
    place = functools.partial(sg13.place, top)
    label = functools.partial(sg13.label, top)

    # Space the rows of a large via array wider, because an array of more
    # than three rows and columns needs 0.29 um in one direction (V2.b1).
    def via_array(layer, x1, y1, x2, y2, margin):
        pitch = VIA + VIA_SPACE
        row_pitch = VIA + VIA_ARRAY_SPACE
        columns = int((x2 - x1 - 2 * margin + VIA_SPACE) / pitch)
        rows = int((y2 - y1 - 2 * margin + VIA_ARRAY_SPACE) / row_pitch)
        x0 = (x1 + x2 - columns * pitch + VIA_SPACE) / 2
        y0 = (y1 + y2 - rows * row_pitch + VIA_ARRAY_SPACE) / 2
        for i in range(columns):
            for j in range(rows):
                box(layer, x0 + i * pitch, y0 + j * row_pitch,
                    x0 + i * pitch + VIA, y0 + j * row_pitch + VIA)

    # derive the row pitch from the PCell
    finger_pitch = CONT + 2 * GATE_CONT + FINGER_L
    column_w = CONT + 2 * CONT_ACTIV
    unit_pitch = UNIT_FINGERS * finger_pitch
    unit_w = unit_pitch + column_w
    units = 2 * FINGERS // UNIT_FINGERS
    row_len = units * unit_pitch + column_w
    centre = row_len / 2
    middle = FINGER_W / 2

    def mirror(y):
        return FINGER_W - y

    def column_x(index):
        return CONT_ACTIV + index * finger_pitch

    def gate_x(index):
        return CONT_ACTIV + CONT + GATE_CONT + index * finger_pitch

    # Order the units ABBA in the left half and mirror it with the devices
    # swapped in the right half. The pattern is then common-centroid and a
    # half turn about the row centre maps every XM1 unit onto an XM2 unit.
    half = units // 2
    left = ("ABBA" * half)[:half]
    pattern = left + left[::-1].translate(str.maketrans("AB", "BA"))

    # place the units
    unit = layout.create_cell("nmos", "SG13_dev", {
        "w": f"{FINGER_W * UNIT_FINGERS:g}u",
        "l": f"{FINGER_L:g}u",
        "ng": str(UNIT_FINGERS),
    })
    for index in range(units):
        place(unit, index * unit_pitch, 0)

    # set the strap heights, tankp above the row and tankn below
    strap_low = FINGER_W + STRAP_GAP
    strap_high = strap_low + STRAP_W

    # draw the gate bar of one unit, above or below the row
    def gate_bar(x, upper):
        x1 = x + gate_x(0)
        x2 = x + gate_x(UNIT_FINGERS - 1) + FINGER_L
        y1 = FINGER_W + BAR_GAP
        y2 = FINGER_W + BAR_CONT_Y + CONT + POLY_CONT
        if not upper:
            y1, y2 = mirror(y1), mirror(y2)
        box("GatPoly", x1, y1, x2, y2)
        count = int((x2 - x1 - 2 * POLY_CONT + CONT_SPACE) / (CONT + CONT_SPACE))
        start = (x1 + x2 - count * (CONT + CONT_SPACE) + CONT_SPACE) / 2
        y = FINGER_W + BAR_CONT_Y if upper else mirror(FINGER_W + BAR_CONT_Y + CONT)
        for i in range(count):
            x0 = start + i * (CONT + CONT_SPACE)
            box("Cont", x0, y, x0 + CONT, y + CONT)
        pad_x1 = start - ENDCAP
        pad_x2 = start + count * (CONT + CONT_SPACE) - CONT_SPACE + ENDCAP
        pad_y1 = FINGER_W + BAR_CONT_Y
        pad_y2 = max(pad_y1 + CONT, strap_low + 0.01)
        if not upper:
            pad_y1, pad_y2 = mirror(pad_y1), mirror(pad_y2)
        box("Metal1", pad_x1, pad_y1, pad_x2, pad_y2)

    # join drains and gates to the straps
    for index, device in enumerate(pattern):
        x = index * unit_pitch
        gate_bar(x, device == "B")
        for column in range(1, UNIT_FINGERS, 2):
            x1 = x + column_x(column)
            if device == "A":
                box("Metal1", x1, FINGER_W - 0.01, x1 + CONT, strap_low + 0.01)
            else:
                box("Metal1", x1, 0.01, x1 + CONT, mirror(strap_low) - 0.01)

    box("Metal1", column_w, strap_low, row_len - column_w, strap_high)
    box("Metal1", column_w, mirror(strap_low), row_len - column_w, mirror(strap_high))

    # tie the sources to the tail strap
    pad = VIA / 2 + 0.01
    via_low = middle - VIA / 2
    for column in range(0, units * UNIT_FINGERS + 1, 2):
        x = column_x(column) + CONT / 2
        box("Metal1", x - pad, via_low - ENDCAP, x + pad, via_low + VIA + ENDCAP)
        box("Metal2", x - VIA / 2 - ENDCAP, middle - PAD_H / 2, x + VIA / 2 + ENDCAP, middle + PAD_H / 2)
        for layer in ("Via1", "Via2", "Via3"):
            box(layer, x - VIA / 2, via_low, x + VIA / 2, via_low + VIA)

    # place shorted dummies at both ends
    tie_inner_high = strap_high + TIE_GAP
    tie_inner_low = mirror(tie_inner_high)
    dummies = (-DUMMY_GAP - unit_w, row_len + DUMMY_GAP)
    for x in dummies:
        place(unit, x, 0)
        gate_bar(x, True)
        gate_bar(x, False)
        box("Metal1", x, tie_inner_low - 0.2, x + unit_w, tie_inner_high + 0.2)

    # ring the block with substrate ties
    ring_left = dummies[0] - TIE_GAP - TIE_W
    ring_right = dummies[1] + unit_w + TIE_GAP + TIE_W
    ring_bottom = tie_inner_low - TIE_W
    ring_top = tie_inner_high + TIE_W
    ring_w = ring_right - ring_left
    side_gap = 0.4

    def tie(w, l, x, y):
        cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{w:.2f}u", "l": f"{l:.2f}u"})
        place(cell, x, y)

    tie(ring_w, TIE_W, ring_left, ring_bottom)
    tie(ring_w, TIE_W, ring_left, tie_inner_high)
    side = tie_inner_high - tie_inner_low - 2 * side_gap
    tie(TIE_W, side, ring_left, tie_inner_low + side_gap)
    tie(TIE_W, side, ring_right - TIE_W, tie_inner_low + side_gap)
    inset = 0.08
    box("Metal1", ring_left + inset, ring_bottom + inset, ring_right - inset, tie_inner_low - inset)
    box("Metal1", ring_left + inset, tie_inner_high + inset, ring_right - inset, ring_top - inset)
    box("Metal1", ring_left + inset, ring_bottom + inset, ring_left + TIE_W - inset, ring_top - inset)
    box("Metal1", ring_right - TIE_W + inset, ring_bottom + inset, ring_right - inset, ring_top - inset)

    # run the tail strap and its legs to the bottom edge
    bottom_edge = ring_bottom - PSD_OVER
    top_edge = ring_top + PSD_OVER
    for layer in ("Metal3", "Metal4"):
        box(layer, ring_left, middle - TAIL_W / 2, ring_right, middle + TAIL_W / 2)
    for x in (ring_left, ring_right - LEG_W):
        for layer in ("Metal2", "Metal3", "Metal4"):
            box(layer, x, bottom_edge, x + LEG_W, middle + TAIL_W / 2)
        for layer in ("Via2", "Via3"):
            via_array(layer, x, bottom_edge, x + LEG_W, middle - TAIL_W / 2, 0.1)

    # lift the tank straps to TopMetal2
    stack = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": "Metal1",
        "t_layer": "TopMetal2",
    })
    strap_middle = (strap_low + strap_high) / 2
    tankp_x = centre - PORT_OFFSET
    tankn_x = centre + PORT_OFFSET
    place(stack, tankp_x, strap_middle)
    place(stack, tankn_x, mirror(strap_middle))

    # Run both risers down to the tankn strap, because equal lengths of
    # TopMetal2 keep the two tank nets loaded alike.
    riser_bottom = mirror(strap_middle) - PORT_W / 2
    for x in (tankp_x, tankn_x):
        box("TopMetal2", x - PORT_W / 2, riser_bottom, x + PORT_W / 2, top_edge)

    # label the ports
    label("TopMetal2.text", "tankp", tankp_x, top_edge - PORT_W / 2)
    label("TopMetal2.text", "tankn", tankn_x, top_edge - PORT_W / 2)
    label("Metal2.text", "tail", ring_left + LEG_W / 2, bottom_edge + 0.5)
    label("Metal2.text", "tail", ring_right - LEG_W / 2, bottom_edge + 0.5)
    label("Metal1.text", "vss", centre, ring_bottom + TIE_W / 2)

    return top
