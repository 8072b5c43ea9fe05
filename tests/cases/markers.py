# ----------------------------------------------------------------------------
# markers.py   planted marker faults on a built cell
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import klayout.db as db

from retrack.check.markers import report_path

TAP     = (65, 44)
DIFF    = (65, 20)
LI      = (67, 20)
MCON    = (67, 44)
M1      = (68, 20)
M2      = (69, 20)
M2_TEXT = (69, 5)
M3      = (70, 20)
M3_TEXT = (70, 5)
VIA3    = (70, 44)
M4      = (71, 20)
M4_TEXT = (71, 5)
CAPM    = (89, 44)
RING    = (240, 1)
DUMMY   = (240, 2)
SHIELD  = (240, 3)

# grid step, ring width and a clear area right of the ring, in dbu
GRID       = 5
RING_WIDTH = 410
def space(top):
    """A free 4 um square 2 um right of the cell, whatever size the cell is drawn at."""
    right = top.bbox().right + 2000
    return db.Box(right, 0, right + 4000, 4000)


def load(source):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(-1, True)
    return layout, top


def region(layout, top, layer):
    return db.Region(top.shapes(layout.layer(*layer))).merged()


def cut(layout, top, layers, box):
    for layer in layers:
        shapes = top.shapes(layout.layer(*layer))
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def ring_sides(layout, top):
    loop = next(region(layout, top, RING).each())
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    return loop.bbox(), hole


def um(point, dbu):
    return (point.x * dbu, point.y * dbu)


# ------------------------------------------------------------------ rings ---

def left_gap(layout, top):
    outer, hole = ring_sides(layout, top)
    y = (hole.bottom + hole.top) // 2 // GRID * GRID
    return db.Box(outer.left - GRID, y, hole.left + GRID, y + GRID)


def ring_tap_gap(layout, top):
    gap = left_gap(layout, top)
    cut(layout, top, [TAP], gap)
    return gap.center()


def ring_open(layout, top):
    gap = left_gap(layout, top)
    cut(layout, top, [TAP, LI, M1, RING], gap)
    return gap.center()


def ring_marker_gap(layout, top):
    gap = left_gap(layout, top)
    cut(layout, top, [RING], gap)
    return gap.center()


def ring_m1_side(layout, top):
    outer, hole = ring_sides(layout, top)
    side = db.Box(outer.left, hole.bottom, hole.left, hole.top)
    cut(layout, top, [M1], side)
    return side.center()


def ring_top_no_mcon(layout, top):
    outer, hole = ring_sides(layout, top)
    side = db.Box(outer.left, hole.top, outer.right, outer.top)
    cut(layout, top, [MCON], side)
    return side.center()


# ---------------------------------------------------------------- dummies ---

def dummy_floating(layout, top):
    # The lowest li strip that leaves the ring on the left ties the head of one dummy gate.
    outer, hole = ring_sides(layout, top)
    ties = [box for box in (shape.bbox() for shape in top.shapes(layout.layer(*LI)).each())
            if outer.left < box.left < hole.left < box.right]
    tie = min(ties, key=lambda box: box.bottom)
    left = region(layout, top, DIFF).bbox().left
    cut(layout, top, [LI], db.Box(hole.left, tie.bottom - GRID, left - 100, tie.top + GRID))
    gates = [box for box in (polygon.bbox() for polygon in region(layout, top, DUMMY).each())
             if box.center().x == tie.right]
    return min(gates, key=lambda box: abs(box.center().y - tie.center().y)).center()


def dummy_mim(layout, top, bottom_label=True, rail="b"):
    free = space(top)
    # MIM unit with its top plate labelled through via3 and m4
    plate = db.Box(free.left, free.bottom, free.left + 3000, free.bottom + 3000)
    capm = plate.enlarged(-500, -500)
    middle = capm.center()
    via3 = db.Box(middle.x - 100, middle.y - 100, middle.x + 100, middle.y + 100)
    for layer, box in ((M3, plate), (CAPM, capm), (VIA3, via3), (M4, via3.enlarged(200, 200)),
                       (DUMMY, capm)):
        top.shapes(layout.layer(*layer)).insert(box)
    top.shapes(layout.layer(*M4_TEXT)).insert(db.Text(rail, middle.x, middle.y))
    if bottom_label:
        top.shapes(layout.layer(*M3_TEXT)).insert(db.Text(rail, plate.left + 200,
                                                          plate.bottom + 200))
    return capm.center()


def dummy_mim_floating(layout, top):
    return dummy_mim(layout, top, bottom_label=False)


def dummy_mim_signal(layout, top):
    # both plates named after a signal port, which is no rail
    return dummy_mim(layout, top, rail="ga")


# ---------------------------------------------------------------- shields ---

