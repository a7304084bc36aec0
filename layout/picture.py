# ==============================================================================
# picture.py: PNG of a GDS cell for the datasheet
# ==============================================================================

import os
import sys

import klayout.lay as lay

HEIGHT = 900   # pixels; the width follows the cell


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds CELL.png")
    source, target = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    cellview = view.active_cellview()
    box = cellview.layout().top_cell().dbbox().enlarged(0.5, 0.5)
    width = max(1, round(HEIGHT * box.width() / box.height()))
    view.save_image_with_options(target, width, HEIGHT, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
