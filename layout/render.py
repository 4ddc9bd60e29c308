"""Layer setup and rendering shared by the layout pictures."""

import os

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Drawn layers worth showing: wells, diffusion, taps, poly, contacts, li, metal1, via, metal2
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}


def view_of(gds, shown=SHOWN):
    """A layout view of one GDS with the kit's colours and only the given drawn layers."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()
    view.set_config("background-color", "#ffffff")
    return view


def pixels(view, box, width, height):
    """Pixels of a box in um, or of the whole cell when box is None."""
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(db.DBox(*box))
    return view.get_pixels(width, height)


def stack(parts, horizontal=False):
    """Join pixel buffers top to bottom, or left to right, on white."""
    if horizontal:
        total_w, total_h = sum(p.width() for p in parts), max(p.height() for p in parts)
    else:
        total_w, total_h = max(p.width() for p in parts), sum(p.height() for p in parts)
    image = lay.PixelBuffer(total_w, total_h)
    image.fill(0xFFFFFFFF)
    offset = 0
    for part in parts:
        for y in range(part.height()):
            for x in range(part.width()):
                if horizontal:
                    image.set_pixel(offset + x, y, part.pixel(x, y))
                else:
                    image.set_pixel(x, offset + y, part.pixel(x, y))
        offset += part.width() if horizontal else part.height()
    return image
