"""Draw the ota1 layout as a small PNG for the README (doc/plots/ota1_layout.png).

Run as: $PYTHON_EXE layout/plot.py build/layout/ota1.gds doc/plots/ota1_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, as GDS layer/datatype
SHOWN = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"]


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"plot.py: no layout {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source_layer >= 0 and f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 700)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
