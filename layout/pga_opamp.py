# Two-stage op-amp cell
from types import SimpleNamespace

import draw
from draw import METAL, NWELL, TGO, Mos, hwire, land, pcell, place, rect, stack, tap_ring, tap_strip, via, vwire

# The geometry is the one the gain stage was first drawn with, so pga_core places the cell at
# its origin. Its users draw the three switched Miller units around the cell's own one.
YN = 19.1  # lower end of the NMOS fingers
XM, X6 = 12.7, 68.4
XP, YP = 16.0, YN + 15.5  # lower left corner of the input pair, above the mirror
YU = YP + 18.0
YA, YB = YN + 70.5, YN + 83.5  # lower ends of the PMOS rows
RING_L, RING_R = 10.5, 119.6  # x of the NMOS ring's vertical substrate tap strips
RING_BOTTOM, RING_TOP = 16.6, YN + 12.3
X_LINE = YN + 11.5
GAP_Y = YP + 16.5  # the summing node's line between the pair's rows

# Miller units: the cell's own unit is the lower left one of a 2 x 2 array
XC, YC = 70.0, YN + 17.0
UNIT_SIDE = 23.475
CAP_PITCH = UNIT_SIDE + 1.0  # plates 1.79 um apart, over the 1.64 um TopMetal1 space
ARRAY = CAP_PITCH + UNIT_SIDE
XR, YR = 60.0, YC + 3.0 - 2.78  # Rz's upper head level with the top plate's feed
XRP, YRP = 38.0, YN + 61.7  # the replica, above its users' unit switches


