# ----------------------------------------------------------------------------
# router.py   grid router with A* search
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field
from numbers import Real

import klayout.db as db
import numpy as np

from ..devices.contacts import CUTS, ENCLOSURE
from .grid import Grid, flip
from .search import shortest


class RouteError(Exception):
    pass


# ---------------------------------------------------------------- tables ---

STACK = ("m1", "m2", "m3", "m4")

LAYERS = {
    # layer  width  horizontal  cut above  wide-metal space
    "m1":   (0.30, True,       "via",     0.28),
    "m2":   (0.30, False,      "via2",    0.28),
    "m3":   (0.40, True,       "via3",    0.40),
    "m4":   (0.40, False,      None,      0.40),
}

# The rule table of tech has no minimum area for m3 (m3.6) or m4 (m4.4a), so
# the deck values are kept here. Metal of other layers takes tech's values.
AREA = {"m3": 0.240, "m4": 0.240}

WIDE_METAL   = 3.0    # metal at least this wide takes the wide-metal space
PLATE_SPACE  = 1.2    # m3 to a MIM bottom plate it does not touch (capm.2b_a)
CAPM_HALO    = 0.5    # no m3, via2 or via3 this close to capm
SHIELD_LAYER = "m2"
VIA_COST     = 3      # in pitches
MARGIN       = 3      # default area beyond the cell, in pitches
MAX_NODES    = 2_000_000


def _nm(value):
    return int(round(value * 1000))


def _um(value):
    return round(value / 1000, 6)


