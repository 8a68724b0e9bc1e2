# vco_pair layout

import functools

import sg13

# schematic sizes (XM1, XM2)
FINGER_W = 2.0
FINGER_L = 0.13
FINGERS = 36

# DC drain current of one device, the 1.6 mA tail split with margin
DEVICE_MA = 1.0
PAIR_LOAD_FF = 220.0  # pair capacitance per side, shared by the drains of a side

# arrangement
UNIT_FINGERS = 2
TAIL_W = 0.6
LEG_W = 2.0
TIE_W = 1.0
TIE_GAP = 2.0
WELL_GAP = 0.8
WELL_OVER = 0.24
DUMMY_GAP = 0.21
DUMMY_OVER = 0.2

# Each drain leaves the active through a neck 0.5 um wide and long. The kit needs 0.22 um
# between the strap and the source columns' ends (M1.e), and the longer neck saves
# about 2 fF per side of coupling to the tail and the other side.
NECK_W = 0.5
NECK_H = 0.5

# Each side's strap is Metal1 and Metal2 over the whole row, lifted to TopMetal2 by one
# tower that grows away from the row and carries the port. The tankp tower ends at the
# row centre and the tankn tower starts there, so no upper metal of one side faces the
# other's across the row, because that coupling counts twice in the load. Each unit of
# tower length still adds about 0.5 fF per side at ss_cold, which sets its length.
# The strap ends stay 0.3 um inside the row. Against 0.1 um this saves 0.4 fF per side,
# mostly to the shorted dummies beside them.
STRAP_W = 2.4
STRAP_INSET = 0.3
STRAP_LAYERS = ("Metal1", "Metal2")
TOWER_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
STACK_CUTS = ("Via2", "Via3", "Via4")

# tankp tower as first and last unit, tankn has the half-turn image
TOWER_UNITS = ((10, 17),)
TOWER_H = 8.0

# Trim the tower's outer end to just over the 7.78 um that holds four TopVia2 columns,
# and spend the saving on a wider strap beyond the tower, where the farthest drains are.
TOWER_TRIM = 0.37
FAR_W = 0.5

# Via1 blocks of two columns need no wider row space (V1.b1), so six rows fit the strap
VIA_COLUMNS = 2
VIA_ROWS = 6
TOP_VIA1 = 0.42
TOP_VIA1_OVER = 0.42
TOP_VIA2 = 0.9
TOP_VIA2_SPACE = 1.06
TOP_VIA2_OVER = 0.5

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

# row, derived from the PCell
FINGER_PITCH = CONT + 2 * GATE_CONT + FINGER_L
COLUMN_W = CONT + 2 * CONT_ACTIV
UNIT_PITCH = UNIT_FINGERS * FINGER_PITCH
UNIT_W = UNIT_PITCH + COLUMN_W
UNITS = 2 * FINGERS // UNIT_FINGERS
ROW_LEN = UNITS * UNIT_PITCH + COLUMN_W
CENTRE = ROW_LEN / 2

# tankp strap above the row, tankn strap below it
STRAP_LOW = FINGER_W + NECK_H
STRAP_HIGH = STRAP_LOW + STRAP_W
STRAP_LEFT = STRAP_INSET
STRAP_RIGHT = ROW_LEN - STRAP_INSET
TOWER_TOP = STRAP_LOW + TOWER_H
OUTER = max(STRAP_HIGH, TOWER_TOP)
TOWER_MIDDLE = (STRAP_LOW + TOWER_TOP) / 2


def mirror(y):
    return FINGER_W - y


def pattern():
    """Device of each unit, A for XM1 (drain on tankp) and B for XM2."""
    # Order the units ABBA in the left half and mirror it with the devices
    # swapped in the right half, so a half turn about the row centre maps
    # every XM1 unit onto an XM2 unit.
    half = UNITS // 2
    left = ("ABBA" * half)[:half]
    return left + left[::-1].translate(str.maketrans("AB", "BA"))


def drain_x(index):
    """Centre of the drain column of a unit."""
    return index * UNIT_PITCH + CONT_ACTIV + FINGER_PITCH + CONT / 2


def cuts(low, high, size, space):
    """As many cuts as fit between low and high, centred."""
    count = int((high - low + space) / (size + space))
    first = (low + high - count * (size + space) + space) / 2
    return [(first + i * (size + space), first + i * (size + space) + size) for i in range(count)]


