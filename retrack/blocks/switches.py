# ----------------------------------------------------------------------------
# switches.py   switch network of the interleaved C2 integrator
# ----------------------------------------------------------------------------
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
        cell.wire(inner + ORDER, PAIRS)
    return cell.built()


PAIRS = [("sump", "sumn"), ("c2ap_top", "c2an_top"), ("c2bp_top", "c2bn_top"),
         ("outp", "outn")]
ORDER = ["c2ap_bot", "c2an_bot", "c2bp_bot", "c2bn_bot", "ph1a", "ph2a_up", "ph2a_dn", "ph1b",
         "ph2b_up", "ph2b_dn", "rst_sum", "rst_cf", "vrefp", "vrefn", "vcm", "vss", "vdd"]

BOTTOM = ["vss", "outp", "sump", "c2ap_top", "c2ap_bot", "c2bp_top", "c2bp_bot", "ph1a",
          "ph2a_up", "ph2a_dn", "rst_sum", "vrefp", "vcm", "vrefn", "rst_cf", "ph1b", "ph2b_up",
          "ph2b_dn", "c2bn_bot", "c2bn_top", "c2an_bot", "c2an_top", "sumn", "outn", "vdd"]


def floorplan(cell):
    """Summing-node gates low on the axis, drivers beside them."""
    cell.stack(["pseudo", "swr_gate_n", "swr_gate_p", "swa_top_n", "swa_top_p", "swb_top_n",
                "swb_top_p", "swa_bottom_n", "swa_bottom_p", "swb_bottom_n", "swb_bottom_p"],
               ["swa_drive_n", "swa_drive_p", "swr_drive_n"],
               ["swb_drive_n", "swb_drive_p", "swr_drive_p"], GAP)
    cell.bottom_ports(BOTTOM, 2 * GAP, 4 * PITCH)
