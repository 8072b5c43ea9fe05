# ----------------------------------------------------------------------------
# ota.py   telescopic OTA with auxiliary nulling pair
# ----------------------------------------------------------------------------

from ..primitives import cap_array, cascode_pair, diff_pair, matched_group, single
from .compose import PITCH, Composite

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "en", "rst",
         "auxp", "auxn"]

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# bias and control devices that the sizing does not set
BIAS_UNIT   = (NFET, 1.0, 2.0)       # one finger carries a quarter of ibias
CMFB_PAIR   = (NFET, 1.0, 1.0, 2)
CMFB_LOAD   = (PFET, 1.0, 1.0, 2)
VPL_FINGER  = 4.59                   # loads at ten times 0.25 uA, with the sink VDS
VPC_DIODE   = (PFET, 0.42, 3.0)
VNC_DIODE   = (NFET, 0.42, 8.0)
LOGIC_N     = (NFET, 0.42, 0.15)
LOGIC_P     = (PFET, 0.42, 1.0)
ENABLE_SWITCH = (NFET, 2.0, 0.15, 2)    # passes ibias with 0.6 V of VGS at ss_cold

GAP = 3 * PITCH


def _sizes():
    # imported here, so that python -m retrack.sizing.frontend loads its module once
    from ..sizing.frontend import read_sizes
    return read_sizes()


def parts(sizes=None):
    """(name, built, nets) of every part, core first."""
    sizes = sizes or _sizes()
    ota, release = sizes["ota"], sizes["release"]

    def sized(entry, **options):
        return dict(dev=entry["device"], w=entry["w"], l=entry["l"], fingers=entry["fingers"],
                    **options)

    tail_fingers = round(ota["main_tail_a"] * 0.75 / 0.25e-6)
    aux_fingers = round(ota["aux_tail_a"] / 0.25e-6)
    control_fingers = 8
    found = []

    # core
    found.append(("pair_in", diff_pair(**sized(ota["input_pair"]), pattern="ABBA/BAAB",
                                       name="ota_pair_in"),
                  {"da": "drp", "db": "drn", "ga": "inp", "gb": "inn", "s": "tail",
                   "b": "vss"}))
    found.append(("pair_aux", diff_pair(**sized(ota["aux_pair"]), pattern="ABBA/BAAB",
                                        name="ota_pair_aux"),
                  {"da": "drp", "db": "drn", "ga": "auxp", "gb": "auxn", "s": "atail",
                   "b": "vss"}))
    found.append(("casc_n", cascode_pair(**sized(ota["n_cascode"]), pattern="ABBA/BAAB",
                                         name="ota_casc_n"),
                  {"da": "outp", "sa": "drp", "db": "outn", "sb": "drn", "g": "vnc",
                   "b": "vss"}))
    found.append(("casc_p", cascode_pair(**sized(ota["p_cascode"]),
                                         pattern="ABBA/BAAB/ABBA/BAAB", ring="ntap",
                                         name="ota_casc_p"),
                  {"da": "outp", "sa": "plp", "db": "outn", "sb": "pln", "g": "vpc",
                   "b": "vdd"}))
    found.append(("load_p", diff_pair(**sized(ota["p_load"]), pattern="ABBA/BAAB/ABBA/BAAB",
                                      ring="ntap", name="ota_load_p"),
                  {"da": "plp", "db": "pln", "ga": "vpl", "gb": "vpl", "s": "vdd",
                   "b": "vdd"}))

    # bias mirror from ibias, with the common-mode control of the tail
    half = tail_fingers // 2
    aux = aux_fingers // 2
    control = control_fingers // 2
    row = ("B" * half + "C" * aux + "J" * control + "EGAHFI" + "J" * control + "C" * aux
           + "B" * half)
    mirror = matched_group({"A": ("nb", "nb", "vss", 1), "B": ("tail", "nb", "vss", tail_fingers),
                            "C": ("atail", "nb", "vss", aux_fingers),
                            "E": ("ct1", "nb", "vss", 1), "F": ("ct2", "nb", "vss", 1),
                            "G": ("vpl", "nb", "vss", 1), "H": ("vpc", "nb", "vss", 1),
                            "I": ("vtc", "vtc", "vss", 1),
                            "J": ("tail", "vtc", "vss", 2 * control)},
                           *BIAS_UNIT, pattern=row, name="ota_bias_n", centroid=False,
                           sides={"nb": "left", "atail": "left", "ct1": "left", "vpl": "left",
                                  "vtc": "left", "tail": "right", "ct2": "right",
                                  "vpc": "right", "vss": "both"})
    found.append(("bias_n", mirror, {net: net for net in mirror.netlist.ports[:-1]} |
                  {"b": "vss"}))

    # p bias: load reference and the source of the n cascode bias
    pbias = matched_group({"A": ("vpl", "vpl", "vdd", 6), "B": ("vnc", "vpl", "vdd", 6)},
                          PFET, VPL_FINGER, ota["p_load"]["l"], "ABBA", ring="ntap",
                          name="ota_bias_p")
    found.append(("bias_p", pbias, {"vpl": "vpl", "vdd": "vdd", "vnc": "vnc", "b": "vdd"}))

    # cascode bias diodes
    diode = single(*VPC_DIODE, 1, ring="ntap", name="ota_vpc_diode")
    found.append(("vpc_diode", diode, {"d": "vpc", "g": "vpc", "s": "vdd", "b": "vdd"}))
    diode = single(*VNC_DIODE, 1, ring="ptap", name="ota_vnc_diode")
    found.append(("vnc_diode", diode, {"d": "vnc", "g": "vnc", "s": "tail", "b": "vss"}))

    # common-mode feedback
    cmfb = matched_group({"A": ("cs", "outp", "ct1", 2), "B": ("vdd", "vcm", "ct1", 2),
                          "C": ("cs", "outn", "ct2", 2), "E": ("vdd", "vcm", "ct2", 2)},
                         *CMFB_PAIR[:3], pattern="ABCEECBA", name="ota_cmfb", centroid=False,
                         sides={"cs": "both", "outp": "left", "ct1": "left", "vdd": "both",
                                "vcm": "right", "outn": "right", "ct2": "right"})
    found.append(("cmfb", cmfb, {net: net for net in cmfb.netlist.ports[:-1]} | {"b": "vss"}))
    cmfb_p = matched_group({"A": ("cs", "cs", "vdd", 2), "B": ("vtc", "cs", "vdd", 2)},
                           *CMFB_LOAD[:3], pattern="ABBA", ring="ntap", name="ota_cmfb_p")
    found.append(("cmfb_p", cmfb_p, {"cs": "cs", "vdd": "vdd", "vtc": "vtc", "b": "vdd"}))

    # release gates of the auxiliary gates
    nmos, pmos = release["nmos"], release["pmos"]
    gate = matched_group({"A": ("outp", "rst", "auxp", 1), "B": ("outn", "rst", "auxn", 1)},
                         nmos["device"], nmos["w"], nmos["l"], "AB", dummies=1,
                         name="ota_release_n", centroid=False)
    found.append(("release_n", gate, {net: net for net in gate.netlist.ports[:-1]} |
                  {"b": "vss"}))
    gate = matched_group({"A": ("outp", "rstb", "auxp", 1), "B": ("outn", "rstb", "auxn", 1)},
                         pmos["device"], pmos["w"], pmos["l"], "AB", dummies=1, ring="ntap",
                         name="ota_release_p", centroid=False)
    found.append(("release_p", gate, {net: net for net in gate.netlist.ports[:-1]} |
                  {"b": "vdd"}))

    # enable and reset logic
    logic = matched_group({"A": ("enb", "en", "vss", 1), "B": ("rstb", "rst", "vss", 1),
                           "C": ("nb", "enb", "vss", 1), "E": ("vtc", "enb", "vss", 1),
                           "F": ("vnc", "enb", "vss", 1)},
                          *LOGIC_N, "ABCEF", dummies=0, name="ota_logic_n", centroid=False)
    found.append(("logic_n", logic, {net: net for net in logic.netlist.ports[:-1]} |
                  {"b": "vss"}))
    switch = single(*ENABLE_SWITCH, ring="ptap", name="ota_enable")
    found.append(("enable", switch, {"d": "ibias", "g": "en", "s": "nb", "b": "vss"}))
    logic = matched_group({"A": ("enb", "en", "vdd", 1), "B": ("rstb", "rst", "vdd", 1),
                           "C": ("vpl", "en", "vdd", 1), "E": ("vpc", "en", "vdd", 1),
                           "F": ("cs", "en", "vdd", 1)},
                          *LOGIC_P, "ABCEF", dummies=0, ring="ntap", name="ota_logic_p",
                          centroid=False)
    found.append(("logic_p", logic, {net: net for net in logic.netlist.ports[:-1]} |
                  {"b": "vdd"}))

    # storage capacitors
    caps = cap_array("cap_mim_m3_1", units={"Cs": storage_units(sizes)}, centroid=True,
                     shield="m2", unit_um=5.0, sides=("p", "n"), shield_net="vss",
                     name="ota_storage")
    found.append(("storage", caps, {"csp_top": "auxp", "csp_bot": "vss", "csn_top": "auxn",
                                    "csn_bot": "vss", "vss": "vss"}))
    return found


