#!/usr/bin/env python3
# PGA gain-stage core layout
import argparse
import sys
from pathlib import Path

from draw import (CONT, GATPOLY, METAL, NWELL, PSD, TGO, VIA, Mos, hwire, label, land, pcell, place,  # noqa: F401
                  rect, stack, start, tap_ring, tap_strip, via, vwire, write)
import ladder_plan as plan

parser = argparse.ArgumentParser(description="Draw the pga_core layout")
parser.add_argument("--out", required=True, help="GDS file to write")
args = parser.parse_args()
start("pga_core")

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

# NMOS row: mirror m3/m4 and second stage m6, fingers 10 um
YN = 19.1  # lower end of the NMOS fingers
XM, X6 = 12.7, 68.4
XP, YP = 16.0, YN + 15.5  # lower left corner of the input pair, above the mirror
YA, YB = YN + 70.5, YN + 83.5  # lower ends of the PMOS rows
mirror = Mos("nmosHV", XM, YN, 10.0, 2.0, 22)  # fingers 1..20 are m3 and m4, 0 and 21 dummies
m6 = Mos("nmosHV", X6, YN, 10.0, 1.0, 36)

# The mirror's drains (even stripes 2..20) alternate between m3 (n1) and m4 (x) as ABBAABBAAB,
# each drain stripe serving the two fingers beside it.
PATTERN = "ABBAABBAAB"
n1_stripes = [2 + 2 * k for k, c in enumerate(PATTERN) if c == "A"]
x_stripes = [2 + 2 * k for k, c in enumerate(PATTERN) if c == "B"]
RING_L, RING_R = 10.5, 119.6  # x of the ring's vertical substrate tap strips
mirror.strap([0, *range(1, 22, 2), 22], 0.3, 3.1, x0=RING_L + 0.1)  # VSS, with the dummies' outer stripes
mirror.strap(n1_stripes, 3.6, 6.4)
mirror.strap(x_stripes, 6.9, 9.7, x0=XP + 2.0)  # reaches the pair's x drop on the left
mirror.gates(1, 20)
mirror.dummy_gate(0, 0)
mirror.dummy_gate(21, 22)

m6.strap(range(0, 37, 2), 0.3, 4.6, x1=RING_R + 0.9)  # VSS
m6.strap(range(1, 36, 2), 5.4, 9.7)  # OUT
m6_gates = m6.gates(0, 35)
label(2, "OUT", m6.stripe(1), YN + 7.5)

# substrate tap ring around the NMOS row; sources reach it through Via1 on its strips
ring_bottom, ring_top = 16.6, YN + 12.3
tap_ring(RING_L, ring_bottom, RING_R + 1, ring_top + 1)
for x in (RING_L, RING_R):
    for y in (YN + 0.6, YN + 1.4, YN + 2.2):
        via(1, x + 0.5, y)
label(1, "VSS", RING_L + 0.5, ring_bottom + 0.5)
# the dummy ladder units' taps join the ring in Metal1
for (x0, y0, x1, y1), corner in zip(ladder_taps, (RING_L, RING_R)):
    rect(METAL[1], x0 + 0.08, y1 - 0.2, x1 - 0.08, ring_bottom + 0.77)
    rect(METAL[1], min(x0, corner) + 0.08, ring_bottom + 0.23, max(x1, corner + 1) - 0.08, ring_bottom + 0.77)

# x: a Metal2 line above the NMOS row from the pair's drains to m6's gates and Rz
X_LINE = YN + 11.5
hwire(2, XP + 1.9, m6_gates[8] + 0.2, X_LINE, 0.4)
for cx in m6_gates[2:9:6]:  # the gate bar's Metal1 carries x along m6
    via(1, cx, m6.bar_y)
    vwire(2, cx, m6.bar_y - 0.2, X_LINE, 0.4)

# power-down clamp xm_off, in the gap between the mirror's dummy and m6
clamp = Mos("nmosHV", 66.3, YN + 9.0, 1.0, 0.45, 1)
pd_x = clamp.gates(0, 0)[0]
clamp.stripe_to_bar(1)
rect(METAL[1], clamp.stripe(1) - 0.08, clamp.m1[0], m6_gates[0], clamp.m1[1])  # drain onto m6's gate bar (x)
vwire(1, clamp.stripe(0), clamp.top, ring_top + 0.5, 0.16)  # source up to the ring
# PD crosses the x line and the ring in Metal3
stack(pd_x, clamp.bar_y, 1, 3)
vwire(3, pd_x, clamp.bar_y, ring_top + 2.4)
label(3, "PD", pd_x, ring_top + 2.2)

