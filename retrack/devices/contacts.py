# ----------------------------------------------------------------------------
# contacts.py   cut arrays and via stacks
# ----------------------------------------------------------------------------
from .draw import snap_down

CUTS = {
    # cut      size rule     space rule     bottom   top
    "licon": ("licon.size", "licon.space", None,   "li"),
    "mcon":  ("mcon.size",  "mcon.space",  "li",   "m1"),
    "via":   ("via.size",   "via.space",   "m1",   "m2"),
    "via2":  ("via2.size",  "via2.space",  "m2",   "m3"),
    "via3":  ("via3.size",  "via3.space",  "m3",   "m4"),
}

# enclosure of each cut by the layer below and above, as (all sides, two opposite sides)
ENCLOSURE = {
    "mcon": (("li", 0.0, 0.0), ("m1", "m1.enc_mcon", "m1.enc_mcon_end")),
    "via":  (("m1", "m1.enc_via", "m1.enc_via_end"), ("m2", "m2.enc_via", "m2.enc_via_end")),
    "via2": (("m2", "m2.enc_via2", "m2.enc_via2_end"), ("m3", "m3.enc_via2", "m3.enc_via2")),
    "via3": (("m3", "m3.enc_via3", "m3.enc_via3_end"), ("m4", "m4.enc_via3", "m4.enc_via3")),
}

STACK = ["li", "m1", "m2", "m3", "m4"]


def cut_count(tech, cut, length, margin=0.0):
    size = tech[CUTS[cut][0]]
    space = tech[CUTS[cut][1]]
    usable = length - 2 * margin
    return max(0, int((usable + space + 1e-9) // (size + space)))


def cut_line(canvas, cut, x, y0, y1, vertical=True, margin=0.0):
    """Centred row of square cuts along [y0, y1] at x (or along x when not vertical)."""
    tech = canvas.tech
    size = tech[CUTS[cut][0]]
    space = tech[CUTS[cut][1]]
    count = cut_count(tech, cut, y1 - y0, margin)
    if count < 1:
        raise ValueError(f"no room for a {cut} in {y1 - y0:.3f} um")
    span = count * size + (count - 1) * space
    start = snap_down(tech, (y0 + y1 - span) / 2)
    half = size / 2
    placed = []
    for index in range(count):
        low = round(start + index * (size + space), 6)
        if vertical:
            canvas.box(cut, x - half, low, x + half, low + size)
        else:
            canvas.box(cut, low, x - half, low + size, x + half)
        placed.append((low, low + size))
    return placed


def via_stack(canvas, x, y, bottom, top):
    """Single cuts from layer bottom up to layer top at (x, y), with pads on every metal."""
    tech = canvas.tech
    low, high = STACK.index(bottom), STACK.index(top)
    pads = {}
    for level in range(low, high):
        cut = ["mcon", "via", "via2", "via3"][level]
        size = tech[CUTS[cut][0]]
        half = size / 2
        canvas.box(cut, x - half, y - half, x + half, y + half)
        for layer, side, end in ENCLOSURE[cut]:
            side = tech[side] if isinstance(side, str) else side
            end = tech[end] if isinstance(end, str) else end
            pad = pads.setdefault(layer, [0.0, 0.0])
            pad[0] = max(pad[0], half + side)
            pad[1] = max(pad[1], half + end)
    for layer, (side, end) in pads.items():
        width = f"{layer}.width"
        minimum = tech[width] / 2 if width in tech.rules else 0.0
        area = f"{layer}.area"
        half_x, half_y = max(side, minimum), max(end, minimum)
        if area in tech.rules and 4 * half_x * half_y < tech[area]:
            half_y = tech[area] / (4 * half_x)
        canvas.box(layer, x - _up(tech, half_x), y - _up(tech, half_y),
                   x + _up(tech, half_x), y + _up(tech, half_y))
    return pads


def _up(tech, value):
    grid = tech.grid
    return round(-(-round(value / grid, 6) // 1) * grid, 6)
