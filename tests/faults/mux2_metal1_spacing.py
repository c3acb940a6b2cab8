# Deliberate test bug: moves the right end of one Metal1 wire of the built hv_mux2_1 GDS 0.13 um
# right, so that the wire comes 0.10 um from a Metal1 shape of another net (M1.b asks for 0.18 um).
#
# The wire is y's bar on track 3 (x = 3.71 to 6.93 um), and the shape is X's contact strip at the
# right edge, which starts at x = 7.16 um. The bar keeps its joints to y's strips and every
# contact cut stays covered as before, so M1.b is the one rule it breaks. The plan cannot draw this
# fault itself: its wires lie on whole or half tracks and end at column places, which put a wire
# 0.18 um or more from another net or onto it (tests/mux2_spacing.test mux2-wire-reach). So the
# fault's build moves the bar in the GDS that `make gds` wrote, as the leakage faults edit the
# built Liberty. Run from the project's root: klayout -b -r tests/faults/mux2_metal1_spacing.py

import klayout.db as db

path = "build/gds/hv_mux2_1.gds"
layout = db.Layout()
layout.read(path)
top = layout.cell("hv_mux2_1")
metal1 = layout.find_layer(8, 0)

wanted = db.Box(3710, 1140, 6930, 1380)
bars = [shape for shape in top.shapes(metal1).each() if shape.is_box() and shape.box == wanted]
if len(bars) != 1:
    raise RuntimeError(f"{path}: {len(bars)} Metal1 boxes at {wanted}, where the fault moves one")

bars[0].box = db.Box(wanted.left, wanted.bottom, wanted.right + 130, wanted.top)
layout.write(path)
print(f"mux2_metal1_spacing: moved the right end of the Metal1 bar at {wanted} of {path} 0.13 um right")
