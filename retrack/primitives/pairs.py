# ----------------------------------------------------------------------------
# pairs.py   differential pair and current mirror
# ----------------------------------------------------------------------------
from ..netlist import Device, Netlist
from ..tech import load
from .matched import matched_array



def _fingers(fingers, letters=("A", "B")):
    if isinstance(fingers, dict):
        return dict(fingers)
    return {letter: fingers for letter in letters}


def diff_pair(dev, w, l, fingers, pattern, dummies=1, ring="ptap", name="diff_pair",
              centroid=True, kit="sky130"):
    """Matched pair A (da, ga) and B (db, gb) on a common source s, body b."""
    tech = load(kit)
    model = tech.device(dev, w=w, l=l)["model"]
    counts = _fingers(fingers)
    netlist = Netlist(name, ["da", "db", "ga", "gb", "s", "b"])
    netlist.add(Device("MA", model, "da", "ga", "s", "b", w, l, counts["A"], group="A"))
    netlist.add(Device("MB", model, "db", "gb", "s", "b", w, l, counts["B"], group="B"))
    sides = {"da": "left", "ga": "left", "db": "right", "gb": "right", "s": "both"}
    return matched_array(netlist, dev, w, l, counts, pattern, dummies, ring, sides,
                         tie="b", centroid=centroid, kit=kit)


def current_mirror(dev, w, l, fingers, pattern, dummies=1, ring="ptap", name="current_mirror",
                   centroid=True, kit="sky130"):
    """Diode-connected A (ref) mirrored into B (out) on a common source s, body b."""
    tech = load(kit)
    model = tech.device(dev, w=w, l=l)["model"]
    counts = _fingers(fingers)
    netlist = Netlist(name, ["ref", "out", "s", "b"])
    netlist.add(Device("MA", model, "ref", "ref", "s", "b", w, l, counts["A"], group="A"))
    netlist.add(Device("MB", model, "out", "ref", "s", "b", w, l, counts["B"], group="B"))
    sides = {"ref": "left", "out": "right", "s": "both"}
    return matched_array(netlist, dev, w, l, counts, pattern, dummies, ring, sides,
                         tie="b", centroid=centroid, kit=kit)