# Input pair: two rows of 14 fingers, 15 um each, l = 0.7 um, in an n-well on the tail.
# Fingers 1..6 and 7..12 are halves of m1 (A) and m2 (B): the lower row reads B A and the
# upper row A B, so the two devices share one centroid. Fingers 0 and 13 are dummies.
# Sources (tail) are the odd stripes and the outer ones; the drains are stripes 2, 4, 6 and 8, 10, 12.
YU = YP + 18.0
lower = Mos("pmosHV", XP, YP, 15.0, 0.7, 14)
upper = Mos("pmosHV", XP, YU, 15.0, 0.7, 14, flip=True)
TAIL = [0, *range(1, 14, 2), 14]
TAP_L, TAP_R = XP - 2.0, XP + 16.42
for row, tail_band, drain_band in ((lower, (0.3, 6.9), (8.1, 14.7)), (upper, (8.1, 14.7), (0.3, 6.9))):
    row.strap(TAIL, *tail_band, x0=TAP_L, x1=TAP_R + 1.0)
    row.strap([2, 4, 6], *drain_band)
    row.strap([8, 10, 12], *drain_band)
    row.dummy_gate(0, 0)
    row.dummy_gate(13, 14)
lower_b, lower_a = lower.gates(1, 6), lower.gates(7, 12)
upper_a, upper_b = upper.gates(1, 6), upper.gates(7, 12)
for x in (TAP_L, TAP_R):  # n-well taps on the tail, joined to both rows' tail bands
    tap_strip("ntap1", x, YP, 33.0, horizontal=False)
    for y in (YP + 3.6, YU + 11.4):
        for dy in (-0.41, 0, 0.41):
            via(1, x + 0.5, y + dy)
TAIL_WELL = (TAP_L - 0.62, YP - 0.62, TAP_R + 1.62, YU + 15.62)
rect(NWELL, *TAIL_WELL)
rect(TGO, *TAIL_WELL)

# summing node: a Metal2 line in the gap between the rows, from the switches to the A gates
GAP_Y = YP + 16.5
x6, x7 = upper_a[-1], lower_a[0]
via(1, x6, upper.bar_y)
vwire(2, x6, GAP_Y, upper.bar_y + 0.2, 0.4)
via(1, x7, lower.bar_y)
vwire(2, x7, lower.bar_y - 0.2, GAP_Y, 0.4)
# VMID (INP): the B gates, crossed over in Metal3 and brought out in Metal4
stack(upper_b[0], upper.bar_y, 1, 3)
stack(lower_b[-1], lower.bar_y, 1, 3)
vwire(3, upper_b[0], GAP_Y - 0.15, upper.bar_y)
hwire(3, lower_b[-1] - 0.15, upper_b[0] + 0.15, GAP_Y)
vwire(3, lower_b[-1], lower.bar_y, GAP_Y + 0.15)
via(3, upper_b[0], GAP_Y)
hwire(4, upper_b[0], TAIL_WELL[2] + 2.0, GAP_Y, 0.4)
label(4, "VMID", TAIL_WELL[2] + 1.8, GAP_Y)

# drains down to the mirror: n1 (A drains) and x (B drains), one Metal3 line from each row
for x, row, net in ((lower.stripe(2), lower, "x"), (lower.stripe(4), upper, "n1"),
                    (lower.stripe(10), upper, "x"), (lower.stripe(12), lower, "n1")):
    band = row.y + (11.4 if row is lower else 3.6)
    vwire(3, x, mirror.y + (8.3 if net == "x" else 5.0) - 0.4, band + 0.4)
    land(x, band, 2, 3)
    if net == "x":
        land(x, mirror.y + 8.3, 2, 3)
        land(x, X_LINE, 2, 3)
    else:
        land(x, mirror.y + 5.0, 2, 3)
        stack(x, mirror.bar_y, 1, 3)  # the mirror's gates are on n1

# Tap switches: one nmosHV of 8 fingers, 6 um each, l = 0.45 um, beside the pair.
# Stripes 0, 2, 4, 6, 8 are the summing node; 1, 3, 5, 7 are T4, T3, T2, T1; fingers
# 2k and 2k+1 are the switch on stripe 2k+1.
XS, YS = 2.2, YP + 13.3
switch = Mos("nmosHV", XS, YS, 6.0, 0.45, 8)
switch.strap([0, 2, 4, 6, 8], 3.0, 5.7)
hwire(2, XS - 0.3, x7 + 0.2, GAP_Y, 0.4)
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
rect(METAL[1], sw_ring[2] + 0.08, ring_top + 0.23, sw_ring[2] + 0.92, sw_ring[1] + 0.77)
rect(METAL[1], sw_ring[2] + 0.08, ring_top + 0.23, RING_L + 0.92, ring_top + 0.77)
rect(TGO, sw_ring[0] - 0.3, sw_ring[1] - 0.3, sw_ring[2] + 1.3, sw_ring[3] + 1.3)
rect(TGO, RING_L - 0.3, ring_bottom - 0.3, RING_R + 1.3, ring_top + 1.3)

