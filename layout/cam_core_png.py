"""Render the drawn core to doc/cam_core.png."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import render  # noqa: E402

GDS = "build/layout/cam_core.gds"
PNG = "doc/cam_core.png"
PIXELS_PER_UM = 6
MARGIN_UM = 1.0

# Wells, diffusion, poly and the four metals that the core uses
SHOWN = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20)}

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing; run make layout first")
print(f"reading {GDS}")
view = render.view_of(GDS, SHOWN)
box = view.active_cellview().layout().top_cell().dbbox()
box = (box.left - MARGIN_UM, box.bottom - MARGIN_UM, box.right + MARGIN_UM, box.top + MARGIN_UM)
width = int((box[2] - box[0]) * PIXELS_PER_UM)
height = int((box[3] - box[1]) * PIXELS_PER_UM)
render.pixels(view, box, width, height).write_png(PNG)
print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes")
