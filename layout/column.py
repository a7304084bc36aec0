# ==============================================================================
# column.py: sense_column drawn around the sense_latch cell
# ==============================================================================

import klayout.db as db

from devices import (CONTACT, ENDCAP, IMPLANT, LAYERS, RES_GAP, RES_RPM, RES_WIDTH, SD_LENGTH, SLOT_LENGTH,
                     THRESHOLD, WELL_OVER, Mos, gate_bar, gate_pad, label, mos, poly_contact, rect, res_high_po, strap,
                     tap, um, via_stack)
from latch import RAIL_HEIGHT
from schematic import claim, count_instances

# ------------------------------------------------------------------------------
# Floor plan, nm
# ------------------------------------------------------------------------------
# x = 0 is the column's left edge, y = 0 its bottom edge.

CHANNEL      = 700    # left of the latch, for the vss spine
SPINE        = 300
SPINE_EDGE   = 350    # spine centre to the column edge
LINE         = 300    # met1 lines across the column
TRACK        = 260
TRACK_PITCH  = 560
WIRE         = 200
TRUNK        = 260    # bitline and reference node, met2
TRUNK_GAP    = 2000   # bitline to reference node, centre to centre
RAIL_TAP     = 340
RAIL_GAP     = 500    # row edge to rail centre
RAIL_GAP_PAD = 850    # the same where gates have pads on the rail side
LINE_GAP     = 530    # rail centre to the next gate line
PAD_Y        = 365    # diffusion edge to the centre of a gate pad
TAP_EDGE     = 300
DUMMY_GAP    = 80     # diffusion to field dummy poly
BAR_GAP      = 350    # cascode gate bar, clear of the field dummies
STRIP_GAP    = 340    # cascode diffusion to the poly strip that joins its field dummies
STRIP        = 330
WELL_TAP     = 1200   # cascode diffusion to the well's bottom tap
CLEAR        = 500    # taps kept this far from the resistor's rpm
RES_SPACE    = 800    # replica diffusion to the resistor's first strip
HEAD_BELOW   = 1450   # replica rail to the resistor body
HEAD_MARGIN  = 300    # rail centre to the end of a head it lands on
STRAP_Y      = 1100   # replica rail to the ref_bottom strap

# ------------------------------------------------------------------------------
# Devices of the schematic in each part of the drawing, and their fingers
# ------------------------------------------------------------------------------
# Widths and lengths come from the netlists of the column's subcircuits
# (schematic.claim), so that the drawing has no sizes of its own; the finger
# count of each device is the layout's. A part draws its devices alike, so they
# must agree in size. The column holds CELLS fuse cells. The reference leg
# holds a replica select for each of its branches and dummy selects for the
# rest, so the reference node carries as many select drains as the bitline.

CELLS = 4
INSTANCES = {"leg_source": 1, "fuse_cell": CELLS, "ref_leg": 1, "sense_latch": 1}
PARTS = {
    "leg_source": {
        "mirror":  (("XMfuse_mirror", "XMref_mirror"), 2),
        "cascode": (("XMfuse_cascode", "XMref_cascode"), 2),
        "park":    (("XMpark", "XMref_park"), 1),
    },
    "fuse_cell": {
        "select":  (("XMsel",), 1),
    },
    "ref_leg": {
        "replica":        (("XMselect", "XMselect_low", "XMselect_high"), 1),
        "dummy":          (("XMdummy",), 1),
        "reference":      (("XRreference",), 1),
        "reference_low":  (("XRlow",), 1),
        "reference_high": (("XRhigh",), 1),
    },
}

# Branches of the reference leg: the gate line of each replica select and the
# part that holds its resistor. LVS checks the pairing against the netlist.
BRANCHES = {
    "ref_sel":      "reference",
    "ref_sel_low":  "reference_low",
    "ref_sel_high": "reference_high",
}


