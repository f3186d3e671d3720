#!/usr/bin/env python3
# PGA mid-supply reference layout
import argparse
from pathlib import Path

from draw import METAL, NWELL, TGO, Mos, hwire, label, pcell, place, rect, start, tap_strip, via, vwire, write

parser = argparse.ArgumentParser(description="Draw the pga_vmid layout")
parser.add_argument("--out", required=True, help="GDS file to write")
args = parser.parse_args()
start("pga_vmid")

# Every net leaves its device by a Metal2 stub to a Metal3 track in a channel beside its row
# or the array. A net that reaches more than one channel, a capacitor or a port runs on a
# Metal4 trunk in the column between the transistors and the capacitors, and the capacitors
# reach their trunks in Metal5.
PORTS = ["VMID", "FB", "DRIVE", "SPLIT", "IBIAS", "PD", "PDB", "VDD", "VSS"]
TRACK_PITCH = 0.8
channels = {}  # name: track y of each net, and the pins landed on them


def channel(name, nets, first_y, direction):
    # one track a net, the first at first_y, the rest stepping away from the devices
    channels[name] = {"y": {net: first_y + direction * TRACK_PITCH * k for k, net in enumerate(nets)}, "pins": []}


def packed_channel(name, spans, first_y, direction):
    # Nets whose spans leave a gap between them share a track; a span ending at None runs on
    # to the trunks.
    ends, y = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for k, end in enumerate(ends):
            if end is not None and end + 1.0 < x0:
                ends[k] = x1
                break
        else:
            k = len(ends)
            ends.append(x1)
        y[net] = first_y + direction * TRACK_PITCH * k
    channels[name] = {"y": y, "pins": []}
    return len(ends)


def pin(name, net, x, y):
    # a Metal2 stub from (x, y) to the net's track, landed by a via
    track = channels[name]["y"][net]
    vwire(2, x, min(y, track), max(y, track))
    via(2, x, track)
    channels[name]["pins"].append((net, x))


# Resistor array: rppd units of 0.5 by 288 um on a 1.5 um pitch, one a slot, their heads on
# the array's lower and upper channels
XA, YR, PITCH, LENGTH = 1.0, 14.0, 1.5, 288.0


def slot_x(slot):
    return XA + slot * PITCH


def head(slot, end, length=LENGTH):
    # centre of a unit's Metal1 head
    return slot_x(slot) + 0.25, YR + (-0.28 if end == "bottom" else length + 0.28)


def chain(first, names, slots):
    # units in series from net first, each entering at the end where the last one left
    heads, end, net = [], "bottom", first
    for name, slot in zip(names, slots):
        other = "top" if end == "bottom" else "bottom"
        heads += [(net, slot, end), (name, slot, other)]
        net, end = name, other
    return heads


# Divider: the top (T) and bottom (B) units interleaved as TBBTTBBTTBBTTBBT in slots 1 to 16,
# both halves centred on 8.5, the tap in the middle between slots 7 and 9. Dummies in slots 0
# and 17 close its ends, and the slow sense string stands beside it in slots 18 to 29 with
# another dummy in slot 30. Dummies have both heads on VSS.
TOP_SLOTS = [1, 4, 5, 8, 16, 13, 12, 9]
BOTTOM_SLOTS = [7, 6, 3, 2, 10, 11, 14, 15]
SLOW_SLOTS = list(range(18, 30))
DUMMIES = [0, 17, 30]
unit = pcell("rppd", w="0.5u", l=f"{LENGTH:g}u", b=0)
for slot in TOP_SLOTS + BOTTOM_SLOTS + SLOW_SLOTS + DUMMIES:
    place(unit, slot_x(slot), YR)
heads = chain("string", [f"top{k}" for k in range(1, 8)] + ["tap"], TOP_SLOTS)
heads += chain("tap", [f"bot{k}" for k in range(1, 8)] + ["VSS"], BOTTOM_SLOTS)
heads += chain("FB", [f"slow{k}" for k in range(1, 12)] + ["sense"], SLOW_SLOTS)
heads += [("VSS", slot, end) for slot in DUMMIES for end in ("bottom", "top")]

