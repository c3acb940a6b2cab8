# Writes the small GDS cases of tests/well_junction.test into a folder
# Usage: $PYTHON_EXE tests/cases/standby/nwell_cases.py FOLDER

import os
import sys

import klayout.db as db

NWELL = (31, 0)
METAL1 = (8, 0)


def box(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def write(folder, name, build):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    build(layout, top)
    layout.write(os.path.join(folder, f"{name}.gds"))


# one NWell box of 10 x 4 um, with a Metal1 box across it that must not count
def rectangle(layout, top):
    box(layout, top, NWELL, 0, 0, 10, 4)
    box(layout, top, METAL1, -1, 1, 11, 2)


# a bar of 10 x 2 um in the top cell and a stem of 2 x 4 um from a placed cell, overlapping by 2 x 2 um
def tee(layout, top):
    box(layout, top, NWELL, 0, 2, 10, 4)
    stem = layout.create_cell("stem")
    box(layout, stem, NWELL, 0, 0, 2, 4)
    top.insert(db.DCellInstArray(stem.cell_index(), db.DTrans(4, 0)))


# two placements of one 5 x 2 um arm, one turned, abutting along 2 um
def ell(layout, top):
    arm = layout.create_cell("arm")
    box(layout, arm, NWELL, 0, 0, 5, 2)
    top.insert(db.DCellInstArray(arm.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(arm.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(2, 2))))


def other_layer(layout, top):
    box(layout, top, METAL1, 0, 0, 10, 4)


# NWell only in a cell that the top does not place
def orphan(layout, top):
    box(layout, top, METAL1, 0, 0, 10, 4)
    loose = layout.create_cell("loose")
    box(layout, loose, NWELL, 0, 0, 10, 4)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for build in (rectangle, tee, ell, other_layer, orphan):
        write(folder, build.__name__, build)
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("not a GDS stream\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tests/cases/standby/nwell_cases.py FOLDER")
    main(sys.argv[1])