def column_parts(netlist):
    """Sizes of each part of the column, from its netlists, checked against
    what the drawing assumes of them."""
    count_instances(netlist.subckt("sense_column"), INSTANCES)
    parts = {}
    for subckt, plan in PARTS.items():
        parts.update(claim(netlist.subckt(subckt), plan))
    kinds = {"mirror": P, "cascode": LVT, "park": N, "select": N, "replica": N, "dummy": N}
    kinds.update(dict.fromkeys(BRANCHES.values(), "res_high_po"))
    for name, kind in kinds.items():
        if parts[name].kind != kind:
            raise ValueError(f"{name}: the layout draws {kind}, the netlist has {parts[name].kind} "
                             f"({', '.join(parts[name].devices)})")
    # both rows of the leg pair have one width, and the bands of NMOS one length
    legs = parts["mirror"], parts["cascode"]
    if legs[0].w / legs[0].fingers != legs[1].w / legs[1].fingers:
        raise ValueError("the mirror and cascode fingers of the legs are drawn equally wide, but the netlist's differ")
    select = parts["select"]
    for name in ("replica", "dummy"):
        if (parts[name].w, parts[name].fingers) != (select.w, select.fingers):
            raise ValueError(f"the {name} is drawn as wide as the fuse cell's select, but the netlist's differs")
    for name in ("replica", "dummy", "park"):
        if parts[name].l != select.l or parts[name].fingers != 1:
            raise ValueError(f"the {name} is drawn as a single finger as long as the fuse cell's select, "
                             f"but the netlist's differs")
    if select.fingers != 1:
        raise ValueError("the selects are drawn with one finger each")
    if len(parts["replica"].devices) != len(BRANCHES):
        raise ValueError(f"the layout draws {len(BRANCHES)} reference branches, "
                         f"the netlist has {len(parts['replica'].devices)} replica selects")
    if len(parts["replica"].devices) + len(parts["dummy"].devices) != CELLS:
        raise ValueError(f"the reference node is drawn with {CELLS} select drains, as the bitline has")
    for name in BRANCHES.values():
        if um(parts[name].w) != RES_WIDTH:
            raise ValueError(f"the {name} is drawn as the kit's {RES_WIDTH / 1000:g} um res_high_po, "
                             f"the netlist has w = {parts[name].w:g}")
    if len(MIRROR_ROW) - 1 != 2 * legs[0].fingers or len(CASCODE_ROW) != 2 * legs[1].fingers:
        raise ValueError("MIRROR_ROW and CASCODE_ROW hold the finger counts of the legs")
    return parts


# ------------------------------------------------------------------------------
# Leg pair, ABBA in both rows
# ------------------------------------------------------------------------------
# One finger for each letter, so that the fingers are as wide as the kit's
# model bin of the schematic's single device allows (see the note on leg
# finger binning). The mirror fingers share their sources. Each cascode
# finger has a diffusion of its own, so that bl and ref each get two drain
# regions and the same wiring.

MIRROR_ROW  = ["fuse_mid", "vvdd", "ref_mid", "vvdd", "fuse_mid"]
CASCODE_ROW = [["bl", "fuse_mid"], ["ref_mid", "ref"], ["ref", "ref_mid"], ["fuse_mid", "bl"]]
P, LVT, N = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8"


def even(value):
    """Micrometres to nm on a 10 nm grid, so that centred cuts stay on 5 nm."""
    return 2 * um(value / 2)


