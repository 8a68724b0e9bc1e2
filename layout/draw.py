# vco layout driver

import importlib
import os
import sys

import pya

CELLS = ("vco_pair", "vco_varactor", "vco_bank")


def main():
    root = os.getcwd()
    sys.path.insert(0, os.path.join(root, "layout"))
    from sg13 import DrawError, kit_library
    kit_library()
    out = os.path.join(root, "build", "gds")
    os.makedirs(out, exist_ok=True)

    # pick the blocks named on the command line, or all of them
    wanted = [name for name in globals().get("cells", "").split(",") if name] or CELLS
    for name in wanted:
        if name not in CELLS:
            raise DrawError(f"draw: unknown block {name}")
        print(f"draw: {name}", flush=True)
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        module = importlib.import_module(name)
        top = module.draw(layout)
        if top.name != name:
            raise DrawError(f"draw: {name} drew a top cell named {top.name}")
        layout.write(os.path.join(out, f"{name}.gds"))
        box = top.dbbox()
        print(f"draw: {name} is {box.width():.2f} by {box.height():.2f} um", flush=True)


main()
