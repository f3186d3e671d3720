#!/usr/bin/env python3
# PGA unity inverter layout
import argparse
from pathlib import Path

from draw import (METAL, TGO, Mos, hwire, label, land, pcell, place, place_cell, rect, stack, start, tap_ring,
                  tap_strip, via, vwire, write)
import pga_opamp
from pga_opamp import ARRAY, CAP_PITCH, GAP_Y, RING_BOTTOM, RING_TOP, UNIT_SIDE, XC, YC, YN

parser = argparse.ArgumentParser(description="Draw the pga_inverter layout")
parser.add_argument("--out", required=True, help="GDS file to write")
args = parser.parse_args()
start("pga_inverter")

# op-amp cell at the origin, as in the gain stage
print("pga_inverter: drawing the op-amp cell")
opamp = pga_opamp.draw_cell()
place_cell(opamp.cell)

# Ri and Rf, each four 2.5 kohm units in series, as in circuits/pga_inverter.spice
CHAIN = "IN ri1 ri2 ri3 SUM rf1 rf2 rf3 FB".split()
UNIT = {f"ri{k}": (CHAIN[k - 1], CHAIN[k]) for k in range(1, 5)}
UNIT.update({f"rf{k}": (CHAIN[k + 3], CHAIN[k + 4]) for k in range(1, 5)})

# Ri and Rf interleaved with a common centroid: slots 1..8 read I F F I I F F I, so both sit on
# slot 4.5 and a gradient along the row leaves the gain of -1 alone. Dummies fill slots 0 and 9.
# SUM joins the first two slots, next to the left end where it rises to the op-amp.
SLOTS = "ri4 rf1 rf2 ri1 ri2 rf3 rf4 ri3".split()
PORTS = ("IN", "FB", "SUM")  # nets that also run to the left end

# Along the chain the nets alternate between the channel above the units (top) and the one
# below (bottom), so every unit has one end in each channel.
SIDE = {net: ("top" if k % 2 == 0 else "bottom") for k, net in enumerate(CHAIN)}


def pack_tracks():
    # each channel's nets onto tracks by left end, two nets on a track only where they do not overlap
    reach = {}
    for slot, name in enumerate(SLOTS, start=1):
        for net in UNIT[name]:
            reach.setdefault(net, []).append(slot)
    spans = sorted((0 if net in PORTS else min(slots), max(slots), net) for net, slots in reach.items())
    track = {}
    for side in ("top", "bottom"):
        ends = []
        for low, high, net in (span for span in spans if SIDE[span[2]] == side):
            free = [n for n, end in enumerate(ends) if end < low]
            if free:
                ends[free[0]] = high
                track[net] = (side, free[0])
            else:
                ends.append(high)
                track[net] = (side, len(ends) - 1)
    return track


TRACK = pack_tracks()  # track 0 is next to the units
LENGTH = 19.1
XL, YL, UNIT_PITCH = 14.0, -7.0, 3.0  # slot 0's lower left corner and the slot pitch
X_LEFT = 3.0  # left end of the port tracks, where SUM rises
unit_cell = pcell("rppd", w="2u", l=f"{LENGTH:g}u", b=0)


def track_y(side, n):
    return YL + LENGTH + 1.4 + 0.8 * n if side == "top" else YL - 1.0 - 0.8 * n


def head(slot, side):
    # centre of a unit's Metal1 head; the top one spans 0.13 to 0.43 um above the body
    return XL + slot * UNIT_PITCH + 1.0, YL + (LENGTH + 0.28 if side == "top" else -0.28)


print(f"pga_inverter: Ri and Rf in slots {' '.join(SLOTS)}, dummies at both ends")
ends = {}  # net: x of every connection on its track
for slot in range(len(SLOTS) + 2):
    place(unit_cell, XL + slot * UNIT_PITCH, YL)
