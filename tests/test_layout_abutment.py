# ==============================================================================
# test_layout_abutment.py: sense_column edges for abutment in the array
# ==============================================================================

import sys

import klayout.db as db
import pytest

from frafuse.center import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import schematic  # noqa: E402

SHARED = ["vvdd", "vss", "vbp", "vbc", "row0", "row1", "row2", "row3", "strobe", "park",
          "ref_sel", "ref_sel_low", "ref_sel_high", "latch_en"]
OWN    = ["bl", "ref", "data", "fuse0", "fuse1", "fuse2", "fuse3"]
LABELS = {67: (67, 20), 68: (68, 20), 69: (69, 20)}


@pytest.fixture(scope="module")
def column():
    from column import draw_sense_column
    from latch import draw_sense_latch
    sizes = ROOT / "netlist" / "sizes.spice"
    netlist = schematic.Netlist(sizes.parent, schematic.read_sizes(sizes))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_sense_column(layout, netlist, draw_sense_latch(layout, netlist))
    return layout, cell


def shapes(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*key))).merged()


def cut(region, box, x):
    probe = db.Region(db.Box(x - 1, box.bottom - 10, x + 1, box.top + 10))
    return sorted((p.bbox().bottom, p.bbox().top) for p in (region & probe).merged().each())


def labels(layout, cell):
    found = {}
    for layer in LABELS:
        for text in cell.shapes(layout.layer(layer, 5)).each(db.Shapes.STexts):
            found.setdefault(text.text_string, []).append((layer, text.text_pos))
    return found


def under(layout, cell, layer, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return [p.bbox() for p in shapes(layout, cell, LABELS[layer]).interacting(probe).each()]


# ------------------------------------------------------------------------------
# Abutment
# ------------------------------------------------------------------------------

def test_ports_are_shared_or_own():
    text = (ROOT / "netlist" / "sense_column.spice").read_text()
    header = next(line for line in schematic.logical_lines(text) if line.startswith(".subckt sense_column"))
    inner = ["bl", "ref"]
    assert sorted(header.split()[2:]) == sorted(SHARED + [net for net in OWN if net not in inner])


def test_edges_match_on_every_layer(column):
    """A column abutted at its pitch meets its neighbour shape for shape."""
    layout, cell = column
    box = cell.bbox()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 5:
            continue
        region = shapes(layout, cell, (info.layer, info.datatype))
        assert cut(region, box, box.left) == cut(region, box, box.right), f"layer {info.layer}/{info.datatype}"


def test_shared_lines_run_across(column):
    layout, cell = column
    box = cell.bbox()
    found = labels(layout, cell)
    for net in SHARED:
        spans = [b for layer, point in found[net] if layer == 68 for b in under(layout, cell, layer, point)]
        assert any(b.left == box.left and b.right == box.right for b in spans), f"{net} is not on a met1 line across"


def test_own_lines_stay_inside(column):
    layout, cell = column
    box = cell.bbox()
    found = labels(layout, cell)
    for net in OWN:
        assert found.get(net), f"{net} is not labelled"
        for layer, point in found[net]:
            for b in under(layout, cell, layer, point):
                assert box.left < b.left and b.right < box.right, f"{net} reaches a side edge"
