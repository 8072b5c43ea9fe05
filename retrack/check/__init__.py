# ----------------------------------------------------------------------------
# __init__.py   layout marker and placement report checks
# ----------------------------------------------------------------------------
from .markers import check_markers
from .placement import check_placement

__all__ = ["check_markers", "check_placement"]
