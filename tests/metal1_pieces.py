# Prints every Metal1 (8/0) box of a cell in um, each named by the connected piece it belongs to,
# as PIECE X0 Y0 X1 Y1 for zeox::read_metal. Without labels, a piece stands for a net.
# Usage: klayout -b -r tests/metal1_pieces.py -rd gds=FILE -rd cell=NAME

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    raise RuntimeError(f"{gds}: no cell {cell}")
metal1 = layout.find_layer(8, 0)
if metal1 is None:
    raise RuntimeError(f"{gds}: no Metal1 (8/0)")

boxes = [shape.box for shape in top.shapes(metal1).each() if shape.is_box()]
others = [shape for shape in top.shapes(metal1).each() if not shape.is_box()]
if others or not boxes:
    raise RuntimeError(f"{gds}: {len(boxes)} Metal1 boxes and {len(others)} other shapes")

pieces = list(db.Region(boxes).merged().each())
unit = layout.dbu
for box in boxes:
    owners = [index for index, piece in enumerate(pieces) if db.Region(piece).interacting(db.Region(box)).count()]
    if len(owners) != 1:
        raise RuntimeError(f"{gds}: the box {box} lies in {len(owners)} pieces")
    print(f"piece{owners[0]} {box.left * unit:.3f} {box.bottom * unit:.3f} {box.right * unit:.3f} {box.top * unit:.3f}")
