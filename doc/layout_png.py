#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py    picture of the divider layout for the datasheet
# ------------------------------------------------------------------------------
"""Draws a GDS with KLayout's LayoutView in batch and writes a small PNG.

Usage: $PYTHON_EXE doc/layout_png.py [GDS [PNG]]
"""

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/quaddiv.gds"
PNG = "doc/quaddiv_layout.png"
TOP = "quaddiv"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")

WIDTH = 900
HEIGHT = 700
# The picture is kept small for the repository; a larger one would exceed
# about 150 kB with the kit's stipples.
SIZE_LIMIT = 150_000


def scale_length(span):
    """A round ruler length (1, 2 or 5 times a power of ten) near a quarter of span."""
    target = span / 4
    power = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def ruler(p1, p2, text, style):
    note = lay.Annotation()
    note.p1, note.p2 = p1, p2
    note.fmt = text
    note.style = style
    note.outline = lay.Annotation.OutlineDiag
    note.main_position = lay.Annotation.PositionCenter
    return note


def main(arguments):
    gds = arguments[0] if arguments else GDS
    png = arguments[1] if len(arguments) > 1 else PNG
    if not os.path.isfile(gds):
        print(f"layout_png: {gds} is missing", file=sys.stderr)
        return 1
    if not os.path.isfile(LAYER_PROPERTIES):
        print(f"layout_png: {LAYER_PROPERTIES} is missing", file=sys.stderr)
        return 1

    # view setup
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    names = [cell.name for cell in layout.top_cells()]
    if not names:
        print(f"layout_png: {gds} holds no cell", file=sys.stderr)
        return 1
    top = TOP if TOP in names else names[0]
    view.cellview(index).cell_name = top
    view.load_layer_props(LAYER_PROPERTIES)
    view.remove_unused_layers()
    view.max_hier()

    # title and scale bar
    box = layout.cell(top).dbbox()
    if box.empty():
        print(f"layout_png: cell {top} of {gds} is empty", file=sys.stderr)
        return 1
    span = max(box.width(), box.height())
    gap = 0.08 * span
    length = scale_length(box.width())
    title = f"{top}, {box.width():.2f} x {box.height():.2f} um, scale bar {length:g} um"
    view.insert_annotation(ruler(db.DPoint(box.left, box.top + gap),
                                 db.DPoint(box.right, box.top + gap), title,
                                 lay.Annotation.StyleLine))
    view.insert_annotation(ruler(db.DPoint(box.left, box.bottom - gap),
                                 db.DPoint(box.left + length, box.bottom - gap),
                                 f"{length:g} um", lay.Annotation.StyleRuler))

    frame = db.DBox(box.left, box.bottom - 2 * gap, box.right, box.top + 2 * gap)
    view.zoom_box(frame.enlarged(0.05 * span, 0.05 * span))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image_with_options(png, WIDTH, HEIGHT, 1, 1, 0, db.DBox(), False)

    size = os.path.getsize(png)
    print(f"layout_png: {png}, {size // 1000} kB, cell {top}")
    if size > SIZE_LIMIT:
        print(f"layout_png: {png} is over {SIZE_LIMIT // 1000} kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
