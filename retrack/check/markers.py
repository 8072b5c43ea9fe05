# ----------------------------------------------------------------------------
# markers.py   ring, dummy and shield marker check
# ----------------------------------------------------------------------------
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


class Cell:
    """Flattened top cell with its merged layers and nets."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.shapes = {}
        for name in ("diff", "tap", "poly", "licon", "li", "mcon", "m1", "m2", "m3", "capm",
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
    under = pieces(area & cell.shapes["m2"])
    if not under:
        return [(cell.place(marker), "nothing under the marker")]

    failures = [(cell.place(hole), "m2 missing under the marker")
                for hole in pieces(area - cell.shapes["m2"])]
    for part in under:
        if not cell.named("m2", part):
            failures.append((cell.place(part), "shield m2 is not tied to a rail"))
    return failures


CHECKS = {"ring": check_ring, "dummy": check_dummy, "shield": check_shield}


# ------------------------------------------------------------------ check ---

def check_markers(path):
    """Failures of the marker check on one GDS file, empty when it passes."""
    try:
        return _check(Path(path))
    except Exception as error:
        return [f"check crashed: {type(error).__name__}: {error}"]


def _check(path):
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

    cell = Cell(layout, top)
    if all(cell.shapes[f"marker.{kind}"].is_empty() for kind in CHECKS):
        return ["no markers found"]

    failures = []
    for kind, check in CHECKS.items():
        for marker in cell.shapes[f"marker.{kind}"].each():
            for where, text in check(cell, marker):
                failures.append(f"{kind} marker at {where}: {text}")
    return failures
