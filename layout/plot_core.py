#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_core.py  renders the drawn sensing core to doc/sense_core.png
# ------------------------------------------------------------------------------
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT   = pathlib.Path(__file__).resolve().parents[1]
GDS    = ROOT / "build/gds/sense_core.gds"
PNG    = ROOT / "doc/sense_core.png"
COLORS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers only, so that the PCells' text and marker layers stay out
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0),
         (30, 0), (31, 0)}

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(COLORS)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(str(PNG), 1000, 1060, 0, 0, 0, db.DBox(), False)
print(f"{PNG} {PNG.stat().st_size // 1024} kB")
