# ==============================================================================
# test_layout_sizes.py: device sizes that the layout reads from the netlists
# ==============================================================================
# layout/schematic.py needs no klayout, so these run on the plain Python.

import shutil
import sys

import pytest

from frafuse.center import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import schematic  # noqa: E402

SIZES = """\
.param unit  = 1.5
.param width = {2*unit + 1}
"""

CELL = """\
* a test cell
.include sizes.spice
.subckt cell a b vss
* first device
XMone a b vss vss sky130_fd_pr__nfet_01v8 w={width} l=0.15
+ ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
XMtwo a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=150m
XRres a vss vss sky130_fd_pr__res_high_po w=0.69 l={unit*2}
Xsub a b other
.ends cell
"""


def folder(tmp_path, cell=CELL):
    (tmp_path / "sizes.spice").write_text(SIZES)
    (tmp_path / "cell.spice").write_text(cell)
    return schematic.Netlist(tmp_path)


def test_known_cell(tmp_path):
    cell = folder(tmp_path).subckt("cell")
    assert cell.devices["XMone"] == schematic.Device("XMone", "nfet_01v8", 4.0, 0.15)
    assert cell.devices["XMtwo"].l == pytest.approx(0.15)
    assert cell.devices["XRres"] == schematic.Device("XRres", "res_high_po", 0.69, 3.0)
    assert cell.instances == {"Xsub": "other"}
    parts = schematic.claim(cell, {"pair": (("XMone", "XMtwo"), 2), "res": (("XRres",), 1)})
    assert parts["pair"] == schematic.Drawn(("XMone", "XMtwo"), "nfet_01v8", 4.0, pytest.approx(0.15), 2)


def test_known_latch():
    """The project's latch: the pair's width comes from sizes.spice."""
    netlist = schematic.Netlist(ROOT / "netlist")
    latch = netlist.subckt("sense_latch")
    assert latch.devices["XMin_p"].w == pytest.approx(netlist.sizes["pair_width"])
    assert latch.devices["XMin_p"].l == 0.5
    assert latch.devices["XMtail"] == schematic.Device("XMtail", "pfet_01v8", 6.0, 0.15)
    assert len(latch.devices) == 35


def test_layout_parts_cover_the_netlists():
    """Every device of the drawn blocks is in one part of their layout, and
    the column's parts agree with what its drawing assumes."""
    import column
    import latch
    netlist = schematic.Netlist(ROOT / "netlist")
    parts = schematic.claim(netlist.subckt("sense_latch"), latch.PARTS)
    assert parts["input"].w == pytest.approx(netlist.sizes["pair_width"])
    parts = column.column_parts(netlist)
    assert parts["mirror"].w == pytest.approx(netlist.sizes["leg_width"])
    assert parts["reference"].l == pytest.approx(netlist.sizes["ref_length"])
    assert parts["reference_low"].l == pytest.approx(netlist.sizes["ref_low_length"])
    assert parts["reference_high"].l == pytest.approx(netlist.sizes["ref_high_length"])
    assert parts["replica"].devices == ("XMselect", "XMselect_low", "XMselect_high")
    assert parts["dummy"].devices == ("XMdummy",)


# ------------------------------------------------------------------------------
# Reference leg of the drawn column
# ------------------------------------------------------------------------------

def column_netlist(tmp_path, old, new):
    """The project's netlists with one change to ref_leg.spice."""
    for path in (ROOT / "netlist").glob("*.spice"):
        shutil.copy(path, tmp_path)
    leg = tmp_path / "ref_leg.spice"
    text = leg.read_text()
    assert old in text
    leg.write_text(text.replace(old, new))
    return schematic.Netlist(tmp_path)


def test_branch_lengths():
    """The margin branches are 1.0 and 3.45 kohm at 325 ohm a square, and
    the normal one, centred by make center, lies between them."""
    import column
    parts = column.column_parts(schematic.Netlist(ROOT / "netlist"))
    normal, low, high = (parts[name].l for name in column.BRANCHES.values())
    assert list(column.BRANCHES) == ["ref_sel", "ref_sel_low", "ref_sel_high"]
    assert low == pytest.approx(1.005, abs=0.01)
    assert high == pytest.approx(6.199, abs=0.01)
    assert low < normal < high


@pytest.mark.parametrize("old, new, message", [
    ("XRhigh high_bottom vss vss sky130_fd_pr__res_high_po w=0.69", "XRhigh high_bottom vss vss sky130_fd_pr__res_high_po w=1.41",
     "reference_high is drawn as the kit's 0.69 um"),
    ("XMselect_low ref ref_sel_low low_bottom vss sky130_fd_pr__nfet_01v8 w={select_width}",
     "XMselect_low ref ref_sel_low low_bottom vss sky130_fd_pr__nfet_01v8 w={2*select_width}",
     "draws XMselect and XMselect_low alike"),
    ("XMdummy ref", "XMdummy2 ref", "XMdummy, which the netlist doesn't hold"),
    (".ends ref_leg", "XMextra ref vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends ref_leg",
     "doesn't draw XMextra"),
])
def test_reference_leg_refused(tmp_path, old, new, message):
    import column
    with pytest.raises(ValueError, match=message):
        column.column_parts(column_netlist(tmp_path, old, new))


def test_missing_device(tmp_path):
    cell = folder(tmp_path).subckt("cell")
    with pytest.raises(ValueError, match="XMthree, which the netlist doesn't hold"):
        schematic.claim(cell, {"pair": (("XMone", "XMtwo", "XMthree"), 1), "res": (("XRres",), 1)})


def test_undrawn_device(tmp_path):
    cell = folder(tmp_path).subckt("cell")
    with pytest.raises(ValueError, match="doesn't draw XRres"):
        schematic.claim(cell, {"pair": (("XMone", "XMtwo"), 1)})


def test_parts_disagree(tmp_path):
    cell = folder(tmp_path, CELL.replace("w=4 l=150m", "w=5 l=150m")).subckt("cell")
    with pytest.raises(ValueError, match="draws XMone and XMtwo alike"):
        schematic.claim(cell, {"pair": (("XMone", "XMtwo"), 1), "res": (("XRres",), 1)})


def test_missing_subckt(tmp_path):
    netlist = folder(tmp_path)
    (tmp_path / "other.spice").write_text(CELL)
    with pytest.raises(ValueError, match="0 definitions of subcircuit other"):
        netlist.subckt("other")


@pytest.mark.parametrize("garbled, message", [
    ("w=4..5", "not a SPICE number"),
    ("w=x4", "not a SPICE number"),
    ("w={widht}", "unknown parameter 'widht'"),
    ("w={2*}", "unsupported expression"),
    ("w=4u", "outside"),
    ("w=4um", "outside"),
    ("w=-4", "outside"),
    ("w=4 m=2", "m, which the layout doesn't draw"),
    ("w=4 junk", "garbled parameters"),
    ("", "has no w="),
])
def test_garbled_size(tmp_path, garbled, message):
    cell = CELL.replace("w=4 l=150m", f"{garbled} l=150m")
    with pytest.raises(ValueError, match=message):
        folder(tmp_path, cell).subckt("cell")
