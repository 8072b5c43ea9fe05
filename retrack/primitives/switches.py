# ----------------------------------------------------------------------------
# switches.py   transmission gates with drivers, pseudo-resistors
# ----------------------------------------------------------------------------
from ..sizing.drawn import DRIVER_N, DRIVER_P
from .pairs import matched_group

LETTERS  = "ABCEFGHIJKLMNOPQRSTUVWXYZ"


class SwitchError(ValueError):
    pass


def gate_nets(phase, side=""):
    """Nets of a phase that drive the NMOS (on) and PMOS (off) gates of one side."""
    suffix = f"_{side}" if side else ""
    return f"{phase}_on{suffix}", f"{phase}_off{suffix}"


def _letters(count, name):
    if count > len(LETTERS):
        raise SwitchError(f"{name}: {count} devices in one array, at most {len(LETTERS)}")
    return LETTERS[:count]


def _mirrored(letters):
    """Pattern of twins placed point-symmetric: the first half left, the second
    half mirrored on the right, so that twin k of each half faces twin k."""
    half = len(letters) // 2
    return letters[:half] + letters[half:][::-1]


def _rail_order(nets, rails):
    """Port order that gives each left rail the slot of its right twin.

    Rails are stacked outward in port order on each side, so shared nets come
    first and the left and right nets follow in pairs, in the order they were
    met.
    """
    left = [net for net in nets if rails[net] == "left"]
    right = [net for net in nets if rails[net] == "right"]
    if len(left) != len(right):
        raise SwitchError(f"{len(left)} nets on the left and {len(right)} on the right "
                          "cannot face each other")
    shared = [net for net in nets if rails[net] not in ("left", "right")]
    return shared + [net for pair in zip(left, right) for net in pair]


def _side(throw, sides):
    """p for a throw whose nets lie on the left, n for the right, else none."""
    found = {sides.get(net) for net in throw[:2]} - {None, "both"}
    if len(found) > 1:
        raise SwitchError(f"throw {throw[0]}-{throw[1]} joins nets of both sides")
    return {"left": "p", "right": "n"}.get(found.pop(), "") if found else ""


def switch_parts(gates, inputs, ors=None, name="switch", dummies=1, driver_n=DRIVER_N,
                 driver_p=DRIVER_P, sides=None):
    """(name, built, nets) of transmission gates and their drivers.

    gates lists (label, nmos, pmos, throws), one array pair of one size each;
    nmos and pmos are (device, w, l), and throws lists (a, z, phase), phase
    being one of inputs or a key of ors. sides maps a net to the left or right
    rails, and a throw on a left net belongs to side p, on a right net to
    side n. Each input has one inverter, so that it sees one gate load. Each
    side then has its own inverter to the NMOS gates and one more to the PMOS
    gates, so that the gate lines of the two sides are mirror images. An OR
    phase is a NAND of its inputs' complements on each side. The throws are
    drawn in the order given with the second half mirrored, so twins listed
    at k and at half + k sit point-symmetric.
    """
    ors = ors or {}
    known = set(inputs) | set(ors)
    for phase, members in ors.items():
        if len(members) != 2 or any(member not in inputs for member in members):
            raise SwitchError(f"{name}: OR phase {phase} needs two of the inputs, not {members}")
    if driver_p[2] < 1.0:
        raise SwitchError(f"{name}: a driver PMOS needs L of 1 um or more, not {driver_p[2]}")
    sides = dict(sides or {})
    found = []

    # transmission gates
    used = {}
    for label, nmos, pmos, throws in gates:
        for a, z, phase in throws:
            if phase not in known:
                raise SwitchError(f"{name}: throw {a}-{z} names phase {phase}, which is "
                                  "neither an input nor an OR of inputs")
        if pmos[2] < 0.35:
            raise SwitchError(f"{name}: the PMOS of a transmission gate needs L of 0.35 um "
                              f"or more, not {pmos[2]}")
        letters = _letters(len(throws), name)
        marked = [(a, z, phase, _side((a, z), sides)) for a, z, phase in throws]
        for _, _, phase, side in marked:
            used.setdefault(phase, set()).add(side)
        for kind, (dev, w, l), ring, pick in (("n", nmos, "ptap", 0), ("p", pmos, "ntap", 1)):
            devices = {letter: (a, gate_nets(phase, side)[pick], z, 1)
                       for letter, (a, z, phase, side) in zip(letters, marked)}
            nets = []
            for a, z, phase, side in marked:
                nets += [net for net in (a, gate_nets(phase, side)[pick], z) if net not in nets]
            rails = {net: sides.get(net, "both") for net in nets}
            for _, _, phase, side in marked:
                for net in gate_nets(phase, side):
                    rails[net] = {"p": "left", "n": "right"}.get(side, "both")
            built = matched_group(devices, dev, w, l, _mirrored(letters), dummies, ring,
                                  f"{name}_{label}_{kind}", {net: rails[net] for net in nets},
                                  centroid=False, order=_rail_order(nets, rails))
            found.append((f"{name}_{label}_{kind}", built,
                          {net: net for net in built.netlist.ports[:-1]} |
                          {"b": "vss" if kind == "n" else "vdd"}))

    # drivers: in -> in_b shared, then on each side in_b -> on -> off, and for
    # an OR, NAND of the members' in_b -> on -> off
    groups = {"p": ([], []), "": ([], []), "n": ([], [])}
    for phase in inputs:
        low = f"{phase}_b"
        groups[""][0].append((low, phase, "vss"))
        groups[""][1].append((low, phase, "vdd"))
        for side in sorted(used.get(phase, ())):
            on, off = gate_nets(phase, side)
            groups[side][0].extend([(on, low, "vss"), (off, on, "vss")])
            groups[side][1].extend([(on, low, "vdd"), (off, on, "vdd")])
    for phase, (first, second) in ors.items():
        for side in sorted(used.get(phase, ())):
            on, off = gate_nets(phase, side)
            middle = f"{phase}_nand{'_' + side if side else ''}"
            groups[side][0].extend([(on, f"{first}_b", middle), (middle, f"{second}_b", "vss"),
                                    (off, on, "vss")])
            groups[side][1].extend([(on, f"{first}_b", "vdd"), (on, f"{second}_b", "vdd"),
                                    (off, on, "vdd")])
    for kind, pick, (dev, w, l), ring, supply in (("n", 0, driver_n, "ptap", "vss"),
                                                   ("p", 1, driver_p, "ntap", "vdd")):
        left, middle, right = (groups[side][pick] for side in ("p", "", "n"))
        ordered = left + middle + right
        letters = _letters(len(ordered), name)
        table = {letter: (*terminals, 1) for letter, terminals in zip(letters, ordered)}
        pattern = letters[:len(left) + len(middle)] + letters[len(left) + len(middle):][::-1]
        nets, rails = [], {}
        for terminals, place in ([(t, "left") for t in left] + [(t, "both") for t in middle] +
                                 [(t, "right") for t in right]):
            for net in terminals:
                if net not in rails:
                    nets.append(net)
                    rails[net] = place
        for net in nets:
            if net in (supply, *inputs) or net.endswith("_b"):
                rails[net] = "both"
        built = matched_group(table, dev, w, l, pattern, 0, ring, f"{name}_drive_{kind}",
                              rails, centroid=False, order=_rail_order(nets, rails))
        found.append((f"{name}_drive_{kind}", built,
                      {net: net for net in built.netlist.ports[:-1]} | {"b": supply}))
    return found