def via_columns(index):
    """Via1 columns of one unit's block, centred on its drain."""
    pitch = VIA + VIA_SPACE
    first = drain_x(index) - (VIA_COLUMNS * pitch - VIA_SPACE) / 2
    return [(first + i * pitch, first + i * pitch + VIA) for i in range(VIA_COLUMNS)]


def via_rows(low, high):
    pitch = VIA + VIA_SPACE
    first = (low + high - VIA_ROWS * pitch + VIA_SPACE) / 2
    return [(first + j * pitch, first + j * pitch + VIA) for j in range(VIA_ROWS)]


def turn(upper, x1, y1, x2, y2):
    """A box drawn for tankp, or its half-turn image about the row centre for tankn."""
    if upper:
        return x1, y1, x2, y2
    return ROW_LEN - x2, mirror(y2), ROW_LEN - x1, mirror(y1)


def tower_span(first, last):
    return drain_x(first) - UNIT_PITCH / 2 + TOWER_TRIM, drain_x(last) + UNIT_PITCH / 2


def port_unit():
    """Unit under the port, the middle of the towers."""
    return (TOWER_UNITS[0][0] + TOWER_UNITS[-1][1]) // 2


def nearest_unit(x, first, last):
    return min(range(first, last + 1), key=lambda index: abs(drain_x(index) - x))


def tower_cuts(first, last):
    """Cuts of one tankp tower by layer, grouped by the unit whose drain is nearest."""
    x1, x2 = tower_span(first, last)
    low, top = STRAP_LOW, TOWER_TOP
    arrays = [(layer, x1 + ENDCAP, low + ENDCAP, x2 - ENDCAP, top - ENDCAP,
               VIA, VIA_SPACE, VIA_ARRAY_SPACE) for layer in STACK_CUTS]
    arrays.append(("TopVia1", x1 + TOP_VIA1_OVER, low + TOP_VIA1_OVER,
                   x2 - TOP_VIA1_OVER, top - TOP_VIA1_OVER, TOP_VIA1, TOP_VIA1, TOP_VIA1))
    arrays.append(("TopVia2", x1 + TOP_VIA2_OVER, low + TOP_VIA2_OVER,
                   x2 - TOP_VIA2_OVER, top - TOP_VIA2_OVER, TOP_VIA2, TOP_VIA2_SPACE,
                   TOP_VIA2_SPACE))
    groups = {}
    for layer, left, bottom, right, top, size, space, row_space in arrays:
        rows = cuts(bottom, top, size, row_space)
        for column in cuts(left, right, size, space):
            unit = nearest_unit((column[0] + column[1]) / 2, first, last)
            groups.setdefault((layer, unit), []).extend((column, row) for row in rows)
    return groups


