# ==============================================================================
# header.py: pd_header drawn over met2 routing channels
# ==============================================================================

import os
import re
from collections import Counter
from pathlib import Path

import klayout.db as db

from devices import (CONTACT, IMPLANT, MCON_GAP, RES_GAP, SLOT_LENGTH, THRESHOLD, VIA, VIA_END, VIA_GAP, KINDS,
                     WELL_OVER, cuts, gate_bar, gate_pad, label, mos, rect, res_high_po, strap, tap, um, via_stack)
from schematic import claim, logical_lines

# ------------------------------------------------------------------------------
# Floor plan, nm
# ------------------------------------------------------------------------------
# The header, the capacitor and the resistors sit on y = 0 and drop their pins
# on met1 to the bottom channel. The logic row sits above them: its gates drop
# to the middle channel and its sources and drains rise to the top one.
# Tracks are met2 along x, and the top heads of the resistors reach the bottom
# channel through met2 lines to risers at the left edge.

TRACK         = 260
TRACK_PITCH   = 560
STUB          = 230
STUB_PITCH    = 440    # closest stubs of two nets on one side
DEVICE_GAP    = 700    # room for a riser between devices
GROUP_GAP     = 1200   # between threshold groups
WELL_GAP      = 1500   # PMOS well to an NMOS group
BLOCK_GAP     = 3000   # between the big parts
TAP_LIFT      = 600    # tallest diffusion to its well tap centre
TAP_HEIGHT    = 340
TAP_REACH     = 800    # tap strip past the devices
SUBSTRATE_Y   = -1000  # substrate tap under the NMOS gates
CHANNEL_B     = -2200  # row to the first track below it
CHANNEL_GAP   = 1000   # top of a row to the first track above it
RISER_PITCH   = 600
RES_BOTTOM    = SLOT_LENGTH + 80
HEAD_LINES    = (-500, 500)   # top head lines: the resistor's net, then vss

# Header fingers of 10 um stay in the kit's 7 to 100 um model bin, as the
# schematic's 40 um devices are.
HEADER_FINGERS = 4
STRAP_SPLIT    = 400    # gap between the vvdd and vdd straps over the fingers
STRAP_EDGE     = 300
OUTLET         = 700    # header diffusion to its first outlet

# Logic row, left to right: the rail sense's NMOS, the PMOS well, then the
# rest of the NMOS. The delay inverters sit either side of the well's right
# edge, because their outputs switch on a slow ramp and every femtofarad on
# delay_n and delay_ok moves the release by tenths of a nanosecond.
MOS_PARTS = [
    ("nmos",    ["XMstage_n", "XMcompare_tail", "XMsupply_switch", "XMrail_switch", "XMenable_n1", "XMenable_n2",
                 "XMcompare_vdd", "XMcompare_vvdd"]),
    ("regular", ["XMstage_p"]),
    ("lvt",     ["XMmirror_diode", "XMmirror_out"]),
    ("hvt",     ["XMout_park", "XMenable_p1", "XMenable_p2", "XMbuffer1_p", "XMbuffer2_p", "XMclamp_drive_p",
                 "XMreset_p1", "XMreset_p2", "XMhold_p3", "XMhold_p2", "XMhold_p1", "XMdelay1_p", "XMdelay2_p"]),
    ("nmos",    ["XMdelay2_n", "XMdelay1_n", "XMhold_n1", "XMhold_n2", "XMhold_n3", "XMreset_n1", "XMreset_n2",
                 "XMclamp_drive_n", "XMbuffer2_n", "XMbuffer1_n", "XMdischarge", "XMdelay_clear"]),
]
SUPPLY = [f"XRsupply{i}" for i in range(1, 14)]
RAIL = [f"XRrail{i}" for i in range(1, 7)]
HEADER = [f"XMheader{i}" for i in range(1, 9)]
PORTS = ["vss", "pd", "rst_n", "reset"]    # vdd and vvdd are labelled on the header's straps
LEFT_RISERS = ["delay", "vss", "vdd"]
# Nets whose tracks lie nearest the logic row, in this order. The supplies
# part delay_n, delay_ok and hold, which switch against each other.
QUICK = ["delay_n", "vdd", "delay_ok", "vss", "hold", "pd_n", "header_gate", "out", "mirror", "rail_ok",
         "sense_enable", "rst_n"]


