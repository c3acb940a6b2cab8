# Area and perimeter of the merged NWell under a top cell of a GDS
# Usage: $PYTHON_EXE block/nwell.py GDS TOP

import os
import sys

import klayout.db as db

NWELL = (31, 0)


def fail(message):
    sys.exit(f"nwell.py: {message}")


def main(gds, top_name):
    if not os.path.isfile(gds):
        fail(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")

    top = layout.cell(top_name)
    if top is None:
        names = sorted(cell.name for cell in layout.top_cells())
        fail(f"{gds} has no cell {top_name}; its top cells are {', '.join(names) or 'none'}")

    layer = layout.find_layer(*NWELL)
    if layer is None:
        fail(f"{gds} has no NWell layer ({NWELL[0]}/{NWELL[1]})")

    # flat and merged, so abutting or overlapping cells count their shared edges once
    region = db.Region(top.begin_shapes_rec(layer))
    region.merge()
    if region.is_empty():
        fail(f"{gds}: {top_name} holds no NWell ({NWELL[0]}/{NWELL[1]})")

    unit = layout.dbu
    area = region.area() * unit * unit
    perimeter = region.perimeter() * unit
    print(f"nwell area_um2 {area:.6f} perimeter_um {perimeter:.3f} polygons {region.count()}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: block/nwell.py GDS TOP")
    main(*sys.argv[1:])
