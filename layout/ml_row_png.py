"""Render build/layout/ml_row.gds to doc/ml_row.png."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import render  # noqa: E402

GDS = "build/layout/ml_row.gds"
PNG = "doc/ml_row.png"

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing; run make layout first")

# Stack the whole row over a close view of its sense end
print(f"reading {GDS}")
view = render.view_of(GDS)
width = 1600
row = render.pixels(view, None, width, 110)
end = render.pixels(view, (54.0, -0.5, 81.9, 6.0), width, 380)
render.stack([row, end]).write_png(PNG)
print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes")
