# Picture of a drawn cell
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = sys.argv[3]

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# Hide markers and fill that only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (189, 63, 235) or layer.source_datatype not in (0,):
        layer.visible = False

# Leave a strip below the cell for the scale bar
bbox = view.active_cellview().cell.dbbox()
strip = 0.14 * max(bbox.height(), 0.4 * bbox.width())
margin = 0.03 * max(bbox.width(), bbox.height())
frame = db.DBox(bbox.left, bbox.bottom - strip, bbox.right, bbox.top).enlarged(margin, margin)
view.zoom_box(frame)

# Pick a round scale bar near a fifth of the width
scale_um = 1.0
for step in (1, 2, 5, 10, 20, 50, 100):
    if step <= bbox.width() / 4:
        scale_um = float(step)

# Draw the scale bar under the lower left corner
bar = lay.Annotation()
bar.p1 = db.DPoint(bbox.left, bbox.bottom - 0.6 * strip)
bar.p2 = db.DPoint(bbox.left + scale_um, bbox.bottom - 0.6 * strip)
bar.style = lay.Annotation.StyleRuler
bar.outline = lay.Annotation.OutlineDiag
bar.fmt = f"{scale_um:g} um"
view.insert_annotation(bar)
print(f"picture: scale bar of {scale_um:g} um")

width = 1000
height = int(min(1000, max(300, width * frame.height() / frame.width())))
view.save_image(png, width, height)
print(f"picture: wrote {png}")
