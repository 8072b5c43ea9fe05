# ----------------------------------------------------------------------------
# frontend.py   front-end cells built from the primitives
# ----------------------------------------------------------------------------
from ..primitives import diff_pair


def fe_input_pair():
    return diff_pair(dev="nfet_01v8_lvt", w=2.0, l=0.5, fingers=8, pattern="ABBA/BAAB",
                     dummies=1, ring="ptap", name="fe_input_pair")


def fe_load_pair():
    return diff_pair(dev="pfet_01v8_lvt", w=2.0, l=1.0, fingers=8, pattern="ABBA/BAAB",
                     dummies=1, ring="ntap", name="fe_load_pair")


CELLS = {
    "fe_input_pair": fe_input_pair,
    "fe_load_pair":  fe_load_pair,
}


def build(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}': known cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]()
