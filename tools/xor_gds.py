#!/usr/bin/env python3
# ------------------------------------------------------------------
# xor_gds.py    Layer XOR of one cell in two GDS files
# ------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

# Exit codes
CLEAN = 0
DIFFERENT = 1
BROKEN = 2


def fail(message):
    print(f"xor_gds: {message}", file=sys.stderr)
    sys.exit(BROKEN)


def layer_pair(text):
    parts = text.split("/")
    if len(parts) != 2 or not all(part.isdigit() for part in parts):
        raise argparse.ArgumentTypeError(f"'{text}' is not a layer/datatype pair such as 65/20")
    return int(parts[0]), int(parts[1])


def open_cell(path, name):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        fail(f"{path}: not a readable layout ({err})")
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells()))
        fail(f"{path}: no cell named {name} (top cells: {names or 'none'})")
    return layout, cell


def merged(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def main():
    parser = argparse.ArgumentParser(description="XOR one cell of two GDS files on the given layers.")
    parser.add_argument("first", help="first GDS file")
    parser.add_argument("second", help="second GDS file")
    parser.add_argument("cell", help="cell name, the same in both files")
    parser.add_argument("layers", nargs="+", type=layer_pair, help="layer/datatype pairs such as 65/20")
    args = parser.parse_args()

    # Both layouts
    first, first_cell = open_cell(args.first, args.cell)
    second, second_cell = open_cell(args.second, args.cell)
    if abs(first.dbu - second.dbu) > 1e-12:
        fail(f"database units differ ({first.dbu} and {second.dbu} um)")
    square = first.dbu * first.dbu

    # Per layer areas in square micrometres
    print(f"{'layer':<8} {'first':>12} {'second':>12} {'xor':>12}")
    differing = []
    empty = []
    for layer, datatype in args.layers:
        a = merged(first, first_cell, layer, datatype)
        b = merged(second, second_cell, layer, datatype)
        xor = a ^ b
        name = f"{layer}/{datatype}"
        print(f"{name:<8} {a.area() * square:>12.6f} {b.area() * square:>12.6f} {xor.area() * square:>12.6f}")
        if a.is_empty() and b.is_empty():
            empty.append(name)
        elif not xor.is_empty():
            differing.append(name)

    # A layer empty on both sides compares nothing, so it is an error rather than a pass.
    if empty:
        fail(f"layers empty in both files: {', '.join(empty)}")
    if differing:
        print(f"differences on {', '.join(differing)}")
        return DIFFERENT
    print("no differences")
    return CLEAN


if __name__ == "__main__":
    sys.exit(main())
