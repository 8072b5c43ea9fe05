# ----------------------------------------------------------------------------
# __init__.py   layout primitives
# ----------------------------------------------------------------------------
from .caps import CapArrayError, cap_array
from .matched import Built, matched_array
from .pairs import current_mirror, diff_pair

__all__ = ["Built", "CapArrayError", "cap_array", "current_mirror", "diff_pair", "matched_array"]
