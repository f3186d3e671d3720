#!/usr/bin/env python3
# PGA gain-stage core layout
import argparse
import sys
from pathlib import Path

from draw import (METAL, TGO, Mos, hwire, label, land, pcell, place, place_cell, rect, stack, start, tap_ring,
                  tap_strip, via, vwire, write)
import ladder_plan as plan
import pga_opamp
from pga_opamp import ARRAY, CAP_PITCH, RING_BOTTOM, RING_L, RING_R, RING_TOP, UNIT_SIDE, XC, YC, YN

parser = argparse.ArgumentParser(description="Draw the pga_core layout")
parser.add_argument("--out", required=True, help="GDS file to write")
args = parser.parse_args()
start("pga_core")

# op-amp cell at the origin
print("pga_core: drawing the op-amp cell")
opamp = pga_opamp.draw_cell()
place_cell(opamp.cell)

# Feedback ladder: 35 units in one row of slots 1..35, dummies in slots 0 and 36.
# Every step's input and feedback sections have their resistance-weighted centroid on the
# array's centre (slot 18); the check stops the script otherwise.
try:
    sections = plan.check()
except ValueError as error:
    sys.exit(f"pga_core: {error}")
for first, last, slot in sections:
    print(f"pga_core: ladder section {first} to {last} centred at slot {slot:.3f}")
UNIT, SLOTS = plan.UNIT, plan.SLOTS
# Track 0 is next to the units.
TRACK = plan.tracks(SLOTS)

XL, YL, UNIT_PITCH = 10.0, 5.0, 3.0  # slot 0's lower left corner and the slot pitch
X_LEFT = 2.5  # left end of the port and tap tracks
unit_cell = pcell("rppd", w="2u", l="6.3u", b=0)


def track_y(side, n):
    return YL + 6.3 + 1.4 + 0.8 * n if side == "top" else YL - 1.0 - 0.8 * n


def head(slot, side):
    # centre of a unit's Metal1 head; the top one spans 6.43 to 6.73 um above the body
    return XL + slot * UNIT_PITCH + 1.0, YL + (6.58 if side == "top" else -0.28)


ends = {}  # net: x of every connection on its track
for slot in range(37):
    place(unit_cell, XL + slot * UNIT_PITCH, YL)
for slot, name in enumerate(SLOTS, start=1):
    for net in UNIT[name]:
        side, n = TRACK[net]
        hx, hy = head(slot, side)
        ty = track_y(side, n)
        vwire(1, hx, min(hy, ty - 0.15), max(hy, ty + 0.15))
        via(1, hx, ty)
        ends.setdefault(net, []).append(hx)
# port and tap nets also reach the left end, where the taps come down from the switches
for net in ("IN", "FB", "T1", "T2", "T3", "T4"):
    ends[net].append(X_LEFT + 0.3)
for net, xs in ends.items():
    hwire(2, min(xs) - 0.3, max(xs) + 0.3, track_y(*TRACK[net]))
label(2, "IN", X_LEFT + 0.2, track_y(*TRACK["IN"]))
label(2, "FB", X_LEFT + 0.2, track_y(*TRACK["FB"]))

# substrate taps at both ends of the ladder; each dummy unit has both heads tied to them (VSS)
LADDER_RIGHT = XL + 36 * UNIT_PITCH + 2.0
ladder_taps = []
for tap_x, slot in ((XL - 2.2, 0), (LADDER_RIGHT + 1.2, 36)):
    ladder_taps.append(tap_strip("ptap1", tap_x, YL - 0.85, 8.0, horizontal=False))
    for side in ("top", "bottom"):
        hx, hy = head(slot, side)
        rect(METAL[1], min(tap_x + 0.08, hx - 0.98), hy - 0.15, max(tap_x + 0.92, hx + 0.98), hy + 0.15)

# the dummy ladder units' taps join the op-amp's NMOS ring in Metal1
for (x0, y0, x1, y1), corner in zip(ladder_taps, (RING_L, RING_R)):
    rect(METAL[1], x0 + 0.08, y1 - 0.2, x1 - 0.08, RING_BOTTOM + 0.77)
    rect(METAL[1], min(x0, corner) + 0.08, RING_BOTTOM + 0.23, max(x1, corner + 1) - 0.08, RING_BOTTOM + 0.77)

# op-amp ports
for net, (metal, x, y) in (("OUT", opamp.out), ("VSS", opamp.vss), ("PD", opamp.pd), ("VMID", opamp.inp),
                           ("IBIAS", opamp.ibias), ("VDD", opamp.vdd)):
    label(metal, net, x, y)

