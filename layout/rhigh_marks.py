# Resistor marks for Magic's GDS
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

# Add EXTBlock and nSD over every rhigh body, 0.18 um round its poly (Rhi.c, Rhi.e)
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marks = (poly + bodies).merged().interacting(bodies).sized(180)
for layer in ((111, 0), (7, 0)):
    top.shapes(layout.layer(*layer)).insert(marks)
layout.write(path)
print(f"rhigh_marks: {marks.count()} resistor marks added to {path}")
