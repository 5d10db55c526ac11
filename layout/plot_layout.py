#!/usr/bin/env python3
# Layout plot

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Draw a block's GDS into a PNG with the kit's layer colours")
parser.add_argument("--gds", type=Path, required=True)
parser.add_argument("--out", type=Path, required=True)
parser.add_argument("--width", type=int, default=1100)
args = parser.parse_args()

# Load the layout with the kit's layer table
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(str(args.gds), True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Frame the top cell with a small margin and keep its aspect
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
height = round(args.width * box.height() / box.width())
view.save_image(str(args.out), args.width, height)
print(f"plot_layout: wrote {args.out} ({args.width} x {height} px, {args.out.stat().st_size // 1024} kB)")
