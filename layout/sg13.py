# SG13G2 layers and PCells

import pya

LIBRARY = "SG13_dev"


class DrawError(Exception):
    """A block that can't be drawn; KLayout exits non-zero on it, unlike on SystemExit."""


def kit_library():
    """The kit's PCell library, which KLayout loads at start-up and may have failed to."""
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise DrawError(f"the kit's PCell library {LIBRARY} did not load; see the messages above")
    return library

# drawing layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# add the pin and text datatypes of the metals
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PIN = 2
TEXT = 25
LAYERS.update({f"{metal}.pin": (LAYERS[metal][0], PIN) for metal in METALS})
LAYERS.update({f"{metal}.text": (LAYERS[metal][0], TEXT) for metal in METALS})


def um(value):
    return f"{value:g}u"


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    corners = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(corners)


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(pya.DText(text, x, y))


def device(layout, name, **params):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise DrawError(f"{LIBRARY} has no PCell {name}")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(pya.DCellInstArray(child.cell_index(), trans))
