"""Render build/layout/ml_row.gds to doc/ml_row.png."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/ml_row.gds"
PNG = "doc/ml_row.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Drawn layers worth showing: wells, diffusion, taps, poly, contacts, li, metal1, via, metal2
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing; run make layout first")

# Load the row with the kit's layer colours
print(f"reading {GDS}")
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

# Hide the marker and text layers
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

# Stack the whole row over a close view of its sense end
view.set_config("background-color", "#ffffff")
width = 1600
view.zoom_fit()
row = view.get_pixels(width, 110)
view.zoom_box(db.DBox(54.0, -0.5, 81.9, 6.0))
end = view.get_pixels(width, 380)
image = lay.PixelBuffer(width, row.height() + end.height())
for offset, part in ((0, row), (row.height(), end)):
    for y in range(part.height()):
        for x in range(width):
            image.set_pixel(x, offset + y, part.pixel(x, y))
image.write_png(PNG)
print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes")