# wake-up delay and tap precharge units in slots 31 to 34, each pair joined at its upper heads
SHORT = {31: ("PDB", 100.0), 32: ("late", 100.0), 33: ("pre_top", 31.0), 34: ("pre_bottom", 31.0)}
for slot, (net, length) in SHORT.items():
    place(pcell("rppd", w="0.5u", l=f"{length:g}u", b=0), slot_x(slot), YR)
    heads.append((net, slot, "bottom"))
for left in (31, 33):
    hy = head(left, "top", SHORT[left][1])[1]
    rect(METAL[1], slot_x(left) + 0.02, hy - 0.15, slot_x(left + 1) + 0.48, hy + 0.15)
# the precharge pair's middle is the tap, brought down between its units
TAP_DROP = (slot_x(33) + 1.0, head(33, "top", 31.0)[1])

# array channels; the nets that leave the array run on to their trunks
EXTERNAL = {"string", "tap", "VSS", "FB", "sense", "PDB", "late", "pre_top", "pre_bottom"}
array_tracks = {}
for end, direction in (("bottom", -1), ("top", 1)):
    spans = {}
    for net, slot, side in heads:
        if side == end:
            x = head(slot, side)[0]
            x0, x1 = spans.get(net, (x, x))
            spans[net] = (min(x0, x), max(x1, x))
    if end == "bottom":
        spans["tap"] = (min(spans["tap"][0], TAP_DROP[0]), None)
    for net in spans:
        if net in EXTERNAL:
            spans[net] = (spans[net][0], None)
    first_y = YR - 1.6 if end == "bottom" else YR + LENGTH + 1.6
    array_tracks[end] = packed_channel(f"array_{end}", spans, first_y, direction)
for net, slot, side in heads:
    hx, hy = head(slot, side, SHORT[slot][1] if slot in SHORT else LENGTH)
    via(1, hx, hy)
    pin(f"array_{side}", net, hx, hy)
via(1, *TAP_DROP)
pin("array_bottom", "tap", *TAP_DROP)
print(f"pga_vmid: resistor array of {len(TOP_SLOTS + BOTTOM_SLOTS + SLOW_SLOTS + DUMMIES) + 4} units, "
      f"{array_tracks['bottom']} tracks below and {array_tracks['top']} above")


# Transistor rows, bottom to top, gate bars up and the active areas' lower edges on the row's
# line. The nets of the stripes leave downwards and the gates upwards. Entries, left to right:
#   ("mos", w, l, ng, gate, stripe nets, diode stripe)   one device
#   ("pair", gates, stripe nets)                           two fingers of 10 um, l = 1 um
#   ("tap", kind, net)                                     a well or substrate tap
#   ("res", w, l, lower net, upper net)                    an rppd unit
#   ("gap", width)                                         space between wells
# A single finger brings both stripes down in Metal1. With more fingers the even stripes join
# a Metal1 bar under the device (their net is given first) and the odd ones a Metal2 band
# across it. A diode stripe goes up to its gate bar instead.
X0 = slot_x(35) + 3.0
GAP, TAP_GAP = 1.2, 1.4


def entry_width(entry):
    if entry[0] == "mos":
        return entry[3] * (entry[2] + 0.38) + 0.3
    if entry[0] == "pair":
        return 2 * 1.38 + 0.3
    if entry[0] == "tap":
        return 1.0
    return entry[1]


def channel_nets(entries):
    below, above = [], []
    for entry in entries:
        if entry[0] == "mos":
            _, w, l, ng, gate, nets, diode = entry
            above.append(gate)
            below += [net for k, net in enumerate(nets) if k != diode]
        elif entry[0] == "pair":
            above += entry[1]
            below += entry[2]
        elif entry[0] == "tap":
            below.append(entry[2])
        elif entry[0] == "res":
            below.append(entry[3])
            above.append(entry[4])
    unique = lambda nets: list(dict.fromkeys(nets))  # noqa: E731
    return unique(below), unique(above)


