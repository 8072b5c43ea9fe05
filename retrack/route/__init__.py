# ----------------------------------------------------------------------------
# __init__.py   grid router for cell interconnect
# ----------------------------------------------------------------------------
from .router import Router, RouteError

__all__ = ["RouteError", "Router"]
