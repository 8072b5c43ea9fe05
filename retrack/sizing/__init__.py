# ----------------------------------------------------------------------------
# __init__.py   device sizing from simulated gm/ID tables
# ----------------------------------------------------------------------------
import importlib

__all__ = ["DEVICES", "GmidError", "Table", "sweep", "sweep_all"]


# Import gmid on first use, so that python -m retrack.sizing.gmid does not load
# the module twice.
def __getattr__(name):
    if name in __all__:
        return getattr(importlib.import_module(".gmid", __name__), name)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
