#!/usr/bin/env python3
# PGA constant-gm bias layout
import argparse
from pathlib import Path

from draw import (METAL, NWELL, PSD, TGO, Mos, hwire, label, pcell, place, rect, stack, start, tap_ring, tap_strip,
                  via, vwire, write)

parser = argparse.ArgumentParser(description="Draw the pga_bias layout")
parser.add_argument("--out", required=True, help="GDS file to write")
args = parser.parse_args()
start("pga_bias")

# Rows from the bottom, all inside one substrate tap ring: an n-well band with the VDD tap and the
# start-up pull-up, a substrate tap strip, then the main row (cap, start-up NMOS, the mirror, the
# degeneration resistor and the PMOS in an n-well island). Metal4 tracks run over the main row, and
# Metal3 columns climb to them.
X1, Y1 = 455.5, 27.4  # upper right corner of the ring
YTAP, YPULL, YSTRIP = 2.2, 4.3, 6.0  # n-well tap, pull-up and substrate strip, lower edges
YM = 8.3  # lower end of the NMOS fingers and the resistor bodies
YMP = YM + 0.6  # lower end of the PMOS fingers
NBIAS_Y = YM + 8.44  # Metal2 line along the NMOS gate bars

TRACKS = ["degen", "pbias", "IBIAS_CORE", "IBIAS_INVERTER", "IBIAS_VMID", "PDB", "kick", "PD"]
track_y = {net: YM + 9.6 + 0.9 * k for k, net in enumerate(TRACKS)}
reach = {}  # net: x of every column that lands on its track


def rise(net, x, y, low):
    # from metal LOW at (x, y) to the net's track by a Metal3 column as wide as the via pads
    ty = track_y[net]
    if low < 3:
        stack(x, y, low, 3)
    vwire(3, x, min(y, ty), max(y, ty), 0.4)
    via(3, x, ty)
    reach.setdefault(net, []).append(x)


def to_nbias(x, y, low):
    # from metal LOW at (x, y) up to the Metal2 nbias line by a Metal3 column
    stack(x, y, low, 3)
    vwire(3, x, y, NBIAS_Y, 0.4)
    via(2, x, NBIAS_Y)


def to_strip(x):
    # a source stripe down to the substrate strip (VSS)
    rect(METAL[1], x - 0.08, YSTRIP + 0.5, x + 0.08, YM + 0.01)


# Start-up pull-up xmp_pull, 0.3/450 um along the lower edge, its gate on VSS. It is drawn as one
# straight device since a series stack stalled the time step; its drain (kick) is at the left end.
print("pga_bias: drawing the 450 um pull-up and the n-well band")
pull = Mos("pmosHV", 2.5, YPULL, 0.3, 450.0, 1)
pull_gate = pull.gates(0, 0)[0]
rect(METAL[1], pull_gate - 0.13, pull.m1[0], pull_gate + 0.13, YSTRIP + 0.5)
drain_x, source_x = pull.stripe(0), pull.stripe(1)
rect(METAL[1], source_x - 0.08, YTAP + 0.5, source_x + 0.08, YPULL + 0.3)
bottom_tap = tap_strip("ntap1", 2.2, YTAP, 451.1, horizontal=True)
rect(NWELL, 1.5, 1.5, 454.0, YSTRIP - 0.4)

# run kick from the pull-up's drain to a column beside the cap
KICK_X, KICK_LINE = 19.9, YM - 0.8
via(1, drain_x, YPULL + 0.15)
vwire(2, drain_x, YPULL + 0.15, KICK_LINE)
hwire(2, drain_x - 0.15, KICK_X + 0.15, KICK_LINE)
via(2, KICK_X, KICK_LINE)

# draw the substrate ring and the strip above the n-well band
tap_ring(0.0, 0.0, X1, Y1)
tap_strip("ptap1", 1.3, YSTRIP, X1 - 2.6, horizontal=True)
rect(METAL[1], 0.08, YSTRIP + 0.23, X1 - 0.08, YSTRIP + 0.77)
rect(PSD, -0.03, YSTRIP - 0.03, X1 + 0.03, YSTRIP + 1.03)

# start-up cap xc_kick: top plate kick, bottom plate PDB
print("pga_bias: drawing the start-up cap and devices")
XC, YC = 3.0, YM + 0.5
place(pcell("cmim", w="14u", l="14u"), XC, YC)
rect(METAL[5], XC + 14.0, track_y["PDB"] - 0.3, XC + 16.4, track_y["PDB"] + 0.3)
via(4, XC + 16.0, track_y["PDB"])
reach.setdefault("PDB", []).append(XC + 16.0)
rect(METAL[6], XC + 12.0, YC + 0.68, XC + 17.6, YC + 2.32)  # enters the top plate across the MIM edge
stack(KICK_X, YC + 1.5, 3, 6)
vwire(3, KICK_X, KICK_LINE, track_y["kick"])
via(3, KICK_X, track_y["kick"])
reach.setdefault("kick", []).append(KICK_X)

