# ==============================================================================
# draw.py: draws the analog leaf blocks to GDS
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

from column import draw_sense_column
from header import draw_pd_header
from latch import draw_sense_latch
from mirror import draw_mirror_bias
from schematic import Netlist, read_sizes

# ------------------------------------------------------------------------------
# Cells to GDS
# ------------------------------------------------------------------------------

def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: draw.py SIZES.spice OUTPUT_FOLDER")
    # device sizes from the block netlists beside sizes.spice, its names resolved
    sizes = Path(sys.argv[1])
    netlist = Netlist(sizes.parent, read_sizes(sizes))
    output = Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    latch = draw_sense_latch(layout, netlist)
    column = draw_sense_column(layout, netlist, latch)
    mirror = draw_mirror_bias(layout, netlist)
    header = draw_pd_header(layout, netlist, output / "pd_header_strap.txt")

    write(layout, latch, output / "sense_latch.gds")
    write(layout, column, output / "sense_column.gds")
    write(layout, mirror, output / "mirror_bias.gds")
    write(layout, header, output / "pd_header.gds")


if __name__ == "__main__":
    main()
