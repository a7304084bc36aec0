# ==============================================================================
# mirror.py: mirror_bias drawn as a stack of device rows
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from devices import (CONTACT, ENDCAP, MET1_END, RES_GAP, RES_RPM, SLOT_LENGTH, WELL_OVER, gate_bar, label, mos,
                     poly_contact, rect, res_high_po, square, strap, tap, um, via_stack)
from schematic import claim

# ------------------------------------------------------------------------------
# Floor plan, nm
# ------------------------------------------------------------------------------
# The cascode resistor stands at the lower left. Rows are stacked beside it
# from the bottom, NMOS first, then the PMOS rows in one n-well. Every net
# gets a met2 bus on the right of the stack, and each row reaches the buses
# on met1 tracks, over its own diffusion in a row of one device, in a band
# under the diffusions in a row of switches.

RAIL_TAP     = 340
RAIL_GAP     = 500    # rail centre to the diffusion
ROW_GAP      = 500    # gate bar to the next rail centre
WELL_GAP     = 1500   # more between the NMOS and PMOS stacks
DUMMY_GAP    = 80
TRACK        = 230
BAND_PITCH   = 450    # tracks under a row of switches
BAND_EDGE    = 460    # rail centre to the lowest of them
GATE_PITCH   = 500    # gate lines over a row of switches
SWITCH_GAP   = 800    # between the diffusions of two switches, lvtn apart
TAP_LEAD     = 200
BUS          = 300
BUS_PITCH    = 600
BUS_CLEAR    = 1500   # widest row to the first bus
WELL_EDGE    = 400
RES_CLEAR    = 800    # resistor rpm to the rows
HEAD_TRACKS  = (500, 1500)   # into the bottom heads: dummies, then the resistor
DROPS        = (2600, 3200)   # under the body: the top heads of the dummies, then the resistor's
RES_WIDTH    = 350

# Finger widths, um. Every finger stays in the kit's model bin of the
# schematic's single device (7 um and over), since a narrower bin moves the
# mirrored current by over 10%. The diode's fingers are about as wide as the
# column's leg fingers (10.4 um), so the legs copy it as the schematic's single
# devices do. The model's width terms still move the boost against the diode:
# with 8 um fingers the precharge landed 4.5% low at fs, with 24 um within 1%.
MATCHED      = 12
BOOST        = 24
SINK         = 14

# ------------------------------------------------------------------------------
# Devices and their nets
# ------------------------------------------------------------------------------
# Nets are the schematic's, which LVS checks. Switches and the cascode diode
# are one finger each, as wide as in the schematic.

SWITCHES = {
    "XMbias_switch":    ("bias_p", "mirror_en", "ibias"),
    "XMcascode_switch": ("cascode_tail", "mirror_en", "vss"),
    "XMjoin_n":         ("join", "precharge", "vss"),
    "XMboost_on_n":     ("boost_on", "join", "vss"),
    "XMsink_off_n":     ("sink_off", "boost_on", "vss"),
    "XMjoin_vbp_n":     ("vbp", "join", "bias_p"),
    "XMjoin_vbc_n":     ("vbc", "join", "bias_c"),
    "XMcopy_switch":    ("copy_gate", "boost_on", "bias_c"),
    "XMsink_clear":     ("sink_gate", "sink_off", "vss"),
    "XMshort_vbp_n":    ("boost", "boost_on", "vbp"),
    "XMshort_vbc_n":    ("boost", "boost_on", "vbc"),
    "XMpark_vbp":       ("vbp", "mirror_en", "vvdd"),
    "XMpark_vbc":       ("vbc", "mirror_en", "vvdd"),
    "XMjoin_p":         ("join", "precharge", "vvdd"),
    "XMboost_on_p":     ("boost_on", "join", "vvdd"),
    "XMsink_off_p":     ("sink_off", "boost_on", "vvdd"),
    "XMjoin_vbp_p":     ("vbp", "precharge", "bias_p"),
    "XMjoin_vbc_p":     ("vbc", "precharge", "bias_c"),
    "XMcopy_off":       ("copy_gate", "boost_on", "vvdd"),
    "XMshort_vbp_p":    ("boost", "sink_off", "vbp"),
    "XMshort_vbc_p":    ("boost", "sink_off", "vbc"),
}