def draw_cell():
    # the op-amp as cell pga_opamp of the caller's library; the caller's cell stays current
    caller = draw.current
    cell = draw.new_cell("pga_opamp")

    # NMOS row: mirror m3/m4 and second stage m6, fingers 10 um
    mirror = Mos("nmosHV", XM, YN, 10.0, 2.0, 22)  # fingers 1..20 are m3 and m4, 0 and 21 dummies
    m6 = Mos("nmosHV", X6, YN, 10.0, 1.0, 36)

    # Mirror interdigitated: the drains (even stripes 2..20) alternate between m3 (n1) and m4 (x)
    # as ABBAABBAAB, each drain stripe serving the two fingers beside it.
    pattern = "ABBAABBAAB"
    n1_stripes = [2 + 2 * k for k, c in enumerate(pattern) if c == "A"]
    x_stripes = [2 + 2 * k for k, c in enumerate(pattern) if c == "B"]
    mirror.strap([0, *range(1, 22, 2), 22], 0.3, 3.1, x0=RING_L + 0.1)  # VSS, with the dummies' outer stripes
    mirror.strap(n1_stripes, 3.6, 6.4)
    mirror.strap(x_stripes, 6.9, 9.7, x0=XP + 2.0)  # reaches the pair's x drop on the left
    mirror.gates(1, 20)
    mirror.dummy_gate(0, 0)
    mirror.dummy_gate(21, 22)

    m6.strap(range(0, 37, 2), 0.3, 4.6, x1=RING_R + 0.9)  # VSS
    m6.strap(range(1, 36, 2), 5.4, 9.7)  # OUT
    m6_gates = m6.gates(0, 35)

    # substrate tap ring around the NMOS row; sources reach it through Via1 on its strips
    tap_ring(RING_L, RING_BOTTOM, RING_R + 1, RING_TOP + 1)
    for x in (RING_L, RING_R):
        for y in (YN + 0.6, YN + 1.4, YN + 2.2):
            via(1, x + 0.5, y)
    rect(TGO, RING_L - 0.3, RING_BOTTOM - 0.3, RING_R + 1.3, RING_TOP + 1.3)

    # x: a Metal2 line above the NMOS row from the pair's drains to m6's gates and Rz
    hwire(2, XP + 1.9, m6_gates[8] + 0.2, X_LINE, 0.4)
    for cx in m6_gates[2:9:6]:  # the gate bar's Metal1 carries x along m6
        via(1, cx, m6.bar_y)
        vwire(2, cx, m6.bar_y - 0.2, X_LINE, 0.4)

    # power-down clamp xm_off, in the gap between the mirror's dummy and m6
    clamp = Mos("nmosHV", 66.3, YN + 9.0, 1.0, 0.45, 1)
    pd_x = clamp.gates(0, 0)[0]
    clamp.stripe_to_bar(1)
    rect(METAL[1], clamp.stripe(1) - 0.08, clamp.m1[0], m6_gates[0], clamp.m1[1])  # drain onto m6's gate bar (x)
    vwire(1, clamp.stripe(0), clamp.top, RING_TOP + 0.5, 0.16)  # source up to the ring
    # PD crosses the x line and the ring in Metal3
    stack(pd_x, clamp.bar_y, 1, 3)
    vwire(3, pd_x, clamp.bar_y, RING_TOP + 2.4)

    # Input pair, common centroid: two rows of 14 fingers, 15 um each, l = 0.7 um, in an n-well
    # on the tail. Fingers 1..6 and 7..12 are halves of m1 (A) and m2 (B): the lower row reads
    # B A and the upper row A B. Fingers 0 and 13 are dummies. Sources (tail) are the odd
    # stripes and the outer ones; the drains are stripes 2, 4, 6 and 8, 10, 12.
    lower = Mos("pmosHV", XP, YP, 15.0, 0.7, 14)
    upper = Mos("pmosHV", XP, YU, 15.0, 0.7, 14, flip=True)
    tail = [0, *range(1, 14, 2), 14]
    tap_l, tap_r = XP - 2.0, XP + 16.42
    for row, tail_band, drain_band in ((lower, (0.3, 6.9), (8.1, 14.7)), (upper, (8.1, 14.7), (0.3, 6.9))):
        row.strap(tail, *tail_band, x0=tap_l, x1=tap_r + 1.0)
        row.strap([2, 4, 6], *drain_band)
        row.strap([8, 10, 12], *drain_band)
        row.dummy_gate(0, 0)
        row.dummy_gate(13, 14)
    lower_b, lower_a = lower.gates(1, 6), lower.gates(7, 12)
    upper_a, upper_b = upper.gates(1, 6), upper.gates(7, 12)
    for x in (tap_l, tap_r):  # n-well taps on the tail, joined to both rows' tail bands
        tap_strip("ntap1", x, YP, 33.0, horizontal=False)
        for y in (YP + 3.6, YU + 11.4):
            for dy in (-0.41, 0, 0.41):
                via(1, x + 0.5, y + dy)
    tail_well = (tap_l - 0.62, YP - 0.62, tap_r + 1.62, YU + 15.62)
    rect(NWELL, *tail_well)
    rect(TGO, *tail_well)

    # INN: the A gates of both rows, joined on the summing node's line in the gap
    inn_upper, inn_lower = upper_a[-1], lower_a[0]
    via(1, inn_upper, upper.bar_y)
    vwire(2, inn_upper, GAP_Y, upper.bar_y + 0.2, 0.4)
    via(1, inn_lower, lower.bar_y)
    vwire(2, inn_lower, lower.bar_y - 0.2, GAP_Y, 0.4)
    hwire(2, inn_upper - 0.2, inn_lower + 0.2, GAP_Y, 0.4)

    # INP: the B gates, crossed over in Metal3 and brought out in Metal4
    stack(upper_b[0], upper.bar_y, 1, 3)
    stack(lower_b[-1], lower.bar_y, 1, 3)
    vwire(3, upper_b[0], GAP_Y - 0.15, upper.bar_y)
    hwire(3, lower_b[-1] - 0.15, upper_b[0] + 0.15, GAP_Y)
    vwire(3, lower_b[-1], lower.bar_y, GAP_Y + 0.15)
    via(3, upper_b[0], GAP_Y)
    hwire(4, upper_b[0], tail_well[2] + 2.0, GAP_Y, 0.4)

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

    # Cc unit from COMP to OUT above m6, with Metal5 tabs along the whole array where OUT
    # arrives. A spine on the array's left edge joins the tabs inside the cell; its users' upper
    # left unit lies over it with a bottom plate on the same net.
    place(pcell("cmim", w=f"{UNIT_SIDE:g}u", l=f"{UNIT_SIDE:g}u"), XC, YC)
    for y0, y1 in ((YC - 2.6, YC - 0.6), (YC + ARRAY + 0.6, YC + ARRAY + 2.6)):
        rect(METAL[5], XC - 0.6, y0, XC + ARRAY + 0.6, y1)
    rect(METAL[5], XC - 0.6, YC, XC + 1.4, YC + ARRAY + 0.6)
    for x in [m6.stripe(k) for k in range(3, 36, 5)]:
        vwire(3, x, YN + 7.5 - 0.4, YC - 1.6)
        land(x, YN + 7.5, 2, 3)
        stack(x, YC - 1.6, 3, 5)

    # Rz from x to COMP, its COMP head stacked up to the unit's top plate
    place(pcell("rppd", w="1u", l="2.5u", b=0), XR, YR)
    via(1, XR + 0.5, YR - 0.28)
    vwire(2, XR + 0.5, X_LINE, YR - 0.28, 0.4)
    stack(XR + 0.5, YR + 2.78, 1, 6)
    rect(METAL[6], XR - 0.5, YC + 2.0, XC + 2.0, YC + 4.0)  # enters the top plate across the MIM edge

    # REP: the replica diode of the second stage (xm6r), two fingers of 3.6 um, l = 1 um, with a
    # substrate tap on its left. Its drain and gates are REP, which runs in Metal4 up to M7's
    # first drain stripe in row A, the replica's 20 uA.
    rep = Mos("nmosHV", XRP, YRP, 3.6, 1.0, 2)
    rep.gates(0, 1)
    rep.stripe_to_bar(1)
    rep_tap = tap_strip("ptap1", XRP - 2.0, YRP, 3.6, horizontal=False)
    rep.strap([0, 2], 0.3, 1.6, x0=rep_tap[0] + 0.2)  # sources to the tap (VSS)
    via(1, rep_tap[0] + 0.5, YRP + 0.95)
    hwire(1, rep_tap[0] - 0.85, rep_tap[0] + 0.3, YRP + 0.85, 0.3)
    rect(TGO, rep_tap[0] - 0.5, YRP - 0.5, rep.right + 0.5, rep.top + 1.2)
    rep_x, rep_y = rep.stripe(1), YRP + 2.7
    stack(rep_x, rep_y, 1, 4)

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
    vdd_well = [(1.38, YA - 3.02, m7a.right + 1.62, YA + 13.0 - 1.5), (m7b.x - 0.62, YA, m7a.right + 1.62, YB + 13.02)]
    for box in vdd_well:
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

    draw.use(caller)
    vdd_band_y = (vdd_bottom[1] + vdd_bottom[3]) / 2
    # Points in the cell's own coordinates. Each port point lies on the metal named, where the
    # users put their labels or land their wires.
    return SimpleNamespace(
        cell=cell,
        out=(2, m6.stripe(1), YN + 7.5),  # m6's drain band
        vss=(1, RING_L + 0.5, RING_BOTTOM + 0.5),  # the NMOS ring
        pd=(3, pd_x, RING_TOP + 2.2),
        inp=(4, tail_well[2] + 1.8, GAP_Y),
        inn=(2, inn_upper, GAP_Y),  # left end of the summing node's line
        comp=(3, XR + 0.5, YR + 2.78),  # Rz's head, stacked from Metal1 to TopMetal1
        rep=(4, rep_x, rep_y),  # the replica's stack, Metal1 to Metal4
        rep_tap=(1, rep_tap[0] - 0.7, YRP + 0.85),  # the replica's tap, to be joined to a VSS ring
        ibias=(1, mref.stripe(0), mref.bar_y),
        vdd=(2, 1.2, YA + 2.0),
        vdd_band=(2, vdd_bottom[0] - 1.0, vdd_bottom[2] + 1.0, vdd_band_y),  # Metal2 band under row A: x0, x1, y
        ring=(RING_L, RING_BOTTOM, RING_R + 1, RING_TOP + 1),
    )
