# ----------------------------------------------------------------------------
# __init__.py   matched placement patterns and reports
# ----------------------------------------------------------------------------

from .pattern import DUMMY, Pattern, PatternError, parse_pattern
from .report import Placed, centroid_report, compose, drawn_pattern, write_report

__all__ = ["DUMMY", "Pattern", "PatternError", "Placed", "centroid_report", "compose",
           "drawn_pattern", "parse_pattern", "write_report"]
