#!/usr/bin/env python3
# PGA gain decoder layout
import argparse
from pathlib import Path

from draw import METAL, NWELL, PSD, TGO, VIA, Mos, label, rect, start, tap_ring, tap_strip, write

parser = argparse.ArgumentParser(description="Draw the pga_decoder layout")
parser.add_argument("--out", required=True, help="GDS file to write")
args = parser.parse_args()
start("pga_decoder")

# Rows from the bottom: the pins' pull-down stacks (row L), a substrate tap strip, the other NMOS
# (row N), the wiring channel, the PMOS (row P) and the n-well tap on VDD, all in one substrate
# tap ring. Row N climbs to the channel's Metal3 tracks in Metal2, row L in Metal4 across row N,
# and row P comes down to them in Metal4.
GAP = 0.7  # between neighbouring devices in a row
PITCH = 1.0  # of the channel's tracks, wide against the literals' coupling
X0, Y0 = 0.0, 0.0  # lower left corner of the ring
XD = X0 + 2.6  # left end of every row
YL = Y0 + 1.6  # lower end of row L's fingers
YT = YL + 1.2  # tap strip between rows L and N
YN = YT + 1.6  # lower end of row N's fingers


# A device is one kit PCell: its finger width, length and fingers, the nets of its stripes from the
# left (None inside a series stack) and of its gates (one net for all, or a list with one a finger).
class Device:

    def __init__(self, kind, name, w, l, ng, stripes, gates):
        self.kind, self.name, self.w, self.l, self.ng = kind, name, w, l, ng
        self.stripes = stripes
        self.joined = not isinstance(gates, list)
        self.gates = [gates] * ng if self.joined else gates
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.x = None

    def stripe(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, f):
        return self.x + 0.34 + f * self.pitch + self.l / 2


def nmos(*specification):
    return Device("nmosHV", *specification)


def pmos(*specification):
    return Device("pmosHV", *specification)


# Row L: each pin's 80 um pull-down as eight 10 um fingers in series on one gate (xmn_pull*_1..8).
# Matching: the three stacks are drawn alike, side by side and in one orientation, so the pins'
# pull-down currents track.
STACKS = [nmos("pull_g1", 0.3, 10, 8, ["G1"] + [None] * 7 + ["VSS"], "PDB"),
          nmos("pull_g2", 0.3, 10, 8, ["G2"] + [None] * 7 + ["VSS"], "PDB"),
          nmos("pull_en", 0.3, 10, 8, ["EN"] + [None] * 7 + ["VSS"], "VDD")]

# Rows N and P in groups, left to right; a group's NMOS and PMOS start at one x.
GROUPS = []

# input stages (xmn_in*, xmn_foot*, xmp_in*a/b, xmp_hold*)
# Matching: the stages of G1, G2 and EN are drawn alike, side by side and in one orientation, so
# the three pins switch at one threshold.
for pin, bit in (("G1", "g1"), ("G2", "g2")):
    GROUPS.append(([nmos(f"in_{bit}", 0.3, 6, 1, [f"{bit}_sense", f"{bit}_foot"], pin),
                    nmos(f"foot_{bit}", 1, 0.45, 1, [f"{bit}_foot", "VSS"], "PDB")],
                   [pmos(f"in_{bit}", 0.3, 4, 2, ["VDD", None, f"{bit}_sense"], pin),
                    pmos(f"hold_{bit}", 0.3, 0.45, 1, [f"{bit}_sense", "VDD"], "PDB")], None))

# EN's stage and the power-down lines (xmn_in_en, xmp_in_ena/b, xmn_pdb, xmn_pd, xmp_pdb, xmp_pd)
GROUPS.append(([nmos("in_en", 0.3, 6, 1, ["en_sense", "VSS"], "EN"),
                nmos("pd", 1, 0.45, 2, ["PDB", "VSS", "PD"], ["en_sense", "PDB"])],
               [pmos("in_en", 0.3, 4, 2, ["VDD", None, "en_sense"], "EN"),
                pmos("pd", 2, 0.45, 2, ["PDB", "VDD", "PD"], ["en_sense", "PDB"])], None))

# literal buffers (xmn_t*, xmn_b*, xmp_t*, xmp_b*)
GROUPS.append(([nmos("literal_g1", 0.5, 0.45, 2, ["g1_true", "VSS", "g1_bar"], ["g1_sense", "g1_true"]),
                nmos("literal_g2", 0.5, 0.45, 2, ["g2_true", "VSS", "g2_bar"], ["g2_sense", "g2_true"])],
               [pmos("literal_g1", 1, 0.45, 2, ["g1_true", "VDD", "g1_bar"], ["g1_sense", "g1_true"]),
                pmos("literal_g2", 1, 0.45, 2, ["g2_true", "VDD", "g2_bar"], ["g2_sense", "g2_true"])], None))

