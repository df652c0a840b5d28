# Estimates the wires between the drawn cells for cells/blotrig.spice from the port labels of the
# built GDS, with the cells side by side in signal-flow order (tools/interconnect.py does the sums).
#   klayout -zz -r layout/ports.py -rd gds=build/layout  (make interconnect)
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import interconnect  # noqa: E402

ORDER = ["bias", "comparator", "oneshot", "driver"]
SPACING = 10.0

folder = gds  # noqa: F821 (set by -rd)
labels = {}
left = 0.0
for cell in ORDER:
    layout = pya.Layout()
    layout.read(os.path.join(folder, f"{cell}.gds"))
    top = layout.top_cell()
    box = top.dbbox()
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each(pya.Shapes.STexts):
            key = (cell, shape.text.string)
            if key not in labels:
                point = shape.text.trans.disp.to_dtype(layout.dbu)
                labels[key] = (left + point.x - box.left, point.y - box.bottom)
    left += box.width() + SPACING

try:
    rows = interconnect.estimate(labels)
except ValueError as error:
    print(f"ports.py: {error} in {folder}", file=sys.stderr)
    sys.exit(1)
print("| net | cells | length | estimate |")
print("|---|---|---|---|")
for net, cells, length, farads in rows:
    print(f"| {net} | {cells} | {length:.0f} um | {farads:.0f} fF |")
