# ----------------------------------------------------------------------------
# switches.py   switch network of the interleaved C2 integrator
# ----------------------------------------------------------------------------
import math

from ..primitives.matched import on_grid
from ..primitives.switches import pseudo_parts, switch_parts
from .compose import PITCH, Composite

PORTS = ["vdd", "vss", "vcm", "vrefp", "vrefn", "sump", "sumn", "outp", "outn",
         "c2ap_top", "c2ap_bot", "c2an_top", "c2an_bot", "c2bp_top", "c2bp_bot", "c2bn_top",
         "c2bn_bot", "ph1a", "ph2a_up", "ph2a_dn", "ph1b", "ph2b_up", "ph2b_dn", "rst_sum",
         "rst_cf"]

GAP = 3 * PITCH


def _sizes():
    from ..sizing.inputs import read_sizes
    return read_sizes()


def _gate(entry):
    return entry["device"], entry["w"], entry["l"]


def capacitor_throws(cap):
    """Top and bottom plate throws of C2a or C2b, p side first, n twins after.

    Up puts vrefp on the p bottom plate and vrefn on the n one, down the
    reverse (the table of phase inputs of the interleaved integrator).
    """
    top, bottom = [], []
    for side, up, down in (("p", "vrefp", "vrefn"), ("n", "vrefn", "vrefp")):
        plate = f"c2{cap}{side}"
        top += [(f"{plate}_top", f"sum{side}", f"ph2{cap}"),
                (f"{plate}_top", "vcm", f"ph1{cap}")]
        bottom += [(f"{plate}_bot", "vcm", f"ph1{cap}"),
                   (f"{plate}_bot", up, f"ph2{cap}_up"),
                   (f"{plate}_bot", down, f"ph2{cap}_dn")]
    return top, bottom


def reset_throws():
    """Start-up gates to vcm and the gates across Cf, p side first."""
    return [(f"sum{side}", net, phase)
            for side in ("p", "n")
            for net, phase in (("vcm", "rst_sum"), (f"out{side}", "rst_cf"))]


def sides():
    """Rails of the p side's nets on the left and the n side's on the right."""
    found = {}
    for side, place in (("p", "left"), ("n", "right")):
        for net in (f"sum{side}", f"out{side}", f"c2a{side}_top", f"c2a{side}_bot",
                    f"c2b{side}_top", f"c2b{side}_bot"):
            found[net] = place
    return found


def parts(sizes=None):
    sizes = sizes or _sizes()
    gates, pseudo = sizes["switches"], sizes["pseudo_resistor"]["feedback"]
    found = []
    for cap in ("a", "b"):
        top, bottom = capacitor_throws(cap)
        found += switch_parts([("top", _gate(gates["top_n"]), _gate(gates["top_p"]), top),
                               ("bottom", _gate(gates["bottom_n"]), _gate(gates["bottom_p"]),
                                bottom)],
                              [f"ph1{cap}", f"ph2{cap}_up", f"ph2{cap}_dn"],
                              {f"ph2{cap}": (f"ph2{cap}_up", f"ph2{cap}_dn")},
                              name=f"sw{cap}", sides=sides())
    found += switch_parts([("gate", _gate(gates["reset_n"]), _gate(gates["reset_p"]),
                            reset_throws())],
                          ["rst_sum", "rst_cf"], name="swr", sides=sides())
    found += pseudo_parts(pseudo["device"], pseudo["w"], pseudo["l"], pseudo["stack"],
                          [("sump", "outp"), ("sumn", "outn")], name="pseudo")
    return found


def fe_switches(sizes=None, route=True):
    cell = Composite("fe_switches", PORTS)
    for name, part, nets in parts(sizes):
        cell.add(name, part, nets)
    floorplan(cell)
    if route:
        inner = sorted({part.net(port) for part in cell.parts for port in part.built.pins}
                       - set(PORTS))
        twins = [(net, net[:-1] + "n") for net in inner
                 if net.endswith("_p") and net[:-1] + "n" in inner]
        cell.wire([net for net in inner if net not in {n for pair in twins for n in pair}]
                  + ORDER, PAIRS + twins)
    return cell.built()