# Taps S4 to S1 (xmn_s*, xmp_s*). A NAND's NMOS is one series stack from VSS to its output, with
# the gates in the order of the schematic's chain, and its weak pull-ups share their VDD stripes.
# Matching: the four taps are drawn alike, so their make-before-break overlaps track.
TAPS = {"S4": (["g1_true", "g2_true"], ["g1_true", "g2_true"]),
        "S3": (["g1_true", "cc2_late", "g2_bar"], ["g1_true", "g2_bar", "cc2_late"]),
        "S2": (["g1_bar", "cc2_late", "cc3_late", "g2_true"], ["g1_bar", "g2_true", "cc3_late", "cc2_late"]),
        "S1": (["g1_bar", "cc2_late", "cc3_late", "cc4_late", "g2_bar"],
               ["g1_bar", "g2_bar", "cc4_late", "cc3_late", "cc2_late"])}
for tap, (series, parallel) in TAPS.items():
    nand, count = f"{tap.lower()}_nand", len(series)
    GROUPS.append(([nmos(f"{nand}", 1, 0.45, count, ["VSS"] + [None] * (count - 1) + [nand], series),
                    nmos(f"{tap}_down", 0.3, 8, 1, [tap, "VSS"], nand)],
                   [pmos(f"{nand}", 0.3, 8, count, [("VDD", nand)[k % 2] for k in range(count + 1)], parallel),
                    pmos(f"{tap}_up", 2, 0.45, 2, ["VDD", tap, "VDD"], nand)], None))

# Compensation lines CC4 to CC2 (xmn_c*, xmp_c*): the gate on CB, the line's driver with its
# 20 um pull-down as two 10 um fingers in series, and the late copy for the taps.
# Matching: the three lines are drawn alike, so the units' advances over their taps track.
LINE_GATES = {"4": (nmos("c4", 1, 0.45, 2, ["VSS", None, "CB4"], ["g1_bar", "g2_bar"]),
                    pmos("c4", 0.3, 8, 2, ["VDD", "CB4", "VDD"], ["g1_bar", "g2_bar"])),
              "3": (nmos("c3", 1, 0.45, 1, ["VSS", "CB3"], "g1_bar"),
                    pmos("c3", 0.3, 8, 1, ["VDD", "CB3"], "g1_bar")),
              "2": (nmos("c2", 1, 0.45, 2, ["VSS", "CB2", "VSS"], ["g1_bar", "g2_bar"]),
                    pmos("c2", 0.3, 8, 2, ["VDD", None, "CB2"], ["g1_bar", "g2_bar"]))}
LATE = {}  # unit: (NMOS delay, NMOS restore, PMOS delay, PMOS restore)
for k, (gate_n, gate_p) in LINE_GATES.items():
    LATE[k] = (nmos(f"c{k}_delay", 0.3, 10, 1, ["VSS", f"cc{k}_delay"], f"CC{k}"),
               nmos(f"c{k}_late", 1, 0.45, 1, ["VSS", f"cc{k}_late"], f"cc{k}_delay"),
               pmos(f"c{k}_delay", 1, 0.45, 1, ["VDD", f"cc{k}_delay"], f"CC{k}"),
               pmos(f"c{k}_late", 1, 0.45, 1, ["VDD", f"cc{k}_late"], f"cc{k}_delay"))
    GROUPS.append(([gate_n, nmos(f"c{k}_drive", 0.3, 10, 2, [f"CC{k}", None, "VSS"], f"CB{k}")],
                   [gate_p, pmos(f"c{k}_drive", 2, 0.45, 2, ["VDD", f"CC{k}", "VDD"], f"CB{k}")], LATE[k]))

# place row L, then rows N and P group by group
x = XD
for device in STACKS:
    device.x = x
    x += device.width + 1.4
right = x
x = XD
for nmos_part, pmos_part, late in GROUPS:
    xn = xp = x
    for device in nmos_part:
        device.x, xn = xn, xn + device.width + GAP
    for device in pmos_part:
        device.x, xp = xp, xp + device.width + GAP
    if late:
        # the PMOS delay's drain stripe over the NMOS delay's, the restoring pair one above the other
        delay_n, late_n, delay_p, late_p = late
        delay_n.x = max(xn, xp - delay_n.l + delay_p.l)
        delay_p.x = delay_n.x + delay_n.l - delay_p.l
        late_n.x = late_p.x = delay_n.x + delay_n.width + GAP
        nmos_part += [delay_n, late_n]
        pmos_part += [delay_p, late_p]
        xn = xp = late_n.x + late_n.width + GAP
    x = max(xn, xp)