def side_straps():
    """Net, strap bottom and top, and the device whose drains it collects."""
    return (("tankp", STRAP_LOW, STRAP_HIGH, "A"),
            ("tankn", mirror(STRAP_HIGH), mirror(STRAP_LOW), "B"))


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

    middle = FINGER_W / 2
    order = pattern()

    def column_x(index):
        return CONT_ACTIV + index * FINGER_PITCH

    def gate_x(index):
        return CONT_ACTIV + CONT + GATE_CONT + index * FINGER_PITCH

    # place the units
    unit = layout.create_cell("nmos", "SG13_dev", {
        "w": f"{FINGER_W * UNIT_FINGERS:g}u",
        "l": f"{FINGER_L:g}u",
        "ng": str(UNIT_FINGERS),
    })
    for index in range(UNITS):
        place(unit, index * UNIT_PITCH, 0)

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
        pad_y2 = max(pad_y1 + CONT, STRAP_LOW + 0.01)
        if not upper:
            pad_y1, pad_y2 = mirror(pad_y1), mirror(pad_y2)
        box("Metal1", pad_x1, pad_y1, pad_x2, pad_y2)

    # join drains and gates to the straps
    for index, device in enumerate(order):
        gate_bar(index * UNIT_PITCH, device == "B")
        x = drain_x(index)
        if device == "A":
            box("Metal1", x - NECK_W / 2, FINGER_W - 0.01, x + NECK_W / 2, STRAP_LOW + 0.01)
        else:
            box("Metal1", x - NECK_W / 2, mirror(FINGER_W - 0.01), x + NECK_W / 2, mirror(STRAP_LOW + 0.01))

    # strap every drain, with a via block over each one
    for net, low, high, device in side_straps():
        upper = device == "A"
        far = tower_span(*TOWER_UNITS[-1])[1]
        for layer in STRAP_LAYERS:
            box(layer, STRAP_LEFT, low, STRAP_RIGHT, high)
            box(layer, *turn(upper, far, STRAP_HIGH, STRAP_RIGHT, STRAP_HIGH + FAR_W))
        for index in range(UNITS):
            for x1, x2 in via_columns(index):
                for y1, y2 in via_rows(low, high):
                    box("Via1", x1, y1, x2, y2)

        # lift the strap to TopMetal2
        for first, last in TOWER_UNITS:
            x1, x2 = tower_span(first, last)
            for layer in TOWER_LAYERS:
                box(layer, *turn(upper, x1, STRAP_LOW, x2, TOWER_TOP))
            for (layer, _), group in tower_cuts(first, last).items():
                for (cx1, cx2), (cy1, cy2) in group:
                    box(layer, *turn(upper, cx1, cy1, cx2, cy2))
        port_x = drain_x(port_unit())
        label("TopMetal2.text", net, port_x if upper else ROW_LEN - port_x,
              TOWER_MIDDLE if upper else mirror(TOWER_MIDDLE))

    # tie the sources to the tail strap
    pad = VIA / 2 + 0.01
    via_low = middle - VIA / 2
    for column in range(0, UNITS * UNIT_FINGERS + 1, 2):
        x = column_x(column) + CONT / 2
        box("Metal1", x - pad, via_low - ENDCAP, x + pad, via_low + VIA + ENDCAP)
        box("Metal2", x - VIA / 2 - ENDCAP, middle - PAD_H / 2, x + VIA / 2 + ENDCAP, middle + PAD_H / 2)
        box("Via1", x - VIA / 2, via_low, x + VIA / 2, via_low + VIA)

    # place shorted dummies at both ends
    tie_inner_high = OUTER + TIE_GAP
    tie_inner_low = mirror(tie_inner_high)
    dummies = (-DUMMY_GAP - UNIT_W, ROW_LEN + DUMMY_GAP)
    for x in dummies:
        place(unit, x, 0)
        gate_bar(x, True)
        gate_bar(x, False)
        box("Metal1", x, tie_inner_low - DUMMY_OVER, x + UNIT_W, tie_inner_high + DUMMY_OVER)

    # Close each ring with side strips that abut the full-width strips, so the
    # Activ has no gap at the corners.
    def ring(cell_name, left, bottom, right, top_y, width, net, inset):
        def strip(w, l, x, y):
            cell = layout.create_cell(cell_name, "SG13_dev", {"w": f"{w:.2f}u", "l": f"{l:.2f}u"})
            place(cell, x, y)

        strip(right - left, width, left, bottom)
        strip(right - left, width, left, top_y - width)
        side = top_y - bottom - 2 * width
        strip(width, side, left, bottom + width)
        strip(width, side, right - width, bottom + width)
        box("Metal1", left + inset, bottom + inset, right - inset, bottom + width - inset)
        box("Metal1", left + inset, top_y - width + inset, right - inset, top_y - inset)
        box("Metal1", left + inset, bottom + inset, left + width - inset, top_y - inset)
        box("Metal1", right - width + inset, bottom + inset, right - inset, top_y - inset)
        label("Metal1.text", net, CENTRE, bottom + width / 2)

    # ring the pair with substrate ties
    ring_left = dummies[0] - TIE_GAP - TIE_W
    ring_right = dummies[1] + UNIT_W + TIE_GAP + TIE_W
    ring_bottom = tie_inner_low - TIE_W
    ring_top = tie_inner_high + TIE_W
    ring("ptap1", ring_left, ring_bottom, ring_right, ring_top, TIE_W, "vss", 0.08)

    # ring the substrate ties with an n-well tie on vdd
    well = WELL_GAP + TIE_W
    ring("ntap1", ring_left - well, ring_bottom - well, ring_right + well, ring_top + well,
         TIE_W, "vdd", 0.08)

    # Run the tail strap on Metal2 and its legs to the bottom edge. Metal3 and Metal4
    # beside the straps added 2 fF per side.
    bottom_edge = ring_bottom - well - WELL_OVER
    box("Metal2", ring_left, middle - TAIL_W / 2, ring_right, middle + TAIL_W / 2)
    for x in (ring_left, ring_right - LEG_W):
        for layer in ("Metal2", "Metal3", "Metal4"):
            box(layer, x, bottom_edge, x + LEG_W, middle + TAIL_W / 2)
        for layer in ("Via2", "Via3"):
            via_array(layer, x, bottom_edge, x + LEG_W, middle - TAIL_W / 2, 0.1)
        label("Metal2.text", "tail", x + LEG_W / 2, bottom_edge + 0.5)

    return top


