# ----------------------------------------------------------------------------
# __init__.py   device generators
# ----------------------------------------------------------------------------
from .contacts import cut_line, via_stack
from .draw import Canvas
from .mos import MosArray, RowPlan, plan_row
from .ring import guard_ring

__all__ = ["Canvas", "MosArray", "RowPlan", "cut_line", "guard_ring", "plan_row", "via_stack"]
