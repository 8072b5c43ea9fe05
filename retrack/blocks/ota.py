# ----------------------------------------------------------------------------
# ota.py   telescopic OTA with auxiliary nulling pair
# ----------------------------------------------------------------------------

from ..primitives import cap_array, cascode_pair, diff_pair, matched_group, single
from .compose import PITCH, Composite, own_nets

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "en", "rst_null",
         "auxp", "auxn"]

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# bias and control devices that the sizing does not set
BIAS_UNIT   = (NFET, 1.0, 4.0)       # one finger carries ibias
CMFB_PAIR   = (NFET, 0.42, 0.5, 2)
CMFB_LOAD   = (PFET, 1.0, 1.0, 2)
VPC_DIODE   = (PFET, 0.42, 3.0)
VNC_DIODE   = (NFET, 0.42, 8.0)
LOGIC_N     = (NFET, 0.42, 0.15)
LOGIC_P     = (PFET, 0.42, 1.0)
REFERENCE_A = 0.25e-6                # one unit of the n bias mirror

# start-up: a copy of the load reference against a sink of 1/16 of ibias, so
# that the pull on vpl lets go at an eighth of the reference current
START_SINK  = (NFET, 1.0, 8.0, 2)    # in series
START_COPY  = 16                     # fingers of the load's size

# For a fixed time after en rises a copy of the load reference of BOOST
# fingers of the load's size joins the reference diode, fed by as many units
# of the n mirror as keep the loads' density, so that vpl settles early in the
# null phase; the timer ends it about a microsecond before rst_null falls, and
# vpl then settles on the reference diode alone. At the operating point the
# timer has run out and the boost is off.
BOOST        = 24                    # fingers of the load's size
BOOST_SWITCH = (PFET, 4.0, 1.0, 4)   # from vdd to the copy's sources
BOOST_GATE   = (NFET, 2.0, 0.5, 2)   # from the sink's sources to vss
TIMER_SINK   = (NFET, 1.0, 8.0, 2)   # in series, from the timer node
TIMER_CAP    = (NFET, 4.0, 6.0)      # gate on the timer node

GAP = 3 * PITCH


def _sizes():
    from ..sizing.inputs import read_sizes
    return read_sizes()