def shield_plate(layout, top, hole=None, label=True):
    free = space(top)
    plate = db.Region(db.Box(free.left, free.bottom, free.left + 2000, free.bottom + 2000))
    if hole:
        plate -= db.Region(hole)
    top.shapes(layout.layer(*M2)).insert(plate)
    top.shapes(layout.layer(*SHIELD)).insert(plate.bbox())
    if label:
        top.shapes(layout.layer(*M2_TEXT)).insert(db.Text("b", free.left + 200,
                                                          free.bottom + 200))
    return plate.bbox().center()


def shield_unlabelled(layout, top):
    return shield_plate(layout, top, label=False)


def shield_hole(layout, top):
    free = space(top)
    hole = db.Box(free.left + 900, free.bottom + 900, free.left + 1100, free.bottom + 1100)
    shield_plate(layout, top, hole)
    return hole.center()


# ------------------------------------------------------------ empty space ---

def ring_empty(layout, top):
    free = space(top)
    loop = db.Region(free) - db.Region(free.enlarged(-410, -410))
    top.shapes(layout.layer(*RING)).insert(loop)
    return free.center()


def dummy_empty(layout, top):
    free = space(top)
    box = db.Box(free.left, free.bottom, free.left + 500, free.bottom + 2000)
    top.shapes(layout.layer(*DUMMY)).insert(box)
    return box.center()


def shield_empty(layout, top):
    free = space(top)
    top.shapes(layout.layer(*SHIELD)).insert(free)
    return free.center()


def cut_ring(layout, top, box_um):
    """Removes a guard ring whole, every layer and label in its band, given its outer box."""
    outer = db.DBox(*box_um).to_itype(layout.dbu)
    band = db.Region(outer) - db.Region(outer.enlarged(-RING_WIDTH, -RING_WIDTH))
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        kept = db.Region(shapes) - band
        labels = db.Texts(shapes).not_interacting(band)
        shapes.clear()
        shapes.insert(kept)
        shapes.insert(labels)
    return outer.center()


# ------------------------------------------------------------------ files ---

def no_markers(layout, top):
    for layer in (RING, DUMMY, SHIELD):
        top.shapes(layout.layer(*layer)).clear()


def two_tops(layout, top):
    layout.create_cell("stray").shapes(layout.layer(*M1)).insert(db.Box(0, 0, 1000, 1000))


CASES = {
    "ring_tap_gap":       ring_tap_gap,
    "ring_open":          ring_open,
    "ring_marker_gap":    ring_marker_gap,
    "ring_m1_side":       ring_m1_side,
    "ring_top_no_mcon":   ring_top_no_mcon,
    "dummy_floating":     dummy_floating,
    "dummy_mim":          dummy_mim,
    "dummy_mim_floating": dummy_mim_floating,
    "dummy_mim_signal":   dummy_mim_signal,
    "shield_plate":       shield_plate,
    "shield_hole":        shield_hole,
    "shield_unlabelled":  shield_unlabelled,
    "ring_empty":         ring_empty,
    "dummy_empty":        dummy_empty,
    "shield_empty":       shield_empty,
    "no_markers":         no_markers,
    "two_tops":           two_tops,
}


def copy_report(source, path, change=None):
    """Copies the placement report of the GDS source to that of path, changed by change."""
    report = json.loads(report_path(source).read_text())
    if change:
        change(report)
    target = report_path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(report, indent=2))
    return target


def markers(layout, top):
    return {layer: region(layout, top, layer) for layer in (RING, DUMMY, SHIELD)}


def planted_as_asked(before, after, dbu):
    """Change that adds the planted markers to what the report asks for.

    A case that plants a marker is about the judgement of that marker, so the copied
    report asks for it, and the comparison with the report passes.
    """
    def box(polygon):
        bbox = polygon.bbox()
        return [bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu]

    added = {layer: list((after[layer] - before[layer]).merged().each()) for layer in after}

    def change(report):
        asked = report["asked"]
        asked["rings"] += [{"kind": "ptap", "box_um": box(loop)} for loop in added[RING]]
        asked["dummies"] += len(added[DUMMY])
        asked["shields"] += [{"layer": "m2", "box_um": box(plate)} for plate in added[SHIELD]]
    return change


def make(name, source, folder):
    """Writes the case as folder/gds/NAME.gds with its report in folder/reports and
    returns its path and the place of its fault in um."""
    path = Path(folder) / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    if name == "missing":
        return path, None
    if name == "garbage":
        path.write_text("not a GDS file\n")
        return path, None
    if name == "no_top_cell":
        db.Layout().write(str(path))
        return path, None

    layout, top = load(source)
    before = markers(layout, top)
    point = CASES[name](layout, top)
    layout.write(str(path))
    copy_report(source, path, planted_as_asked(before, markers(layout, top), layout.dbu))
    return path, um(point, layout.dbu) if point else None