PAIRS = [("sump", "sumn"), ("c2ap_top", "c2an_top"), ("c2bp_top", "c2bn_top"),
         ("outp", "outn"), ("c2ap_bot", "c2an_bot"), ("c2bp_bot", "c2bn_bot")]
ORDER = ["ph1a", "ph2a_up", "ph2a_dn", "ph1b",
         "ph2b_up", "ph2b_dn", "rst_sum", "rst_cf", "vrefp", "vrefn", "vcm", "vss", "vdd"]

# Each capacitor's gates and drivers keep to their own band, so that the
# phase lines of one never pass the top plate of the other, which floats for
# the gap at every event. The summing-node gates sit between the two.
BANDS = [["swa_drive_n"], ["swa_drive_p"], ["swa_bottom_n"], ["swa_bottom_p"], ["swa_top_n"],
         ["swa_top_p"], ["pseudo"], ["swr_drive_n"], ["swr_drive_p"], ["swr_gate_n"],
         ["swr_gate_p"], ["swb_top_n"], ["swb_top_p"], ["swb_bottom_n"], ["swb_bottom_p"],
         ["swb_drive_n"], ["swb_drive_p"]]

BELOW = ["vss", "ph1a", "ph2a_up", "ph2a_dn", "vdd"]
ABOVE = ["vss", "ph1b", "ph2b_up", "ph2b_dn", "vdd"]
# (net of the left edge, band that it faces); the right edge takes the n twin
EDGES = [("c2ap_bot", "swa_bottom_n"), ("c2ap_top", "swa_top_n"), ("sump", "swr_gate_n"),
         ("outp", "swr_gate_p"), ("c2bp_top", "swb_top_p"), ("c2bp_bot", "swb_bottom_p")]
MIDDLE = ["vrefp", "vcm", "vrefn", "rst_sum", "rst_cf"]


def floorplan(cell):
    by_name = {part.name: part for part in cell.parts}
    y, widest = 0.0, 0.0
    for band in BANDS:
        sizes = [cell.size(by_name[name].built) for name in band]
        total = sum(x1 - x0 for x0, _, x1, _ in sizes) + GAP * (len(band) - 1)
        x = -total / 2
        low = min(y0 for _, y0, _, _ in sizes)
        top = y
        for name, (x0, y0, x1, y1) in zip(band, sizes):
            part = by_name[name]
            part.offset = (on_grid(x - x0, round), on_grid(y - low, math.ceil))
            x += x1 - x0 + GAP
            top = max(top, part.offset[1] + y1)
            widest = max(widest, abs(part.offset[0] + x0), abs(part.offset[0] + x1))
        y = top + GAP

    # ports: phases of each capacitor beside its drivers, plate and summing
    # nets on the edges facing their gates, references and resets beside the
    # summing-node gates
    edge = on_grid(widest + 2 * GAP, math.ceil)
    cell.bottom_ports(BELOW, 2 * GAP, 4 * PITCH)
    cell.row_ports(ABOVE, on_grid(y + GAP, math.ceil), 4 * PITCH)
    for net, band in EDGES:
        part = by_name[band]
        middle = on_grid(part.offset[1] + sum(cell.size(part.built)[1::2]) / 2, round)
        twin = net.replace("p_", "n_") if "p_" in net else net[:-1] + "n"
        cell.port(net, "m3", (-edge - 0.4, middle - 0.2, -edge + 0.4, middle + 0.2))
        cell.port(twin, "m3", (edge - 0.4, middle - 0.2, edge + 0.4, middle + 0.2))
    pseudo = by_name["pseudo"]
    middle = pseudo.offset[1] + sum(cell.size(pseudo.built)[1::2]) / 2
    for index, net in enumerate(MIDDLE):
        level = on_grid(middle + (index - (len(MIDDLE) - 1) / 2) * 2 * PITCH, round)
        side = -1 if index % 2 == 0 else 1
        cell.port(net, "m3", (side * edge - 0.4, level - 0.2, side * edge + 0.4, level + 0.2))