right = max(right, x) + 1.9
row_n = [device for group in GROUPS for device in group[0]]
row_p = [device for group in GROUPS for device in group[1]]
CHANNEL = YN + max(device.w for device in row_n) + 1.2  # lowest track, over row N's gate bars
print(f"pga_decoder: {len(STACKS) + len(row_n) + len(row_p)} devices in rows "
      f"{right - XD:.1f} um long")

# collect the pins that the channel joins: x, row (n, p or l), stripe or gate, and device
LOCAL = {"VDD", "VSS", None, "cc2_delay", "cc3_delay", "cc4_delay"}
pins = {}
for side, row in (("n", row_n), ("p", row_p)):
    for device in row:
        for k, net in enumerate(device.stripes):
            if net not in LOCAL:
                pins.setdefault(net, []).append((device.stripe(k), side, "stripe", device))
        if device.joined:
            f = device.ng // 2
            if device.gates[0] not in LOCAL:
                pins.setdefault(device.gates[0], []).append((device.gate(f), side, "gate", device))
        else:
            for f, net in enumerate(device.gates):
                if net not in LOCAL:
                    pins.setdefault(net, []).append((device.gate(f), side, "gate", device))

# Row L's risers and the column that ties pull_en's gate to VDD cross row P's Metal4, so each
# takes a column clear of every row P pin.
taken = [x for net in pins.values() for x, side, _, _ in net if side == "p"]


def free_column(target, step):
    x = target
    while any(abs(x - other) < 0.45 for other in taken):
        x += step
    taken.append(x)
    return x


risers = []  # (device, net, column, what)
for device in STACKS:
    pin_column = free_column(device.stripe(0), -0.05)
    gate_column = free_column(device.gate(1), 0.05)
    risers.append((device, device.stripes[0], pin_column, "stripe"))
    risers.append((device, device.gates[0], gate_column, "gate"))
    if device.gates[0] != "VDD":
        pins[device.gates[0]].append((gate_column, "l", "gate", device))
    pins[device.stripes[0]].append((pin_column, "l", "stripe", device))

# Pack the nets onto tracks by left end, so two nets share a track only where they do not overlap.
spans = []
for net, where in pins.items():
    xs = [x for x, *_ in where]
    low, high = min(xs) - 0.145, max(xs) + 0.145
    spans.append((low, max(high, low + 0.8), net))
track, ends = {}, []
for low, high, net in sorted(spans):
    free = [k for k, end in enumerate(ends) if end + 0.3 < low]
    if free:
        ends[free[0]] = high
        track[net] = free[0]
    else:
        ends.append(high)
        track[net] = len(ends) - 1
extent = {net: (low, high) for low, high, net in spans}
track_y = {net: CHANNEL + k * PITCH for net, k in track.items()}
YP = CHANNEL + (len(ends) - 1) * PITCH + 1.2  # lower end of row P's fingers
YV = YP + 2.6  # n-well tap on VDD
X1, Y1 = right + 1.0, YV + 1.0 + 1.3 + 1.0  # upper right corner of the ring
print(f"pga_decoder: {len(track)} nets on {len(ends)} tracks, block {X1 - X0:.1f} by {Y1 - Y0:.1f} um")


