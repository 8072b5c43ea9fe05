# ----------------------------------------------------------------------------
# comparator.py   comparator with stored offset and threshold
# ----------------------------------------------------------------------------
from ..primitives import cap_array, current_mirror, diff_pair, matched_group, single
from ..primitives.divider import divider
from ..sizing.drawn import (BIAS_FINGERS, BIAS_UNIT, CMFB_DIODE, CMFB_PAIR, CUT, ENABLE, LOAD,
                            LOAD_RES, LOGIC_N, LOGIC_P, PAIR, SECOND, SECOND_N, SECOND_P,
                            SWITCH_N, SWITCH_P, THRESHOLD)
from ..sizing.inputs import read_sizes
from .compose import PITCH, Composite, own_nets

PORTS = ["vdd", "vss", "outp", "outn", "vrefp", "vrefn", "ibias", "en", "rst_cmp",
         "rst_plate", "out"]

GAP = 4 * PITCH

# inverters, gates and power-down devices, each device one finger
LOGIC = {
    "logic_n1": {"A": ("rcb", "rst_cmp", "vss", 1), "B": ("rc", "rcb", "vss", 1),
                 "C": ("enb", "en", "vss", 1), "E": ("nb", "enb", "vss", 1)},
    "logic_n2": {"A": ("conn", "rst_plate", "vss", 1), "B": ("conn", "tn", "vss", 1),
                 "C": ("connb", "conn", "vss", 1), "E": ("tn", "tp", "vss", 1),
                 "F": ("tp", "rst_plate", "tm", 1), "G": ("tm", "connb", "vss", 1)},
    "logic_n3": {"A": ("cut", "en", "cm", 1), "B": ("cm", "conn", "vss", 1)},
    "logic_no": {"A": ("o1", "cut", "vss", 1), "B": ("o2", "o1", "vss", 1),
                 "C": ("out", "o2", "vss", 1)},
    "logic_p1": {"A": ("rcb", "rst_cmp", "vdd", 1), "B": ("rc", "rcb", "vdd", 1),
                 "C": ("enb", "en", "vdd", 1), "E": ("vcp", "en", "vdd", 1)},
    "logic_p2": {"A": ("pm", "rst_plate", "vdd", 1), "B": ("conn", "tn", "pm", 1),
                 "C": ("connb", "conn", "vdd", 1), "E": ("tn", "tp", "vdd", 1),
                 "F": ("tp", "rst_plate", "vdd", 1), "G": ("tp", "connb", "vdd", 1)},
    "logic_p3": {"A": ("cut", "en", "vdd", 1), "B": ("cut", "conn", "vdd", 1)},
    "logic_po": {"A": ("o2", "o1", "vdd", 1), "B": ("out", "o2", "vdd", 1)},
}


def _sizes():
    return read_sizes()


