# ----------------------------------------------------------------------------
# __init__.py   layout primitives
# ----------------------------------------------------------------------------
from .caps import CapArrayError, cap_array
from .matched import Built, matched_array
from .pairs import (cascode_pair, current_mirror, diff_pair, matched_group, mirror, single,
                    transmission_gate)

__all__ = ["Built", "CapArrayError", "cap_array", "cascode_pair", "current_mirror", "diff_pair",
           "matched_array", "matched_group", "mirror", "single", "transmission_gate"]
