# Drawing primitives for the PGA block layouts
import atexit
import os
import shutil
import sys
import tempfile
from math import pi
from pathlib import Path

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("draw: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
KIT_PYTHON = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

# The kit's PCell library writes preprocessed modules under fixed names in the temporary folder
# and deletes them again, so two scripts that start together race on them. Each script gets a
# folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="draw_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# GDS layers (layer, datatype)
GATPOLY, CONT, PSD, NWELL, TGO = (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # via n joins metal n and n+1; 5 is TopVia1
LABEL = {n: (number, 25) for n, (number, _) in METAL.items()}  # the text purpose that Magic reads as a net label

# The kit's PCells only run in KLayout, so the device bodies are made there and handed to
# gdstk as a GDS of their own when the layout is written.
library = None
kit = None
pcells = {}
placements = []  # (gdstk cell, PCell name, x, y, rotate, mirror)
current = None


def start(name):
    # a new library whose top cell is NAME, made the current cell
    global library, kit, current
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    kit = db.Layout()
    kit.dbu = 0.001
    pcells.clear()
    placements.clear()
    current = library.new_cell(name)
    return current


def new_cell(name):
    # another cell of the same library, made current until use() names another
    global current
    current = library.new_cell(name)
    return current


def use(cell):
    global current
    current = cell


def rect(layer, x0, y0, x1, y1):
    current.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                layer=layer[0], datatype=layer[1]))


def label(metal, text, x, y):
    current.add(gdstk.Label(text, (x, y), layer=LABEL[metal][0], texttype=LABEL[metal][1]))


def pcell(name, **params):
    # one kit PCell variant, made once and placed as often as needed
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        variant = kit.create_cell(name, "SG13_dev", params)
        if variant is None:
            sys.exit(f"draw: the kit has no PCell {name}")
        cell = kit.cell(kit.convert_cell_to_static(variant.cell_index()))
        cell.name = f"{name}_{len(pcells)}"
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y, rotate=0, mirror=False):
    placements.append((current, cell.name, x, y, rotate, mirror))


def place_cell(cell, x=0.0, y=0.0):
    # one of this library's own cells, placed in the current one
    current.add(gdstk.Reference(cell, (x, y)))