# Miller capacitor above m6: four equal cmim units in a 2 x 2 array, their Metal5 bottom plates
# merged on OUT. The lower left unit is the op-amp's own on COMP, fed by Rz from the left. The
# others are the switched units, whose TopMetal1 plates leave by their free sides: upper left
# (p2) to the left, lower right (p3) under the array, upper right (p4) over it.
XC, YC = 70.0, YN + 17.0
UNIT_SIDE = 23.475
CAP_PITCH = UNIT_SIDE + 1.0  # plates 1.79 um apart, over the 1.64 um TopMetal1 space
ARRAY = CAP_PITCH + UNIT_SIDE
unit = pcell("cmim", w=f"{UNIT_SIDE:g}u", l=f"{UNIT_SIDE:g}u")
for dx in (0, CAP_PITCH):
    for dy in (0, CAP_PITCH):
        place(unit, XC + dx, YC + dy)
for y0, y1 in ((YC - 2.6, YC - 0.6), (YC + ARRAY + 0.6, YC + ARRAY + 2.6)):  # Metal5 tabs where OUT arrives
    rect(METAL[5], XC - 0.6, y0, XC + ARRAY + 0.6, y1)
OUT_X = [m6.stripe(k) for k in range(3, 36, 5)]
for x in OUT_X:
    vwire(3, x, YN + 7.5 - 0.4, YC - 1.6)
    land(x, YN + 7.5, 2, 3)
    stack(x, YC - 1.6, 3, 5)

XR, YR = 60.0, YC + 3.0 - 2.78  # Rz's upper head level with the top plate's feed
place(pcell("rppd", w="1u", l="2.5u", b=0), XR, YR)
via(1, XR + 0.5, YR - 0.28)
vwire(2, XR + 0.5, X_LINE, YR - 0.28, 0.4)
stack(XR + 0.5, YR + 2.78, 1, 6)
rect(METAL[6], XR - 0.5, YC + 2.0, XC + 2.0, YC + 4.0)  # enters the top plate across the MIM edge

# Unit switches: one nmosHV of 6 fingers, 10 um each, l = 0.45 um, left of the array and far
# from SUM. Stripes 0, 2, 4, 6 are COMP; 1, 3, 5 are p2, p3, p4; fingers 2k and 2k+1 are the
# switch on stripe 2k+1, gated by CC2, CC3 and CC4.
XK, YK = 44.0, YN + 36.9
unit_switch = Mos("nmosHV", XK, YK, 10.0, 0.45, 6)
COMP_X = XR + 0.5
unit_switch.strap([0, 2, 4, 6], 5.3, 9.7, x1=COMP_X + 0.2)
vwire(3, COMP_X, YR + 2.78, YK + 7.5)  # COMP up from Rz's head
land(COMP_X, YK + 7.5, 2, 3)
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
via(1, k_ring[0] + 0.5, ring_top + 0.5)
vwire(2, k_ring[0] + 0.5, ring_top + 0.5, k_ring[1] + 0.5)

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

# REP: the replica diode of the op-amp's second stage (xm6r), two fingers of 3.6 um, l = 1 um,
# above the plates' jogs, with a substrate tap on its left joined to the switches' ring. Its
# drain and gates are REP, which runs in Metal4 down to the ties' band and up to M7's first
# drain stripe in row A, the replica's 20 uA.
XRP, YRP = 38.0, YT + 6.8
rep = Mos("nmosHV", XRP, YRP, 3.6, 1.0, 2)
rep.gates(0, 1)
rep.stripe_to_bar(1)
rep_tap = tap_strip("ptap1", XRP - 2.0, YRP, 3.6, horizontal=False)
rep.strap([0, 2], 0.3, 1.6, x0=rep_tap[0] + 0.2)  # sources to the tap (VSS)
via(1, rep_tap[0] + 0.5, YRP + 0.95)
vwire(1, rep_tap[0] - 0.7, k_ring[3] + 0.5, YRP + 1.0)  # the tap down to the ring's top strip
hwire(1, rep_tap[0] - 0.85, rep_tap[0] + 0.3, YRP + 0.85, 0.3)
hwire(1, rep_tap[0] - 0.85, k_ring[0] + 0.5, k_ring[3] + 0.5, 0.3)
rect(TGO, rep_tap[0] - 0.5, YRP - 0.5, rep.right + 0.5, rep.top + 1.2)
rep_x, rep_y = rep.stripe(1), YRP + 2.7
stack(rep_x, rep_y, 1, 4)
vwire(4, rep_x, YT + 0.45, rep_y)
stack(rep_x, YT + 0.45, 2, 4)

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