# The bias nets are kept apart from the nets that swing at the end of the
# precharge. Unshielded neighbours of 2 fF from sink_off to vbp and bias_p
# kicked the legs 8% low at the release and moved the start-up by 3 ns at ss.
QUIET = ["ibias", "bias_p", "vbp", "diode_mid", "vbc", "bias_c", "cascode_tail"]
BUSES = ["vvdd"] + QUIET + ["vss", "copy_mid", "boost_mid", "boost", "sink_gate", "copy_gate", "mirror_en",
                            "precharge", "join", "boost_on", "sink_off"]

P, LVT, N = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8"


def fingers(w, width):
    count = round(w / width)
    if count < 1 or um(w / count) * count != um(w):
        raise ValueError(f"{w:g} um does not split into {width:g} um fingers")
    return count


def mirror_parts(netlist):
    """Sizes of each drawn part, from mirror_bias.spice and sizes.spice.

    The diode's finger count follows its width, so a wider diode gets more
    fingers of the copy's width and stays interdigitated with it.
    """
    subckt = netlist.subckt("mirror_bias")
    devices = subckt.devices
    plan = {
        "diode":         (("XMdiode",), fingers(devices["XMdiode"].w, MATCHED)),
        "copy":          (("XMcopy",), fingers(devices["XMcopy"].w, MATCHED)),
        "diode_cascode": (("XMdiode_cascode",), fingers(devices["XMdiode_cascode"].w, MATCHED)),
        "copy_cascode":  (("XMcopy_cascode",), fingers(devices["XMcopy_cascode"].w, MATCHED)),
        "cascode_diode": (("XMcascode_diode",), 1),
        "boost_diode":   (("XMboost_diode",), fingers(devices["XMboost_diode"].w, BOOST)),
        "boost_cascode": (("XMboost_cascode",), fingers(devices["XMboost_cascode"].w, BOOST)),
        "sink":          (("XMsink",), fingers(devices["XMsink"].w, SINK)),
        "sink_diode":    (("XMsink_diode",), fingers(devices["XMsink_diode"].w, SINK)),
        "cascode":       (("XRcascode",), 1),
    }
    for name in SWITCHES:
        plan[name] = ((name,), 1)
    parts = claim(subckt, plan)

    kinds = {"diode": P, "copy": P, "cascode_diode": P, "boost_diode": P, "diode_cascode": LVT,
             "copy_cascode": LVT, "boost_cascode": LVT, "sink": N, "sink_diode": N, "cascode": "res_high_po"}
    for name, kind in kinds.items():
        if parts[name].kind != kind:
            raise ValueError(f"{name}: the layout draws {kind}, the netlist has {parts[name].kind}")
    for name in SWITCHES:
        if parts[name].kind not in (P, N):
            raise ValueError(f"{name}: the layout draws a switch as {P} or {N}, the netlist has {parts[name].kind}")
    for name in ("diode", "diode_cascode", "copy_cascode"):
        if parts[name].fingers % 2:
            raise ValueError(f"{name}: drawn as pairs of fingers, the netlist's width gives {parts[name].fingers}")
    if parts["copy"].fingers % 2 or parts["sink"].fingers % 2:
        raise ValueError("the copy and the sink are drawn as pairs of fingers")
    if parts["sink_diode"].fingers != 1:
        raise ValueError("the sink diode is drawn as one finger at the end of the sink")
    if parts["diode"].l != parts["copy"].l or parts["sink"].l != parts["sink_diode"].l:
        raise ValueError("devices that share a diffusion are drawn with one length")
    if parts["boost_diode"].fingers % 2 or parts["boost_cascode"].fingers % 2:
        raise ValueError("the boost devices are drawn as pairs of fingers")
    if um(parts["cascode"].w) != RES_WIDTH:
        raise ValueError(f"the cascode resistor is drawn {RES_WIDTH / 1000:g} um wide, "
                         f"the netlist has w = {parts['cascode'].w:g}")
    return parts


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclass
class Row:
    """One diffusion of fingers on a single gate, regions named by net."""
    kind: str
    finger: int       # nm
    length: int
    regions: list
    gate: str
    dummies: bool = False