def header_parts(netlist):
    """Sizes from pd_header.spice, and the nodes of every device."""
    subckt = netlist.subckt("pd_header")
    plan = {"header": (tuple(HEADER), HEADER_FINGERS), "divider": (tuple(SUPPLY + RAIL), 1),
            "delay": (("XRdelay",), 1), "capacitor": (("XMdelay_cap",), 1)}
    for _, names in MOS_PARTS:
        plan.update({name: ((name,), 1) for name in names})
    parts = claim(subckt, plan)

    nodes = {}
    for line in logical_lines(subckt.path.read_text()):
        words = line.split()
        if words[0] in subckt.devices:
            nodes[words[0]] = [word for word in words[1:] if "=" not in word][:-1]
    for group, names in MOS_PARTS:
        for name in names:
            kind = parts[name].kind
            want = {"hvt": "pfet_01v8_hvt", "lvt": "pfet_01v8_lvt", "regular": "pfet_01v8", "nmos": "nfet_01v8"}
            if kind != want[group]:
                raise ValueError(f"{name} is drawn as {want[group]}, the netlist has {kind}")
            if nodes[name][3] != ("vss" if group == "nmos" else "vdd"):
                raise ValueError(f"{name}: the layout puts its body on the group's well or substrate")
    if parts["header"].kind != "pfet_01v8_hvt" or parts["capacitor"].kind != "pfet_01v8":
        raise ValueError("the header is drawn as hvt PMOS and the capacitor as a regular PMOS")
    if nodes["XMdelay_cap"] != ["vss", "delay", "vss", "vss"]:
        raise ValueError("the capacitor is drawn with its well, source and drain on vss")
    return parts, nodes


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

