# Tap-flanked array for zeox LVS, its GDS and its reference netlist from one placement

import argparse
import os
import re
import sys

import klayout.db as db

GDS_DIR = "build/gds"
CDL_DIR = "cells"
BOUNDARY = (189, 4)
LABELS = ((8, 25), (10, 25))     # Metal1 and Metal2 pin labels
RAILS = ("VDD", "VSS")


def fail(message):
    sys.stderr.write("array: %s\n" % message)
    sys.exit(1)


def placement(tap, cells):
    """[(row, index, cell)] for both rows, left to right."""
    rows = []
    for row, order in enumerate((cells, list(reversed(cells)))):
        names = [tap]
        for cell in order:
            names += [cell, tap]
        rows += [(row, index, name) for index, name in enumerate(names)]
    return rows


def boundary(layout, cell_name):
    cell = layout.cell(cell_name)
    box = cell.bbox_per_layer(layout.layer(*BOUNDARY))
    if box.empty():
        fail("%s has no prBoundary (%d/%d)" % (cell_name, *BOUNDARY))
    return box


def instance_name(row, index):
    return "r%d_%d" % (row, index)


# The cells' own pin labels give like nets the same name in every cell, so the comparer
# could not tell the places apart; the deck reads these top-cell labels instead.
def add_labels(layout, top, name, instance, trans):
    cell = layout.cell(name)
    for layer_number, datatype in LABELS:
        layer = layout.layer(layer_number, datatype)
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text.string not in RAILS:
                text = shape.text.transformed(trans)
                text.string = "%s_%s" % (instance, shape.text.string)
                top.shapes(layer).insert(text)


def write_gds(path, places, gds_files):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    for name in sorted({name for _, _, name in places}):
        source = gds_files.get(name, os.path.join(GDS_DIR, name + ".gds"))
        if not os.path.isfile(source):
            fail("no GDS for %s at %s" % (name, source))
        part = db.Layout()
        part.read(source)
        if part.cell(name) is None:
            fail("%s holds no cell %s" % (source, name))
        if abs(part.dbu - layout.dbu) > 1e-9:
            fail("%s has a database unit of %g um, not %g" % (source, part.dbu, layout.dbu))
        target = layout.create_cell(name)
        target.copy_tree(part.cell(name))
    height = boundary(layout, places[0][2]).height()
    x = {0: 0, 1: 0}
    for row, index, name in places:
        box = boundary(layout, name)
        if box.height() != height:
            fail("%s is %d high, the row %d" % (name, box.height(), height))
        if row == 0:
            trans = db.Trans(0, False, x[row] - box.left, -box.bottom)
        else:
            # mirrored about the x axis, its VDD rail on row 0's
            trans = db.Trans(db.Trans.M0, x[row] - box.left, 2 * height + box.bottom)
        top.insert(db.CellInstArray(layout.cell(name).cell_index(), trans))
        add_labels(layout, top, name, instance_name(row, index), trans)
        x[row] += box.width()
    if x[0] != x[1]:
        fail("the two rows differ in width: %d and %d" % (x[0], x[1]))
    layout.write(path)


def read_cdl(path, name):
    if not os.path.isfile(path):
        fail("no CDL for %s at %s" % (name, path))
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.SUBCKT\s+%s\s+([^\n]*)$" % re.escape(name), text, re.M | re.I)
    if not match:
        fail("%s has no .SUBCKT %s line" % (path, name))
    ports = match.group(1).split()
    for rail in RAILS:
        if rail not in ports:
            fail("%s: %s has no port %s" % (path, name, rail))
    return text, ports


def write_netlist(path, places, cdl_files):
    used = sorted({name for _, _, name in places})
    cdl = {}
    lines = ["* array: the tap-flanked array's reference, written by lvs/array.py from its placement"]
    for name in used:
        text, ports = read_cdl(cdl_files.get(name, os.path.join(CDL_DIR, name + ".cdl")), name)
        cdl[name] = ports
        lines += [text.rstrip("\n"), ""]
    lines.append(".SUBCKT array VDD VSS")
    for row, index, name in places:
        instance = instance_name(row, index)
        nets = [port if port in RAILS else "%s_%s" % (instance, port) for port in cdl[name]]
        lines.append("X%s %s %s" % (instance, " ".join(nets), name))
    lines += [".ENDS", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def replacements(option, items):
    files = {}
    for item in items:
        name, sep, path = item.partition("=")
        if not sep or not name or not path:
            fail("%s wants CELL=FILE, not %s" % (option, item))
        files[name] = path
    return files


def main():
    parser = argparse.ArgumentParser(description="the tap-flanked array for zeox LVS")
    parser.add_argument("--netlist-only", action="store_true")
    parser.add_argument("--cdl", action="append", default=[], metavar="CELL=FILE")
    parser.add_argument("--gds", action="append", default=[], metavar="CELL=FILE")
    parser.add_argument("out_dir")
    parser.add_argument("tap")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()

    cdl_files = replacements("--cdl", args.cdl)
    gds_files = replacements("--gds", args.gds)

    places = placement(args.tap, args.cells)
    os.makedirs(args.out_dir, exist_ok=True)
    if not args.netlist_only:
        write_gds(os.path.join(args.out_dir, "array.gds"), places, gds_files)
    write_netlist(os.path.join(args.out_dir, "array.spice"), places, cdl_files)


if __name__ == "__main__":
    main()
