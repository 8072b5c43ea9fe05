# ----------------------------------------------------------------------------
# frontend.py   front-end cells built from the primitives
# ----------------------------------------------------------------------------
from ..primitives import cap_array, diff_pair
from ..sizing.inputs import read_sizes
from .bias import fe_bias
from .comparator import fe_comparator
from .ota import fe_ota
from .switches import fe_switches


def _sized(role):
    return read_sizes()["ota"][role]


def _pair(entry, ring, name):
    return diff_pair(dev=entry["device"], w=entry["w"], l=entry["l"], fingers=entry["fingers"],
                     pattern="ABBA/BAAB", dummies=1, ring=ring, name=name)


def fe_input_pair():
    return _pair(_sized("input_pair"), "ptap", "fe_input_pair")


def fe_load_pair():
    return _pair(_sized("p_load"), "ntap", "fe_load_pair")


def fe_caps():
    # C2a and C2b of both sides take the cross-coupled quad at the centre
    return cap_array("cap_mim_m3_1", units={"C2a": 1, "C2b": 1, "Cf": 1, "C1": 32},
                     centroid=True, shield="m2", unit_um=5.0, sides=("p", "n"),
                     shield_net="vss", name="fe_caps")


CELLS = {
    "fe_bias":       fe_bias,
    "fe_caps":       fe_caps,
    "fe_comparator": fe_comparator,
    "fe_ota":        fe_ota,
    "fe_input_pair": fe_input_pair,
    "fe_load_pair":  fe_load_pair,
    "fe_switches":   fe_switches,
}


def build(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}': known cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]()
