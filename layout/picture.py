# Picture of the drawn core
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = sys.argv[3]
scale_um = 20.0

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

# Leave a strip below the core for the scale bar
bbox = view.active_cellview().cell.dbbox()
strip = 0.14 * bbox.height()
view.zoom_box(db.DBox(bbox.left, bbox.bottom - strip, bbox.right, bbox.top).enlarged(2.0, 2.0))

# Draw the scale bar under the lower left corner
bar = lay.Annotation()
bar.p1 = db.DPoint(bbox.left, bbox.bottom - 0.6 * strip)
bar.p2 = db.DPoint(bbox.left + scale_um, bbox.bottom - 0.6 * strip)
bar.style = lay.Annotation.StyleRuler
bar.outline = lay.Annotation.OutlineDiag
bar.fmt = f"{scale_um:g} um"
view.insert_annotation(bar)
print(f"picture: scale bar of {scale_um:g} um")

view.save_image(png, 1000, 420)
print(f"picture: wrote {png}")
