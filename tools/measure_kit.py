#!/usr/bin/env python3
# ------------------------------------------------------------------
# measure_kit.py    Template edges measured from the kit's cells
# ------------------------------------------------------------------

import os
import sys

import klayout.db as db

# Kit cells
PREFIX = "sky130_fd_sc_hd__"

LOGIC_CELLS = [
    "inv_1", "inv_2", "clkbuf_4", "clkinv_2", "buf_4",
    "nand2_1", "dfxtp_1", "dlxtp_1", "fa_1", "mux2_1",
]

# The logic cells carry no tap, so tap_edge comes from the tap cells.
# Their implants are flipped around the taps and they are left out of
# the implant values.
TAP_CELLS = ["tapvpwrvgnd_1", "tap_2"]

GROUPS = {
    "logic": LOGIC_CELLS,
    "tap":   TAP_CELLS,
    "all":   LOGIC_CELLS + TAP_CELLS,
}

# GDS layers
LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "li1":      (67, 20),
    "met1":     (68, 20),
    "hvtp":     (78, 44),
    "boundary": (81, 4),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "outline":  (236, 0),
}

# Rail half widths
RAIL_HALF_WIDTH = {
    "li1":  85,
    "met1": 240,
}

# Far enough past any cell
REACH = 100000


class MeasureError(Exception):
    pass


def default_gds():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("no GDS given and PDK_ROOT is not set")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "gds", "sky130_fd_sc_hd.gds")


def read_layout(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no GDS file at {path}")

    # KLayout prints reader warnings on stdout, where the values go.
    # They are sent to stderr while reading.
    layout = db.Layout()
    sys.stdout.flush()
    saved_stdout = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except RuntimeError as err:
        raise MeasureError(f"cannot read GDS {path} ({err})")
    finally:
        os.dup2(saved_stdout, 1)
        os.close(saved_stdout)

    # KLayout also reads other formats, which can give a layout of no cells
    if layout.cells() == 0:
        raise MeasureError(f"cannot read GDS {path} (no cells in it)")
    return layout


# ------------------------------------------------------------------
# One kit cell in nm, boundary corner at the origin
# ------------------------------------------------------------------

class KitCell:

    def __init__(self, layout, short_name):
        self.name = PREFIX + short_name
        self.cell = layout.cell(self.name)
        if self.cell is None:
            raise MeasureError(f"cell {self.name} not in the GDS")
        self.layout = layout
        self.to_nm = db.ICplxTrans(layout.dbu * 1000.0)
        self.regions = {}

        # Boundary
        boundary = self.raw_region("boundary")
        if boundary.is_empty():
            raise MeasureError(f"cell {self.name} has no boundary "
                               f"(areaid.standardc 81/4)")
        box = boundary.bbox()
        self.origin = db.Trans(-box.left, -box.bottom)
        self.width = box.width()
        self.height = box.height()

        # Outline matches boundary
        outline = self.raw_region("outline")
        if not outline.is_empty() and outline.bbox() != box:
            raise MeasureError(f"cell {self.name} outline 236/0 {outline.bbox()} "
                               f"is not its boundary {box}")

    def raw_region(self, layer):
        number, datatype = LAYERS[layer]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.to_nm)

    def region(self, layer):
        if layer not in self.regions:
            region = self.raw_region(layer)
            if region.is_empty():
                number, datatype = LAYERS[layer]
                raise MeasureError(f"cell {self.name} has no {layer} "
                                   f"({number}/{datatype})")
            self.regions[layer] = region.transformed(self.origin).merged()
        return self.regions[layer]

    def rails(self, layer):
        # Rails present in full
        half = RAIL_HALF_WIDTH[layer]
        rails = db.Region()
        rails.insert(db.Box(0, -half, self.width, half))
        rails.insert(db.Box(0, self.height - half, self.width, self.height + half))

        if not (rails - self.region(layer)).is_empty():
            raise MeasureError(f"cell {self.name} lacks the full {layer} rails")
        return rails


# ------------------------------------------------------------------
# Measures on one cell
# ------------------------------------------------------------------

class Disagreement(Exception):
    pass


# Span along each side edge
def side_spans(kit_cell, layer):
    spans = []
    for side, x in (("left", 0), ("right", kit_cell.width - 1)):
        strip = db.Region(db.Box(x, -REACH, x + 1, REACH))
        pieces = list((kit_cell.region(layer) & strip).merged().each())
        if len(pieces) != 1:
            raise MeasureError(f"cell {kit_cell.name} has {len(pieces)} {layer} "
                               f"spans along its {side} edge, not one")
        box = pieces[0].bbox()
        spans.append((box.bottom, box.top))
    return spans


# Span end shared by both sides
def side_edge(name, layer, end):
    def measure_one(kit_cell, notes):
        left, right = (span[end] for span in side_spans(kit_cell, layer))
        if left != right:
            raise Disagreement(f"{name} is {left} at the left edge and {right} "
                               f"at the right edge of {kit_cell.name}")
        return left
    return measure_one


