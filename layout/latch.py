# ==============================================================================
# latch.py: sense_latch drawn from the kit's layers
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from devices import (CONTACT, CONTACT_GAP, ENDCAP, IMPLANT, LI_OVER, PAD_GAP, POLY_OVER, POLY_SIDE,
                     SD_LENGTH, WELL_OVER, cuts, gate_bar, gate_pad, label, mos, poly_contact, rect,
                     square, strap, tap, um, via_stack)
from schematic import claim

# ------------------------------------------------------------------------------
# Devices of the schematic in each part of the drawing, and their fingers
# ------------------------------------------------------------------------------
# Widths and lengths come from netlist/sense_latch.spice (schematic.claim), so
# that the drawing has no sizes of its own; the finger count of each device is
# the layout's. A part draws its devices alike, so they must agree in size.

PARTS = {
    "phase_p":     (("XMphase1_p", "XMphase2_p"), 1),   # the two strobe phases share a strip
    "phase_n":     (("XMphase1_n", "XMphase2_n"), 1),
    "phase3_p":    (("XMphase3_p",), 2),
    "phase3_n":    (("XMphase3_n",), 2),
    "hold":        (("XMhold_p", "XMhold_n"), 4),
    "input":       (("XMin_p", "XMin_n"), 4),
    "tail":        (("XMtail",), 2),
    "cross_p":     (("XMcross_pc", "XMcross_ps"), 2),
    "cross_n":     (("XMcross_nc", "XMcross_ns"), 2),
    "reset":       (("XMreset_clear", "XMreset_set"), 1),
    "reset_drain": (("XMreset_drain_clear", "XMreset_drain_set"), 1),
    "invert_p":    (("XMinvert_cp", "XMinvert_sp"), 1),
    "invert_n":    (("XMinvert_cn", "XMinvert_sn"), 1),
    "nand2_p":     (("XMq_p1", "XMq_p2"), 1),
    "nand2_n":     (("XMq_n1", "XMq_n2"), 1),
    "nand3_p":     (("XMqn_p1", "XMqn_p2", "XMqn_p3"), 1),
    "nand3_n":     (("XMqn_n1", "XMqn_n2", "XMqn_n3"), 1),
    "out_p":       (("XMout_p",), 2),
    "out_n":       (("XMout_n",), 2),
}

# ------------------------------------------------------------------------------
# Floor plan, nm
# ------------------------------------------------------------------------------

WIDTH_MAX     = 12000
MIN_WIDTH     = 420     # narrowest finger of the kit's 1.8 V devices
EDGE          = 1000    # outermost diffusion to the cell edge, room for the spines
STRIP_GAP     = 270     # between strips of one row
PASS_GAP      = 1100    # between strips where two verticals pass
AXIS_GAP      = 255     # axis to the innermost strips of the core
RAIL_HEIGHT   = 480
RAIL_TAP      = 340
RAIL_GAP      = 500     # row edge to rail centre
RAIL_GAP_PADS = 850     # the same where gates are contacted on the rail side
RAIL_PAIR     = 700     # substrate rail to the logic well's rail
TRACK_PITCH   = 560
TRACK_WIDTH   = 260
CHANNEL_EDGE  = 450     # row edge to the nearest track
WIRE          = 200     # met2 verticals
DUMMY_GAP     = 80      # pair diffusion to its dummy poly
SPINE         = 300     # supply spines, vvdd outside vss
SPINE_VVDD    = 350     # from the cell edge
SPINE_VSS     = 800

RAILS = {"pfet_01v8": "vvdd", "nfet_01v8": "vss"}
MIRROR = {"inp": "inn", "inn": "inp", "drain_clear": "drain_set", "drain_set": "drain_clear",
          "out_clear": "out_set", "out_set": "out_clear", "clear_n": "set_n", "set_n": "clear_n"}


# ------------------------------------------------------------------------------
# Strips: one diffusion with its fingers
# ------------------------------------------------------------------------------

