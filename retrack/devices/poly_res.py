# ----------------------------------------------------------------------------
# poly_res.py   2 kOhm/sq precision poly resistor units
# ----------------------------------------------------------------------------
from ..tech import load

_TECH = load()

# Width, head and URPM width are rules of the kit's decks. The slot, border and
# grow values follow the shapes that Magic writes for a 0p35 unit.
WIDTH     = _TECH["res.width"]
HEAD      = _TECH["res.head"]
URPM_MIN  = _TECH["urpm.width"]
SLOT      = (0.19, 2.00)
BORDER    = 0.08
RES_GROW  = 0.08      # POLYRES reaches into each head by this much
NPC_GROW  = 0.095
URPM_GROW = 0.20
SHEET     = 2000.0    # ohm per square of the body, nominal
MODEL     = "sky130_fd_pr__res_xhigh_po_0p35"


def unit_length(body):
    """Resistor length as Magic extracts it (the body plus 0.08 um a head)."""
    return round(body + 0.16, 6)


def nominal_ohm(body):
    return SHEET * unit_length(body) / WIDTH


def resistor(canvas, x, y, body):
    """Vertical unit centred at (x, y); returns the centres of its two heads.

    The caller draws URPM, PSDM and NPC once over a row of units, so that
    neighbouring units share one implant window.
    """
    half = WIDTH / 2
    end = body / 2 + HEAD
    canvas.box("poly", x - half, y - end, x + half, y + end)
    canvas.box("polyres", x - half, y - body / 2 - RES_GROW, x + half, y + body / 2 + RES_GROW)
    heads = []
    for sign in (-1, 1):
        near, far = y + sign * body / 2, y + sign * end
        low, high = min(near, far), max(near, far)
        canvas.box("licon", x - SLOT[0] / 2, low + BORDER, x + SLOT[0] / 2, high - BORDER)
        canvas.box("li", x - half, low, x + half, high)
        heads.append((x, round((low + high) / 2, 6)))
    return heads


def implants(canvas, x0, y0, x1, y1):
    """URPM, PSDM and NPC over resistor poly spanning the box given."""
    grow = URPM_GROW
    low_x, high_x = x0 - grow, x1 + grow
    if high_x - low_x < URPM_MIN:
        middle = (x0 + x1) / 2
        low_x, high_x = middle - URPM_MIN / 2, middle + URPM_MIN / 2
    snap = canvas.tech.snap
    box = (snap(low_x), snap(y0 - grow), snap(high_x), snap(y1 + grow))
    canvas.box("urpm", *box)
    canvas.box("psdm", *box)
    canvas.box("npc", snap(x0 - NPC_GROW), snap(y0 - NPC_GROW), snap(x1 + NPC_GROW),
               snap(y1 + NPC_GROW))
    return box
