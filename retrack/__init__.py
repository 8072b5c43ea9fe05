# ----------------------------------------------------------------------------
# __init__.py   retrack-cells matched SKY130 layout
# ----------------------------------------------------------------------------
import importlib

__all__ = ["blocks", "cap_array", "current_mirror", "diff_pair", "place", "tech"]

# Modules load on first use, so that drawing a primitive does not import the
# router and numpy that the blocks need.
SOURCES = {"blocks":         ".blocks",
           "place":          ".place",
           "tech":           ".tech",
           "cap_array":      ".primitives",
           "current_mirror": ".primitives",
           "diff_pair":      ".primitives"}


def __getattr__(name):
    if name not in SOURCES:
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    module = importlib.import_module(SOURCES[name], __name__)
    found = module if module.__name__.endswith("." + name) else getattr(module, name)
    globals()[name] = found
    return found


def __dir__():
    return sorted(set(globals()) | set(__all__))