for slot, name in enumerate(SLOTS, start=1):
    for net in UNIT[name]:
        side, n = TRACK[net]
        hx, hy = head(slot, side)
        ty = track_y(side, n)
        vwire(1, hx, min(hy, ty - 0.15), max(hy, ty + 0.15))
        via(1, hx, ty)
        ends.setdefault(net, []).append(hx)
for net in PORTS:
    ends[net].append(X_LEFT + 0.3)
for net, xs in ends.items():
    hwire(2, min(xs) - 0.3, max(xs) + 0.3, track_y(*TRACK[net]))
label(2, "IN", X_LEFT + 0.2, track_y(*TRACK["IN"]))
label(2, "FB", X_LEFT + 0.2, track_y(*TRACK["FB"]))

# SUM up the left side in Metal3 and along the gap between the pair's rows to its A gates
sum_y = track_y(*TRACK["SUM"])
stack(X_LEFT + 0.3, sum_y, 2, 3)
vwire(3, X_LEFT + 0.3, sum_y, GAP_Y)
via(2, X_LEFT + 0.3, GAP_Y)
hwire(2, X_LEFT, opamp.inn[1], GAP_Y, 0.4)

# substrate taps at both ends of the row; each dummy unit has both heads tied to them (VSS)
ROW_RIGHT = XL + (len(SLOTS) + 1) * UNIT_PITCH + 2.0
for tap_x, slot in ((XL - 2.2, 0), (ROW_RIGHT + 1.2, len(SLOTS) + 1)):
    x0, y0, x1, y1 = tap_strip("ptap1", tap_x, YL - 0.85, LENGTH + 1.7, horizontal=False)
    for side in ("top", "bottom"):
        hx, hy = head(slot, side)
        rect(METAL[1], min(tap_x + 0.08, hx - 0.98), hy - 0.15, max(tap_x + 0.92, hx + 0.98), hy + 0.15)
    rect(METAL[1], x0 + 0.08, y1 - 0.2, x1 - 0.08, RING_BOTTOM + 0.77)  # up to the op-amp's NMOS ring

# op-amp ports
for net, (metal, x, y) in (("OUT", opamp.out), ("VSS", opamp.vss), ("PD", opamp.pd), ("VMID", opamp.inp),
                           ("IBIAS", opamp.ibias), ("VDD", opamp.vdd)):
    label(metal, net, x, y)

# Held-on unit switches, drawn as the gain stage's unit switches at 1.5 times the finger width:
# one nmosHV of 6 fingers, 15 um each, l = 0.45 um, left of the array. Stripes 0, 2, 4, 6 are
# COMP; 1, 3, 5 are q2, q3, q4; fingers 2k and 2k+1 are the switch on stripe 2k+1. Each pair
# keeps its own gate bar and its own line to VDD, as the gain stage's pairs have to CC2..CC4.
print("pga_inverter: drawing the held-on unit switches and the three Miller units")
XK, YK = 44.0, YN + 36.9
FINGER = 15.0
unit_switch = Mos("nmosHV", XK, YK, FINGER, 0.45, 6)
_, comp_x, comp_y = opamp.comp
comp_land = YK + 11.0
unit_switch.strap([0, 2, 4, 6], 7.8, 14.7, x1=comp_x + 0.2)
vwire(3, comp_x, comp_y, comp_land)  # COMP up from Rz's head
land(comp_x, comp_land, 2, 3)
plate_x = {}
for k, net in enumerate(("q2", "q3", "q4")):
    sx = unit_switch.stripe(2 * k + 1)
    plate_x[net] = sx
    unit_switch.strap([2 * k + 1], 0.3, 7.0, x0=sx - 0.2, x1=sx + 0.2)
    land(sx, YK + 2.4, 2, 3)
_, band_x0, band_x1, band_y = opamp.vdd_band
for k in range(3):
    cx = sum(unit_switch.gates(2 * k, 2 * k + 1)) / 2
    via(1, cx, unit_switch.bar_y)
    vwire(2, cx, unit_switch.bar_y - 0.2, band_y + 0.3)  # up to the VDD band under the PMOS rows