@dataclass
class Strip:
    kind: str
    w: int
    l: int
    regions: list     # net of each source or drain, None where uncontacted
    gates: list       # net of each finger
    x: int = 0        # left end of the diffusion
    pads: bool = True # gates get a pad on their track

    @property
    def length(self):
        return len(self.gates) * self.l + len(self.regions) * SD_LENGTH

    @property
    def right(self):
        return self.x + self.length

    def mirrored(self):
        """Mirror image about the axis, clear side swapped for set side."""
        return Strip(self.kind, self.w, self.l, [MIRROR.get(n, n) for n in self.regions[::-1]],
                     [MIRROR.get(n, n) for n in self.gates[::-1]], -self.right, self.pads)


def strip(parts, name, kind, regions, gates):
    """Fingers of the part name, each its devices' width over their finger count."""
    part = parts[name]
    width, length, count = part.w, part.l, part.fingers
    if part.kind != kind:
        raise ValueError(f"{name}: the layout draws {kind}, the netlist has {part.kind} ({', '.join(part.devices)})")
    assert len(regions) == len(gates) + 1, name
    assert um(width / count) >= MIN_WIDTH, f"{name}: {count} fingers of {width} um are below the kit's minimum width"
    return Strip(kind, um(width / count), um(length), regions, gates)


def row_from(strips, x, gaps):
    """Places strips left to right from x with the given gaps between them."""
    for item, gap in zip(strips, [0] + gaps):
        x += gap
        item.x = x
        x += item.length
    return strips