def cut(n, x, y):
    rect(VIA[n], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad(metal, x, y):
    # 0.2 by 0.76 um, the least area on Metal2 to Metal4 at the least width
    rect(METAL[metal], x - 0.1, y - 0.38, x + 0.1, y + 0.38)


def line(metal, x, y0, y1):
    # 0.2 um wide, past each end's via by its end cover
    rect(METAL[metal], x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)


def body(device, y, flip=False):
    mos = Mos(device.kind, device.x, y, device.w, device.l, device.ng, flip=flip)
    # the PCell's stripes on fingers under 0.6 um hold less than Metal1's least area
    if device.w < 0.6:
        for k in range(device.ng + 1):
            sx = device.stripe(k)
            rect(METAL[1], sx - 0.16, y, sx + 0.16, y + device.w)
    if device.joined:
        mos.gates(0, device.ng - 1)
    else:
        for f in range(device.ng):
            mos.gates(f, f)
    return mos


def stripe_via(x, y):
    rect(METAL[1], x - 0.13, y - 0.15, x + 0.13, y + 0.15)
    cut(1, x, y)


# draw row L, its stacks' VSS ends down to the ring and their pins and gates up to the channel
for device in STACKS:
    body(device, YL)
    sx = device.stripe(device.ng)
    rect(METAL[1], sx - 0.08, Y0 + 0.5, sx + 0.08, YL + 0.01)
for device, net, column, what in risers:
    if what == "stripe":
        # jog in Metal2 from the pin's stripe out to its column
        sx, y = device.stripe(0), YL + device.w / 2
        stripe_via(sx, y)
        rect(METAL[2], column - 0.145, y - 0.1, sx + 0.145, y + 0.1)
    else:
        y = YL + device.w + 0.44
        cut(1, column, y)
    pad(2, column, y)
    cut(2, column, y)
    pad(3, column, y)
    cut(3, column, y)
    if net == "VDD":
        line(4, column, y, YV + 0.5)
        for n in (1, 2, 3):
            cut(n, column, YV + 0.5)
        pad(2, column, YV + 0.5)
        pad(3, column, YV + 0.5)
    else:
        line(4, column, y, track_y[net])
        cut(3, column, track_y[net])

# draw rows N and P with their stripes down to VSS and up to VDD
for device in row_n:
    body(device, YN)
    for k, net in enumerate(device.stripes):
        if net == "VSS":
            sx = device.stripe(k)
            rect(METAL[1], sx - 0.08, YT + 0.5, sx + 0.08, YN + 0.01)
for device in row_p:
    body(device, YP, flip=True)
    for k, net in enumerate(device.stripes):
        if net == "VDD":
            sx = device.stripe(k)
            rect(METAL[1], sx - 0.08, YP + device.w - 0.01, sx + 0.08, YV + 0.5)

# drop every pin to its track
for net, where in pins.items():
    ty = track_y[net]
    for x, side, what, device in where:
        if side == "n":
            if what == "stripe":
                y = YN + device.w / 2
                stripe_via(x, y)
            else:
                y = YN + device.w + 0.44
                cut(1, x, y)
            line(2, x, y, ty)
            cut(2, x, ty)
        elif side == "p":
            if what == "stripe":
                y = YP + device.w / 2
                stripe_via(x, y)
            else:
                y = YP - 0.44
                cut(1, x, y)
            for n in (2, 3):
                pad(n, x, y)
                cut(n, x, y)
            line(4, x, ty, y)
            cut(3, x, ty)
    low, high = extent[net]
    rect(METAL[3], low, ty - 0.1, high, ty + 0.1)

# The delay nodes cc2_delay to cc4_delay carry only the restoring pair's gates, a few fF, so their
# wire would weigh as much as their load: each delay's drain meets its restoring gate in Metal1
# in its own row, and one Metal2 column crosses the channel from row N's restoring gate to row P's.
for k, (delay_n, late_n, delay_p, late_p) in LATE.items():
    dx, gx = delay_n.stripe(1), late_n.gate(0)
    bar_n = YN + late_n.w + 0.24
    rect(METAL[1], dx - 0.08, YN + 0.15, dx + 0.08, bar_n + 0.4)
    rect(METAL[1], dx - 0.08, bar_n, gx + 0.13, bar_n + 0.4)
    bar_p = YP - 0.64
    rect(METAL[1], dx - 0.08, bar_p, dx + 0.08, YP + 0.5)
    rect(METAL[1], dx - 0.08, bar_p, gx + 0.13, bar_p + 0.4)
    cut(1, gx, YN + late_n.w + 0.44)
    cut(1, gx, YP - 0.44)
    line(2, gx, YN + late_n.w + 0.44, YP - 0.44)

# draw the taps and wells
tap_ring(X0, Y0, X1, Y1)
tap_strip("ptap1", X0 + 1.3, YT, X1 - X0 - 2.6, horizontal=True)
rect(METAL[1], X0 + 0.08, YT + 0.23, X1 - 0.08, YT + 0.77)
rect(PSD, X0 - 0.03, YT - 0.03, X1 + 0.03, YT + 1.03)
WELL = (X0 + 1.7, YP - 0.9, X1 - 1.7, YV + 1.62)
tap_strip("ntap1", WELL[0] + 0.62, YV, WELL[2] - WELL[0] - 1.24, horizontal=True)
rect(NWELL, *WELL)
rect(PSD, XD - 0.18, YP - 0.4, max(device.x + device.width for device in row_p) + 0.18, YP + 2.4)
rect(TGO, X0 - 0.3, Y0 - 0.3, X1 + 0.3, Y1 + 0.3)

# label the ports on their tracks, VDD on the n-well tap and VSS on the ring
for net in ("G1", "G2", "EN", "S1", "S2", "S3", "S4", "CC2", "CC3", "CC4", "CB2", "CB3", "CB4", "PD", "PDB"):
    label(3, net, extent[net][0] + 0.1, track_y[net])
label(1, "VDD", WELL[0] + 1.0, YV + 0.5)
label(1, "VSS", X0 + 0.5, Y0 + 0.5)

out = Path(args.out)
write(out)
print(f"pga_decoder: wrote {out}")
