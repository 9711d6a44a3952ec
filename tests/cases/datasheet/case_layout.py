# Stand-in layout of case_xor2

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case_xor2")

# Draw one box a layer
boxes = {
    (64, 20): (-0.19, 1.305, 3.87, 2.91),
    (65, 20): (0.3, 0.3, 3.3, 0.9),
    (66, 20): (1.0, 0.2, 1.15, 2.5),
    (67, 20): (0.4, 0.4, 0.6, 2.3),
    (67, 44): (0.42, 2.55, 0.59, 2.72),
    (68, 20): (0.0, 2.48, 3.68, 2.96),
}
for (layer, datatype), (left, bottom, right, top) in boxes.items():
    index = layout.layer(layer, datatype)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))

# Label the pins
labels = {"A": (67, 5, 0.5, 1.0), "B": (67, 5, 2.0, 1.0), "Y": (67, 5, 3.0, 1.5), "VPWR": (68, 5, 1.8, 2.72)}
for name, (layer, datatype, x, y) in labels.items():
    cell.shapes(layout.layer(layer, datatype)).insert(db.DText(name, x, y))

layout.write(sys.argv[1])
