# ----------------------------------------------------------------------------
# comparator.py   continuous-time comparator with highpass coupling
# ----------------------------------------------------------------------------
import math

from ..primitives import cap_array, current_mirror, diff_pair, matched_group, single
from ..primitives.divider import divider
from .compose import PITCH, Composite

PORTS = ["vdd", "vss", "outp", "outn", "vrefp", "vrefn", "ibias", "en", "rst", "out"]

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# devices that the sizing does not set
BIAS_UNIT    = (NFET, 1.0, 2.0)      # one finger carries a quarter of ibias
LOAD         = (PFET, 2.0, 1.0, 2)   # first-stage mirror
SECOND       = (PFET, 2.0, 1.0, 2)   # a copy of the load, driven by x1 and x2
SINK         = (NFET, 1.0, 1.0, 2)
PAIR_W       = 16.0                  # total W a side, since the offset is not stored
LOGIC_N      = (NFET, 0.42, 0.15)
LOGIC_P      = (PFET, 0.42, 1.0)
ENABLE       = (NFET, 2.0, 0.15, 2)
RESET_P_L    = 0.5                   # the off channel must not shunt the coupling node
RESISTOR     = 4.24                  # body of one divider unit, heads on the grid

# The drawn input takes about 55 fF with the wider pair, the reset gates and
# their half-size devices, against the 7.4 fF of the sized pair, so Chp grows
# from 6 to 16 units to keep the division above 0.92.
COUPLING_UNITS = 16

# With that division the sized taps (23 of 37 units) trip near 69 mV, so the
# taps take 23 of 39 units, which centres the trip points on 65 mV.
DIVIDER = (39, 23)

GAP = 3 * PITCH


def _sizes():
    from ..sizing.frontend import read_sizes
    return read_sizes()