def draw_row(name, kind, entries, y0):
    # Draws one row from y0 up, its channels included; returns the boxes of its well groups
    # and the top of its upper channel.
    below, above = channel_nets(entries)
    y = y0 + (len(below) - 1) * TRACK_PITCH + 1.6
    channel(f"{name}_below", below, y - 1.6, -1)
    height = max([e[1] / e[3] for e in entries if e[0] == "mos"] + [10.0 for e in entries if e[0] == "pair"]
                 + [2.0])
    top = y + height
    channel(f"{name}_above", above, top + 1.9, 1)
    x = X0
    groups, group = [], None
    previous = None
    for entry in entries:
        if entry[0] == "gap":
            x += entry[1]
            group, previous = None, None
            continue
        if previous is not None:
            x += TAP_GAP if "tap" in (entry[0], previous) else GAP
        if entry[0] == "mos":
            _, w, l, ng, gate, nets, diode = entry
            mos(kind, x, y, w, l, ng, gate, nets, name, diode)
            box = (x, y, x + entry_width(entry), y + w / ng)
        elif entry[0] == "pair":
            pair(x, y, entry[1], entry[2], name)
            box = (x, y, x + entry_width(entry), y + 10.0)
        elif entry[0] == "tap":
            length = max(2.0, height)
            tap_strip(entry[1], x, y, length, horizontal=False)
            via(1, x + 0.5, y + 0.5)
            pin(f"{name}_below", entry[2], x + 0.5, y + 0.5)
            box = (x, y, x + 1.0, y + length)
        else:
            _, w, l, lower, upper = entry
            place(pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b=0), x, y)
            via(1, x + w / 2, y - 0.28)
            pin(f"{name}_below", lower, x + w / 2, y - 0.28)
            via(1, x + w / 2, y + l + 0.28)
            pin(f"{name}_above", upper, x + w / 2, y + l + 0.28)
            x += w
            previous = entry[0]
            continue
        x += entry_width(entry)
        if group is None:
            group = list(box)
            groups.append(group)
        group[0], group[1] = min(group[0], box[0]), min(group[1], box[1])
        group[2], group[3] = max(group[2], box[2]), max(group[3], box[3])
        previous = entry[0]
    for x0, y0_, x1, y1 in groups:
        rect(TGO, x0 - 0.62, y0_ - 1.0, x1 + 0.62, y1 + 1.0)
        if kind == "pmosHV":
            rect(NWELL, x0 - 0.62, y0_ - 0.62, x1 + 0.62, y1 + 0.62)
    print(f"pga_vmid: row {name} at y = {y:.2f} um, {len(below)} tracks below and {len(above)} above")
    return groups, top + 1.9 + (len(above) - 1) * TRACK_PITCH


