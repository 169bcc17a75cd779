#!/usr/bin/env python3
# ------------------------------------------------------------------
# measure_kit.py    Template edges and npc side profiles of kit cells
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
    "npc":      (95, 20),
    "outline":  (236, 0),
}

# Rail half widths
RAIL_HALF_WIDTH = {
    "li1":  85,
    "met1": 240,
}

# Far enough past any cell
REACH = 100000

# npc.2 spacing, the reach of a neighbour's npc into a cell
NPC_SIDE_REACH = 270

# Cells of one unithd row
ROW_HEIGHT = 2720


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

    def placed_region(self, layer):
        return self.raw_region(layer).transformed(self.origin).merged()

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

    results["npc_side_y0"], results["npc_side_y1"] = npc_band(layout, notes)
    return results, errors, notes


# ------------------------------------------------------------------
# npc at the cell sides
# ------------------------------------------------------------------

def boundary_height(layout, cell):
    index = layout.find_layer(*LAYERS["boundary"])
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index)).transformed(db.ICplxTrans(layout.dbu * 1000.0))
    if region.is_empty():
        return None
    return region.bbox().height()


def row_cells(layout, notes):
    kit_cells = []
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        if not cell.name.startswith(PREFIX):
            continue

        # Cells of two rows, whose outline marks one row, are left out before the
        # outline is checked.
        height = boundary_height(layout, cell)
        if height is not None and height != ROW_HEIGHT:
            notes.append(f"{cell.name} is {height} nm high and is left out of the npc profiles")
            continue
        kit_cells.append(KitCell(layout, cell.name[len(PREFIX):]))
    if not kit_cells:
        raise MeasureError(f"no {PREFIX} cell of one row in the GDS")
    return kit_cells


# npc within reach of a side, x counted in from the side
def side_profile(kit_cell, side):
    npc = kit_cell.placed_region("npc")
    if side == "left":
        strip = db.Box(-REACH, -REACH, NPC_SIDE_REACH, REACH)
        inward = db.Trans()
    else:
        strip = db.Box(kit_cell.width - NPC_SIDE_REACH, -REACH, kit_cell.width + REACH, REACH)
        inward = db.Trans(db.Trans.M90, db.Vector(kit_cell.width, 0))
    return (npc & db.Region(strip)).transformed(inward).merged()


# Spans along the side itself
def reach_spans(profile):
    edge = db.Region(db.Box(0, -REACH, 1, REACH))
    return tuple(sorted((polygon.bbox().bottom, polygon.bbox().top)
                        for polygon in (profile & edge).merged().each()))


def polygon_text(polygon):
    if polygon.holes() > 0:
        raise MeasureError(f"npc {polygon} near a side has a hole")
    return "(" + ";".join(f"{point.x},{point.y}" for point in polygon.each_point_hull()) + ")"


def npc_profiles(layout, notes):
    profiles = {}
    for kit_cell in row_cells(layout, notes):
        for side in ("left", "right"):
            profile = side_profile(kit_cell, side)
            if profile.is_empty():
                continue
            shape = tuple(sorted(polygon_text(polygon) for polygon in profile.each()))
            entry = profiles.setdefault(shape, {"reach": reach_spans(profile), "sides": []})
            entry["sides"].append((kit_cell, side))
    if not profiles:
        raise MeasureError(f"no kit cell carries npc within {NPC_SIDE_REACH} nm of a side")
    return profiles


def band_counts(profiles):
    counts = {}
    for entry in profiles.values():
        counts[entry["reach"]] = counts.get(entry["reach"], 0) + len(entry["sides"])
    return counts


# Reach of the most sides, which must be one span and no tie
def most_used_band(counts):
    if not counts:
        raise MeasureError("no npc reach to choose a band from")
    ranked = sorted(counts.items(), key=lambda item: -item[1])
    reach, sides = ranked[0]
    tied = [other for other, number in ranked[1:] if number == sides]
    if tied:
        raise MeasureError(f"npc reaches {spans_text(reach)} and {spans_text(tied[0])} "
                           f"on {sides} sides each, and neither is the band")
    if len(reach) != 1:
        raise MeasureError(f"the most used npc reach {spans_text(reach)} is not one span")
    return reach[0], sides


# Kit cell shown for a profile
# lpflow cells are taken only for a profile that no other cell draws, and then the
# narrowest cell, so that the abutment check places small common cells.
def representative(sides):
    def rank(entry):
        kit_cell, side = entry
        return (kit_cell.name.startswith(PREFIX + "lpflow_"), kit_cell.width, kit_cell.name, side)
    return min(sides, key=rank)


def spans_text(reach):
    if not reach:
        return "-"
    return ",".join(f"{bottom}..{top}" for bottom, top in reach)


def npc_band(layout, notes):
    profiles = npc_profiles(layout, notes)
    (bottom, top), sides = most_used_band(band_counts(profiles))
    total = sum(len(entry["sides"]) for entry in profiles.values())
    notes.append(f"npc reaches a side over {bottom} to {top} on {sides} of the {total} "
                 f"sides that carry npc")
    return bottom, top


def report_profiles(layout):
    notes = []
    profiles = npc_profiles(layout, notes)
    (bottom, top), band_sides = most_used_band(band_counts(profiles))
    total = sum(len(entry["sides"]) for entry in profiles.values())

    lines = [f"sides {total}",
             f"band {bottom} {top} on {band_sides} sides",
             f"{'profile':<8} {'sides':>5}  {'reach':<22} {'cell':<40} {'side':<6} shape"]
    ranked = sorted(profiles.items(), key=lambda item: (-len(item[1]["sides"]), item[0]))
    cells = []
    for number, (shape, entry) in enumerate(ranked, 1):
        kit_cell, side = representative(entry["sides"])
        lines.append(f"{number:<8} {len(entry['sides']):>5}  {spans_text(entry['reach']):<22} "
                     f"{kit_cell.name:<40} {side:<6} {' '.join(shape)}")
        if kit_cell.name not in cells:
            cells.append(kit_cell.name)
    lines.append("abuts " + " ".join(sorted(cells)))
    return lines, notes


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main(arguments):
    profiles = arguments[:1] == ["--profiles"]
    if profiles:
        arguments = arguments[1:]
    if len(arguments) > 1 or any(argument.startswith("-") for argument in arguments):
        print("usage: measure_kit.py [--profiles] [GDS]", file=sys.stderr)
        return 2

    # Measure
    try:
        path = arguments[0] if arguments else default_gds()
        layout = read_layout(path)
        if profiles:
            lines, notes = report_profiles(layout)
        else:
            results, errors, notes = measure(layout)
    except MeasureError as err:
        print(f"measure_kit error: {err}", file=sys.stderr)
        return 1

    # npc profiles at the sides
    if profiles:
        for note in sorted(set(notes)):
            print(f"measure_kit note: {note}", file=sys.stderr)
        for line in lines:
            print(line)
        return 0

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