def parts(sizes=None):
    """(name, built, nets) of every part, core first."""
    sizes = sizes or _sizes()
    ota, release = sizes["ota"], sizes["release"]

    def sized(entry, **options):
        return dict(dev=entry["device"], w=entry["w"], l=entry["l"], fingers=entry["fingers"],
                    **options)

    tail_fingers = 2 * round(ota["main_tail_a"] * 0.75 / REFERENCE_A / 2)
    aux_fingers = round(ota["aux_tail_a"] / REFERENCE_A)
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

    # bias mirror from ibias, with the common-mode control of the tail; the
    # reference sink G sits under a cascode, so that its drain stays near the
    # diode's and the load reference follows ibias at every corner
    half = tail_fingers // 2
    aux = aux_fingers // 2
    control = control_fingers // 2
    row = ("B" * half + "C" * aux + "J" * control + "EGKAHFI" + "J" * control + "C" * aux
           + "B" * half)
    mirror = matched_group({"A": ("ibias", "ibias", "vss", 1),
                            "B": ("tail", "ibias", "vss", tail_fingers),
                            "C": ("atail", "ibias", "vss", aux_fingers),
                            "E": ("ct1", "ibias", "vss", 1), "F": ("ct2", "ibias", "vss", 1),
                            "G": ("gsink", "ibias", "vss", 1), "K": ("vpl", "vnc", "gsink", 1),
                            "H": ("vpc", "ibias", "vss", 1), "I": ("vtc", "vtc", "vss", 1),
                            "J": ("tail", "vtc", "vss", 2 * control)},
                           *BIAS_UNIT, pattern=row, name="ota_bias_n", centroid=False,
                           sides={"ibias": "left", "atail": "left", "ct1": "left", "vpl": "left",
                                  "vtc": "left", "gsink": "left", "tail": "right",
                                  "ct2": "right", "vpc": "right", "vnc": "right",
                                  "vss": "both"})
    found.append(("bias_n", mirror, own_nets(mirror, b="vss")))

    # load reference: a scaled copy of one load and its cascode, so that its
    # drain sits where the loads' drains sit and the loads copy the sink exactly
    load, cascode = ota["p_load"], ota["p_cascode"]
    if load["l"] != cascode["l"]:
        raise ValueError("fe_ota: the load reference needs loads and cascodes of one L")
    side = (ota["main_tail_a"] + ota["aux_tail_a"]) / 2
    reference = load["fingers"] * REFERENCE_A / side
    if abs(reference - round(reference)) > 0.01 * reference or round(reference) % 4:
        raise ValueError(f"fe_ota: {load['fingers']} load fingers at {side * 1e6:g} uA a side "
                         "give no load reference of a multiple of 4 fingers")
    reference = round(reference)
    ref_cascode = 2 * max(1, round(reference * cascode["w"] * cascode["fingers"]
                                   / (load["w"] * load["fingers"]) / 2))
    pbias = matched_group({"A": ("dref", "vpl", "vdd", reference),
                           "B": ("vnc", "vpl", "vdd", reference // 2),
                           "C": ("vpl", "vpc", "dref", ref_cascode)},
                          PFET, load["w"], load["l"], "ABCCBA", ring="ntap",
                          name="ota_bias_p", centroid=False,
                          sides={"dref": "both", "vpl": "left", "vdd": "both", "vnc": "right",
                                 "vpc": "right"})
    found.append(("bias_p", pbias, own_nets(pbias, b="vdd")))

    # cascode bias diodes
    diode = single(*VPC_DIODE, 1, ring="ntap", name="ota_vpc_diode")
    found.append(("vpc_diode", diode, {"d": "vpc", "g": "vpc", "s": "vdd", "b": "vdd"}))
    # two long devices in series make one diode of twice the L at half the current
    diode = matched_group({"A": ("vnc", "vnc", "vncm", 1), "B": ("vncm", "vnc", "tail", 1),
                           "C": ("vpl", "kick", "vss", 1), "E": ("vpc", "kick", "vss", 1)},
                          *VNC_DIODE, "ABCE", dummies=0, name="ota_vnc_diode", centroid=False)
    found.append(("vnc_diode", diode, own_nets(diode, b="vss")))

    # start-up. With en low sense and kick are held low. Once en rises, and
    # for as long as the copy carries less than the sink, kick pulls vpl and
    # vpc down through C and E of the diode group and lifts vnc through H of
    # logic_n, until the copy carries an eighth of the reference. The boost
    # below settles vpl from there within the null phase.
    copy = matched_group({"A": ("sense", "vpl", "vdd", START_COPY)}, PFET, load["w"], load["l"],
                         "A", dummies=0, ring="ntap", name="ota_start_copy", centroid=False,
                         sides={"sense": "right", "vpl": "left", "vdd": "both"})
    found.append(("start_copy", copy, own_nets(copy, b="vdd")))
    sink = matched_group({"A": ("sense", "ibias", "start1", 1),
                          "B": ("start1", "ibias", "vss", 1)},
                         *START_SINK[:3], "AB", dummies=0, name="ota_start_sink",
                         centroid=False)
    found.append(("start_sink", sink, own_nets(sink, b="vss")))

    # boost of the load reference while the timer runs: the copy's sources
    # reach vdd through boost_sw, and its sink reaches vss through boost_gate.
    # With en low tmr is held at vdd; once en rises the timer sink discharges
    # it. Three inverters follow: tmrd, high while the boost runs, closes the
    # sink's switch, and tmre, its inverse one stage later, the sources'
    # switch, so that the sink stops before the sources open. Once off, the
    # sources are held at vss, where the copy's gate and drain on vpl keep it
    # off; its channel then leaks a few nA from vpl to vss at ff_hot, and
    # nothing leaks from vdd into vpl.
    if BOOST % reference:
        raise ValueError(f"fe_ota: a boost of {BOOST} load fingers is no whole number of "
                         f"references of {reference}")
    boost = matched_group({"A": ("vpl", "vpl", "bsrc", BOOST)}, PFET, load["w"], load["l"],
                          "A/A", ring="ntap", name="ota_boost_p", centroid=False,
                          sides={"vpl": "left", "bsrc": "right"})
    found.append(("boost_p", boost, own_nets(boost, b="vdd")))
    switch = single(*BOOST_SWITCH, ring="ntap", name="ota_boost_sw")
    found.append(("boost_sw", switch, {"d": "bsrc", "g": "tmre", "s": "vdd", "b": "vdd"}))
    boost_sink = matched_group({"A": ("vpl", "ibias", "btail", BOOST // reference)},
                               *BIAS_UNIT, "A", dummies=0, name="ota_boost_sink",
                               centroid=False,
                               sides={"vpl": "left", "ibias": "right", "btail": "right"})
    found.append(("boost_sink", boost_sink, own_nets(boost_sink, b="vss")))
    gate = single(*BOOST_GATE, name="ota_boost_gate")
    found.append(("boost_gate", gate, {"d": "btail", "g": "tmrd", "s": "vss", "b": "vss"}))
    timer = matched_group({"A": ("tmr", "ibias", "tmr1", 1), "B": ("tmr1", "ibias", "vss", 1)},
                          *TIMER_SINK[:3], "AB", dummies=0, name="ota_timer_sink",
                          centroid=False)
    found.append(("timer_sink", timer, own_nets(timer, b="vss")))
    cap = matched_group({"A": ("vss", "tmr", "vss", 1)}, *TIMER_CAP, "A", dummies=0,
                        name="ota_timer_cap", centroid=False)
    found.append(("timer_cap", cap, own_nets(cap, b="vss")))

    # common-mode feedback
    cmfb = matched_group({"A": ("cs", "outp", "ct1", 2), "B": ("vdd", "vcm", "ct1", 2),
                          "C": ("cs", "outn", "ct2", 2), "E": ("vdd", "vcm", "ct2", 2)},
                         *CMFB_PAIR[:3], pattern="ABCEECBA", name="ota_cmfb", centroid=False,
                         order=["cs", "vdd", "vcm", "outp", "ct1", "outn", "ct2"],
                         sides={"cs": "both", "outp": "left", "ct1": "left", "vdd": "both",
                                "vcm": "right", "outn": "right", "ct2": "right"})
    found.append(("cmfb", cmfb, {net: net for net in cmfb.netlist.ports[:-1]} | {"b": "vss"}))
    cmfb_p = matched_group({"A": ("cs", "cs", "vdd", 2), "B": ("vtc", "cs", "vdd", 1)},
                           *CMFB_LOAD[:3], pattern="ABA", ring="ntap", name="ota_cmfb_p",
                           centroid=False)
    found.append(("cmfb_p", cmfb_p, {"cs": "cs", "vdd": "vdd", "vtc": "vtc", "b": "vdd"}))

    # release gates of the auxiliary gates
    nmos, pmos = release["nmos"], release["pmos"]
    gate = matched_group({"A": ("outp", "rst_null", "auxp", 1),
                          "B": ("outn", "rst_null", "auxn", 1)},
                         nmos["device"], nmos["w"], nmos["l"], "AB", dummies=1,
                         name="ota_release_n", centroid=False,
                         order=["rst_null", "outp", "auxp", "outn", "auxn"])
    found.append(("release_n", gate, {net: net for net in gate.netlist.ports[:-1]} |
                  {"b": "vss"}))
    gate = matched_group({"A": ("outp", "rstb", "auxp", 1), "B": ("outn", "rstb", "auxn", 1)},
                         pmos["device"], pmos["w"], pmos["l"], "AB", dummies=1, ring="ntap",
                         name="ota_release_p", centroid=False,
                         order=["rstb", "outp", "auxp", "outn", "auxn"])
    found.append(("release_p", gate, {net: net for net in gate.netlist.ports[:-1]} |
                  {"b": "vdd"}))

    # enable logic
    logic = matched_group({"A": ("enb", "en", "vss", 1), "C": ("ibias", "enb", "vss", 1),
                           "E": ("vtc", "enb", "vss", 1), "F": ("vnc", "enb", "vss", 1),
                           "G": ("kick", "sense", "vss", 1), "H": ("vdd", "kick", "vnc", 1),
                           "I": ("sense", "enb", "vss", 1), "J": ("kick", "enb", "vss", 1),
                           "K": ("bsrc", "tmre", "vss", 1), "L": ("tmrb", "tmr", "vss", 1),
                           "M": ("tmrd", "tmrb", "vss", 1), "N": ("tmre", "tmrd", "vss", 1)},
                          *LOGIC_N, "ACEFGHIJKLMN", dummies=0, name="ota_logic_n",
                          centroid=False)
    found.append(("logic_n", logic, own_nets(logic, b="vss")))
    logic = matched_group({"A": ("enb", "en", "vdd", 1), "C": ("vpl", "en", "vdd", 1),
                           "E": ("vpc", "en", "vdd", 1), "F": ("cs", "en", "vdd", 1),
                           "G": ("tmr", "en", "vdd", 1), "H": ("kick", "sense", "en", 1),
                           "I": ("tmrb", "tmr", "vdd", 1), "J": ("tmrd", "tmrb", "vdd", 1),
                           "K": ("tmre", "tmrd", "vdd", 1)},
                          *LOGIC_P, "ACEFGHIJK", dummies=0, ring="ntap", name="ota_logic_p",
                          centroid=False)
    found.append(("logic_p", logic, own_nets(logic, b="vdd")))

    # release inverter on the axis below the release gates, its rails on both
    # sides so that rst_null and rstb reach auxp and auxn alike
    both = {"rstb": "both", "rst_null": "both"}
    inverter = matched_group({"A": ("rstb", "rst_null", "vss", 1)}, *LOGIC_N, "A", dummies=0,
                             name="ota_release_inv_n", centroid=False,
                             sides=both | {"vss": "both"})
    found.append(("inv_n", inverter, own_nets(inverter, b="vss")))
    inverter = matched_group({"A": ("rstb", "rst_null", "vdd", 1)}, *LOGIC_P, "A", dummies=0,
                             ring="ntap", name="ota_release_inv_p", centroid=False,
                             sides=both | {"vdd": "both"})
    found.append(("inv_p", inverter, own_nets(inverter, b="vdd")))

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
ORDER = ["outp", "outn", "auxp", "auxn", "tail", "atail", "vnc", "vncm", "vpc", "vpl", "dref",
         "gsink", "cs", "vtc", "ct1", "ct2", "enb", "rstb", "sense", "kick", "start1", "bsrc",
         "btail", "tmr", "tmr1", "tmrb", "tmrd", "tmre", "en",
         "rst_null", "ibias", "vcm", "vss", "vdd"]

# ports along the bottom edge, matched pairs mirrored about the axis
BOTTOM = ["vss", "ibias", "en", "auxp", "outp", "inp", "inn", "outn", "auxn", "rst_null", "vcm",
          "vdd"]


def floorplan(cell):
    """Outputs low on the axis beside their ports, storage on the axis at the top."""
    cell.stack(["inv_n", "inv_p", "release_n", "release_p", "casc_p", "casc_n", "cmfb",
                "pair_aux", "pair_in", "bias_n", "load_p", "storage"],
               ["cmfb_p", "bias_p", "vnc_diode", "vpc_diode"],
               ["logic_n", "logic_p", "start_copy", "start_sink", "timer_sink", "timer_cap",
                "boost_gate", "boost_sink", "boost_sw", "boost_p"], GAP,
               centred=["inv_n", "inv_p", "release_n", "release_p", "cmfb", "storage"])
    cell.bottom_ports(BOTTOM, 2 * GAP, 4 * PITCH)
