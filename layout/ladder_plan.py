# Ladder placement of pga_core
import numpy as np

# nets along the string, IN to FB; the taps T4..T1 are the switches' ends
CHAIN = "IN a1 T4 b1 b2 T3 c1 c2 c3 c4 T2 d1 d2 d3 d4 d5 d6 T1 e1 e2 e3 e4 e5 e6 e7 e8 FB".split()
TAPS = ["T4", "T3", "T2", "T1"]
PORTS = {"IN", "FB", *TAPS}

# each unit's two ends, as in circuits/pga_core.spice
UNIT = {"r1": ("IN", "a1")}
UNIT.update({f"r{n}": ("a1", "T4") for n in range(2, 6)})
UNIT.update({"r6": ("T4", "b1"), "r7": ("b1", "b2"), "r8": ("b2", "T3"), "r9": ("b2", "T3")})
for start, nets in ((10, "T3 c1 c2 c3 c4 T2"), (15, "T2 d1 d2 d3 d4 d5 d6"), (23, "T1 e1 e2 e3 e4 e5 e6 e7")):
    nets = nets.split()
    UNIT.update({f"r{start + n}": pair for n, pair in enumerate(zip(nets, nets[1:]))})
UNIT.update({"r21": ("d6", "T1"), "r22": ("d6", "T1")})
UNIT.update({f"r{n}": ("e7", "e8") for n in (30, 31, 32)})
UNIT.update({f"r{n}": ("e8", "FB") for n in (33, 34, 35)})

# Slots 1..35 in order; slots 0 and 36 hold the dummies and slot 18 is the array's centre.
# The order comes from layout/ladder_order.py, which holds r1 on the centre. r1 is the one
# series unit of the 30 dB step's input section and weighs 16 times as much as each of the four
# parallel units there, so anywhere else it would pull them far out to one side.
SLOTS = ("r14 r35 r23 r24 r34 r13 r33 r15 r16 r17 r25 r31 r6 r26 r3 r2 r7 r1 r22 r4 r5 r32 "
         "r18 r19 r21 r12 r11 r27 r9 r10 r8 r20 r30 r28 r29").split()
CENTRE = 18

# Along the chain the nets alternate between the channel above the units (top) and the one
# below (bottom), so every unit has one end in each channel.
SIDE = {net: ("top" if k % 2 == 0 else "bottom") for k, net in enumerate(CHAIN)}


def connections(slots):
    # slots that each net reaches
    reach = {}
    for slot, name in enumerate(slots, start=1):
        for net in UNIT[name]:
            reach.setdefault(net, []).append(slot)
    return reach


def tracks(slots, port_slot=0):
    # Port nets run to the left end, where the switches and pins are. Each channel's nets are
    # packed onto tracks by left end, so two nets share a track only where they do not overlap.
    spans = []
    for net, reach in connections(slots).items():
        low = port_slot if net in PORTS else min(reach)
        spans.append((low, max(reach), net))
    track = {}
    for side in ("top", "bottom"):
        ends = []
        for low, high, net in sorted(span for span in spans if SIDE[span[2]] == side):
            free = [n for n, end in enumerate(ends) if end < low]
            if free:
                ends[free[0]] = high
                track[net] = (side, free[0])
            else:
                ends.append(high)
                track[net] = (side, len(ends) - 1)
    return track


def section_resistance(names, first, last, slots, gradient):
    # resistance between two nets of the units named, each unit 1 + gradient x (slot - centre)
    place = {name: slot for slot, name in enumerate(slots, start=1)}
    nets = sorted({net for name in names for net in UNIT[name]} - {last})
    index = {net: n for n, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for name in names:
        conductance = 1 / (1 + gradient * (place[name] - CENTRE))
        ends = [index.get(net) for net in UNIT[name]]
        for a in ends:
            if a is not None:
                matrix[a, a] += conductance
        if None not in ends:
            matrix[ends[0], ends[1]] -= conductance
            matrix[ends[1], ends[0]] -= conductance
    current = np.zeros(len(nets))
    current[index[first]] = 1
    return np.linalg.solve(matrix, current)[index[first]]


def section_units(first, last):
    span = CHAIN[CHAIN.index(first):CHAIN.index(last) + 1]
    return [name for name, (a, b) in UNIT.items() if a in span and b in span]


def centroid(first, last, slots=SLOTS, gradient=1e-4):
    # Resistance-weighted centroid in slots: a linear gradient moves the section's resistance by
    # its centroid's distance from the centre, so a parallel unit weighs less than a series one.
    names = section_units(first, last)
    up = section_resistance(names, first, last, slots, gradient)
    down = section_resistance(names, first, last, slots, -gradient)
    nominal = section_resistance(names, first, last, slots, 0.0)
    return CENTRE + (up - down) / (2 * gradient * nominal)


def check(slots=SLOTS, tolerance=0.01):
    # every step's input and feedback sections centred; returns the table, raises if one is not
    if sorted(slots) != sorted(UNIT):
        raise ValueError("the slots do not hold every ladder unit exactly once")
    rows = []
    for tap in TAPS:
        for first, last in (("IN", tap), (tap, "FB")):
            value = centroid(first, last, slots)
            rows.append((first, last, value))
            if abs(value - CENTRE) > tolerance:
                raise ValueError(f"section {first} to {last}: centroid at slot {value:.3f}, not {CENTRE}")
    return rows
