# layout pictures

import os

import pya

CELLS = ("vco_pair", "vco_varactor", "vco_bank")
WIDTH = 900


def main():
    root = os.getcwd()
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    for name in CELLS:
        gds = os.path.join(root, "build", "gds", f"{name}.gds")
        out = os.path.join(root, "doc", f"layout_{name}.png")

        # load the block with the kit's colours
        view = pya.LayoutView()
        view.load_layout(gds, False)
        view.load_layer_props(properties)
        view.max_hier()
        view.zoom_fit()

        # keep the aspect ratio of the block
        box = view.active_cellview().cell.dbbox()
        height = max(200, round(WIDTH * box.height() / box.width()))
        view.save_image(out, WIDTH, height)
        print(f"picture: {out} ({WIDTH} by {height})", flush=True)


main()