def vertical(cell, x, y1, y2, width=WIRE):
    return rect(cell, "met2", db.Box(x - width // 2, min(y1, y2), x + width // 2, max(y1, y2)))


def track(cell, x1, x2, y):
    return rect(cell, "met1", db.Box(min(x1, x2) - 200, y - TRACK_WIDTH // 2, max(x1, x2) + 200, y + TRACK_WIDTH // 2))


def stretch(cell, layer, box, y):
    return rect(cell, layer, db.Box(box.left, min(box.bottom, y), box.right, max(box.top, y)))


# ------------------------------------------------------------------------------
# Two rows of strips and the routing channel between them
# ------------------------------------------------------------------------------

@dataclass
class Channel:
    tracks: list      # y of each track, from the top
    bottom: int       # upper edge of the lower row
    upper: list       # Mos of each upper strip
    lower: list
    ties: dict        # li shapes of each row to join to its rail
    open: list        # gate fingers left without a pad, as (net, poly boxes)


def channel(cell, upper, lower, tracks, top, taps=None):
    """Upper strips with their lower edge at top, tracks below, lower strips.

    tracks names the net of each track from the top, a tuple of nets that
    share a track side by side, or None for an empty slot. A net may have
    several tracks: the upper row joins its first and the lower row its last,
    and taps (x of outside met2 verticals) join all of them. Regions reach
    their track by met2, gates by a poly column and a pad on the track; strips
    with pads off leave their columns to the caller. A net with no track must
    have its regions one above the other, and gets a straight vertical. Rail
    regions, and gates on the rail, are returned as ties.
    """
    taps = taps or {}
    ys = [top - CHANNEL_EDGE - i * TRACK_PITCH for i in range(len(tracks))]
    bottom = ys[-1] - CHANNEL_EDGE
    rows = {"upper": upper, "lower": lower}
    devices = {side: [] for side in rows}
    for side, strips in rows.items():
        for s in strips:
            y = top if side == "upper" else bottom - s.w
            devices[side].append(mos(cell, s.kind, s.x, y, s.w, s.l, len(s.gates),
                                     [n is not None for n in s.regions], implants=False))
    ties = {side: [] for side in rows}
    points = {}

    def indices(net):
        return [i for i, t in enumerate(tracks) if net == t or (isinstance(t, tuple) and net in t)]

    def track_of(net, side):
        found = indices(net)
        if not found:
            return None
        return found[0] if side == "upper" else found[-1]

    def join(net, index, x):
        points.setdefault((net, index), []).append(x)

    # gate runs: adjacent fingers of one net in one strip
    runs = []
    for side in rows:
        outer = "top" if side == "upper" else "bottom"
        for s, device in zip(rows[side], devices[side]):
            start = 0
            for index in range(1, len(s.gates) + 1):
                if index < len(s.gates) and s.gates[index] == s.gates[start]:
                    continue
                net = s.gates[start]
                if net == RAILS[s.kind]:
                    ties[side] += [gate_pad(cell, device, i, outer) for i in range(start, index)]
                else:
                    runs.append([side, net, device.gates[start:index], s.pads])
                start = index

    # a run above a run of the same net and span becomes one column
    columns = []
    for side, net, gates, pads in runs:
        span = (gates[0].left, gates[-1].right)
        other = next((c for c in columns if c[1] == net and c[0] != side
                      and (c[2][0].left, c[2][-1].right) == span), None)
        if other:
            other[0] = "both"
            other[2] = other[2] + gates
        else:
            columns.append([side, net, gates, pads])

    unpadded = []
    for side, net, gates, pads in columns:
        if not pads:
            unpadded.append((net, gates))
            continue
        index = track_of(net, "lower" if side == "lower" else "upper")
        assert index is not None, f"no track for gate net {net}"
        join(net, index, track_pad(cell, gates, ys[index], bottom))

    # source and drain regions
    pads = []
    for side in rows:
        for s, device in zip(rows[side], devices[side]):
            for net, li in zip(s.regions, device.sd):
                if net is None:
                    continue
                if net == RAILS[s.kind]:
                    ties[side].append(li)
                else:
                    pads.append((side, net, end_stack(cell, li, side)))

    for side, net, pad in pads:
        x = pad.center().x
        index = track_of(net, side)
        if index is None:
            across = [p for s, n, p in pads if n == net and s != side and p.center().x == x]
            assert across, f"net {net} has no track and no region across the channel"
            vertical(cell, x, pad.center().y, across[0].center().y)
            continue
        vertical(cell, x, pad.center().y, ys[index])
        via_stack(cell, x, ys[index], "met1", "met2")
        join(net, index, x)

    for net, xs in taps.items():
        for index in indices(net):
            for x in xs:
                via_stack(cell, x, ys[index], "met1", "met2")
                join(net, index, x)

    # tracks, all those of one net equally long, and one NPC over the gate pads
    reach = {}
    for (net, index), xs in points.items():
        left, right = reach.get(net, (min(xs), max(xs)))
        reach[net] = (min(left, min(xs)), max(right, max(xs)))
    spans = {}
    for (net, index) in points:
        spans[net, index] = track(cell, *reach[net], ys[index])
    for index, entry in enumerate(tracks):
        if isinstance(entry, tuple):
            first, second = sorted((spans[n, index] for n in entry), key=lambda box: box.left)
            assert first.right + 140 <= second.left, f"nets {entry} overlap on their track"
    xs = [x for values in points.values() for x in values]
    rect(cell, "npc", db.Box(min(xs) - 400, ys[-1] - 265, max(xs) + 400, ys[0] + 265))
    return Channel(ys, bottom, devices["upper"], devices["lower"], ties, unpadded)


def track_pad(cell, gates, y, bottom):
    """Extends gate fingers to a contacted poly bar on the track at y."""
    height = CONTACT + 2 * POLY_OVER
    for gate in gates:
        if gate.bottom >= bottom:
            rect(cell, "poly", db.Box(gate.left, y - height // 2, gate.right, gate.bottom))
        else:
            rect(cell, "poly", db.Box(gate.left, gate.top, gate.right, y + height // 2))
    left, right = min(g.left for g in gates), max(g.right for g in gates)
    narrow = CONTACT + 2 * POLY_SIDE - (right - left)
    if narrow > 0:
        left, right = left - (narrow + 1) // 2, right + (narrow + 1) // 2
    bar = rect(cell, "poly", db.Box(left, y - height // 2, right, y + height // 2))
    licons = cuts(cell, "licon", bar, CONTACT, CONTACT_GAP, POLY_SIDE)
    span = licons[0] + licons[-1]
    li = rect(cell, "li", span.enlarged(0, LI_OVER) if len(licons) == 1 else span.enlarged(LI_OVER, 0))
    rect(cell, "mcon", square(li.center().x, y, CONTACT))
    return li.center().x


def end_stack(cell, li, side):
    """mcon and via at the channel end of a region's li, which keeps the
    region's own metal, and its coupling to the neighbours, small."""
    x = li.center().x
    y = li.bottom + CONTACT // 2 if side == "upper" else li.top - CONTACT // 2
    return via_stack(cell, x, y, "li", "met2")


def link(cell, gates, x, y):
    """Gate fingers of both rows extended to a poly strip at y, which runs
    across them to a contact at (x, y), up to met2."""
    half = (CONTACT + 2 * POLY_SIDE) // 2
    for gate in gates:
        stretch(cell, "poly", gate, y)
    left = min([x - half] + [g.left for g in gates])
    right = max([x + half] + [g.right for g in gates])
    rect(cell, "poly", db.Box(left, y - 85, right, y + 85))
    poly_contact(cell, x, y, horizontal=False)
    via_stack(cell, x, y, "li", "met2")


def pack(spans):
    """Track of each net, so that nets that share a track lie apart."""
    ends, result = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        for index, end in enumerate(ends):
            if end + 800 < left:
                ends[index] = right
                result[net] = index
                break
        else:
            result[net] = len(ends)
            ends.append(right)
    return result


# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

@dataclass
class Rail:
    kind: str
    y: int
    implant: db.Box
    metal: db.Box


def rail(cell, kind, y, half):
    box = db.Box(-half + 200, y - RAIL_TAP // 2, half - 200, y + RAIL_TAP // 2)
    strap(cell, tap(cell, kind, box))
    metal = rect(cell, "met1", db.Box(-half, y - RAIL_HEIGHT // 2, half, y + RAIL_HEIGHT // 2))
    return Rail(kind, y, box.enlarged(IMPLANT, IMPLANT), metal)


def tie(cell, shapes, rail):
    for shape in shapes:
        stretch(cell, "li", shape, rail.y)


# ------------------------------------------------------------------------------
# Floor plan of each block, x about the latch's axis
# ------------------------------------------------------------------------------

P, N = "pfet_01v8", "nfet_01v8"


def input_strips(parts):
    """Input capacitors, input pair and tail, each quad with its mirror below."""
    strips = {
        "hold_upper": strip(parts, "hold", P, ["vvdd"] * 7, ["vvdd", "inp", "inp", "inn", "inn", "vvdd"]),
        "hold_lower": strip(parts, "hold", P, ["vvdd"] * 7, ["vvdd", "inn", "inn", "inp", "inp", "vvdd"]),
        "pair_upper": strip(parts, "input", P, ["tail", "drain_clear", "tail", "drain_set", "tail"],
                            ["inp", "inp", "inn", "inn"]),
        "pair_lower": strip(parts, "input", P, ["tail", "drain_set", "tail", "drain_clear", "tail"],
                            ["inn", "inn", "inp", "inp"]),
        "tail": strip(parts, "tail", P, ["vvdd", "tail", "vvdd"], ["evaluate_n", "evaluate_n"]),
    }
    for item in strips.values():
        item.x = -item.length // 2
    return strips


def core_strips(parts):
    """Cross-coupled pair, resets and inverters; the set half mirrors the clear half."""
    lower = [
        strip(parts, "reset_drain", N, ["vss", "drain_clear"], ["evaluate_n"]),
        strip(parts, "invert_n", N, ["vss", "clear_n"], ["out_clear"]),
        strip(parts, "cross_n", N, ["vss", "out_clear", "vss"], ["out_set", "out_set"]),
        strip(parts, "reset", N, ["vss", "out_clear"], ["evaluate_n"]),
    ]
    length = sum(s.length for s in lower) + 3 * STRIP_GAP
    row_from(lower, -AXIS_GAP - length, [STRIP_GAP] * 3)
    reset_drain, invert_n, cross_n, _ = lower
    upper = [
        strip(parts, "invert_p", P, ["vvdd", "clear_n"], ["out_clear"]),
        strip(parts, "cross_p", P, ["drain_clear", "out_clear", "drain_clear"], ["out_set", "out_set"]),
    ]
    upper[0].x = invert_n.x
    upper[1].x = cross_n.x + (cross_n.length - upper[1].length) // 2
    cross_n.pads = upper[1].pads = False
    upper += [s.mirrored() for s in reversed(upper)]
    lower += [s.mirrored() for s in reversed(lower)]
    places = {
        "drain": reset_drain.right - SD_LENGTH // 2,  # drain_clear, down from the pair
        "clear": invert_n.right - SD_LENGTH // 2,     # clear_n, down to the logic
        "reset": -AXIS_GAP - SD_LENGTH // 2,          # out_clear of the reset, met by the poly link
    }
    return upper, lower, places


def logic_strips(parts):
    """Strobe phases, SR latch and output buffer, p above n, phase3 on the axis."""
    pairs = [
        (strip(parts, "nand3_p", P, ["vvdd", "q_n", "vvdd", "q_n"], ["enable", "q", "clear_n"]),
         strip(parts, "nand3_n", N, ["vss", None, None, "q_n"], ["enable", "q", "clear_n"])),
        (strip(parts, "out_p", P, ["vvdd", "data", "vvdd"], ["q_n", "q_n"]),
         strip(parts, "out_n", N, ["vss", "data", "vss"], ["q_n", "q_n"])),
        (strip(parts, "phase3_p", P, ["vvdd", "evaluate_n", "vvdd"], ["strobe_d", "strobe_d"]),
         strip(parts, "phase3_n", N, ["vss", "evaluate_n", "vss"], ["strobe_d", "strobe_d"])),
        (strip(parts, "phase_p", P, ["strobe_n", "vvdd", "strobe_d"], ["strobe", "strobe_n"]),
         strip(parts, "phase_n", N, ["strobe_n", "vss", "strobe_d"], ["strobe", "strobe_n"])),
        (strip(parts, "nand2_p", P, ["vvdd", "q", "vvdd"], ["set_n", "q_n"]),
         strip(parts, "nand2_n", N, ["q", None, "vss"], ["set_n", "q_n"])),
    ]
    for pmos, nmos in pairs:
        assert pmos.length == nmos.length
    upper = [pmos for pmos, _ in pairs]
    lower = [nmos for _, nmos in pairs]
    gaps = [PASS_GAP, STRIP_GAP, STRIP_GAP, PASS_GAP]
    row_from(upper, 0, gaps)
    start = -(upper[2].x + upper[2].length // 2)
    row_from(upper, start, gaps)
    row_from(lower, start, gaps)

    # verticals that pass the rows in the two wide gaps, clear_n and set_n
    # mirror images of each other
    nand3, out, _, _, nand2 = upper
    passes = {"enable": nand3.right + 350, "clear_n": out.x - 300,
              "set_n": nand2.x - PASS_GAP + 300, "strobe": nand2.x - 350}

    # clear_n and set_n load the two outputs through the inverters, so they
    # take the top track, with nothing beside them: the strobe phases switch
    # as a decision starts.
    spans = {}
    for pmos, nmos in pairs:
        for net in pmos.gates + pmos.regions + nmos.regions:
            if net not in (None, "vvdd", "vss", "evaluate_n", "data"):
                left, right = spans.get(net, (pmos.x, pmos.right))
                spans[net] = (min(left, pmos.x), max(right, pmos.right))
    for net, x in passes.items():
        spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    order = {net: index + 2 for net, index in pack({net: span for net, span in spans.items()
                                                   if net not in ("clear_n", "set_n")}).items()}
    order["clear_n"] = order["set_n"] = 0
    tracks = [tuple(sorted(net for net in order if order[net] == i)) for i in range(max(order.values()) + 1)]
    tracks = [None if not t else t[0] if len(t) == 1 else t for t in tracks]
    return upper, lower, passes, tracks


# ------------------------------------------------------------------------------
# Sense latch
# ------------------------------------------------------------------------------
# Drawn downwards from the top edge, clear half on the left; the cell is moved
# to the origin at the end.

def draw_sense_latch(layout, netlist):
    """netlist: schematic.Netlist of the folder that holds sense_latch.spice."""
    cell = layout.create_cell("sense_latch")
    parts = claim(netlist.subckt("sense_latch"), PARTS)
    inputs = input_strips(parts)
    core_upper, core_lower, places = core_strips(parts)
    logic_upper, logic_lower, passes, logic_tracks = logic_strips(parts)
    drain_x, clear_x, reset_x = places["drain"], places["clear"], places["reset"]
    pin_x = -drain_x - 600

    strips = list(inputs.values()) + core_upper + core_lower + logic_upper
    half = max(max(-s.x, s.right) for s in strips) + EDGE
    assert 2 * half <= WIDTH_MAX, f"sense_latch is {2 * half} nm wide"

    # input capacitors
    rails = [("n", -RAIL_TAP // 2 - WELL_OVER)]
    hold_upper, hold_lower = inputs["hold_upper"], inputs["hold_lower"]
    top = rails[-1][1] - RAIL_GAP_PADS - hold_upper.w
    hold = channel(cell, [hold_upper], [hold_lower], ["inp", "inn", "inp", "inn"], top,
                   taps={"inp": [-pin_x], "inn": [pin_x]})
    rails.append(("n", hold.bottom - hold_lower.w - RAIL_GAP_PADS))

    # input pair, with dummy poly on vvdd at both ends of each row
    pair_upper, pair_lower = inputs["pair_upper"], inputs["pair_lower"]
    top = rails[-1][1] - RAIL_GAP_PADS - pair_upper.w
    pair = channel(cell, [pair_upper], [pair_lower],
                   ["inp", "inn", "drain_clear", "drain_set", "drain_clear", "drain_set", "inp", "inn"],
                   top, taps={"inp": [-pin_x], "inn": [pin_x], "drain_clear": [drain_x], "drain_set": [-drain_x]})
    dummies = {"upper": [], "lower": []}
    for side, device in (("upper", pair.upper[0]), ("lower", pair.lower[0])):
        diff, length = device.diff, pair_upper.l
        pad_y = diff.top + PAD_GAP + 165 if side == "upper" else diff.bottom - PAD_GAP - 165
        for x in (diff.left - DUMMY_GAP - length, diff.right + DUMMY_GAP):
            rect(cell, "poly", db.Box(x, min(diff.bottom - ENDCAP, pad_y), x + length, max(diff.top + ENDCAP, pad_y)))
            dummies[side].append(poly_contact(cell, x + length // 2, pad_y, horizontal=False))

    # tail: the pair's sources cross the channel straight and meet on a short
    # bus below the pair, which keeps the tail node off the drain tracks
    tail = inputs["tail"]
    bus = pair.bottom - pair_lower.w - 400
    sources = [li.center().x for li in pair.lower[0].sd[0::2]]
    for x, li in zip(sources, pair.lower[0].sd[0::2]):
        vertical(cell, x, li.top - CONTACT // 2, bus)
        via_stack(cell, x, bus, "met1", "met2")
    track(cell, sources[0], sources[-1], bus)
    tail_top = bus - 700
    tail_device = mos(cell, P, tail.x, tail_top - tail.w, tail.w, tail.l, 2, implants=False)
    tail_gate = gate_bar(cell, tail_device, [0, 1], "bottom", gap=300)
    tail_drain = strap(cell, tail_device.sd[1], "met2")
    vertical(cell, 0, bus, tail_drain.center().y)
    rails.append(("n", tail_device.diff.bottom - RAIL_GAP_PADS - 250))

    # cross-coupled pair: out_clear and out_set share a track split at the
    # axis, so that each half mirrors the other, and the cross coupling passes
    # under it in two poly links, each beside one evaluate_n track
    top = rails[-1][1] - RAIL_GAP - max(s.w for s in core_upper)
    core = channel(cell, core_upper, core_lower,
                   [("drain_clear", "drain_set"), "evaluate_n", None, ("out_clear", "out_set"), None, "evaluate_n"],
                   top, taps={"evaluate_n": [0], "drain_clear": [drain_x], "drain_set": [-drain_x]})
    for x in (reset_x, -reset_x):
        vertical(cell, x, core.tracks[2], core.tracks[3])
    for net, gates in core.open:
        x, y = (reset_x, core.tracks[2]) if net == "out_clear" else (-reset_x, core.tracks[4])
        link(cell, gates, x, y)
    for x in (drain_x, -drain_x):
        vertical(cell, x, pair.tracks[2], core.tracks[0])

    # clear_n and set_n step sideways to their gaps in the logic
    jog = core.bottom - max(s.w for s in core_lower) - 450
    for x, net in ((clear_x, "clear_n"), (-clear_x, "set_n")):
        assert abs(x - passes[net]) >= 500, f"{net} steps too short a way"
        vertical(cell, x, jog, core.bottom)
        via_stack(cell, x, jog, "met1", "met2")
        via_stack(cell, passes[net], jog, "met1", "met2")
        track(cell, x, passes[net], jog)
    rails.append(("p", jog - 560))
    rails.append(("n", rails[-1][1] - RAIL_PAIR))

    # strobe phases, SR latch and output buffer
    top = rails[-1][1] - RAIL_GAP - max(s.w for s in logic_upper)
    logic = channel(cell, logic_upper, logic_lower, logic_tracks, top,
                    taps={net: [x] for net, x in passes.items()})
    rails.append(("p", logic.bottom - max(s.w for s in logic_lower) - RAIL_GAP))
    bottom = rails[-1][1] - RAIL_TAP // 2 - IMPLANT

    def track_y(net):
        return logic.tracks[next(i for i, t in enumerate(logic_tracks) if t == net or (isinstance(t, tuple) and net in t))]

    for net in ("clear_n", "set_n"):
        vertical(cell, passes[net], jog, track_y(net))
    vertical(cell, 0, logic.upper[2].sd[1].bottom, tail_gate.center().y)
    via_stack(cell, 0, tail_gate.center().y, "li", "met2")

    # pins: inputs at the top edge, strobe, enable and data at the bottom edge
    pins = {net: vertical(cell, passes[net], track_y(net), bottom) for net in ("enable", "strobe")}
    data = logic.lower[1].sd[1]
    pins["data"] = vertical(cell, data.center().x, data.top, bottom)
    pins["inp"] = vertical(cell, -pin_x, 0, pair.tracks[6])
    pins["inn"] = vertical(cell, pin_x, 0, pair.tracks[7])

    # rails, what ties to them, and supply spines on both sides
    drawn = [rail(cell, kind, y, half) for kind, y in rails]
    tie(cell, hold.ties["upper"], drawn[0])
    tie(cell, hold.ties["lower"] + dummies["upper"], drawn[1])
    tie(cell, dummies["lower"] + [tail_device.sd[0], tail_device.sd[2]] + core.ties["upper"], drawn[2])
    tie(cell, core.ties["lower"], drawn[3])
    tie(cell, logic.ties["upper"], drawn[4])
    tie(cell, logic.ties["lower"], drawn[5])
    for side in (-1, 1):
        for offset, kind in ((SPINE_VVDD, "n"), (SPINE_VSS, "p")):
            x = side * (half - offset)
            joined = [r for r in drawn if r.kind == kind]
            vertical(cell, x, joined[0].y, joined[-1].y, SPINE)
            for r in joined:
                via_stack(cell, x, r.y, "met1", "met2")

    # wells and implants
    # both poly links over the well, so that they see the same ground
    core_middle = (core.tracks[4] + core.tracks[5]) // 2
    logic_middle = (logic.tracks[0] + logic.tracks[-1]) // 2
    rect(cell, "nwell", db.Box(-half, core_middle, half, 0))
    rect(cell, "nwell", db.Box(-half, logic_middle, half, drawn[4].y + RAIL_TAP // 2 + WELL_OVER))
    for layer, y1, y2 in (("psdm", drawn[1].implant.top, drawn[0].implant.bottom),
                          ("psdm", drawn[2].implant.top, drawn[1].implant.bottom),
                          ("psdm", core_middle, drawn[2].implant.bottom),
                          ("nsdm", drawn[3].implant.top, core_middle),
                          ("psdm", logic_middle, drawn[4].implant.bottom),
                          ("nsdm", drawn[5].implant.top, logic_middle)):
        rect(cell, layer, db.Box(-half, y1, half, y2))

    # port labels
    label(cell, "met1", "vvdd", drawn[0].metal)
    label(cell, "met1", "vss", drawn[-1].metal)
    for net, box in pins.items():
        end = box.top - 400 if net in ("inp", "inn") else box.bottom
        label(cell, "met2", net, db.Box(box.left, end, box.right, end + 400))

    cell.transform(db.Trans(half, -bottom))
    return cell