def parts(sizes=None, pol="inc"):
    """(name, built, nets) of every part of one comparator.

    pol "inc" trips when outp - outn rises past the tap difference, "dec" when
    it falls below minus that; the two differ only in the OTA output that each
    plate meets after the reset.
    """
    if pol not in ("inc", "dec"):
        raise ValueError(f"pol must be inc or dec, not {pol!r}")
    sizes = sizes or _sizes()
    comparator = sizes["comparator"]
    near, far = ("outp", "outn") if pol == "inc" else ("outn", "outp")
    found = []

    # bias from fe_bias
    units = BIAS_FINGERS
    bias = matched_group({"A": ("nb", "nb", "vss", units["nb"]),
                          "B": ("tail", "nb", "vss", units["tail"]),
                          "C": ("ctail", "nb", "vss", units["ctail"]),
                          "E": ("s2", "nb", "vss", units["s2"])},
                         *BIAS_UNIT, "BEBACAEBEBB", name="cmp_bias", centroid=False,
                         sides={"nb": "left", "ctail": "left", "tail": "right", "s2": "right",
                                "vss": "both"})
    found.append(("bias", bias, own_nets(bias, b="vss")))
    switch = single(*ENABLE, ring="ptap", name="cmp_enable")
    found.append(("enable", switch, {"d": "ibias", "g": "en", "s": "nb", "b": "vss"}))

    # preamp: pair, CMFB loads and the clamping resistor
    built = diff_pair(*PAIR[:3], PAIR[3], "ABBA/BAAB", name="cmp_pair")
    found.append(("pair", built, {"da": "xa", "db": "xb", "ga": "gp", "gb": "gn", "s": "tail",
                                  "b": "vss"}))
    loads = matched_group({"A": ("xa", "vcp", "vdd", LOAD[3]), "B": ("xb", "vcp", "vdd", LOAD[3]),
                           "C": ("vcp", "vcp", "vdd", CMFB_DIODE)},
                          *LOAD[:3], "ABABACBABAB", ring="ntap", name="cmp_load",
                          centroid=False,
                          sides={"xa": "left", "xb": "right", "vcp": "both", "vdd": "both"})
    found.append(("load", loads, own_nets(loads, b="vdd")))
    cmfb = matched_group({"A": ("vdd", "xc", "ctail", 1), "B": ("vcp", "vmid", "ctail", 1)},
                         *CMFB_PAIR[:3], "AB", name="cmp_cmfb", centroid=False,
                         sides={"vdd": "left", "xc": "left", "vcp": "right", "vmid": "right",
                                "ctail": "both"})
    found.append(("cmfb", cmfb, own_nets(cmfb, b="vss")))
    count, body = LOAD_RES
    resistor = divider(count, {"xc": count // 2}, body, name="cmp_clamp")
    found.append(("clamp", resistor, {"top": "xa", "bottom": "xb", "xc": "xc", "b": "vss"}))

    # coupling capacitors, top plates on the gates
    caps = cap_array("cap_mim_m3_1", units={"Chp": comparator["coupling_units"]},
                     centroid=True, shield="m2", unit_um=5.0, sides=("p", "n"),
                     shield_net="vss", name="cmp_coupling")
    found.append(("coupling", caps, {"chpp_top": "gp", "chpp_bot": "pp", "chpn_top": "gn",
                                     "chpn_bot": "pn", "vss": "vss"}))

    # Storage: each gate reaches its preamp output through two gates in series.
    # After the release the middle node sits at vmid, so the gate-side gate
    # holds only the signal across it and its PMOS sees half a supply of
    # reverse drive, which keeps its channel off at ff_hot.
    nmos, pmos = comparator["storage_n"], comparator["storage_p"]
    gate = matched_group({"A": ("gp", "rc", "ma", 1), "B": ("gn", "rc", "mb", 1)},
                         nmos["device"], nmos["w"], nmos["l"], "AB", dummies=1,
                         name="cmp_store_n", centroid=False)
    found.append(("store_n", gate, own_nets(gate, b="vss")))
    gate = matched_group({"A": ("gp", "rcb", "ma", 1), "B": ("gn", "rcb", "mb", 1)},
                         pmos["device"], pmos["w"], pmos["l"], "AB", dummies=1, ring="ntap",
                         name="cmp_store_p", centroid=False)
    found.append(("store_p", gate, own_nets(gate, b="vdd")))
    middle = {"A": ("ma", "rc", "xa", 1), "B": ("ma", "rcb", "vmid", 1),
              "C": ("mb", "rcb", "vmid", 1), "E": ("mb", "rc", "xb", 1)}
    sides = {"xa": "left", "ma": "left", "vmid": "both", "rc": "both", "rcb": "both",
             "mb": "right", "xb": "right"}
    gate = matched_group(middle, *SWITCH_N, "ABCE", dummies=1, name="cmp_middle_n",
                         centroid=False, sides=sides)
    found.append(("middle_n", gate, own_nets(gate, b="vss")))
    middle = {"A": ("ma", "rcb", "xa", 1), "B": ("ma", "rc", "vmid", 1),
              "C": ("mb", "rc", "vmid", 1), "E": ("mb", "rcb", "xb", 1)}
    gate = matched_group(middle, *SWITCH_P, "ABCE", dummies=1, ring="ntap",
                         name="cmp_middle_p", centroid=False, sides=sides)
    found.append(("middle_p", gate, own_nets(gate, b="vdd")))

    # plates: at the taps during rst_plate, then on the OTA outputs
    plates = {"A": ("pp", "tn", "thi", 1), "B": ("pp", "conn", near, 1),
              "C": ("pn", "conn", far, 1), "E": ("pn", "tn", "tlo", 1)}
    sides = {"pp": "left", "thi": "left", near: "left", "tn": "both", "conn": "both",
             "pn": "right", far: "right", "tlo": "right"}
    gate = matched_group(plates, *SWITCH_N, "ABCE", dummies=1, name="cmp_plate_n",
                         centroid=False, sides=sides)
    found.append(("plate_n", gate, own_nets(gate, b="vss")))
    plates = {"A": ("pp", "tp", "thi", 1), "B": ("pp", "connb", near, 1),
              "C": ("pn", "connb", far, 1), "E": ("pn", "tp", "tlo", 1)}
    sides = dict(sides, tp="both", connb="both")
    del sides["tn"], sides["conn"]
    gate = matched_group(plates, *SWITCH_P, "ABCE", dummies=1, ring="ntap",
                         name="cmp_plate_p", centroid=False, sides=sides)
    found.append(("plate_p", gate, own_nets(gate, b="vdd")))
    count, tap = THRESHOLD
    taps = divider(count, {"tlo": tap, "vmid": count // 2, "thi": count - tap},
                   name="cmp_taps")
    found.append(("taps", taps, {"top": "vrefp", "bottom": "vrefn", "tlo": "tlo",
                                 "vmid": "vmid", "thi": "thi", "b": "vss"}))

    # output stage: current-starved, cut off while the plates are off the OTA
    built = diff_pair(*SECOND[:3], SECOND[3], "ABBA", name="cmp_second")
    found.append(("second", built, {"da": "ya", "db": "yb", "ga": "xa", "gb": "xb", "s": "st",
                                    "b": "vss"}))
    fingers = SECOND_P[3]
    mirrors = matched_group({"A": ("ya", "ya", "vdd", fingers), "B": ("yb", "yb", "vdd", fingers),
                             "C": ("z", "ya", "vdd", fingers), "E": ("o1", "yb", "vdd", fingers)},
                            *SECOND_P[:3], "CABE", ring="ntap", name="cmp_mirror_p",
                            centroid=False,
                            sides={"ya": "left", "z": "left", "yb": "right", "o1": "right",
                                   "vdd": "both"})
    found.append(("mirror_p", mirrors, own_nets(mirrors, b="vdd")))
    sink = current_mirror(*SECOND_N[:3], SECOND_N[3], "AB", name="cmp_sink",
                          centroid=False)
    found.append(("sink", sink, {"ref": "z", "out": "o1", "s": "vss", "b": "vss"}))
    switch = single(*CUT, ring="ptap", name="cmp_cut")
    found.append(("cut", switch, {"d": "st", "g": "conn", "s": "s2", "b": "vss"}))

    # Logic. conn rises only after tn has fallen, and tp falls only after
    # connb has risen, so the plates never touch a tap and an OTA output at once.
    # Supply rails face the axis and signal rails the outer edge.
    for name, devices in LOGIC.items():
        kind, supply, ring = (LOGIC_N, "vss", "ptap") if name[6] == "n" else (LOGIC_P, "vdd", "ntap")
        nets = {net for drain, gate, source, _ in devices.values()
                for net in (drain, gate, source)}
        sides = {net: "left" if net == supply else "right" for net in nets}
        logic = matched_group(devices, *kind, "".join(devices), dummies=0, ring=ring,
                              name=f"cmp_{name}", centroid=False, sides=sides)
        found.append((name, logic, own_nets(logic, b=supply)))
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
ORDER = ["gp", "gn", "ma", "mb", "xa", "xb", "pp", "pn", "outp", "outn", "thi", "tlo", "vmid",
         "xc", "vcp", "ya", "yb", "z", "o1", "o2", "st", "s2", "tail", "ctail", "nb", "vrefp",
         "vrefn", "rc", "rcb", "tn", "tp", "conn", "connb", "tm", "cm", "pm", "cut", "enb",
         "rst_cmp", "rst_plate", "en", "ibias", "out", "vss", "vdd"]
BOTTOM = ["vss", "ibias", "en", "rst_cmp", "rst_plate", "outp", "outn", "vrefp", "vrefn", "out",
          "vdd"]


def floorplan(cell):
    """Preamp on the axis with the coupling and storage on the left, plates,
    taps and logic on the right."""
    cell.stack(["bias", "plate_n", "plate_p", "coupling", "store_n", "store_p", "pair",
                "middle_n", "middle_p", "load", "cmfb", "clamp", "second", "mirror_p", "sink",
                "logic_no", "logic_po"],
               ["taps"],
               ["enable", "cut", "logic_n1", "logic_n2", "logic_n3", "logic_p1", "logic_p2",
                "logic_p3"], GAP, centred=["clamp"])
    cell.bottom_ports(BOTTOM, 3 * GAP, 6 * PITCH)
