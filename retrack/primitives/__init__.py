# ----------------------------------------------------------------------------
# __init__.py   layout primitives
# ----------------------------------------------------------------------------
from .matched import Built, matched_array
from .pairs import current_mirror, diff_pair

__all__ = ["Built", "current_mirror", "diff_pair", "matched_array"]
