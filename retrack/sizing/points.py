# ----------------------------------------------------------------------------
# points.py   device entries and operating points from the tables
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .gmid import sweep
from .inputs import SizingError, vt_mismatch


# ---------------------------------------------------------- device entries ---

def device(kind, total, l):
    """One finger up to 4 um, else fingers of 2 um, or of 4 um beyond 32 um."""
    if total <= 4:
        return {"device": kind, "w": round(total, 4), "l": l, "fingers": 1}
    width = 2.0 if total <= 32 else 4.0
    return {"device": kind, "w": width, "l": l, "fingers": max(1, round(total / width))}


def drawn_device(entry, fingers=1):
    """Device dict of a (device, W, L[, fingers]) entry of a cell."""
    kind, w, l, *rest = entry
    return {"device": kind, "w": w, "l": l, "fingers": rest[0] if rest else fingers}


def total_width(entry):
    return entry["w"] * entry["fingers"]


def pelgrom(entry):
    """VT mismatch sigma in V of one device dict, by its gate area."""
    return vt_mismatch(entry["device"]) / math.sqrt(total_width(entry) * entry["l"])


def describe(entry):
    extra = f" x {entry['stack']} pairs" if "stack" in entry else ""
    return (f"{entry['device']} W {total_width(entry):g} um ({entry['fingers']} x "
            f"{entry['w']:g}) L {entry['l']:g} um{extra}")


# -------------------------------------------------------- operating points ---

@dataclass
class Point:
    vgs: float
    gm_id: float
    gm: float
    gds: float
    gm_gds: float
    cgg: float
    current: float
    body: float

    @property
    def vdsat(self):
        return 2 / self.gm_id


def point(entry, corner, current, body=0.0):
    """Operating point of a device dict at a current, from the gm/ID table."""
    table = sweep(entry["device"], corner)
    l = entry["l"]
    density = current * 1e6 / total_width(entry)
    body = min(max(body, table.bodies[0]), table.bodies[-1])
    curve = table.curve(l, table.bodies[0])
    low, high = curve.vgs[0], curve.vgs[-1]
    if not table.at(l, vgs=low, body=body)["id_w"] <= density <= \
            table.at(l, vgs=high, body=body)["id_w"]:
        raise SizingError(f"{density:g} uA/um lies outside the table of {entry['device']} "
                          f"at L = {l}")
    for _ in range(50):
        middle = (low + high) / 2
        if table.at(l, vgs=middle, body=body)["id_w"] < density:
            low = middle
        else:
            high = middle
    found = table.at(l, vgs=(low + high) / 2, body=body)
    gm = found["gm_id"] * current
    return Point(vgs=found["vgs"], gm_id=found["gm_id"], gm=gm, gds=gm / found["gm_gds"],
                 gm_gds=found["gm_gds"], cgg=gm / (2 * math.pi * found["ft"]),
                 current=current, body=body)


def pair_point(entry, corner, current, gate):
    """Input pair point with the body effect of its source above vss."""
    body = 0.3
    for _ in range(6):
        found = point(entry, corner, current, body)
        body = max(gate - found.vgs, 0.0)
    return found