# Tap switches: one nmosHV of 8 fingers, 6 um each, l = 0.45 um, beside the pair and next to
# the op-amp's inverting input. Stripes 0, 2, 4, 6, 8 are the summing node; 1, 3, 5, 7 are T4,
# T3, T2, T1; fingers 2k and 2k+1 are the switch on stripe 2k+1.
XS, YS = 2.2, pga_opamp.YP + 13.3
GAP_Y = pga_opamp.GAP_Y
switch = Mos("nmosHV", XS, YS, 6.0, 0.45, 8)
switch.strap([0, 2, 4, 6, 8], 3.0, 5.7)
hwire(2, XS - 0.3, opamp.inn[1], GAP_Y, 0.4)  # SUM, on to the op-amp's line
label(2, "SUM", XS + 1.0, GAP_Y)
for k, (net, gate) in enumerate((("T4", "S4"), ("T3", "S3"), ("T2", "S2"), ("T1", "S1"))):
    stripe = 2 * k + 1
    sx = switch.stripe(stripe)
    switch.strap([stripe], 0.3, 2.5, x0=sx - 0.2, x1=sx + 0.2)
    land(sx, YS + 1.4, 2, 3)
    ty = track_y(*TRACK[net])
    vwire(3, sx, ty - 0.15, YS + 1.8)
    stack(sx, ty, 2, 3)
    cx = sum(switch.gates(2 * k, 2 * k + 1)) / 2
    via(1, cx, switch.bar_y)
    vwire(2, cx, switch.bar_y - 0.2, YS + 9.8, 0.4)
    label(2, gate, cx, YS + 9.6)
# substrate tap ring around the switches, joined to the NMOS ring
sw_ring = (XS - 2.2, YS - 2.2, switch.right + 1.2, YS + 7.6)  # outer left, bottom; inner right, top
tap_ring(sw_ring[0], sw_ring[1], sw_ring[2] + 1, sw_ring[3] + 1)
rect(METAL[1], sw_ring[2] + 0.08, RING_TOP + 0.23, sw_ring[2] + 0.92, sw_ring[1] + 0.77)
rect(METAL[1], sw_ring[2] + 0.08, RING_TOP + 0.23, RING_L + 0.92, RING_TOP + 0.77)
rect(TGO, sw_ring[0] - 0.3, sw_ring[1] - 0.3, sw_ring[2] + 1.3, sw_ring[3] + 1.3)

# Switched Miller units around the op-amp's own one (lower left) in a 2 x 2 array, their Metal5
# bottom plates merged on OUT. Their TopMetal1 plates leave by their free sides: upper left
# (p2) to the left, lower right (p3) under the array, upper right (p4) over it.
unit = pcell("cmim", w=f"{UNIT_SIDE:g}u", l=f"{UNIT_SIDE:g}u")
for dx, dy in ((0, CAP_PITCH), (CAP_PITCH, 0), (CAP_PITCH, CAP_PITCH)):
    place(unit, XC + dx, YC + dy)

# Unit switches: one nmosHV of 6 fingers, 10 um each, l = 0.45 um, left of the array and far
# from SUM. Stripes 0, 2, 4, 6 are COMP; 1, 3, 5 are p2, p3, p4; fingers 2k and 2k+1 are the
# switch on stripe 2k+1, gated by CC2, CC3 and CC4.
XK, YK = 44.0, YN + 36.9
unit_switch = Mos("nmosHV", XK, YK, 10.0, 0.45, 6)
_, COMP_X, COMP_Y = opamp.comp
unit_switch.strap([0, 2, 4, 6], 5.3, 9.7, x1=COMP_X + 0.2)
vwire(3, COMP_X, COMP_Y, YK + 7.5)  # COMP up from Rz's head
land(COMP_X, YK + 7.5, 2, 3)
label(3, "COMP", COMP_X, YK + 7.5)
plate_x = {}
for k, net in enumerate(("p2", "p3", "p4")):
    sx = unit_switch.stripe(2 * k + 1)
    plate_x[net] = sx
    unit_switch.strap([2 * k + 1], 0.3, 4.5, x0=sx - 0.2, x1=sx + 0.2)
    land(sx, YK + 2.4, 2, 3)
k_ring = (XK - 2.2, YK - 2.2, unit_switch.right + 1.2, YK + 11.6)  # outer left, bottom; inner right, top
tap_ring(k_ring[0], k_ring[1], k_ring[2] + 1, k_ring[3] + 1)
rect(TGO, k_ring[0] - 0.3, k_ring[1] - 0.3, k_ring[2] + 1.3, k_ring[3] + 1.3)
via(1, k_ring[0] + 0.5, k_ring[1] + 0.5)  # the ring joins the NMOS ring in Metal2
via(1, k_ring[0] + 0.5, RING_TOP + 0.5)
vwire(2, k_ring[0] + 0.5, RING_TOP + 0.5, k_ring[1] + 0.5)