def switch(nmos, pmos, throws, inputs=("ctl",), ors=None, name="switch", dummies=1,
           driver_n=DRIVER_N, driver_p=DRIVER_P):
    """Transmission gates with their own drivers, placed and routed as one cell."""
    parts = switch_parts([("gate", nmos, pmos, throws)], inputs, ors, name, dummies, driver_n,
                         driver_p)
    ends = []
    for a, z, _ in throws:
        ends += [net for net in (a, z) if net not in ends]
    return _routed(name, ["vdd", "vss", *inputs, *ends], parts)


def _routed(name, ports, parts):
    """One cell of parts stacked on the axis, its ports in a row below."""
    from ..blocks.compose import PITCH, Composite

    cell = Composite(name, ports)
    for part, built, nets in parts:
        cell.add(part, built, nets)
    cell.stack([part for part, _, _ in parts], [], [], 3 * PITCH)
    cell.bottom_ports(ports, 6 * PITCH, 4 * PITCH)
    inner = sorted({nets[port] for _, built, nets in parts for port in built.pins} - set(ports))
    cell.wire(inner + ports)
    return cell.built()


# -------------------------------------------------------- pseudo-resistors ---

def pseudo_parts(dev, w, l, stack, ends, name="pseudo"):
    """NMOS pairs, gates on their middle node and body at vss, stacked stack
    deep between each (top, bottom) of ends.

    With two ends the second is drawn mirrored, so that each device of one
    faces its twin of the other.
    """
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise SwitchError(f"{name}: stack must be a whole number of pairs, not {stack!r}")
    if not dev.startswith("nfet"):
        raise SwitchError(f"{name}: pseudo-resistor pairs are NMOS with the body at vss, "
                          f"not {dev}")
    entries = []
    for index, (top, bottom) in enumerate(ends):
        upper = top
        for level in range(stack):
            middle = f"{name}{index}_m{level}"
            lower = bottom if level == stack - 1 else f"{name}{index}_n{level}"
            entries += [(upper, middle, middle), (lower, middle, middle)]
            upper = lower
    letters = _letters(len(entries), name)
    devices = {letter: (*terminals, 1) for letter, terminals in zip(letters, entries)}
    pattern = _mirrored(letters) if len(ends) == 2 else letters

    # the nets of the first pair on the left and of the second on the right;
    # an inner node needs its rail too, which joins its gate and strip buses
    nets, rails = [], {}
    for index, (top, bottom) in enumerate(ends):
        side = "left" if index == 0 else "right" if index == 1 else "both"
        for terminals in entries[2 * stack * index:2 * stack * (index + 1)]:
            for net in terminals:
                if net not in rails:
                    rails[net] = side
                    nets.append(net)
    if len(ends) == 1:
        rails = {net: "both" for net in nets} | {ends[0][0]: "left", ends[0][1]: "right"}
    built = matched_group(devices, dev, w, l, pattern, 1, "ptap", name, rails,
                          centroid=False, order=_rail_order(nets, rails))
    return [(name, built, {net: net for net in built.netlist.ports[:-1]} | {"b": "vss"})]


def pseudo_resistor(dev, w, l, stack, ends=(("a", "z"),), name="pseudo"):
    """Pseudo-resistors between each pair of ends, as one cell with body at vss."""
    ports = ["vss"] + [net for pair in ends for net in pair]
    return _routed(name, ports, pseudo_parts(dev, w, l, stack, ends, name))
