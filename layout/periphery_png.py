"""Render the drawn drivers and clk_phase to doc/periphery.png."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import render  # noqa: E402

BLOCKS = ["wl_driver", "sl_driver", "wr_driver", "clk_phase"]
PNG = "doc/periphery.png"
PIXELS_PER_UM = 36
MARGIN_UM = 0.6

# Render each block at one scale and place them left to right
parts = []
for block in BLOCKS:
    gds = f"build/layout/{block}.gds"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make layout first")
    print(f"reading {gds}")
    view = render.view_of(gds)
    box = view.active_cellview().layout().top_cell().dbbox()
    box = (box.left - MARGIN_UM, box.bottom - MARGIN_UM, box.right + MARGIN_UM, box.top + MARGIN_UM)
    width = int((box[2] - box[0]) * PIXELS_PER_UM)
    height = int((box[3] - box[1]) * PIXELS_PER_UM)
    parts.append(render.pixels(view, box, width, height))
image = render.stack(parts, horizontal=True)
image.write_png(PNG)
print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes")
