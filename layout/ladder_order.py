#!/usr/bin/env python3
# Ladder unit order for pga_core
import argparse
import math
import random

import ladder_plan as plan

TOP_TRACKS = 5  # room between the units and the NMOS tap ring
BOTTOM_TRACKS = 7


def weights():
    # A unit among p in parallel moves its section by 1/p^2 of a series unit's share. Scale by
    # 144 so that groups of 1 to 4 give whole numbers.
    group = {}
    for name, ends in plan.UNIT.items():
        group.setdefault(ends, []).append(name)
    segment = {}
    for name, (a, b) in plan.UNIT.items():
        last = max(plan.CHAIN.index(a), plan.CHAIN.index(b))
        segment[name] = next(tap for tap in plan.TAPS + ["FB"] if plan.CHAIN.index(tap) >= last)
    return {name: (segment[name], 144 // len(group[plan.UNIT[name]]) ** 2) for name in plan.UNIT}


WEIGHT = weights()


def moments(slots):
    total = {}
    for slot, name in enumerate(slots, start=1):
        segment, weight = WEIGHT[name]
        total[segment] = total.get(segment, 0) + weight * (slot - plan.CENTRE)
    return total


def crowding(slots):
    # nets over the track limit, summed over slots, and the wire length in slots
    cover = {"top": [0] * 37, "bottom": [0] * 37}
    length = 0
    for net, reach in plan.connections(slots).items():
        low = 0 if net in plan.PORTS else min(reach)
        length += max(reach) - low
        for slot in range(low, max(reach) + 1):
            cover[plan.SIDE[net]][slot] += 1
    over = sum(max(0, n - TOP_TRACKS) for n in cover["top"])
    over += sum(max(0, n - BOTTOM_TRACKS) for n in cover["bottom"])
    return over, length, max(cover["bottom"])


def cost(slots):
    over, length, bottom = crowding(slots)
    return 0.5 * sum(abs(m) for m in moments(slots).values()) + 30 * over + 0.3 * length + 2 * bottom


def anneal(seed, steps):
    rng = random.Random(seed)
    names = sorted(plan.UNIT, key=lambda name: int(name[1:]))
    rest = [name for name in names if name != "r1"]
    rng.shuffle(rest)
    slots = rest[:17] + ["r1"] + rest[17:]
    movable = [k for k in range(35) if k != 17]
    current, temperature = cost(slots), 100.0
    for step in range(steps):
        i, j = rng.sample(movable, 2)
        slots[i], slots[j] = slots[j], slots[i]
        trial = cost(slots)
        if trial <= current or rng.random() < math.exp((current - trial) / temperature):
            current = trial
        else:
            slots[i], slots[j] = slots[j], slots[i]
        temperature = max(0.02, temperature * 0.99996)
        if step % 50000 == 0:
            print(f"seed {seed}: step {step}, cost {current:.1f}", flush=True)
    return slots


parser = argparse.ArgumentParser(description="Search a ladder order with every section centred")
parser.add_argument("--seed", type=int, default=5)
parser.add_argument("--steps", type=int, default=250000)
args = parser.parse_args()

slots = anneal(args.seed, args.steps)
over, length, bottom = crowding(slots)
unbalanced = {segment: m for segment, m in moments(slots).items() if m}
if over or unbalanced:
    raise SystemExit(f"seed {args.seed}: no order found (tracks over by {over}, moments {unbalanced})")
plan.check(slots)
print(f"seed {args.seed}: every section centred, {bottom} bottom tracks, {length} slots of track")
print(" ".join(slots))