def _up(value, grid):
    return -(-value // grid) * grid


@dataclass
class Level:
    name: str
    horizontal: bool
    half: int           # half width of a wire
    space: int
    wide: int
    ends: dict          # cut: half length of a run ending on that cut
    stub: int           # half length of a pad with no wire, on a pin
    lone: int           # half length of a pad with no wire, elsewhere
    above: str          # cut to the next routed layer, or None
    below: str          # cut to the previous routed layer, or None

    @property
    def pad(self):
        return (self.lone, self.half) if self.horizontal else (self.half, self.lone)

    @property
    def pin_pad(self):
        return (self.stub, self.half) if self.horizontal else (self.half, self.stub)


@dataclass
class Tree:
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    vias: set = field(default_factory=set)


@dataclass
class Plan:
    metal: list         # (level index, box nm)
    cuts: list          # (level index of the layer below, box nm)
    length: int


@dataclass
class Space:
    nodes: list
    edges: list
    vias: list


# ---------------------------------------------------------------- router ---

class Router:
    def __init__(self, canvas, pitch=0.8, layers=STACK, area=None):
        self.canvas = canvas
        self.tech = tech = canvas.tech
        self.grid_nm = _nm(tech.grid)

        layers = tuple(layers)
        for name in layers:
            if name not in LAYERS:
                raise ValueError(f"unknown routing layer {name!r}: use {', '.join(STACK)}")
        start = STACK.index(layers[0]) if layers else 0
        if not layers or layers != STACK[start:start + len(layers)]:
            raise ValueError(f"routing layers {layers} must be adjacent and in the order "
                             f"{', '.join(STACK)}")
        self.layers = layers

        if isinstance(pitch, bool) or not isinstance(pitch, Real) or not pitch > 0:
            raise ValueError(f"pitch must be a positive length in um, not {pitch!r}")
        self.pitch = _nm(pitch)
        if abs(pitch * 1000 - self.pitch) > 1e-6 or self.pitch % self.grid_nm:
            raise ValueError(f"pitch {pitch} um is off the {tech.grid} um grid")

        self.levels = [self._level(index) for index in range(len(layers))]
        smallest = max(2 * level.half + level.space for level in self.levels)
        if self.pitch < smallest:
            raise ValueError(f"pitch {pitch} um is below {_um(smallest)} um, the wire width "
                             f"and space of {', '.join(layers)}")

        self.area = None if area is None else self._box(area, "area")
        if self.area is not None and (self.area[0] >= self.area[2] or self.area[1] >= self.area[3]):
            raise ValueError(f"area {area} is empty")
        self.pins = []
        self.keepouts = []
        self.shapes = {}

    def _level(self, index):
        tech = self.tech
        name = self.layers[index]
        width, horizontal, above, wide = LAYERS[name]
        below = LAYERS[self.layers[index - 1]][2] if index > 0 else None
        above = above if index < len(self.layers) - 1 else None

        # widen to the side enclosure, then lengthen ends to the end enclosure
        half = _nm(width) // 2
        ends = {}
        for cut in (below, above):
            if cut is None:
                continue
            size = _nm(tech[CUTS[cut][0]])
            for layer, side, end in ENCLOSURE[cut]:
                if layer == name:
                    side = tech[side] if isinstance(side, str) else side
                    end = tech[end] if isinstance(end, str) else end
                    half = max(half, size // 2 + _nm(side))
                    ends[cut] = size // 2 + _nm(end)
        half = _up(half, self.grid_nm)
        ends = {cut: max(half, _up(value, self.grid_nm)) for cut, value in ends.items()}

        # a pad on its own must also meet the minimum area, unless it sits on a pin
        stub = lone = max([half, *ends.values()])
        rule = f"{name}.area"
        area = tech[rule] if rule in tech.rules else AREA.get(name)
        if area:
            # stay strictly above the rule, DRC decks disagree on the boundary
            need = round(area * 1e6) // (4 * half) + 1
            lone = max(lone, _up(need, self.grid_nm))
        return Level(name, horizontal, half, _nm(tech[f"{name}.space"]), _nm(wide),
                     ends, stub, lone, above, below)

    def _box(self, box, what):
        try:
            x0, y0, x1, y1 = (float(value) for value in box)
        except (TypeError, ValueError):
            raise ValueError(f"{what} must be four numbers (x0, y0, x1, y1) in um, "
                             f"not {box!r}") from None
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return tuple(_nm(value) for value in (x0, y0, x1, y1))

    def _routed(self, layer):
        if layer not in self.tech.layers:
            raise ValueError(f"unknown layer {layer!r}")
        if layer not in self.layers:
            raise ValueError(f"layer {layer!r} is not one of the routing layers "
                             f"{', '.join(self.layers)}")

    # ------------------------------------------------------------ inputs ---

    def pin(self, net, layer, box):
        if not isinstance(net, str) or not net:
            raise ValueError(f"net name must be a non-empty string, not {net!r}")
        self._routed(layer)
        shape = self._box(box, f"pin box of {net}")
        pitch = self.pitch
        if (-(-shape[0] // pitch) * pitch > shape[2]) or (-(-shape[1] // pitch) * pitch > shape[3]):
            raise ValueError(f"pin of {net} on {layer} at {tuple(box)} contains no grid node "
                             f"at a pitch of {_um(pitch)} um")
        self.pins.append((net, layer, shape))

    def keepout(self, layer, box):
        cuts = [level.above for level in self.levels[:-1]]
        if layer not in self.layers and layer not in cuts:
            raise ValueError(f"keepout layer {layer!r} is neither a routing layer nor a cut "
                             f"between them ({', '.join([*self.layers, *cuts])})")
        self.keepouts.append((layer, self._box(box, f"keepout on {layer}")))

    # ------------------------------------------------------------- route ---

    def route(self, nets, pairs=(), axis=None):
        if isinstance(nets, str):
            nets = [nets]
        nets = list(nets)
        pairs = [tuple(pair) for pair in pairs]
        for pair in pairs:
            if len(pair) != 2 or pair[0] == pair[1]:
                raise ValueError(f"a pair names two different nets, not {pair!r}")
        order = [net for pair in pairs for net in pair]
        if len(set(order)) != len(order):
            raise ValueError("a net is named in more than one pair")
        order += [net for net in nets if net not in order]
        if len(set(nets)) != len(nets):
            raise ValueError("a net is named twice in the net list")
        owned = {}
        for net, layer, box in self.pins:
            owned.setdefault(net, []).append((layer, box))
        for net in order:
            if not isinstance(net, str) or net not in owned:
                raise ValueError(f"net {net!r} has no pins")

        # mirror axis as a grid index sum, 2 * axis = middle * pitch
        middle = None
        if pairs:
            if axis is None:
                raise ValueError("pairs are mirrored about x = axis, so axis must be given")
            twice = _nm(2 * axis)
            if abs(2 * axis * 1000 - twice) > 1e-6 or twice % self.pitch:
                raise ValueError(f"axis x = {axis} um is not on a half pitch of the grid")
            middle = twice // self.pitch
            for a, b in pairs:
                mirrored = sorted((layer, (twice - box[2], box[1], twice - box[0], box[3]))
                                  for layer, box in owned[a])
                if mirrored != sorted(owned[b]):
                    raise RouteError(f"pins of {b} are not the mirror image of the pins of {a} "
                                     f"about x = {axis} um")

        grid = Grid(self.pitch, self._area())
        if grid.nx < 2 or grid.ny < 2:
            raise ValueError("routing area holds fewer than two grid nodes each way")
        if len(self.levels) * grid.nx * grid.ny > MAX_NODES:
            raise ValueError(f"routing grid of {grid.nx} x {grid.ny} nodes is too large")
        world = World(self, grid)

        # plan every net before anything is drawn
        plans = {}
        for a, b in pairs:
            tree_a, tree_b = self._pair(world, a, b, middle)
            for net, tree in ((a, tree_a), (b, tree_b)):
                plans[net] = self._geometry(grid, tree, net)
                world.add(plans[net])
        for net in order[2 * len(pairs):]:
            space = world.space(net)
            plans[net] = self._geometry(grid, self._grow(world, net, space, net), net)
            world.add(plans[net])

        # draw
        for net in order:
            drawn = []
            for index, box in plans[net].metal:
                drawn.append((self.levels[index].name, self.canvas.box(
                    self.levels[index].name, *(_um(value) for value in box))))
            for index, box in plans[net].cuts:
                drawn.append((self.levels[index].above, self.canvas.box(
                    self.levels[index].above, *(_um(value) for value in box))))
            self.shapes[net] = drawn
        return {net: _um(plans[net].length) for net in order}

    def _area(self):
        if self.area is not None:
            return self.area
        boxes = [box for _, _, box in self.pins]
        cell = self.canvas.cell.dbbox()
        if not cell.empty():
            boxes.append(tuple(_nm(value) for value in
                               (cell.left, cell.bottom, cell.right, cell.top)))
        grow = MARGIN * self.pitch
        return (min(box[0] for box in boxes) - grow, min(box[1] for box in boxes) - grow,
                max(box[2] for box in boxes) + grow, max(box[3] for box in boxes) + grow)

    # -------------------------------------------------------------- trees ---

    def _terminals(self, world, net, space):
        """Free nodes of each pin of net, in the order the pins were given."""
        grid = world.grid
        plane = grid.nx * grid.ny
        found = []
        for owner, layer, box in self.pins:
            if owner != net:
                continue
            index = self.layers.index(layer)
            nodes = set()
            area = grid.inside(box)
            if area is not None:
                free = np.zeros((grid.nx, grid.ny), bool)
                free[area] = space.nodes[index][area]
                nodes = {index * plane + int(flat) for flat in np.flatnonzero(free)}
            found.append((layer, box, nodes))
        return found

    def _grow(self, world, net, space, name):
        """Connect the pins of net as a tree, nearest pin first."""
        grid = world.grid
        shape = (len(self.levels), grid.nx, grid.ny)
        plane = grid.nx * grid.ny
        pins = self._terminals(world, net, space)
        for layer, box, nodes in pins:
            if not nodes:
                raise RouteError(f"{name}: no free grid node in its pin on {layer} at "
                                 f"{tuple(_um(value) for value in box)}")
        horizontal = [level.horizontal for level in self.levels]
        edges = [array.ravel().tolist() for array in space.edges]
        vias = [array.ravel().tolist() for array in space.vias]

        tree = Tree()
        sources = set(pins[0][2])
        waiting = list(range(1, len(pins)))
        while waiting:
            targets = set().union(*(pins[number][2] for number in waiting))
            path = shortest(shape, horizontal, edges, vias, sources, targets, VIA_COST)
            if path is None:
                layer, box, _ = pins[waiting[0]]
                raise RouteError(f"{name}: no path to its pin on {layer} at "
                                 f"{tuple(_um(value) for value in box)}")
            decoded = []
            for node in path:
                k, rest = divmod(node, plane)
                decoded.append((k, *divmod(rest, grid.ny)))
            tree.nodes.update(decoded)
            for first, second in zip(decoded, decoded[1:]):
                if first[0] == second[0]:
                    tree.edges.add(min(first, second))
                else:
                    tree.vias.add(min(first, second))
            sources.update(path)
            for number in [number for number in waiting if path[-1] in pins[number][2]]:
                sources.update(pins[number][2])
                waiting.remove(number)
        return tree

    def _pair(self, world, a, b, middle):
        """Tree of a searched where its mirror is free for b, and that mirror."""
        grid = world.grid
        name = f"{a} (mirrored as {b})"
        twice = middle * self.pitch
        shift = middle - 2 * grid.i0

        # a keeps to its own side, far enough from b's mirror image
        sides = set()
        for net, _, box in self.pins:
            if net == a:
                sides.add(-1 if 2 * box[2] < twice else 1 if 2 * box[0] > twice else 0)
        if sides not in ({-1}, {1}):
            raise RouteError(f"{name}: the pins of {a} must all lie on one side of the axis")
        sign = sides.pop()
        offset = sign * (2 * grid.xs() - twice)

        space_a, space_b = world.space(a), world.space(b)
        nodes = []
        for index, level in enumerate(self.levels):
            reach = level.pad[0]
            side = (offset >= 2 * reach + level.space)[:, None]
            nodes.append(space_a.nodes[index] & flip(space_b.nodes[index], shift) & side)
        edges = []
        for index, level in enumerate(self.levels):
            if level.horizontal:
                mirrored = flip(space_b.edges[index], shift - 1)
                ends = nodes[index][:-1] & nodes[index][1:]
            else:
                mirrored = flip(space_b.edges[index], shift)
                ends = nodes[index][:, :-1] & nodes[index][:, 1:]
            edges.append(space_a.edges[index] & mirrored & ends)
        vias = [space_a.vias[index] & flip(space_b.vias[index], shift)
                & nodes[index] & nodes[index + 1] for index in range(len(self.levels) - 1)]

        tree = self._grow(world, a, Space(nodes, edges, vias), name)
        image = Tree()
        image.nodes = {(k, shift - i, j) for k, i, j in tree.nodes}
        image.vias = {(k, shift - i, j) for k, i, j in tree.vias}
        image.edges = {(k, shift - i - (1 if self.levels[k].horizontal else 0), j)
                       for k, i, j in tree.edges}
        return tree, image

    # ----------------------------------------------------------- geometry ---

    def _geometry(self, grid, tree, net):
        """Boxes of a tree: one per straight run, cuts at layer changes."""
        pitch = self.pitch
        metal = []
        for index, level in enumerate(self.levels):
            terminal = np.zeros((grid.nx, grid.ny), bool)
            for owner, layer, box in self.pins:
                area = grid.inside(box)
                if owner == net and layer == level.name and area is not None:
                    terminal[area] = True
            lines = {}
            for k, i, j in tree.nodes:
                if k == index:
                    line, along = (j, i) if level.horizontal else (i, j)
                    lines.setdefault(line, []).append(along)
            for line in sorted(lines):
                runs = []
                for along in sorted(lines[line]):
                    previous = (index, along - 1, line) if level.horizontal else (index, line, along - 1)
                    if runs and runs[-1][1] == along - 1 and previous in tree.edges:
                        runs[-1][1] = along
                    else:
                        runs.append([along, along])

                # runs closer than the space are joined, they belong to one net
                spans = []
                first = grid.i0 if level.horizontal else grid.j0
                for start, stop in runs:
                    if start == stop:
                        node = (start, line) if level.horizontal else (line, start)
                        low = high = level.stub if terminal[node] else level.lone
                    else:
                        low = self._end(tree, index, level, line, start)
                        high = self._end(tree, index, level, line, stop)
                    begin, end = (first + start) * pitch - low, (first + stop) * pitch + high
                    if spans and begin - spans[-1][1] < level.space:
                        spans[-1][1] = end
                    else:
                        spans.append([begin, end])
                centre = ((grid.j0 if level.horizontal else grid.i0) + line) * pitch
                for begin, end in spans:
                    if level.horizontal:
                        metal.append((index, (begin, centre - level.half, end, centre + level.half)))
                    else:
                        metal.append((index, (centre - level.half, begin, centre + level.half, end)))

        cuts = []
        for k, i, j in sorted(tree.vias):
            half = _nm(self.tech[CUTS[self.levels[k].above][0]]) // 2
            x, y = grid.x(i), grid.y(j)
            cuts.append((k, (x - half, y - half, x + half, y + half)))
        return Plan(metal, cuts, len(tree.edges) * pitch)

    def _end(self, tree, index, level, line, along):
        node = (index, along, line) if level.horizontal else (index, line, along)
        end = level.half
        if node in tree.vias:
            end = max(end, level.ends[level.above])
        if (index - 1, *node[1:]) in tree.vias:
            end = max(end, level.ends[level.below])
        return end


# --------------------------------------------------------------- obstacles ---

class World:
    """Obstacle masks of the cell, per layer, for nodes, edges and cuts."""

    def __init__(self, router, grid):
        self.router = router
        self.grid = grid
        self.levels = levels = router.levels
        canvas = router.canvas
        layout, cell, tech = canvas.layout, canvas.cell, canvas.tech
        size = (grid.nx, grid.ny)

        def region(name):
            index = layout.find_layer(*tech.layer(name))
            return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

        self.node = [np.zeros(size, bool) for _ in levels]
        self.pin_node = [np.zeros(size, bool) for _ in levels]
        self.edge = [np.zeros((grid.nx - 1, grid.ny) if level.horizontal
                              else (grid.nx, grid.ny - 1), bool) for level in levels]
        self.cut = [np.zeros(size, bool) for _ in levels[:-1]]
        self.polygons = [[] for _ in levels]
        capm = region("capm")
        halo = capm.sized(_nm(CAPM_HALO))

        # metal of the cell and the pin boxes, each polygon with its owner
        for index, level in enumerate(levels):
            pins = [(net, db.Box(*box)) for net, layer, box in router.pins if layer == level.name]
            metal = region(level.name)
            for _, box in pins:
                metal.insert(box)
            metal.merge()
            for polygon in metal.each():
                owners = sorted({net for net, box in pins if polygon.touches(box)})
                if len(owners) > 1:
                    raise ValueError(f"pins of {owners[0]} and {owners[1]} touch on {level.name}")
                alone = db.Region(polygon)
                gap = level.space
                if not alone.sized(-(_nm(WIDE_METAL) // 2 - 1)).is_empty():
                    gap = level.wide
                if level.name == "m3" and not alone.interacting(capm).is_empty():
                    gap = max(gap, _nm(PLATE_SPACE))
                boxes = _boxes(polygon)
                apart = [self._ranges(index, box, gap) for box in boxes]
                self.polygons[index].append((owners, apart))

        # hard limits, with no space added
        hard = [(name, db.Box(*box)) for name, box in router.keepouts]
        for polygon in region("marker.shield").merged().each():
            hard.append((SHIELD_LAYER, polygon))
        for polygon in halo.merged().each():
            hard += [(name, polygon) for name in ("m3", "via2", "via3")]
        for name, shape in hard:
            boxes = [shape] if isinstance(shape, db.Box) else _boxes(shape)
            for box in boxes:
                box = (box.left, box.bottom, box.right, box.top)
                for index, level in enumerate(levels):
                    if level.name == name:
                        self._paint(index, box, 0)
                    if level.above == name:
                        self._paint_cut(index, box, 0)

        # cuts already drawn, of any net
        for index, level in enumerate(levels[:-1]):
            for polygon in region(level.above).merged().each():
                for box in _boxes(polygon):
                    self._paint_cut(index, (box.left, box.bottom, box.right, box.top),
                                    _nm(tech[CUTS[level.above][1]]))

    def _ranges(self, index, box, gap):
        level = self.levels[index]
        if not isinstance(box, tuple):
            box = (box.left, box.bottom, box.right, box.top)
        return (self.grid.nodes(box, *level.pad, gap),
                self.grid.nodes(box, *level.pin_pad, gap),
                self.grid.edges(box, level.horizontal, level.half, gap))

    def _paint(self, index, box, gap):
        masks = (self.node[index], self.pin_node[index], self.edge[index])
        for mask, area in zip(masks, self._ranges(index, box, gap)):
            if area is not None:
                mask[area] = True

    def _paint_cut(self, index, box, gap):
        half = _nm(self.router.tech[CUTS[self.levels[index].above][0]]) // 2
        nodes = self.grid.nodes(box, half, half, gap)
        if nodes is not None:
            self.cut[index][nodes] = True

    def add(self, plan):
        for index, box in plan.metal:
            self._paint(index, box, self.levels[index].space)
        for index, box in plan.cuts:
            self._paint_cut(index, box, _nm(self.router.tech[CUTS[self.levels[index].above][1]]))

    def space(self, net):
        """Free nodes, edges and vias for net."""
        grid = self.grid
        nodes, edges = [], []
        for index, level in enumerate(self.levels):
            foreign = [self.node[index].copy(), self.pin_node[index].copy(),
                       self.edge[index].copy()]
            own = [np.zeros_like(mask) for mask in foreign]
            for owners, apart in self.polygons[index]:
                # own metal that does not touch takes the same space, because DRC
                # sees no nets (wide-metal space to a shield on the same net)
                masks = own if net in owners else foreign
                for shape in apart:
                    for mask, area in zip(masks, shape):
                        if area is not None:
                            mask[area] = True
            foreign_node, foreign_pin, foreign_edge = foreign
            own_node, _, own_edge = own

            # own metal is passed only at the pin nodes and on edges leaving them
            terminal = np.zeros_like(foreign_node)
            for owner, layer, box in self.router.pins:
                if owner == net and layer == level.name:
                    area = grid.inside(box)
                    if area is not None:
                        terminal[area] = True
            free = np.where(terminal, ~foreign_pin, ~foreign_node & ~own_node)
            if level.horizontal:
                near, ends = terminal[:-1] | terminal[1:], free[:-1] & free[1:]
            else:
                near, ends = terminal[:, :-1] | terminal[:, 1:], free[:, :-1] & free[:, 1:]
            nodes.append(free)
            edges.append(~foreign_edge & (~own_edge | near) & ends)
        vias = [nodes[index] & nodes[index + 1] & ~self.cut[index]
                for index in range(len(self.levels) - 1)]
        return Space(nodes, edges, vias)


def _boxes(polygon):
    if polygon.is_box():
        return [polygon.bbox()]
    return [part.bbox() for part in polygon.decompose_trapezoids()]