def write(path):
    # bring the device bodies over, then place them as KLayout's db.Trans(rotate, mirror) would
    with tempfile.TemporaryDirectory() as folder:
        bodies = Path(folder) / "bodies.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        kit.write(str(bodies), options)
        cells = {cell.name: cell for cell in gdstk.read_gds(str(bodies), unit=1e-6).cells}
    for cell in cells.values():
        library.add(cell)
    for owner, name, x, y, rotate, mirror in placements:
        owner.add(gdstk.Reference(cells[name], (x, y), rotation=rotate * pi / 2, x_reflection=mirror))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def via(n, x, y):
    # Pads are at least 0.4 um on Metal2 to Metal5 for their minimum area. TopVia1 takes
    # 0.1 um of Metal5 and 0.42 um of TopMetal1 around it.
    size = 0.42 if n == 5 else 0.19
    rect(VIA[n], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in (n, n + 1):
        half = size / 2 + (0.42 if metal == 6 else 0.1 if n == 5 else 0.05)
        half = max(half, 0.2 if metal > 1 else 0.15)
        rect(METAL[metal], x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for n in range(low, high):
        via(n, x, y)


def hwire(metal, x0, x1, y, width=0.3):
    rect(METAL[metal], x0, y - width / 2, x1, y + width / 2)


def vwire(metal, x, y0, y1, width=0.3):
    rect(METAL[metal], x - width / 2, y0, x + width / 2, y1)


def land(x, y, low, high):
    # two vias on one pad per metal, where a vertical wire lands on a band
    for n in range(low, high):
        for dy in (-0.205, 0.205):
            rect(VIA[n], x - 0.095, y + dy - 0.095, x + 0.095, y + dy + 0.095)
    for metal in range(low, high + 1):
        rect(METAL[metal], x - 0.2, y - 0.41, x + 0.2, y + 0.41)


def tap_strip(kind, x0, y0, length, horizontal):
    # 1 um wide, because ntap1 also draws the n-buried layer (NBL.a)
    cell = pcell(kind, w="1u", l=f"{length:g}u")
    if horizontal:
        place(cell, x0 + length, y0, rotate=1)
    else:
        place(cell, x0, y0)
    return (x0, y0, x0 + length, y0 + 1) if horizontal else (x0, y0, x0 + 1, y0 + length)


def tap_ring(x0, y0, x1, y1):
    # Metal1 and pSD close the corners, where the strips' own pSD leaves a gap
    tap_strip("ptap1", x0, y0, y1 - y0, horizontal=False)
    tap_strip("ptap1", x1 - 1, y0, y1 - y0, horizontal=False)
    for y in (y0, y1 - 1):
        tap_strip("ptap1", x0 + 1.3, y, x1 - x0 - 2.6, horizontal=True)
        rect(METAL[1], x0 + 0.08, y + 0.23, x1 - 0.08, y + 0.77)
        rect(PSD, x0 - 0.03, y - 0.03, x1 + 0.03, y + 1.03)


# The kit's MOS PCell leaves its fingers apart. A gate bar joins them on one side (the top,
# or the bottom when flipped), and Metal2 bands across the fingers strap sources and drains.
# x, y is the lower left corner of the active area.
class Mos:

    def __init__(self, kind, x, y, finger_w, l, ng, flip=False):
        self.x, self.y, self.w, self.l, self.ng, self.flip = x, y, finger_w, l, ng, flip
        self.pitch = l + 0.38
        cell = pcell(kind, w=f"{finger_w * ng:g}u", l=f"{l:g}u", ng=ng)
        if flip:
            place(cell, x, y + finger_w, rotate=0, mirror=True)
        else:
            place(cell, x, y)
        self.right = x + ng * self.pitch + 0.3
        self.top = y + finger_w
        # gate bar: poly, contact row and Metal1, just beyond the fingers' ends
        edge, sign = (y, -1) if flip else (self.top, 1)
        self.poly = sorted((edge + sign * 0.14, edge + sign * 0.64))
        self.m1 = sorted((edge + sign * 0.24, edge + sign * 0.64))
        self.bar_y = edge + sign * 0.44

    def stripe(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, f):
        return self.x + 0.34 + f * self.pitch, self.x + 0.34 + f * self.pitch + self.l

    def gates(self, first, last):
        # poly bar across the fingers, a contact each, Metal1 over it
        x0, x1 = self.gate(first)[0], self.gate(last)[1]
        rect(GATPOLY, x0, self.poly[0], x1, self.poly[1])
        centres = [sum(self.gate(f)) / 2 for f in range(first, last + 1)]
        for cx in centres:
            rect(CONT, cx - 0.08, self.bar_y - 0.08, cx + 0.08, self.bar_y + 0.08)
        rect(METAL[1], centres[0] - 0.13, self.m1[0], centres[-1] + 0.13, self.m1[1])
        return centres

    def dummy_gate(self, f, stripe):
        # gate tied to the outer stripe, so LVS drops the finger as a shorted dummy
        g0, g1 = self.gate(f)
        rect(GATPOLY, g0, self.poly[0], g1, self.poly[1])
        cx = g0 + 0.15 if stripe < f + 0.5 else g1 - 0.15
        rect(CONT, cx - 0.08, self.bar_y - 0.08, cx + 0.08, self.bar_y + 0.08)
        sx = self.stripe(stripe)
        rect(METAL[1], min(sx - 0.08, cx - 0.13), self.m1[0], max(sx + 0.08, cx + 0.13), self.m1[1])
        self.stripe_to_bar(stripe)

    def stripe_to_bar(self, k):
        sx = self.stripe(k)
        edge = self.y if self.flip else self.top
        rect(METAL[1], sx - 0.08, edge, sx + 0.08, self.m1[1] if not self.flip else self.m1[0])

    def strap(self, stripes, y0, y1, x0=None, x1=None):
        # Metal2 band from y0 to y1 above the fingers' lower end, Via1 columns on the stripes
        b0, b1 = self.y + y0, self.y + y1
        xs = [self.stripe(k) for k in stripes]
        for sx in xs:
            rect(METAL[1], sx - 0.145, b0 + 0.1, sx + 0.145, b1 - 0.1)
            y = b0 + 0.15
            while y + 0.19 <= b1 - 0.15:
                rect(VIA[1], sx - 0.095, y, sx + 0.095, y + 0.19)
                y += 0.41
        left = min(xs) - 0.3 if x0 is None else x0
        right = max(xs) + 0.3 if x1 is None else x1
        rect(METAL[2], left, b0, right, b1)
        return (b0 + b1) / 2