def hline(cell, y, x1, x2, height=LINE):
    return rect(cell, "met1", db.Box(x1, y - height // 2, x2, y + height // 2))


def vline(cell, x, y1, y2, width=WIRE):
    return rect(cell, "met2", db.Box(x - width // 2, min(y1, y2), x + width // 2, max(y1, y2)))


def stretch(cell, layer, box, y):
    return rect(cell, layer, db.Box(box.left, min(box.bottom, y), box.right, max(box.top, y)))


def rail(cell, kind, y, width, taps=None):
    """Tap strip with its met1 line across the whole column."""
    left, right = taps or (TAP_EDGE, width - TAP_EDGE)
    strip = db.Box(left, y - RAIL_TAP // 2, right, y + RAIL_TAP // 2)
    strap(cell, tap(cell, kind, strip))
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, db.Box(0, strip.bottom - IMPLANT, width, strip.top + IMPLANT))
    return hline(cell, y, 0, width, RAIL_HEIGHT)


def track_vias(cell, xs, y):
    """Vias from met2 verticals down to a track; verticals closer than a via
    pitch share one via under a met2 patch."""
    xs = sorted(xs)
    groups = [[xs[0]]]
    for x in xs[1:]:
        if x - groups[-1][-1] < 500:
            groups[-1].append(x)
        else:
            groups.append([x])
    for group in groups:
        via_stack(cell, 5 * round(sum(group) / len(group) / 5), y, "met1", "met2")
        rect(cell, "met2", db.Box(group[0] - 130, y - 160, group[-1] + 130, y + 160))


def field_dummy(cell, left, bottom, top, length):
    return rect(cell, "poly", db.Box(left, bottom, left + length, top))


def leg_rows(cell, parts, axis, bottom, width):
    """Cascode row above the well's bottom tap, mirror row above it.

    bottom is the lower edge of the n-well. Returns the top edge of the well,
    the y of both vvdd rails and the x and y of the bl and ref drains.
    """
    w = even(parts["mirror"].w / parts["mirror"].fingers)
    mirror_l, cascode_l = um(parts["mirror"].l), um(parts["cascode"].l)
    tap_y = bottom + WELL_OVER + RAIL_TAP // 2
    cascode_bottom = tap_y + WELL_TAP
    cascode_top = cascode_bottom + w
    vbc_y = cascode_top + BAR_GAP + STRIP // 2
    rm_y, fm_y, vbp_y = (vbc_y + i * TRACK_PITCH for i in (1, 2, 3))
    mirror_bottom = vbp_y + 300 + STRIP // 2
    mirror_top = mirror_bottom + w
    top_y = mirror_top + RAIL_GAP_PAD
    ties = []

    # mirror row, field dummies at both ends on vvdd
    length = len(MIRROR_ROW) * 290 + (len(MIRROR_ROW) - 1) * mirror_l
    mirror = mos(cell, P, axis - length // 2, mirror_bottom, w, mirror_l, len(MIRROR_ROW) - 1)
    bar = gate_bar(cell, mirror, list(range(len(mirror.gates))), "bottom", gap=300)
    strap(cell, bar)
    label(cell, "met1", "vbp", hline(cell, vbp_y, 0, width))
    pad_y = mirror_top + PAD_Y
    for left in (mirror.diff.left - DUMMY_GAP - mirror_l, mirror.diff.right + DUMMY_GAP):
        field_dummy(cell, left, mirror_bottom - ENDCAP, pad_y + STRIP // 2, mirror_l)
        ties.append(poly_contact(cell, left + mirror_l // 2, pad_y, horizontal=False))
    ties += [li for net, li in zip(MIRROR_ROW, mirror.sd) if net == "vvdd"]

    # cascode row, a diffusion for each group, field dummies around them
    spacing = 2 * DUMMY_GAP + cascode_l
    lengths = [len(regions) * 290 + (len(regions) - 1) * cascode_l for regions in CASCODE_ROW]
    x = axis - (sum(lengths) + (len(lengths) - 1) * spacing) // 2
    cascodes, dummies = [], [x - DUMMY_GAP - cascode_l]
    for regions, length in zip(CASCODE_ROW, lengths):
        cascodes.append(mos(cell, LVT, x, cascode_bottom, w, cascode_l, len(regions) - 1, implants=False))
        x += length
        dummies.append(x + DUMMY_GAP)
        x += spacing
    row = db.Box(dummies[0], cascode_bottom, dummies[-1] + cascode_l, cascode_top)
    rect(cell, "psdm", row.enlarged(IMPLANT, IMPLANT))
    rect(cell, "lvtn", row.enlarged(THRESHOLD, THRESHOLD))
    gates = [gate for device in cascodes for gate in device.gates]
    bar = gate_bar(cell, Mos(LVT, row, gates, []), list(range(len(gates))), "top", gap=BAR_GAP)
    strap(cell, bar)
    label(cell, "met1", "vbc", hline(cell, vbc_y, 0, width))

    # the cascode's field dummies meet on a poly strip below the row
    strip_top = cascode_bottom - STRIP_GAP
    for left in dummies:
        field_dummy(cell, left, strip_top - STRIP, cascode_top + ENDCAP, cascode_l)
    rect(cell, "poly", db.Box(dummies[0], strip_top - STRIP, dummies[-1] + cascode_l, strip_top))
    for left in (dummies[0], dummies[-1]):
        ties.append(poly_contact(cell, left + cascode_l // 2, strip_top - STRIP // 2, horizontal=False))

    # fuse_mid and ref_mid: mirror drains down, cascode sources up, to their tracks
    tracks = {"fuse_mid": fm_y, "ref_mid": rm_y}
    pads = {"fuse_mid": [], "ref_mid": []}
    drains = {"bl": [], "ref": []}
    for net, li in zip(MIRROR_ROW, mirror.sd):
        if net in tracks:
            y = li.bottom + CONTACT // 2
            via_stack(cell, li.center().x, y, "li", "met2")
            vline(cell, li.center().x, y, tracks[net])
            pads[net].append(li.center().x)
    for regions, device in zip(CASCODE_ROW, cascodes):
        for net, li in zip(regions, device.sd):
            x = li.center().x
            if net in tracks:
                via_stack(cell, x, li.top - CONTACT // 2, "li", "met2")
                vline(cell, x, li.top - CONTACT // 2, tracks[net])
                pads[net].append(x)
            else:
                via_stack(cell, x, li.bottom + CONTACT // 2, "li", "met2")
                drains[net].append((x, li.bottom + CONTACT // 2))
    for net, y in tracks.items():
        track_vias(cell, pads[net], y)
        hline(cell, y, min(pads[net]) - 200, max(pads[net]) + 200, TRACK)

    # vvdd rails above and below, n-well over both rows
    top = top_y + RAIL_TAP // 2 + WELL_OVER
    for y in (top_y, tap_y):
        rail(cell, "n", y, width)
    for li in ties:
        stretch(cell, "li", li, top_y if li.bottom > vbp_y else tap_y)
    rect(cell, "nwell", db.Box(0, bottom, width, top))
    return top, (tap_y, top_y), drains


# ------------------------------------------------------------------------------
# Bands of NMOS: one device on the bitline, one on the reference node
# ------------------------------------------------------------------------------
# Every select is drawn alike: drain on the left under its trunk, source on
# the right, gate pad above on the band's gate line, vss rail below.

def select(cell, x, rail_y, w, l):
    """NMOS of one band with its drain centred on x; returns the Mos."""
    return mos(cell, N, x - SD_LENGTH // 2, rail_y + RAIL_GAP, w, l, 1, implants=False)


def band_top(rail_y, w):
    return rail_y + RAIL_GAP + w + PAD_Y


def drain_to_trunk(cell, device):
    li = device.sd[0]
    via_stack(cell, li.center().x, li.bottom + CONTACT // 2, "li", "met2")


def gate_to_line(cell, device):
    pad = gate_pad(cell, device, 0, "top")
    via_stack(cell, pad.center().x, pad.center().y, "li", "met1")


def source_pad(cell, li):
    """met2 pad on a select's source: the fuse pin on the bitline side, and
    its match on the reference side, so both trunks see the same neighbours."""
    x, y = li.center().x, li.center().y
    via_stack(cell, x, y, "li", "met2")
    return rect(cell, "met2", db.Box(x - 130, y - 500, x + 130, y + 500))


def gate_to_source(cell, device, rail_y):
    """Off device: gate and source on the vss rail."""
    pad = gate_pad(cell, device, 0, "top")
    source = device.sd[1]
    rect(cell, "li", db.Box(pad.left, pad.bottom, source.right, pad.top))
    stretch(cell, "li", source, pad.top)
    stretch(cell, "li", source, rail_y)


def reference(cell, replica, rail_y, line_y, x, body):
    """res_high_po of the given body length beside the replica select.

    Its bottom heads sit on the replica's vss rail, the next rail up crosses
    its top heads. Returns that rail's y and the span that taps must keep
    clear of.
    """
    # A body too short for its top heads to reach the next rail is lifted
    # until they do, so every branch keeps the band of the normal one.
    bottom = max(rail_y + HEAD_BELOW, line_y + LINE_GAP + HEAD_MARGIN - body - SLOT_LENGTH)
    heads = res_high_po(cell, x, bottom, body, dummies=True)

    # ref_bottom: replica source to the lower head of the middle strip
    strap_y = rail_y + STRAP_Y
    source, head = replica.sd[1], heads[0][0]
    assert head.bottom + 200 <= min(rail_y, strap_y) and max(rail_y, strap_y) <= head.top - 200, \
        "the resistor's bottom heads miss the rail or the strap"
    via_stack(cell, source.center().x, strap_y, "li", "met1")
    via_stack(cell, head.center().x, strap_y, "li", "met1")
    hline(cell, strap_y, source.center().x, head.center().x, 290)

    # every other head on vss
    for head, _ in heads[1:]:
        via_stack(cell, head.center().x, rail_y, "li", "met1")
    top = heads[0][1]
    next_rail = max(line_y + LINE_GAP, top.center().y)
    assert top.bottom + 200 <= next_rail <= top.top - 200, "the rail misses the resistor's heads"
    for _, head in heads:
        via_stack(cell, head.center().x, next_rail, "li", "met1")
    return next_rail, (heads[0][0].bottom - RES_RPM - CLEAR, top.top + RES_RPM + CLEAR)


# ------------------------------------------------------------------------------
# Sense column
# ------------------------------------------------------------------------------

def latch_pins(latch):
    """Label positions of the latch's ports."""
    pins = {}
    for layer in (68, 69):
        index = latch.layout().find_layer(layer, 5)
        if index is None:
            continue
        for shape in latch.shapes(index).each(db.Shapes.STexts):
            pins[shape.text_string] = db.Point(shape.text_pos.x, shape.text_pos.y)
    return pins


def draw_sense_column(layout, netlist, latch):
    """netlist: schematic.Netlist of the folder that holds sense_column.spice
    and its subcircuits."""
    parts = column_parts(netlist)
    cell = layout.create_cell("sense_column")
    pins = latch_pins(latch)
    frame = latch.bbox()
    width = CHANNEL + frame.width()
    select_w = even(parts["select"].w)
    park_w = um(parts["park"].w)
    select_l = um(parts["select"].l)

    # latch, with the strobe and latch_en lines below it
    strobe_y, enable_y, latch_y = 400, 960, 1300
    place = db.Trans(CHANNEL - frame.left, latch_y - frame.bottom)
    cell.insert(db.CellInstArray(latch.cell_index(), place))
    pin = {name: place * point for name, point in pins.items()}
    latch_top = latch_y + frame.height()
    axis = (pin["inp"].x + pin["inn"].x) // 2
    bl_x, ref_x = axis - TRUNK_GAP // 2, axis + TRUNK_GAP // 2

    for name, y in (("strobe", strobe_y), ("enable", enable_y)):
        vline(cell, pin[name].x, latch_y + 100, y)
        via_stack(cell, pin[name].x, y, "met1", "met2")
    label(cell, "met1", "strobe", hline(cell, strobe_y, 0, width))
    label(cell, "met1", "latch_en", hline(cell, enable_y, 0, width))
    label(cell, "met2", "data", vline(cell, pin["data"].x, 0, latch_y + 100))

    # The latch's rails, wells and implant bands run on over the channel, so
    # that both edges of the column match for abutment.
    for layer in ("met1", "nwell", "nsdm", "psdm"):
        for shape in latch.shapes(layout.find_layer(*LAYERS[layer])).each():
            band = place * shape.bbox()
            if band.left == CHANNEL and band.right == width:
                rect(cell, layer, db.Box(0, band.bottom, width, band.top))
    vss_y = pin["vss"].y
    vvdd_y = pin["vvdd"].y
    label(cell, "met1", "vss", hline(cell, vss_y, 0, width, RAIL_HEIGHT))

    # inputs: bl to inp, ref to inn, mirror images of each other
    input_y = latch_top + 450
    for name, x in (("inp", bl_x), ("inn", ref_x)):
        vline(cell, pin[name].x, latch_top - 100, input_y)
        via_stack(cell, pin[name].x, input_y, "met1", "met2")
        via_stack(cell, x, input_y, "met1", "met2")
        hline(cell, input_y, min(x, pin[name].x) - 200, max(x, pin[name].x) + 200, TRACK)

    # Bands from the latch up: cells 3 to 0, each with a branch of the
    # reference leg below it or a dummy beside it, then park. A branch's
    # resistor reaches into the band above, which has no device on the
    # reference side.
    lines = list(BRANCHES)
    bands = []
    for k in reversed(range(CELLS)):
        branch = lines.pop(0) if lines else None
        if branch:
            bands.append((branch, None, "replica", select_w))
        bands.append((f"row{k}", f"fuse{k}", None if branch else "dummy", select_w))
    bands.append(("park", "park", "dummy", park_w))

    rail_y = input_y + 800
    rails, keep_out = [], []
    row_right = SD_LENGTH // 2 + select_l + SD_LENGTH
    resistor_x = ref_x + row_right + RES_SPACE + RES_WIDTH + RES_GAP
    for line, left, right, w in bands:
        rails.append(rail_y)
        line_y = band_top(rail_y, w)
        label(cell, "met1", line, hline(cell, line_y, 0, width))
        row = db.Box(bl_x - SD_LENGTH // 2, rail_y + RAIL_GAP, ref_x + row_right, rail_y + RAIL_GAP + w)
        rect(cell, "nsdm", row.enlarged(IMPLANT, IMPLANT))

        if left:
            device = select(cell, bl_x, rail_y, w, select_l)
            drain_to_trunk(cell, device)
            gate_to_line(cell, device)
            source = device.sd[1]
            if left == "park":
                stretch(cell, "li", source, rail_y)
            else:
                label(cell, "met2", left, source_pad(cell, source))

        if right:
            device = select(cell, ref_x, rail_y, w, select_l)
            drain_to_trunk(cell, device)
            if right == "dummy":
                gate_to_source(cell, device, rail_y)
            else:
                gate_to_line(cell, device)
            if w == select_w:
                source_pad(cell, device.sd[1])
        if right == "replica":
            body = um(parts[BRANCHES[line]].l)
            rail_y, span = reference(cell, device, rail_y, line_y, resistor_x, body)
            keep_out.append(span)
        else:
            rail_y = line_y + LINE_GAP

    # vss rails, the taps clear of the resistors
    tap_end = resistor_x - RES_WIDTH - RES_GAP - RES_RPM - CLEAR
    for y in rails:
        near = any(low <= y <= high for low, high in keep_out)
        rail(cell, "p", y, width, (TAP_EDGE, tap_end if near else width - TAP_EDGE))
    park_line = band_top(rails[-1], park_w)

    # leg pair and the tracks that collect its drains
    bl_track = park_line + TRACK_PITCH
    ref_track = bl_track + TRACK_PITCH
    well_bottom = ref_track + 400
    top, vvdd_rails, drains = leg_rows(cell, parts, axis, well_bottom, width)
    span = max(abs(x - axis) for net in drains for x, _ in drains[net]) + 200
    for net, y, trunk in (("bl", bl_track, bl_x), ("ref", ref_track, ref_x)):
        for x, y_drain in drains[net]:
            vline(cell, x, y_drain, y)
        track_vias(cell, [x for x, _ in drains[net]] + [trunk], y)
        hline(cell, y, axis - span, axis + span, TRACK)
    label(cell, "met2", "bl", vline(cell, bl_x, input_y, bl_track, TRUNK))
    label(cell, "met2", "ref", vline(cell, ref_x, input_y, ref_track, TRUNK))

    # spines: vss in the channel, vvdd on the right edge
    vss = [vss_y] + rails
    vline(cell, SPINE_EDGE, vss[0], vss[-1], SPINE)
    for y in vss:
        via_stack(cell, SPINE_EDGE, y, "met1", "met2")
    vvdd = [vvdd_y, *vvdd_rails]
    x = width - SPINE_EDGE
    vline(cell, x, min(vvdd), max(vvdd), SPINE)
    for y in vvdd:
        via_stack(cell, x, y, "met1", "met2")
    label(cell, "met1", "vvdd", hline(cell, vvdd_rails[1], 0, width, RAIL_HEIGHT))
    return cell
