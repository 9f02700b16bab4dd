import sys

import klayout.db as db

# Magic writes rhigh without its EXTBlock (111/0) and nSD (7/0) marks. Both are drawn here over every
# resistor body (128/0) and the contact heads that touch it.
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
heads = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).interacting(body)
marks = (body + heads).sized(400).merged().sized(-220)
for layer in ((7, 0), (111, 0)):
    top.shapes(layout.layer(*layer)).insert(marks)
layout.write(sys.argv[2])
