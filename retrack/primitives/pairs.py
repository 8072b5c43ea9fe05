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


# ----------------------------------------------------------- general group ---

def matched_group(devices, dev, w, l, pattern, dummies=1, ring="ptap", name="matched",
                  sides=None, centroid=True, order=None, kit="sky130"):
    """Devices of one type and size drawn as one array.

    devices maps a letter to (drain, gate, source, fingers). Every net becomes
    a port with a rail; by default nets of the first letter go left, nets
    shared by several letters go both ways, and the rest go right.
    """
    tech = load(kit)
    model = tech.device(dev, w=w, l=l)["model"]
    if not devices:
        raise ValueError(f"{name}: no devices were given")
    ports, users = [], {}
    for letter, (drain, gate, source, _) in devices.items():
        for net in (drain, gate, source):
            if net == "b":
                raise ValueError(f"{name}: net name 'b' is kept for the body")
            if net not in ports:
                ports.append(net)
            users.setdefault(net, set()).add(letter)
    if order is not None:
        if sorted(order) != sorted(ports):
            raise ValueError(f"{name}: port order {order} does not name the nets {ports}")
        ports = list(order)
    netlist = Netlist(name, ports + ["b"])
    counts = {}
    for letter, (drain, gate, source, fingers) in devices.items():
        netlist.add(Device(f"M{letter}", model, drain, gate, source, "b", w, l, fingers,
                           group=letter))
        counts[letter] = fingers
    if sides is None:
        first = next(iter(devices))
        sides = {net: "both" if len(users[net]) > 1 else
                 "left" if first in users[net] else "right" for net in ports}
    missing = [net for net in ports if net not in sides]
    if missing:
        raise ValueError(f"{name}: no rail side for {', '.join(missing)}")
    return matched_array(netlist, dev, w, l, counts, pattern, dummies, ring, sides,
                         tie="b", centroid=centroid, kit=kit)


def cascode_pair(dev, w, l, fingers, pattern, dummies=1, ring="ptap", name="cascode_pair",
                 centroid=True, kit="sky130"):
    """Matched pair A (da, g, sa) and B (db, g, sb) on one gate, body b."""
    counts = _fingers(fingers)
    devices = {"A": ("da", "g", "sa", counts["A"]), "B": ("db", "g", "sb", counts["B"])}
    sides = {"da": "left", "sa": "left", "db": "right", "sb": "right", "g": "both"}
    return matched_group(devices, dev, w, l, pattern, dummies, ring, name, sides, centroid,
                         ["da", "db", "g", "sa", "sb"], kit)


def mirror(dev, w, l, outputs, pattern, dummies=1, ring="ptap", name="mirror",
           centroid=True, kit="sky130"):
    """Diode A (ref) mirrored into outputs {net: fingers} on source s, body b.

    outputs gives the reference first: {"ref": 1, "out1": 4, ...}. Letters
    follow the order given.
    """
    nets = list(outputs)
    if len(nets) < 2:
        raise ValueError(f"{name}: a mirror needs a reference and at least one output")
    letters = "ABCEFGHIJKLMNOPQRSTUVWXYZ"
    devices = {letters[0]: (nets[0], nets[0], "s", outputs[nets[0]])}
    for index, net in enumerate(nets[1:], start=1):
        devices[letters[index]] = (net, nets[0], "s", outputs[net])
    sides = {net: "left" for net in nets[:1]}
    sides.update({net: "right" for net in nets[1:]})
    sides["s"] = "both"
    return matched_group(devices, dev, w, l, pattern, dummies, ring, name, sides, centroid,
                         kit=kit)


def single(dev, w, l, fingers, dummies=0, ring="ptap", name="mos", kit="sky130"):
    """One device d, g, s, body b."""
    devices = {"A": ("d", "g", "s", fingers)}
    sides = {"d": "left", "g": "right", "s": "right"}
    return matched_group(devices, dev, w, l, "A", dummies, ring, name, sides, False, kit=kit)


def transmission_gate(nmos, pmos, name="tgate", kit="sky130"):
    """NMOS and PMOS of a switch between a and z, gates on on and off.

    nmos and pmos are (device, w, l, fingers). Each is drawn in its own ring,
    the PMOS in its well, and the level above joins a and z.
    """
    sides = {"a": "left", "z": "right", "on": "right", "off": "right"}
    built = []
    for kind, (dev, w, l, fingers), gate, ring in (("n", nmos, "on", "ptap"),
                                                    ("p", pmos, "off", "ntap")):
        if kind == "p" and l < 0.35:
            raise ValueError(f"{name}: the PMOS of a transmission gate needs L of 0.35 um "
                             f"or more, not {l}")
        devices = {"A": ("a", gate, "z", fingers)}
        built.append(matched_group(devices, dev, w, l, "A", 0, ring, f"{name}_{kind}",
                                   {"a": "left", "z": "right", gate: "right"}, False,
                                   kit=kit))
    return tuple(built)
