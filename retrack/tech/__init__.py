# ----------------------------------------------------------------------------
# __init__.py   process data lookup by kit name
# ----------------------------------------------------------------------------
from .sky130 import Rule, Tech, TechError, load

__all__ = ["Rule", "Tech", "TechError", "load"]