def storage_units(sizes=None):
    """Storage units drawn a side.

    The array is drawn in a multiple of four units a side, because with 14 the
    router finds no way into the auxn pin.
    """
    sizes = sizes or _sizes()
    return 4 * -(-sizes["release"]["storage_units"] // 4)


def fe_ota(sizes=None, route=True):
    cell = Composite("fe_ota", PORTS)
    for name, part, nets in parts(sizes):
        cell.add(name, part, nets)
    floorplan(cell)
    if route:
        cell.wire(ORDER, PAIRS)
    return cell.built()


# matched nets first, mirrored about the axis, and the supplies last
PAIRS = [("drp", "drn"), ("plp", "pln"), ("inp", "inn")]
ORDER = ["outp", "outn", "auxp", "auxn", "tail", "atail", "vnc", "vpc", "vpl", "nb", "cs",
         "vtc", "ct1", "ct2", "enb", "rstb", "en", "rst", "ibias", "vcm", "vss", "vdd"]

# ports along the bottom edge, inputs mirrored about the axis
BOTTOM = ["vss", "ibias", "en", "rst", "vcm", "inp", "inn", "outp", "outn", "auxp", "auxn",
          "vdd"]


def floorplan(cell):
    """Core stacked on the axis, bias on the left, switches and storage on the right."""
    cell.stack(["bias_n", "pair_in", "pair_aux", "casc_n", "casc_p", "load_p"],
               ["vnc_diode", "cmfb", "cmfb_p", "vpc_diode", "bias_p"],
               ["enable", "logic_n", "release_n", "release_p", "logic_p", "storage"], GAP)
    cell.bottom_ports(BOTTOM, 2 * GAP, 4 * PITCH)
