# ----------------------------------------------------------------------------
# switches.py   transmission gates with drivers, pseudo-resistors
# ----------------------------------------------------------------------------
from .pairs import matched_group

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# drivers: every PMOS at L of 1 um or more, because an off PMOS at L 0.35
# leaks about 284 nA per um at ff_hot
DRIVER_N = (NFET, 0.42, 0.5)
DRIVER_P = (PFET, 0.42, 1.0)
LETTERS  = "ABCEFGHIJKLMNOPQRSTUVWXYZ"


class SwitchError(ValueError):
    pass


def gate_nets(phase):
    """Nets of a phase that drive the NMOS (on) and PMOS (off) gates."""
    return f"{phase}_on", f"{phase}_off"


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


def switch_parts(gates, inputs, ors=None, name="switch", dummies=1, driver_n=DRIVER_N,
                 driver_p=DRIVER_P, sides=None):
    """(name, built, nets) of transmission gates and their drivers.

    gates lists (label, nmos, pmos, throws), one array pair of one size each;
    nmos and pmos are (device, w, l), and throws lists (a, z, phase), phase
    being one of inputs or a key of ors. Each input has one inverter, so that
    it sees one gate load, and a second inverter that drives the NMOS gates.
    An OR phase is a NAND of its inputs' complements followed by an inverter.
    The throws are drawn in the order given with the second half mirrored, so
    twins listed at k and at half + k sit point-symmetric. sides maps a net
    to its rail side in the gate arrays (both by default).
    """
    ors = ors or {}
    known = set(inputs) | set(ors)
    for phase, members in ors.items():
        if len(members) != 2 or any(member not in inputs for member in members):
            raise SwitchError(f"{name}: OR phase {phase} needs two of the inputs, not {members}")
    if driver_p[2] < 1.0:
        raise SwitchError(f"{name}: a driver PMOS needs L of 1 um or more, not {driver_p[2]}")
    sides = sides or {}
    found = []

    # transmission gates
    for label, nmos, pmos, throws in gates:
        for a, z, phase in throws:
            if phase not in known:
                raise SwitchError(f"{name}: throw {a}-{z} names phase {phase}, which is "
                                  "neither an input nor an OR of inputs")
        if pmos[2] < 0.35:
            raise SwitchError(f"{name}: the PMOS of a transmission gate needs L of 0.35 um "
                              f"or more, not {pmos[2]}")
        letters = _letters(len(throws), name)
        for kind, (dev, w, l), ring, pick in (("n", nmos, "ptap", 0), ("p", pmos, "ntap", 1)):
            devices = {letter: (a, gate_nets(phase)[pick], z, 1)
                       for letter, (a, z, phase) in zip(letters, throws)}
            nets = []
            for a, z, phase in throws:
                nets += [net for net in (a, gate_nets(phase)[pick], z) if net not in nets]
            rails = {net: sides.get(net, "both") for net in nets}
            built = matched_group(devices, dev, w, l, _mirrored(letters), dummies, ring,
                                  f"{name}_{label}_{kind}", rails, centroid=False,
                                  order=_rail_order(nets, rails))
            found.append((f"{name}_{label}_{kind}", built,
                          {net: net for net in built.netlist.ports[:-1]} |
                          {"b": "vss" if kind == "n" else "vdd"}))

    # drivers: in -> off -> on, and for an OR, NAND of the offs -> on -> off
    devices_n, devices_p = {}, {}
    for phase in inputs:
        on, off = gate_nets(phase)
        devices_n[f"{phase}:1"] = (off, phase, "vss")
        devices_n[f"{phase}:2"] = (on, off, "vss")
        devices_p[f"{phase}:1"] = (off, phase, "vdd")
        devices_p[f"{phase}:2"] = (on, off, "vdd")
    for phase, (first, second) in ors.items():
        on, off = gate_nets(phase)
        middle = f"{phase}_nand"
        devices_n[f"{phase}:1"] = (on, gate_nets(first)[1], middle)
        devices_n[f"{phase}:2"] = (middle, gate_nets(second)[1], "vss")
        devices_n[f"{phase}:3"] = (off, on, "vss")
        devices_p[f"{phase}:1"] = (on, gate_nets(first)[1], "vdd")
        devices_p[f"{phase}:2"] = (on, gate_nets(second)[1], "vdd")
        devices_p[f"{phase}:3"] = (off, on, "vdd")
    for kind, devices, (dev, w, l), ring, supply in (("n", devices_n, driver_n, "ptap", "vss"),
                                                       ("p", devices_p, driver_p, "ntap", "vdd")):
        letters = _letters(len(devices), name)
        table = {letter: (*terminals, 1) for letter, terminals in zip(letters, devices.values())}
        built = matched_group(table, dev, w, l, letters, 0, ring, f"{name}_drive_{kind}",
                              centroid=False)
        found.append((f"{name}_drive_{kind}", built,
                      {net: net for net in built.netlist.ports[:-1]} | {"b": supply}))
    return found


def switch(nmos, pmos, throws, inputs=("ctl",), ors=None, name="switch", dummies=1,
           driver_n=DRIVER_N, driver_p=DRIVER_P):
    """Transmission gates with their own drivers, placed and routed as one cell."""
    from ..blocks.compose import PITCH, Composite

    parts = switch_parts([("gate", nmos, pmos, throws)], inputs, ors, name, dummies, driver_n,
                         driver_p)
    ends = []
    for a, z, _ in throws:
        ends += [net for net in (a, z) if net not in ends]
    ports = ["vdd", "vss", *inputs, *ends]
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

    # the ends of the first pair on the left, of the second on the right, and
    # the inner nodes on their buses only
    nets, rails = [], {}
    for index, (top, bottom) in enumerate(ends):
        for net in (top, bottom):
            rails[net] = "left" if index == 0 else "right" if index == 1 else "both"
            nets.append(net)
    for terminals in entries:
        for net in terminals:
            if net not in rails:
                rails[net] = None
                nets.append(net)
    built = matched_group(devices, dev, w, l, pattern, 1, "ptap", name, rails,
                          centroid=False, order=_rail_order(nets, rails))
    return [(name, built, {net: net for net in built.netlist.ports[:-1]} | {"b": "vss"})]


def pseudo_resistor(dev, w, l, stack, ends=(("a", "z"),), name="pseudo"):
    """Pseudo-resistors between each pair of ends, as one cell with body at vss."""
    from ..blocks.compose import PITCH, Composite

    parts = pseudo_parts(dev, w, l, stack, ends, name)
    ports = ["vss"] + [net for pair in ends for net in pair]
    cell = Composite(name, ports)
    for part, built, nets in parts:
        cell.add(part, built, nets)
    cell.stack([part for part, _, _ in parts], [], [], 3 * PITCH)
    cell.bottom_ports(ports, 6 * PITCH, 4 * PITCH)
    inner = sorted({nets[port] for _, built, nets in parts for port in built.pins} - set(ports))
    cell.wire(inner + ports)
    return cell.built()