class Channels:
    """Pins that run on a met1 stub to their net's met2 track in a channel.

    A net with tracks in more than one channel gets a riser right of
    everything.
    """

    def __init__(self):
        self.pins = {}

    def add(self, x, y, net, channel):
        self.pins.setdefault(channel, []).append((x, y, net))

    def check(self):
        for channel, pins in self.pins.items():
            ordered = sorted(pins)
            for (x1, _, net1), (x2, _, net2) in zip(ordered, ordered[1:]):
                if net1 != net2 and x2 - x1 < STUB_PITCH:
                    raise ValueError(f"stubs of {net1} and {net2} at x = {x1} and {x2} nm collide "
                                     f"in the {channel} channel")

    def draw(self, cell, starts, keep_out, keep_out_low):
        """starts: first track's y and the step to the next, of each channel,
        bottom to top. keep_out: x spans that no riser may take, and
        keep_out_low those of the parts that a riser from the bottom channel
        would cross."""
        self.check()
        order = list(starts)
        nets = {channel: list(dict.fromkeys(net for _, _, net in self.pins.get(channel, [])))
                for channel in order}
        # a net of the bottom and top channels changes at a track of the middle one
        nets[order[1]] += [net for net in nets[order[0]] if net in nets[order[2]] and net not in nets[order[1]]]
        for channel in order:
            rank = [QUICK.index(net) if net in QUICK else len(QUICK) for net in nets[channel]]
            ranked = sorted(zip(rank, range(len(rank)), nets[channel]), reverse=channel == order[1])
            nets[channel] = [net for *_, net in ranked]
        tracks = {channel: {net: starts[channel][0] + i * starts[channel][1] for i, net in enumerate(nets[channel])}
                  for channel in order}

        # each riser as near its net's pins as the stubs and the other risers let it
        risers = []
        for lower, upper in zip(order, order[1:]):
            spans = [(x - STUB_PITCH, x + STUB_PITCH) for channel in (lower, upper)
                     for x, _, _ in self.pins.get(channel, [])]
            spans += keep_out + (keep_out_low if lower == order[0] else [])
            for net in nets[lower]:
                if net not in nets[upper]:
                    continue
                xs = [x for channel in (lower, upper) for x, _, other in self.pins.get(channel, []) if other == net]
                x = free_x(sum(xs) // len(xs), spans + [(x - RISER_PITCH, x + RISER_PITCH) for x, *_ in risers])
                risers.append((x, tracks[lower][net], tracks[upper][net], net))

        for channel in order:
            for x, y, net in self.pins.get(channel, []):
                low, high = sorted((y, tracks[channel][net]))
                rect(cell, "met1", db.Box(x - STUB // 2, low, x + STUB // 2, high))
                via_stack(cell, x, tracks[channel][net], "met1", "met2")
        for x, y1, y2, net in risers:
            rect(cell, "met1", db.Box(x - STUB // 2, min(y1, y2), x + STUB // 2, max(y1, y2)))
            for y in (y1, y2):
                via_stack(cell, x, y, "met1", "met2")

        boxes = {}
        for channel in order:
            for net, y in tracks[channel].items():
                xs = [x for x, _, other in self.pins.get(channel, []) if other == net]
                xs += [x for x, y1, y2, other in risers if other == net and y in (y1, y2)]
                box = db.Box(min(xs) - 200, y - TRACK // 2, max(xs) + 200, y + TRACK // 2)
                boxes.setdefault(net, box)
                rect(cell, "met2", box)
        for net in PORTS:
            label(cell, "met2", net, boxes[net])


def free_x(target, spans):
    """The x nearest target, on the 5 nm grid, outside every span."""
    for step in range(100000):
        x = 5 * round(target / 5) + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
        if all(not low < x < high for low, high in spans):
            return x
    raise ValueError("no room for a riser")


# ------------------------------------------------------------------------------
# Logic row
# ------------------------------------------------------------------------------

def logic_device(cell, channels, part, nodes, x, y):
    """One finger with its lower edge on y; returns its diffusion."""
    device = mos(cell, part.kind, x, y, um(part.w), um(part.l), 1, implants=False)
    pad = gate_pad(cell, device, 0, "bottom")
    via_stack(cell, pad.center().x, pad.center().y, "li", "met1")
    channels.add(pad.center().x, pad.center().y, nodes[1], "middle")
    for li, net in zip(device.sd, (nodes[0], nodes[2])):
        top = li.top - CONTACT // 2
        via_stack(cell, li.center().x, top, "li", "met1")
        channels.add(li.center().x, top, net, "top")
    return device.diff


def logic_row(cell, channels, parts, nodes, x, y):
    """The groups of MOS_PARTS with their lower edge on y, the PMOS in one
    well. Returns the right edge and the top."""
    spans = []
    for index, (group, names) in enumerate(MOS_PARTS):
        if index:
            x += GROUP_GAP if (group == "nmos") == (MOS_PARTS[index - 1][0] == "nmos") else WELL_GAP
        boxes = []
        for name in names:
            boxes.append(logic_device(cell, channels, parts[name], nodes[name], x, y))
            x = boxes[-1].right + DEVICE_GAP
        x = boxes[-1].right
        span = db.Box(boxes[0].left, y, x, max(box.top for box in boxes))
        implant, threshold = KINDS[parts[names[0]].kind]
        rect(cell, implant, span.enlarged(IMPLANT, IMPLANT))
        if threshold:
            rect(cell, threshold, span.enlarged(THRESHOLD, THRESHOLD))
        spans.append((group, span))

    # n-well over the PMOS groups, tapped above the tallest
    pmos = [span for group, span in spans if group != "nmos"]
    pmos = db.Box(pmos[0].left, y, pmos[-1].right, max(span.top for span in pmos))
    tap_y = pmos.top + TAP_LIFT
    strip = db.Box(pmos.left - TAP_REACH, tap_y - TAP_HEIGHT // 2, pmos.right, tap_y + TAP_HEIGHT // 2)
    li = tap(cell, "n", strip)
    rect(cell, "nwell", db.Box(strip.left - WELL_OVER, y - WELL_OVER, pmos.right + WELL_OVER, strip.top + WELL_OVER))
    via_stack(cell, li.left + CONTACT // 2, tap_y, "li", "met1")
    channels.add(li.left + CONTACT // 2, tap_y, "vdd", "top")

    # substrate taps under the NMOS gates, reached from both ends
    tap_y = y + SUBSTRATE_Y
    for group, span in spans:
        if group != "nmos":
            continue
        strip = db.Box(span.left - TAP_REACH, tap_y - TAP_HEIGHT // 2, span.right + TAP_REACH, tap_y + TAP_HEIGHT // 2)
        li = tap(cell, "p", strip)
        for x_pin in (li.left + CONTACT // 2, li.right - CONTACT // 2):
            via_stack(cell, x_pin, tap_y, "li", "met1")
            channels.add(x_pin, tap_y, "vss", "middle")
    return strip.right, max(span.top for _, span in spans) + TAP_LIFT + TAP_HEIGHT


# ------------------------------------------------------------------------------
# Header, capacitor and resistors
# ------------------------------------------------------------------------------

def draw_header(cell, channels, part, x):
    """Fingers along x, vvdd strap over their lower half and vdd over the
    upper half and the well tap. Returns the right edge and the strap."""
    w = um(part.w / part.fingers)
    count = part.fingers * len(part.devices)
    device = mos(cell, part.kind, x, 0, w, um(part.l), count)
    bar = gate_bar(cell, device, list(range(count)), "bottom")
    metal = strap(cell, bar)
    channels.add(metal.center().x, metal.center().y, "header_gate", "bottom")

    tap_y = w + TAP_LIFT
    strip = db.Box(device.diff.left, tap_y - TAP_HEIGHT // 2, device.diff.right, tap_y + TAP_HEIGHT // 2)
    strap(cell, tap(cell, "n", strip), top="met2")
    rect(cell, "nwell", db.Box(device.diff.left, 0, device.diff.right, strip.top).enlarged(WELL_OVER, WELL_OVER))

    # sources on the upper strap, drains on the lower one
    outlet = device.diff.right + OUTLET
    lower = db.Box(device.diff.left, STRAP_EDGE, outlet + RISER_PITCH + 200, w // 2 - STRAP_SPLIT // 2)
    upper = db.Box(device.diff.left, w // 2 + STRAP_SPLIT // 2, outlet + 200, strip.top + 55)
    for index, li in enumerate(device.sd):
        over = cuts(cell, "mcon", li, CONTACT, MCON_GAP, 0)
        column = (over[0] + over[-1]).enlarged(45, 60)
        rect(cell, "met1", column)
        band = upper if index % 2 == 0 else lower
        top = min(band.top, w - STRAP_EDGE) - VIA_END - VIA
        y = band.bottom + VIA_END
        while y <= top:
            rect(cell, "via", db.Box(column.center().x - VIA // 2, y, column.center().x + VIA // 2, y + VIA))
            y += VIA + VIA_GAP
    label(cell, "met2", "vvdd", lower)
    label(cell, "met2", "vdd", upper)
    for x_pin, band, net in ((outlet, upper, "vdd"), (outlet + RISER_PITCH, lower, "vvdd")):
        y = 10 * (band.center().y // 10)
        via_stack(cell, x_pin, y, "met1", "met2")
        channels.add(x_pin, y, net, "bottom")
    strap_box = db.Box(device.sd[1].center().x, lower.bottom, outlet + RISER_PITCH, lower.top)
    return outlet + RISER_PITCH, strap_box


def draw_capacitor(cell, channels, part, x):
    """PMOS in accumulation in a well of its own, all on vss but the gate."""
    w, l = um(part.w), um(part.l)
    device = mos(cell, part.kind, x, 0, w, l, 1)
    bar = gate_bar(cell, device, [0], "bottom")
    via_stack(cell, bar.center().x, bar.center().y, "li", "met1")
    channels.add(bar.center().x, bar.center().y, "delay", "bottom")

    # well taps on three sides, so that no corner is far from one
    tap_y = w + TAP_LIFT
    reach = TAP_LIFT + TAP_HEIGHT // 2
    strip = db.Box(device.diff.left - reach, tap_y - TAP_HEIGHT // 2, device.diff.right + reach,
                   tap_y + TAP_HEIGHT // 2)
    ties = tap(cell, "n", strip)
    for left in (strip.left, strip.right - TAP_HEIGHT):
        side = tap(cell, "n", db.Box(left, 0, left + TAP_HEIGHT, w))
        rect(cell, "nsdm", db.Box(left, 0, left + TAP_HEIGHT, tap_y).enlarged(IMPLANT, IMPLANT))
        rect(cell, "li", db.Box(side.left, side.bottom, side.right, ties.top))
    rect(cell, "nwell", db.Box(strip.left, 0, strip.right, strip.top).enlarged(WELL_OVER, WELL_OVER))
    for li in device.sd:
        rect(cell, "li", db.Box(li.left, li.bottom, li.right, ties.top))
        y = li.bottom + CONTACT // 2
        via_stack(cell, li.center().x, y, "li", "met1")
        channels.add(li.center().x, y, "vss", "bottom")
    return strip.right


def head_pin(cell, channels, head, net):
    x, y = head.center().x, head.center().y
    via_stack(cell, x, y, "li", "met1")
    channels.add(x, y, net, "bottom")


def head_line(cell, lines, head, net, offset):
    """Top head on a met2 line that runs left to the net's riser."""
    x, y = head.center().x, head.center().y + offset
    via_stack(cell, x, y, "li", "met2")
    lines.append((x, y, net))


def draw_delay(cell, channels, lines, part, nodes, x):
    """The hold's resistor between two dummies."""
    width = um(part.w)
    heads = res_high_po(cell, x + width + RES_GAP, RES_BOTTOM, um(part.l), dummies=True, width=width)
    head_pin(cell, channels, heads[0][0], nodes[0])
    head_line(cell, lines, heads[0][1], nodes[1], HEAD_LINES[0])
    for bottom, top in heads[1:]:
        head_pin(cell, channels, bottom, "vss")
        head_line(cell, lines, top, "vss", HEAD_LINES[1])


def draw_dividers(cell, channels, lines, part, nodes, x):
    """Both dividers as one row of equal strips, dummies at the ends.

    Strips of one divider join head to head, top and bottom by turns. The
    supply divider takes vdd at the top of its first strip, so that both taps
    and both ends but that one sit on bottom heads.
    """
    width = um(part.w)
    pitch = width + RES_GAP
    names = ["dummy"] + SUPPLY + RAIL + ["dummy"]
    heads = [res_high_po(cell, x + i * pitch, RES_BOTTOM, um(part.l), width=width)[0]
             for i in range(len(names))]
    # one npc over the row, because the strips' own are too close to stand apart
    rect(cell, "npc", db.Box(x, heads[0][0].bottom, x + len(names) * pitch - RES_GAP,
                             heads[0][1].top).enlarged(300, 300))

    uses = Counter(net for terminals in nodes.values() for net in terminals)
    pins = {}
    for chain in (SUPPLY, RAIL):
        first = names.index(chain[0])
        end = 1 if chain is SUPPLY else 0
        pins[(first, end)] = nodes[chain[0]][0]
        for k, name in enumerate(chain):
            index = first + k
            end = 1 - end
            net = nodes[name][1]
            if k + 1 < len(chain):
                if nodes[chain[k + 1]][0] != net:
                    raise ValueError(f"{name} and {chain[k + 1]} are drawn in series")
                joint = heads[index][end] + heads[index + 1][end]
                rect(cell, "li", joint)
                if uses[net] > 2:
                    pins[(index, end)] = net
            else:
                pins[(index, end)] = net
    for index in (0, len(names) - 1):
        pins[(index, 0)] = pins[(index, 1)] = "vss"

    for (index, end), net in pins.items():
        head = heads[index][end]
        if end == 0:
            head_pin(cell, channels, head, net)
        else:
            head_line(cell, lines, head, net, HEAD_LINES[net == "vss"])
    return x + len(names) * pitch - RES_GAP


def draw_lines(cell, channels, lines, x_left):
    """Top head lines to one riser each at the left edge."""
    for x, y, net in lines:
        x_riser = x_left + LEFT_RISERS.index(net) * RISER_PITCH
        rect(cell, "met2", db.Box(x_riser - 130, y - TRACK // 2, x, y + TRACK // 2))
        via_stack(cell, x_riser, y, "met1", "met2")
        channels.add(x_riser, y, net, "bottom")


# ------------------------------------------------------------------------------
# vvdd strap
# ------------------------------------------------------------------------------

def sheet_resistance(layer="metal2"):
    """Ohm per square of a metal, from the kit's Magic tech file."""
    tech = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"))
    match = re.search(rf"^\s*resist\s+\(all\w+\)/{layer}\s+(\d+)", tech.read_text(), re.MULTILINE)
    if match is None:
        raise ValueError(f"{tech}: no sheet resistance for {layer}")
    return int(match.group(1)) / 1000


def report_strap(box, path):
    squares = box.width() / box.height()
    ohm = squares * sheet_resistance()
    line = f"vvdd_strap_ohm = {ohm:.4g}"
    print(f"pd_header: {line} ({squares:.2f} squares of met2 at {sheet_resistance():g} ohm, sky130A.tech)")
    if path:
        Path(path).write_text(line + "\n")


# ------------------------------------------------------------------------------
# pd_header
# ------------------------------------------------------------------------------

def draw_pd_header(layout, netlist, strap_report=None):
    """netlist: schematic.Netlist of the folder that holds pd_header.spice.
    strap_report: file for the vvdd strap's resistance."""
    parts, nodes = header_parts(netlist)
    cell = layout.create_cell("pd_header")
    channels = Channels()
    lines = []

    # header, capacitor and dividers on y = 0, the tall delay resistor left of them
    delay_x = len(LEFT_RISERS) * RISER_PITCH
    logic_x = delay_x + 3 * um(parts["delay"].w) + 2 * RES_GAP + BLOCK_GAP
    keep_out = [(-RISER_PITCH, logic_x - BLOCK_GAP + RISER_PITCH)]
    keep_out_low = []
    x = draw_capacitor(cell, channels, parts["capacitor"], logic_x)
    keep_out_low.append((logic_x - BLOCK_GAP // 2, x + RISER_PITCH))
    right, strap_box = draw_header(cell, channels, parts["header"], x + BLOCK_GAP)
    keep_out_low.append((x + BLOCK_GAP - RISER_PITCH, right - RISER_PITCH))
    x = right + BLOCK_GAP
    right = draw_dividers(cell, channels, lines, parts["divider"], nodes, x)
    keep_out_low.append((x - RISER_PITCH, right + RISER_PITCH))
    middle = cell.bbox().top + CHANNEL_GAP
    draw_delay(cell, channels, lines, parts["delay"], nodes["XRdelay"], delay_x)

    # logic row over them, its gates down to the middle channel
    gates = {nodes[name][1] for _, names in MOS_PARTS for name in names} | {"vss"}
    row_y = middle + (len(gates) - 1) * TRACK_PITCH - CHANNEL_B
    logic_right, top = logic_row(cell, channels, parts, nodes, logic_x, row_y)
    draw_lines(cell, channels, lines, 0)
    starts = {"bottom": (CHANNEL_B, -TRACK_PITCH), "middle": (middle, TRACK_PITCH),
              "top": (top + CHANNEL_GAP, TRACK_PITCH)}
    channels.draw(cell, starts, keep_out, keep_out_low)

    report_strap(strap_box, strap_report)
    return cell