# Start-up and clamp NMOS, outside the matched group: xmn_sense, xmn_kick, xmn_clear, xmn_off_n
sense = Mos("nmosHV", 21.0, YM, 8.0, 4.0, 1)
kick = Mos("nmosHV", 28.0, YM, 0.5, 2.0, 1)
clear = Mos("nmosHV", 33.0, YM, 0.3, 4.0, 1)
off_n = Mos("nmosHV", 40.0, YM, 1.0, 0.45, 1)
nbias_gates = sense.gates(0, 0)
rise("kick", sense.stripe(0), YM + 4.0, 1)
to_strip(sense.stripe(1))

# widen xmn_kick's stripes, which hold less than Metal1's least area on a 0.5 um finger
for k in (0, 1):
    rect(METAL[1], kick.stripe(k) - 0.16, YM, kick.stripe(k) + 0.16, YM + 0.5)
to_nbias(kick.stripe(0), YM + 0.25, 1)
rise("pbias", kick.stripe(1), YM + 0.25, 1)
rise("kick", kick.gates(0, 0)[0], kick.bar_y, 1)

# wire xmn_clear and xmn_off_n, both gated by PD
rise("kick", clear.stripe(0), YM + 0.15, 1)
to_strip(clear.stripe(1))
rise("PD", clear.gates(0, 0)[0], clear.bar_y, 1)
to_nbias(off_n.stripe(0), YM + 0.5, 1)
to_strip(off_n.stripe(1))
off_n.gates(0, 0)
rect(METAL[1], off_n.gate(0)[0], off_n.m1[0], off_n.x + 1.75, off_n.m1[1])  # gate bar out past the source
rise("PD", off_n.x + 1.6, off_n.bar_y, 1)

# Matched group, fingers 8/4 um. The K = 4 pair and the output sinks share one centroid: xmn_wide's
# 16 fingers are two halves of 8 on either side, with xmn_ref in the middle of the centre row. The
# sinks sit beside xmn_ref in that row, their drain stripes read C I V R R V I C from the left, so
# each sink and xmn_ref have the same centroid. Each row has a dummy finger at both ends.
print("pga_bias: drawing the K = 4 mirror and the output sinks")
wide_a = Mos("nmosHV", 45.0, YM, 8.0, 4.0, 10)
mirror = Mos("nmosHV", wide_a.right + 2.0, YM, 8.0, 4.0, 18)
wide_b = Mos("nmosHV", mirror.right + 2.0, YM, 8.0, 4.0, 10)
rect(TGO, sense.x - 0.5, YM - 0.52, wide_b.right + 0.5, YM + 8.52)

# xmn_wide halves: sources on degen, drains on pbias, dummies tied to degen
for wide in (wide_a, wide_b):
    wide.strap([0, *range(1, 10, 2), 10], 0.3, 3.7)
    wide.strap(range(2, 9, 2), 4.3, 7.7)
    nbias_gates += wide.gates(1, 8)
    wide.dummy_gate(0, 0)
    wide.dummy_gate(9, 10)
    rise("degen", sum(wide.gate(2)) / 2, YM + 2.0, 2)
    rise("pbias", sum(wide.gate(5)) / 2, YM + 6.0, 2)

# centre row: sources on VSS, the sinks' drains on bands, xmn_ref's drains up to its gates
PATTERN = "CIVRRVIC"
drains = {c: [2 + 2 * k for k, d in enumerate(PATTERN) if d == c] for c in "CIVR"}
for k in (0, *range(1, 18, 2), 18):
    to_strip(mirror.stripe(k))
for c, (y0, y1), net, f in (("C", (0.3, 2.4), "IBIAS_CORE", 3), ("I", (2.9, 5.0), "IBIAS_INVERTER", 5),
                            ("V", (5.5, 7.6), "IBIAS_VMID", 7)):
    mirror.strap(drains[c], y0, y1)
    rise(net, sum(mirror.gate(f)) / 2, YM + (y0 + y1) / 2, 2)
nbias_gates += mirror.gates(1, 16)
mirror.dummy_gate(0, 0)
mirror.dummy_gate(17, 18)
for k in drains["R"]:
    mirror.stripe_to_bar(k)

# Degeneration resistor: four equal 16.8 um rppd units in series in slots 1..4, dummies in slots 0
# and 5 with both heads on VSS. Adjacent heads join in Metal1, so each unit stays straight.
print("pga_bias: drawing the degeneration resistor units")
XR = wide_b.right + 3.0
LENGTH = 16.8
unit = pcell("rppd", w="2u", l=f"{LENGTH:g}u", b=0)
for slot in range(6):
    place(unit, XR + 3.0 * slot, YM)


