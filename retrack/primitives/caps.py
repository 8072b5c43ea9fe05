# ----------------------------------------------------------------------------
# caps.py   common-centroid MIM capacitor array over a shield
# ----------------------------------------------------------------------------
import math
import string

from ..devices import Canvas
from ..devices.mim import STUB, mim_unit
from ..netlist import Netlist
from ..place import Placed, centroid_report, parse_pattern
from ..tech import load
from .matched import Built, on_grid

GAP        = 1.50       # top plate to top plate across rows and columns
CLEARANCE  = 1.25       # plate to track, over the 1.2 um of capm.2b
TRACK      = 0.34
TRACK_PITCH = 0.64
RAIL       = 0.40
RAIL_PITCH = 1.60       # a free routing column between rails
RAIL_CLEAR = 2.00       # a via on a rail keeps 1.2 um from the plates (capm.2b)
SHIELD_EDGE = 1.0
TAB        = 0.80


class CapArrayError(ValueError):
    pass


class CapNetlist(Netlist):
    """Netlist of passive devices, MIM units and poly resistors."""

    def spice(self):
        self.check()
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [passive_line(device) for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def passive_line(device):
    if getattr(device, "kind", "") == "resistor":
        return (f"X{device.name} {device.d} {device.s} {device.b} {device.model} "
                f"L={device.l:g}")
    return (f"X{device.name} {device.d} {device.s} {device.model} W={device.w:g} "
            f"L={device.l:g} m={device.m}")


class _Unit:
    def __init__(self, name, model, top, bottom, size, count, role="active"):
        self.name, self.model = name, model
        self.d, self.s, self.g, self.b = top, bottom, top, bottom
        self.w = self.l = size
        self.m = count
        self.role = role
        self.group = name

    def terminals(self):
        return {"top": self.d, "bottom": self.s}


# ------------------------------------------------------------- placement ---

def _grid(count):
    """Smallest even-by-even grid for count units, squarest first."""
    best = None
    for rows in range(2, count + 2, 2):
        columns = max(2, 2 * math.ceil(count / rows / 2))
        if rows > columns:
            break
        key = (rows * columns, columns - rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def plan_units(units, sides):
    """Cells (row, column) of every unit, mirrored through the array centre."""
    for group, count in units.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise CapArrayError(f"group {group} needs a whole number of units, not {count!r}")
        if sides and count > 1 and count % 2:
            raise CapArrayError(
                f"group {group} has {count} units per side, an odd count above one, "
                "which cannot be placed common-centroid on each side")
        if not sides and count % 2:
            raise CapArrayError(
                f"group {group} has {count} units, an odd count, which cannot be placed "
                "common-centroid without a unit at the centre")
    total = sum(units.values()) * (2 if sides else 1)
    rows, columns = _grid(total)

    # symmetric pairs of cells, nearest the centre first
    pairs = []
    for row in range(rows):
        for column in range(columns):
            twin = (rows - 1 - row, columns - 1 - column)
            if (row, column) < twin:
                x = column - (columns - 1) / 2
                y = row - (rows - 1) / 2
                pairs.append((round(math.hypot(x, y), 9), -y, x, (row, column), twin))
    pairs.sort()
    cells = {}
    queue = iter(pairs)
    for group, count in units.items():
        if sides:
            p, n = f"{group}{sides[0]}", f"{group}{sides[1]}"
            if count == 1:
                *_, cell, twin = next(queue)
                cells.setdefault(p, []).append(cell)
                cells.setdefault(n, []).append(twin)
                continue
            # alternate the sides ring by ring, so both see the same spread
            for _ in range(count // 2):
                for side in (p, n):
                    *_, cell, twin = next(queue)
                    cells.setdefault(side, []).extend([cell, twin])
        else:
            for _ in range(count // 2):
                *_, cell, twin = next(queue)
                cells.setdefault(group, []).extend([cell, twin])
    return rows, columns, cells


# ------------------------------------------------------------------ array ---

def cap_array(device="cap_mim_m3_1", units=None, centroid=True, shield="m2", unit_um=5.0,
              sides=("p", "n"), shield_net="vss", name="cap_array", kit="sky130"):
    tech = load(kit)
    if device.removeprefix("sky130_fd_pr__") != "cap_mim_m3_1":
        raise CapArrayError(f"device '{device}' is not supported: use cap_mim_m3_1")
    if shield != "m2":
        raise CapArrayError(f"shield '{shield}' is not supported: use m2")
    if not units:
        raise CapArrayError("no units were asked for")
    if abs(tech.snap(unit_um) - unit_um) > 1e-9 or unit_um < tech["capm.width"]:
        raise CapArrayError(f"unit of {unit_um} um is off grid or below the capm width")
    model = "sky130_fd_pr__cap_mim_m3_1"
    rows, columns, cells = plan_units(units, sides)

    # letters for the pattern string
    letters = [letter for letter in string.ascii_uppercase if letter != "D"]
    legend = {group: letters[index] for index, group in enumerate(cells)}
    occupied = {cell: group for group, placed in cells.items() for cell in placed}

    # netlist, top plate first
    netlist = CapNetlist(name, [])
    for group in cells:
        top, bottom = f"{group}_top".lower(), f"{group}_bot".lower()
        netlist.ports += [top, bottom]
        netlist.devices.append(_Unit(f"C{group}", model, top, bottom, unit_um,
                                     len(cells[group])))
    netlist.ports.append(shield_net)
    spares = rows * columns - len(occupied)
    dummies = 2 * (rows + columns) + 4 + spares
    netlist.devices.append(_Unit("CDUMMY", model, shield_net, shield_net, unit_um, dummies,
                                 role="dummy"))

    # rows pair up around a shared channel, dummy rows outside
    full_rows, full_columns = rows + 2, columns + 2
    tracks = {}
    for pair in range(rows // 2):
        nets = []
        for row in (2 * pair, 2 * pair + 1):
            for column in range(columns):
                group = occupied.get((row, column))
                if group:
                    for net in (f"{group}_top".lower(), f"{group}_bot".lower()):
                        if net not in nets:
                            nets.append(net)
        tracks[pair] = nets
    # channels mirror about the centre, so the unit centres stay symmetric
    last = rows // 2 - 1
    channels = {}
    for pair, nets in tracks.items():
        widest = max(len(nets), len(tracks[last - pair]))
        channels[pair] = tech.snap(2 * (0.5 + CLEARANCE) + TRACK + (widest - 1) * TRACK_PITCH)
    pitch_x = unit_um + GAP
    half = unit_um / 2

    # unit centres, symmetric about the origin
    ys = []
    y = 0.0
    ys.append(y)
    for pair in range(rows // 2):
        y += unit_um + GAP
        ys.append(y)
        y += unit_um + channels[pair]
        ys.append(y)
    y += unit_um + GAP
    ys.append(y)
    middle = ys[-1] / 2
    ys = [tech.snap(value - middle) for value in ys]
    xs = [tech.snap((column - (full_columns - 1) / 2) * pitch_x) for column in range(full_columns)]

    canvas = Canvas(tech, name)
    offset = 0.1 * unit_um
    placed, contacts = [], []
    asked_rows = []
    for full_row in range(full_rows):
        row = full_row - 1
        up = row % 2 == 0 if 0 <= row < rows else row >= rows
        text = []
        for full_column in range(full_columns):
            column = full_column - 1
            cx, cy = xs[full_column], ys[full_row]
            group = occupied.get((row, column))
            if up:
                top_x, bottom_x = cx - 3 * offset, cx + offset
            else:
                top_x, bottom_x = cx - offset, cx + 3 * offset
            top_x, bottom_x = tech.snap(top_x), tech.snap(bottom_x)
            unit = mim_unit(canvas, cx, cy, unit_um, up, top_x, bottom_x,
                            dummy=group is None)
            if group is None:
                text.append("D")
                placed.append(Placed("D", cx, cy, full_row))
                continue
            text.append(legend[group])
            placed.append(Placed(legend[group], cx, cy, full_row))
            contacts.append((row, group, unit, up))
        asked_rows.append("".join(text))

    # channel tracks on m3 and stubs on m4
    via3 = tech["via3.size"]
    track_y = {}
    for pair, nets in tracks.items():
        low = ys[2 * pair + 1] + half + 0.5 + CLEARANCE + TRACK / 2
        for order, net in enumerate(nets):
            track_y[(pair, net)] = tech.snap(low + order * TRACK_PITCH)
    stops = {}
    for row, group, unit, up in contacts:
        pair = row // 2
        for terminal in ("top", "bottom"):
            net = f"{group}_{'top' if terminal == 'top' else 'bot'}".lower()
            x, y = unit[terminal]
            target = track_y[(pair, net)]
            reach = via3 / 2 + tech["m4.enc_via3"]
            canvas.box("m4", x - STUB / 2, y, x + STUB / 2, target + (reach if up else -reach))
            canvas.box("via3", x - via3 / 2, target - via3 / 2, x + via3 / 2, target + via3 / 2)
            stops.setdefault((pair, net), []).append(x)

    # rails on m4 outside the dummy columns, p side left and n side right
    left_edge = on_grid(xs[0] - half - RAIL_CLEAR, math.floor)
    right_edge = on_grid(xs[-1] + half + RAIL_CLEAR, math.ceil)
    rail_x = {}
    order = {"left": 0, "right": 0}
    for group in cells:
        place = "right" if sides and group.endswith(sides[1]) else "left"
        for net in (f"{group}_top".lower(), f"{group}_bot".lower()):
            step = order[place]
            order[place] += 1
            if place == "left":
                rail_x[net] = tech.snap(left_edge - step * RAIL_PITCH)
            else:
                rail_x[net] = tech.snap(right_edge + step * RAIL_PITCH)
    for (pair, net), y in track_y.items():
        xs_net = stops.get((pair, net), []) + [rail_x[net]]
        reach = via3 / 2 + tech["m3.enc_via3_end"]
        canvas.box("m3", min(xs_net) - reach, y - TRACK / 2, max(xs_net) + reach, y + TRACK / 2)
        x = rail_x[net]
        canvas.box("via3", x - via3 / 2, y - via3 / 2, x + via3 / 2, y + via3 / 2)
    # A rail spans only its own tracks, so that it adds no overlap to another
    # capacitor, and reaches at least one grid node for the router above.
    pins = {}
    for net, x in rail_x.items():
        ys_net = [y for (pair, other), y in track_y.items() if other == net]
        low, high = min(ys_net) - 0.3, max(ys_net) + 0.3
        if on_grid(low, math.ceil) > high:
            high = tech.snap(on_grid(low, math.ceil) + 0.3)
        pins[net] = [("m4", (x - RAIL / 2, low, x + RAIL / 2, high))]
        canvas.box("m4", x - RAIL / 2, low, x + RAIL / 2, high)
        canvas.box("m4.pin", x - RAIL / 2, low, x + RAIL / 2, high)
        canvas.label("m4.text", net, x, (low + high) / 2)

    # shield under everything
    x0, y0, x1, y1 = canvas.bbox()
    box = (tech.snap(x0 - SHIELD_EDGE), tech.snap(y0 - SHIELD_EDGE),
           tech.snap(x1 + SHIELD_EDGE), tech.snap(y1 + SHIELD_EDGE))
    canvas.box("m2", *box)
    canvas.box("marker.shield", *box)
    canvas.box("m2.pin", box[0], box[1], box[2], box[1] + 1.0)
    canvas.label("m2.text", shield_net, (box[0] + box[2]) / 2, box[1] + 0.5)

    # A tab below the marker takes the shield's wire, because no wire may be
    # drawn on m2 inside the marker.
    tab_y = on_grid(box[1] - TAB / 2, math.floor)
    tab = (box[0], tech.snap(tab_y - TAB / 2), box[2], box[1])
    canvas.box("m2", *tab)
    pins[shield_net] = [("m2", tab)]

    # report over letters, then each capacitor with both sides together
    fingers = {legend[group]: len(placed_cells) for group, placed_cells in cells.items()}
    asked = parse_pattern("/".join(asked_rows), fingers)
    report = centroid_report(asked, placed, centroid=False, grid_um=tech.grid)
    report = _cap_report(report, placed, legend, units, sides, centroid, tech.grid)
    drawn_dummies = sum(1 for unit in placed if unit.group == "D")
    asked_markers = {"rings": [], "dummies": drawn_dummies,
                     "shields": [{"layer": shield, "net": shield_net,
                                  "box_um": [round(value, 6) for value in box]}]}
    report.update({"cell": name, "device": model, "unit_um": unit_um, "legend": legend,
                   "grid": [rows, columns], "dummies": dummies, "shield": shield_net,
                   "asked": asked_markers})
    # the router keeps its met3 and met4 off the units and their channels
    x0, y0, x1, y1 = canvas.bbox()
    inside = (tech.snap(xs[0] - half - 1.0), y0, tech.snap(xs[-1] + half + 1.0), y1)
    keepouts = [("m3", inside), ("m4", inside)]
    return Built(name, canvas.cell, canvas.layout, netlist, report, pins, keepouts)


def _cap_report(base, placed, legend, units, sides, centroid, grid):
    from ..place.report import _group_errors, _point, _round
    tolerance = grid / 2
    devices = [unit for unit in placed if unit.group != "D"]

    judged = {}
    for group, count in units.items():
        if sides:
            mine = {legend[f"{group}{side}"] for side in sides}
            judged[group] = mine
            if count > 1:
                for side in sides:
                    judged[f"{group}{side}"] = {legend[f"{group}{side}"]}
        else:
            judged[group] = {legend[group]}
    groups = {}
    reasons = list(base["reasons"])
    for group, mine in judged.items():
        relabelled = [Placed(group if unit.group in mine else "other", unit.x, unit.y, unit.row)
                      for unit in devices]
        centre, error = _group_errors(relabelled)[group]
        groups[group] = {"units": sum(1 for unit in devices if unit.group in mine),
                         "centroid_um": _point(centre), "error_um": _round(error),
                         "letters": sorted(mine), "rows": []}
        if centroid and _round(error) > tolerance:
            reasons.append(f"group {group} error {_round(error):g} um exceeds {tolerance:g} um")
    sides_report = {}
    if sides:
        for group, count in units.items():
            if count == 1:
                for side in sides:
                    letter = legend[f"{group}{side}"]
                    unit = next(unit for unit in devices if unit.group == letter)
                    sides_report[f"{group}{side}"] = {"centroid_um": _point((unit.x, unit.y)),
                                                      "twin": f"{group}{sides[1 - sides.index(side)]}"}
    base.update({"groups": groups, "rows": [], "single_units": sides_report,
                 "centroid_required": bool(centroid), "rejected": bool(reasons),
                 "reasons": reasons})
    return base
