# ==============================================================================
# devices.py: SKY130 devices and wiring drawn on klayout.db
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers, GDS layer and datatype
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "hvtp":    (78, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
}

# ------------------------------------------------------------------------------
# Drawing rules, nm
# ------------------------------------------------------------------------------

CONTACT      = 170    # licon and mcon
CONTACT_GAP  = 170
MCON_GAP     = 190
VIA          = 150
VIA_GAP      = 170
SD_LENGTH    = 290    # contacted source or drain, as ad = 0.29 w in the schematics
DIFF_OVER    = 60     # diffusion around a licon
TAP_OVER     = 120    # tap around a licon, along the strip
ENDCAP       = 130    # poly past the channel
PAD_GAP      = 200    # channel edge to the gate pad
POLY_OVER    = 80     # poly past a licon in one direction, 50 in the other
POLY_SIDE    = 50
LI_OVER      = 80     # li past a licon, in one direction
LI_MIN       = 170
MET1_OVER    = 30     # met1 around an mcon, and 60 in one direction
MET1_END     = 60
VIA_OVER     = 55     # met1 and met2 around a via, and 85 in one direction
VIA_END      = 85
IMPLANT      = 125    # nsdm or psdm around diffusion
THRESHOLD    = 180    # lvtn or hvtp around a device
WELL_OVER    = 180    # nwell around p diffusion or an n tap
NPC_OVER     = 100
PAD_MIN      = 290    # side of a lone met1 pad, for its area
MET1_LENGTH  = 370    # shortest met1 strap over one mcon, for its area

# res_high_po of the 0.69 um model
RES_WIDTH    = 690
SLOT_WIDTH   = 190
SLOT_LENGTH  = 2000
RES_GAP      = 210    # between the resistor and a dummy strip
RES_IMPLANT  = 110
RES_RPM      = 200
RPM_MIN      = 1270

# implant and threshold layer of each device kind
KINDS = {
    "nfet_01v8":     ("nsdm", None),
    "pfet_01v8":     ("psdm", None),
    "pfet_01v8_lvt": ("psdm", "lvtn"),
    "pfet_01v8_hvt": ("psdm", "hvtp"),
}


def um(value):
    """Micrometres to nm on the 5 nm grid."""
    return int(round(value * 200)) * 5


def rect(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def label(cell, layer, text, box):
    """Port label at the centre of a shape on layer."""
    rect(cell, layer, box)
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(box.center())))


