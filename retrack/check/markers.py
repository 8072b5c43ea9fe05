# ----------------------------------------------------------------------------
# markers.py   ring, dummy and shield marker check
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import klayout.db as db

from ..tech.sky130 import LAYERS

METALS = ["li", "m1", "m2", "m3", "m4"]

# conductors and the cuts between them
CONDUCTORS = ["poly", "sd", "tap", "li", "m1", "m2", "m3", "m4", "capm"]
JOINS = [
    ("licon",  ["poly", "sd", "tap", "li"]),
    ("mcon",   ["li", "m1"]),
    ("via",    ["m1", "m2"]),
    ("via2",   ["m2", "m3"]),
    ("via3m",  ["m3", "m4"]),
    ("via3c",  ["capm", "m4"]),
]

# closing that finds the gap in an open ring marker
CLOSING_UM = 0.5

# layer that the shield markers are judged on
SHIELD_LAYER = "m2"


class Cell:
    """Flattened top cell with its merged layers and nets."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.shapes = {}
        for name in ("diff", "tap", "poly", "licon", "li", "mcon", "m1", "m2", "m3", "m4", "capm",
                     "marker.ring", "marker.dummy", "marker.shield"):
            index = layout.layer(*LAYERS[name])
            self.shapes[name] = db.Region(top.begin_shapes_rec(index)).merged()

        l2n = self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for name in ("poly", "diff", "tap", "licon", "li", "mcon", "m1", "via", "m2", "via2",
                     "m3", "via3", "m4", "capm"):
            layers[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)

        # Source and drain are the diffusion outside the gates. A via3 over capm lands on
        # the top plate, so it is kept apart from the m3 under it (the bottom plate).
        layers["sd"] = layers["diff"] - layers["poly"]
        layers["via3m"] = layers["via3"].not_interacting(layers["capm"])
        layers["via3c"] = layers["via3"].interacting(layers["capm"])
        for name in ("sd", "via3m", "via3c"):
            l2n.register(layers[name], name)

        for name in CONDUCTORS:
            l2n.connect(layers[name])
        for cut, sides in JOINS:
            l2n.connect(layers[cut])
            for side in sides:
                l2n.connect(layers[cut], layers[side])

        # labels name their net
        for metal in METALS:
            for kind in ("text", "pin"):
                info = LAYERS[f"{metal}.{kind}"]
                text = l2n.make_text_layer(layout.layer(*info), f"{metal}.{kind}.label")
                l2n.connect(layers[metal], text)

        l2n.extract_netlist()
        self.layers = layers

        # Rails are the nets of ring taps and shields, and the names they carry,
        # because a cell may leave two labelled pieces for the level above to join.
        self.rails, self.rail_names = set(), set()
        for kind, layer in (("ring", "tap"), ("shield", "m2")):
            under = self.shapes[layer] & self.shapes[f"marker.{kind}"]
            for part in under.each():
                net = l2n.probe_net(layers[layer], inside(part))
                if net is not None:
                    self.rails.add(net.cluster_id)
                    if net.name:
                        self.rail_names.add(net.name)

    def place(self, shape):
        centre = shape.bbox().center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"

    def named(self, layer, polygon):
        net = self.l2n.probe_net(self.layers[layer], inside(polygon))
        return net is not None and bool(net.name)

    def on_rail(self, layer, polygon):
        net = self.l2n.probe_net(self.layers[layer], inside(polygon))
        if net is None:
            return False
        return net.cluster_id in self.rails or (bool(net.name) and net.name in self.rail_names)


def inside(polygon):
    for part in polygon.decompose_convex():
        points = list(part.each_point())
        x = sum(point.x for point in points) // len(points)
        y = sum(point.y for point in points) // len(points)
        return db.Point(x, y)


def pieces(area):
    return list(area.merged().each())


# ------------------------------------------------------------------ rings ---

def check_ring(cell, marker):
    area = db.Region(marker)
    shapes = cell.shapes
    if (area & shapes["tap"]).is_empty():
        return [(cell.place(marker), "nothing under the marker")]

    # closed loop
    failures = []
    if marker.holes() != 1:
        grow = round(CLOSING_UM / cell.dbu)
        closed = area.sized(grow).sized(-grow)
        for gap in pieces(closed - area) or [marker]:
            failures.append((cell.place(gap),
                             f"not a closed loop ({marker.holes()} holes in the marker)"))

    # cover
    for name in ("tap", "li", "m1"):
        for gap in pieces(area - shapes[name]):
            failures.append((cell.place(gap), f"{name} missing under the marker"))

    # contacts on every side
    if marker.holes() == 1:
        hole = list(marker.each_point_hole(0))
        cuts = {name: shapes[name].inside(area) for name in ("licon", "mcon")}
        for edge in marker.each_edge(0):
            depth = min(edge.distance_abs(point) for point in hole)
            side = db.Edges([edge]).extended_in(depth) & area
            for cut in cuts:
                if cuts[cut].interacting(side).is_empty():
                    failures.append((cell.place(side), f"no {cut} on this side of the ring"))
    return failures


# ---------------------------------------------------------------- dummies ---

def check_dummy(cell, marker):
    area = db.Region(marker)
    shapes = cell.shapes
    gates = area & shapes["poly"] & shapes["diff"]
    plates = area & shapes["capm"]
    if gates.is_empty() and plates.is_empty():
        return [(cell.place(marker), "nothing under the marker")]

    failures = []
    for gate in pieces(gates):
        if not cell.on_rail("poly", gate):
            failures.append((cell.place(gate), "dummy gate is floating (not tied to a rail)"))
    for plate in pieces(plates):
        if not cell.on_rail("capm", plate):
            failures.append((cell.place(plate), "dummy capm is floating (not tied to a rail)"))
        bottom = pieces(db.Region(plate) & shapes["m3"])
        if not bottom:
            failures.append((cell.place(plate), "no m3 bottom plate under the dummy capm"))
        for part in bottom:
            if not cell.on_rail("m3", part):
                failures.append((cell.place(part),
                                 "dummy bottom plate is floating (not tied to a rail)"))
    return failures


# ---------------------------------------------------------------- shields ---

def check_shield(cell, marker):
    area = db.Region(marker)
    under = pieces(area & cell.shapes[SHIELD_LAYER])
    if not under:
        return [(cell.place(marker), "nothing under the marker")]

    failures = [(cell.place(hole), f"{SHIELD_LAYER} missing under the marker")
                for hole in pieces(area - cell.shapes[SHIELD_LAYER])]
    for part in under:
        if not cell.named(SHIELD_LAYER, part):
            failures.append((cell.place(part), f"shield {SHIELD_LAYER} is not tied to a rail"))
    return failures


CHECKS = {"ring": check_ring, "dummy": check_dummy, "shield": check_shield}


# ------------------------------------------------------- placement report ---

RING_KINDS = ("ptap", "ntap")


def report_path(gds, reports=None):
    """Placement report of a GDS file, build/reports/CELL.placement.json for build/gds/CELL.gds."""
    gds = Path(gds)
    folder = Path(reports) if reports is not None else gds.parent.parent / "reports"
    return folder / f"{gds.stem}.placement.json"


def read_asked(path):
    """The 'asked' entry of a placement report and the cell it names, or a failure."""
    name = f"placement report {path}"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        return None, None, f"cannot read the {name}: {getattr(error, 'strerror', None) or error}"
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        return None, None, (f"{name} is not valid JSON: {error.msg} "
                            f"(line {error.lineno}, column {error.colno})")
    if not isinstance(report, dict):
        return None, None, f"{name} is not valid: the top level is not an object"
    if "asked" not in report:
        return None, None, f"{name} has no 'asked' entry to compare the markers with"

    asked = report["asked"]
    problem = asked_problem(asked)
    if problem:
        return None, None, f"{name} is not valid: 'asked' {problem}"
    return asked, report.get("cell"), None


def asked_problem(asked):
    if not isinstance(asked, dict):
        return "is not an object"
    for key, kind in (("rings", list), ("dummies", int), ("shields", list)):
        if not isinstance(asked.get(key), kind) or isinstance(asked.get(key), bool):
            return f"has no {kind.__name__} '{key}'"
    if asked["dummies"] < 0:
        return f"asks for {asked['dummies']} dummies"
    for number, ring in enumerate(asked["rings"], start=1):
        if not isinstance(ring, dict) or ring.get("kind") not in RING_KINDS:
            return f"ring {number} is not of kind ptap or ntap"
        if not box_valid(ring.get("box_um")):
            return f"ring {number} has no valid box_um"
    for number, shield in enumerate(asked["shields"], start=1):
        if not isinstance(shield, dict) or shield.get("layer") not in METALS:
            return f"shield {number} is not on one of {', '.join(METALS)}"
        if not box_valid(shield.get("box_um")):
            return f"shield {number} has no valid box_um"
    return None


def box_valid(box):
    return (isinstance(box, list) and len(box) == 4
            and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                    and math.isfinite(value) for value in box)
            and box[0] < box[2] and box[1] < box[3])


# ---------------------------------------------------- asked against found ---

def to_box(cell, box):
    return db.Box(*(round(value / cell.dbu) for value in box))


def named_box(box):
    return f"({box[0]:.3f}, {box[1]:.3f}) to ({box[2]:.3f}, {box[3]:.3f}) um"


def compare_rings(cell, rings):
    failures = []
    loops = pieces(cell.shapes["marker.ring"])
    if len(loops) != len(rings):
        failures.append(f"{count(len(loops), 'ring loop')} found, {len(rings)} asked")

    # Smaller boxes take their loop first, so a ring drawn inside another ring's box
    # is never given to the outer one.
    taken = set()
    boxes = sorted(rings, key=lambda ring: to_box(cell, ring["box_um"]).area())
    for ring in boxes:
        box = to_box(cell, ring["box_um"])
        within = [index for index, loop in enumerate(loops)
                  if index not in taken and loop.bbox().inside(box)]
        closed = [index for index in within if loops[index].holes() == 1]
        where = f"{ring['kind']} ring asked at {named_box(ring['box_um'])}"
        if closed:
            taken.add(max(closed, key=lambda index: loops[index].bbox().area()))
        elif within:
            failures.append(f"{where}: the ring marker in its box is open")
        else:
            failures.append(f"{where}: no ring marker in its box")

    asked_boxes = [to_box(cell, ring["box_um"]) for ring in rings]
    for loop in loops:
        if not any(loop.bbox().inside(box) for box in asked_boxes):
            failures.append(f"ring marker at {cell.place(loop)}: no ring was asked there")
    return failures


def compare_dummies(cell, asked):
    # Every dummy gate and every dummy MIM unit carries its own marker, and no two
    # of them touch, so each merged piece is one dummy.
    found = len(pieces(cell.shapes["marker.dummy"]))
    if found < asked:
        return [f"{count(found, 'dummy marker')} found, {asked} asked "
                f"({asked - found} missing)"]
    if found > asked:
        return [f"{count(found, 'dummy marker')} found, {asked} asked "
                f"({found - asked} not asked for)"]
    return []


def compare_shields(cell, shields):
    # The cover of the judged layer was checked with the marker itself.
    failures = []
    markers = pieces(cell.shapes["marker.shield"])
    boxes = []
    for shield in shields:
        box = to_box(cell, shield["box_um"])
        boxes.append(box)
        where = f"{shield['layer']} shield asked at {named_box(shield['box_um'])}"
        within = [marker for marker in markers if marker.bbox().inside(box)]
        if not within:
            failures.append(f"{where}: no shield marker in its box")
        elif shield["layer"] != SHIELD_LAYER and not all(
                (db.Region(marker) - cell.shapes[shield["layer"]]).is_empty()
                for marker in within):
            failures.append(f"{where}: {shield['layer']} does not cover its shield marker")
    for marker in markers:
        if not any(marker.bbox().inside(box) for box in boxes):
            failures.append(f"shield marker at {cell.place(marker)}: no shield was asked there")
    return failures


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# ------------------------------------------------------------------ check ---

def check_markers(path, reports=None):
    """Failures of the marker check on one GDS file, empty when it passes.

    The markers are compared with the 'asked' entry of the placement report, which is
    looked for in the folder reports, by default the reports folder beside the GDS folder.
    """
    try:
        return _check(Path(path), reports)
    except Exception as error:
        return [f"check crashed: {type(error).__name__}: {error}"]


def _check(path, reports):
    if not path.exists():
        return ["cannot read the file: no such file"]
    if not path.is_file():
        return ["cannot read the file: not a file"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"cannot read the file: {error}"]

    tops = list(layout.each_top_cell())
    if not tops:
        return ["no top cell"]
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        return [f"{len(tops)} top cells ({names}), expected exactly one"]
    top = layout.cell(tops[0])
    top.flatten(-1, True)
    if top.bbox().empty():
        return [f"top cell {top.name} is empty"]

    # report beside the layout
    failures = []
    source = report_path(path, reports)
    asked, name, problem = read_asked(source)
    if problem:
        failures.append(problem)
    elif name is not None and name != top.name:
        failures.append(f"placement report {source} is of cell {name}, not {top.name}")
        asked = None

    cell = Cell(layout, top)
    if all(cell.shapes[f"marker.{kind}"].is_empty() for kind in CHECKS):
        return failures + ["no markers found"]

    # markers as drawn
    for kind, check in CHECKS.items():
        for marker in cell.shapes[f"marker.{kind}"].each():
            for where, text in check(cell, marker):
                failures.append(f"{kind} marker at {where}: {text}")

    # markers against the report
    if asked is not None:
        failures += compare_rings(cell, asked["rings"])
        failures += compare_dummies(cell, asked["dummies"])
        failures += compare_shields(cell, asked["shields"])
    return failures
