# Picture of the drawn core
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
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# Hide markers and fill that only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (189, 63, 235) or layer.source_datatype not in (0,):
        layer.visible = False
view.zoom_fit()

view.save_image(png, 1000, 420)
print(f"picture: wrote {png}")
