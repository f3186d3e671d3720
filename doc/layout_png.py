#!/usr/bin/env python3
# Render a GDS to a small PNG with the kit's layer colours
# Run: python3 doc/layout_png.py [--gds build/gds/pga_core.gds] [--out doc/pga_core_layout.png]

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS to a PNG")
parser.add_argument("--gds", default="build/gds/pga_core.gds")
parser.add_argument("--out", default="doc/pga_core_layout.png")
parser.add_argument("--size", type=int, default=900, help="the longer side in pixels")
parser.add_argument("--window", help="x0,y0,x1,y1 in um: draw only this part")
args = parser.parse_args()

gds = Path(args.gds)
if not gds.is_file():
    sys.exit(f"layout_png: no {gds}; run 'make layout' first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds), True)
if not os.environ.get("PDK_ROOT"):
    sys.exit("layout_png: PDK_ROOT is not set; the kit's layer colours come from it")
layer_file = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not layer_file.is_file():
    sys.exit(f"layout_png: no {layer_file}")
view.load_layer_props(str(layer_file))
view.max_hier()
if args.window:
    view.zoom_box(db.DBox(*map(float, args.window.split(","))))
else:
    view.zoom_fit()
# keep the drawing's aspect, so that a long thin block stays readable
top = view.active_cellview().cell
bbox = top.dbbox()
box = db.DBox(*map(float, args.window.split(","))) if args.window else bbox
aspect = box.height() / box.width()
width, height = (args.size, max(120, round(args.size * aspect))) if aspect <= 1 else (max(120, round(args.size / aspect)), args.size)
out = Path(args.out)
out.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(out), width, height)
print(f"layout_png: read {gds} (cell {top.name}, {bbox.width():.1f} x {bbox.height():.1f} um), "
      f"wrote {out} ({out.stat().st_size // 1024} kB)")
