# ----------------------------------------------------------------------------
# bias.py   bias currents for the OTA and comparators
# ----------------------------------------------------------------------------
from ..primitives import matched_group, single
from ..sizing.drawn import CASCODE, OUTPUTS, REFERENCE_N, REFERENCE_P, STACK
from .compose import PITCH, Composite, own_nets

PORTS = ["vdd", "vss", "ibias", "en", "ib_ota", "ib_inc", "ib_dec"]

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# devices
MIRROR_N      = (NFET, 1.0, 4.0)        # 62.5 nA a finger
MIRROR_P      = (PFET, 1.0, 4.0)
CASCODE_N     = MIRROR_N
LOGIC_N       = (NFET, 0.42, 0.15)
LOGIC_P       = (PFET, 0.42, 1.0)
ENABLE_SWITCH = (NFET, 2.0, 0.5, 2)     # L 0.15 starves the reference at ss_cold
START_PULL    = (NFET, 0.42, 8.0)

# The comparator outputs C and E take mirror-image slots in two rows, so both
# are point-symmetric about the array centre and each sees the other's
# surroundings reflected.
PATTERN_N       = "ABAABA"
PATTERN_P       = "CBABE/EBABC"
PATTERN_CASCODE = "AA/CB"

GAP = 3 * PITCH


def parts():
    """(name, built, nets) of every part, mirrors first."""
    found = []

    # NMOS mirror from the reference current
    built = matched_group({"A": ("nref", "nref", "vss", REFERENCE_N),
                           "B": ("ndrain", "nref", "vss", REFERENCE_P)},
                          *MIRROR_N, PATTERN_N, dummies=1, name="bias_mirror_n", centroid=False,
                          sides={"nref": "left", "ndrain": "right", "vss": "both"})
    found.append(("mirror_n", built, {"nref": "nref", "ndrain": "ndrain", "vss": "vss",
                                      "b": "vss"}))

    # Without the cascode the NMOS output drain sits at pref, 0.25 V to 0.55 V
    # above nref at tt and ff_hot, and the output runs 4 % to 10 % high. The
    # cascode gate is held two unit VGS above vss, which keeps ndrain at nref.
    # At ss_cold pref falls below nref and the cascode runs in triode.
    built = matched_group({"A": ("pref", "vcasn", "ndrain", CASCODE),
                           "B": ("vcasn", "vcasn", "vstack", STACK),
                           "C": ("vstack", "vstack", "vss", STACK)},
                          *CASCODE_N, PATTERN_CASCODE, dummies=1, name="bias_cascode",
                          centroid=False,
                          sides={"pref": "right", "ndrain": "right", "vcasn": "left",
                                 "vstack": "left", "vss": "left"})
    found.append(("cascode", built, own_nets(built, b="vss")))

    # PMOS mirror into the three outputs
    built = matched_group({"A": ("pref", "pref", "vdd", REFERENCE_P),
                           "B": ("ib_ota", "pref", "vdd", OUTPUTS["ib_ota"]),
                           "C": ("ib_inc", "pref", "vdd", OUTPUTS["ib_inc"]),
                           "E": ("ib_dec", "pref", "vdd", OUTPUTS["ib_dec"])},
                          *MIRROR_P, PATTERN_P, dummies=1, ring="ntap", name="bias_mirror_p",
                          centroid=False,
                          sides={"pref": "both", "ib_ota": "right", "ib_inc": "left",
                                 "ib_dec": "right", "vdd": "both"},
                          order=["pref", "vdd", "ib_inc", "ib_dec", "ib_ota"])
    found.append(("mirror_p", built, own_nets(built, b="vdd")))

    # cascode bias feed, one unit finger
    feed = single(*MIRROR_P, 1, ring="ntap", name="bias_feed")
    found.append(("feed", feed, {"d": "vcasn", "g": "pref", "s": "vdd", "b": "vdd"}))

    # start-up. With en high and pref above its bias the copy carries less
    # than the sink of 1/16 of nref, sense stays low, and kick pulls pref down
    # until the copy carries a quarter of its bias current. pref recovers from
    # below within a fraction of a microsecond, so the pull needs no precision.
    # With en low sense and kick are held low.
    copy = single(*MIRROR_P, 1, ring="ntap", name="bias_start_copy")
    found.append(("start_copy", copy, {"d": "sense", "g": "pref", "s": "vdd", "b": "vdd"}))
    sink = matched_group({"A": ("sense", "nref", "start1", 1), "B": ("start1", "nref", "start2", 1),
                          "C": ("start2", "nref", "start3", 1), "E": ("start3", "nref", "vss", 1)},
                         *MIRROR_N, "ABCE", dummies=0, name="bias_start_sink", centroid=False)
    found.append(("start_sink", sink, own_nets(sink, b="vss")))
    pull = single(*START_PULL, 1, ring="ptap", name="bias_start_pull")
    found.append(("start_pull", pull, {"d": "pref", "g": "kick", "s": "vss", "b": "vss"}))

    # enable switch and power-down
    switch = single(*ENABLE_SWITCH, ring="ptap", name="bias_enable")
    found.append(("enable", switch, {"d": "ibias", "g": "en", "s": "nref", "b": "vss"}))
    logic = matched_group({"A": ("enb", "en", "vss", 1), "B": ("nref", "enb", "vss", 1),
                           "C": ("sense", "enb", "vss", 1), "E": ("kick", "sense", "vss", 1),
                           "F": ("kick", "enb", "vss", 1)},
                          *LOGIC_N, "ABCEF", dummies=0, name="bias_logic_n", centroid=False)
    found.append(("logic_n", logic, own_nets(logic, b="vss")))
    logic = matched_group({"A": ("enb", "en", "vdd", 1), "B": ("pref", "en", "vdd", 1),
                           "C": ("kick", "sense", "en", 1)},
                          *LOGIC_P, "ABC", dummies=0, ring="ntap", name="bias_logic_p",
                          centroid=False)
    found.append(("logic_p", logic, own_nets(logic, b="vdd")))
    return found


def fe_bias(route=True):
    cell = Composite("fe_bias", PORTS)
    for name, part, nets in parts():
        cell.add(name, part, nets)
    floorplan(cell)
    if route:
        cell.wire(ORDER, PAIRS)
    return cell.built()


# comparator outputs mirrored about the axis, supplies last
PAIRS = [("ib_inc", "ib_dec")]
ORDER = ["nref", "pref", "ndrain", "vcasn", "vstack", "ib_ota", "sense", "kick", "start1",
         "start2", "start3", "enb", "en", "ibias", "vss", "vdd"]
BOTTOM = ["vss", "ibias", "ib_inc", "ib_ota", "ib_dec", "en", "vdd"]


def floorplan(cell):
    """Mirrors on the axis, enable and cascode on the left, logic and feed on the right."""
    cell.stack(["mirror_n", "mirror_p"], ["enable", "cascode", "start_pull"],
               ["logic_n", "logic_p", "feed", "start_copy", "start_sink"], GAP)
    cell.bottom_ports(BOTTOM, 2 * GAP, 4 * PITCH)