# substrate tap ring around the switches, joined to the NMOS ring in Metal2
k_ring = (XK - 2.2, YK - 2.2, unit_switch.right + 1.2, YK + FINGER + 1.6)  # outer left, bottom; inner right, top
tap_ring(k_ring[0], k_ring[1], k_ring[2] + 1, k_ring[3] + 1)
rect(TGO, k_ring[0] - 0.3, k_ring[1] - 0.3, k_ring[2] + 1.3, k_ring[3] + 1.3)
via(1, k_ring[0] + 0.5, k_ring[1] + 0.5)
via(1, k_ring[0] + 0.5, RING_TOP + 0.5)
vwire(2, k_ring[0] + 0.5, RING_TOP + 0.5, k_ring[1] + 0.5)

# the op-amp's replica tap down to the ring's top strip
_, tap_x, tap_y = opamp.rep_tap
vwire(1, tap_x, k_ring[3] + 0.5, tap_y + 0.15)
hwire(1, tap_x - 0.15, k_ring[0] + 0.5, k_ring[3] + 0.5, 0.3)

# Three more Miller units around the op-amp's own one (lower left), the gain stage's 2 x 2 array,
# their Metal5 bottom plates merged on OUT. Their TopMetal1 plates leave by their free sides:
# upper left (q2) to the left, lower right (q3) under the array, upper right (q4) over it.
unit = pcell("cmim", w=f"{UNIT_SIDE:g}u", l=f"{UNIT_SIDE:g}u")
for dx, dy in ((0, CAP_PITCH), (CAP_PITCH, 0), (CAP_PITCH, CAP_PITCH)):
    place(unit, XC + dx, YC + dy)

# plates down to the TopMetal1 landings beside the switches
q2_land, q3_land, q4_land = (57.5, YK + 7.6), (55.0, YK + 2.0), (53.0, YK + 13.0)
vwire(3, plate_x["q2"], YK - 4.5, YK + 2.4)
hwire(3, plate_x["q2"] - 0.15, q2_land[0] + 0.15, YK - 4.5)
vwire(3, q2_land[0], YK - 4.5, q2_land[1])
vwire(3, plate_x["q3"], YK - 3.5, YK + 2.4)
hwire(3, plate_x["q3"] - 0.15, q3_land[0] + 0.15, YK - 3.5)
vwire(3, q3_land[0], YK - 3.5, q3_land[1])
vwire(3, plate_x["q4"], YK + 2.4, q4_land[1] + 0.15)
hwire(3, plate_x["q4"] - 0.15, q4_land[0] + 0.15, q4_land[1])
for x, y in (q2_land, q3_land, q4_land):
    stack(x, y, 3, 6)

# TopMetal1 from each landing to its unit's plate
TM = 1.64
rect(METAL[6], q2_land[0] - 0.8, q2_land[1] - 1.0, XC + 2.0, q2_land[1] + 1.0)
low = YC - 1.26 - TM  # under the lower units, 1.66 um from their plates
rect(METAL[6], q3_land[0] - TM / 2, low, q3_land[0] + TM / 2, q3_land[1] + 0.8)
rect(METAL[6], q3_land[0] - TM / 2, low, XC + CAP_PITCH + 4.0, low + TM)
rect(METAL[6], XC + CAP_PITCH + 2.0, low, XC + CAP_PITCH + 4.0, YC + 2.0)
high = YC + ARRAY + 1.35  # over the upper units, 1.74 um from their plates
rect(METAL[6], q4_land[0] - TM / 2, q4_land[1] - 0.8, q4_land[0] + TM / 2, high + TM)
rect(METAL[6], q4_land[0] - TM / 2, high, XC + CAP_PITCH + 4.0, high + TM)
rect(METAL[6], XC + CAP_PITCH + 2.0, YC + ARRAY - 2.0, XC + CAP_PITCH + 4.0, high + TM)

out = Path(args.out)
write(out)
print(f"pga_inverter: wrote {out}")
