# ----------------------------------------------------------------------------
# __init__.py   retrack-cells matched SKY130 layout
# ----------------------------------------------------------------------------
from . import blocks, place, tech
from .primitives import cap_array, current_mirror, diff_pair

__all__ = ["blocks", "cap_array", "current_mirror", "diff_pair", "place", "tech"]