def row(kind, finger, length, regions, gate, dummies=False):
    """Row from sizes in um."""
    return Row(kind, um(finger), um(length), regions, gate, dummies)


def alternate(source, drain, count):
    """Regions of count fingers, sources at the ends."""
    return [source if i % 2 == 0 else drain for i in range(count + 1)]


def interleave(source, groups):
    """Regions of finger pairs, each pair draining into its group's net,
    the groups spread evenly along the row. groups: (drain, pairs)."""
    slots = sorted(((2 * i + 1) / (2 * pairs), index, drain)
                   for index, (drain, pairs) in enumerate(groups) for i in range(pairs))
    regions = [source]
    for _, _, drain in slots:
        regions += [drain, source]
    return regions


def plan_rows(parts):
    """Rows from the bottom up: the NMOS stack, then the PMOS stack."""
    def switches(kind):
        rows = []
        for name, (drain, gate, source) in SWITCHES.items():
            device = parts[name]
            if device.kind == kind:
                rows.append(row(kind, device.w / device.fingers, device.l,
                                alternate(source, drain, device.fingers), gate))
        return rows

    # sink diode as the first finger of the sink's row
    sink = parts["sink"]
    nmos = [row(N, SINK, sink.l, ["sink_gate"] + alternate("vss", "boost", sink.fingers), "sink_gate"),
            switches(N)]

    # The matched group: the cascodes and the cascode diode side by side, the
    # diode's fingers spread among the copy's, dummies at both ends.
    cascode_diode, diode, copy = parts["cascode_diode"], parts["diode"], parts["copy"]
    diode_cascode, copy_cascode = parts["diode_cascode"], parts["copy_cascode"]
    cascodes = [row(LVT, MATCHED, diode_cascode.l, alternate("diode_mid", "bias_p", diode_cascode.fingers), "bias_c"),
                row(P, cascode_diode.w, cascode_diode.l, ["vvdd", "bias_c"], "bias_c"),
                row(LVT, MATCHED, copy_cascode.l, alternate("copy_mid", "sink_gate", copy_cascode.fingers),
                    "copy_gate")]
    pmos = [switches(P), cascodes,
            row(P, MATCHED, diode.l, interleave("vvdd", [("copy_mid", copy.fingers // 2),
                                                         ("diode_mid", diode.fingers // 2)]), "bias_p", True)]

    boost_diode, boost_cascode = parts["boost_diode"], parts["boost_cascode"]
    pmos.append([row(P, BOOST, boost_diode.l, alternate("vvdd", "boost_mid", boost_diode.fingers), "boost"),
                 row(LVT, BOOST, boost_cascode.l, alternate("boost_mid", "boost", boost_cascode.fingers), "boost")])
    return nmos, pmos


def draw_row(cell, row, x, rail_y):
    """Draws row with its tap rail at rail_y; returns its tracks as
    (net, y, left end) and its right and top edges."""
    bottom = rail_y + RAIL_GAP
    start = x + (DUMMY_GAP + row.length if row.dummies else 0)
    device = mos(cell, row.kind, start, bottom, row.finger, row.length, len(row.regions) - 1)
    nets = list(dict.fromkeys(row.regions))
    ys = {net: bottom + 5 * round(row.finger * (2 * i + 1) / (2 * len(nets)) / 5) for i, net in enumerate(nets)}
    if row.finger // len(nets) < 500:
        raise ValueError(f"{row.gate}: {row.finger} nm fingers are too narrow for {len(nets)} tracks")
    ends = {}
    for net, li in zip(row.regions, device.sd):
        xc, y = li.center().x, ys[net]
        assert li.bottom + CONTACT // 2 <= y <= li.top - CONTACT // 2, "track misses a region's li"
        rect(cell, "mcon", square(xc, y, CONTACT))
        ends[net] = min(ends.get(net, xc), xc)
    right = device.diff.right

    # field dummies on the source net at both ends
    if row.dummies:
        net = row.regions[0]
        if row.regions[-1] != net:
            raise ValueError("a row with dummies starts and ends on the same net")
        for left in (device.diff.left - DUMMY_GAP - row.length, device.diff.right + DUMMY_GAP):
            rect(cell, "poly", db.Box(left, bottom - ENDCAP, left + row.length, bottom + row.finger + ENDCAP))
            xc = left + row.length // 2
            poly_contact(cell, xc, ys[net], horizontal=False)
            rect(cell, "mcon", square(xc, ys[net], CONTACT))
            ends[net] = min(ends[net], xc)
        right += DUMMY_GAP + row.length

    tracks = [(net, ys[net], ends[net] - CONTACT // 2 - MET1_END) for net in nets]
    bar = strap(cell, gate_bar(cell, device, list(range(len(device.gates))), "top"))
    tracks.append((row.gate, bar.center().y, bar.left))

    # body tap under the row
    kind = "p" if row.kind == N else "n"
    rail = strap(cell, tap(cell, kind, db.Box(x, rail_y - RAIL_TAP // 2, right, rail_y + RAIL_TAP // 2)))
    tracks.append(("vss" if kind == "p" else "vvdd", rail_y, rail.left))
    return tracks, right, bar.top


def shielded(nets, rail_net):
    """Track order: bias nets next to the rail, then a shield on the rail's
    net if any other net follows, then the others."""
    nets = list(dict.fromkeys(nets))
    quiet = [net for net in nets if net in QUIET]
    loud = [net for net in nets if net not in QUIET]
    return quiet + [rail_net] + loud if quiet and loud else quiet + loud


def draw_switches(cell, rows, x, rail_y):
    """Devices side by side on one tap rail, each on a single gate.

    Drains and sources reach their tracks in a band under the diffusions,
    and each gate net has its own line above them, so a track never runs
    over another net's contact. Sources on the rail's net go straight down
    to the rail. Returns the tracks, the right edge and the top.
    """
    kind = "p" if rows[0].kind == N else "n"
    rail_net = "vss" if kind == "p" else "vvdd"
    nets = shielded([net for row in rows for net in row.regions if net != rail_net], rail_net)
    gates = shielded([row.gate for row in rows], rail_net)
    band = {net: rail_y + BAND_EDGE + i * BAND_PITCH for i, net in enumerate(nets)}
    bottom = rail_y + BAND_EDGE + len(nets) * BAND_PITCH
    top = bottom + max(row.finger for row in rows)
    lines = {net: top + 200 + (CONTACT + 160) // 2 + i * GATE_PITCH for i, net in enumerate(reversed(gates))}

    # a shield runs the whole row
    band_lefts, line_lefts = {rail_net: x}, {rail_net: x}

    def reach(lefts, net, left):
        lefts[net] = min(lefts.get(net, left), left)

    left = x
    for switch in rows:
        device = mos(cell, switch.kind, left, bottom, switch.finger, switch.length, len(switch.regions) - 1)
        for net, li in zip(switch.regions, device.sd):
            xc = li.center().x
            if net == rail_net:
                rect(cell, "li", db.Box(li.left, rail_y - CONTACT // 2, li.right, li.top))
                continue
            y = band[net]
            rect(cell, "li", db.Box(li.left, y - CONTACT // 2, li.right, li.top))
            rect(cell, "mcon", square(xc, y, CONTACT))
            reach(band_lefts, net, xc - CONTACT // 2 - MET1_END)
        gap = lines[switch.gate] - (CONTACT + 160) // 2 - device.diff.top
        bar = strap(cell, gate_bar(cell, device, list(range(len(device.gates))), "top", gap=gap))
        reach(line_lefts, switch.gate, bar.left)
        right = device.diff.right
        left = right + SWITCH_GAP

    tracks = ([(net, y, band_lefts[net]) for net, y in band.items()]
              + [(net, y, line_lefts[net]) for net, y in lines.items()])
    # the tap starts left of the row, so that its li takes in the first source
    rail = strap(cell, tap(cell, kind, db.Box(x - TAP_LEAD, rail_y - RAIL_TAP // 2, right, rail_y + RAIL_TAP // 2)))
    tracks.append((rail_net, rail_y, rail.left))
    return tracks, right, max(lines.values()) + (CONTACT + 160) // 2


# ------------------------------------------------------------------------------
# Cascode resistor
# ------------------------------------------------------------------------------

def draw_resistor(cell, part, x, y):
    """res_high_po with a dummy strip on each side, bottom head on
    cascode_tail, top head on bias_c, dummies on vss.

    The top heads come down on met2 over the strips, so that every track of
    the resistor runs under the rows. Returns the tracks and the right edge
    of the rpm.
    """
    body = um(part.l)
    heads = res_high_po(cell, x, y, body, dummies=True, width=RES_WIDTH)
    middle, dummies = heads[0], heads[1:]
    tracks = []

    # bottom heads
    y_vss, y_tail = y - HEAD_TRACKS[0], y - HEAD_TRACKS[1]
    for head, _ in dummies:
        rect(cell, "mcon", square(head.center().x, y_vss, CONTACT))
    rect(cell, "mcon", square(middle[0].center().x, y_tail, CONTACT))
    tracks.append(("vss", y_vss, min(head.center().x for head, _ in dummies) - CONTACT // 2 - MET1_END))
    tracks.append(("cascode_tail", y_tail, middle[0].center().x - CONTACT // 2 - MET1_END))

    # top heads, down to their own tracks below the bottom ones
    head_y = y + body + SLOT_LENGTH // 2
    for (_, head), net, low in [(middle, "bias_c", DROPS[1])] + [(pair, "vss", DROPS[0]) for pair in dummies]:
        xc = head.center().x
        via_stack(cell, xc, head_y, "li", "met2")
        rect(cell, "met2", db.Box(xc - BUS // 2, y - low, xc + BUS // 2, head_y))
        via_stack(cell, xc, y - low, "met1", "met2")
        tracks.append((net, y - low, xc - BUS // 2))
    right = x + 2 * RES_WIDTH + RES_GAP + RES_RPM
    return tracks, right


# ------------------------------------------------------------------------------
# mirror_bias
# ------------------------------------------------------------------------------

def draw_mirror_bias(layout, netlist):
    parts = mirror_parts(netlist)
    nmos, pmos = plan_rows(parts)
    cell = layout.create_cell("mirror_bias")

    res_x = RES_RPM + RES_WIDTH + RES_GAP + 500
    res_y = DROPS[1] + 800
    tracks, res_right = draw_resistor(cell, parts["cascode"], res_x, res_y)
    x0 = res_right + RES_CLEAR

    rail_y = res_y + 500
    rights = []
    pmos_bottom = None
    for index, row in enumerate(nmos + pmos):
        if index == len(nmos):
            rail_y += WELL_GAP
            pmos_bottom = rail_y - RAIL_TAP // 2 - WELL_OVER
        if isinstance(row, list):
            row_tracks, right, top = draw_switches(cell, row, x0, rail_y)
        else:
            row_tracks, right, top = draw_row(cell, row, x0, rail_y)
        tracks += row_tracks
        rights.append(right)
        rail_y = top + ROW_GAP

    # a last well tap, within the latch-up distance of the tallest fingers
    right = max(rights[len(nmos):])
    rail = strap(cell, tap(cell, "n", db.Box(x0, rail_y - RAIL_TAP // 2, right, rail_y + RAIL_TAP // 2)))
    tracks.append(("vvdd", rail_y, rail.left))
    rect(cell, "nwell", db.Box(x0 - WELL_EDGE, pmos_bottom, right + WELL_EDGE, rail_y + RAIL_TAP // 2 + WELL_OVER))

    # buses, one met2 line a net, and the tracks that reach them
    bus_x = {net: max(rights) + BUS_CLEAR + i * BUS_PITCH for i, net in enumerate(BUSES)}
    spans = {}
    for net, y, left in tracks:
        x = bus_x[net]
        rect(cell, "met1", db.Box(left, y - TRACK // 2, x, y + TRACK // 2))
        via_stack(cell, x, y, "met1", "met2")
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    missing = sorted(set(BUSES) - set(spans))
    if missing:
        raise ValueError(f"no device reaches {', '.join(missing)}")
    for net, (low, high) in spans.items():
        x = bus_x[net]
        label(cell, "met2", net, db.Box(x - BUS // 2, low - 200, x + BUS // 2, high + 200))
    return cell