# Lower span end of both sides
def lowest_side_edge(name, layer, end):
    def measure_one(kit_cell, notes):
        left, right = (span[end] for span in side_spans(kit_cell, layer))
        if left != right:
            notes.append(f"{name} is {left} at the left edge and {right} "
                         f"at the right edge of {kit_cell.name}")
        return min(left, right)
    return measure_one


def nwell_overhang(kit_cell, notes):
    box = kit_cell.region("nwell").bbox()
    left = -box.left
    right = box.right - kit_cell.width
    if left != right:
        raise Disagreement(f"nwell_overhang_x is {left} on the left and {right} "
                           f"on the right of {kit_cell.name}")
    return left


# Shapes off rails and edges
def inner_shapes(kit_cell, layer, notes):
    # Rails removed
    region = kit_cell.region(layer)
    if layer in RAIL_HALF_WIDTH:
        region = region - kit_cell.rails(layer)

    # Edge crossings left out
    shapes = []
    for polygon in region.each():
        box = polygon.bbox()
        if box.left <= 0 or box.right >= kit_cell.width:
            notes.append(f"{kit_cell.name} {layer} {box} reaches a side edge "
                         f"and is left out")
            continue
        shapes.append(box)
    return shapes


def edge_distance(layer):
    def measure_one(kit_cell, notes):
        shapes = inner_shapes(kit_cell, layer, notes)
        if not shapes:
            return None
        return min(min(box.left, kit_cell.width - box.right) for box in shapes)
    return measure_one


def rail_distance(layer):
    def measure_one(kit_cell, notes):
        shapes = inner_shapes(kit_cell, layer, notes)
        if not shapes:
            return None
        return min(min(box.bottom, kit_cell.height - box.top) for box in shapes)
    return measure_one


# ------------------------------------------------------------------
# Values
# ------------------------------------------------------------------

# The psdm bottom of dfxtp_1 and dlxtp_1 is pulled back at the left
# edge. The template takes the full row value found at all other edges.

# Name, cells, combine, measure
VALUES = [
    ("nwell_y0",         "all",   "same", side_edge("nwell_y0", "nwell", 0)),
    ("nwell_y1",         "all",   "same", side_edge("nwell_y1", "nwell", 1)),
    ("nwell_overhang_x", "all",   "same", nwell_overhang),
    ("hvtp_y0",          "all",   "same", side_edge("hvtp_y0", "hvtp", 0)),
    ("hvtp_y1",          "all",   "same", side_edge("hvtp_y1", "hvtp", 1)),
    ("nsdm_y0",          "logic", "same", side_edge("nsdm_y0", "nsdm", 0)),
    ("nsdm_y1",          "logic", "same", side_edge("nsdm_y1", "nsdm", 1)),
    ("psdm_y0",          "logic", "min",  lowest_side_edge("psdm_y0", "psdm", 0)),
    ("psdm_y1",          "logic", "same", side_edge("psdm_y1", "psdm", 1)),
    ("diff_edge",        "logic", "min",  edge_distance("diff")),
    ("poly_edge",        "logic", "min",  edge_distance("poly")),
    ("li1_edge",         "logic", "min",  edge_distance("li1")),
    ("met1_edge",        "logic", "min",  edge_distance("met1")),
    ("tap_edge",         "tap",   "min",  edge_distance("tap")),
    ("diff_rail",        "logic", "min",  rail_distance("diff")),
    ("poly_rail",        "logic", "min",  rail_distance("poly")),
]


# One value from all cells
def combine(name, how, per_cell):
    found = {cell: value for cell, value in per_cell.items() if value is not None}
    if not found:
        return None, [f"{name} has nothing to measure in any of its cells"]

    if how == "min":
        return min(found.values()), []

    first_cell, first_value = next(iter(found.items()))
    errors = [f"{name} is {value} in {cell} but {first_value} in {first_cell}"
              for cell, value in found.items() if value != first_value]
    return first_value, errors


def measure(layout):
    kit_cells = {name: KitCell(layout, name) for name in GROUPS["all"]}

    results = {}
    errors = []
    notes = []
    # Each value over its cells
    for name, group, how, measure_one in VALUES:
        per_cell = {}
        for short_name in GROUPS[group]:
            kit_cell = kit_cells[short_name]
            try:
                per_cell[kit_cell.name] = measure_one(kit_cell, notes)
            except Disagreement as err:
                errors.append(str(err))

        value, disagreements = combine(name, how, per_cell)
        results[name] = value
        errors.extend(disagreements)
    return results, errors, notes


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main(arguments):
    if len(arguments) > 1:
        print("usage: measure_kit.py [GDS]", file=sys.stderr)
        return 2

    # Measure
    try:
        path = arguments[0] if arguments else default_gds()
        layout = read_layout(path)
        results, errors, notes = measure(layout)
    except MeasureError as err:
        print(f"measure_kit error: {err}", file=sys.stderr)
        return 1

    # Report
    for note in sorted(set(notes)):
        print(f"measure_kit note: {note}", file=sys.stderr)

    if errors:
        for error in errors:
            print(f"measure_kit error: {error}", file=sys.stderr)
        return 1

    for name in sorted(results):
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
