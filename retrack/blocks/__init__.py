# ----------------------------------------------------------------------------
# __init__.py   cells of the tracking front end
# ----------------------------------------------------------------------------
from .frontend import CELLS, build, fe_caps, fe_input_pair, fe_load_pair
from .bias import fe_bias
from .comparator import fe_comparator
from .ota import fe_ota
from .switches import fe_switches

__all__ = ["CELLS", "build", "fe_caps", "fe_comparator", "fe_input_pair", "fe_load_pair",
           "fe_ota", "fe_bias", "fe_switches"]