def parts(sizes=None, pol="inc"):
    """(name, built, nets) of every part of one comparator.

    pol "inc" trips when outp - outn rises past the threshold, "dec" when it
    falls below minus the threshold; the two differ only in which OTA output
    each coupling capacitor takes.
    """
    if pol not in ("inc", "dec"):
        raise ValueError(f"pol must be inc or dec, not {pol!r}")
    sizes = sizes or _sizes()
    comparator = sizes["comparator"]
    pair = comparator["input_pair"]
    near, far = ("outp", "outn") if pol == "inc" else ("outn", "outp")
    found = []

    # first stage: the plus input pulls x1 down, which turns the output device on
    width, fingers = _split(max(pair["w"] * pair["fingers"], PAIR_W))
    built = diff_pair(pair["device"], width, pair["l"], fingers, "ABBA/BAAB", name="cmp_pair")
    found.append(("pair", built, {"da": "x2", "db": "x1", "ga": "cm", "gb": "cp",
                                  "s": "tail", "b": "vss"}))
    built = current_mirror(*LOAD[:3], LOAD[3], "ABBA", ring="ntap", name="cmp_load")
    found.append(("load", built, {"ref": "x2", "out": "x1", "s": "vdd", "b": "vdd"}))

    # Second stage: x1 and x2 drive a matched PMOS pair whose currents meet at
    # the output through an NMOS mirror, so the output trips where x1 equals x2
    # at every corner, and the output current never exceeds the reference branch.
    built = diff_pair(*SECOND[:3], SECOND[3], "ABBA", ring="ntap", name="cmp_second")
    found.append(("second", built, {"da": "y", "db": "out", "ga": "x2", "gb": "x1",
                                    "s": "vdd", "b": "vdd"}))
    built = current_mirror(*SINK[:3], SINK[3], "ABBA", name="cmp_sink")
    found.append(("sink", built, {"ref": "y", "out": "out", "s": "vss", "b": "vss"}))

    # bias of the first stage from ibias
    mirror = matched_group({"A": ("nb", "nb", "vss", 1), "B": ("tail", "nb", "vss", 2)},
                           *BIAS_UNIT, "BAB", name="cmp_bias", centroid=False,
                           sides={"nb": "left", "tail": "right", "vss": "both"})
    found.append(("bias", mirror, {"nb": "nb", "tail": "tail", "vss": "vss", "b": "vss"}))

    # coupling: Chp from the OTA outputs, pseudo-resistors to the divider taps
    caps = cap_array("cap_mim_m3_1", units={"Chp": COUPLING_UNITS},
                     centroid=True, shield="m2", unit_um=5.0, sides=("p", "n"),
                     shield_net="vss", name="cmp_coupling")
    found.append(("coupling", caps, {"chpp_top": "cp", "chpp_bot": near, "chpn_top": "cm",
                                     "chpn_bot": far, "vss": "vss"}))
    pseudo = sizes["pseudo_resistor"]["comparator"]
    built = matched_group({"A": ("cp", "mp", "mp", 1), "B": ("lo", "mp", "mp", 1),
                           "C": ("cm", "mm", "mm", 1), "E": ("hi", "mm", "mm", 1)},
                          pseudo["device"], pseudo["w"], pseudo["l"], "ABCE", dummies=0,
                          name="cmp_pseudo", centroid=False,
                          sides={"cp": "left", "mp": "left", "lo": "left", "cm": "right",
                                 "mm": "right", "hi": "right"})
    found.append(("pseudo", built, {net: net for net in built.netlist.ports[:-1]} |
                  {"b": "vss"}))
    elements, middle = DIVIDER
    low_tap = (elements - middle) // 2
    built = divider(elements, {"lo": low_tap, "hi": low_tap + middle}, RESISTOR,
                    name="cmp_divider")
    found.append(("divider", built, {"top": "vrefp", "bottom": "vrefn", "lo": "lo",
                                     "hi": "hi", "b": "vss"}))

    # reset gates tie each input to its bias point while rst is high
    nmos, pmos = comparator["reset_n"], comparator["reset_p"]
    gate = matched_group({"A": ("cp", "rst", "lo", 1), "B": ("cm", "rst", "hi", 1)},
                         nmos["device"], nmos["w"], nmos["l"], "AB", dummies=1,
                         name="cmp_reset_n", centroid=False)
    found.append(("reset_n", gate, {net: net for net in gate.netlist.ports[:-1]} |
                  {"b": "vss"}))
    # Half-size devices on rst, shorted across each input, take back the channel
    # charge of the PMOS as it turns off. Without them the 61 mV between the two
    # bias points leaves a differential injection of several mV. Their two
    # strips leak like the PMOS, so the PMOS takes half the sized W and the node
    # keeps the junction balance that the sizing set.
    gate = matched_group({"A": ("cp", "rstb", "lo", 2), "B": ("cm", "rstb", "hi", 2),
                          "C": ("cp", "rst", "cp", 1), "E": ("cm", "rst", "cm", 1)},
                         pmos["device"], pmos["w"] / 4, max(pmos["l"], RESET_P_L), "CAABBE",
                         dummies=1, ring="ntap", name="cmp_reset_p", centroid=False,
                         sides={"cp": "left", "lo": "left", "rstb": "both", "rst": "both",
                                "cm": "right", "hi": "right"})
    found.append(("reset_p", gate, {net: net for net in gate.netlist.ports[:-1]} |
                  {"b": "vdd"}))

    # enable and reset logic; with en low the output is held low
    switch = single(*ENABLE, ring="ptap", name="cmp_enable")
    found.append(("enable", switch, {"d": "ibias", "g": "en", "s": "nb", "b": "vss"}))
    logic = matched_group({"A": ("enb", "en", "vss", 1), "B": ("rstb", "rst", "vss", 1),
                           "C": ("nb", "enb", "vss", 1), "E": ("out", "enb", "vss", 1)},
                          *LOGIC_N, "ABCE", dummies=0, name="cmp_logic_n", centroid=False)
    found.append(("logic_n", logic, {net: net for net in logic.netlist.ports[:-1]} |
                  {"b": "vss"}))
    logic = matched_group({"A": ("enb", "en", "vdd", 1), "B": ("rstb", "rst", "vdd", 1),
                           "C": ("x1", "en", "vdd", 1), "E": ("x2", "en", "vdd", 1)},
                          *LOGIC_P, "ABCE", dummies=0, ring="ntap", name="cmp_logic_p",
                          centroid=False)
    found.append(("logic_p", logic, {net: net for net in logic.netlist.ports[:-1]} |
                  {"b": "vdd"}))
    return found


def fe_comparator(sizes=None, pol="inc", route=True):
    name = "fe_comparator" if pol == "inc" else "fe_comparator_dec"
    cell = Composite(name, PORTS)
    for part_name, part, nets in parts(sizes, pol):
        cell.add(part_name, part, nets)
    floorplan(cell)
    if route:
        cell.wire(ORDER, PAIRS)
    return cell.built()


PAIRS = []
ORDER = ["cp", "cm", "outp", "outn", "vrefp", "vrefn", "x1", "x2", "y", "lo", "hi", "mp", "mm",
         "tail", "out", "nb", "rst", "rstb", "en", "enb", "ibias", "vss", "vdd"]
BOTTOM = ["vss", "ibias", "en", "rst", "outp", "outn", "vrefp", "vrefn", "out", "vdd"]


def floorplan(cell):
    """Amplifier on the axis, coupling and divider on the left, switches on the right."""
    cell.stack(["bias", "pair", "load", "second", "sink"], ["pseudo", "divider", "coupling"],
               ["logic_p", "enable", "logic_n", "reset_n", "reset_p"], GAP)
    cell.bottom_ports(BOTTOM, 3 * GAP, 6 * PITCH)


def _split(total, widest=2.0):
    """Finger width and count of a device of total W, four fingers or a multiple."""
    fingers = 4 * math.ceil(round(total / (4 * widest), 6))
    return round(round(total / fingers / 0.005) * 0.005, 6), fingers