# PMOS in the VDD well. Row A: m5 (two halves of 14 fingers) with mref between them, then
# half of m7 (50 fingers); row B: the other half of m7. Gate bars face each other (IBIAS).
m5a = Mos("pmosHV", 2.0, YA, 10.0, 1.0, 14)
mref = Mos("pmosHV", m5a.right + 2.0, YA, 10.0, 1.0, 1)
m5b = Mos("pmosHV", mref.right + 2.0, YA, 10.0, 1.0, 14)
m7a = Mos("pmosHV", m5b.right + 3.0, YA, 10.0, 1.0, 50)
m7b = Mos("pmosHV", m7a.x, YB, 10.0, 1.0, 50, flip=True)
for dev in (m5a, m5b, m7a):
    dev.strap(range(0, dev.ng + 1, 2), 0.3, 4.6, x0=1.0, x1=m7a.right + 1.0)  # VDD
for dev in (m5a, m5b):
    dev.strap(range(1, dev.ng + 1, 2), 5.4, 9.7, x0=m5a.x - 0.2, x1=m5b.right + 0.2)  # tail
mref.strap([0], 0.3, 4.6)  # its drain, stripe 1, passes under the tail band without a via
m7a.strap(range(3, 50, 2), 5.4, 9.7)  # OUT
m7a.strap([1], 5.4, 9.7, x0=m7a.stripe(1) - 0.3, x1=m7a.stripe(1) + 0.3)  # REP, fingers 0 and 1 (xm7r)
m7b.strap(range(1, 50, 2), 0.3, 4.6)  # OUT
m7b.strap(range(0, 51, 2), 5.4, 9.7, x1=m7a.right + 1.0)  # VDD
for dev in (m5a, mref, m5b, m7a, m7b):
    dev.gates(0, dev.ng - 1)
mref.stripe_to_bar(1)  # mref is a diode: drain to gate
rect(METAL[1], m5a.x, m5a.m1[0], m7a.right, m5a.m1[1])  # one IBIAS bar along row A
for x in range(int(m7a.x) + 5, int(m7a.right), 12):
    rect(METAL[1], x, m7a.m1[0], x + 0.4, m7b.m1[1])
label(1, "IBIAS", mref.stripe(0), mref.bar_y)

# n-well taps under row A and above row B, tied to the VDD bands by Metal2 at the ends
vdd_bottom = tap_strip("ntap1", 2.0, YA - 2.4, m7a.right - 2.0, horizontal=True)
vdd_top = tap_strip("ntap1", m7b.x, YB + 11.4, m7a.right - m7b.x, horizontal=True)
for (x0, y0, x1, y1) in (vdd_bottom, vdd_top):
    hwire(2, x0 - 1.0, x1 + 1.0, (y0 + y1) / 2, 0.6)
    x = x0 + 1.0
    while x < x1 - 1.0:
        via(1, x, (y0 + y1) / 2)
        x += 4.0
rect(METAL[2], 1.0, YA - 2.2, 1.4, YA + 4.6)
rect(METAL[2], m7a.right + 0.4, YA - 2.2, m7a.right + 0.8, YB + 12.2)
label(2, "VDD", 1.2, YA + 2.0)
VDD_WELL = [(1.38, YA - 3.02, m7a.right + 1.62, YA + 13.0 - 1.5), (m7b.x - 0.62, YA, m7a.right + 1.62, YB + 13.02)]
for box in VDD_WELL:
    rect(NWELL, *box)
    rect(TGO, *box)

# tail: m5's drains down to both rows of the pair
for x in (XP + 0.15, lower.stripe(14)):
    vwire(3, x, lower.y + 3.6 - 0.4, YA + 7.55 + 0.4)
    land(x, YA + 7.55, 2, 3)
    land(x, upper.y + 11.4, 2, 3)
    land(x, lower.y + 3.6, 2, 3)

# OUT: m7's drains down to the capacitor's upper tab
for x in [m7a.stripe(k) for k in range(1, 50, 6)]:
    if XC < x < XC + ARRAY - 1.0:  # above the tab
        vwire(3, x, YC + ARRAY + 1.6, YB + 2.45 + 0.4)
        land(x, YB + 2.45, 2, 3)
        land(x, YA + 7.55, 2, 3)
        stack(x, YC + ARRAY + 1.6, 3, 5)

# REP from M7's first drain stripe down to the replica in Metal4
land(m7a.stripe(1), YA + 7.55, 2, 4)
vwire(4, m7a.stripe(1), rep_y, YA + 7.55 + 0.4)
hwire(4, rep_x - 0.15, m7a.stripe(1) + 0.15, rep_y)

out = Path(args.out)
write(out)
print(f"pga_core: wrote {out}")