def head(slot, side):
    # centre of a unit's Metal1 head, 0.13 to 0.43 um beyond the body
    return XR + 3.0 * slot + 1.0, YM + (LENGTH + 0.28 if side == "top" else -0.28)


# join the units head to head, and tie the dummies and unit 4's far head to VSS
for a, b, side in ((1, 2, "top"), (2, 3, "bottom"), (3, 4, "top")):
    (xa, y), (xb, _) = head(a, side), head(b, side)
    rect(METAL[1], xa, y - 0.15, xb, y + 0.15)
for slot, side in ((0, "bottom"), (4, "bottom"), (5, "bottom")):
    hx, hy = head(slot, side)
    rect(METAL[1], hx - 0.15, YSTRIP + 0.5, hx + 0.15, hy)
for slot in (0, 5):
    hx, hy = head(slot, "top")
    rect(METAL[1], hx - 0.15, hy, hx + 0.15, Y1 - 0.5)
# join unit 1's free head (degen) to the right half's source band
hx, hy = head(1, "bottom")
via(1, hx, hy)
vwire(2, hx, hy, YM + 1.0)
hwire(2, wide_b.stripe(10), hx + 0.15, YM + 0.65, 0.7)

# PMOS island: xmp_ref and xmp_copy as one two-finger row about their shared VDD stripe, so the
# pair is mirror-symmetric, then the power-down clamps and the island's n-well tap.
print("pga_bias: drawing the PMOS pair and the power-down clamps")
pair = Mos("pmosHV", XR + 21.0, YMP, 10.0, 2.0, 2)
clamp_a = Mos("pmosHV", pair.right + 2.0, YMP, 1.0, 0.45, 2)  # xmp_off_p, xmp_off_core
clamp_b = Mos("pmosHV", clamp_a.right + 1.2, YMP, 1.0, 0.45, 2)  # xmp_off_inverter, xmp_off_vmid
XN = clamp_b.right + 1.5
island_tap = tap_strip("ntap1", XN, YMP - 0.85, 11.5, horizontal=False)
island = (pair.x - 0.8, YMP - 1.47, XN + 1.62, island_tap[3] + 0.62)
rect(NWELL, *island)
rect(TGO, *island)

pair_gates = pair.gates(0, 1)
s0 = pair.stripe(0)
rect(METAL[1], s0 - 0.08, pair.top, s0 + 0.08, pair.m1[1])  # xmp_ref is a diode
rect(METAL[1], s0 - 0.08, pair.m1[0], pair_gates[0], pair.m1[1])
rise("pbias", pair.stripe(1), pair.bar_y, 1)
via(1, pair.stripe(2), NBIAS_Y)
for clamp, nets in ((clamp_a, ("pbias", "IBIAS_CORE")), (clamp_b, ("IBIAS_INVERTER", "IBIAS_VMID"))):
    clamp.gates(0, 1)
    rise("PDB", clamp.stripe(1), clamp.bar_y, 1)
    rise(nets[0], clamp.stripe(0), YMP + 0.5, 1)
    rise(nets[1], clamp.stripe(2), YMP + 0.5, 1)

# tie the PMOS sources to the island's tap and the n-well band's tap (VDD)
VDD_LINE = YMP - 0.55
for x in (pair.stripe(1), clamp_a.stripe(1), clamp_b.stripe(1)):
    rect(METAL[1], x - 0.08, VDD_LINE, x + 0.08, YMP + 0.01)
hwire(1, pair.stripe(1) - 0.08, XN + 0.9, VDD_LINE)
via(1, XN + 0.5, VDD_LINE)
vwire(2, XN + 0.5, YTAP + 0.5, VDD_LINE)
via(1, XN + 0.5, YTAP + 0.5)

# join the NMOS gate bars and xmp_copy's drain on one Metal2 line (nbias)
for x in nbias_gates:
    via(1, x, NBIAS_Y)
hwire(2, nbias_gates[0] - 0.3, pair.stripe(2) + 0.3, NBIAS_Y, 0.4)

# draw the Metal4 tracks
for net, xs in reach.items():
    hwire(4, min(xs) - 0.2, max(xs) + 0.2, track_y[net])
print(f"pga_bias: {len(reach)} tracks over the main row")

# label the ports
for net in ("IBIAS_CORE", "IBIAS_INVERTER", "IBIAS_VMID", "PD", "PDB"):
    label(4, net, max(reach[net]), track_y[net])
label(1, "VDD", bottom_tap[0] + 1.0, YTAP + 0.5)
label(1, "VSS", 0.5, 0.5)

out = Path(args.out)
write(out)
print(f"pga_bias: wrote {out}, {X1:g} by {Y1:g} um")
