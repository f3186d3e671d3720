# Ladder placement check of pga_core
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import ladder_plan as plan  # noqa: E402

# the order drawn before the check, centred by unit count
COUNT_CENTRED = ("r1 r35 r33 r34 r10 r23 r21 r22 r3 r20 r8 r24 r25 r9 r7 r19 r11 r12 r26 r27 r18 "
                 "r13 r4 r17 r16 r30 r5 r14 r28 r2 r29 r6 r15 r32 r31").split()


def slot_of(slots, name):
    return slots.index(name) + 1


def test_drawn_order_is_centred():
    rows = plan.check()
    assert len(rows) == 8
    for first, last, value in rows:
        print(f"{first} to {last}: slot {value:.4f}")
        assert value == pytest.approx(18, abs=1e-3)


def test_series_section_is_the_mean_slot():
    names = [f"r{n}" for n in range(10, 15)]
    mean = sum(slot_of(COUNT_CENTRED, name) for name in names) / 5
    assert plan.centroid("T3", "T2", COUNT_CENTRED) == pytest.approx(mean, abs=1e-3)


def test_parallel_units_weigh_a_sixteenth():
    # r1 at slot 1 and four parallel units: (1 + sum / 16) / 1.25 = 5.25
    parallel = sum(slot_of(COUNT_CENTRED, f"r{n}") for n in range(2, 6))
    expected = (slot_of(COUNT_CENTRED, "r1") + parallel / 16) / 1.25
    assert expected == pytest.approx(5.25)
    assert plan.centroid("IN", "T4", COUNT_CENTRED) == pytest.approx(5.25, abs=1e-3)


def test_count_centred_order_fails():
    with pytest.raises(ValueError, match="IN to T4"):
        plan.check(COUNT_CENTRED)


def test_moving_the_series_unit_moves_the_centroid_its_way():
    for step in (-1, 1):
        slots = list(plan.SLOTS)
        here = slots.index("r1")
        slots[here], slots[here + step] = slots[here + step], slots[here]
        value = plan.centroid("IN", "T4", slots)
        print(f"r1 moved by {step}: slot {value:.3f}")
        assert (value - 18) * step > 0.5
        with pytest.raises(ValueError):
            plan.check(slots)


def test_missing_or_repeated_unit_fails():
    with pytest.raises(ValueError, match="exactly once"):
        plan.check(plan.SLOTS[:-1])
    with pytest.raises(ValueError, match="exactly once"):
        plan.check([*plan.SLOTS[:-1], plan.SLOTS[0]])


def test_tracks_never_share_a_slot():
    track = plan.tracks(plan.SLOTS)
    reach = plan.connections(plan.SLOTS)
    spans = {net: (0 if net in plan.PORTS else min(slots), max(slots)) for net, slots in reach.items()}
    assert set(track) == set(reach)
    for a in track:
        for b in track:
            if a < b and track[a] == track[b]:
                assert spans[a][1] < spans[b][0] or spans[b][1] < spans[a][0], (a, b)
    assert max(n for side, n in track.values() if side == "top") <= 4