# Plate ties: three nmosHV of 1 um, l = 0.45 um, above the switches' ring, gate bars facing down
# (CB2, CB3, CB4). Stripe 0 is the plate and stripe 1 is REP, the op-amp's replica.
YT = YK + 18.0  # level of the REP band and of the plates' drops
YTN = YT - 3.6
ties = {}
for net, x, line in (("p2", 41.5, "CB2"), ("p3", 39.0, "CB3"), ("p4", 36.5, "CB4")):
    tie = Mos("nmosHV", x - 0.15, YTN, 1.0, 0.45, 1, flip=True)
    ties[net] = tie
    vwire(1, tie.stripe(0), YTN + 0.5, YT + 1.7, 0.16)  # plate up to its drop
    vwire(1, tie.stripe(1), YTN + 0.5, YT + 0.5, 0.16)  # REP up to the band
    gx = tie.gates(0, 0)[0]
    via(1, gx, tie.bar_y)
    label(2, line, gx, tie.bar_y)
for tie in ties.values():
    tie.strap([1], YT - YTN + 0.15, YT - YTN + 0.75, x0=ties["p4"].stripe(1) - 0.3, x1=ties["p2"].stripe(1) + 0.3)
rect(TGO, 35.8, k_ring[3] + 1.3, 43.8, YTN + 1.6)

# plates up to the ties and the lines to their switches, each plate on its own level
for level, (net, line) in enumerate((("p2", "CC2"), ("p3", "CC3"), ("p4", "CC4"))):
    tie, sx = ties[net], plate_x[net]
    jog = YT + 3.5 + level
    vwire(3, sx, YK + 2.4, jog)
    hwire(3, tie.stripe(0) - 0.15, sx + 0.15, jog)
    vwire(3, tie.stripe(0), YT + 1.5, jog + 0.15)
    via(1, tie.stripe(0), YT + 1.5)
    via(2, tie.stripe(0), YT + 1.5)
    cx = sum(unit_switch.gates(2 * level, 2 * level + 1)) / 2
    via(1, cx, unit_switch.bar_y)
    vwire(2, cx, unit_switch.bar_y - 0.2, YK + 14.0)
    label(2, line, cx, YK + 13.5)

# REP from the op-amp's replica down to the ties' band; the replica's tap joins the ring's top strip
_, rep_x, rep_y = opamp.rep
vwire(4, rep_x, YT + 0.45, rep_y)
stack(rep_x, YT + 0.45, 2, 4)
_, tap_x, tap_y = opamp.rep_tap
vwire(1, tap_x, k_ring[3] + 0.5, tap_y + 0.15)
hwire(1, tap_x - 0.15, k_ring[0] + 0.5, k_ring[3] + 0.5, 0.3)

# plates down to the TopMetal1 landings beside the switches
p2_land, p3_land, p4_land = (57.5, YK + 7.6), (55.0, YK + 2.0), (53.0, YK + 13.0)
vwire(3, plate_x["p2"], YK - 4.5, YK + 2.4)
hwire(3, plate_x["p2"] - 0.15, p2_land[0] + 0.15, YK - 4.5)
vwire(3, p2_land[0], YK - 4.5, p2_land[1])
vwire(3, plate_x["p3"], YK - 3.5, YK + 2.4)
hwire(3, plate_x["p3"] - 0.15, p3_land[0] + 0.15, YK - 3.5)
vwire(3, p3_land[0], YK - 3.5, p3_land[1])
hwire(3, plate_x["p4"] - 0.15, p4_land[0] + 0.15, p4_land[1])
for x, y in (p2_land, p3_land, p4_land):
    stack(x, y, 3, 6)

# TopMetal1 from each landing to its unit's plate
TM = 1.64
rect(METAL[6], p2_land[0] - 0.8, p2_land[1] - 1.0, XC + 2.0, p2_land[1] + 1.0)
low = YC - 1.26 - TM  # under the lower units, 1.66 um from their plates
rect(METAL[6], p3_land[0] - TM / 2, low, p3_land[0] + TM / 2, p3_land[1] + 0.8)
rect(METAL[6], p3_land[0] - TM / 2, low, XC + CAP_PITCH + 4.0, low + TM)
rect(METAL[6], XC + CAP_PITCH + 2.0, low, XC + CAP_PITCH + 4.0, YC + 2.0)
high = YC + ARRAY + 1.35  # over the upper units, 1.74 um from their plates
rect(METAL[6], p4_land[0] - TM / 2, p4_land[1] - 0.8, p4_land[0] + TM / 2, high + TM)
rect(METAL[6], p4_land[0] - TM / 2, high, XC + CAP_PITCH + 4.0, high + TM)
rect(METAL[6], XC + CAP_PITCH + 2.0, YC + ARRAY - 2.0, XC + CAP_PITCH + 4.0, high + TM)

out = Path(args.out)
write(out)
print(f"pga_core: wrote {out}")