def mos(kind, x, y, w, l, ng, gate, nets, row, diode=None):
    device = Mos(kind, x, y, w / ng, l, ng)
    centres = device.gates(0, ng - 1)
    gate_x = centres[len(centres) // 2]
    via(1, gate_x, device.bar_y)
    pin(f"{row}_above", gate, gate_x, device.bar_y)
    if ng == 1:
        for k, net in enumerate(nets):
            sx = device.stripe(k)
            if k == diode:
                device.stripe_to_bar(k)
                rect(METAL[1], min(sx, gate_x) - 0.08, device.m1[0], max(sx, gate_x) + 0.08, device.m1[1])
                continue
            rect(METAL[1], sx - 0.08, y - 0.75, sx + 0.08, y)
            via(1, sx, y - 0.6)
            pin(f"{row}_below", net, sx, y - 0.6)
        return
    even, odd = nets
    last = ng - ng % 2
    for k in range(0, last + 1, 2):
        rect(METAL[1], device.stripe(k) - 0.08, y - 0.75, device.stripe(k) + 0.08, y)
    rect(METAL[1], device.stripe(0) - 0.08, y - 0.75, device.stripe(last) + 0.08, y - 0.45)
    via(1, device.stripe(0), y - 0.6)
    pin(f"{row}_below", even, device.stripe(0), y - 0.6)
    device.strap(range(1, ng + 1, 2), 0.3, w / ng - 0.3)
    pin(f"{row}_below", odd, device.stripe(1), y + 0.5)


def pair(x, y, gates, nets, row):
    # one finger of each input device, the shared source in the middle
    device = Mos("pmosHV", x, y, 10.0, 1.0, 2)
    for finger, gate in enumerate(gates):
        gate_x = device.gates(finger, finger)[0]
        via(1, gate_x, device.bar_y)
        pin(f"{row}_above", gate, gate_x, device.bar_y)
    for k, net in enumerate(nets):
        sx = device.stripe(k)
        rect(METAL[1], sx - 0.08, y - 0.75, sx + 0.08, y)
        via(1, sx, y - 0.6)
        pin(f"{row}_below", net, sx, y - 0.6)


ROWS = [
    # Class-AB output: each output device in two halves about its translinear replica
    # (xmn_ab_bot here, xmp_ab_top in the next row), and xmn_float beside its replica
    # xmn_ab_top. The isolation resistor ends the row, next to Cf.
    ("n_out", "nmosHV", [
        ("tap", "ptap1", "VSS"),
        ("mos", 72.0, 0.5, 8, "gate_n", ("VSS", "DRIVE"), None),  # xmn_out, first half
        ("mos", 1.6, 0.5, 1, "mid_n", ("VSS", "mid_n"), 1),  # xmn_ab_bot
        ("mos", 72.0, 0.5, 8, "gate_n", ("VSS", "DRIVE"), None),  # xmn_out, second half
        ("mos", 1.0, 0.45, 1, "PD", ("VSS", "gate_n"), None),  # xmn_clamp
        ("mos", 2.0, 1.0, 1, "bias_n", ("gate_n", "gate_p"), None),  # xmn_float
        ("mos", 2.0, 1.0, 1, "bias_n", ("mid_n", "bias_n"), 1),  # xmn_ab_top
        ("mos", 1.0, 0.45, 1, "PD", ("VSS", "bias_n"), None),  # xmn_clamp_float
        ("tap", "ptap1", "VSS"),
        ("gap", 3.0),
        ("res", 4.0, 1.6, "SPLIT", "VMID"),  # xr_iso
    ]),
    # The taps at the ends of xmp_out's halves keep its well within 20 um of a tie (LU.a).
    ("p_out", "pmosHV", [
        ("tap", "ntap1", "VDD"),
        ("mos", 153.0, 0.5, 17, "gate_p", ("VDD", "DRIVE"), None),  # xmp_out, first half
        ("mos", 3.4, 0.5, 1, "mid_p", ("VDD", "mid_p"), 1),  # xmp_ab_top
        ("mos", 153.0, 0.5, 17, "gate_p", ("VDD", "DRIVE"), None),  # xmp_out, second half
        ("tap", "ntap1", "VDD"),
        ("mos", 1.0, 0.45, 1, "PDB", ("VDD", "gate_p"), None),  # xmp_clamp
        ("mos", 1.0, 0.45, 1, "PDB", ("VDD", "bias_p"), None),  # xmp_clamp_float
        ("tap", "ntap1", "VDD"),
    ]),
    # Input pair, common-centroid: each device has one finger in this row and one in the
    # row above, crossed (B A here, A B there), in a well on its source. Beside it the
    # floating control's PMOS and its replica, each in a well on its own source.
    ("pair_low", "pmosHV", [
        ("tap", "ntap1", "source"),
        ("pair", ("sense", "tap"), ("mirror", "source", "gate_n")),  # xmp_in_n, xmp_in_p
        ("tap", "ntap1", "source"),
        ("gap", 5.0),
        ("tap", "ntap1", "gate_p"),
        ("mos", 4.0, 1.0, 1, "bias_p", ("gate_p", "gate_n"), None),  # xmp_float
        ("gap", 5.0),
        ("tap", "ntap1", "mid_p"),
        ("mos", 4.0, 1.0, 1, "bias_p", ("mid_p", "bias_p"), 1),  # xmp_ab_bot
    ]),
    ("pair_high", "pmosHV", [
        ("tap", "ntap1", "source"),
        ("pair", ("tap", "sense"), ("gate_n", "source", "mirror")),  # xmp_in_p, xmp_in_n
        ("tap", "ntap1", "source"),
    ]),
    # sinks, the mirror load and the cascode
    ("n_bias", "nmosHV", [
        ("tap", "ptap1", "VSS"),
        ("mos", 1.0, 3.0, 1, "cascode_bias", ("VSS", "cascode_bias"), 1),  # xmn_cascode_bias
        ("mos", 2.0, 2.0, 1, "sink_ref", ("VSS", "bias_p"), None),  # xmn_stack_p
        ("mos", 2.0, 2.0, 1, "sink_ref", ("VSS", "sink_ref"), 1),  # xmn_sink_ref
        ("mos", 4.0, 2.0, 1, "sink_ref", ("VSS", "gate_n"), None),  # xmn_sink
        ("mos", 10.0, 2.0, 1, "mirror", ("VSS", "mirror"), 1),  # xmn_load_d
        ("mos", 10.0, 2.0, 1, "mirror", ("VSS", "cascode"), None),  # xmn_load
        ("mos", 10.0, 0.5, 1, "cascode_bias", ("cascode", "gate_n"), None),  # xmn_cascode
        ("tap", "ptap1", "VSS"),
    ]),
    # current sources from IBIAS, the reference in the middle
    ("p_bias", "pmosHV", [
        ("tap", "ntap1", "VDD"),
        ("mos", 2.0, 2.0, 1, "IBIAS", ("VDD", "cascode_bias"), None),  # xmp_cascode_copy
        ("mos", 2.0, 2.0, 1, "IBIAS", ("VDD", "sink_ref"), None),  # xmp_copy
        ("mos", 2.0, 2.0, 1, "IBIAS", ("VDD", "bias_n"), None),  # xmp_stack_n
        ("mos", 10.0, 2.0, 1, "IBIAS", ("VDD", "IBIAS"), 1),  # xmp_ref
        ("mos", 10.0, 2.0, 1, "IBIAS", ("VDD", "source"), None),  # xmp_tail
        ("mos", 4.0, 2.0, 1, "IBIAS", ("VDD", "gate_p"), None),  # xmp_feed
        ("tap", "ntap1", "VDD"),
    ]),
    # wake-up logic, precharge switches and the sense equaliser
    ("n_logic", "nmosHV", [
        ("tap", "ptap1", "VSS"),
        ("mos", 0.5, 0.45, 1, "PD", ("VSS", "precharge"), None),  # xmn_nor_a
        ("mos", 0.5, 0.45, 1, "late", ("VSS", "precharge"), None),  # xmn_nor_b
        ("mos", 0.5, 0.45, 1, "precharge", ("VSS", "precharge_b"), None),  # xmn_inv
        ("mos", 0.5, 0.45, 1, "precharge_b", ("VSS", "precharge_on"), None),  # xmn_buf
        ("mos", 4.0, 0.45, 1, "precharge_on", ("VSS", "pre_bottom"), None),  # xmn_pre_switch
        ("mos", 2.0, 0.45, 1, "precharge_on", ("SPLIT", "sense"), None),  # xmn_equalise
        ("tap", "ptap1", "VSS"),
    ]),
    ("p_logic", "pmosHV", [
        ("tap", "ntap1", "VDD"),
        ("mos", 4.0, 0.45, 1, "PD", ("VDD", "string"), None),  # xmp_string
        ("mos", 1.0, 0.45, 1, "PD", ("VDD", "nor_mid"), None),  # xmp_nor_a
        ("mos", 1.0, 0.45, 1, "late", ("nor_mid", "precharge"), None),  # xmp_nor_b
        ("mos", 1.0, 0.45, 1, "precharge", ("VDD", "precharge_b"), None),  # xmp_inv
        ("mos", 1.0, 0.45, 1, "precharge_b", ("VDD", "precharge_on"), None),  # xmp_buf
        ("mos", 10.0, 0.45, 2, "precharge_b", ("VDD", "pre_top"), None),  # xmp_pre_switch
        ("mos", 4.0, 0.45, 1, "precharge_b", ("SPLIT", "sense"), None),  # xmp_equalise
        ("tap", "ntap1", "VDD"),
    ]),
]

y = YR + 2.0
pair_wells = []
for name, kind, entries in ROWS:
    groups, y = draw_row(name, kind, entries, y)
    if name.startswith("pair"):
        pair_wells.append(groups[0])
    y += 3.0
MOS_TOP = y
# one well for both rows of the input pair
low, high = pair_wells
rect(NWELL, low[0] - 0.62, low[3], low[2] + 0.62, high[1])
X_RIGHT = max(x for ch in channels.values() for _, x in ch["pins"])
print(f"pga_vmid: transistor rows up to y = {MOS_TOP:.1f} um, right edge x = {X_RIGHT:.1f} um")

# Trunks: every net on more than one channel, on a capacitor or at a port
CAP_NETS = {"SPLIT", "sense", "cascode", "DRIVE", "tap", "late", "VSS"}
uses = {}
for name, ch in channels.items():
    for net in ch["y"]:
        uses.setdefault(net, set()).add(name)
trunk_nets = sorted(net for net, names in uses.items() if len(names) > 1 or net in PORTS or net in CAP_NETS)
TRUNK_X0 = X_RIGHT + 2.0
trunk_x = {net: TRUNK_X0 + k * 1.0 for k, net in enumerate(trunk_nets)}
trunk_y = {net: [] for net in trunk_nets}
print(f"pga_vmid: {len(trunk_nets)} trunks from x = {TRUNK_X0:.1f} um")

# tracks, each from its first pin to its trunk
for name, ch in channels.items():
    for net, y in ch["y"].items():
        xs = [x for pin_net, x in ch["pins"] if pin_net == net]
        if net in trunk_x:
            xs.append(trunk_x[net])
            via(3, trunk_x[net], y)
            trunk_y[net].append(y)
        hwire(3, min(xs) - 0.2, max(xs) + 0.2, y)


# Capacitors. Each plate reaches its trunk by a Metal5 line, the top plate through a
# TopMetal1 strap and a TopVia1 landing beside the capacitor.
def capacitor(x, y, side, upper, lower, toward):
    # toward is -1 where the trunks are on the left, 1 where they are on the right
    edge = x if toward < 0 else x + side
    land_x = edge + toward * 3.0
    upper_y, lower_y = y + 12.0, y + 6.0
    x0, x1 = sorted((land_x + toward * 1.0, edge - toward * 2.0))
    rect(METAL[6], x0, upper_y - 1.0, x1, upper_y + 1.0)
    via(5, land_x, upper_y)
    for net, line_y, start in ((upper, upper_y, land_x), (lower, lower_y, edge - toward * 0.5)):
        tx = trunk_x[net]
        hwire(5, min(tx, start), max(tx, start), line_y, 1.0)
        via(4, tx, line_y)
        trunk_y[net].append(line_y)


# Cf: four 57.5 um units in a 2 x 2 array beside the output rows, the top plates (SPLIT) bridged
# across the gaps, the bottom plates (sense) merged in Metal5
CAP_X, CAP_Y = TRUNK_X0 + len(trunk_nets) * 1.0 + 4.0, YR
CF_SIDE, CF_GAP = 57.5, 2.0
cf_unit = pcell("cmim", w=f"{CF_SIDE:g}u", l=f"{CF_SIDE:g}u")
CF_ARRAY = 2 * CF_SIDE + CF_GAP
for i in range(2):
    for j in range(2):
        place(cf_unit, CAP_X + i * (CF_SIDE + CF_GAP), CAP_Y + j * (CF_SIDE + CF_GAP))
rect(METAL[5], CAP_X - 0.6, CAP_Y - 0.6, CAP_X + CF_ARRAY + 0.6, CAP_Y + CF_ARRAY + 0.6)
for k in range(2):
    offset = k * (CF_SIDE + CF_GAP) + CF_SIDE / 2
    rect(METAL[6], CAP_X + CF_SIDE - 1.0, CAP_Y + offset - 2.0, CAP_X + CF_SIDE + CF_GAP + 1.0, CAP_Y + offset + 2.0)
    rect(METAL[6], CAP_X + offset - 2.0, CAP_Y + CF_SIDE - 1.0, CAP_X + offset + 2.0, CAP_Y + CF_SIDE + CF_GAP + 1.0)
capacitor(CAP_X, CAP_Y, CF_ARRAY, "SPLIT", "sense", -1)

# tap and delay capacitors above Cf
TAP_Y = CAP_Y + CF_ARRAY + 3.0
place(pcell("cmim", w="70u", l="70u"), CAP_X, TAP_Y)
capacitor(CAP_X, TAP_Y, 70.0, "tap", "VSS", -1)
DELAY_Y = TAP_Y + 73.0
place(pcell("cmim", w="58u", l="58u"), CAP_X, DELAY_Y)
capacitor(CAP_X, DELAY_Y, 58.0, "late", "VSS", -1)

# Cc above the transistor rows, left of the trunks
COMP_Y = MOS_TOP + 2.0
place(pcell("cmim", w="40u", l="40u"), X0, COMP_Y)
capacitor(X0, COMP_Y, 40.0, "cascode", "DRIVE", 1)

# trunks and port labels
for net in trunk_nets:
    ys = trunk_y[net]
    vwire(4, trunk_x[net], min(ys) - 0.2, max(ys) + 0.2, 0.4)
    if net in PORTS:
        label(4, net, trunk_x[net], (min(ys) + max(ys)) / 2)

out = Path(args.out)
write(out)
print(f"pga_vmid: wrote {out}")