def column(length, size, gap, over):
    """Offsets of as many cuts as fit in length, centred."""
    count = max(1, (length - 2 * over + gap) // (size + gap))
    start = (length - count * size - (count - 1) * gap) // 2
    return [start + i * (size + gap) for i in range(count)]


# ------------------------------------------------------------------------------
# Cuts and stacks
# ------------------------------------------------------------------------------

def cuts(cell, layer, box, size, gap, over):
    """Cuts of layer in a row or a column along the long side of box."""
    placed = []
    if box.width() >= box.height():
        y = box.center().y - size // 2
        for x in column(box.width(), size, gap, over):
            placed.append(rect(cell, layer, db.Box(box.left + x, y, box.left + x + size, y + size)))
    else:
        x = box.center().x - size // 2
        for y in column(box.height(), size, gap, over):
            placed.append(rect(cell, layer, db.Box(x, box.bottom + y, x + size, box.bottom + y + size)))
    return placed


def grow(box, horizontal, along, across):
    if horizontal:
        return box.enlarged(along, across)
    return box.enlarged(across, along)


def strap(cell, li, top="met1"):
    """mcons along an li shape with met1 over them, and vias up to met2."""
    horizontal = li.width() >= li.height()
    mcons = cuts(cell, "mcon", li, CONTACT, MCON_GAP, 0)
    met1 = grow(mcons[0] + mcons[-1], horizontal, MET1_END, MET1_OVER if top == "met1" else VIA_OVER)
    if top == "met1":
        short = MET1_LENGTH - (met1.width() if horizontal else met1.height())
        if short > 0:
            met1 = grow(met1, horizontal, (short + 1) // 2, 0)
        return rect(cell, "met1", met1)
    short = VIA + 2 * VIA_END - (met1.width() if horizontal else met1.height())
    if short > 0:
        met1 = grow(met1, horizontal, (short + 1) // 2, 0)
    rect(cell, "met1", met1)
    vias = cuts(cell, "via", met1, VIA, VIA_GAP, VIA_END)
    return rect(cell, "met2", grow(vias[0] + vias[-1], horizontal, VIA_END, VIA_OVER))


def square(x, y, side):
    return db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def via_stack(cell, x, y, bottom="li", top="met2"):
    """Cuts from bottom up to top at (x, y); returns the top pad.

    The li under an mcon is the caller's.
    """
    pad = None
    if bottom == "li":
        rect(cell, "mcon", square(x, y, CONTACT))
        pad = rect(cell, "met1", square(x, y, PAD_MIN))
    if top == "met2":
        rect(cell, "via", square(x, y, VIA))
        rect(cell, "met1", square(x, y, VIA).enlarged(VIA_OVER, VIA_END))
        pad = rect(cell, "met2", square(x, y, VIA).enlarged(VIA_OVER, VIA_END))
    return pad


def poly_contact(cell, x, y, horizontal=True):
    """Licon on a poly pad centred at (x, y); returns the li pad."""
    cut = rect(cell, "licon", square(x, y, CONTACT))
    rect(cell, "npc", cut.enlarged(NPC_OVER, NPC_OVER))
    if horizontal:
        rect(cell, "poly", cut.enlarged(POLY_OVER, POLY_SIDE))
        return rect(cell, "li", cut.enlarged(LI_OVER, 0))
    rect(cell, "poly", cut.enlarged(POLY_SIDE, POLY_OVER))
    return rect(cell, "li", cut.enlarged(0, LI_OVER))


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

@dataclass
class Mos:
    kind: str
    diff: db.Box
    gates: list       # poly of each finger, endcaps included
    sd: list          # li over each contacted region, else None


def mos(cell, kind, x, y, w, l, fingers=1, contacted=None, implants=True, well=False):
    """Fingers side by side along x on one diffusion whose lower left is (x, y).

    contacted lists, for each of the fingers + 1 regions, whether it gets
    contacts. The caller draws the gate pads (gate_pad, gate_bar) and the
    n-well, unless well is set. Devices closer than 0.63 um need one implant
    drawn over the row instead of their own (implants False), because a gap in
    nsdm or psdm must be 0.38 um.
    """
    implant, threshold = KINDS[kind]
    if contacted is None:
        contacted = [True] * (fingers + 1)
    right = x + (fingers + 1) * SD_LENGTH + fingers * l
    diff = rect(cell, "diff", db.Box(x, y, right, y + w))
    if implants:
        rect(cell, implant, diff.enlarged(IMPLANT, IMPLANT))
        if threshold:
            rect(cell, threshold, diff.enlarged(THRESHOLD, THRESHOLD))
    if well:
        rect(cell, "nwell", diff.enlarged(WELL_OVER, WELL_OVER))

    gates, sd = [], []
    left = x
    for index in range(fingers + 1):
        if contacted[index]:
            strip = db.Box(left, y, left + SD_LENGTH, y + w)
            licons = cuts(cell, "licon", strip.enlarged(-DIFF_OVER, 0), CONTACT, CONTACT_GAP, DIFF_OVER)
            li = (licons[0] + licons[-1]).enlarged(0, LI_OVER)
            if li.height() < 2 * LI_MIN:
                li = li.enlarged(0, (2 * LI_MIN - li.height() + 1) // 2)
            sd.append(rect(cell, "li", li))
        else:
            sd.append(None)
        left += SD_LENGTH
        if index < fingers:
            gates.append(rect(cell, "poly", db.Box(left, y - ENDCAP, left + l, y + w + ENDCAP)))
            left += l
    return Mos(kind, diff, gates, sd)


def gate_bar(cell, device, fingers, side="top", gap=PAD_GAP):
    """Join adjacent fingers with a contacted poly bar above or below the channel.

    The bar is CONTACT + 2 POLY_OVER high. Neighbouring fingers of another
    gate at minimum pitch can't have a pad on the same side.
    """
    first, last = device.gates[fingers[0]], device.gates[fingers[-1]]
    height = CONTACT + 2 * POLY_OVER
    if side == "top":
        y0 = device.diff.top + gap
        reach = (device.diff.top, y0)
    else:
        y0 = device.diff.bottom - gap - height
        reach = (y0 + height, device.diff.bottom)
    for index in fingers:
        gate = device.gates[index]
        rect(cell, "poly", db.Box(gate.left, reach[0], gate.right, reach[1]))

    left, right = first.left, last.right
    narrow = CONTACT + 2 * POLY_SIDE - (right - left)
    if narrow > 0:
        left, right = left - (narrow + 1) // 2, right + (narrow + 1) // 2
    bar = rect(cell, "poly", db.Box(left, y0, right, y0 + height))
    licons = cuts(cell, "licon", bar, CONTACT, CONTACT_GAP, POLY_SIDE)
    span = licons[0] + licons[-1]
    rect(cell, "npc", span.enlarged(NPC_OVER, NPC_OVER))
    if len(licons) == 1:
        li = rect(cell, "li", span.enlarged(0, LI_OVER))
    else:
        li = rect(cell, "li", span.enlarged(LI_OVER, 0))
    return li


def gate_pad(cell, device, finger, side="top"):
    """One finger's own contact above or below the channel."""
    return gate_bar(cell, device, [finger], side)


# ------------------------------------------------------------------------------
# Taps and wells
# ------------------------------------------------------------------------------

def tap(cell, kind, box):
    """Substrate ("p") or n-well ("n") tap strip with its contacts and li.

    An n tap needs the n-well around it by WELL_OVER; draw that with the well.
    """
    rect(cell, "tap", box)
    rect(cell, "psdm" if kind == "p" else "nsdm", box.enlarged(IMPLANT, IMPLANT))
    licons = cuts(cell, "licon", box, CONTACT, CONTACT_GAP, TAP_OVER)
    horizontal = box.width() >= box.height()
    return rect(cell, "li", grow(licons[0] + licons[-1], horizontal, LI_OVER, 0))


# ------------------------------------------------------------------------------
# res_high_po
# ------------------------------------------------------------------------------

def res_high_po(cell, x, y, length, dummies=False, width=RES_WIDTH):
    """Precision poly resistor along y (0.69 um unless width is given), body
    from y to y + length.

    The body is POLYRES, from one head's contact slot to the other's, which is
    the l that Magic extracts. With dummies, a strip of the same size is drawn
    on each side at RES_GAP; its heads are returned too, for the caller to tie
    to a rail. Returns a list of (bottom, top) li heads, the resistor first.
    """
    head = SLOT_LENGTH + POLY_OVER
    strips = [x]
    if dummies:
        strips += [x - width - RES_GAP, x + width + RES_GAP]
    heads = []
    for left in strips:
        body = db.Box(left, y, left + width, y + length)
        rect(cell, "poly", body.enlarged(0, head))
        rect(cell, "polyres", body)
        pair = []
        for bottom in (y - SLOT_LENGTH, y + length):
            xc = left + width // 2
            slot = rect(cell, "licon", db.Box(xc - SLOT_WIDTH // 2, bottom, xc + SLOT_WIDTH // 2, bottom + SLOT_LENGTH))
            pair.append(rect(cell, "li", slot.enlarged(LI_OVER, LI_OVER)))
        heads.append(tuple(pair))

    outline = db.Box(min(strips), y - head, max(strips) + width, y + length + head)
    rect(cell, "psdm", outline.enlarged(RES_IMPLANT, RES_IMPLANT))
    rect(cell, "npc", outline.enlarged(NPC_OVER, NPC_OVER))
    rpm = outline.enlarged(RES_RPM, RES_RPM)
    if rpm.width() < RPM_MIN:
        rpm = rpm.enlarged((RPM_MIN - rpm.width() + 9) // 10 * 5, 0)
    rect(cell, "rpm", rpm)
    return heads