def tank_paths():
    """Drain straps as resistor networks, one per side, for the tank-path check."""
    networks = []
    for net, _, _, device in side_straps():
        upper = device == "A"

        # Declare tankp in its own frame and turn every point for tankn, whose
        # unit index runs the other way.
        def point(x, y):
            x1, y1, _, _ = turn(upper, x, y, x, y)
            return x1, y1

        def window(x1, y1, x2, y2):
            return turn(upper, x1, y1, x2, y2)

        def unit(index):
            return index if upper else UNITS - 1 - index

        middle = (STRAP_LOW + STRAP_HIGH) / 2
        legs = []
        sources = {}
        currents = {}
        drains = [index for index in range(UNITS) if pattern()[unit(index)] == device]

        # straps along the row
        for layer, name in (("Metal1", "m1"), ("Metal2", "m2")):
            for index in range(UNITS - 1):
                legs.append(("strip", f"{name}_{index}", f"{name}_{index + 1}", layer,
                             point(drain_x(index), middle), point(drain_x(index + 1), middle)))

        # via block over every drain
        for index in range(UNITS):
            x = drain_x(index)
            legs.append(("via", f"m1_{index}", f"m2_{index}", "Via1",
                         window(x - UNIT_PITCH / 2, STRAP_LOW, x + UNIT_PITCH / 2, STRAP_HIGH)))

        # drains from the active edge into the strap
        for index in drains:
            x = drain_x(index)
            legs.append(("strip", f"drain_{index}", f"m1_{index}", "Metal1",
                         point(x, FINGER_W), point(x, middle)))
            sources[f"drain {unit(index)}"] = f"drain_{index}"
            currents[f"drain_{index}"] = DEVICE_MA / len(drains)

        # towers, one node per unit on each layer
        levels = ("m2", "m3", "m4", "m5", "t1", "t2")
        tower_y = TOWER_MIDDLE
        for first, last in TOWER_UNITS:
            for layer, name in zip(TOWER_LAYERS[1:-1], levels[1:5]):
                for index in range(first, last):
                    legs.append(("strip", f"{name}_{index}", f"{name}_{index + 1}", layer,
                                 point(drain_x(index), tower_y),
                                 point(drain_x(index + 1), tower_y)))
            for (layer, index), group in tower_cuts(first, last).items():
                low = levels[(*STACK_CUTS, "TopVia1", "TopVia2").index(layer)]
                high = levels[levels.index(low) + 1]
                xs = [x for (x, _), _ in group] + [x for (_, x), _ in group]
                ys = [y for _, (y, _) in group] + [y for _, (_, y) in group]
                legs.append(("via", f"{low}_{index}", f"{high}_{index}", layer,
                             window(min(xs) - 0.01, min(ys) - 0.01, max(xs) + 0.01, max(ys) + 0.01)))

        # TopMetal2 to the port
        first, last = TOWER_UNITS[0][0], TOWER_UNITS[-1][1]
        for index in range(first, last):
            legs.append(("strip", f"t2_{index}", f"t2_{index + 1}", "TopMetal2",
                         point(drain_x(index), TOWER_MIDDLE), point(drain_x(index + 1), TOWER_MIDDLE)))
        other = "tankn" if net == "tankp" else "tankp"
        networks.append({
            "net": net,
            "port": f"t2_{port_unit()}",
            "legs": legs,
            "sources": sources,
            "current_ma": currents,
            "c_ff": {name: PAIR_LOAD_FF / len(drains) for name in sources},
            "branches": [{
                "name": "drains",
                "sources": list(sources),
                "element": {"model": "sg13_lv_nmos", "terminal": "d", "net": net, "gate": other},
                "merged": True,
            }],
        })
    return networks
